"""Strong-inversion unified logical effort (thesis eq. 3.18): 1/g = A(T) (VDD - VT0 + aT)^1.5 / VDD.

A(T) is a 2nd-degree polynomial in T (Celsius); VT0 and a come from our own device sweeps, the
pull-up's for rising outputs and the pull-down's for falling ones.
"""
from __future__ import annotations

from dataclasses import dataclass

import lmfit
import numpy as np

from hilo_corner.measure.devices import ThresholdFit

ALPHA = 1.5  # velocity-saturated strong inversion (thesis eq. 3.17)
# Which device pulls the output for each Liberty table (rise: PMOS up, fall: NMOS down).
PULLING_DEVICE = {"cell_rise": "pfet", "rise_transition": "pfet", "cell_fall": "nfet", "fall_transition": "nfet"}
TEMPERATURE_SCALE = 100.0  # Celsius per unit in the polynomial basis, to keep coefficients comparable


def overdrive_term(vdd, temperature, vt: ThresholdFit):
    """(VDD - VT0 + aT)^1.5 / VDD; refuses supplies at or below threshold (that is not strong inversion)."""
    overdrive = np.asarray(vdd) - vt.vt0 + vt.a * np.asarray(temperature)
    if np.any(overdrive <= 0):
        raise ValueError(f"VDD below the {vt.label} threshold: strong-inversion fit does not apply")
    return overdrive**ALPHA / np.asarray(vdd)


def a_of_t(coefficients, temperature):
    t = np.asarray(temperature) / TEMPERATURE_SCALE
    return coefficients[0] + coefficients[1] * t + coefficients[2] * t * t


def inverse_g(coefficients, vdd, temperature, vt):
    return a_of_t(coefficients, temperature) * overdrive_term(vdd, temperature, vt)


def _parameters(names: list[str], initial: list[float]) -> lmfit.Parameters:
    params = lmfit.Parameters()
    for name, value in zip(names, initial):
        params.add(name, value=value)
    return params


A_NAMES = ["a0", "a1", "a2"]


@dataclass(frozen=True)
class GFit:
    """The arc's logical effort at its nominal entry: A(T) and the training points' worst relative error."""
    a: tuple[float, float, float]
    device: str
    worst_error: float
    mean_error: float

    def g(self, vdd, temperature, thresholds: dict[str, ThresholdFit]):
        """g at (V, T), with the threshold of the device this fit was made with."""
        return 1.0 / inverse_g(self.a, vdd, temperature, thresholds[self.device])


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
