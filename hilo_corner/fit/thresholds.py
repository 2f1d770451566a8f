"""The threshold the strong-inversion form needs: the alpha-power law's, from our own on-current sweeps.

The strong form 1/g = A(T) (VDD - VT0 + aT)^1.5 / VDD comes from I = K (V - VT)^1.5 (thesis eq. 3.12), so its VT is
where that law, fitted to the device's strong-inversion current, extrapolates to zero; the constant-current
threshold (measure/devices.py) is a weak-inversion criterion and lies below it. For the hvt pull-up the two part
widely, the more so hot; with the constant-current one the strong form erred on the pull-up's edges of inv_1 and
nand2_1 many times more than with this one.

Per sweep temperature: least squares of ln|ID| = ln K + 1.5 ln(V - VT) over the tied sweep (|VGS| = |VDS| = V)
from the device's moderate/strong boundary (IC = 10) up; then VT(T) = VT0 - a*T by least squares over the
temperatures, VT0 at 0 C, as the thesis writes it (its Fig. 3.2).
"""
from __future__ import annotations

import numpy as np
from scipy.optimize import least_squares

from hilo_corner.fit.logical_effort import ALPHA
from hilo_corner.fit.regions import RegionBoundaries
from hilo_corner.measure.devices import DEVICES, OnCurrents, ThresholdFit

# Least squares needs more supplies than its two unknowns, and a fit on a handful is a fit on noise.
MINIMUM_SUPPLIES = 10


def alpha_power_threshold(supplies: np.ndarray, currents: np.ndarray) -> float:
    """VT of I = K (V - VT)^ALPHA fitted in ln I over the given supplies (volts, amperes)."""
    if len(supplies) < MINIMUM_SUPPLIES:
        raise ValueError(f"an alpha-power fit over {len(supplies)} supplies: at least {MINIMUM_SUPPLIES} needed")
    ceiling = float(supplies[0]) - 1e-3  # the law has no current below VT: VT stays under every supply fitted

    def residual(p):
        return p[0] + ALPHA * np.log(supplies - p[1]) - np.log(currents)

    # start: the law through the first and last points
    ratio = (currents[-1] / currents[0]) ** (1 / ALPHA)
    start = min((ratio * supplies[0] - supplies[-1]) / (ratio - 1), ceiling - 0.1)
    start_k = np.log(currents[-1]) - ALPHA * np.log(supplies[-1] - start)
    fit = least_squares(residual, [start_k, start], bounds=([-np.inf, -np.inf], [np.inf, ceiling]))
    if not fit.success:
        raise ValueError(f"the alpha-power fit did not converge: {fit.message}")
    return float(fit.x[1])


def strong_thresholds(on_currents: OnCurrents, boundaries: RegionBoundaries) -> dict[str, ThresholdFit]:
    """Per device: VT0 and a of the alpha-power threshold over the sweep temperatures."""
    supplies = np.array(on_currents.supplies)
    temperatures = np.array(on_currents.temperatures)
    fits = {}
    for device in DEVICES:
        regions = boundaries.devices[device.label]
        measured = []
        for row, strong_from in zip(on_currents.current[device.label], regions.moderate_strong):
            inside = supplies >= strong_from
            measured.append(alpha_power_threshold(supplies[inside], np.abs(np.array(row))[inside]))
        slope, intercept = np.polyfit(temperatures, measured, 1)
        fits[device.label] = ThresholdFit(
            device.label, device.model, float(intercept), float(-slope), tuple(map(float, temperatures)), tuple(measured)
        )
    return fits
