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
2**(REFINE_ITERATIONS + 1)). Confirmation: the arc bench of the characterisation (measure/arcs.py) at the stimulus,
cold and hot, one `step` (at most INVERSION_STEP) below and above the crossing: the hot delay must be the larger on
one side and the smaller on the other, on the sides the model puts them (for positive delays: the measured ratio on
opposite sides of 1). Only a confirmed crossing is reported as one; every model crossing gets a row, so that one
the runs refute (the hot delay the larger, or the smaller, on both sides) shows where the model invents it.
"""
from __future__ import annotations

import csv
import io
import math
from dataclasses import dataclass
from functools import lru_cache
from typing import Callable

import numpy as np
from scipy.interpolate import PchipInterpolator

from hilo_corner.charter import INVERSION_STEP
from hilo_corner.kit import find_kit, read_liberty_header
from hilo_corner.measure.arcs import ArcSpec, TableEntry, arc_circuit, arc_decks, arc_specs, in_states, measure_entries, slowest_of_states
from hilo_corner.grids import NOMINAL_ENTRY
from hilo_corner.model import ArcModel, LibraryModel
from hilo_corner.pipeline import short_name
from hilo_corner.sample import Condition, Sample
from hilo_corner.spice.cells import arc_netlists
from hilo_corner.spice.runner import CircuitRuns, RunSettings, RunStats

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
) -> Callable[[float], tuple[float, float]]:
    """V -> (delay at cold, delay at hot) at the entry's stimulus (its training input transition in seconds, its
    load), read between the training rows trained at V; NaN where the model has no delay."""
    transition, j = arc.input_transitions[index[0]], index[1]
    tables = model_tables(model, arc, kind)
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
                tables = model_tables(model, arc, kind)
                for entry in arc_entries(arc):
                    search = find_crossings(model_delays_at(model, arc, kind, entry.index), low, high)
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


def _check_spec(spec: ArcSpec, arc: ArcModel) -> None:
    """The bench must run the model's own training entries."""
    for name, ours, theirs in (("index_1", spec.input_transitions, arc.input_transitions), ("index_2", spec.loads, arc.loads)):
        if len(ours) != len(theirs) or not np.allclose(ours, theirs, rtol=1e-9, atol=0):
            raise ValueError(f"{arc.label}: the bench's training {name} differs from the model's: {ours} vs {theirs}")


@dataclass(frozen=True)
class _Run:
    condition: Condition
    flat: int  # entry index in arc_points' [index_1][index_2] flattened order
    deck: str  # the deck it runs in, by its first arc's label


def confirm(
    model: LibraryModel, sample: Sample, found: list[ModelCrossing], step: float, settings: RunSettings, stats: RunStats,
) -> dict[tuple[int, int], Confirmation]:
    """(position in `found`, crossing number) -> the direct runs either side of that crossing."""
    if not 0 < step <= INVERSION_STEP:
        raise ValueError(f"the confirming step must be above 0 and at most {INVERSION_STEP} V, got {step}")
    wanted = [(n, c) for n, f in enumerate(found) for c in range(len(f.search.crossings))]
    if not wanted:
        return {}
    cells = tuple(dict.fromkeys(f.arc.cell for f in found))
    kit = find_kit(model.kit)
    header = read_liberty_header(kit.liberty(library=sample.library), cells)
    netlists = arc_netlists(kit.cell_netlist(sample.library), cells)  # the characterisation's own circuits
    specs = arc_specs(header, cells, {short_name(c, sample.library): (netlists[c], c) for c in cells}, model.shipped, model.grid.vdd)
    by_label = {s.label: s for s in specs}
    for f in found:
        if f.arc.label not in by_label:
            raise ValueError(f"{f.arc.label} is not an arc of the bench ({', '.join(by_label)})")
        _check_spec(by_label[f.arc.label], f.arc)
    # an arc of several sensitising states runs each, and is the slowest of them (measure/states.py)
    states_of = {spec.label: in_states(spec) for spec in specs}
    decks = {deck[0].label: deck for deck in arc_decks([state for states in states_of.values() for state in states])}
    deck_of = {label: {first for first, deck in decks.items() if any(s in states for s in deck)} for label, states in states_of.items()}
    loads = len(specs[0].loads)
    cold, hot = model.temperature_range

    def runs_for(n: int, c: int) -> list[_Run]:
        f = found[n]
        supply = f.search.crossings[c].supply
        flat = f.entry.index[0] * loads + f.entry.index[1]
        return [_Run(Condition(v, t), flat, deck) for v in (supply - step, supply + step) for t in (cold, hot) for deck in sorted(deck_of[f.arc.label])]

    runs = list(dict.fromkeys(r for n, c in wanted for r in runs_for(n, c)))
    rows: dict[_Run, dict[str, float]] = {}
    for first, deck in decks.items():
        deck_runs = [r for r in runs if r.deck == first]
        if deck_runs:
            # the characterisation's own measurement, every edge settled in its window and resolved by its steps, at
            # each entry's stimulus: its training input transition in seconds (a stretch of 1) at both temperatures
            with CircuitRuns(settings, arc_circuit(kit.models(model.process), header, deck)) as circuit_runs:
                measured = measure_entries(
                    circuit_runs, header, deck, [TableEntry(r.condition, r.flat) for r in deck_runs], model.on_currents,
                    lambda _: 1.0, stats, f"inversion, {deck[0].subckt}",
                )
            rows.update(zip(deck_runs, measured))

    confirmed = {}
    for n, c in wanted:
        f = found[n]
        spec = by_label[f.arc.label]
        runs_of = runs_for(n, c)
        # one row per deck of the arc's states at each (V, T): the slowest state's value over all of them
        at = {r.condition: {} for r in runs_of}
        for r in runs_of:
            at[r.condition].update(rows[r])
        below_cold, below_hot, above_cold, above_hot = (slowest_of_states(spec, row, f.kind) for row in at.values())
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


def _intervals(intervals: tuple[tuple[float, float], ...]) -> str:
    return " ".join(f"{a:.3f}..{b:.3f}" for a, b in intervals)


def _verdict(row: InversionRow) -> str:
    return "" if row.confirmed is None else ("yes" if row.confirmed else "no")


def csv_text(rows: list[InversionRow]) -> str:
    """One row per cell, related pin, output pin, edge and entry (and crossing, when the model has several).

    input_transition_s, load_F: the stimulus, the same at both ends of the model's temperature range. crossing_V: the
    supply where delay(hot)/delay(cold) at that stimulus crosses 1, given only where direct runs confirm it;
    model_crossing_V: the model's, confirmed or not. ratio_below/above: delay(hot)/delay(cold) of direct ngspice runs
    at the stimulus at model_crossing_V -/+ step_V. normalised_entry_crossing_V: the model's crossings of the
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
            r.cell, r.related_pin, r.output_pin, r.edge, r.entry, r.index[0], r.index[1], _number(r.transition), _number(r.load),
            _number(r.crossing.supply if r.confirmed else None), _number(r.crossing.supply if r.crossing else None),
            _number(r.delay), r.crossings,
            "" if r.crossing is None else ("yes" if r.crossing.rising else "no"),
            _number(c.step if c else None), _number(c.ratio_below if c else None), _number(c.ratio_above if c else None),
            _verdict(r), " ".join(f"{v:.6g}" for v in r.normalised_crossings), _number(r.supply_range[0]), _number(r.ratio_low), _number(r.supply_range[1]), _number(r.ratio_high),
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
