"""Unified logical effort in three regions (thesis chapter 3, eqs. 3.18, 3.20 and 3.22), fitted per arc and edge.

    strong:   1/g = A(T) (VDD - VT0 + aT)^1.5 / VDD
    moderate: 1/g = B(T) VDD^2 + C(T) VDD + D(T)
    weak:     1/g = E(T) exp{F(T) [VDD - VT0]}

Every coefficient is a 2nd-degree polynomial in T (Celsius / 100, so coefficients stay comparable); VT0 and a
are the pulling device's, from our own threshold sweeps (pull-up for rising outputs, pull-down for falling).
g is normalised to inv_1 at each region's reference point (tau_r), so the modelled delay is tau_r * g_r.
Each form is fitted with lmfit on the training nodes its region holds; between regions the modelled delays
are blended in log over a narrow band, so that the tables built on them have no step at a boundary.
"""
from __future__ import annotations

from dataclasses import dataclass

import numpy as np

from hilo_corner.measure.devices import ThresholdFit

ALPHA = 1.5  # velocity-saturated strong inversion (thesis eq. 3.17)
REGIONS = ("weak", "moderate", "strong")  # ascending supply
TEMPERATURE_SCALE = 100.0  # Celsius per unit in the polynomial basis
# Which device pulls the output for each Liberty table (rise: PMOS up, fall: NMOS down).
PULLING_DEVICE = {"cell_rise": "pfet", "rise_transition": "pfet", "cell_fall": "nfet", "fall_transition": "nfet"}
# Half-width of the band over which adjacent regions' delays are blended (volts): under a training step.
BLEND_HALF_WIDTH = 0.025


def _poly(c, temperature):
    t = np.asarray(temperature) / TEMPERATURE_SCALE
    return c[0] + c[1] * t + c[2] * t * t


def strong_inverse_g(c, vdd, temperature, vt: ThresholdFit):
    overdrive = np.maximum(np.asarray(vdd) - vt.vt0 + vt.a * np.asarray(temperature), 1e-6)
    return _poly(c[0:3], temperature) * overdrive**ALPHA / np.asarray(vdd)


def moderate_inverse_g(c, vdd, temperature, vt: ThresholdFit):
    v = np.asarray(vdd)
    return _poly(c[0:3], temperature) * v * v + _poly(c[3:6], temperature) * v + _poly(c[6:9], temperature)


def weak_inverse_g(c, vdd, temperature, vt: ThresholdFit):
    return _poly(c[0:3], temperature) * np.exp(_poly(c[3:6], temperature) * (np.asarray(vdd) - vt.vt0))


@dataclass(frozen=True)
class RegionForm:
    name: str
    coefficients: tuple[str, ...]  # polynomial names, three coefficients each
    inverse_g: object  # (coefficients, vdd, temperature, vt) -> 1/g


FORMS = {
    "strong": RegionForm("strong", ("A",), strong_inverse_g),
    "moderate": RegionForm("moderate", ("B", "C", "D"), moderate_inverse_g),
    "weak": RegionForm("weak", ("E", "F"), weak_inverse_g),
}


def _basis(form: RegionForm, vdd, temperature, vt: ThresholdFit) -> np.ndarray:
    """Columns whose weighted sum is 1/g, for the forms linear in their coefficients (strong, moderate)."""
    t = np.asarray(temperature) / TEMPERATURE_SCALE
    powers = [np.ones_like(t), t, t * t]
    if form.name == "strong":
        return np.column_stack([p * strong_inverse_g([1, 0, 0], vdd, temperature, vt) for p in powers])
    v = np.asarray(vdd)
    return np.column_stack([p * v**k for k in (2, 1, 0) for p in powers])


def _start(form: RegionForm, vdd, temperature, inverse_g, vt: ThresholdFit) -> list[float]:
    """Strong and moderate 1/g are linear in their coefficients: the least-squares relative error is a weighted
    linear problem, solved exactly here (lmfit then only confirms it). Weak: a linear fit of ln(1/g) with
    T-independent E and F."""
    if form.name == "weak":
        slope, intercept = np.polyfit(np.asarray(vdd) - vt.vt0, np.log(inverse_g), 1)
        return [float(np.exp(intercept)), 0, 0, slope, 0, 0]
    basis = _basis(form, vdd, temperature, vt) / np.asarray(inverse_g)[:, None]
    solution, *_ = np.linalg.lstsq(basis, np.ones(len(inverse_g)), rcond=None)
    return [float(c) for c in solution]


@dataclass(frozen=True)
class RegionFit:
    """One region's form for one arc edge: coefficients in the form's order, errors on its training nodes."""
    region: str
    tau: float  # seconds: inv_1's nominal delay at the region's reference point, g's unit
    coefficients: tuple[float, ...]
    nodes: int
    worst_error: float  # |1/g fitted / 1/g measured - 1|
    mean_error: float

    def inverse_g(self, vdd, temperature, vt: ThresholdFit):
        return FORMS[self.region].inverse_g(self.coefficients, vdd, temperature, vt)

    def delay(self, vdd, temperature, vt: ThresholdFit):
        return self.tau / self.inverse_g(vdd, temperature, vt)


def fit_region(region: str, tau: float, vdd, temperature, delay, vt: ThresholdFit) -> RegionFit:
    """Least squares on the relative error of 1/g over the region's nodes."""
    # imported here, not with the module: lmfit loads scipy.stats, about two seconds of every process that imports
    # the model (each writer and check), and only a fit uses it
    import lmfit

    form = FORMS[region]
    inverse_g = tau / np.asarray(delay)
    names = [f"{p}{k}" for p in form.coefficients for k in range(3)]
    params = lmfit.Parameters()
    for name, value in zip(names, _start(form, vdd, temperature, inverse_g, vt)):
        params.add(name, value=float(value))

    def residual(p):
        return form.inverse_g([p[n].value for n in names], vdd, temperature, vt) / inverse_g - 1.0

    with np.errstate(invalid="ignore", over="ignore"):
        result = lmfit.minimize(residual, params, method="least_squares")
    coefficients = tuple(float(result.params[n].value) for n in names)
    error = np.abs(form.inverse_g(coefficients, vdd, temperature, vt) / inverse_g - 1.0)
    return RegionFit(region, tau, coefficients, len(error), float(error.max()), float(error.mean()))


def single_temperature_errors(region: str, vdd, inverse_g, vt: float) -> np.ndarray:
    """|1/g fitted / measured - 1| of the region's form with constant coefficients, fitted at one temperature alone
    (`vt` the threshold there): what no polynomial in T can better. Strong and moderate by linear least squares in
    the relative error, weak by least squares in ln(1/g)."""
    v, y = np.asarray(vdd, dtype=float), np.asarray(inverse_g, dtype=float)
    if region == "weak":
        return np.abs(np.exp(np.polyval(np.polyfit(v, np.log(y), 1), v)) / y - 1.0)
    if region == "strong":
        basis = (np.maximum(v - vt, 1e-6) ** ALPHA / v)[:, None]
    else:
        basis = np.column_stack([v * v, v, np.ones_like(v)])
    solution, *_ = np.linalg.lstsq(basis / y[:, None], np.ones(len(v)), rcond=None)
    return np.abs(basis @ solution / y - 1.0)
