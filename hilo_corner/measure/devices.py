"""Our own device sweeps: constant-current thresholds VT(T) = VT0 - a*T (T in Celsius) per device, and
on-currents at |VGS| = |VDS| = V, which size transient windows and place the inversion regions."""
from __future__ import annotations

import math
from dataclasses import dataclass
from functools import cached_property

import numpy as np
from scipy.interpolate import make_interp_spline

from hilo_corner.kit import ModelCorner
from hilo_corner.spice.decks import Circuit, Point
from hilo_corner.spice.options import solver_options
from hilo_corner.spice.runner import RunSettings, RunStats, run_points

# Device sizes of the sky130_fd_sc_hd inverter, so VT is the one the cells see.
CRITERION_CURRENT_PER_SQUARE = 100e-9  # amperes x W/L, the usual constant-current criterion
DRAIN_BIAS = 1.8  # volts |VDS|: saturation, as in a switching gate
# A sweep is short against loading the models: one session serves up to this many.
SWEEPS_PER_WORKER = 6


@dataclass(frozen=True)
class DeviceSpec:
    label: str
    model: str
    width_um: float
    length_um: float
    polarity: int  # +1 NMOS, -1 PMOS

    @property
    def criterion_current(self) -> float:
        return CRITERION_CURRENT_PER_SQUARE * self.width_um / self.length_um


DEVICES = (
    DeviceSpec("nfet", "sky130_fd_pr__nfet_01v8", 0.65, 0.15, +1),
    DeviceSpec("pfet", "sky130_fd_pr__pfet_01v8_hvt", 1.0, 0.15, -1),
)


@dataclass(frozen=True)
class ThresholdFit:
    """|VT|(T) = vt0 - a*T; vt0 at 0 C in volts, a in V/C."""
    label: str
    model: str
    vt0: float
    a: float
    temperatures: tuple[float, ...]
    measured: tuple[float, ...]  # |VT| at each temperature, volts

    def vt(self, temperature: float) -> float:
        return self.vt0 - self.a * temperature

    @property
    def worst_residual(self) -> float:
        return max(abs(self.vt(t) - v) for t, v in zip(self.temperatures, self.measured))


def threshold_circuit(models: ModelCorner) -> Circuit:
    devices = [
        {
            "label": d.label,
            "model": d.model,
            "width_um": d.width_um,
            "length_um": d.length_um,
            "criterion_current": d.criterion_current,
            "drain_sign": "" if d.polarity > 0 else "-",
            # a source delivering current into the drain reads negative in ngspice
            "source_current": -d.polarity * d.criterion_current,
        }
        for d in DEVICES
    ]
    return Circuit(
        template="device_threshold.sp.j2",
        context={"devices": devices},
        expected_measures=tuple(f"vth_{d.label}" for d in DEVICES),
        models=models,
        runs_per_worker=SWEEPS_PER_WORKER,
    )


def measure_thresholds(models: ModelCorner, temperatures: tuple[float, ...], settings: RunSettings, stats: RunStats) -> dict[str, ThresholdFit]:
    points = [Point({"vds": DRAIN_BIAS}, t, "dc vgate 0 1.8 0.002", solver_options(DRAIN_BIAS)) for t in temperatures]
    results = run_points(settings, threshold_circuit(models), points, stats, "device sweeps")
    fits = {}
    for device in DEVICES:
        measured = np.array([r[f"vth_{device.label}"] for r in results])
        slope, intercept = np.polyfit(np.array(temperatures), measured, 1)
        fits[device.label] = ThresholdFit(
            device.label, device.model, float(intercept), float(-slope), tuple(temperatures), tuple(map(float, measured))
        )
    return fits


# On-current sweep: supplies from well under the lowest training supply to above the highest, every 10 mV so
# that gm/ID (d ln I / dV) is a clean central difference.
ON_CURRENT_SUPPLIES = tuple(round(0.1 + 0.01 * k, 3) for k in range(191))  # 0.10 .. 2.00 V


def _supply_name(volts: float) -> str:
    return f"{round(volts * 1000):04d}mv"


@dataclass(frozen=True)
class OnCurrents:
    """|ID| at |VGS| = |VDS| = V per device label: amperes on a [temperature][supply] grid of our sweeps."""
    supplies: tuple[float, ...]
    temperatures: tuple[float, ...]
    current: dict[str, tuple[tuple[float, ...], ...]]

    def at(self, label: str, vdd: float, temperature: float) -> float:
        """On ln I (currents span eight decades): linear in V on the 10 mV sweep, a not-a-knot cubic in T through
        the sweep temperatures (linear pieces left kinks at each of them in every stretched index grid, which
        interpolated badly across them), held at the sweep's edges. Each is worked out once: a deck's windows ask
        the same few (V, T) for each of its thousands of entries."""
        known = self._known_currents
        if (label, vdd, temperature) not in known:
            known[label, vdd, temperature] = self._interpolated(label, vdd, temperature)
        return known[label, vdd, temperature]

    @cached_property
    def _known_currents(self) -> dict[tuple[str, float, float], float]:
        return {}

    def _interpolated(self, label: str, vdd: float, temperature: float) -> float:
        table = self._log_current[label]
        v = float(np.clip(vdd, self.supplies[0], self.supplies[-1]))
        t = float(np.clip(temperature, self.temperatures[0], self.temperatures[-1]))
        by_temperature = np.array([np.interp(v, self.supplies, row) for row in table])
        degree = min(3, len(self.temperatures) - 1)
        return float(np.exp(make_interp_spline(self.temperatures, by_temperature, k=degree)(t)))

    @cached_property
    def _log_current(self) -> dict[str, np.ndarray]:
        """ln I per device label, made once: a stretch reads it at every corner and supply."""
        return {label: np.log(np.array(current)) for label, current in self.current.items()}

    def switching_time(self, vdd: float, temperature: float, capacitance: float) -> float:
        """C*V/I of the inverter's devices: the time scale of a gate's output edge, rise and fall averaged."""
        return self.switching_times(vdd, temperature, (capacitance,))[0]

    def switching_times(self, vdd: float, temperature: float, capacitances) -> list[float]:
        """switching_time at one (V, T) for each capacitance, the currents interpolated once."""
        inverse_currents = sum(1.0 / self.at(d.label, vdd, temperature) for d in DEVICES)
        return [capacitance * vdd * 0.5 * inverse_currents for capacitance in capacitances]


def on_current_circuit(models: ModelCorner) -> Circuit:
    supplies = [(_supply_name(v), v) for v in ON_CURRENT_SUPPLIES]
    devices = [
        {"label": d.label, "model": d.model, "width_um": d.width_um, "length_um": d.length_um, "polarity": d.polarity}
        for d in DEVICES
    ]
    measures = tuple(f"ion_{d.label}_{name}" for d in DEVICES for name, _ in supplies)
    return Circuit("device_on_current.sp.j2", {"devices": devices, "supplies": supplies}, measures, models, SWEEPS_PER_WORKER)


def measure_on_currents(models: ModelCorner, temperatures: tuple[float, ...], settings: RunSettings, stats: RunStats) -> OnCurrents:
    top = ON_CURRENT_SUPPLIES[-1]
    analysis = f"dc vsupply 0 {top + 0.01!r} 0.005"  # past the last measure: find ... at= fails on the end point
    points = [Point({}, t, analysis, solver_options(ON_CURRENT_SUPPLIES[0])) for t in temperatures]
    results = run_points(settings, on_current_circuit(models), points, stats, "device on-currents")
    current = {}
    for device in DEVICES:
        rows = tuple(
            tuple(abs(r[f"ion_{device.label}_{_supply_name(v)}"]) for v in ON_CURRENT_SUPPLIES) for r in results
        )
        bad = [(t, v) for t, row in zip(temperatures, rows) for v, i in zip(ON_CURRENT_SUPPLIES, row) if not i > 0 or not math.isfinite(i)]
        if bad:
            raise ValueError(f"{device.model}: no on-current at {bad[0][1]} V, {bad[0][0]} C (deck device_on_current.sp.j2)")
        current[device.label] = rows
    return OnCurrents(ON_CURRENT_SUPPLIES, tuple(temperatures), current)
