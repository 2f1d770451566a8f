"""The printed temperature-inversion rows held to direct runs (issue 58).

Each row of `hilo-corner inversion --csv` is read back for what it states: cell, related pin, output edge, entry, the
stimulus (input transition, load), and its crossing supply, or none with the model's ratio at each end of the range
searched. The verification bench (verify/bench.py: its own deck, its own reader of the kit's netlist, nothing of the
characterisation's decks or netlist preparation) runs the row's own edge at its stimulus at the ends of the charter's
temperature range, never the row's or the model's:

- a crossing, one charter step (INVERSION_STEP) below and above the stated supply: the hot delay the smaller on one
  side and the larger on the other, the way the row's hot_slower_above says; its ratio_below and ratio_above within
  what the two delays allow, each by its unseen-entry allowance (charter.entry_allowance);
- none, at each end of the range the row names: the hot delay the larger exactly where the row's ratio there is over
  1, and that ratio within the same allowance;
- every crossing the model has is stated as one (confirmed by the command's own runs), and every (cell, related pin,
  edge, entry) of the cells asked is printed, none twice over under one crossing.

So a row under the other edge's name is run as that edge and fails by value; a crossing two steps from where the runs
put it has the hot delay on one side of the cold one at both of its supplies; hot and cold exchanged state the other
side. Between the ends of a none row nothing is run: a crossing there that the model lacks is not seen.

The runs are bench_delays' (verify/inversion.py), which the command's confirmation runs too, at the very stimulus and
supplies the CSV prints to the last digit: a right row's runs come from the cache.
"""
from __future__ import annotations

import csv
import io
import math
from dataclasses import dataclass

from hilo_corner.charter import INVERSION_STEP, TEMPERATURE_RANGE, entry_allowance
from hilo_corner.model import LibraryModel
from hilo_corner.sample import Condition, Sample
from hilo_corner.spice.runner import RunSettings, RunStats
from hilo_corner.verify.inversion import EDGES as KINDS
from hilo_corner.verify.inversion import BenchPoint, arc_entries, bench_delays

COLUMNS = (
    "cell", "related_pin", "edge", "entry", "input_transition_s", "load_F", "crossing_V", "model_crossing_V",
    "hot_slower_above", "ratio_below", "ratio_above", "low_V", "model_ratio_at_low_V", "high_V", "model_ratio_at_high_V",
)
EDGES = tuple(kind.removeprefix("cell_") for kind in KINDS)
YES_NO = {"yes": True, "no": False, "": None}


class InversionCheckError(ValueError):
    """Printed rows the check cannot read: a missing column, an unknown edge, a number that does not parse."""


@dataclass(frozen=True)
class PrintedRow:
    """One printed row as it reads: supplies in volts, the stimulus in seconds and farads; None where empty."""
    line: int
    cell: str
    related_pin: str
    edge: str
    entry: str
    transition: float
    load: float
    crossing: float | None
    model_crossing: float | None
    hot_slower_above: bool | None
    ratio_below: float | None
    ratio_above: float | None
    low: float
    ratio_low: float | None
    high: float
    ratio_high: float | None

    @property
    def key(self) -> tuple[str, str, str, str]:
        return self.cell, self.related_pin, self.edge, self.entry

    @property
    def name(self) -> str:
        return f"{self.cell} {self.related_pin} {self.edge} {self.entry}"


def _optional(text: str) -> float | None:
    return None if text == "" else float(text)


def read_rows(text: str) -> list[PrintedRow]:
    """The rows of `inversion --csv`; InversionCheckError naming the line for anything that does not read."""
    reader = csv.DictReader(io.StringIO(text))
    missing = [c for c in COLUMNS if c not in (reader.fieldnames or ())]
    if missing:
        raise InversionCheckError(f"the inversion CSV has no column {', '.join(missing)}")
    rows = []
    for line, fields in enumerate(reader, start=2):
        try:
            if fields["edge"] not in EDGES:
                raise ValueError(f"edge {fields['edge']!r} is neither {' nor '.join(EDGES)}")
            if fields["hot_slower_above"] not in YES_NO:
                raise ValueError(f"hot_slower_above {fields['hot_slower_above']!r} is neither yes, no nor empty")
            rows.append(PrintedRow(
                line, fields["cell"], fields["related_pin"], fields["edge"], fields["entry"],
                float(fields["input_transition_s"]), float(fields["load_F"]),
                _optional(fields["crossing_V"]), _optional(fields["model_crossing_V"]), YES_NO[fields["hot_slower_above"]],
                _optional(fields["ratio_below"]), _optional(fields["ratio_above"]),
                float(fields["low_V"]), _optional(fields["model_ratio_at_low_V"]),
                float(fields["high_V"]), _optional(fields["model_ratio_at_high_V"]),
            ))
        except (TypeError, ValueError) as error:
            raise InversionCheckError(f"the inversion CSV, line {line}: {error}") from None
    return rows


def ratio_allowed(ratio: float, cold: float, hot: float) -> bool:
    """A stated hot/cold ratio against two measured delays: within the ratios the delays reach when each moves by its
    unseen-entry allowance. Only for positive delays far enough from zero that the cold one stays positive."""
    low_cold, high_cold = cold - entry_allowance(cold), cold + entry_allowance(cold)
    return bool(low_cold > 0 and (hot - entry_allowance(hot)) / high_cold <= ratio <= (hot + entry_allowance(hot)) / low_cold)


def _ratio_failure(what: str, ratio: float | None, cold: float, hot: float) -> str | None:
    """Why a stated ratio does not hold against the delays, or None; with a delay at most 0 (a slow input's output
    that crosses its threshold first) no ratio is a speed ratio and only the sides are judged."""
    if ratio is None:
        return f"no {what}"
    if min(cold, hot) <= 0 or cold <= entry_allowance(cold) or ratio_allowed(ratio, cold, hot):
        return None
    return f"{what} {ratio:.6g} against the bench's {hot / cold:.6g}"


@dataclass(frozen=True)
class RowFigure:
    """One printed row and the bench's delays of its edge, (cold, hot) seconds at each supply run."""
    row: PrintedRow
    supplies: tuple[float, ...]
    measured: tuple[tuple[float, float], ...]
    failures: tuple[str, ...]

    @property
    def passes(self) -> bool:
        return not self.failures


def _crossing_failures(row: PrintedRow, measured: tuple[tuple[float, float], ...]) -> list[str]:
    (below_cold, below_hot), (above_cold, above_hot) = measured
    failures = []
    if row.crossing is None:
        failures.append(f"the model's crossing {row.model_crossing} V is not stated as one (crossing_V empty)")
    if row.hot_slower_above is None:
        failures.append("no hot_slower_above")
    elif (below_hot > below_cold, above_hot > above_cold) != (not row.hot_slower_above, row.hot_slower_above):
        failures.append(
            f"hot slower above {'yes' if row.hot_slower_above else 'no'}, but the bench has the hot delay "
            f"{'over' if below_hot > below_cold else 'under'} the cold one below and "
            f"{'over' if above_hot > above_cold else 'under'} it above"
        )
    failures += [f for f in (_ratio_failure("ratio_below", row.ratio_below, below_cold, below_hot),
                             _ratio_failure("ratio_above", row.ratio_above, above_cold, above_hot)) if f]
    return failures


def _none_failures(row: PrintedRow, measured: tuple[tuple[float, float], ...]) -> list[str]:
    failures = [] if row.crossing is None else [f"crossing_V {row.crossing} with no model crossing"]
    ends = [(where, supply, ratio, delays) for where, supply, ratio, delays in
            zip(("low", "high"), (row.low, row.high), (row.ratio_low, row.ratio_high), measured)
            if ratio is not None and math.isfinite(ratio)]
    if not ends:
        failures.append("no model ratio at either end of the range: nothing to hold against the runs")
    for where, supply, ratio, (cold, hot) in ends:
        if (ratio > 1) != (hot > cold):
            failures.append(f"ratio {ratio:.6g} at {supply} V, but the bench has the hot delay {'over' if hot > cold else 'under'} the cold one")
        failure = _ratio_failure(f"model_ratio_at_{where}_V", ratio, cold, hot)
        if failure:
            failures.append(f"{failure} at {supply} V")
    return failures


@dataclass(frozen=True)
class InversionCheck:
    figures: tuple[RowFigure, ...]
    missing: tuple[tuple[str, str, str, str], ...]  # (cell, related pin, edge, entry) asked and not printed
    unknown: tuple[tuple[str, str, str, str], ...]  # printed and not asked
    twice: tuple[tuple[str, str, str, str], ...]  # printed as none and again, or twice under one crossing

    @property
    def failing(self) -> list[RowFigure]:
        return [f for f in self.figures if not f.passes]

    @property
    def passes(self) -> bool:
        """Every row holds, every one asked is printed and nothing else; no rows judge nothing and fail."""
        return bool(self.figures) and not (self.failing or self.missing or self.unknown or self.twice)

    def text(self) -> str:
        lines = [f"inversion rows against the bench at {TEMPERATURE_RANGE[0]:g} and {TEMPERATURE_RANGE[1]:g} C, delays ps (cold, hot)"]
        for f in self.figures:
            runs = "; ".join(f"{v:.4f} V ({c * 1e12:.4g}, {h * 1e12:.4g})" for v, (c, h) in zip(f.supplies, f.measured))
            stated = f"crossing {f.row.crossing}" if f.row.model_crossing is not None else "none"
            lines.append(f"  {f.row.name}: {stated}; bench {runs}{'' if f.passes else ' FAILS: ' + '; '.join(f.failures)}")
        for what, keys in (("missing", self.missing), ("not asked", self.unknown), ("twice", self.twice)):
            lines += [f"  {' '.join(k)}: {what}" for k in keys]
        return "\n".join(lines)


def _supplies(row: PrintedRow, step: float) -> tuple[float, ...]:
    if row.model_crossing is None:
        return row.low, row.high
    supply = row.model_crossing if row.crossing is None else row.crossing
    return supply - step, supply + step


def check_printed(
    model: LibraryModel, sample: Sample, text: str, settings: RunSettings, stats: RunStats,
    cells: tuple[str, ...] | None = None, step: float = INVERSION_STEP,
) -> InversionCheck:
    """The printed rows of `cells` (default: every characterised cell) against the bench. The model gives the arcs and
    entries that must be printed, the wiring and the runs' windows (bench_delays), never a delay that is judged."""
    rows = read_rows(text)
    cold, hot = TEMPERATURE_RANGE
    asked = {
        (arc.cell, arc.related_pin, edge, entry.name)
        for cell in cells or tuple(model.cells) for arc in model.cells[cell].arcs for edge in EDGES for entry in arc_entries(arc)
    }
    by_key: dict[tuple[str, str, str, str], list[PrintedRow]] = {}
    for row in rows:
        by_key.setdefault(row.key, []).append(row)
    twice = [key for key, of_key in by_key.items() if len(of_key) > 1 and (
        any(r.model_crossing is None for r in of_key) or len({r.model_crossing for r in of_key}) < len(of_key))]

    def points(row: PrintedRow) -> list[BenchPoint]:
        return [BenchPoint(row.cell, row.related_pin, row.edge, row.transition, row.load, Condition(v, t))
                for v in _supplies(row, step) for t in (cold, hot)]

    judged = [r for r in rows if r.key in asked]
    delays = bench_delays(model, sample, [p for r in judged for p in points(r)], settings, stats)
    figures = []
    for row in judged:
        at = [delays[p] for p in points(row)]
        measured = ((at[0], at[1]), (at[2], at[3]))
        failures = _none_failures(row, measured) if row.model_crossing is None else _crossing_failures(row, measured)
        figures.append(RowFigure(row, _supplies(row, step), measured, tuple(failures)))
    return InversionCheck(tuple(figures), tuple(sorted(asked - set(by_key))), tuple(sorted(set(by_key) - asked)), tuple(sorted(twice)))
