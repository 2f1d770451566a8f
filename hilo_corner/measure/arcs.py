"""Arc timing tables and input capacitance from transient runs of every sample arc side by side."""
from __future__ import annotations

import itertools
import re
from dataclasses import dataclass
from typing import Callable
from pathlib import Path

import numpy as np

from hilo_corner.kit import LibertyHeader, ModelCorner
from hilo_corner.logic import sensitising_inputs
from hilo_corner.grids import ShippedCorner, training_loads, training_slews
from hilo_corner.measure.devices import OnCurrents
from hilo_corner.measure.windows import SETTLE_MULTIPLE, Window, two_edge_window
from hilo_corner.sample import Condition
from hilo_corner.spice.decks import Circuit, Point
from hilo_corner.spice.options import solver_options
from hilo_corner.spice.runner import RunSettings, RunStats, run_points
from hilo_corner.spice.session import SimulationError

TABLE_KINDS = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")
SUPPLY_PINS = {"VPWR": "vpwr", "VPB": "vpwr", "VGND": "0", "VNB": "0"}
# A run whose window proves short for an edge it holds (checked after the run) is run again this much longer.
WINDOW_GROWTH = 3.0
WINDOW_RETRIES = 2
CHARGE_METER = 1e-15  # farads: the input's charge reads as volts on it
PARASITIC_ALLOWANCE = 10e-15  # farads added to the load for window sizing only
# An arc run takes 0.1-0.5 s against 5-7 s to load the models: a worker pays off from about this many.
RUNS_PER_WORKER = 16


@dataclass(frozen=True)
class ArcSpec:
    """One timing arc of one (possibly extracted) cell, wired for the arc test bench."""
    label: str
    cell: str  # Liberty cell name
    subckt: str  # netlist subckt instantiated
    related_pin: str
    output_pin: str
    timing_sense: str
    nodes: tuple[str, ...]
    input_transitions: tuple[float, ...]  # index_1, seconds
    loads: tuple[float, ...]  # index_2, farads

    @property
    def load_param(self) -> str:
        return f"cl_{self.label}"


@dataclass
class ArcMeasurement:
    """Everything measured for one arc at one (V, T): tables in seconds, capacitance in farads."""
    label: str
    condition: Condition
    tables: dict[str, np.ndarray]
    rise_capacitance: float
    fall_capacitance: float

    @property
    def capacitance(self) -> float:
        return 0.5 * (self.rise_capacitance + self.fall_capacitance)


def subckt_ports(netlist: Path, subckt: str) -> list[str]:
    match = re.search(rf"^\.subckt\s+{re.escape(subckt)}\s+(.*)$", netlist.read_text(), re.MULTILINE | re.IGNORECASE)
    if not match:
        raise ValueError(f"{subckt} not found in {netlist}")
    return match.group(1).split()


def arc_specs(
    header: LibertyHeader, cells: tuple[str, ...], netlists: dict[str, tuple[Path, str]], corners: tuple[ShippedCorner, ...]
) -> list[ArcSpec]:
    """Arcs as the shipped library lists them, on the training grids; `netlists` maps a label prefix to
    (netlist, subckt) per cell."""
    slews = training_slews(corners)
    specs = []
    for prefix, (netlist, subckt) in netlists.items():
        cell = next(c for c in cells if subckt.startswith(c))
        shipped = header.cells[cell]
        ports = subckt_ports(netlist, subckt)
        inputs = [p for p in ports if p in shipped.input_capacitance]
        for arc in shipped.arcs:
            label = f"{prefix}_{arc.related_pin}".lower()
            side = sensitising_inputs(shipped.functions[arc.output_pin], tuple(inputs), arc.related_pin)
            wiring = {**SUPPLY_PINS, arc.related_pin: f"in_{label}", arc.output_pin: f"out_{label}"}
            wiring.update({pin: "vpwr" if high else "0" for pin, high in side.items()})
            specs.append(
                ArcSpec(label, cell, subckt, arc.related_pin, arc.output_pin, arc.timing_sense,
                        tuple(wiring[p] for p in ports), slews, training_loads(corners, cell))
            )
    return specs


def arc_circuit(models: ModelCorner, header: LibertyHeader, specs: list[ArcSpec], netlists: list[Path]) -> Circuit:
    th = header.thresholds
    context = {
        "netlists": [str(n) for n in netlists],
        "arcs": [{**spec.__dict__, "load_param": spec.load_param} for spec in specs],
        "input_rise": th["input_threshold_pct_rise"] / 100,
        "input_fall": th["input_threshold_pct_fall"] / 100,
        "output": {"rise": th["output_threshold_pct_rise"] / 100, "fall": th["output_threshold_pct_fall"] / 100},
        "slew_lower": th["slew_lower_threshold_pct_rise"] / 100,
        "slew_upper": th["slew_upper_threshold_pct_rise"] / 100,
        "charge_meter": CHARGE_METER,
    }
    measures = tuple(
        f"{name}_{spec.label}" for spec in specs for name in (*TABLE_KINDS, "charge_rise", "charge_end")
    )
    return Circuit("arc_transient.sp.j2", context, measures, models, RUNS_PER_WORKER)


def input_ramp(transition: float, header: LibertyHeader) -> float:
    """Full-swing linear ramp whose threshold-to-threshold time, derated, equals the table index."""
    return transition / header.slew_derate_from_library / header.slew_fraction()


def arc_windows(
    specs: list[ArcSpec], condition: Condition, header: LibertyHeader, on_currents: OnCurrents, stretch: float,
    multiples: list[float] | None = None,
) -> list[Window]:
    """One window per table entry, [index_1][index_2] flattened, for the slowest arc at that entry; each entry
    settles for its multiple of the predicted output time (SETTLE_MULTIPLE unless given)."""
    slews = specs[0].input_transitions
    if any(s.input_transitions != slews for s in specs):
        raise ValueError("arcs in one bench must share index_1")
    entries = list(itertools.product(range(len(slews)), range(len(specs[0].loads))))
    multiples = multiples or [SETTLE_MULTIPLE] * len(entries)
    windows = []
    for (i, j), multiple in zip(entries, multiples):
        worst_load = max(s.loads[j] for s in specs) + PARASITIC_ALLOWANCE
        output_time = on_currents.switching_time(condition.vdd, condition.temperature, worst_load)
        windows.append(two_edge_window(input_ramp(slews[i] * stretch, header), output_time, multiple))
    return windows


def arc_points(specs: list[ArcSpec], condition: Condition, windows: list[Window]) -> list[Point]:
    """One run per table entry in arc_windows' order, each in its window."""
    points = []
    loads = len(specs[0].loads)  # every cell's training grid has as many loads
    for k, window in enumerate(windows):
        params = {"vdd": condition.vdd, **window.params}
        params.update({s.load_param: s.loads[k % loads] for s in specs})
        points.append(Point(params, condition.temperature, window.analysis, solver_options(condition.vdd)))
    return points


def unsettled(specs: list[ArcSpec], windows: list[Window], rows: list[dict[str, float]]) -> list[int]:
    """The entries where some arc's output edge, as measured, did not end well inside its window."""
    return [
        k for k, (window, row) in enumerate(zip(windows, rows))
        if not all(
            window.settled(row[f"cell_{edge}_{spec.label}"], row[f"{edge}_transition_{spec.label}"])
            for spec in specs for edge in ("rise", "fall")
        )
    ]


def check_settled(spec: ArcSpec, condition: Condition, windows: list[Window], rows: list[dict[str, float]], deck: str) -> None:
    """Every output edge, as measured, ended well inside the window it was given, or the run is an error."""
    for k, (window, row) in enumerate(zip(windows, rows)):
        for edge in ("rise", "fall"):
            delay, transition = row[f"cell_{edge}_{spec.label}"], row[f"{edge}_transition_{spec.label}"]
            if not window.settled(delay, transition):
                raise SimulationError(
                    f"deck {deck}: {spec.label} {edge} at {condition.vdd} V, {condition.temperature} C, entry {k}: "
                    f"delay {delay:.3g} s + transition {transition:.3g} s exceed half its {window.settle:.3g} s window "
                    f"after {WINDOW_RETRIES} longer runs"
                )


def measure_arcs(
    models: ModelCorner,
    header: LibertyHeader,
    specs: list[ArcSpec],
    netlists: list[Path],
    conditions: tuple[Condition, ...],
    on_currents: OnCurrents,
    stretch: Callable[[Condition], float],
    settings: RunSettings,
    stats: RunStats,
) -> list[ArcMeasurement]:
    circuit = arc_circuit(models, header, specs, netlists)
    shape = (len(specs[0].input_transitions), len(specs[0].loads))
    entries = shape[0] * shape[1]
    windows = [arc_windows(specs, c, header, on_currents, stretch(c)) for c in conditions]
    flat = run_points(settings, circuit, [p for c, w in zip(conditions, windows) for p in arc_points(specs, c, w)], stats, "arcs")
    # a window short for the edges it holds is run again, WINDOW_GROWTH times longer, at most WINDOW_RETRIES times
    multiple = SETTLE_MULTIPLE
    for _ in range(WINDOW_RETRIES):
        short = [(k, e) for k in range(len(conditions)) for e in unsettled(specs, windows[k], flat[k * entries : (k + 1) * entries])]
        if not short:
            break
        multiple *= WINDOW_GROWTH
        longer = {k: arc_windows(specs, conditions[k], header, on_currents, stretch(conditions[k]), [multiple] * entries) for k, _ in short}
        rerun = run_points(
            settings, circuit, [arc_points(specs, conditions[k], longer[k])[e] for k, e in short], stats, "arcs, longer windows"
        )
        for (k, e), row in zip(short, rerun):
            windows[k][e], flat[k * entries + e] = longer[k][e], row
    measurements = []
    for k, condition in enumerate(conditions):
        rows = flat[k * entries : (k + 1) * entries]
        for spec in specs:
            check_settled(spec, condition, windows[k], rows, f"{circuit.template} at {condition.vdd} V, {condition.temperature} C")
            tables = {kind: np.array([r[f"{kind}_{spec.label}"] for r in rows]).reshape(shape) for kind in TABLE_KINDS}
            charge_rise = CHARGE_METER * np.mean([abs(r[f"charge_rise_{spec.label}"]) for r in rows])
            charge_fall = CHARGE_METER * np.mean([abs(r[f"charge_end_{spec.label}"] - r[f"charge_rise_{spec.label}"]) for r in rows])
            measurements.append(
                ArcMeasurement(spec.label, condition, tables, charge_rise / condition.vdd, charge_fall / condition.vdd)
            )
    return measurements
