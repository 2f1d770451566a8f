"""Inversion-region boundaries in supply per device and temperature, from our own on-current sweeps.

Criterion (the EKV interpolation of gm/ID over the inversion coefficient IC):

    gm * n * UT / ID = 1 / (0.5 + sqrt(0.25 + IC)),   so   IC = 1/r**2 - 1/r   with r = gm*n*UT/ID.

gm/ID is d ln|ID| / dV of the sweep with gate and drain tied (|VGS| = |VDS| = V, OnCurrents), and r is gm/ID
over its weak-inversion maximum, which stands for 1/(n*UT) (the asymptote of the formula as IC -> 0). The
boundaries are the textbook limits of moderate inversion: weak/moderate at IC = 0.1, moderate/strong at
IC = 10 (r = 0.916 and r = 0.270).

Tying the drain to the gate does two things to d ln I / dV at low V:
- the weak-inversion drain factor (1 - exp(-VDS/UT)) adds (1/UT) * exp(-V/UT) / (1 - exp(-V/UT)): hot and near
  0.10 V that is a sizeable part of gm/ID, and a maximum searched from 0.10 V put the hot weak/moderate
  boundary of both devices well lower. So the maximum is searched only from
  DRAIN_TERM_THERMAL_VOLTAGES * UT up (0.13 V at -40 C, 0.21 V at 125 C), where the term is a small fraction
  of the maximum; subtracting it there moved no boundary by as much as a step of the sweep;
- DIBL adds eta/(n*UT) at every V; the normalisation by the maximum divides it out, as it does n.
Cold, a current floor (both devices) flattens ln I at the lowest supplies; it lowers gm/ID there, never raises
it, and the maximum lies above it, where the floor is a small fraction of the current.

The hvt pfet's gm/ID falls from its maximum to a shoulder before strong inversion: a second conduction component
with a higher threshold. The criterion is applied to the total current, the one the cells see, so the pfet's
weak/moderate boundary is where the first component leaves weak inversion, well below the supply where the tied
sweep reaches the threshold criterion current.

The low-V part the maximum is searched in ends where |ID| reaches the constant-current threshold criterion
of the threshold sweeps (100 nA x W/L): above it the device is not in weak inversion by any definition.

The boundaries move with T through VT(T) (and UT); each is given at the sweep's temperatures and as a
quadratic in T least-squares fitted through them, which is what `boundaries` and `region` evaluate
anywhere in the charter's range -40..125 C.
"""
from __future__ import annotations

import math
from dataclasses import dataclass

import numpy as np

from hilo_corner.measure.devices import DEVICES, OnCurrents
from hilo_corner.sample import ZERO_KELVIN

BOLTZMANN_OVER_CHARGE = 8.617333262e-5  # volts per kelvin (exact since the 2019 SI)
WEAK_MODERATE_IC = 0.1
MODERATE_STRONG_IC = 10.0
# The maximum of gm/ID is searched from this many thermal voltages up, where the drain term of the tied
# sweep is below exp(-6) = 0.25 % of 1/UT.
DRAIN_TERM_THERMAL_VOLTAGES = 6.0
FIT_DEGREE = 2  # boundaries are quadratic in T
REGIONS = ("weak", "moderate", "strong")
# The supplies the tool covers (issue 6); a weak-inversion reference point goes no lower than the first.


def thermal_voltage(temperature: float) -> float:
    """kT/q in volts at `temperature` Celsius."""
    return BOLTZMANN_OVER_CHARGE * (temperature - ZERO_KELVIN)


def gm_over_id(supplies: np.ndarray, currents: np.ndarray) -> np.ndarray:
    """d ln|ID| / dV in 1/V: central differences inside, one-sided second order at the ends."""
    return np.gradient(np.log(np.abs(currents)), supplies, edge_order=2)


def drain_term(supplies: np.ndarray, temperature: float) -> np.ndarray:
    """What the weak-inversion drain factor (1 - exp(-VDS/UT)) adds to d ln I / dV when VDS = VGS = V."""
    ut = thermal_voltage(temperature)
    decay = np.exp(-np.asarray(supplies) / ut)
    return decay / (1.0 - decay) / ut


def inversion_coefficient(ratio: np.ndarray) -> np.ndarray:
    """IC from r = gm*n*UT/ID by inverting r = 1/(0.5 + sqrt(0.25 + IC)): IC = 1/r**2 - 1/r."""
    r = np.asarray(ratio, dtype=float)
    return 1.0 / r**2 - 1.0 / r


def ratio_at(ic: float) -> float:
    """gm*n*UT/ID at inversion coefficient `ic` (the EKV interpolation)."""
    return 1.0 / (0.5 + math.sqrt(0.25 + ic))


@dataclass(frozen=True)
class DeviceRegions:
    """One device's boundaries (volts of |VGS| = |VDS|) at each sweep temperature (Celsius), with their fits."""
    label: str
    temperatures: tuple[float, ...]
    weak_moderate: tuple[float, ...]  # V at IC = WEAK_MODERATE_IC
    moderate_strong: tuple[float, ...]  # V at IC = MODERATE_STRONG_IC
    peak_gm_over_id: tuple[float, ...]  # 1/V: the weak-inversion maximum, 1/(n*UT) of the tied sweep
    peak_supply: tuple[float, ...]  # V where that maximum lies
    search_floor: tuple[float, ...]  # V: the lowest supply the maximum was searched from
    search_ceiling: tuple[float, ...]  # V: |ID| reaches the threshold criterion current here
    drain_term_at_floor: tuple[float, ...]  # the drain term at search_floor over the maximum
    weak_moderate_fit: tuple[float, ...]  # V = c0 + c1*T + c2*T**2, lowest order first
    moderate_strong_fit: tuple[float, ...]

    def boundaries(self, temperature: float) -> tuple[float, float]:
        """(weak/moderate, moderate/strong) in volts at `temperature` Celsius, from the quadratic fits (which an
        extrapolated corner, within the model's margins past the sweeps, continues)."""
        return _poly(self.weak_moderate_fit, temperature), _poly(self.moderate_strong_fit, temperature)

    @property
    def worst_fit_residual(self) -> float:
        """Largest |fit - measured| over both boundaries and every sweep temperature, volts."""
        return max(
            abs(_poly(fit, t) - v)
            for fit, measured in ((self.weak_moderate_fit, self.weak_moderate), (self.moderate_strong_fit, self.moderate_strong))
            for t, v in zip(self.temperatures, measured)
        )


@dataclass(frozen=True)
class RegionBoundaries:
    """Per device label ("nfet", "pfet"): where weak, moderate and strong inversion meet, in supply volts."""
    devices: dict[str, DeviceRegions]
    weak_moderate_ic: float = WEAK_MODERATE_IC
    moderate_strong_ic: float = MODERATE_STRONG_IC

    def boundaries(self, device: str, temperature: float) -> tuple[float, float]:
        return self._device(device).boundaries(temperature)

    def region(self, device: str, vdd: float, temperature: float) -> str:
        """"weak" below the weak/moderate boundary, "strong" from the moderate/strong one up, else "moderate"."""
        weak_moderate, moderate_strong = self.boundaries(device, temperature)
        if vdd < weak_moderate:
            return "weak"
        return "moderate" if vdd < moderate_strong else "strong"

    def _device(self, device: str) -> DeviceRegions:
        if device not in self.devices:
            raise KeyError(f"no region boundaries for device '{device}': known {', '.join(self.devices)}")
        return self.devices[device]



def _poly(coefficients: tuple[float, ...], temperature: float) -> float:
    return float(sum(c * temperature**k for k, c in enumerate(coefficients)))


def _crossing(supplies: np.ndarray, ic: np.ndarray, start: int, target: float) -> float:
    """The supply above index `start` where IC first reaches `target`, interpolated linearly in ln IC."""
    above = np.nonzero(ic[start + 1 :] >= target)[0]
    if not len(above):
        raise ValueError(f"IC never reaches {target} below {supplies[-1]} V: the boundary lies outside the sweep")
    k = start + 1 + int(above[0])
    low, high = ic[k - 1], ic[k]
    if low > 0:
        fraction = (math.log(target) - math.log(low)) / (math.log(high) - math.log(low))
    else:  # the step from the maximum itself, where IC = 0
        fraction = (target - low) / (high - low)
    return float(supplies[k - 1] + fraction * (supplies[k] - supplies[k - 1]))


@dataclass(frozen=True)
class _Boundary:
    weak_moderate: float
    moderate_strong: float
    peak: float
    peak_supply: float
    floor: float
    ceiling: float
    drain_term: float


def device_boundaries(supplies: np.ndarray, currents: np.ndarray, temperature: float, criterion_current: float) -> _Boundary:
    """Both boundaries of one sweep (|ID| at |VGS| = |VDS| = supplies) at one temperature."""
    slope = gm_over_id(supplies, currents)
    floor = DRAIN_TERM_THERMAL_VOLTAGES * thermal_voltage(temperature)
    reached = np.nonzero(np.abs(currents) >= criterion_current)[0]
    if not len(reached):
        raise ValueError(f"|ID| never reaches the threshold criterion {criterion_current:.3g} A at {temperature} C")
    ceiling = float(supplies[reached[0]])
    window = np.nonzero((supplies >= floor) & (supplies <= ceiling))[0]
    if len(window) < 3:
        raise ValueError(f"under three supplies between {floor:.3f} V and {ceiling:.3f} V at {temperature} C")
    peak_index = int(window[np.argmax(slope[window])])
    if peak_index == window[-1]:
        raise ValueError(f"gm/ID still rises at the threshold criterion ({ceiling} V, {temperature} C): no weak inversion")
    beyond = slope[peak_index + 1 :].max(initial=-np.inf)
    if beyond > slope[peak_index]:
        raise ValueError(f"gm/ID above the weak-inversion maximum at higher V ({temperature} C): not one hump")
    ic = inversion_coefficient(slope / slope[peak_index])
    return _Boundary(
        weak_moderate=_crossing(supplies, ic, peak_index, WEAK_MODERATE_IC),
        moderate_strong=_crossing(supplies, ic, peak_index, MODERATE_STRONG_IC),
        peak=float(slope[peak_index]),
        peak_supply=float(supplies[peak_index]),
        floor=float(supplies[window[0]]),
        ceiling=ceiling,
        drain_term=float(drain_term(supplies[window[0]], temperature) / slope[peak_index]),
    )


def region_boundaries(on_currents: OnCurrents) -> RegionBoundaries:
    """Weak/moderate and moderate/strong boundaries per device and temperature of the on-current sweeps."""
    temperatures = tuple(float(t) for t in on_currents.temperatures)
    if len(set(temperatures)) <= FIT_DEGREE:
        raise ValueError(f"a quadratic in T needs over {FIT_DEGREE} temperatures, the sweeps have {temperatures}")
    supplies = np.array(on_currents.supplies, dtype=float)
    devices = {}
    for spec in DEVICES:
        rows = [
            device_boundaries(supplies, np.array(row, dtype=float), t, spec.criterion_current)
            for t, row in zip(temperatures, on_currents.current[spec.label])
        ]
        fit = lambda values: tuple(float(c) for c in np.polyfit(temperatures, values, FIT_DEGREE)[::-1])  # noqa: E731
        weak_moderate = tuple(r.weak_moderate for r in rows)
        moderate_strong = tuple(r.moderate_strong for r in rows)
        devices[spec.label] = DeviceRegions(
            label=spec.label,
            temperatures=temperatures,
            weak_moderate=weak_moderate,
            moderate_strong=moderate_strong,
            peak_gm_over_id=tuple(r.peak for r in rows),
            peak_supply=tuple(r.peak_supply for r in rows),
            search_floor=tuple(r.floor for r in rows),
            search_ceiling=tuple(r.ceiling for r in rows),
            drain_term_at_floor=tuple(r.drain_term for r in rows),
            weak_moderate_fit=fit(weak_moderate),
            moderate_strong_fit=fit(moderate_strong),
        )
    return RegionBoundaries(devices)
