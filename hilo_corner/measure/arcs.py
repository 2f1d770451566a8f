"""Arc timing tables and input capacitance from transient runs, one deck per cell (its arcs side by side).

Every arc of the sample once shared one deck: each run then carried every cell's devices and took the step the
fastest edge of any of them needed, and a deck of N arcs cost more per arc as N grew (device evaluation rises with
circuit size even where the extra arcs do not switch). A deck holds the arcs of one netlist subckt (a cell, or its
extracted layout) instead: its window is sized for that cell's own loads, its failure names that cell alone, and
the cost of an entry does not grow with the number of cells in the sample (benchmarks/deck_layout.py). Decks are
divided between the workers, so the models load once per worker and deck.

Steps are sized to each edge as measured. A run holds two edges of each arc, which can be 50-230 times apart in
speed, and its window comes from a prediction that can be fifteen times too long for a light load; `.meas` reads
a crossing between the run's time points, and a slow edge drifts over many long steps. So at each (V, T) and input
transition the lightest and heaviest loads first run both edges at a coarse step (a 400th of the window) to find
each edge, the loads between are predicted from them (anchor_entries), and every edge predicted or timed at a step
above what it allows (edge_step: a fifteenth of its transition, a hundredth of its |delay| + transition) runs alone,
in a window sized from its own measured or predicted delay and transition, at that step; until it is timed
finely enough and its output over before the run stops.
"""
from __future__ import annotations

import re
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from typing import Callable
from pathlib import Path

import numpy as np

from hilo_corner.kit import TABLE_KINDS, LibertyHeader, ModelCorner, ShippedCell
from hilo_corner.logic import FunctionArc, function_arcs
from hilo_corner.grids import ShippedCorner, trained_supplies, training_loads, training_slews, widest
from hilo_corner.measure.devices import OnCurrents
from hilo_corner.measure.windows import SETTLE_MULTIPLE, EdgeWindow, Window, edge_window, two_edge_window
from hilo_corner.sample import Condition
from hilo_corner.spice.decks import Circuit, Point
from hilo_corner.spice.options import solver_options
from hilo_corner.spice.runner import CircuitRuns, RunSettings, RunStats
from hilo_corner.spice.session import SimulationError

SUPPLY_PINS = {"VPWR": "vpwr", "VPB": "vpwr", "VGND": "0", "VNB": "0"}
# A run whose window proves short for an edge it holds (checked after the run) is run again this much longer.
WINDOW_GROWTH = 3.0
WINDOW_RETRIES = 2
CHARGE_METER = 1e-15  # farads: the input's charge reads as volts on it
PARASITIC_ALLOWANCE = 10e-15  # farads added to the load for window sizing only
# An arc run takes 0.02-0.5 s against 0.2-0.3 s to load the models: a worker pays off from about this many.
RUNS_PER_WORKER = 12
# Arcs that share a deck (a cell with more sensitising states than this gets several): a run's device evaluation
# grows with the circuit even where its extra arcs do not switch, 1.15-1.39 times per arc at 5 arcs and 1.9-2.9
# at 20 against a deck of one (tran CPU time, 0.5 and 1.8 V), while each deck costs a model load per worker.
ARCS_PER_DECK = 4
# The first runs find where each edge lies and how long it takes, and time those they can: a step of a 400th of the
# window. Finer first runs time more edges themselves but cost more than the lone runs they save: one deck each of
# clkbuf_8, nand2_1, inv_1 and buf_1 at five (V, T), all 72 entries (alter, lone windows up to the trigger plus
# three |delay| + transition; every load run first, ten steps per transition), took 189 CPU s with first runs at
# a 1000th, 161 at a 400th and 165 at a 250th, every edge then within 0.1 of its allowance of the others; at a
# 400th nearly every edge runs again alone.
FIRST_POINTS_PER_WINDOW = 400
# Steps every timed edge gets, against runs at a step ten times finer than the one decks had before they were
# split (benchmarks/deck_layout.py): per measured transition (a shorter one reads long between time points: inv_1's
# fall at 0.7 V, -26.25 C, fastest input and lightest load, 1.52 ns, read 11 % long at 1.1 steps per transition,
# 1.3 % at 4.3, 0.1 % at 17), and per measured |delay| + transition (a slow edge in a long window drifts: inv_1's
# rise there read 2.9 % early at 32 steps, 0.4 % at 130; ten, and forty, steps per transition left it 0.57 and
# 0.53 of the entry allowance off, a hundred per |delay| + transition 0.095). Fifteen per transition, not ten: a
# delay-bound edge is timed at the transition's rule alone, and clkbuf_8's fall at 0.4 V, -40 C, slowest input and
# heaviest load (309 ms delay, 24.8 ms transition) read its transition 0.115 of the allowance long at 10.5 steps
# per transition, 0.083 at 12.6 and 0.041 at 15.8, against a run at a sixteenth of that step.
EDGE_STEPS = 15
DELAY_STEPS = 100
# A lone edge's run takes a fifth more steps than the check asks: its edge, read again at the finer step, may come
# out somewhat shorter than the coarse run's.
LONE_STEP_MARGIN = 1.2
# A lone edge's window: from its trigger, this many of its measured or predicted |delay| + transition. Its measures
# end at the output's last threshold, within one of them after the trigger (EdgeWindow.settled), and a run that
# stops before that crossing runs again longer (a load between the anchors can be slower than its prediction). With
# three, 71 % of a lone run's steps came after the trigger (nand2_1's deck at 0.45, 1.2 and 1.8 V; 24 % along the
# ramp up to it): one and a half, with a hundredth of a ramp's lead-in (windows.EDGE_LEAD_IN), took 0.73 of the
# time points of three and a tenth, re-runs counted (200 against 273 thousand), but 0.85-0.89 of the transient CPU
# time (paired on one core): a step along a quiet tail costs less than one along the edge. 1.25 and 1.75 took as
# many time points as 1.5. A finer re-run that still finds too few steps, or its edge not over, goes again, at
# most this often.
EDGE_SETTLE_MULTIPLE = 1.5
EDGE_RETRIES = 2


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
    netlist: Path  # the file that defines `subckt`
    # per index_1 value, the first and last training supply it is run at (volts; grids.trained_supplies)
    trained_between: tuple[tuple[float, float], ...]

    def trains(self, entry: int, vdd: float) -> bool:
        """Table entry `entry` ([index_1][index_2] flattened) runs at supply `vdd`."""
        first, last = self.trained_between[entry // len(self.loads)]
        return first <= vdd <= last

    def trained_everywhere(self, entry: int) -> bool:
        """Table entry `entry` runs at every supply."""
        return self.trained_between[entry // len(self.loads)] == widest(self.trained_between)

    @property
    def load_param(self) -> str:
        return f"cl_{self.label}"

    def output_edge(self, input_rising: bool) -> str:
        """The edge the output makes for a rising or falling input."""
        rises = input_rising == (self.timing_sense != "negative_unate")
        return "rise" if rises else "fall"

    def edge_measures(self, input_rising: bool) -> tuple[str, str]:
        """The delay and the transition an input edge times."""
        out = self.output_edge(input_rising)
        return f"cell_{out}_{self.label}", f"{out}_transition_{self.label}"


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
    header: LibertyHeader, cells: tuple[str, ...], netlists: dict[str, tuple[Path, str]], corners: tuple[ShippedCorner, ...],
    training_vdd: tuple[float, ...],
) -> list[ArcSpec]:
    """Arcs from each cell's function (logic.function_arcs: every output and input it depends on, at its first
    sensitising state, with that state's sense), held to the shipped library's list of (output, related pin, sense),
    structure only; on the training grids, each input transition run at the supplies of `training_vdd` that
    grids.trained_supplies gives it; `netlists` maps a label prefix to (netlist, subckt) per cell."""
    slews = training_slews(corners)
    trained_between = trained_supplies(corners, slews, training_vdd)
    specs = []
    for prefix, (netlist, subckt) in netlists.items():
        cell = next(c for c in cells if subckt.startswith(c))
        shipped = header.cells[cell]
        inputs = tuple(p for p in subckt_ports(netlist, subckt) if p in shipped.input_capacitance)
        arcs = function_arcs(cell, shipped.functions, inputs)
        check_arc_list(cell, arcs, shipped)
        for arc in arcs:
            specs.append(wired_arc(
                f"{prefix}_{arc.related_pin}".lower(), cell, (netlist, subckt), arc.related_pin, arc.output_pin,
                arc.sense, arc.state, slews, training_loads(corners, cell), trained_between,
            ))
    return specs


def check_arc_list(cell: str, arcs: list[FunctionArc], shipped: ShippedCell) -> None:
    """The function's arcs against the shipped file's, (output, related pin, sense) alone: a difference is an error
    naming the cell and the arcs only one side has."""
    ours = {(a.output_pin, a.related_pin, a.sense) for a in arcs}
    theirs = {(a.output_pin, a.related_pin, a.timing_sense) for a in shipped.arcs}
    if ours != theirs:
        raise ValueError(f"{cell}: the function's arcs differ from the shipped file's: only the function's "
                         f"{sorted(ours - theirs)}, only the shipped file's {sorted(theirs - ours)}")


def wired_arc(
    label: str, cell: str, source: tuple[Path, str], related_pin: str, output_pin: str, timing_sense: str,
    side: dict[str, bool], slews: tuple[float, ...], loads: tuple[float, ...], trained_between: tuple[tuple[float, float], ...],
) -> ArcSpec:
    """An arc with the side inputs tied high or low; an output it does not time drives a node of its own."""
    netlist, subckt = source
    ports = subckt_ports(netlist, subckt)
    wiring = {**SUPPLY_PINS, related_pin: f"in_{label}", output_pin: f"out_{label}"}
    wiring.update({pin: "vpwr" if high else "0" for pin, high in side.items()})
    nodes = tuple(wiring.get(p, f"open_{label}_{p}".lower()) for p in ports)
    return ArcSpec(label, cell, subckt, related_pin, output_pin, timing_sense, nodes, slews, loads, netlist, trained_between)


def arc_decks(specs: list[ArcSpec]) -> list[list[ArcSpec]]:
    """The arcs grouped one deck per netlist subckt, at most ARCS_PER_DECK to a deck, in the order they come."""
    by_subckt: dict[str, list[ArcSpec]] = {}
    for spec in specs:
        by_subckt.setdefault(spec.subckt, []).append(spec)
    return [arcs[n : n + ARCS_PER_DECK] for arcs in by_subckt.values() for n in range(0, len(arcs), ARCS_PER_DECK)]


def arc_circuit(models: ModelCorner, header: LibertyHeader, specs: list[ArcSpec]) -> Circuit:
    th = header.thresholds
    context = {
        "netlists": [str(n) for n in dict.fromkeys(spec.netlist for spec in specs)],
        "arcs": [{**spec.__dict__, "load_param": spec.load_param} for spec in specs],
        "input_rise": th["input_threshold_pct_rise"] / 100,
        "input_fall": th["input_threshold_pct_fall"] / 100,
        "output": {"rise": th["output_threshold_pct_rise"] / 100, "fall": th["output_threshold_pct_fall"] / 100},
        "slew_lower": th["slew_lower_threshold_pct_rise"] / 100,
        "slew_upper": th["slew_upper_threshold_pct_rise"] / 100,
        "charge_meter": CHARGE_METER,
    }
    measures = tuple(
        f"{name}_{spec.label}" for spec in specs for name in (*TABLE_KINDS, "charge_rise", "charge_end", "out_end")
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
    settles for its multiple of the predicted output time (SETTLE_MULTIPLE unless given), at the first runs' step."""
    slews = specs[0].input_transitions
    if any(s.input_transitions != slews for s in specs):
        raise ValueError("arcs in one bench must share index_1")
    loads = len(specs[0].loads)
    multiples = multiples or [SETTLE_MULTIPLE] * (len(slews) * loads)
    windows = []
    for index, multiple in enumerate(multiples):
        worst_load = max(s.loads[index % loads] for s in specs) + PARASITIC_ALLOWANCE
        output_time = on_currents.switching_time(condition.vdd, condition.temperature, worst_load)
        windows.append(two_edge_window(entry_ramp(specs, index, stretch, header), output_time, multiple, FIRST_POINTS_PER_WINDOW))
    return windows


def entry_ramp(specs: list[ArcSpec], index: int, stretch: float, header: LibertyHeader) -> float:
    """The input ramp of table entry `index` ([index_1][index_2] flattened) at a (V, T) of training stretch `stretch`."""
    return input_ramp(specs[0].input_transitions[index // len(specs[0].loads)] * stretch, header)


def _entry_point(specs: list[ArcSpec], condition: Condition, entry: int, params: dict[str, float], analysis: str,
                 measures: tuple[str, ...] = ()) -> Point:
    loads = len(specs[0].loads)  # every cell's training grid has as many loads
    params = {"vdd": condition.vdd, **params, **{s.load_param: s.loads[entry % loads] for s in specs}}
    return Point(params, condition.temperature, analysis, solver_options(condition.vdd), measures)


def two_edge_point(specs: list[ArcSpec], condition: Condition, entry: int, window: Window) -> Point:
    """A run of one table entry in its window: the input rises, then falls."""
    return _entry_point(specs, condition, entry, {"v_start": 0.0, "t_ramp1": window.ramp, **window.params}, window.analysis)


def arc_points(specs: list[ArcSpec], condition: Condition, windows: list[Window]) -> list[Point]:
    """One run per table entry in arc_windows' order, each in its window."""
    return [two_edge_point(specs, condition, k, w) for k, w in enumerate(windows)]


def edge_point(specs: list[ArcSpec], condition: Condition, entry: int, window: EdgeWindow) -> Point:
    """A run of one table entry that times one input edge alone. It must answer with each output's end voltage
    alone: an edge whose output is not past its last threshold when the run stops lacks its measures (over_in).
    """
    measures = tuple(f"out_end_{s.label}" for s in specs)
    return _entry_point(specs, condition, entry, window.params(condition.vdd), window.analysis, measures)


def over_in(specs: list[ArcSpec], row: dict[str, float], rising: bool) -> bool:
    """Every arc's output edge for this input edge crossed all its thresholds within the run: it has its measures."""
    return all(m in row for s in specs for m in s.edge_measures(rising))


def edge_step(delay: float, transition: float) -> float:
    """The largest step an edge of this |delay| and transition may be timed with."""
    return min(abs(transition) / EDGE_STEPS, (abs(delay) + abs(transition)) / DELAY_STEPS)


def input_swing_to_trigger(header: LibertyHeader, rising: bool) -> float:
    """The fraction of its swing an input edge covers before it crosses the delay's trigger threshold."""
    if rising:
        return header.thresholds["input_threshold_pct_rise"] / 100
    return 1 - header.thresholds["input_threshold_pct_fall"] / 100


def lone_edge_window(
    specs: list[ArcSpec], row: dict[str, float], ramp: float, rising: bool, header: LibertyHeader, multiple: float
) -> EdgeWindow:
    """A window for one input edge from what an earlier run measured of it: its ramp up to the trigger threshold,
    then `multiple` of the slowest arc's |delay| + transition, at LONE_STEP_MARGIN times the steps the
    most demanding arc needs. The run stops there, short of the end of a slow ramp: every step of it costs as
    much as one of the edge (the slowest input at 1.8 V is 16.7 ns against a 0.15 ns clkbuf_8 edge, timed at
    1.3 ps)."""
    measured = [tuple(row[m] for m in s.edge_measures(rising)) for s in specs]
    need = max(abs(delay) + abs(transition) for delay, transition in measured)
    step = min(edge_step(delay, transition) for delay, transition in measured) / LONE_STEP_MARGIN
    return edge_window(rising, ramp, input_swing_to_trigger(header, rising), multiple * need, step)


def coarse(specs: list[ArcSpec], row: dict[str, float], window: Window | EdgeWindow, rising: bool) -> bool:
    """Some arc's edge, as measured, was timed at a step larger than edge_step allows."""
    return any(window.step > edge_step(*(row[m] for m in s.edge_measures(rising))) for s in specs)


@dataclass(frozen=True)
class TableEntry:
    """One table entry of a deck at one (V, T): `index` into [index_1][index_2] flattened."""
    condition: Condition
    index: int


def edge_settled(specs: list[ArcSpec], window: Window | EdgeWindow, row: dict[str, float], rising: bool) -> bool:
    """Every arc's output edge for this input edge, as measured, ended well inside the run's window."""
    return all(window.settled(*(row[m] for m in spec.edge_measures(rising))) for spec in specs)


def unsettled(specs: list[ArcSpec], window: Window, row: dict[str, float]) -> bool:
    """Some arc's output edge, as measured, did not end well inside the run's window."""
    return not all(edge_settled(specs, window, row, rising) for rising in (True, False))


def check_timed(spec: ArcSpec, entry: TableEntry, timed: dict[bool, Window | EdgeWindow | None], row: dict[str, float], deck: str) -> None:
    """Every output edge was timed by a run (None: its last run alone stopped before its output was over), ended
    well inside the window that timed it and was timed at a step it allows (edge_step), or the run is an error."""
    where = f"deck {deck}: {spec.label} at {entry.condition.vdd} V, {entry.condition.temperature} C, entry {entry.index}"
    for rising, window in timed.items():
        edge = spec.output_edge(rising)
        if window is None:
            raise SimulationError(
                f"{where}, {edge}: its output not past its last threshold when its run alone stopped, after "
                f"{EDGE_RETRIES + 1} runs, each window {WINDOW_GROWTH} times the last"
            )
        delay, transition = (row[m] for m in spec.edge_measures(rising))
        if not window.settled(delay, transition):
            raise SimulationError(
                f"{where}, {edge}: delay {delay:.3g} s + transition {transition:.3g} s not over within the "
                f"{window.settle:.3g} s its window gives it after {WINDOW_RETRIES} longer runs of both edges and {EDGE_RETRIES} of it alone"
            )
        if coarse([spec], row, window, rising):
            raise SimulationError(
                f"{where}, {edge}: delay {delay:.3g} s and transition {transition:.3g} s, timed at a step of "
                f"{window.step:.3g} s, above the {edge_step(delay, transition):.3g} s they allow, after {EDGE_RETRIES} finer runs"
            )


def anchor_entries(entries: list[TableEntry], loads: int) -> dict[int, tuple[int, int]]:
    """Entries whose edges are predicted rather than found by a first run, each with its two anchors: the entries of
    the same (V, T) and input transition at the lightest and the heaviest load, where both are among `entries`."""
    by_row: dict[tuple[Condition, int], dict[int, int]] = {}
    for n, entry in enumerate(entries):
        by_row.setdefault((entry.condition, entry.index // loads), {})[entry.index % loads] = n
    anchors = {}
    for row in by_row.values():
        if 0 in row and loads - 1 in row:
            anchors.update({n: (row[0], row[loads - 1]) for j, n in row.items() if j not in (0, loads - 1)})
    return anchors


def predicted_row(specs: list[ArcSpec], light: dict[str, float], heavy: dict[str, float], load_index: int) -> dict[str, float]:
    """Each arc's delays and transitions at one load, in proportion to the load between the lightest and heaviest
    (both grow about linearly with it: C·V/I), for sizing lone runs only; nothing predicted is written."""
    row = {}
    for spec in specs:
        share = (spec.loads[load_index] - spec.loads[0]) / (spec.loads[-1] - spec.loads[0])
        for kind in TABLE_KINDS:
            name = f"{kind}_{spec.label}"
            row[name] = light[name] + share * (heavy[name] - light[name])
    return row


def untimed(specs: list[ArcSpec], row: dict[str, float], window: Window | EdgeWindow | None, rising: bool) -> bool:
    """An edge not yet timed by a run of its own (or its last run alone stopped before its output was over), or timed
    at a step above edge_step, or not settled in its window."""
    if window is None:
        return True
    return coarse(specs, row, window, rising) or not edge_settled(specs, window, row, rising)


def measure_entries(
    runs: CircuitRuns, header: LibertyHeader, specs: list[ArcSpec], entries: list[TableEntry], on_currents: OnCurrents,
    stretch: Callable[[Condition], float], stats: RunStats, phase: str,
) -> list[dict[str, float]]:
    """The measures of one deck's arcs at each entry. The lightest and heaviest loads of each (V, T) and input
    transition get one run of both edges (again in a longer window where an edge did not settle); the loads
    between are predicted from them (anchor_entries). Then every edge timed at a step above edge_step, and
    every predicted one, runs alone in a window sized from what was measured or predicted, again where that run
    proves its step too coarse or its window short; every edge checked."""
    count = len(specs[0].input_transitions) * len(specs[0].loads)
    anchors = anchor_entries(entries, len(specs[0].loads))
    first = [n for n in range(len(entries)) if n not in anchors]

    stretches = {c: stretch(c) for c in dict.fromkeys(e.condition for e in entries)}

    def windows_at(condition: Condition, multiple: float) -> list[Window]:
        return arc_windows(specs, condition, header, on_currents, stretches[condition], [multiple] * count)

    per_condition = {c: windows_at(c, SETTLE_MULTIPLE) for c in dict.fromkeys(entries[n].condition for n in first)}
    windows = {n: per_condition[entries[n].condition][entries[n].index] for n in first}

    def two_edge_runs(picked: list[int], label: str) -> list[dict[str, float]]:
        points = [two_edge_point(specs, entries[n].condition, entries[n].index, windows[n]) for n in picked]
        return runs.run(points, stats, label)

    rows: dict[int, dict[str, float]] = {n: dict(row) for n, row in zip(first, two_edge_runs(first, phase))}
    multiple = SETTLE_MULTIPLE
    for _ in range(WINDOW_RETRIES):
        short = [n for n in first if unsettled(specs, windows[n], rows[n])]
        if not short:
            break
        multiple *= WINDOW_GROWTH
        longer = {c: windows_at(c, multiple) for c in {entries[n].condition for n in short}}
        for n in short:
            windows[n] = longer[entries[n].condition][entries[n].index]
        for n, row in zip(short, two_edge_runs(short, f"{phase}, longer windows")):
            rows[n] = dict(row)
    for n, (light, heavy) in anchors.items():
        rows[n] = predicted_row(specs, rows[light], rows[heavy], entries[n].index % len(specs[0].loads))
    timed = [{rising: windows.get(n) for rising in (True, False)} for n in range(len(entries))]
    ramps = [entry_ramp(specs, e.index, stretches[e.condition], header) for e in entries]
    multiples = {(n, rising): EDGE_SETTLE_MULTIPLE for n in range(len(entries)) for rising in (True, False)}
    for _ in range(EDGE_RETRIES + 1):
        fine = [(n, rising) for n in range(len(entries)) for rising in (True, False) if untimed(specs, rows[n], timed[n][rising], rising)]
        if not fine:
            break
        lone = [lone_edge_window(specs, rows[n], ramps[n], rising, header, multiples[n, rising]) for n, rising in fine]
        points = [edge_point(specs, entries[n].condition, entries[n].index, w) for (n, _), w in zip(fine, lone)]
        for (n, rising), window, row in zip(fine, lone, runs.run(points, stats, f"{phase}, edges at finer steps")):
            if over_in(specs, row, rising):
                rows[n].update({m: row[m] for s in specs for m in s.edge_measures(rising)})
                timed[n][rising] = window
            else:  # a load between the anchors can be slower than its prediction: the same sizing, a longer window
                multiples[n, rising] *= WINDOW_GROWTH
                timed[n][rising] = None
    for n, entry in enumerate(entries):
        for spec in specs:
            check_timed(spec, entry, timed[n], rows[n], f"{runs.circuit.template} of {spec.subckt}")
    return [rows[n] for n in range(len(entries))]


def subckt_devices(netlist: Path, subckt: str) -> int:
    """Device and instance lines of a subckt: what a run of its deck costs grows with them."""
    text = netlist.read_text()
    start = re.search(rf"^\.subckt\s+{re.escape(subckt)}\s", text, re.MULTILINE | re.IGNORECASE)
    if not start:
        raise ValueError(f"{subckt} not found in {netlist}")
    body = text[start.end() : re.compile(r"^\.ends", re.MULTILINE | re.IGNORECASE).search(text, start.end()).start()]
    return sum(1 for line in body.splitlines() if line[:1].upper() in ("M", "X"))


# From this many decks per worker, decks run one worker each.
DECKS_PER_WORKER = 4


def deck_schedule(workers: int, decks: int) -> tuple[int, int]:
    """(decks run at once, workers each). Few decks: one after another, each on every worker, since decks differ
    in cost (clkbuf_8's 20 devices against inv_1's 2) and one worker's last deck would hold up the rest. Many
    (DECKS_PER_WORKER per worker or more): one worker each, a deck taken as one ends, so each worker loads the
    models once per deck it runs; the costliest start first, and the tail is one deck of many."""
    return (workers, 1) if decks >= DECKS_PER_WORKER * workers else (1, workers)


def measure_arcs(
    models: ModelCorner,
    header: LibertyHeader,
    specs: list[ArcSpec],
    conditions: tuple[Condition, ...],
    on_currents: OnCurrents,
    stretch: Callable[[Condition], float],
    settings: RunSettings,
    stats: RunStats,
) -> list[ArcMeasurement]:
    """Every arc at every condition, one deck per cell (deck_schedule divides them between the workers); a deck that
    fails is named once every other deck has run, so their measurements are cached whatever it did."""
    decks = arc_decks(specs)
    # the costliest first: with one worker a deck, the last to start should be the shortest
    pending = sorted(enumerate(decks, 1), key=lambda item: -len(item[1]) * subckt_devices(item[1][0].netlist, item[1][0].subckt))
    results: dict[int, list[ArcMeasurement]] = {}
    deck_stats = {number: RunStats() for number, _ in pending}  # one per deck: threads never share a counter
    failures: list[str] = []
    at_once, share = deck_schedule(settings.workers, len(decks))

    def serve() -> None:
        while True:
            try:
                number, deck = pending.pop(0)  # atomic: no two threads take one deck
            except IndexError:
                return
            phase = f"arcs, {deck[0].subckt} (deck {number} of {len(decks)})"
            try:
                with CircuitRuns(settings, arc_circuit(models, header, deck), share) as runs:
                    results[number] = _measure_deck(runs, header, deck, conditions, on_currents, stretch, deck_stats[number], phase)
            except SimulationError as error:
                failures.append(str(error))

    with ThreadPoolExecutor(at_once) as threads:
        for done in [threads.submit(serve) for _ in range(at_once)]:
            done.result()
    for counted in deck_stats.values():
        stats.add(counted)
    if failures:
        raise SimulationError(" / ".join(failures))
    return [m for number in sorted(results) for m in results[number]]


def _measure_deck(
    runs: CircuitRuns,
    header: LibertyHeader,
    specs: list[ArcSpec],
    conditions: tuple[Condition, ...],
    on_currents: OnCurrents,
    stretch: Callable[[Condition], float],
    stats: RunStats,
    phase: str,
) -> list[ArcMeasurement]:
    shape = (len(specs[0].input_transitions), len(specs[0].loads))
    count = shape[0] * shape[1]
    # a deck's arcs share one training grid, each row trained between two supplies of its own
    entries = [TableEntry(c, k) for c in conditions for k in range(count) if specs[0].trains(k, c.vdd)]
    measured = dict(zip(entries, measure_entries(runs, header, specs, entries, on_currents, stretch, stats, phase)))
    measurements = []
    for condition in conditions:
        rows = [measured.get(TableEntry(condition, k), {}) for k in range(count)]
        for spec in specs:
            # an entry not trained at this supply (no corner writes it there) is nan
            tables = {kind: np.array([r.get(f"{kind}_{spec.label}", np.nan) for r in rows]).reshape(shape) for kind in TABLE_KINDS}
            # the charges of the entries that ran both edges (the lightest and heaviest loads, anchor_entries) of
            # the input transitions run at every supply, so that each node averages the same ones
            both = [r for k, r in enumerate(rows) if f"charge_rise_{spec.label}" in r and spec.trained_everywhere(k)]
            charge_rise = CHARGE_METER * np.mean([abs(r[f"charge_rise_{spec.label}"]) for r in both])
            charge_fall = CHARGE_METER * np.mean([abs(r[f"charge_end_{spec.label}"] - r[f"charge_rise_{spec.label}"]) for r in both])
            measurements.append(
                ArcMeasurement(spec.label, condition, tables, charge_rise / condition.vdd, charge_fall / condition.vdd)
            )
    return measurements
