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
from dataclasses import dataclass, replace
from typing import Callable
from pathlib import Path

import numpy as np

from hilo_corner.kit import TABLE_KINDS, LibertyHeader, ModelCorner, ShippedCell
from hilo_corner.logic import FunctionArc, function_arcs, sensitising_states, state_name
from hilo_corner.grids import NOMINAL_ENTRY, ShippedCorner, trained_supplies, training_loads, training_slews, widest
from hilo_corner.measure.devices import OnCurrents
from hilo_corner.measure.states import StateChoice, largest_capacitances, screening_entries, slowest_states, state_label
from hilo_corner.measure.windows import SETTLE_MULTIPLE, EdgeWindow, Window, edge_window, two_edge_window
from hilo_corner.sample import Condition
from hilo_corner.spice.decks import Circuit, Point
from hilo_corner.spice.options import solver_options
from hilo_corner.spice.runner import CircuitRuns, RunGroup, RunSettings, RunStats
from hilo_corner.spice.session import SimulationError

SUPPLY_PINS = {"VPWR": "vpwr", "VPB": "vpwr", "VGND": "0", "VNB": "0"}
# A run whose window proves short for an edge it holds (checked after the run) is run again this much longer.
WINDOW_GROWTH = 3.0
WINDOW_RETRIES = 2
# An edge a run of both edges did not measure at all (its output not past its last threshold: the window's prediction
# is the inverter's, and a stack of four devices in weak inversion is far slower) cannot size a run of its own: its
# run goes again longer this many more times.
UNMEASURED_RETRIES = 4
CHARGE_METER = 1e-15  # farads: the input's charge reads as volts on it
PARASITIC_ALLOWANCE = 10e-15  # farads added to the load for window sizing only
# An arc run is short against a model load: a worker pays off from about this many.
RUNS_PER_WORKER = 12
# Arcs that share a deck (a cell with more sensitising states than this gets several): a run's device evaluation
# grows with the circuit even where its extra arcs do not switch, while each deck costs a model load per worker.
ARCS_PER_DECK = 4
# The first runs find where each edge lies and how long it takes, and time those they can: a step of a 400th of the
# window. Finer first runs time more edges themselves but cost more than the lone runs they save; at a 400th nearly
# every edge runs again alone.
FIRST_POINTS_PER_WINDOW = 400
# Steps every timed edge gets, against runs at a step ten times finer than the one decks had before they were
# split (benchmarks/deck_layout.py): per measured transition (a shorter one reads long between time points), and per
# measured |delay| + transition (a slow edge in a long window drifts, however many steps its transition has).
# Fifteen per transition, not ten: a delay-bound edge is timed at the transition's rule alone, and at ten the slowest
# such edge's transition read too long against a run at a much finer step.
EDGE_STEPS = 15
DELAY_STEPS = 100
# A lone edge's run takes a fifth more steps than the check asks: its edge, read again at the finer step, may come
# out somewhat shorter than the coarse run's.
LONE_STEP_MARGIN = 1.2
# A lone edge's window: from its trigger, this many of its measured or predicted |delay| + transition. Its measures
# end at the output's last threshold, within one of them after the trigger (EdgeWindow.settled), and a run that
# stops before that crossing runs again longer (a load between the anchors can be slower than its prediction). With
# three, most of a lone run's steps came after the trigger; one and a half, with a hundredth of a ramp's lead-in
# (windows.EDGE_LEAD_IN), takes fewer time points, and a step along a quiet tail costs less than one along the edge.
# A finer re-run that still finds too few steps, or its edge not over, goes again, at most this often.
EDGE_SETTLE_MULTIPLE = 1.5
EDGE_RETRIES = 2


State = tuple[tuple[str, bool], ...]  # the side inputs' values, (pin, high) in the cell's input order


@dataclass(frozen=True)
class ArcSpec:
    """One timing arc of one (possibly extracted) cell, wired for the arc test bench at `state`, one of the arc's
    sensitising `states` (measure/states.py: an arc of several is written at the slowest, entry by entry)."""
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
    state: State = ()
    states: tuple[State, ...] = ()

    def trains(self, entry: int, vdd: float) -> bool:
        """Table entry `entry` ([index_1][index_2] flattened) runs at supply `vdd`."""
        first, last = self.trained_between[entry // len(self.loads)]
        return first <= vdd <= last

    def trained_rows(self, vdd: float) -> list[int]:
        """The index_1 positions run at supply `vdd`."""
        return [i for i in range(len(self.input_transitions)) if self.trains(i * len(self.loads), vdd)]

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
    """Everything measured for one arc at one (V, T): tables in seconds, capacitance in farads. An arc of several
    sensitising states has a measurement of each state run in full (states.state_label) and one of its own holding
    what the screening found (`states`) and its input capacitance, whose tables states.slowest_arcs joins."""
    label: str
    condition: Condition
    tables: dict[str, np.ndarray]
    rise_capacitance: float
    fall_capacitance: float
    states: StateChoice | None = None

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
    """Arcs from each cell's function (logic.function_arcs: every output and input it depends on, with its sense),
    held to the shipped library's list of (output, related pin, sense), structure only, each wired at its first
    sensitising state and carrying all of them; on the training grids, each input transition run at the supplies of
    `training_vdd` that grids.trained_supplies gives it; `netlists` maps a label prefix to (netlist, subckt) per
    cell."""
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
            function = shipped.functions[arc.output_pin]
            states = tuple(tuple(side.items()) for side, sense in sensitising_states(function, inputs, arc.related_pin) if sense == arc.sense)
            specs.append(wired_arc(
                f"{prefix}_{arc.related_pin}".lower(), cell, (netlist, subckt), arc.related_pin, arc.output_pin,
                arc.sense, arc.state, slews, training_loads(corners, cell), trained_between, states,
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
    states: tuple[State, ...] = (),
) -> ArcSpec:
    """An arc with the side inputs tied high or low as `side` gives; an output it does not time drives a node of its
    own. `states`: every sensitising state of the arc (`side` one of them); none given, `side` alone."""
    netlist, subckt = source
    state = tuple(side.items())
    nodes = _wired_nodes(subckt_ports(netlist, subckt), label, related_pin, output_pin, state)
    return ArcSpec(label, cell, subckt, related_pin, output_pin, timing_sense, nodes, slews, loads, netlist,
                   trained_between, state, states or (state,))


def _wired_nodes(ports: list[str], label: str, related_pin: str, output_pin: str, state: State) -> tuple[str, ...]:
    wiring = {**SUPPLY_PINS, related_pin: f"in_{label}", output_pin: f"out_{label}"}
    wiring.update({pin: "vpwr" if high else "0" for pin, high in state})
    return tuple(wiring.get(p, f"open_{label}_{p}".lower()) for p in ports)


def in_states(spec: ArcSpec) -> list[ArcSpec]:
    """The arc wired at each of its sensitising states, labelled by states.state_label in the order of spec.states;
    an arc of one state is itself."""
    if len(spec.states) == 1:
        return [spec]
    ports = subckt_ports(spec.netlist, spec.subckt)
    specs = []
    for n, state in enumerate(spec.states):
        label = state_label(spec.label, n)
        nodes = _wired_nodes(ports, label, spec.related_pin, spec.output_pin, state)
        specs.append(replace(spec, label=label, nodes=nodes, state=state, states=(state,)))
    return specs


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
    worst_loads = [max(s.loads[index % loads] for s in specs) + PARASITIC_ALLOWANCE for index in range(len(multiples))]
    output_times = on_currents.switching_times(condition.vdd, condition.temperature, worst_loads)
    return [
        two_edge_window(entry_ramp(specs, index, stretch, header), output_time, multiple, FIRST_POINTS_PER_WINDOW)
        for index, (multiple, output_time) in enumerate(zip(multiples, output_times))
    ]


def entry_ramp(specs: list[ArcSpec], index: int, stretch: float, header: LibertyHeader) -> float:
    """The input ramp of table entry `index` ([index_1][index_2] flattened) at a (V, T) of training stretch `stretch`."""
    return input_ramp(specs[0].input_transitions[index // len(specs[0].loads)] * stretch, header)


def _entry_point(specs: list[ArcSpec], condition: Condition, entry: int, params: dict[str, float], analysis: str,
                 measures: tuple[str, ...] = ()) -> Point:
    loads = len(specs[0].loads)  # every cell's training grid has as many loads
    params = {"vdd": condition.vdd, **params, **{s.load_param: s.loads[entry % loads] for s in specs}}
    return Point(params, condition.temperature, analysis, solver_options(condition.vdd), measures)


def two_edge_point(specs: list[ArcSpec], condition: Condition, entry: int, window: Window) -> Point:
    """A run of one table entry in its window: the input rises, then falls. It must answer with the charges and each
    output's end voltage alone: an edge not over when its window ends lacks its measures and runs again longer
    (unsettled), since the window's prediction is the inverter's and a stack of four slow devices takes longer."""
    measures = tuple(f"{name}_{s.label}" for s in specs for name in ("charge_rise", "charge_end", "out_end"))
    return _entry_point(specs, condition, entry, {"v_start": 0.0, "t_ramp1": window.ramp, **window.params}, window.analysis, measures)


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
    """Every arc's output edge for this input edge was measured and ended well inside the run's window."""
    return over_in(specs, row, rising) and all(window.settled(*(row[m] for m in spec.edge_measures(rising))) for spec in specs)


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
    for attempt in range(WINDOW_RETRIES + UNMEASURED_RETRIES):
        short = [n for n in first if unsettled(specs, windows[n], rows[n])]
        if attempt >= WINDOW_RETRIES:  # an edge measured but not settled runs alone from here; one unmeasured cannot
            short = [n for n in short if not all(over_in(specs, rows[n], rising) for rising in (True, False))]
        if not short:
            break
        multiple *= WINDOW_GROWTH
        longer = {c: windows_at(c, multiple) for c in {entries[n].condition for n in short}}
        for n in short:
            windows[n] = longer[entries[n].condition][entries[n].index]
        for n, row in zip(short, two_edge_runs(short, f"{phase}, longer windows")):
            rows[n] = dict(row)
    for n in first:
        missing = [m for s in specs for rising in (True, False) for m in s.edge_measures(rising) if m not in rows[n]]
        if missing:
            entry = entries[n]
            raise SimulationError(
                f"deck {runs.circuit.template} of {specs[0].subckt}: entry {entry.index} at {entry.condition.vdd} V, "
                f"{entry.condition.temperature} C: .meas {', '.join(missing)} gave no value after "
                f"{WINDOW_RETRIES + UNMEASURED_RETRIES} longer runs, each window {WINDOW_GROWTH} times the last"
            )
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


def slowest_of_states(spec: ArcSpec, row: dict[str, float], kind: str) -> float:
    """A table kind's value of the arc in a run of all its states (in_states): the largest of them."""
    return max(row[f"{kind}_{state.label}"] for state in in_states(spec))


@dataclass(frozen=True)
class DeckJob:
    """Arcs of one netlist subckt measured together at the same table entries."""
    specs: tuple[ArcSpec, ...]
    entries: tuple[TableEntry, ...]


def trained_entries(spec: ArcSpec, conditions: tuple[Condition, ...]) -> tuple[TableEntry, ...]:
    """Every entry of the arc's training grid run at each condition (a deck's arcs share one grid)."""
    count = len(spec.input_transitions) * len(spec.loads)
    return tuple(TableEntry(c, k) for c in conditions for k in range(count) if spec.trains(k, c.vdd))


def screened_entries(spec: ArcSpec, conditions: tuple[Condition, ...]) -> tuple[TableEntry, ...]:
    """The screening entries (measure/states.py) of the arc at each condition."""
    return tuple(TableEntry(c, k) for c in conditions for k in screening_entries(spec.trained_rows(c.vdd), len(spec.loads)))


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
    """Every arc at every condition. An arc of one sensitising state runs its whole table. One of several runs every
    state at the screening entries first; the states chosen there run their whole table, each kept under its own
    label (states.state_label), and the arc gets a measurement of its own with no tables that holds the choice and
    its input capacitance: measure/states.slowest_arcs joins them into the arc's tables."""
    def run(jobs: list[DeckJob]) -> list[dict[TableEntry, dict[str, float]]]:
        return run_decks(models, header, jobs, on_currents, stretch, settings, stats)

    single = [s for s in specs if len(s.states) == 1]
    several = [s for s in specs if len(s.states) > 1]
    whole = [DeckJob(tuple(deck), trained_entries(deck[0], conditions)) for deck in arc_decks(single)]
    every_state = [DeckJob(tuple(deck), screened_entries(deck[0], conditions)) for deck in arc_decks([s for spec in several for s in in_states(spec)])]
    rows = run(whole + every_state)
    measurements = [m for job, at in zip(whole, rows) for m in job_measurements(job, at)]
    screened = {(m.label, m.condition): m for job, at in zip(every_state, rows[len(whole):]) for m in job_measurements(job, at)}
    choices = [choice_measurement(spec, c, screened) for spec in several for c in conditions]
    slowest = slowest_jobs(several, conditions, {(m.label, m.condition): m.states for m in choices})
    return measurements + choices + [m for job, at in zip(slowest, run(slowest)) for m in job_measurements(job, at)]


def choice_measurement(spec: ArcSpec, condition: Condition, screened: dict[tuple[str, Condition], ArcMeasurement]) -> ArcMeasurement:
    """From every state's screening runs at one condition, the arc's measurement without tables: the states to run
    in full, each state's value at the nominal entry, and the largest input capacitances with their states."""
    states = [screened[s.label, condition] for s in in_states(spec)]
    tables = [m.tables for m in states]
    entries = screening_entries(spec.trained_rows(condition.vdd), len(spec.loads))
    nominal = {kind: tuple(float(t[kind][NOMINAL_ENTRY]) for t in tables) for kind in TABLE_KINDS}
    rise_state, fall_state = largest_capacitances([(m.rise_capacitance, m.fall_capacitance) for m in states])
    choice = StateChoice(
        tuple(state_name(dict(state)) for state in spec.states), slowest_states(tables, entries), nominal, (rise_state, fall_state),
    )
    return ArcMeasurement(spec.label, condition, {}, states[rise_state].rise_capacitance, states[fall_state].fall_capacitance, choice)


def slowest_jobs(specs: list[ArcSpec], conditions: tuple[Condition, ...], choices: dict[tuple[str, Condition], StateChoice]) -> list[DeckJob]:
    """Decks of the states chosen to run in full, states chosen at the same conditions sharing a deck."""
    by_conditions: dict[tuple[str, tuple[Condition, ...]], list[ArcSpec]] = {}
    for spec in specs:
        for n, state in enumerate(in_states(spec)):
            chosen = tuple(c for c in conditions if n in choices[spec.label, c].chosen)
            if chosen:
                by_conditions.setdefault((spec.subckt, chosen), []).append(state)
    return [
        DeckJob(tuple(deck), trained_entries(deck[0], chosen))
        for (_, chosen), states in by_conditions.items() for deck in arc_decks(states)
    ]


def run_decks(
    models: ModelCorner,
    header: LibertyHeader,
    jobs: list[DeckJob],
    on_currents: OnCurrents,
    stretch: Callable[[Condition], float],
    settings: RunSettings,
    stats: RunStats,
) -> list[dict[TableEntry, dict[str, float]]]:
    """Every job's measures at each of its entries, job by job; deck_schedule divides the jobs
    between the workers, and a deck that fails is named once every other deck has run, so their measurements are
    cached whatever it did."""
    # the costliest first: with one worker a deck, the last to start should be the shortest
    pending = sorted(enumerate(jobs), key=lambda item: -len(item[1].specs) * len(item[1].entries) * subckt_devices(item[1].specs[0].netlist, item[1].specs[0].subckt))
    rows: dict[int, dict[TableEntry, dict[str, float]]] = {}
    deck_stats = {number: RunStats() for number, _ in pending}  # one per deck: threads never share a counter
    failures: list[str] = []
    at_once, share = deck_schedule(settings.workers, len(jobs))
    group = RunGroup()

    def serve() -> None:
        while True:
            try:
                number, job = pending.pop(0)  # atomic: no two threads take one deck
            except IndexError:
                return
            specs = list(job.specs)
            phase = f"arcs, {specs[0].subckt} (deck {number + 1} of {len(jobs)})"
            try:
                with group.open(settings, arc_circuit(models, header, specs), share) as runs:
                    measured = measure_entries(runs, header, specs, list(job.entries), on_currents, stretch, deck_stats[number], phase)
                rows[number] = dict(zip(job.entries, measured))
            except SimulationError as error:
                failures.append(str(error))

    with ThreadPoolExecutor(at_once) as threads:
        served = [threads.submit(serve) for _ in range(at_once)]
        try:
            for done in served:
                done.result()
        except BaseException:
            # an interrupt (it reaches this thread alone) or a thread's own error: every deck's workers end now, and
            # the threads waiting on them with them, before the pool of threads is joined
            group.stop()
            raise
    for counted in deck_stats.values():
        stats.add(counted)
    if failures:
        raise SimulationError(" / ".join(failures))
    return [rows[number] for number in range(len(jobs))]


def job_measurements(job: DeckJob, rows: dict[TableEntry, dict[str, float]]) -> list[ArcMeasurement]:
    """Each of the job's arcs at each condition it ran: its tables (NaN at an entry not run there) and its input
    capacitance from the runs of both edges at input transitions run at every supply."""
    shape = (len(job.specs[0].input_transitions), len(job.specs[0].loads))
    count = shape[0] * shape[1]
    measurements = []
    for condition in dict.fromkeys(e.condition for e in job.entries):
        at = [rows.get(TableEntry(condition, k), {}) for k in range(count)]
        for spec in job.specs:
            # an entry not run at this supply (no corner writes it there, or a state's screening left it) is nan
            tables = {kind: np.array([r.get(f"{kind}_{spec.label}", np.nan) for r in at]).reshape(shape) for kind in TABLE_KINDS}
            # the charges of the entries that ran both edges (the lightest and heaviest loads, anchor_entries) of
            # the input transitions run at every supply, so that each node averages the same ones
            both = [r for k, r in enumerate(at) if f"charge_rise_{spec.label}" in r and spec.trained_everywhere(k)]
            charge_rise = CHARGE_METER * np.mean([abs(r[f"charge_rise_{spec.label}"]) for r in both])
            charge_fall = CHARGE_METER * np.mean([abs(r[f"charge_end_{spec.label}"] - r[f"charge_rise_{spec.label}"]) for r in both])
            measurements.append(
                ArcMeasurement(spec.label, condition, tables, charge_rise / condition.vdd, charge_fall / condition.vdd)
            )
    return measurements
