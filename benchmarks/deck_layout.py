"""CPU seconds per characterised table entry: every arc in one deck at a step of a four-thousandth of the window
(the layout before decks were split per cell) against the product's arc measurement (one deck per cell, coarse
first runs at the lightest and heaviest loads, the loads between predicted, each edge predicted or short of steps
run alone), on the same arcs and (V, T) points, side by side in one run.

An entry is one arc at one (V, T), one input transition and one load, its four tables (cell_rise, cell_fall,
rise_transition, fall_transition) all measured. Each layout runs into an empty cache of its own; its CPU time is
this process's and its reaped workers' (model loads included), so a busy machine stretches the wall time but not
the figures.

Arc sets: `sample`, the arcs the sample characterises; `mission`, every sensitising state of the mission's
combinational cells, read from each output's function, with the kit's netlists (they exist before the cells are
characterised). Accuracy: every entry of the new layout against the old one, as a fraction of the entry allowance
max(5 %, 2 ps); with `--reference`, both against per-cell runs at a step REFERENCE_REFINEMENT times finer than the
old one, on a few entries per point.

On a machine shared with other work, either layout's CPU per entry moves by up to a third between runs; with
`--rounds N` both run N times, alternating which goes first, and the median of the N paired ratios is the figure.

    .venv/bin/python benchmarks/deck_layout.py --build build --arcs sample --jobs 2 --rounds 3 --reference
"""
from __future__ import annotations

import argparse
import subprocess
import sys
import tempfile
from dataclasses import replace
from decimal import ROUND_FLOOR
from pathlib import Path

import numpy as np

from hilo_corner.charter import entry_score
from hilo_corner.grids import read_shipped_corners, slew_stretch, trained_supplies, training_loads, training_slews
from hilo_corner.kit import find_kit, read_liberty_header
from hilo_corner.logic import sensitising_states
from hilo_corner.measure.arcs import (
    ARCS_PER_DECK, DELAY_STEPS, EDGE_STEPS, FIRST_POINTS_PER_WINDOW, TABLE_KINDS, ArcSpec, arc_circuit, arc_decks, arc_points, arc_specs,
    arc_windows, measure_arcs, subckt_ports, wired_arc,
)
from hilo_corner.measure.devices import measure_on_currents
from hilo_corner.measure.windows import round_significant
from hilo_corner.sample import Condition, load_sample
from hilo_corner.spice.runner import CircuitRuns, RunSettings, RunStats, cpu_seconds

LIBRARY = "sky130_fd_sc_hd"
# The mission's cells with a combinational function of their inputs alone (ebufn_8's enable is a three-state
# pin, not a side input of Z's function).
MISSION_CELLS = tuple(f"{LIBRARY}__{c}" for c in ("clkbuf_8", "nand4b_4", "o32ai_2", "a2111oi_1", "xnor3_1", "mux2i_2", "fa_1"))
# Every region, both ends of the temperature range, 0.40..1.95 V; the mission's arcs, fifteen times more, at the
# shipped typical corner.
CONDITIONS = {
    "sample": (Condition(0.4, -40.0), Condition(0.45, 25.0), Condition(0.6, 125.0), Condition(0.7, -26.25),
               Condition(1.2, 97.5), Condition(1.8, 25.0), Condition(1.95, -40.0)),
    "mission": (Condition(1.8, 25.0),),
}
# (index_1, index_2) of the training grid (19 x 8): row 17 is the slowest input trained at every supply (5 ns
# normalised; rows 15 and 18, 1.5 and 10 ns, run only around the supplies where corners write them).
SLOWEST_EVERYWHERE = 17
# The entries the one-deck layout runs: every one trained at each point for the sample; for the mission's 75 arcs,
# whose one deck takes minutes a run, the fastest input at the lightest load and the slowest at the heaviest.
OLD_ENTRIES = {"sample": None, "mission": ((0, 0), (SLOWEST_EVERYWHERE, 7))}
# Run at the reference step: the fastest and slowest inputs at the lightest and heaviest loads, and the middle.
REFERENCE_ENTRIES = ((0, 0), (0, 7), (SLOWEST_EVERYWHERE, 0), (SLOWEST_EVERYWHERE, 7), (9, 3))
OLD_POINTS_PER_WINDOW = 4000  # the step before decks were split: a four-thousandth of the window
REFERENCE_REFINEMENT = 10


def mission_specs(header, shipped, netlist: Path, training_vdd: tuple[float, ...]) -> list[ArcSpec]:
    """Every sensitising state of every input of every output of the mission's combinational cells."""
    specs = []
    slews = training_slews(shipped)
    trained_between = trained_supplies(shipped, slews, training_vdd)
    for cell in MISSION_CELLS:
        inputs = tuple(p for p in subckt_ports(netlist, cell) if p in header.cells[cell].input_capacitance)
        for output, function in header.cells[cell].functions.items():
            for pin in inputs:
                for n, (side, sense) in enumerate(sensitising_states(function, inputs, pin)):
                    label = f"{cell.removeprefix(LIBRARY + '__')}_{output}_{pin}_{n}".lower()
                    specs.append(wired_arc(label, cell, (netlist, cell), pin, output, sense, side, slews, training_loads(shipped, cell), trained_between))
    return specs


def picked_entries(specs, condition, entries=None) -> list[int]:
    """The flattened positions run at `condition`: `entries` ((index_1, index_2) pairs), or every entry
    characterise trains there."""
    loads = len(specs[0].loads)
    if entries is not None:
        return [i * loads + j for i, j in entries]
    return [k for k in range(len(specs[0].input_transitions) * loads) if specs[0].trains(k, condition.vdd)]


def stepped_points(specs, conditions, header, on_currents, shipped, points_per_window: int, entries=None):
    """The picked entries of one deck at each condition, at a step of a `points_per_window`-th of the window."""
    points = []
    for condition in conditions:
        windows = arc_windows(specs, condition, header, on_currents, slew_stretch(on_currents, shipped, condition))
        windows = [replace(w, step=round_significant(w.stop / points_per_window, ROUND_FLOOR)) for w in windows]
        every = arc_points(specs, condition, windows)
        points += [every[k] for k in picked_entries(specs, condition, entries)]
    return points


def tables_of(specs, rows, conditions, shape, entries=None) -> dict[tuple[str, Condition], dict[str, np.ndarray]]:
    """Tables of `shape` per arc and condition from stepped_points' rows (nan where an entry was not run)."""
    tables, rows = {}, iter(rows)
    for condition in conditions:
        picked = picked_entries(specs, condition) if entries is None else range(len(entries))
        values = {k: next(rows) for k in picked}
        for spec in specs:
            tables[spec.label, condition] = {
                kind: np.array([values[k][f"{kind}_{spec.label}"] if k in values else np.nan for k in range(shape[0] * shape[1])]).reshape(shape)
                for kind in TABLE_KINDS
            }
    return tables


def commit() -> str:
    done = subprocess.run(["git", "rev-parse", "--short", "HEAD"], capture_output=True, text=True, cwd=Path(__file__).parent)
    dirty = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], capture_output=True, text=True, cwd=Path(__file__).parent)
    if done.returncode:
        return "(not a git checkout)"
    return done.stdout.strip() + (" with uncommitted changes" if dirty.stdout.strip() else "")


def main() -> int:
    parser = argparse.ArgumentParser(description=__doc__.split("\n\n")[0])
    parser.add_argument("--build", type=Path, default=Path("build"), help="build folder whose cache holds the device sweeps")
    parser.add_argument("--sample", type=Path, default=Path("config/spine.toml"))
    parser.add_argument("--arcs", choices=("sample", "mission"), default="sample")
    parser.add_argument("--jobs", type=int, default=2)
    parser.add_argument("--reference", action="store_true", help="also run the reference step on a few entries")
    parser.add_argument("--rounds", type=int, default=1, help="pairs of runs of both layouts, alternating which goes first; the median ratio")
    args = parser.parse_args()
    if args.rounds < 1:
        parser.error("--rounds: at least 1")
    if args.reference and args.arcs != "sample":
        parser.error("--reference goes with --arcs sample, whose one-deck runs cover every entry")
    sample = load_sample(args.sample)
    kit = find_kit(sample.kit)
    cells = sample.cells if args.arcs == "sample" else MISSION_CELLS
    header = read_liberty_header(kit.liberty(library=LIBRARY), cells)
    shipped = read_shipped_corners(kit, LIBRARY, cells)
    netlist = kit.cell_netlist(LIBRARY)
    models = kit.models(sample.process)
    on_currents = measure_on_currents(models, sample.device_temperatures, RunSettings(args.build.resolve(), kit.spinit, 1), RunStats())
    specs = (arc_specs(header, cells, {c.removeprefix(LIBRARY + "__"): (netlist, c) for c in cells}, shipped, sample.training_vdd)
             if args.arcs == "sample" else mission_specs(header, shipped, netlist, sample.training_vdd))
    conditions = CONDITIONS[args.arcs]
    shape = (len(specs[0].input_transitions), len(specs[0].loads))
    arc_entries = len(specs) * sum(len(picked_entries(specs, c)) for c in conditions)
    print(f"`{' '.join(['benchmarks/deck_layout.py', *sys.argv[1:]])}` at commit {commit()}, sample {args.sample}: "
          f"{len(specs)} arcs in {len(arc_decks(specs))} decks, {len(conditions)} (V, T) points.\n")
    print(f"{args.arcs}: {len(specs)} arcs in {len(arc_decks(specs))} decks, {len(conditions)} (V, T) points, "
          f"{arc_entries} arc entries trained there (of {len(specs) * len(conditions) * shape[0] * shape[1]}) on {args.jobs} workers",
          file=sys.stderr, flush=True)

    def scratch() -> RunSettings:
        return RunSettings(Path(tempfile.mkdtemp(prefix="deck-layout-")), kit.spinit, args.jobs)

    old_entries = OLD_ENTRIES[args.arcs]
    old_shape = shape if old_entries is None else (len(old_entries), 1)

    def run_old() -> tuple[float, RunStats, dict]:
        start, stats = cpu_seconds(), RunStats()
        # a run of the one deck of the mission's arcs takes minutes: a worker each
        with CircuitRuns(scratch(), replace(arc_circuit(models, header, specs), runs_per_worker=1)) as runs:
            points = stepped_points(specs, conditions, header, on_currents, shipped, OLD_POINTS_PER_WINDOW, old_entries)
            tables = tables_of(specs, runs.run(points, stats, "one deck"), conditions, old_shape, old_entries)
        old_count = arc_entries if old_entries is None else len(specs) * len(conditions) * len(old_entries)
        return (cpu_seconds() - start) / old_count, stats, tables

    def run_new() -> tuple[float, RunStats, list]:
        start, stats = cpu_seconds(), RunStats()
        measured = measure_arcs(models, header, specs, conditions, on_currents, lambda c: slew_stretch(on_currents, shipped, c), scratch(), stats)
        return (cpu_seconds() - start) / arc_entries, stats, measured

    ratios = []
    for number in range(1, args.rounds + 1):
        # the order alternates, so a machine getting busier or quieter through the run weighs on both layouts alike
        if number % 2:
            (old_cost, old_stats, old), (new_cost, new_stats, measured) = run_old(), run_new()
        else:
            (new_cost, new_stats, measured), (old_cost, old_stats, old) = run_new(), run_old()
        ratios.append(new_cost / old_cost)
        if args.rounds > 1:
            print(f"round {number} ({'one deck first' if number % 2 else 'a deck per cell first'}): {old_cost:.4f} against "
                  f"{new_cost:.4f} CPU s per entry, {ratios[-1]:.3f}")
    print(f"one deck of {len(specs)} arcs, step a {OLD_POINTS_PER_WINDOW}th of the window: {old_stats.simulated} runs, "
          f"{old_cost:.4f} CPU s per entry")
    print(f"a deck per cell (at most {ARCS_PER_DECK} arcs), the lightest and heaviest loads at a {FIRST_POINTS_PER_WINDOW}th, "
          f"the loads between predicted, then each edge predicted or short of {EDGE_STEPS} steps per transition or "
          f"{DELAY_STEPS} per |delay| + transition alone: {new_stats.simulated} runs, "
          f"{new_cost:.4f} CPU s per entry")
    median = "" if args.rounds == 1 else f", the median of {args.rounds} rounds"
    print(f"new / old CPU per entry: {float(np.median(ratios)):.3f} ({len(specs)} arcs{median})")
    new = {(m.label, m.condition): m.tables for m in measured}
    if old_entries is not None:
        new = {key: {kind: np.array([[t[kind][i, j]] for i, j in old_entries]) for kind in TABLE_KINDS} for key, t in new.items()}
    report_moves("new against old", new, old, conditions, old_entries)
    if args.reference:
        reference = {}
        for deck in arc_decks(specs):
            with CircuitRuns(scratch(), arc_circuit(models, header, deck)) as runs:
                points = stepped_points(deck, conditions, header, on_currents, shipped, OLD_POINTS_PER_WINDOW * REFERENCE_REFINEMENT, REFERENCE_ENTRIES)
                reference.update(tables_of(deck, runs.run(points, RunStats(), "reference"), conditions, (len(REFERENCE_ENTRIES), 1), REFERENCE_ENTRIES))
        for name, tables in (("old against reference", old), ("new against reference", new)):
            picked = {key: {kind: np.array([[t[kind][i, j]] for i, j in REFERENCE_ENTRIES]) for kind in TABLE_KINDS} for key, t in tables.items()}
            report_moves(name, picked, reference, conditions, REFERENCE_ENTRIES)
    return 0


def report_moves(name: str, tables, against, conditions, positions=None) -> None:
    """How far `tables` sit from `against`; the worst entry named by its (index_1, index_2) position in the grid,
    `positions` giving it for tables of picked entries (one row each)."""
    scores = {
        (label, condition, kind, index): float(entry_score(value, against[(label, condition)][kind][index]))
        for (label, condition), kinds in tables.items() for kind, table in kinds.items() for index, value in np.ndenumerate(table)
        if np.isfinite(value)  # an entry not trained at that supply
    }
    worst = max(scores, key=scores.get)
    values = np.array(list(scores.values()))
    label, condition, kind, index = worst
    index = positions[index[0]] if positions else index
    print(f"{name}: {len(values)} entries, |difference| / allowance median {np.median(values):.4f}, over 0.1: "
          f"{(values > 0.1).sum()}, over 0.5: {(values > 0.5).sum()}, over 1: {(values > 1).sum()}; worst {scores[worst]:.3f} "
          f"at {label} {kind} {index}, {condition.vdd} V, {condition.temperature} C")


if __name__ == "__main__":
    sys.exit(main())
