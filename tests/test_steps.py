"""Decks per cell and steps sized to each measured edge (measure/arcs.py): the pieces on made-up numbers, then the
arc measurement itself against runs at a fine step on a fixed set of entries in every region."""
from __future__ import annotations

from dataclasses import replace
from decimal import ROUND_FLOOR

import numpy as np
import pytest
from gaps import gap, require

from hilo_corner.charter import FINE_STEP_MOVE, entry_score
from hilo_corner.grids import read_shipped_corners, slew_stretch
from hilo_corner.kit import find_kit, read_liberty_header
from hilo_corner.measure.arcs import (
    ARCS_PER_DECK, DECKS_PER_WORKER, DELAY_STEPS, EDGE_STEPS, LONE_STEP_MARGIN, TABLE_KINDS, arc_circuit, arc_decks, arc_points, arc_specs, arc_windows,
    EDGE_SETTLE_MULTIPLE, TableEntry, anchor_entries, check_timed, coarse, deck_schedule, edge_point, edge_step, lone_edge_window,
    measure_arcs, over_in, predicted_row, untimed,
)
from hilo_corner.measure.devices import measure_on_currents
from hilo_corner.measure.windows import EDGE_LEAD_IN, edge_window, round_significant
from hilo_corner.spice.session import SimulationError
from hilo_corner.pipeline import short_name
from hilo_corner.sample import Condition
from hilo_corner.spice.runner import RunSettings, RunStats, run_points

# One point per region, each a node of both samples' training grids or a reference: weak at the coldest, the
# moderate band cold (where a step of a 4000th of the window left inv_1's fall transition 11 % long), strong.
CONDITIONS = (Condition(0.4, -40.0), Condition(0.65, -26.25), Condition(1.8, 25.0))
# fastest and slowest input trained at every supply (the latter None until the grid is known), lightest and heaviest load
ENTRIES = ((0, 0), (0, -1), (None, 0), (None, -1))
REFERENCE_POINTS_PER_WINDOW = 40000  # ten times finer than the step the arcs ran at before decks were split
WORKERS = 2
CHECKED_CELLS = ("sky130_fd_sc_hd__inv_1", "sky130_fd_sc_hd__nand2_1")


@pytest.fixture(scope="module")
def setup(sample, build_dir):
    kit = find_kit(sample.kit)
    header = read_liberty_header(kit.liberty(library=sample.library), sample.cells)
    shipped = read_shipped_corners(kit, sample.library, sample.cells)
    netlist = kit.cell_netlist(sample.library)
    specs = arc_specs(header, sample.cells, {short_name(c, sample.library): (netlist, c) for c in sample.cells}, shipped, sample.training_vdd)
    settings = RunSettings(build_dir.resolve(), kit.spinit, WORKERS)
    on_currents = measure_on_currents(kit.models(sample.process), sample.device_temperatures, settings, RunStats())
    return kit, header, shipped, specs, settings, on_currents


def test_a_deck_per_cell_and_every_worker_busy(setup):
    specs = setup[3]
    decks = arc_decks(specs)
    # each cell's arcs in order, ARCS_PER_DECK to a deck, no deck of two cells
    for subckt in dict.fromkeys(s.subckt for s in specs):
        mine = [s.label for s in specs if s.subckt == subckt]
        assert [[s.label for s in d] for d in decks if d[0].subckt == subckt] == [mine[n : n + ARCS_PER_DECK] for n in range(0, len(mine), ARCS_PER_DECK)]
    assert all(len({s.subckt for s in d}) == 1 for d in decks)
    many = [replace(specs[0], label=f"state_{n}") for n in range(ARCS_PER_DECK + 2)]  # a cell of many states
    assert [[s.label for s in d] for d in arc_decks(many)] == [[s.label for s in many[:ARCS_PER_DECK]], [s.label for s in many[ARCS_PER_DECK:]]]
    # few decks: one after another on every worker; from DECKS_PER_WORKER per worker: one worker each, all busy
    assert deck_schedule(2, 4) == (1, 2) and deck_schedule(8, 5) == (1, 8) and deck_schedule(2, 2 * DECKS_PER_WORKER - 1) == (1, 2)
    assert deck_schedule(2, 2 * DECKS_PER_WORKER) == (2, 1) and deck_schedule(2, 21) == (2, 1) and deck_schedule(1, 5) == (1, 1)


def test_an_edge_step_is_bounded_by_its_transition_and_by_its_delay_and_transition():
    # a transition short against its delay: its EDGE_STEPS-th binds
    assert edge_step(1e-8, 1e-10) == pytest.approx(1e-10 / EDGE_STEPS, rel=1e-6, abs=0)
    assert edge_step(-1e-8, -1e-10) == pytest.approx(1e-10 / EDGE_STEPS, rel=1e-6, abs=0)  # negative delays (slow inputs) alike
    # a delay not many transitions long: a hundredth of |delay| + transition binds
    assert edge_step(1e-10, 1e-9) == pytest.approx(1.1e-9 / DELAY_STEPS, rel=1e-6, abs=0)
    assert edge_step(-1e-10, 1e-9) == pytest.approx(1.1e-9 / DELAY_STEPS, rel=1e-6, abs=0)


def test_an_edge_timed_too_coarsely_is_run_alone_at_a_finer_step(setup):
    specs = setup[3]
    nand = [s for s in specs if s.cell == "sky130_fd_sc_hd__nand2_1"]
    row = {}
    for spec, (fall_delay, fall_transition) in zip(nand, ((-1e-9, 1e-9), (5e-8, 4e-10))):
        row.update({f"cell_rise_{spec.label}": 5e-9, f"rise_transition_{spec.label}": 2e-9,
                    f"cell_fall_{spec.label}": fall_delay, f"fall_transition_{spec.label}": fall_transition})
    # nand2_1 is negative unate: a rising input times the falling outputs, whose strictest bound is the smaller
    # of A's (2 ns / DELAY_STEPS) and B's (0.4 ns / EDGE_STEPS)
    strictest = min(2e-9 / DELAY_STEPS, 4e-10 / EDGE_STEPS)
    window = edge_window(True, 1e-9, 0.5, 1e-7, strictest)
    assert coarse(nand, row, replace(window, step=strictest * 1.001), True)
    assert not coarse(nand, row, replace(window, step=strictest * 0.999), True)
    rising_bound = 7e-9 / DELAY_STEPS  # the rising outputs: 5 ns + 2 ns on both arcs
    assert coarse(nand, row, replace(window, step=rising_bound * 1.001), False)
    assert not coarse(nand, row, replace(window, step=rising_bound * 0.999), False)
    lone = lone_edge_window(nand, row, 1e-9, True, setup[1], EDGE_SETTLE_MULTIPLE)
    assert lone.step == round_significant(strictest / LONE_STEP_MARGIN, ROUND_FLOOR)
    assert not coarse(nand, row, lone, True)
    # it starts a hundredth of a ramp in, crosses its trigger half a ramp later (the thresholds are 50 %), and holds
    # the slowest arc's |delay| + transition (B: 50.4 ns) EDGE_SETTLE_MULTIPLE times after it, and no more
    # the lead-in rounded up to three significant digits (1e-11 is a hair above it in floating point: 1.01e-11)
    assert EDGE_LEAD_IN * 1e-9 <= lone.start <= 1.01 * EDGE_LEAD_IN * 1e-9
    assert lone.trigger == pytest.approx(lone.start + 0.5e-9, rel=1e-12, abs=0)
    assert EDGE_SETTLE_MULTIPLE * 5.04e-8 <= lone.settle <= 1.01 * EDGE_SETTLE_MULTIPLE * 5.04e-8
    assert lone.stop == pytest.approx(lone.trigger + lone.settle, rel=1e-6, abs=0)
    assert lone.settled(5e-8, 4e-10) and lone.settled(-1e-9, 1e-9)
    # over when delay (signed) + transition ends before the run stops, whichever of them is the larger
    assert lone.settled(lone.settle - 1e-9, 0.999e-9) and not lone.settled(lone.settle - 1e-9, 1.001e-9)
    assert lone.settled(0.999e-9, lone.settle - 1e-9) and not lone.settled(1.001e-9, lone.settle - 1e-9)
    assert lone.settled(-lone.settle, 1.999 * lone.settle) and not lone.settled(-lone.settle, 2.001 * lone.settle)
    # twice the multiple, twice the time after the trigger
    longer = lone_edge_window(nand, row, 1e-9, True, setup[1], 2 * EDGE_SETTLE_MULTIPLE)
    assert longer.settle == pytest.approx(2 * lone.settle, rel=2e-3, abs=0) and longer.step == lone.step and longer.trigger == lone.trigger
    point = edge_point(nand, CONDITIONS[0], 9, lone)
    # it must answer with the outputs' end voltages alone; the edge's measures come when its output is over
    assert point.measures == tuple(f"out_end_{s.label}" for s in nand)
    times = [0, point.params["t_edge1"], point.params["t_edge1"] + point.params["t_ramp1"], point.params["t_edge2"]]
    assert all(b > a for a, b in zip(times, times[1:])) and point.params["t_edge2"] > point.params["t_stop"]
    assert point.params["v_start"] == 0.0 and point.params[nand[0].load_param] == nand[0].loads[9 % len(nand[0].loads)]
    falling = edge_point(nand, CONDITIONS[0], 9, edge_window(False, 1e-9, 0.5, 1e-8, 1e-10))
    times = [0, falling.params["t_edge1"], falling.params["t_edge1"] + falling.params["t_ramp1"], falling.params["t_edge2"], falling.params["t_stop"]]
    assert all(b > a for a, b in zip(times, times[1:])) and falling.params["v_start"] == CONDITIONS[0].vdd
    assert falling.measures == point.measures
    # a run whose output was not over lacks that edge's measures, for any one of the arcs
    timed = {f"{m}_{s.label}": 1e-9 for s in nand for m in ("cell_fall", "fall_transition")}
    assert over_in(nand, timed, True) and not over_in(nand, timed, False)
    for name in timed:
        assert not over_in(nand, {k: v for k, v in timed.items() if k != name}, True)


def test_loads_between_the_lightest_and_heaviest_are_predicted_from_them_in_proportion_to_load(setup):
    specs = [s for s in setup[3] if s.cell == "sky130_fd_sc_hd__nand2_1"]
    loads = len(specs[0].loads)
    cold, hot = Condition(0.5, -40.0), Condition(1.8, 25.0)
    # every load of two input transitions at one (V, T); at the other, a row without its heaviest load
    entries = [TableEntry(cold, i * loads + j) for i in (0, 3) for j in range(loads)]
    entries += [TableEntry(hot, 2 * loads + j) for j in range(loads - 1)]
    anchors = anchor_entries(entries, loads)
    assert anchors == {**{j: (0, loads - 1) for j in range(1, loads - 1)}, **{loads + j: (loads, 2 * loads - 1) for j in range(1, loads - 1)}}
    # unequal values, the heavier load's larger for one arc and smaller for the other (either order interpolates)
    light = {f"{kind}_{s.label}": (1 + n) * 1e-10 * (1 + k) for n, s in enumerate(specs) for k, kind in enumerate(TABLE_KINDS)}
    heavy = {name: value * (5 if "_a" in name[-2:] else 0.2) for name, value in light.items()}
    for j in (1, loads - 2):
        row = predicted_row(specs, light, heavy, j)
        for spec in specs:
            share = (spec.loads[j] - spec.loads[0]) / (spec.loads[-1] - spec.loads[0])
            assert 0 < share < 1
            for kind in TABLE_KINDS:
                name = f"{kind}_{spec.label}"
                assert row[name] == pytest.approx(light[name] + share * (heavy[name] - light[name]), rel=1e-12, abs=0)
                assert min(light[name], heavy[name]) < row[name] < max(light[name], heavy[name])
    assert predicted_row(specs, light, heavy, 0) == pytest.approx(light, rel=1e-6, abs=0) and predicted_row(specs, light, heavy, loads - 1) == pytest.approx(heavy, rel=1e-6, abs=0)


def test_an_edge_is_run_alone_until_timed_at_its_step_and_settled_in_its_window(setup):
    spec = [s for s in setup[3] if s.cell == "sky130_fd_sc_hd__inv_1"][:1]
    row = {f"cell_fall_{spec[0].label}": 2e-10, f"fall_transition_{spec[0].label}": 1e-10}
    allowed = edge_step(2e-10, 1e-10)
    window = edge_window(True, 1e-10, 0.5, 1.2e-9, allowed * 0.999)  # settled: 0.3 ns within 1.2 ns after the trigger
    assert untimed(spec, row, None, True)  # predicted, never run, or its last run alone not over
    assert not untimed(spec, row, window, True)
    assert untimed(spec, row, replace(window, step=allowed * 1.001), True)  # too coarse
    assert untimed(spec, row, replace(window, stop=window.trigger + 0.299e-9), True)  # 0.3 ns after the trigger
    assert not untimed(spec, row, replace(window, stop=window.trigger + 0.301e-9), True)


def test_an_edge_never_over_in_its_runs_alone_is_an_error_naming_its_deck(setup):
    spec = [s for s in setup[3] if s.cell == "sky130_fd_sc_hd__inv_1"][0]
    row = {f"{kind}_{spec.label}": 1e-10 for kind in TABLE_KINDS}
    window = edge_window(True, 1e-10, 0.5, 1e-9, 1e-12)
    check_timed(spec, TableEntry(CONDITIONS[0], 3), {True: window, False: window}, row, "the deck")
    with pytest.raises(SimulationError, match=r"deck the deck: .* 0.4 V, -40.0 C, entry 3, fall: its output not past its last threshold"):
        check_timed(spec, TableEntry(CONDITIONS[0], 3), {True: None, False: window}, row, "the deck")


# Entries that miss FINE_STEP_MOVE, each with its row of GAPS.md: (arc, table, point, entry of ENTRIES).
FINE_STEP_MISSES = {("nand2_1_a", "cell_fall", Condition(0.4, -40.0), (None, 0)): gap("G36")}


@pytest.fixture(scope="module")
def fine_step_scores(setup) -> dict[tuple, float]:
    """Every table of inv_1 (whose fall had three time points at the old step) and of both arcs of nand2_1 at the
    fastest and slowest inputs trained at every supply, lightest and heaviest loads, at one point per region:
    measure_arcs against the same decks at a 40,000th of their window (benchmarks/deck_layout.py --reference runs
    every cell of the sample), as a fraction of each entry's allowance, keyed like FINE_STEP_MISSES."""
    kit, header, shipped, specs, settings, on_currents = setup
    specs = [s for s in specs if s.cell in CHECKED_CELLS]
    models = kit.models("tt")
    stretch = lambda c: slew_stretch(on_currents, shipped, c)  # noqa: E731
    measured = {(m.label, m.condition): m.tables for m in measure_arcs(models, header, specs, CONDITIONS, on_currents, stretch, settings, RunStats())}
    loads = len(specs[0].loads)
    slowest = max(k for k in range(len(specs[0].input_transitions)) if specs[0].trained_everywhere(k * loads))
    entries = [(slowest if i is None else i, j % loads) for i, j in ENTRIES]
    scores = {}
    for deck in arc_decks(specs):
        points = []
        for condition in CONDITIONS:
            windows = arc_windows(deck, condition, header, on_currents, stretch(condition))
            windows = [replace(w, step=round_significant(w.stop / REFERENCE_POINTS_PER_WINDOW, ROUND_FLOOR)) for w in windows]
            every = arc_points(deck, condition, windows)
            points += [every[i * loads + j] for i, j in entries]
        rows = run_points(settings, arc_circuit(models, header, deck), points, RunStats(), "fine-step reference")
        for n, row in enumerate(rows):
            condition, named, (i, j) = CONDITIONS[n // len(entries)], ENTRIES[n % len(entries)], entries[n % len(entries)]
            for spec in deck:
                for kind in TABLE_KINDS:
                    score = float(entry_score(measured[(spec.label, condition)][kind][i, j], row[f"{kind}_{spec.label}"]))
                    scores[spec.label, kind, condition, named] = score
    expected = len(specs) * len(CONDITIONS) * len(ENTRIES) * len(TABLE_KINDS)
    require(len(scores) == expected, f"{len(scores)} entries scored against the finer step, not {expected}")
    return scores


def test_written_entries_hold_against_a_ten_times_finer_step_in_every_region(fine_step_scores):
    """Every entry within FINE_STEP_MOVE of its allowance of the finer step, but those GAPS.md lists (next test)."""
    over = {key: score for key, score in fine_step_scores.items() if score > FINE_STEP_MOVE and key not in FINE_STEP_MISSES}
    assert over == {}
    assert all(np.isfinite(score) for score in fine_step_scores.values())


@pytest.mark.parametrize("key", [pytest.param(k, marks=row, id=f"{k[0]}_{k[1]}_{k[2].name}") for k, row in FINE_STEP_MISSES.items()])
def test_listed_entries_hold_against_a_ten_times_finer_step(fine_step_scores, key):
    assert fine_step_scores[key] <= FINE_STEP_MOVE
