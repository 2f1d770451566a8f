"""Constant-current threshold extraction: VT(T) = VT0 - a*T (T in Celsius) per device, from our own sweeps."""
from __future__ import annotations

from dataclasses import dataclass

import numpy as np

from hilo_corner.kit import Kit
from hilo_corner.spice.decks import Circuit, Point
from hilo_corner.spice.options import solver_options
from hilo_corner.spice.runner import RunSettings, RunStats, run_points

# Device sizes of the sky130_fd_sc_hd inverter, so VT is the one the cells see.
CRITERION_CURRENT_PER_SQUARE = 100e-9  # amperes x W/L, the usual constant-current criterion
DRAIN_BIAS = 1.8  # volts |VDS|: saturation, as in a switching gate
# A sweep takes 50-90 ms against 5-7 s to load the models: one session serves up to this many.
SWEEPS_PER_WORKER = 64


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


def threshold_circuit(kit: Kit) -> Circuit:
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
        model_library=kit.model_library,
        runs_per_worker=SWEEPS_PER_WORKER,
    )


def measure_thresholds(kit: Kit, temperatures: tuple[float, ...], settings: RunSettings, stats: RunStats) -> dict[str, ThresholdFit]:
    points = [Point({"vds": DRAIN_BIAS}, t, "dc vgate 0 1.8 0.002", solver_options(DRAIN_BIAS)) for t in temperatures]
    results = run_points(settings, threshold_circuit(kit), points, stats, "device sweeps")
    fits = {}
    for device in DEVICES:
        measured = np.array([r[f"vth_{device.label}"] for r in results])
        slope, intercept = np.polyfit(np.array(temperatures), measured, 1)
        fits[device.label] = ThresholdFit(
            device.label, device.model, float(intercept), float(-slope), tuple(temperatures), tuple(map(float, measured))
        )
    return fits
