"""Independent verification bench: a written Liberty file measured back by ngspice from what the file says.

Every stimulus comes from the file alone: its supply and temperature, each cell's pins and pg_pins, each timing
group's related_pin, timing_sense and timing_type, the output's function (to hold the side inputs), the
thresholds and slew derate, the units and each table's own index_1 and index_2. A timing group runs at every state
of its side inputs under which the function gives the group's sense, and is measured as the slowest of them, entry
by entry and kind by kind, as the characterisation writes it (measure/states.py); each state's own figures are kept
beside. The deck
(decks/verify_arc.sp.j2) is not the characterisation's, and no stimulus comes from measure/arcs.py (only, from
logic.py, the Liberty function parser every part shares), so a swapped table, a wrong timing_sense or a unit slip
in the file shows as a wrong value, not as agreement. The circuit is read from the kit's cell netlist by
verify/kit_netlist.py, parallel fingers joined there: nothing of the characterisation's netlist preparation
(spice/cells.py), so a device the characterisation runs wrong shows as a wrong value too (tests/test_faults.py
plants one).

Liberty semantics of the slew attributes (Liberty Reference Manual, library-level attributes):
- slew_lower_threshold_pct_{rise,fall} and slew_upper_threshold_pct_{rise,fall} are the trip points, in percent
  of the swing, between which an edge of that direction is timed;
- slew_derate_from_library "specifies how the transition times found in the library need to be derated to
  match the transition times between the characterization trip points": a table's transition (index_1 of the
  input, the *_transition values of the output) times the derate is the time between the two trip points.
  (With 30-70 % and a derate of 0.5, tables hold the 10-90 %-equivalent time.)
So a linear full-swing ramp of T seconds, whose trip points are (upper - lower) * T apart, stands for
index_1 = (upper - lower) * T / derate, i.e. T = index_1 * derate / (upper - lower); a measured trip-point time
t is the table value t / derate. Delays run from the input's input_threshold_pct of its edge to the output's
output_threshold_pct of its edge.
"""
from __future__ import annotations

import re
from collections import Counter, defaultdict
from collections.abc import Hashable, Iterable
from dataclasses import dataclass, replace
from decimal import ROUND_CEILING, ROUND_FLOOR
from pathlib import Path

import numpy as np
from liberty.parser import parse_liberty

from hilo_corner.files import write_atomic
from hilo_corner.kit import STANDARD_CELL_LIBRARY, TABLE_KINDS, Kit, TimingTable, library_units, read_table, unquote
from hilo_corner.logic import sensitising_states, state_name
from hilo_corner.measure.windows import POINTS_PER_WINDOW, STEP_LIMIT_PER_EDGE, round_significant
from hilo_corner.spice.decks import Circuit, Point, render
from hilo_corner.spice.options import solver_options
from hilo_corner.spice.runner import CircuitRuns, RunSettings, RunStats
from hilo_corner.verify.kit_netlist import bench_netlist, subckt_ports

TEMPLATE = "verify_arc.sp.j2"
EDGES = ("rise", "fall")
SUPPORTED_TIMING_TYPES = ("combinational",)  # Liberty's default when a timing group names none
SENSES = {"positive_unate": True, "negative_unate": False}
# Liberty's defaults for a file that leaves a threshold or the derate out.
THRESHOLD_DEFAULTS = {"input_threshold_pct": 50.0, "output_threshold_pct": 50.0,
                      "slew_lower_threshold_pct": 20.0, "slew_upper_threshold_pct": 80.0}
VOLTAGE_UNITS = {"v": 1.0, "mv": 1e-3}
# The charge meter's capacitor: a femtocoulomb reads as a volt, well above ngspice's voltage tolerances.
CHARGE_METER = 1e-15  # farads
# Each run's window: the input ramp plus this many of the file's |delay| + transition for that entry. The
# output's last trip point comes within one of them after the ramp when the file is right; the rest lets the
# edge settle, so the input's charge is complete, and absorbs a file that is somewhat too fast.
SETTLE_MULTIPLE = 5
EDGE_START = 0.1  # the input edge starts after this many ramps of DC, so every trip point is inside the run
# The step resolves each arc's own output edge as the file states it, with this many steps to its transition: a run
# holds every arc of the file, and a step sized for the slowest arc's window read a fast arc's transition long.
STEPS_PER_TRANSITION = 20
# A run whose .meas found no crossing gets a window ten times longer, at most this many times: three cover a
# file whose times are a thousand times too small (1 ps for 1 ns), the largest slip the check must survive.
MAX_RETRIES = 3
RETRY_FACTOR = 10
# A bench run is short against a model load: a worker pays off from about this many.
RUNS_PER_WORKER = 3


class BenchError(ValueError):
    """A file the bench cannot stimulate, or a run that never gave its measures; the message names the file."""


class UntimedEdgeError(BenchError):
    """A run whose output never crossed a threshold the file times, in a window a thousand times the file's: the
    cell does not switch there as the file says (past the grid, a cell can stop reaching a logic level)."""


@dataclass(frozen=True)
class Thresholds:
    """The file's trip points as fractions of the supply, keyed by edge ('rise', 'fall'), and its slew derate."""
    input: dict[str, float]
    output: dict[str, float]
    slew_lower: dict[str, float]
    slew_upper: dict[str, float]
    derate: float

    def ramp(self, transition: float, edge: str) -> float:
        """Full-swing linear ramp whose trip-point time is `transition` as the file defines it (module doc)."""
        return transition * self.derate / (self.slew_upper[edge] - self.slew_lower[edge])

    def slew_points(self, edge: str) -> tuple[float, float]:
        """The trip points an output edge crosses first and second."""
        low, high = self.slew_lower[edge], self.slew_upper[edge]
        return (low, high) if edge == "rise" else (high, low)


@dataclass(frozen=True)
class BenchArc:
    """One timing group of the file at one sensitising state of its side inputs, wired for the bench: tables in SI
    units as the file states them (every state of a group carries the group's tables)."""
    label: str
    cell: str
    related_pin: str
    output_pin: str
    positive: bool  # the file's timing_sense: the output moves the way the related pin does
    state: str  # the side inputs held, as logic.state_name names them ("" for a cell of one input)
    nodes: tuple[str, ...]  # the subckt's ports, in order, as wired
    tables: dict[str, TimingTable]

    @property
    def key(self) -> tuple[str, str]:
        return self.cell, self.related_pin

    @property
    def shape(self) -> tuple[int, int]:
        return np.shape(self.tables["cell_rise"].values)

    def input_edge(self, output_edge: str) -> str:
        return output_edge if self.positive else _other(output_edge)

    def tables_for(self, output_edge: str) -> tuple[TimingTable, TimingTable]:
        return self.tables[f"cell_{output_edge}"], self.tables[f"{output_edge}_transition"]


@dataclass(frozen=True)
class BenchLibrary:
    """What the bench takes from a written file: the operating point, the trip points and the arcs."""
    path: Path
    name: str
    vdd: float  # volts
    temperature: float  # Celsius
    thresholds: Thresholds
    arcs: tuple[BenchArc, ...]


@dataclass(frozen=True)
class BenchResult:
    """Measured tables and pin capacitances keyed like verify/written.py's WrittenLibrary, in SI units: each
    timing group's slowest sensitising state entry by entry and kind by kind, as the characterisation writes them,
    and every state's own figures (keyed by logic.state_name) to name the slowest and the spread."""
    path: Path
    vdd: float
    temperature: float
    tables: dict[tuple[str, str], dict[str, np.ndarray]]  # (cell, related pin) -> kind -> seconds; NaN: not run
    capacitance: dict[tuple[str, str], tuple[float, float]]  # (cell, pin) -> (rise, fall) farads
    state_tables: dict[tuple[str, str], dict[str, dict[str, np.ndarray]]]  # (cell, related pin) -> state -> kind -> seconds
    state_capacitance: dict[tuple[str, str], dict[str, tuple[float, float]]]  # (cell, pin) -> state -> (rise, fall)


@dataclass(frozen=True)
class Run:
    """One transient: every arc's output moves `edge`-wards at table entry `entry`; the window is stretched
    RETRY_FACTOR ** retry times over the file's. `case`: which (library, arcs) of run_bench_cases it runs."""
    edge: str
    entry: tuple[int, int]
    retry: int = 0
    case: int = 0


def _other(edge: str) -> str:
    return "fall" if edge == "rise" else "rise"


# ---- reading the file ------------------------------------------------------------------------------------

def _fraction(library, kind: str, edge: str) -> float:
    value = library.get(f"{kind}_{edge}")
    return (THRESHOLD_DEFAULTS[kind] if value is None else float(value)) / 100.0


def read_thresholds(library) -> Thresholds:
    per_edge = {
        kind: {edge: _fraction(library, kind, edge) for edge in EDGES} for kind in THRESHOLD_DEFAULTS
    }
    derate = library.get("slew_derate_from_library")
    return Thresholds(
        per_edge["input_threshold_pct"], per_edge["output_threshold_pct"],
        per_edge["slew_lower_threshold_pct"], per_edge["slew_upper_threshold_pct"],
        1.0 if derate is None else float(derate),
    )


def _volts(library, path: Path) -> float:
    """Volts per the file's voltage unit."""
    text = unquote(library.get("voltage_unit") or "1V").strip()
    match = re.fullmatch(r"(\d+(?:\.\d*)?)\s*([a-zA-Z]+)", text)
    if not match or match.group(2).lower() not in VOLTAGE_UNITS:
        raise BenchError(f"{path}: cannot read voltage_unit {text!r}")
    return float(match.group(1)) * VOLTAGE_UNITS[match.group(2).lower()]


def operating_point(library, path: Path) -> tuple[float, float]:
    """(supply volts, Celsius): the default operating_conditions, which must agree with nom_voltage and
    nom_temperature; a file that contradicts itself has no point to check at."""
    volts = _volts(library, path)
    nominal = (float(library["nom_voltage"]) * volts, float(library["nom_temperature"]))
    default = library.get("default_operating_conditions")
    conditions = library.get_groups("operating_conditions", unquote(default) if default is not None else None)
    if not conditions:
        return nominal
    named = (float(conditions[0]["voltage"]) * volts, float(conditions[0]["temperature"]))
    if not np.allclose(named, nominal, rtol=1e-9, atol=1e-12):
        raise BenchError(
            f"{path}: operating_conditions {unquote(conditions[0].args[0])} say {named[0]} V, {named[1]} C "
            f"but nom_voltage and nom_temperature say {nominal[0]} V, {nominal[1]} C"
        )
    return nominal


def supply_nodes(library, cell, vdd: float, path: Path) -> dict[str, str]:
    """pg_pin -> deck node, by the voltage its voltage_name is mapped to."""
    volts = _volts(library, path)
    levels = {unquote(name): float(value) * volts for name, value in library.get_attributes("voltage_map")}
    nodes = {}
    for pg in cell.get_groups("pg_pin"):
        pin, name = unquote(pg.args[0]), unquote(pg["voltage_name"])
        level = levels.get(name)
        if level is None or not (np.isclose(level, vdd) or np.isclose(level, 0.0)):
            raise BenchError(f"{path}: cell {unquote(cell.args[0])} pg_pin {pin}: voltage {name} is neither 0 nor the {vdd} V supply")
        nodes[pin] = "0" if np.isclose(level, 0.0) else "vpwr"
    return nodes


def _label(cell: str, related_pin: str, state: str = "") -> str:
    return re.sub(r"\W", "_", f"{cell.split('__')[-1]}_{related_pin} {state}".rstrip()).lower()


def _timing_sense(timing, where: str) -> bool:
    kind = unquote(timing.get("timing_type") or "combinational")
    if kind not in SUPPORTED_TIMING_TYPES:
        raise BenchError(f"{where}: timing_type {kind} is not supported by the bench (only {', '.join(SUPPORTED_TIMING_TYPES)})")
    sense = unquote(timing.get("timing_sense") or "")
    if sense not in SENSES:
        raise BenchError(f"{where}: timing_sense {sense or '(none)'} is not supported by the bench (only {', '.join(SENSES)})")
    return SENSES[sense]


def _checked_tables(timing, units: tuple[float, float], where: str) -> dict[str, TimingTable]:
    """The four tables; a run sets one ramp and one load per arc, so each edge's delay and transition
    tables must share their indices, and every table its size."""
    missing = [k for k in TABLE_KINDS if not timing.get_groups(k)]
    if missing:
        raise BenchError(f"{where}: no {', '.join(missing)} table")
    tables = {k: read_table(timing.get_group(k), *units) for k in TABLE_KINDS}
    for edge in EDGES:
        delay, transition = tables[f"cell_{edge}"], tables[f"{edge}_transition"]
        if (delay.index_1, delay.index_2) != (transition.index_1, transition.index_2):
            raise BenchError(f"{where}: cell_{edge} and {edge}_transition have different indices")
    if len({np.shape(t.values) for t in tables.values()}) != 1:
        raise BenchError(f"{where}: the tables differ in size")
    for table in tables.values():
        if min(table.index_1) <= 0 or min(table.index_2) < 0:
            raise BenchError(f"{where}: an input transition of zero or less, or a negative load, cannot be run")
    return tables


def group_states(function: str, inputs: tuple[str, ...], related: str, positive: bool, where: str) -> list[dict[str, bool]]:
    """The side-input states a timing group runs at: every one under which the function gives the file's
    timing_sense. A file whose sense the function never gives has a wrong sense: the group then runs at every state
    the function has, each driven the way the file says, so its output moves against the file and the fault fails
    by value like any other (tests/test_faults.py judges it so). The Verilog check (verify/verilog_check.py) picks its
    specify paths' states by the same rule, from the module's assign and the path's polarity."""
    states = sensitising_states(function, inputs, related)
    if not states:
        raise BenchError(f"{where}: the function {function!r} never follows {related}")
    return [side for side, sense in states if SENSES[sense] == positive] or [side for side, _ in states]


@dataclass(frozen=True)
class CellWiring:
    """A cell as the bench wires it: its input pins in the file's order, its pg_pins' deck nodes and the netlist
    subckt's ports in order."""
    name: str
    inputs: tuple[str, ...]
    supply: dict[str, str]
    ports: tuple[str, ...]

    def nodes(self, label: str, related: str, output: str, side: dict[str, bool]) -> tuple[str, ...]:
        wiring = {**self.supply, related: f"in_{label}", output: f"out_{label}"}
        wiring.update({pin: "vpwr" if high else "0" for pin, high in side.items()})
        # other outputs of a multi-output cell float: no load is asked of them
        return tuple(wiring.get(p, f"{p}_{label}".lower()) for p in self.ports)


def _group_arcs(cell: CellWiring, output: str, function: str, timing, units, path: Path) -> list[BenchArc]:
    """One timing group wired at each of its states; a group of one state keeps the label of its cell and pin."""
    related = unquote(timing["related_pin"])
    where = f"{path}: cell {cell.name} pin {output} timing related to {related}"
    positive = _timing_sense(timing, where)
    tables = _checked_tables(timing, units, where)
    states = group_states(function, cell.inputs, related, positive, where)
    arcs = []
    for side in states:
        state = state_name(side)
        label = _label(cell.name, related, state if len(states) > 1 else "")
        arcs.append(BenchArc(label, cell.name, related, output, positive, state, cell.nodes(label, related, output, side), tables))
    return arcs


def _cell_groups(library, cell, netlist: Path, vdd: float, units, path: Path) -> list[list[BenchArc]]:
    """Each timing group of the cell as its arcs, one a sensitising state."""
    name = unquote(cell.args[0])
    pins = {unquote(p.args[0]): p for p in cell.get_groups("pin")}
    inputs = tuple(p for p, g in pins.items() if unquote(g["direction"]) == "input")
    supply = supply_nodes(library, cell, vdd, path)
    ports = subckt_ports(netlist, name)
    stray = [p for p in ports if p not in pins and p not in supply]
    if stray:
        raise BenchError(f"{path}: cell {name}: subckt ports {', '.join(stray)} are neither pins nor pg_pins in the file")
    wiring = CellWiring(name, inputs, supply, ports)
    return [
        _group_arcs(wiring, output, unquote(group["function"]), timing, units, path)
        for output, group in pins.items() for timing in group.get_groups("timing")
    ]


def at_one_entry(arc: BenchArc, transition: float, load: float, estimates: dict[str, float]) -> BenchArc:
    """The arc with its tables moved to one entry, an input transition (s) and a load (F) no table of the file need
    hold: `estimates` (table kind -> seconds) size the run's window there, as the file's own values would."""
    return replace(arc, tables={kind: TimingTable((transition,), (load,), ((estimates[kind],),)) for kind in arc.tables})


def read_bench_library(path: Path, netlist: Path) -> BenchLibrary:
    library = parse_liberty(path.read_text())
    vdd, temperature = operating_point(library, path)
    units = library_units(library)
    groups = [g for cell in library.get_groups("cell") for g in _cell_groups(library, cell, netlist, vdd, units, path)]
    keys = [g[0].key for g in groups]
    twice = sorted({k for k in keys if keys.count(k) > 1})
    if twice:
        raise BenchError(f"{path}: cell {twice[0][0]} has more than one timing group related to {twice[0][1]}")
    arcs = tuple(a for g in groups for a in g)
    return BenchLibrary(path, unquote(library.args[0]), vdd, temperature, read_thresholds(library), arcs)


# ---- stimulus and windows --------------------------------------------------------------------------------

def run_params(bench: BenchLibrary, arcs: list[BenchArc], run: Run) -> tuple[dict[str, float], str]:
    """The run's parameters and its analysis: each arc's ramp, load, levels and trip points at the entry, and a
    window sized from the file's own delay and transition there."""
    i, j = run.entry
    vdd, th = bench.vdd, bench.thresholds
    params: dict[str, float] = {"vdd": vdd}
    ramps, needs, transitions = [], [], []
    for arc in arcs:
        delay, transition = arc.tables_for(run.edge)
        in_edge = arc.input_edge(run.edge)
        ramp = th.ramp(delay.index_1[i], in_edge)
        first, second = th.slew_points(run.edge)
        rising = in_edge == "rise"
        params.update({
            f"ramp_{arc.label}": ramp,
            f"cl_{arc.label}": delay.index_2[j],
            f"vin0_{arc.label}": 0.0 if rising else vdd,
            f"vin1_{arc.label}": vdd if rising else 0.0,
            f"vtrig_{arc.label}": vdd * th.input[in_edge],
            f"vtarg_{arc.label}": vdd * th.output[run.edge],
            f"vslew1_{arc.label}": vdd * first,
            f"vslew2_{arc.label}": vdd * second,
        })
        ramps.append(ramp)
        needs.append(ramp + SETTLE_MULTIPLE * (abs(delay.values[i][j]) + abs(transition.values[i][j])))
        transitions.append(abs(transition.values[i][j]))
    start = round_significant(EDGE_START * max(ramps), ROUND_CEILING)
    stop = round_significant(start + RETRY_FACTOR**run.retry * max(needs), ROUND_CEILING)
    # ngspice's smallest step is 1e-11 of its largest: a largest step under 1e6 ramps keeps the ramps resolved
    # a retry's window is the first one stretched, and so is its edges' step: a file whose times are a thousand
    # times too small then costs as many points a run as a right one
    edges = [RETRY_FACTOR**run.retry * t / STEPS_PER_TRANSITION for t in transitions if t > 0]
    step = round_significant(min(stop / POINTS_PER_WINDOW, STEP_LIMIT_PER_EDGE * min(ramps), *edges), ROUND_FLOOR)
    # the charge is read at t_stop, a step before the run ends: ngspice's `find ... at=` misses the last point
    end = round_significant(stop + step, ROUND_CEILING)
    params.update({"t_edge": start, "t_stop": stop})
    return params, f"tran {step!r} {end!r}"


def bench_circuit(bench: BenchLibrary, arcs: list[BenchArc], kit: Kit, process: str, library: str) -> Circuit:
    # the run's cells from the kit's netlist, read and joined by the bench's own reader (module doc)
    netlist = bench_netlist(kit.cell_netlist(library), tuple(dict.fromkeys(a.cell for a in arcs)))
    context = {
        "source": bench.name, "netlist": str(netlist), "arcs": [a.__dict__ for a in arcs],
        "charge_meter": CHARGE_METER,
    }
    # the charge is always measured: a run whose every crossing is missing still answers and can be retried
    measures = tuple(f"charge_{a.label}" for a in arcs)
    return Circuit(TEMPLATE, context, measures, kit.models(process), RUNS_PER_WORKER)


def _point(bench: BenchLibrary, arcs: list[BenchArc], run: Run) -> Point:
    params, analysis = run_params(bench, arcs, run)
    return Point(params, bench.temperature, analysis, solver_options(bench.vdd))


def _complete(row: dict[str, float], arcs: list[BenchArc]) -> bool:
    return all(f"{m}_{a.label}" in row for a in arcs for m in ("delay", "slew"))


def _incomplete_error(bench: BenchLibrary, circuit: Circuit, arcs: list[BenchArc], run: Run, row, settings: RunSettings) -> UntimedEdgeError:
    point = _point(bench, arcs, run)
    deck = settings.build_dir / "runs" / f"verify-{bench.path.stem}-{run.edge}-{run.entry[0]}-{run.entry[1]}.sp"
    write_atomic(deck, render(circuit, point))  # kept for replay with batch ngspice
    missing = [f"{m}_{a.label}" for a in arcs for m in ("delay", "slew") if f"{m}_{a.label}" not in row]
    return UntimedEdgeError(
        f"{bench.path}: deck {deck} ({TEMPLATE}, outputs {run.edge}, entry {run.entry}) still lacks .meas "
        f"{', '.join(missing)} with a window {RETRY_FACTOR}**{run.retry} times the file's ({point.analysis}) "
        f"after {MAX_RETRIES} retries"
    )


def run_bench(
    bench: BenchLibrary, arcs: list[BenchArc], circuit: Circuit, entries: list[tuple[int, int]],
    settings: RunSettings, stats: RunStats,
) -> dict[tuple[str, tuple[int, int]], dict[str, float]]:
    """Measures of every (output edge, entry); a run that missed a crossing is run again with a longer window."""
    return run_bench_cases([BenchCase(bench, tuple(arcs))], circuit, entries, settings, stats)[0]


@dataclass(frozen=True)
class BenchCase:
    """A file's arcs run at another operating point or stimulus: the file as read (`bench`, its supply and temperature
    possibly moved), its arcs' tables (possibly moved to one entry, at_one_entry), and the output edges to run."""
    bench: BenchLibrary
    arcs: tuple[BenchArc, ...]
    edges: tuple[str, ...] = EDGES


def run_bench_cases(
    cases: list[BenchCase], circuit: Circuit, entries: list[tuple[int, int]], settings: RunSettings, stats: RunStats,
) -> list[dict[tuple[str, tuple[int, int]], dict[str, float]]]:
    """run_bench for each case, all of one circuit (the same arcs, labels and wiring, as `circuit` holds them; only the
    runs' parameters differ): one set of workers, which load the circuit once, serves every case and every pass."""
    pending = [Run(edge, entry, case=k) for k, case in enumerate(cases) for edge in case.edges for entry in entries]
    done: list[dict] = [{} for _ in cases]
    with CircuitRuns(settings, circuit) as runs:
        while pending:
            points = [_point(cases[r.case].bench, list(cases[r.case].arcs), r) for r in pending]
            short = []
            for run, row in zip(pending, runs.run(points, stats, f"verify {cases[0].bench.path.name}")):
                case = cases[run.case]
                if _complete(row, list(case.arcs)):
                    done[run.case][run.edge, run.entry] = row
                elif run.retry == MAX_RETRIES:
                    raise _incomplete_error(case.bench, circuit, list(case.arcs), run, row, settings)
                else:
                    short.append(replace(run, retry=run.retry + 1))
            pending = short
    return done


# ---- results ---------------------------------------------------------------------------------------------

def _tables(bench: BenchLibrary, arc: BenchArc, rows: dict) -> dict[str, np.ndarray]:
    tables = {kind: np.full(arc.shape, np.nan) for kind in TABLE_KINDS}
    for (edge, (i, j)), row in rows.items():
        tables[f"cell_{edge}"][i, j] = row[f"delay_{arc.label}"]
        tables[f"{edge}_transition"][i, j] = row[f"slew_{arc.label}"] / bench.thresholds.derate
    return tables


def _capacitance(bench: BenchLibrary, arc: BenchArc, rows: dict) -> tuple[float, float]:
    """(rise, fall): the charge the related pin's source delivers over its edge and the settling after it,
    over the supply, averaged over the runs with an input edge of that direction (as measure/arcs.py does)."""
    charges = defaultdict(list)
    for (edge, _), row in rows.items():
        charges[arc.input_edge(edge)].append(abs(row[f"charge_{arc.label}"]) * CHARGE_METER)
    return float(np.mean(charges["rise"])) / bench.vdd, float(np.mean(charges["fall"])) / bench.vdd


def shared_runs(arcs: tuple[BenchArc, ...]) -> dict[tuple[tuple[int, int], str], list[BenchArc]]:
    """The arcs that share each run, keyed by (table shape, cell): the arcs of every cell with one state per timing
    group side by side per table shape (cell ""), as before cells had states, so their decks are unchanged; a cell
    with more states runs alone. Measured on hand-made files (a2111oi_1, o32ai_2 and nand4b_4; the default sample's
    six cells), runs split so cost clearly less CPU than one run of every arc, and measured the same: every arc in a
    run adds devices, and every arc's edge constrains the time steps of all the others."""
    states_per_group = Counter(a.key for a in arcs)
    several = {a.cell for a in arcs if states_per_group[a.key] > 1}
    runs = defaultdict(list)
    for arc in arcs:
        runs[arc.shape, arc.cell if arc.cell in several else ""].append(arc)
    return dict(runs)


def slowest_tables(states: dict[str, dict[str, np.ndarray]]) -> dict[str, np.ndarray]:
    """Each table kind on its own, entry by entry, the largest over the states (state -> kind -> table): what the
    characterisation writes for a timing group. An entry some state did not run stays NaN."""
    kinds = next(iter(states.values()))
    return {kind: np.max([tables[kind] for tables in states.values()], axis=0) for kind in kinds}


def slowest_per_group(values: Iterable[tuple[Hashable, float]]) -> dict:
    """The largest value under each key, in whatever order the states come: one entry of a timing group of several
    sensitising states (a delay or a transition, keyed by its group and edge) at its slowest state."""
    slowest: dict = {}
    for key, value in values:
        slowest[key] = max(value, slowest.get(key, -np.inf))
    return slowest


def largest_capacitance(states: dict[str, tuple[float, float]]) -> tuple[float, float]:
    """The largest rise and, on its own, the largest fall over the states (state -> (rise, fall))."""
    rises, falls = zip(*states.values())
    return max(rises), max(falls)


def bench_liberty(
    path: Path, kit: Kit, process: str, settings: RunSettings, stats: RunStats,
    entries: list[tuple[int, int]] | None = None, library: str = STANDARD_CELL_LIBRARY,
) -> BenchResult:
    """Every arc of the written file, each timing group at every sensitising state of its sense, at the file's own
    (V, T), at every table entry or only at `entries` ((index_1 position, index_2 position) pairs, a negative one
    counted from the end of each table, so (-1, -1) is the last entry of a table of any size), in the runs
    shared_runs gives."""
    bench = read_bench_library(path, kit.cell_netlist(library))
    state_tables, state_capacitance = defaultdict(dict), defaultdict(dict)
    for (shape, _), arcs in shared_runs(bench.arcs).items():
        given = entries if entries is not None else [(i, j) for i in range(shape[0]) for j in range(shape[1])]
        outside = [e for e in given if not (-shape[0] <= e[0] < shape[0] and -shape[1] <= e[1] < shape[1])]
        if outside:
            raise BenchError(f"{path}: entries {outside} outside the {shape[0]}x{shape[1]} tables of {arcs[0].cell}")
        wanted = list(dict.fromkeys((i % shape[0], j % shape[1]) for i, j in given))
        rows = run_bench(bench, arcs, bench_circuit(bench, arcs, kit, process, library), wanted, settings, stats)
        for arc in arcs:
            state_tables[arc.key][arc.state] = _tables(bench, arc, rows)
            state_capacitance[arc.key][arc.state] = _capacitance(bench, arc, rows)
    return BenchResult(
        path, bench.vdd, bench.temperature,
        {key: slowest_tables(states) for key, states in state_tables.items()},
        {key: largest_capacitance(states) for key, states in state_capacitance.items()},
        dict(state_tables), dict(state_capacitance),
    )
