"""The slowest sensitising state of an arc, entry by entry (issue 18).

A multi-input cell's output follows one input under several states of the others (o32ai_2's B1 under seven), and
the state decides the delay: which side inputs leave an internal node hanging on the output, how many devices pull
in parallel. The shipped file writes one timing group per related pin and sense; ours writes, at every entry and
for each table kind on its own, the slowest state's value, so that no state is faster than the file says.

Every state is not run at every entry: at each (V, T) every state runs at the screening entries (the first and the
last input transition trained at that supply, each at the lightest and the heaviest load, and the nominal entry g
is measured at). Then the fewest states that hold every kind's slowest value at every screening entry, each within
the runs' own step tolerance of it (charter.FINE_STEP_MOVE of its allowance), run the whole table there, and the
written table is their entry-wise maximum. A state slower only between screening entries is not run in full: the
independent bench times every state at the unseen points, and the written value against the slowest of them is its
check (verify/bench.py).
"""
from __future__ import annotations

from dataclasses import dataclass, replace
from typing import TYPE_CHECKING

import numpy as np

from hilo_corner.charter import FINE_STEP_MOVE, entry_score
from hilo_corner.grids import NOMINAL_ENTRY
from hilo_corner.kit import TABLE_KINDS

if TYPE_CHECKING:  # measure/arcs.py reads this module: the measurement type is named for annotations alone
    from hilo_corner.measure.arcs import ArcMeasurement


@dataclass(frozen=True)
class StateChoice:
    """What the screening of one arc at one (V, T) found: the arc's states by name, the ones run in full, each
    state's value at the nominal entry per table kind (seconds), and the states whose rise and fall input
    capacitances are written (the largest of each)."""
    states: tuple[str, ...]
    chosen: tuple[int, ...]
    nominal: dict[str, tuple[float, ...]]
    capacitance_states: tuple[int, int]

    def slowest_at_nominal(self, kind: str) -> int:
        return int(np.argmax(self.nominal[kind]))

    def spread_at_nominal(self, kind: str) -> float:
        """The slowest state's value over the fastest's, less one, at the nominal entry."""
        values = np.abs(self.nominal[kind])
        return float(values.max() / values.min() - 1)


def screening_entries(trained_rows: list[int], loads: int) -> tuple[int, ...]:
    """Flattened [index_1][index_2] entries screened at a supply whose trained input transitions are `trained_rows`:
    the first and the last of them at the lightest and the heaviest load, and the nominal entry."""
    first, last = trained_rows[0], trained_rows[-1]
    entries = {first * loads, first * loads + loads - 1, last * loads, last * loads + loads - 1,
               NOMINAL_ENTRY[0] * loads + NOMINAL_ENTRY[1]}
    return tuple(sorted(entries))


def slowest_states(tables: list[dict[str, np.ndarray]], entries: tuple[int, ...]) -> tuple[int, ...]:
    """The fewest states (positions in `tables`, one dict of table kind -> [index_1][index_2] array a state) that hold,
    in every kind at every flattened entry of `entries`, a value within FINE_STEP_MOVE of its allowance of the
    slowest state's (closer than the runs' own step can tell apart), in order; picked greedily, the state that
    holds the most first."""
    uncovered = {}
    for kind in TABLE_KINDS:
        for entry in entries:
            values = np.array([state[kind].flat[entry] for state in tables])
            if not np.all(np.isfinite(values)):
                raise ValueError(f"screened entry {entry}: {kind} not measured in state {int(np.argmin(np.isfinite(values)))}")
            uncovered[kind, entry] = values
    holds = {n: {key for key, values in uncovered.items() if entry_score(values[n], values.max()) <= FINE_STEP_MOVE} for n in range(len(tables))}
    chosen = []
    left = set(uncovered)
    while left:
        best = max(range(len(tables)), key=lambda n: (len(holds[n] & left), -n))
        chosen.append(best)
        left -= holds[best]
    return tuple(sorted(chosen))


def slowest_tables(tables: list[dict[str, np.ndarray]]) -> dict[str, np.ndarray]:
    """Entry by entry and kind by kind, the largest of the states' values (NaN where none ran)."""
    merged = {}
    for kind in TABLE_KINDS:
        stacked = np.stack([state[kind] for state in tables])
        finite = np.isfinite(stacked)
        merged[kind] = np.where(finite.any(axis=0), np.where(finite, stacked, -np.inf).max(axis=0), np.nan)
    return merged


def largest_capacitances(capacitances: list[tuple[float, float]]) -> tuple[int, int]:
    """The states whose rise and whose fall input capacitance are the largest: the load a driver of the pin sees at
    most."""
    rises, falls = zip(*capacitances)
    return int(np.argmax(rises)), int(np.argmax(falls))


def state_label(arc_label: str, state: int) -> str:
    """The label an arc's state runs under: its measures and deck nodes, and its measurements."""
    return f"{arc_label}_s{state}"


def slowest_arcs(measurements: list[ArcMeasurement]) -> list[ArcMeasurement]:
    """The measurements as the fit reads them: an arc of several states, whose own
    measurement holds the choice (`states`) and no tables, gets the entry-wise largest of its chosen states' tables;
    the states' own measurements are left out."""
    by_label = {(m.label, m.condition): m for m in measurements}
    states = {state_label(m.label, n) for m in measurements if m.states for n in range(len(m.states.states))}
    joined = []
    for m in measurements:
        if m.label in states:
            continue
        if m.states:
            m = replace(m, tables=slowest_tables([by_label[state_label(m.label, n), m.condition].tables for n in m.states.chosen]))
        joined.append(m)
    return joined
