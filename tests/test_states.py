"""An arc of several sensitising states written at the slowest, entry by entry (measure/states.py, issue 18 item 2): the
pieces on made-up tables in both orders, the states each mission cell's arcs have, and the screening's promise on
a2111oi_1 against every state run in full at entries it does not screen, which the planted fault
tests/faults/slowest-state-taken-as-fastest.patch fails by value."""
from __future__ import annotations

import json
import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest
import states_join
from fault_patches import FAULTS, STATE_FAULT, package_copy, patched_copy
from gaps import require

from hilo_corner.charter import FINE_STEP_MOVE, entry_allowance, entry_score
from hilo_corner.grids import NOMINAL_ENTRY, read_shipped_corners, slew_stretch
from hilo_corner.kit import TABLE_KINDS, find_kit, read_liberty_header
from hilo_corner.measure.arcs import (
    ArcMeasurement, TableEntry, arc_circuit, arc_specs, in_states, measure_entries, screened_entries, slowest_of_states,
)
from hilo_corner.measure.states import (
    StateChoice, largest_capacitances, screening_entries, slowest_arcs, slowest_states, slowest_tables, state_label,
)
from hilo_corner.sample import Condition
from hilo_corner.spice.runner import CircuitRuns, RunStats

TESTS = Path(__file__).resolve().parent
A2111OI, O32AI, NAND4B = "sky130_fd_sc_hd__a2111oi_1", "sky130_fd_sc_hd__o32ai_2", "sky130_fd_sc_hd__nand4b_4"
SHAPE = (3, 4)  # made-up tables: 3 input transitions, 4 loads


def state_tables(values: dict[str, float], at: int, base: float = 1e-9) -> dict[str, np.ndarray]:
    """Every kind `base` at every entry but the flattened entry `at`, where each kind named in `values` is its value."""
    tables = {kind: np.full(SHAPE, base) for kind in TABLE_KINDS}
    for kind, value in values.items():
        tables[kind].flat[at] = value
    return tables


@pytest.mark.parametrize("order", ((0, 1, 2), (2, 1, 0)))
def test_the_states_slowest_in_some_kind_at_some_screened_entry_are_chosen_in_either_order(order):
    # state a: slowest in cell_rise at entry 0; state b: slowest in fall_transition at entry 5; state c: never
    made = {"a": state_tables({"cell_rise": 2e-9}, 0), "b": state_tables({"fall_transition": 3e-9}, 5), "c": state_tables({}, 0, 0.5e-9)}
    names = ["abc"[n] for n in order]
    chosen = slowest_states([made[n] for n in names], (0, 5, 11))
    assert sorted(names[n] for n in chosen) == ["a", "b"]
    # an entry not screened cannot choose: at entry 0 alone, a
    assert [names[n] for n in slowest_states([made[n] for n in names], (0,))] == ["a"]


@pytest.mark.parametrize("order", ((0, 1), (1, 0)))
def test_a_state_within_the_runs_step_tolerance_of_the_slowest_needs_no_table_of_its_own(order):
    close = 1e-9 * (1 + 0.9 * FINE_STEP_MOVE * 0.05)  # 0.9 of FINE_STEP_MOVE of the 5 % allowance above
    apart = 1e-9 * (1 + 1.1 * FINE_STEP_MOVE * 0.05)
    assert entry_score(1e-9, close) < FINE_STEP_MOVE < entry_score(1e-9, apart)
    for slower, expected in ((close, 1), (apart, 2)):
        # the slower state in cell_rise, the other in cell_fall by as much: one covers both when close enough
        pair = [state_tables({"cell_rise": slower}, 0), state_tables({"cell_fall": slower}, 0)]
        pair = [pair[n] for n in order]
        assert len(slowest_states(pair, (0,))) == expected


def test_a_screened_entry_some_state_lacks_is_an_error_naming_it():
    with pytest.raises(ValueError, match="screened entry 0: cell_rise not measured in state 1"):
        slowest_states([state_tables({}, 0), state_tables({"cell_rise": np.nan}, 0)], (0, 3))


@pytest.mark.parametrize("order", ((0, 1), (1, 0)))
def test_each_kind_and_entry_takes_the_largest_state_on_its_own(order):
    one = state_tables({"cell_rise": 5e-9, "fall_transition": -1e-9}, 2)
    two = state_tables({"cell_fall": 4e-9, "fall_transition": -2e-9}, 2)
    two["rise_transition"][:] = np.nan  # not run in this state: the other's values stand
    merged = slowest_tables([[one, two][n] for n in order])
    assert merged["cell_rise"].flat[2] == 5e-9 and merged["cell_fall"].flat[2] == 4e-9
    assert merged["fall_transition"].flat[2] == -1e-9  # the larger of two negative values
    assert merged["cell_rise"].flat[0] == 1e-9 and np.array_equal(merged["rise_transition"], one["rise_transition"])
    both_missing = slowest_tables([state_tables({"cell_rise": np.nan}, 1), state_tables({"cell_rise": np.nan}, 1)])
    assert np.isnan(both_missing["cell_rise"].flat[1]) and both_missing["cell_rise"].flat[0] == 1e-9


@pytest.mark.parametrize("order", ((0, 1, 2), (2, 1, 0)))
def test_the_largest_rise_and_fall_capacitance_may_come_from_different_states(order):
    made = [(2.0e-15, 1.0e-15), (1.0e-15, 3.0e-15), (1.5e-15, 1.5e-15)]
    rise, fall = largest_capacitances([made[n] for n in order])
    assert (order[rise], order[fall]) == (0, 1)


def test_screening_entries_are_the_first_and_last_trained_rows_at_both_load_ends_and_the_nominal_entry():
    loads = 8
    assert NOMINAL_ENTRY == (0, 3)
    assert screening_entries(list(range(18)), loads) == (0, 3, 7, 17 * 8, 17 * 8 + 7)
    assert screening_entries([0, 1, 2, 5], loads) == (0, 3, 7, 40, 47)


def test_the_nominal_spread_and_slowest_state_are_read_by_kind():
    choice = StateChoice(("A=1", "A=0"), (1,), {"cell_rise": (1e-9, 1.5e-9), "cell_fall": (-2e-9, 1e-9)}, (0, 1))
    assert choice.slowest_at_nominal("cell_rise") == 1 and choice.slowest_at_nominal("cell_fall") == 1
    assert choice.spread_at_nominal("cell_rise") == pytest.approx(0.5, rel=1e-12, abs=0)
    assert choice.spread_at_nominal("cell_fall") == pytest.approx(1.0, rel=1e-12, abs=0)


def test_the_fit_reads_an_arc_of_several_states_as_its_chosen_states_largest_and_no_state_alone():
    here = Condition(0.5, 25.0)
    choice = StateChoice(("A=1", "A=0", "B=1"), (0, 2), {k: (1.0, 1.0, 1.0) for k in TABLE_KINDS}, (1, 1))
    raw = [
        ArcMeasurement("cell_x", here, {}, 3e-15, 4e-15, choice),
        ArcMeasurement(state_label("cell_x", 0), here, state_tables({"cell_rise": 7e-9}, 1), 1e-15, 1e-15),
        ArcMeasurement(state_label("cell_x", 2), here, state_tables({"cell_fall": 6e-9}, 1), 1e-15, 1e-15),
        ArcMeasurement("inv_a", here, state_tables({}, 0), 1e-15, 1e-15),
    ]
    joined = {m.label: m for m in slowest_arcs(raw)}
    assert sorted(joined) == ["cell_x", "inv_a"]
    assert joined["cell_x"].tables["cell_rise"].flat[1] == 7e-9 and joined["cell_x"].tables["cell_fall"].flat[1] == 6e-9
    assert (joined["cell_x"].rise_capacitance, joined["cell_x"].fall_capacitance) == (3e-15, 4e-15)


@pytest.fixture(scope="module")
def mission_specs():
    kit = find_kit("sky130A")
    cells = (A2111OI, O32AI, NAND4B)
    header = read_liberty_header(kit.liberty(), cells)
    shipped = read_shipped_corners(kit, "sky130_fd_sc_hd", cells)
    vdd = (0.4, 0.45, 0.5, 0.6, 0.8, 1.1, 1.5, 1.8, 1.95)
    return kit, header, shipped, arc_specs(header, cells, {c.split("__")[1]: (kit.cell_netlist(), c) for c in cells}, shipped, vdd)


def test_every_sensitising_state_of_each_arc_is_carried(mission_specs):
    specs = mission_specs[3]
    assert {s.label: len(s.states) for s in specs} == {
        "a2111oi_1_a1": 1, "a2111oi_1_a2": 1, "a2111oi_1_b1": 3, "a2111oi_1_c1": 3, "a2111oi_1_d1": 3,
        "o32ai_2_a1": 3, "o32ai_2_a2": 3, "o32ai_2_a3": 3, "o32ai_2_b1": 7, "o32ai_2_b2": 7,
        "nand4b_4_a_n": 1, "nand4b_4_b": 1, "nand4b_4_c": 1, "nand4b_4_d": 1,
    }
    b1 = next(s for s in specs if s.label == "a2111oi_1_b1")
    # A1 and A2 not both high, C1 and D1 low: each state wired on the subckt's own ports
    assert [dict(s) for s in b1.states] == [{"A1": a1, "A2": a2, "C1": False, "D1": False} for a1, a2 in ((True, False), (False, True), (False, False))]
    ports = ("A1", "A2", "B1", "C1", "D1", "VGND", "VNB", "VPB", "VPWR", "Y")
    for n, state in enumerate(in_states(b1)):
        assert state.label == f"a2111oi_1_b1_s{n}" and state.states == (state.state,)
        wired = dict(zip(ports, state.nodes))
        assert wired["B1"] == f"in_{state.label}" and wired["Y"] == f"out_{state.label}"
        assert {p: wired[p] == "vpwr" for p in ("A1", "A2", "C1", "D1")} == dict(b1.states[n])
    single = next(s for s in specs if s.label == "nand4b_4_a_n")
    assert in_states(single) == [single]


def joined_by(package: Path, build_dir: Path, output: Path) -> dict:
    """tests/states_join.py run with the package at `package` first on the path; a run that fails, or that ran another
    package than the copy, cannot judge (CannotJudge)."""
    env = {**os.environ, "PYTHONPATH": str(package)}
    done = subprocess.run([sys.executable, str(TESTS / "states_join.py"), str(build_dir), str(output)], capture_output=True, text=True, env=env)
    require(done.returncode == 0, f"states_join.py with {package} failed: {done.stderr[-2000:]}")
    require(f"package {package / 'hilo_corner'}" in done.stdout, f"states_join.py ran another package: {done.stdout}")
    return json.loads(output.read_text())


@pytest.fixture(scope="module")
def every_state(build_dir) -> dict[str, list[dict[str, float]]]:
    """Each arc's slowest state at each of states_join.ENTRIES, kind by kind, from a deck of every state run in full."""
    kit, header, shipped, specs, settings, on_currents = states_join.setup(build_dir)
    loads = len(specs[0].loads)
    entries = [TableEntry(states_join.CONDITION, i * loads + j) for i, j in states_join.ENTRIES]
    screened = {e.index for e in screened_entries(specs[0], (states_join.CONDITION,))}
    require(not screened & {e.index for e in entries}, f"entries {states_join.ENTRIES} include a screened one")
    states = [state for spec in specs for state in in_states(spec)]
    with CircuitRuns(settings, arc_circuit(kit.models("tt"), header, states)) as runs:
        rows = measure_entries(runs, header, states, entries, on_currents, lambda c: slew_stretch(on_currents, shipped, c), RunStats(), "every state, in full")
    # the states differ by more than an allowance in cell_rise there: the slowest is a choice that shows
    for spec in specs:
        for row in rows:
            values = [row[f"cell_rise_{s.label}"] for s in in_states(spec)]
            require(max(values) - min(values) > entry_allowance(max(values)), f"{spec.label}: states within an allowance {values}")
    return {spec.label: [{kind: slowest_of_states(spec, row, kind) for kind in TABLE_KINDS} for row in rows] for spec in specs}


def promise_scores(joined: dict, every_state: dict) -> dict[tuple[str, str, int], float]:
    """Each joined entry's error against the slowest state's, over its allowance; an entry either side lacks cannot
    judge (CannotJudge)."""
    scores = {
        (label, kind, n): float(entry_score(joined[label][kind][n], slowest[kind]))
        for label, rows in every_state.items() for n, slowest in enumerate(rows) for kind in TABLE_KINDS
    }
    missing = sorted(key for key, score in scores.items() if not np.isfinite(score))
    require(not missing, f"entries not measured on both sides: {missing}")
    return scores


def test_the_written_arc_is_the_slowest_state_between_the_screened_entries(every_state, build_dir, tmp_path):
    """The screening's promise where it does not look: a2111oi_1 B1 and C1, joined from two chosen states each, at
    entries between the screened rows and loads, against every state run in full."""
    joined = joined_by(package_copy(tmp_path), build_dir, tmp_path / "joined.json")
    assert {label: len(chosen) for label, chosen in joined["chosen"].items()} == {label: 2 for label in states_join.ARCS}
    scores = promise_scores(joined, every_state)
    assert len(scores) == len(states_join.ARCS) * len(states_join.ENTRIES) * len(TABLE_KINDS)
    assert max(scores.values()) <= 1.0, max(scores.items(), key=lambda item: item[1])


def test_an_arc_written_at_its_fastest_chosen_state_fails_the_promise_by_value(every_state, build_dir, tmp_path):
    joined = joined_by(patched_copy(FAULTS / STATE_FAULT, tmp_path), build_dir, tmp_path / "joined.json")
    scores = promise_scores(joined, every_state)
    # the fault hurts each arc where its two chosen states part
    assert all(max(s for (label, _, _), s in scores.items() if label == arc) > 1.0 for arc in states_join.ARCS), scores
