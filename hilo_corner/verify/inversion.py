"""Temperature inversion per arc edge: the supply where delay(hot)/delay(cold) crosses 1 (issue 6 item 5).

Below that supply a hot cell is faster than a cold one (the threshold falls with T and wins), above it slower
(mobility falls with T and wins). The crossing is found in the model and confirmed by direct ngspice runs.

What is compared: one stimulus at both temperatures, the same input transition in seconds and the same load at
(V, cold) and at (V, hot), cold and hot being the ends of the model's temperature range (-40 and 125 C), as a delay
ratio compares them. The stimulus of an entry (i, j) of the arc's training grid is its i-th input transition taken in
seconds (what it is at every corner from the lowest shipped supply up, where the stretch is 1) and its j-th load.
Below the lowest shipped supply the training rows are stretched, differently at the two temperatures, so the model
is read at the stimulus between its rows (read_at_transition). The crossing of the normalised entry (the same
training row at both temperatures, whose input transitions differ in seconds there) is given beside it, under its
own name.

Entries: the nominal one g is measured at (NOMINAL_ENTRY: fastest input, fourth load) and the slowest input
trained at every supply at the same load, since the crossing moves with the input slew.

Model search: sign of delay(hot) - delay(cold) (the sign of ratio - 1 where delays are positive, and no false
crossing where a slow-input delay passes through zero) on a SCAN_STEP grid over the model's supply range (finer
than the confirming step), each sign change refined by REFINE_ITERATIONS bisections (to SCAN_STEP /
2**(REFINE_ITERATIONS + 1)). Confirmation: the independent verification bench (verify/bench.py: its own deck, its
own reader of the kit's netlist, nothing of the characterisation's decks or netlist preparation) at the stimulus,
cold and hot, one `step` (at most INVERSION_STEP) below and above the crossing: the hot delay must be the larger on
one side and the smaller on the other, on the sides the model puts them (for positive delays: the measured ratio on
opposite sides of 1). Only a confirmed crossing is reported as one; every model crossing gets a row, so that one
the runs refute (the hot delay the larger, or the smaller, on both sides) shows where the model invents it.

The CSV states each row's stimulus and supplies to the last digit (repr), so that a check reading it back runs the
very points the confirmation ran (verify/inversion_check.py).
"""
from __future__ import annotations

import csv
import io
import math
import tempfile
from dataclasses import dataclass, replace
from functools import lru_cache
from pathlib import Path
from typing import Callable

import numpy as np
from scipy.interpolate import PchipInterpolator

from hilo_corner.charter import INVERSION_STEP
from hilo_corner.kit import TABLE_KINDS, find_kit, read_liberty_header
from hilo_corner.grids import NOMINAL_ENTRY
from hilo_corner.model import ArcModel, LibraryModel
from hilo_corner.pipeline import short_name
from hilo_corner.sample import Condition, Sample
from hilo_corner.spice.runner import RunSettings, RunStats
from hilo_corner.verify.bench import EDGES as BENCH_EDGES
from hilo_corner.verify.bench import BenchArc, BenchCase, at_one_entry, bench_circuit, read_bench_library, run_bench_cases
from hilo_corner.writers.liberty import render_liberty

EDGES = ("cell_rise", "cell_fall")
SCAN_STEP = 0.005  # volts: the model's supply grid the sign changes are looked for on
REFINE_ITERATIONS = 24  # bisections per crossing: 5 mV / 2**25 = 1.5e-10 V


@dataclass(frozen=True)
class Entry:
    """A training-grid table entry: input transition index i, load index j; its stimulus is the i-th training input
    transition in seconds and the j-th load."""
    name: str
    index: tuple[int, int]


def arc_entries(arc: ArcModel) -> tuple[Entry, ...]:
    """The nominal entry g is measured at, and the slowest normalised input transition trained at every supply (the
    lowest-supply files' slowest; slower ones are trained only around the supplies where the shipped files write
    them) at the same load."""
    load = NOMINAL_ENTRY[1]
    slowest = max(k for k in range(len(arc.input_transitions)) if arc.tables["cell_rise"].trained_everywhere(k))
    return (Entry("nominal", NOMINAL_ENTRY), Entry("slow input", (slowest, load)))


@dataclass(frozen=True)
class Crossing:
    supply: float  # volts
    rising: bool  # the ratio goes from under 1 to over 1 as the supply rises


@dataclass(frozen=True)
class Search:
    """Where delay(hot)/delay(cold) crosses 1 over [low, high], from a scan and bisection of `delays`."""
    low: float  # volts
    high: float
    scan_step: float  # volts
    iterations: int
    crossings: tuple[Crossing, ...]  # ascending supply; empty: none in low..high
    ratio_low: float  # hot over cold at `low` (NaN where `delays` gives none)
    ratio_high: float  # at `high`
    # Supplies (first, last scan point) where `delays` gives no delay (NaN): the model cannot be evaluated there.
    undefined: tuple[tuple[float, float], ...] = ()
    # Sign changes that cannot be refined: across an undefined stretch, or meeting one while bisecting
    # (the defined scan points either side).
    unresolved: tuple[tuple[float, float], ...] = ()

    @property
    def tolerance(self) -> float:
        """Largest distance of a reported crossing from the one the scanned function has in its bracket."""
        return self.scan_step / 2 ** (self.iterations + 1)


def _side(delays: Callable[[float], tuple[float, float]], vdd: float) -> float:
    cold, hot = delays(vdd)
    return hot - cold


def _bisect(
    delays: Callable[[float], tuple[float, float]], low: float, high: float, low_side: float, iterations: int
) -> float | None:
    """The crossing in [low, high] to (high - low) / 2**(iterations + 1); None if `delays` gives NaN inside."""
    for _ in range(iterations):
        middle = 0.5 * (low + high)
        side = _side(delays, middle)
        if not math.isfinite(side):
            return None
        if side == 0:
            return middle
        if (side > 0) == (low_side > 0):
            low, low_side = middle, side
        else:
            high = middle
    return 0.5 * (low + high)


def _stretches(supplies: np.ndarray, defined: list[bool]) -> tuple[tuple[float, float], ...]:
    """(first, last) supply of each run of undefined scan points."""
    runs, start = [], None
    for k, ok in enumerate([*defined, True]):
        if not ok and start is None:
            start = k
        elif ok and start is not None:
            runs.append((float(supplies[start]), float(supplies[k - 1])))
            start = None
    return tuple(runs)


def find_crossings(
    delays: Callable[[float], tuple[float, float]], low: float, high: float,
    scan_step: float = SCAN_STEP, iterations: int = REFINE_ITERATIONS,
) -> Search:
    """Every supply in [low, high] where delays(V) = (cold, hot) has hot = cold, rising V.

    The scan is on round((high - low) / scan_step) + 1 evenly spaced supplies, ends included; a sign change
    of hot - cold between neighbours is refined by `iterations` bisections; a scan point where the two are
    exactly equal is itself a crossing. Two crossings within one scan step cancel and are not seen. Where
    `delays` gives NaN the search states it (Search.undefined) and refines nothing across it (unresolved).
    """
    if not (math.isfinite(low) and math.isfinite(high) and high > low and scan_step > 0 and iterations >= 0):
        raise ValueError(
            f"a crossing search needs low < high, a step above 0 and iterations >= 0: {low}, {high}, {scan_step}, {iterations}"
        )
    count = max(1, round((high - low) / scan_step))
    supplies = np.linspace(low, high, count + 1)
    sides = [_side(delays, float(v)) for v in supplies]
    defined = [math.isfinite(side) for side in sides]
    crossings, unresolved = [], []
    previous = None  # the last defined scan point
    for k, side in enumerate(sides):
        if not defined[k]:
            continue
        if previous is not None:
            before, bracket = sides[previous], (float(supplies[previous]), float(supplies[k]))
            if before != 0 and side != 0 and (before > 0) != (side > 0):
                supply = _bisect(delays, *bracket, before, iterations) if k == previous + 1 else None
                if supply is None:
                    unresolved.append(bracket)
                else:
                    crossings.append(Crossing(supply, before < 0))
            elif side == 0 and before != 0:
                crossings.append(Crossing(bracket[1], before < 0))
        previous = k

    def ratio(v: float) -> float:
        cold, hot = delays(v)
        return hot / cold if cold != 0 else math.nan

    return Search(
        low, high, (high - low) / count, iterations, tuple(crossings), ratio(low), ratio(high),
        _stretches(supplies, defined), tuple(unresolved),
    )


def read_at_transition(transitions: np.ndarray, values: np.ndarray, transition: float) -> float:
    """A table column (ascending input transitions in seconds, their values) read at one input transition: a monotone
    cubic between rows, linear from the two nearest rows beyond either end (a delay is close to linear in a fast input
    transition, where a stretched grid's first row lies above the stimulus)."""
    if len(transitions) < 2 or np.any(np.diff(transitions) <= 0):
        raise ValueError(f"a column needs two or more ascending input transitions, got {transitions}")
    for end, (a, b) in ((transitions[0], (0, 1)), (transitions[-1], (-2, -1))):
        if (transition < end) if a == 0 else (transition > end):
            slope = (values[b] - values[a]) / (transitions[b] - transitions[a])
            return float(values[a] + slope * (transition - transitions[a]))
    return float(PchipInterpolator(transitions, values)(transition))


def model_delays_at(
    model: LibraryModel, arc: ArcModel, kind: str, index: tuple[int, int],
    tables: Callable[[float], tuple[np.ndarray, np.ndarray]] | None = None,
) -> Callable[[float], tuple[float, float]]:
    """V -> (delay at cold, delay at hot) at the entry's stimulus (its training input transition in seconds, its
    load), read between the training rows trained at V; NaN where the model has no delay."""
    transition, j = arc.input_transitions[index[0]], index[1]
    tables = tables or model_tables(model, arc, kind)
    cold, hot = model.temperature_range

    spans = arc.tables[kind].supply_span

    def at(vdd: float, temperature: float, table: np.ndarray) -> float:
        slews = np.array(arc.input_transitions) * model.stretch(Condition(vdd, temperature))
        column = table[:, j]
        # the rows run at this supply (a row beyond its supplies holds at its end: not a measure there)
        trained = np.array([model.grid.vdd[a] <= vdd <= model.grid.vdd[b] for a, b in spans]) & np.isfinite(column)
        if trained.sum() < 2:
            return math.nan
        return read_at_transition(slews[trained], column[trained], transition)

    def delays(vdd: float) -> tuple[float, float]:
        cold_table, hot_table = tables(vdd)
        return at(vdd, cold, cold_table), at(vdd, hot, hot_table)

    return delays


def model_tables(model: LibraryModel, arc: ArcModel, kind: str) -> Callable[[float], tuple[np.ndarray, np.ndarray]]:
    """V -> (table at cold, table at hot) on the arc's training grid, seconds; remembered per supply. NaN where
    the model has no delay: a region fit that is not positive there (seen in moderate inversion at -40 C)."""
    cold, hot = model.temperature_range

    shape = (len(arc.input_transitions), len(arc.loads))

    @lru_cache(maxsize=None)
    def tables(vdd: float) -> tuple[np.ndarray, np.ndarray]:
        try:
            return model.training_table(arc, kind, Condition(vdd, cold))[2], model.training_table(arc, kind, Condition(vdd, hot))[2]
        except ValueError:  # a region's fit with no positive delay there (math domain error): stated, not refined
            return np.full(shape, np.nan), np.full(shape, np.nan)

    return tables


def model_delays(
    model: LibraryModel, arc: ArcModel, kind: str, index: tuple[int, int],
    tables: Callable[[float], tuple[np.ndarray, np.ndarray]] | None = None,
) -> Callable[[float], tuple[float, float]]:
    """V -> (delay at cold, delay at hot) of the model's training-grid entry `index`, seconds."""
    tables = tables or model_tables(model, arc, kind)

    def delays(vdd: float) -> tuple[float, float]:
        cold, hot = tables(vdd)
        return float(cold[index]), float(hot[index])

    return delays


@dataclass(frozen=True)
class ModelCrossing:
    """One arc edge at one entry, searched in the model at the entry's stimulus, and at the normalised entry."""
    arc: ArcModel
    kind: str
    entry: Entry
    search: Search
    normalised: Search


def model_crossings(model: LibraryModel, cells: tuple[str, ...] | None = None) -> list[ModelCrossing]:
    """The model search for every arc of `cells` (default: every characterised cell), edge and entry."""
    low, high = model.vdd_range
    found = []
    for cell in cells or tuple(model.cells):
        for arc in model.cells[cell].arcs:
            for kind in EDGES:
                tables = model_tables(model, arc, kind)  # one table pair per supply, read by every entry and search
                for entry in arc_entries(arc):
                    search = find_crossings(model_delays_at(model, arc, kind, entry.index, tables), low, high)
                    normalised = find_crossings(model_delays(model, arc, kind, entry.index, tables), low, high)
                    found.append(ModelCrossing(arc, kind, entry, search, normalised))
    return found


@dataclass(frozen=True)
class Confirmation:
    """Direct ngspice delays of the entry at cold and hot, `step` below and above a crossing (seconds)."""
    step: float  # volts
    below: tuple[float, float]  # (cold, hot) at crossing - step
    above: tuple[float, float]  # at crossing + step

    @property
    def ratio_below(self) -> float:
        return self.below[1] / self.below[0]

    @property
    def ratio_above(self) -> float:
        return self.above[1] / self.above[0]

    @property
    def hot_slower_below(self) -> bool:
        return self.below[1] > self.below[0]

    @property
    def hot_slower_above(self) -> bool:
        return self.above[1] > self.above[0]


@dataclass(frozen=True)
class InversionRow:
    """One arc edge at one entry: its crossing (or none in the model's supply range), confirmed by ngspice."""
    cell: str
    related_pin: str
    output_pin: str
    kind: str  # cell_rise or cell_fall
    entry: str  # "nominal" or "slow input"
    index: tuple[int, int]  # training grid (index_1, index_2)
    transition: float  # seconds: the stimulus's input transition, at both temperatures
    load: float  # farads
    temperatures: tuple[float, float]  # Celsius: (cold, hot), the model's temperature range
    supply_range: tuple[float, float]  # volts: the model's, the range searched
    ratio_low: float  # model hot/cold at the lowest supply
    ratio_high: float  # at the highest
    crossings: int  # how many the model has in the range
    undefined: tuple[tuple[float, float], ...]  # supplies where the model gives no delay (Search.undefined)
    unresolved: tuple[tuple[float, float], ...]  # sign changes the search could not refine (Search.unresolved)
    crossing: Crossing | None  # this row's
    tolerance: float  # volts: refinement tolerance of the model crossing
    delay: float | None  # seconds: the model's delay at the crossing (both temperatures'; at most 0: a slow input
    # whose output switches before the input's threshold, where the ratio is no speed ratio)
    normalised_crossings: tuple[float, ...]  # volts: the model's crossings of the normalised entry
    model_below: float | None  # the model's ratio at crossing - step
    model_above: float | None
    confirmation: Confirmation | None

    @property
    def edge(self) -> str:
        return self.kind.removeprefix("cell_")

    @property
    def confirmed(self) -> bool | None:
        """The direct runs put the hot delay above the cold one on one side and below it on the other, the way the
        model has it; None: no crossing. With both delays positive this is the ratios lying on opposite sides of 1.
        A slow input's delay can be negative (the output crosses its threshold before the input does), and then
        the ratio is no speed ratio (negative), while which temperature is the slower still reads off the two delays:
        the model's search goes by the same sign of delay(hot) - delay(cold)."""
        if self.crossing is None or self.confirmation is None:
            return None
        below, above = self.confirmation.hot_slower_below, self.confirmation.hot_slower_above
        return (not below and above) if self.crossing.rising else (below and not above)


@dataclass(frozen=True)
class BenchPoint:
    """One output edge ("rise", "fall") of one timing group at one stimulus, its input transition (a Liberty index_1
    value, seconds) into its load (farads), at one (V, T)."""
    cell: str
    related_pin: str
    edge: str
    transition: float
    load: float
    condition: Condition


def window_estimates(model: LibraryModel, arc: ArcModel, point: BenchPoint) -> dict[str, float]:
    """Table kind -> seconds, to size a bench run's window (bench.at_one_entry), never a measure: the model's value at
    the training entry nearest the stimulus, at the point brought inside the model's range."""
    (v_low, v_high), (t_low, t_high) = model.vdd_range, model.temperature_range
    corner = Condition(min(max(point.condition.vdd, v_low), v_high), min(max(point.condition.temperature, t_low), t_high))
    slews = np.array(arc.input_transitions) * model.stretch(corner)
    i = int(np.argmin(np.abs(np.log(slews / point.transition))))
    j = int(np.argmin(np.abs(np.array(arc.loads) - point.load)))
    try:
        estimates = {kind: float(model.training_table(arc, kind, corner)[2][i, j]) for kind in TABLE_KINDS}
    except ValueError as error:  # a region's fit with no positive delay there
        raise ValueError(f"{arc.label} at {point}: the model gives no window estimate ({error})") from None
    if not all(math.isfinite(v) for v in estimates.values()):
        raise ValueError(f"{arc.label} at {point}: the model gives no window estimate ({estimates})")
    return estimates


def bench_delays(
    model: LibraryModel, sample: Sample, points: list[BenchPoint], settings: RunSettings, stats: RunStats,
) -> dict[BenchPoint, float]:
    """Point -> seconds: the independent verification bench (verify/bench.py, its own deck and its own reader of the
    kit's netlist, nothing of the characterisation's decks or netlist preparation) at each point's supply,
    temperature, stimulus and output edge, each timing group at the slowest of its sensitising states. The points of
    one timing group share one circuit and its workers; each point runs its own edge alone."""
    if not points:
        return {}
    kit = find_kit(model.kit)
    cells = list(dict.fromkeys(p.cell for p in points))
    unknown = [c for c in cells if c not in model.cells]
    if unknown:
        raise ValueError(f"cell {', '.join(unknown)} was not characterised (have {', '.join(model.cells)})")
    header = read_liberty_header(kit.liberty(library=sample.library), ())
    # the wiring (pins, pg_pins, functions, senses, thresholds, units) from the cells written as the Liberty of the
    # sample's strong reference: none of its table values enters a run, and each run's supply and temperature are
    # its point's
    with tempfile.TemporaryDirectory(prefix="inversion-", dir=settings.build_dir) as folder:
        path = Path(folder) / "wiring.lib"
        path.write_text(render_liberty(model, header, sample.library, cells, sample.reference, False))
        bench = read_bench_library(path, kit.cell_netlist(sample.library))
    arcs_of = {(a.cell, a.related_pin): a for cell in cells for a in model.cells[cell].arcs}
    groups: dict[tuple[str, str], list[BenchArc]] = {}
    for arc in bench.arcs:
        groups.setdefault(arc.key, []).append(arc)
    measured = {}
    for key, group in groups.items():
        # one case per (V, T) and stimulus, running the edges asked there
        edges: dict[BenchPoint, list[str]] = {}
        for p in points:
            if (p.cell, p.related_pin) == key:
                edges.setdefault(replace(p, edge=""), []).append(p.edge)
        if not edges:
            continue
        cases = [
            BenchCase(replace(bench, vdd=p.condition.vdd, temperature=p.condition.temperature),
                      tuple(at_one_entry(a, p.transition, p.load, window_estimates(model, arcs_of[key], p)) for a in group),
                      tuple(e for e in BENCH_EDGES if e in wanted))
            for p, wanted in edges.items()
        ]
        circuit = bench_circuit(cases[0].bench, list(cases[0].arcs), kit, sample.process, sample.library)
        for p, case, rows in zip(edges, cases, run_bench_cases(cases, circuit, [(0, 0)], settings, stats)):
            for edge in case.edges:
                measured[replace(p, edge=edge)] = max(rows[edge, (0, 0)][f"delay_{a.label}"] for a in case.arcs)
    missing = [p for p in points if p not in measured]
    if missing:
        raise ValueError(f"{missing[0].cell} {missing[0].related_pin} {missing[0].edge}: no such timing group or edge in the bench's file")
    return measured


def confirm(
    model: LibraryModel, sample: Sample, found: list[ModelCrossing], step: float, settings: RunSettings, stats: RunStats,
) -> dict[tuple[int, int], Confirmation]:
    """(position in `found`, crossing number) -> the bench's delays of the arc edge at the entry's stimulus at cold
    and hot, `step` below and above that crossing (bench_delays)."""
    if not 0 < step <= INVERSION_STEP:
        raise ValueError(f"the confirming step must be above 0 and at most {INVERSION_STEP} V, got {step}")
    wanted = [(n, c) for n, f in enumerate(found) for c in range(len(f.search.crossings))]
    if not wanted:
        return {}
    cold, hot = model.temperature_range

    def points_for(n: int, c: int) -> list[BenchPoint]:
        f = found[n]
        supply = f.search.crossings[c].supply
        stimulus = (f.arc.cell, f.arc.related_pin, f.kind.removeprefix("cell_"), f.arc.input_transitions[f.entry.index[0]],
                    f.arc.loads[f.entry.index[1]])
        return [BenchPoint(*stimulus, Condition(v, t)) for v in (supply - step, supply + step) for t in (cold, hot)]

    delays = bench_delays(model, sample, [p for n, c in wanted for p in points_for(n, c)], settings, stats)
    confirmed = {}
    for n, c in wanted:
        below_cold, below_hot, above_cold, above_hot = (delays[p] for p in points_for(n, c))
        confirmed[(n, c)] = Confirmation(step, (below_cold, below_hot), (above_cold, above_hot))
    return confirmed


def crossing_rows(model: LibraryModel, found: list[ModelCrossing], confirmed: dict, step: float) -> list[InversionRow]:
    """A row per model crossing of each search in `found` (one stating none where it has none), with the
    confirmation `confirm` gave it."""
    cold, hot = model.temperature_range
    rows = []
    for n, f in enumerate(found):
        arc, search = f.arc, f.search
        common = dict(
            cell=arc.cell, related_pin=arc.related_pin, output_pin=arc.output_pin, kind=f.kind, entry=f.entry.name,
            index=f.entry.index, transition=arc.input_transitions[f.entry.index[0]], load=arc.loads[f.entry.index[1]],
            temperatures=(cold, hot), supply_range=(search.low, search.high), ratio_low=search.ratio_low, ratio_high=search.ratio_high,
            crossings=len(search.crossings), undefined=search.undefined, unresolved=search.unresolved,
            tolerance=search.tolerance, normalised_crossings=tuple(c.supply for c in f.normalised.crossings),
        )
        if not search.crossings:
            rows.append(InversionRow(**common, crossing=None, delay=None, model_below=None, model_above=None, confirmation=None))
            continue
        delays = model_delays_at(model, arc, f.kind, f.entry.index)
        for c, crossing in enumerate(search.crossings):
            v = crossing.supply
            ratio = lambda supply: delays(supply)[1] / delays(supply)[0]  # noqa: E731
            rows.append(InversionRow(
                **common, crossing=crossing, delay=0.5 * sum(delays(v)),
                model_below=ratio(v - step) if v - step >= search.low else None,
                model_above=ratio(v + step) if v + step <= search.high else None,
                confirmation=confirmed.get((n, c)),
            ))
    return rows


def inversion_rows(
    model: LibraryModel, sample: Sample, settings: RunSettings, stats: RunStats,
    cells: tuple[str, ...] | None = None, step: float = INVERSION_STEP,
) -> list[InversionRow]:
    """Every arc edge of `cells` (default: every characterised cell) at each entry of arc_entries: its
    crossing supplies from the model, each confirmed by four direct runs (cold and hot, `step` either side)."""
    unknown = [c for c in cells or () if c not in model.cells]
    if unknown:
        raise ValueError(f"cell {', '.join(unknown)} was not characterised (have {', '.join(model.cells)})")
    found = model_crossings(model, cells)
    return crossing_rows(model, found, confirm(model, sample, found, step, settings, stats), step)


def _number(value: float | None, digits: int = 6) -> str:
    return "" if value is None else f"{value:.{digits}g}"


def _exact(value: float | None) -> str:
    """A stimulus or supply to the last digit: read back, it is the very float that was run."""
    return "" if value is None else repr(float(value))


def _intervals(intervals: tuple[tuple[float, float], ...]) -> str:
    return " ".join(f"{a:.3f}..{b:.3f}" for a, b in intervals)


def _verdict(row: InversionRow) -> str:
    return "" if row.confirmed is None else ("yes" if row.confirmed else "no")


def csv_text(rows: list[InversionRow]) -> str:
    """One row per cell, related pin, output pin, edge and entry (and crossing, when the model has several).

    input_transition_s, load_F: the stimulus, the same at both ends of the model's temperature range. crossing_V: the
    supply where delay(hot)/delay(cold) at that stimulus crosses 1, given only where direct runs confirm it;
    model_crossing_V: the model's, confirmed or not (these, the stimulus and low_V, high_V to the last digit).
    ratio_below/above: delay(hot)/delay(cold) of the bench's direct ngspice runs at the stimulus at model_crossing_V
    -/+ step_V. normalised_entry_crossing_V: the model's crossings of the
    same training entry at both temperatures (its input transitions differ in seconds below the lowest shipped
    supply), space-separated. model_ratio_at_*: the model's ratio at the ends of the supply range searched.
    model_undefined_V: supplies (scan points, space-separated first..last) where the model gives no delay;
    unresolved_sign_change_V: defined scan points between which the ratio crosses 1 unrefined because of them.
    """
    out = io.StringIO()
    writer = csv.writer(out, lineterminator="\n")
    writer.writerow([
        "cell", "related_pin", "output_pin", "edge", "entry", "index_1", "index_2", "input_transition_s", "load_F",
        "crossing_V", "model_crossing_V", "model_delay_at_crossing_s", "crossings_in_range", "hot_slower_above",
        "step_V", "ratio_below", "ratio_above", "confirmed", "normalised_entry_crossing_V", "low_V", "model_ratio_at_low_V", "high_V",
        "model_ratio_at_high_V", "model_undefined_V", "unresolved_sign_change_V",
    ])
    for r in rows:
        c = r.confirmation
        writer.writerow([
            r.cell, r.related_pin, r.output_pin, r.edge, r.entry, r.index[0], r.index[1], _exact(r.transition), _exact(r.load),
            _exact(r.crossing.supply if r.confirmed else None), _exact(r.crossing.supply if r.crossing else None),
            _number(r.delay), r.crossings,
            "" if r.crossing is None else ("yes" if r.crossing.rising else "no"),
            _number(c.step if c else None), _number(c.ratio_below if c else None), _number(c.ratio_above if c else None),
            _verdict(r), " ".join(f"{v:.6g}" for v in r.normalised_crossings), _exact(r.supply_range[0]), _number(r.ratio_low), _exact(r.supply_range[1]), _number(r.ratio_high),
            _intervals(r.undefined), _intervals(r.unresolved),
        ])
    return out.getvalue()


def table_text(rows: list[InversionRow], library: str = "") -> str:
    """A short table for people: the crossing and its confirming ratios, or none with the end ratios."""
    if not rows:
        return "no arcs\n"
    cold, hot = rows[0].temperatures
    low, high = rows[0].supply_range
    lines = [
        f"temperature inversion: supply where delay({hot:g} C)/delay({cold:g} C) crosses 1, one stimulus (input "
        f"transition in seconds, load) at both; ngspice ratios at the model's crossing -/+ step; a crossing they do not "
        f"confirm is the model's only (not reported); beside it the normalised entry's crossing",
        f"{'arc':28} {'edge':4} {'entry':10} {'input s':>9} {'load fF':>7} {'crossing V':>10} {'step V':>6} {'below':>7} "
        f"{'above':>7} ok  {'normalised entry V':>18}",
    ]
    for r in rows:
        arc = f"{short_name(r.cell, library) if library else r.cell} {r.related_pin}->{r.output_pin}"
        head = f"{arc:28} {r.edge:4} {r.entry:10} {r.transition:9.3e} {r.load * 1e15:7.2f}"
        notes = "".join(
            f"; {what} {_intervals(intervals)} V" for what, intervals in
            (("model undefined", r.undefined), ("unresolved crossing", r.unresolved)) if intervals
        )
        if r.crossing is None:
            lines.append(
                f"{head} none in {low:.2f}..{high:.2f} V: ratio {r.ratio_low:.4g} at {low:.2f} V, "
                f"{r.ratio_high:.4g} at {high:.2f} V{notes}"
            )
            continue
        c = r.confirmation
        confirmed = f"{c.step:6.3f} {c.ratio_below:7.4g} {c.ratio_above:7.4g} {_verdict(r)}" if c else "not run"
        if c and min(*c.below, *c.above) <= 0:
            notes += "; a delay at most 0 (slow input): no speed ratio, judged by which delay is the larger"
        normalised = " ".join(f"{v:.4f}" for v in r.normalised_crossings) or "none"
        crossing = f"{r.crossing.supply:10.4f}" if r.confirmed else f"({r.crossing.supply:.4f})".rjust(10)
        lines.append(f"{head} {crossing} {confirmed} {normalised:>18}{notes}")
    return "\n".join(lines) + "\n"
