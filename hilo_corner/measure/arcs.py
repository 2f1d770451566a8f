"""Arc timing tables and input capacitance from transient runs of every sample arc side by side."""
from __future__ import annotations

import itertools
import math
import re
from dataclasses import dataclass
from decimal import ROUND_CEILING, ROUND_FLOOR, Decimal
from pathlib import Path

import numpy as np

from hilo_corner.kit import Kit, LibertyHeader
from hilo_corner.measure.devices import ThresholdFit
from hilo_corner.sample import Condition
from hilo_corner.spice.decks import Circuit, Point
from hilo_corner.spice.options import solver_options
from hilo_corner.spice.runner import RunSettings, RunStats, run_points

TABLE_KINDS = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")
SUPPLY_PINS = {"VPWR": "vpwr", "VPB": "vpwr", "VGND": "0", "VNB": "0"}
# Window sizing: a deliberately pessimistic pull resistance, so every output settles
# long before the next edge; a run that still fails is an error, never retried.
PULL_RESISTANCE_AT_OVERDRIVE = 30e3  # ohms, series-stack worst case at 1 V overdrive
PARASITIC_ALLOWANCE = 10e-15  # farads added to the load for sizing only
SETTLE_TIME_CONSTANTS = 10
POINTS_PER_WINDOW = 4000
# Window times and the time step are rounded to this many significant digits, so that the last bit of a
# threshold fit (numpy/scipy builds differ there) cannot change a deck and miss the cache.
DECK_DIGITS = 3
THERMAL_VOLTAGE_27C = 0.0259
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


def liberty_function(function: str, values: dict[str, bool]) -> bool:
    expression = function.replace("!", " not ").replace("&", " and ").replace("|", " or ").replace("*", " and ")
    return bool(eval(expression, {"__builtins__": {}}, dict(values)))  # names are the cell's own pins


def sensitizing_side_inputs(function: str, inputs: list[str], related_pin: str) -> dict[str, bool]:
    """First assignment of the other inputs under which the output follows the related pin."""
    others = [p for p in inputs if p != related_pin]
    for combo in itertools.product((True, False), repeat=len(others)):
        side = dict(zip(others, combo))
        if liberty_function(function, {**side, related_pin: True}) != liberty_function(function, {**side, related_pin: False}):
            return side
    raise ValueError(f"{related_pin} never controls {function}")


def arc_specs(header: LibertyHeader, cells: tuple[str, ...], netlists: dict[str, tuple[Path, str]]) -> list[ArcSpec]:
    """Arcs as the shipped library lists them; `netlists` maps a label prefix to (netlist, subckt) per cell."""
    specs = []
    for prefix, (netlist, subckt) in netlists.items():
        cell = next(c for c in cells if subckt.startswith(c))
        shipped = header.cells[cell]
        ports = subckt_ports(netlist, subckt)
        inputs = [p for p in ports if p in shipped.input_capacitance]
        for arc in shipped.arcs:
            label = f"{prefix}_{arc.related_pin}".lower()
            side = sensitizing_side_inputs(shipped.functions[arc.output_pin], inputs, arc.related_pin)
            wiring = {**SUPPLY_PINS, arc.related_pin: f"in_{label}", arc.output_pin: f"out_{label}"}
            wiring.update({pin: "vpwr" if high else "0" for pin, high in side.items()})
            table = arc.tables["cell_rise"]
            specs.append(
                ArcSpec(label, cell, subckt, arc.related_pin, arc.output_pin, arc.timing_sense,
                        tuple(wiring[p] for p in ports), table.index_1, table.index_2)
            )
    return specs


def arc_circuit(kit: Kit, header: LibertyHeader, specs: list[ArcSpec], netlists: list[Path]) -> Circuit:
    th = header.thresholds
    context = {
        "netlists": [str(n) for n in netlists],
        "arcs": [{**spec.__dict__, "load_param": spec.load_param} for spec in specs],
        "input_rise": th["input_threshold_pct_rise"] / 100,
        "input_fall": th["input_threshold_pct_fall"] / 100,
        "output": {"rise": th["output_threshold_pct_rise"] / 100, "fall": th["output_threshold_pct_fall"] / 100},
        "slew_lower": th["slew_lower_threshold_pct_rise"] / 100,
        "slew_upper": th["slew_upper_threshold_pct_rise"] / 100,
    }
    measures = tuple(
        f"{name}_{spec.label}" for spec in specs for name in (*TABLE_KINDS, "charge_rise", "charge_fall")
    )
    return Circuit("arc_transient.sp.j2", context, measures, kit.model_library, RUNS_PER_WORKER)


def pull_resistance(condition: Condition, thresholds: dict[str, ThresholdFit]) -> float:
    """Pessimistic on-resistance for window sizing: alpha-power above threshold, exponential below."""
    vt = max(fit.vt(condition.temperature) for fit in thresholds.values())
    overdrive = condition.vdd - vt
    kelvin = condition.temperature + 273.15
    thermal = THERMAL_VOLTAGE_27C * kelvin / 300.15
    floor = 4 * thermal
    if overdrive >= floor:
        return PULL_RESISTANCE_AT_OVERDRIVE / overdrive**1.5
    # below threshold: current falls by e per n*kT/q (n = 1.5) of lost overdrive
    return PULL_RESISTANCE_AT_OVERDRIVE / floor**1.5 * math.exp((floor - overdrive) / (1.5 * thermal))


def input_ramp(transition: float, header: LibertyHeader) -> float:
    """Full-swing linear ramp whose threshold-to-threshold time, derated, equals the table index."""
    return transition / header.slew_derate_from_library / header.slew_fraction()


def round_significant(value: float, rounding: str, digits: int = DECK_DIGITS) -> float:
    """`value` (> 0) to `digits` significant digits in the direction `rounding` (a decimal rounding mode).
    Decimal sees the float's exact binary value, so ROUND_CEILING never gives less than `value`."""
    exact = Decimal(value)
    return float(exact.quantize(Decimal(1).scaleb(exact.adjusted() - digits + 1), rounding=rounding))


def arc_points(specs: list[ArcSpec], condition: Condition, header: LibertyHeader, thresholds: dict[str, ThresholdFit]) -> list[Point]:
    slews = specs[0].input_transitions
    if any(s.input_transitions != slews for s in specs):
        raise ValueError("arcs in one bench must share index_1")
    resistance = pull_resistance(condition, thresholds)
    points = []
    for i, j in itertools.product(range(len(slews)), range(len(specs[0].loads))):
        ramp = input_ramp(slews[i], header)
        worst_load = max(s.loads[j] for s in specs) + PARASITIC_ALLOWANCE
        settle = ramp + SETTLE_TIME_CONSTANTS * resistance * worst_load
        # windows rounded up, so none is shorter than computed, and the step down, so none has fewer points;
        # the ramp is the index grid's own and stays exact
        edge1 = round_significant(0.1 * ramp + 1e-12, ROUND_CEILING)
        edge2 = round_significant(edge1 + settle, ROUND_CEILING)
        stop = round_significant(edge2 + settle, ROUND_CEILING)
        step = round_significant(stop / POINTS_PER_WINDOW, ROUND_FLOOR)
        params = {"vdd": condition.vdd, "t_ramp": ramp, "t_edge1": edge1, "t_edge2": edge2, "t_stop": stop}
        params.update({s.load_param: s.loads[j] for s in specs})
        analysis = f"tran {step!r} {stop!r}"
        points.append(Point(params, condition.temperature, analysis, solver_options(condition.vdd)))
    return points


def measure_arcs(
    kit: Kit,
    header: LibertyHeader,
    specs: list[ArcSpec],
    netlists: list[Path],
    conditions: tuple[Condition, ...],
    thresholds: dict[str, ThresholdFit],
    settings: RunSettings,
    stats: RunStats,
) -> list[ArcMeasurement]:
    circuit = arc_circuit(kit, header, specs, netlists)
    shape = (len(specs[0].input_transitions), len(specs[0].loads))
    per_condition = [arc_points(specs, c, header, thresholds) for c in conditions]
    flat = run_points(settings, circuit, [p for pts in per_condition for p in pts], stats, "arcs")
    measurements = []
    for k, condition in enumerate(conditions):
        rows = flat[k * len(per_condition[0]) : (k + 1) * len(per_condition[0])]
        for spec in specs:
            tables = {kind: np.array([r[f"{kind}_{spec.label}"] for r in rows]).reshape(shape) for kind in TABLE_KINDS}
            charge_rise = np.mean([abs(r[f"charge_rise_{spec.label}"]) for r in rows])
            charge_fall = np.mean([abs(r[f"charge_fall_{spec.label}"]) for r in rows])
            measurements.append(
                ArcMeasurement(spec.label, condition, tables, charge_rise / condition.vdd, charge_fall / condition.vdd)
            )
    return measurements
