"""Strong-inversion unified logical effort: 1/g = A(T) (VDD - VT0 + aT)^1.5 / VDD, A(T) quadratic in T (Celsius).

Each table entry (input transition s, load C) carries its own g plus an input-slew term
s * beta(V, T): for slow inputs the output switches when the input crosses the gate's switching
point, a share of the ramp that moves with V and T and does not scale like g. Delay = tau * g + s * beta.
"""
from __future__ import annotations

from dataclasses import dataclass

import lmfit
import numpy as np

from hilo_corner.measure.devices import ThresholdFit

ALPHA = 1.5  # velocity-saturated strong inversion (thesis eq. 3.17)
ABSOLUTE_FLOOR = 2e-12  # seconds: the check's absolute bound, also the fit's weight floor
RELATIVE_BOUND = 0.05
# Which device pulls the output for each Liberty table (rise: PMOS up, fall: NMOS down).
PULLING_DEVICE = {"cell_rise": "pfet", "rise_transition": "pfet", "cell_fall": "nfet", "fall_transition": "nfet"}
TEMPERATURE_SCALE = 100.0  # Celsius per unit in the polynomial bases, to keep coefficients comparable


def overdrive_term(vdd, temperature, vt: ThresholdFit):
    """(VDD - VT0 + aT)^1.5 / VDD; refuses supplies at or below threshold (that is not strong inversion)."""
    overdrive = np.asarray(vdd) - vt.vt0 + vt.a * np.asarray(temperature)
    if np.any(overdrive <= 0):
        raise ValueError(f"VDD below the {vt.label} threshold: strong-inversion fit does not apply")
    return overdrive**ALPHA / np.asarray(vdd)


def a_of_t(coefficients, temperature):
    t = np.asarray(temperature) / TEMPERATURE_SCALE
    return coefficients[0] + coefficients[1] * t + coefficients[2] * t * t


def slew_basis(vdd, temperature):
    """beta(V, T) = b0 + b1/V + b2 T/V + b3 T: switching point ~ (VTn + r(V - VTp)) / (1 + r) over V."""
    v = np.asarray(vdd, dtype=float)
    t = np.asarray(temperature, dtype=float) / TEMPERATURE_SCALE
    return np.array([np.ones_like(v), 1 / v, t / v, t])


def inverse_g(coefficients, vdd, temperature, vt):
    return a_of_t(coefficients, temperature) * overdrive_term(vdd, temperature, vt)


@dataclass(frozen=True)
class EntryFit:
    """One table entry: A(T) for 1/g, and the slew term's coefficients."""
    a: tuple[float, float, float]
    beta: tuple[float, float, float, float]

    def value(self, vdd, temperature, tau: float, transition: float, vt: ThresholdFit):
        g = 1.0 / inverse_g(self.a, vdd, temperature, vt)
        return tau * g + transition * np.dot(self.beta, slew_basis(vdd, temperature))


def _parameters(names: list[str], initial: list[float]) -> lmfit.Parameters:
    params = lmfit.Parameters()
    for name, value in zip(names, initial):
        params.add(name, value=value)
    return params


A_NAMES = ["a0", "a1", "a2"]
BETA_NAMES = ["b0", "b1", "b2", "b3"]


def fit_entry(vdd, temperature, measured, tau: float, transition: float, vt: ThresholdFit) -> EntryFit:
    """Least squares on error relative to max(|value|, floor/bound): the check's own yardstick."""
    weight = np.maximum(np.abs(measured), ABSOLUTE_FLOOR / RELATIVE_BOUND)
    # Start from the linearised fit: 1/g from the slew-free part of the largest-load behaviour.
    start_a = float(np.median(tau / np.maximum(np.abs(measured), 1e-15) / overdrive_term(vdd, temperature, vt)))

    def residual(params):
        p = params.valuesdict()
        entry = EntryFit(tuple(p[n] for n in A_NAMES), tuple(p[n] for n in BETA_NAMES))
        return (entry.value(vdd, temperature, tau, transition, vt) - measured) / weight

    with np.errstate(invalid="ignore"):  # lmfit's stderr estimate on flat directions; not used
        result = lmfit.minimize(
            residual, _parameters(A_NAMES + BETA_NAMES, [start_a, 0, 0, 0, 0, 0, 0]), method="least_squares"
        )
    p = result.params.valuesdict()
    return EntryFit(tuple(float(p[n]) for n in A_NAMES), tuple(float(p[n]) for n in BETA_NAMES))


@dataclass(frozen=True)
class GFit:
    """The arc's logical effort at its nominal entry: A(T) and the training points' worst relative error."""
    a: tuple[float, float, float]
    device: str
    worst_error: float
    mean_error: float


def fit_g(vdd, temperature, g_measured, vt: ThresholdFit) -> GFit:
    def residual(params):
        p = params.valuesdict()
        return inverse_g([p[n] for n in A_NAMES], vdd, temperature, vt) * g_measured - 1.0

    start = float(np.median(1.0 / (g_measured * overdrive_term(vdd, temperature, vt))))
    with np.errstate(invalid="ignore"):
        result = lmfit.minimize(residual, _parameters(A_NAMES, [start, 0, 0]), method="least_squares")
    a = tuple(float(result.params[n].value) for n in A_NAMES)
    error = np.abs(1.0 / inverse_g(a, vdd, temperature, vt) / g_measured - 1.0)
    return GFit(a, vt.label, float(error.max()), float(error.mean()))
