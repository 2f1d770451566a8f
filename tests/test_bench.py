"""The independent verification bench: it agrees with a right file and catches planted faults by value.

The files checked are the committed samples (written by the tool) and faults planted in them; a few table
entries per file keep each bench to eight or so short runs.
"""
from __future__ import annotations

import math
import os
import re
from dataclasses import replace
from pathlib import Path

import numpy as np
import pytest
from liberty.parser import parse_liberty

from hilo_corner.charter import TWO_DECKS_SCORE, entry_passes, entry_score
from hilo_corner.grids import read_shipped_corners
from hilo_corner.kit import find_kit, read_liberty_header
from hilo_corner.measure.arcs import TABLE_KINDS, TableEntry, arc_circuit, arc_specs, measure_entries
from hilo_corner.measure.devices import measure_on_currents
from hilo_corner.sample import Condition, load_sample
from hilo_corner.spice.runner import CircuitRuns, RunSettings, RunStats
from hilo_corner.verify import bench as bench_module
from hilo_corner.verify import kit_netlist
from hilo_corner.verify.bench import (
    BenchError,
    STEPS_PER_TRANSITION,
    Run,
    Thresholds,
    bench_liberty,
    largest_capacitance,
    read_bench_library,
    run_params,
    slowest_per_group,
    slowest_tables,
)
from hilo_corner.verify.compare import capacitance_errors, entry_errors
from hilo_corner.verify.kit_netlist import bench_netlist
from liberty_faults import flip_timing_sense, set_capacitance_unit, set_time_unit, swap_rise_fall
from hilo_corner.logic import parse_function, sensitising_states, state_name
from hilo_corner.verify.written import read_written
from under_test import SAMPLE

SAMPLES = Path(__file__).resolve().parent.parent / "samples"
INV = SAMPLES / "tt_025C_1v80__sky130_fd_sc_hd__inv_1.lib"
NAND = SAMPLES / "tt_n30C_0v43__sky130_fd_sc_hd__nand2_1.lib"
INV_CELL = "sky130_fd_sc_hd__inv_1"
NAND_CELL = "sky130_fd_sc_hd__nand2_1"
A2111OI = ("sky130_fd_sc_hd__a2111oi_1", "!((A1&A2)|B1|C1|D1)", ("A1", "A2", "B1", "C1", "D1"))
NAND4B = ("sky130_fd_sc_hd__nand4b_4", "!(!A_N&B&C&D)", ("A_N", "B", "C", "D"))
# B1 of a2111oi_1 follows under C1 = D1 = 0 and A1, A2 not both high, all high first
B1_STATES = ("A1=1 A2=0 C1=0 D1=0", "A1=0 A2=1 C1=0 D1=0", "A1=0 A2=0 C1=0 D1=0")
LIBRARY = "sky130_fd_sc_hd"
# Fastest entry, fast input into the largest load, slow input into the smallest (its cell_fall is negative)
# and the middle of the table.
ENTRIES = [(0, 0), (0, 6), (-1, 0), (3, 3)]  # corners and middle; -1: the last row of a table of any size
WORKERS = min(2, len(os.sched_getaffinity(0)))


# ---- no simulation -----------------------------------------------------------------------------------------

@pytest.mark.parametrize(
    "function, values, expected",
    [
        ("(!A) | (!B)", {"A": True, "B": True}, False),
        ("A B", {"A": True, "B": False}, False),  # a space is an AND
        ("A'", {"A": True}, False),
        ("A ^ B & C", {"A": True, "B": False, "C": False}, False),  # XOR binds tighter than AND: (A^B)&C
        ("A | B ^ C", {"A": False, "B": True, "C": True}, False),  # and AND/XOR tighter than OR
        ("!(A + B) * C", {"A": False, "B": False, "C": True}, True),
    ],
)
def test_function_evaluator_follows_liberty_precedence(function, values, expected):
    assert parse_function(function).evaluate(values) is expected


def test_side_inputs_sensitise_the_arc_in_every_state():
    assert sensitising_states("(!A) | (!B)", ("A", "B"), "A") == [({"B": True}, "negative_unate")]
    assert sensitising_states("(A & B) | C", ("A", "B", "C"), "A") == [({"B": True, "C": False}, "positive_unate")]
    states = sensitising_states(A2111OI[1], A2111OI[2], "B1")
    assert [state_name(side) for side, _ in states] == list(B1_STATES)
    assert {sense for _, sense in states} == {"negative_unate"}
    assert sensitising_states("A | !A", ("A",), "A") == []


# ---- the slowest state: made-up tables, no simulation ------------------------------------------------------

def made_up_states(first: dict[str, list], second: dict[str, list]) -> dict[str, dict[str, np.ndarray]]:
    return {"A=1": {k: np.array(v, dtype=float) for k, v in first.items()},
            "A=0": {k: np.array(v, dtype=float) for k, v in second.items()}}


# Neither state is the slowest throughout: at the first entry FIRST is the slower in cell_rise and SECOND in cell_fall
# (negative there) and fall_transition, and each of those kinds turns at the second entry; rise_transition was not run
# there. Taking the smaller value, or either state's tables whole, fails in one order or the other.
FIRST = {"cell_rise": [[3.0, 1.0]], "cell_fall": [[-2.0, 5.0]], "rise_transition": [[4.0, np.nan]], "fall_transition": [[1.0, 7.0]]}
SECOND = {"cell_rise": [[2.0, 6.0]], "cell_fall": [[-1.0, 4.0]], "rise_transition": [[2.0, np.nan]], "fall_transition": [[3.0, 6.0]]}
SLOWEST = {"cell_rise": [[3.0, 6.0]], "cell_fall": [[-1.0, 5.0]], "rise_transition": [[4.0, np.nan]], "fall_transition": [[3.0, 7.0]]}


@pytest.mark.parametrize("order", ["first, second", "second, first"])
def test_each_kind_takes_its_own_slowest_state_entry_by_entry(order):
    states = made_up_states(FIRST, SECOND) if order == "first, second" else made_up_states(SECOND, FIRST)
    merged = slowest_tables(states)
    assert sorted(merged) == sorted(SLOWEST)
    for kind, expected in SLOWEST.items():
        np.testing.assert_array_equal(merged[kind], np.array(expected))  # NaN where no state ran


@pytest.mark.parametrize("order", ["first, second", "second, first"])
def test_rise_and_fall_capacitance_each_take_their_largest_state(order):
    states = {"A=1": (2e-15, 1e-15), "A=0": (1e-15, 3e-15)}
    if order == "second, first":
        states = dict(reversed(states.items()))
    assert largest_capacitance(states) == (2e-15, 3e-15)


@pytest.mark.parametrize("order", ["first, second", "second, first"])
def test_each_group_and_edge_takes_its_slowest_states_value(order):
    """What the model check and the limits check measure a group of several states by: its largest, negative values
    too (a delay of a slow input may be below zero), each key on its own."""
    values = [(("a", "rise"), -3e-12), (("a", "fall"), 5e-12), (("b", "rise"), 1e-12), (("a", "rise"), -1e-12),
              (("a", "fall"), 2e-12), (("b", "rise"), 4e-12)]
    if order == "second, first":
        values = values[::-1]
    assert slowest_per_group(values) == {("a", "rise"): -1e-12, ("a", "fall"): 5e-12, ("b", "rise"): 4e-12}


# ---- wiring every state, no simulation ---------------------------------------------------------------------

def _numbers(values) -> str:
    return ", ".join(f"{v:.7g}" for v in values)


def inv_tables(rows: list[int], columns: list[int]) -> str:
    """inv_1's written tables in the sample, cut to `rows` x `columns`: a hand-made file's tables, whose values only
    size the bench's windows and steps."""
    timing = parse_liberty(INV.read_text()).get_groups("cell")[0].get_groups("pin", "Y")[0].get_groups("timing")[0]
    groups = []
    for kind in TABLE_KINDS:
        table = timing.get_group(kind)
        index_1, index_2, values = table.get_array("index_1")[0], table.get_array("index_2")[0], table.get_array("values")
        rows_text = ", ".join(f'"{_numbers(values[i][j] for j in columns)}"' for i in rows)
        groups.append(f'{kind} ("scalar") {{ index_1 ("{_numbers(index_1[i] for i in rows)}"); '
                      f'index_2 ("{_numbers(index_2[j] for j in columns)}"); values ({rows_text}); }}')
    return "\n".join(groups)


def hand_made(tmp_path: Path, cell: tuple[str, str, tuple[str, ...]], senses: dict[str, str], rows=(2,), columns=(2,)) -> Path:
    """One cell at the inv_1 sample's corner (its library header and pg_pins): its inputs, output Y with the function,
    and a timing group for each pin of `senses` with that timing_sense and inv_1's tables."""
    name, function, inputs = cell
    text = INV.read_text()
    header = text[:text.index('    cell (')]
    pg_pins = text[text.index('        pg_pin ("VGND")'):text.index('        pin ("A")')]
    pins = "".join(f'pin ("{p}") {{ direction : "input"; }}\n' for p in inputs)
    tables = inv_tables(list(rows), list(columns))
    timings = "".join(f'timing () {{ related_pin : "{p}"; timing_sense : "{sense}"; timing_type : "combinational";\n{tables}\n}}\n'
                      for p, sense in senses.items())
    path = tmp_path / f"{name}.lib"
    path.write_text(f'{header}cell ("{name}") {{\n{pg_pins}{pins}pin ("Y") {{ direction : "output"; function : "{function}";\n'
                    f'{timings}}}\n}}\n}}\n')
    return path


def arcs_of(path: Path, related_pin: str):
    return [a for a in read_bench_library(path, find_kit("sky130A").cell_netlist()).arcs if a.related_pin == related_pin]


def test_a_timing_group_runs_at_every_state_of_its_sense(tmp_path):
    """a2111oi_1's B1 in its three states, each with its side inputs tied as named; A1's one state keeps the label a
    cell of one state per group has always had, so its decks do not change."""
    path = hand_made(tmp_path, A2111OI, {"A1": "negative_unate", "B1": "negative_unate"})
    b1 = arcs_of(path, "B1")
    assert [a.state for a in b1] == list(B1_STATES)
    assert len({a.label for a in b1}) == 3
    ports = ("A1", "A2", "B1", "C1", "D1", "VGND", "VNB", "VPB", "VPWR", "Y")  # the kit netlist's order
    for arc in b1:
        wired = dict(zip(ports, arc.nodes))
        held = dict(pin_value.split("=") for pin_value in arc.state.split())
        assert {pin: wired[pin] for pin in held} == {pin: "vpwr" if value == "1" else "0" for pin, value in held.items()}
        assert (wired["B1"], wired["Y"], arc.positive) == (f"in_{arc.label}", f"out_{arc.label}", False)
    [a1] = arcs_of(path, "A1")
    assert (a1.label, a1.state) == ("a2111oi_1_a1", "A2=1 B1=0 C1=0 D1=0")


def test_a_cell_of_one_state_per_group_is_wired_as_before(tmp_path):
    senses = {"A_N": "positive_unate", "B": "negative_unate", "C": "negative_unate", "D": "negative_unate"}
    path = hand_made(tmp_path, NAND4B, senses)
    arcs = read_bench_library(path, find_kit("sky130A").cell_netlist()).arcs
    assert [(a.related_pin, a.label) for a in arcs] == [(p, f"nand4b_4_{p.lower()}") for p in senses]
    assert [a.state for a in arcs] == ["B=1 C=1 D=1", "A_N=0 C=1 D=1", "A_N=0 B=1 D=1", "A_N=0 B=1 C=1"]


def test_a_sense_the_function_never_gives_runs_every_state_the_other_way(tmp_path):
    """positive_unate on B1: no state gives it, so the file's sense is wrong. Every state still runs, its input driven
    the way the file says, so the output moves against the file and the fault fails by value (as on inv_1 below)."""
    path = hand_made(tmp_path, A2111OI, {"B1": "positive_unate"})
    b1 = arcs_of(path, "B1")
    assert [a.state for a in b1] == list(B1_STATES) and all(a.positive for a in b1)


def test_a_group_whose_pin_the_function_never_follows_is_named(tmp_path):
    path = hand_made(tmp_path, (A2111OI[0], "!((A1&A2)|C1|D1)", A2111OI[2]), {"B1": "negative_unate"})
    with pytest.raises(BenchError, match=rf"{re.escape(str(path))}: cell {A2111OI[0]} pin Y timing related to B1: .*never follows B1"):
        read_bench_library(path, find_kit("sky130A").cell_netlist())


def test_input_ramp_follows_the_liberty_slew_derate():
    """30-70 % with a derate of 0.5: a 1 ns index_1 is a 0.5 ns trip-point time, a 1.25 ns full ramp."""
    edges = {"rise": 0.0, "fall": 0.0}
    th = Thresholds(edges, edges, {"rise": 0.3, "fall": 0.3}, {"rise": 0.7, "fall": 0.7}, 0.5)
    ramp = th.ramp(1e-9, "rise")
    assert ramp == pytest.approx(1.25e-9, rel=1e-6, abs=0)
    assert (0.7 - 0.3) * ramp == pytest.approx(0.5 * 1e-9, rel=1e-6, abs=0)


def test_window_comes_from_the_files_own_entry():
    kit = find_kit("sky130A")
    bench = read_bench_library(INV, kit.cell_netlist())
    arc = bench.arcs[0]
    delay, transition = arc.tables_for("rise")
    params, analysis = run_params(bench, [arc], Run("rise", (6, 0)))
    step, end = (float(word) for word in analysis.split()[1:])
    stop = params["t_stop"]
    ramp = delay.index_1[6] / 0.6  # the sample's 20-80 % thresholds, derate 1
    assert params[f"ramp_{arc.label}"] == pytest.approx(ramp, rel=1e-6, abs=0)
    assert stop >= params["t_edge"] + ramp + 5 * (abs(delay.values[6][0]) + transition.values[6][0])
    assert stop / step == pytest.approx(4000, rel=0.01, abs=0) and stop < end  # the charge is read inside the run
    assert params[f"vin0_{arc.label}"] == bench.vdd  # negative_unate: the output rises on a falling input
    longer, _ = run_params(bench, [arc], Run("rise", (6, 0), retry=2))
    assert longer["t_stop"] - longer["t_edge"] == pytest.approx(100 * (stop - params["t_edge"]), rel=0.01, abs=0)


def test_the_step_resolves_every_arc_of_a_run_whose_window_another_sizes():
    """A run holds every arc of the file: beside an arc as the file states it, one whose rise transition is a
    thousand times shorter sets the step to a STEPS_PER_TRANSITION-th of it, though the window stays the slower
    arc's; the slower arc alone keeps its 4000th of the window, and a transition of zero sets no step."""
    kit = find_kit("sky130A")
    bench = read_bench_library(INV, kit.cell_netlist())
    slow = bench.arcs[0]
    transition = slow.tables["rise_transition"]
    faster = replace(transition, values=tuple(tuple(v * 1e-3 for v in row) for row in transition.values))
    fast = replace(slow, label="fast", tables={**slow.tables, "rise_transition": faster})
    alone, analysis_alone = run_params(bench, [slow], Run("rise", (6, 0)))
    both, analysis_both = run_params(bench, [slow, fast], Run("rise", (6, 0)))
    assert both["t_stop"] == alone["t_stop"]  # the window is still the slower arc's
    step_alone, step_both = (float(a.split()[1]) for a in (analysis_alone, analysis_both))
    assert step_alone == pytest.approx(alone["t_stop"] / 4000, rel=0.01, abs=0)
    assert step_both <= faster.values[6][0] / STEPS_PER_TRANSITION < step_alone
    assert step_both == pytest.approx(faster.values[6][0] / STEPS_PER_TRANSITION, rel=0.01, abs=0)
    # a retry stretches the window and the edges' step alike: as many points a run
    retried, analysis_retried = run_params(bench, [slow, fast], Run("rise", (6, 0), retry=2))
    assert float(analysis_retried.split()[1]) == pytest.approx(100 * step_both, rel=0.01, abs=0)
    zero = replace(slow, label="zero", tables={**slow.tables, "rise_transition": replace(transition, values=tuple((0.0,) * len(r) for r in transition.values))})
    assert run_params(bench, [slow, zero], Run("rise", (6, 0)))[1] == analysis_alone


def test_an_unsupported_timing_type_is_named_with_file_and_cell(tmp_path):
    path = tmp_path / "enable.lib"
    path.write_text(INV.read_text().replace('timing_type : "combinational";', 'timing_type : "three_state_enable";'))
    with pytest.raises(BenchError, match=rf"{re.escape(str(path))}: cell {INV_CELL} .*timing_type three_state_enable is not supported"):
        read_bench_library(path, find_kit("sky130A").cell_netlist())


def test_a_file_whose_operating_conditions_contradict_it_is_refused(tmp_path):
    path = tmp_path / "contradicts.lib"
    path.write_text(INV.read_text().replace("nom_voltage : 1.8;", "nom_voltage : 1.6;"))
    with pytest.raises(BenchError, match="operating_conditions tt_025C_1v80 say 1.8 V"):
        read_bench_library(path, find_kit("sky130A").cell_netlist())


# ---- ngspice runs ------------------------------------------------------------------------------------------

@pytest.fixture(scope="module")
def run_bench(tmp_path_factory):
    """Bench a file in one build folder for the module (its cache shared), returning result and stats."""
    kit = find_kit("sky130A")
    settings = RunSettings(tmp_path_factory.mktemp("bench-build"), kit.spinit, WORKERS)

    def run(path: Path):
        stats = RunStats()
        return bench_liberty(path, kit, SAMPLE.process, settings, stats, ENTRIES), stats

    return run


def arc_scores(path: Path, measured) -> dict[str, float]:
    """Worst error over allowance per table kind on inv_1 A."""
    scores: dict[str, float] = {}
    for e in entry_errors(read_written(path), measured):
        scores[e.kind] = max(scores.get(e.kind, 0.0), e.bound_ratio)
    return scores


def test_bench_agrees_with_a_written_sample(run_bench):
    """inv_1 at the shipped typical corner, a training node of the model: the file is right there."""
    measured, stats = run_bench(INV)
    written = read_written(INV)
    errors = entry_errors(written, measured)
    assert len(errors) == len(written.arcs) * 4 * len(ENTRIES)
    assert [e for e in errors if not e.passes] == []
    caps = capacitance_errors(written, measured)
    assert len(caps) == 2 * len(written.capacitance) and all(e.passes for e in caps)
    assert stats.failed == 0
    # the file's own point, the one its name carries
    assert Condition(measured.vdd, measured.temperature).name == INV.name.split("__")[0]


def test_bench_agrees_with_the_characterisation_deck_on_a_two_input_cell(run_bench, build_dir):
    """nand2_1 at 0.43 V, -30 C, both arcs, the side input held by the bench, held to direct runs of the
    characterisation's own deck (decks/arc_transient.sp.j2, measure/arcs.py) at the file's own indices and operating
    point: at the corners and middle of each table, B's stopping a row short (its slowest row left out, GAPS.md G2)."""
    measured, stats = run_bench(NAND)
    assert stats.failed == 0
    assert Condition(measured.vdd, measured.temperature).name == NAND.name.split("__")[0]
    written = read_written(NAND)
    kit = find_kit("sky130A")
    models = kit.models(SAMPLE.process)
    header = read_liberty_header(kit.liberty(library=LIBRARY), (NAND_CELL,))
    netlist = kit.cell_netlist(LIBRARY)
    grid = written.arcs[(NAND_CELL, "A")].tables["cell_rise"]
    specs = [
        replace(spec, input_transitions=grid.index_1, loads=grid.index_2, trained_between=((0.0, math.inf),) * len(grid.index_1))
        for spec in arc_specs(header, (NAND_CELL,), {"nand2_1": (netlist, NAND_CELL)}, read_shipped_corners(kit, LIBRARY, (NAND_CELL,)), SAMPLE.training_vdd)
    ]
    assert [s.related_pin for s in specs] == ["A", "B"]
    settings = RunSettings(build_dir.resolve(), kit.spinit, WORKERS)
    on_currents = measure_on_currents(models, SAMPLE.device_temperatures, settings, RunStats())  # windows only
    condition = Condition(measured.vdd, measured.temperature)
    # the characterisation's own measurement (both edges, then each edge short of steps alone)
    rows = {pin: len(written.arcs[(NAND_CELL, pin)].tables["cell_rise"].values) for pin in ("A", "B")}
    assert rows == {"A": 7, "B": 6}
    # each arc's bench entries (ENTRIES, the last row its own), on A's grid, which B's shares but for its last row
    entries = sorted({(i % rows[pin], j) for pin in rows for i, j in ENTRIES})
    with CircuitRuns(settings, arc_circuit(models, header, specs)) as runs:
        direct = measure_entries(
            runs, header, specs, [TableEntry(condition, i * len(grid.index_2) + j) for i, j in entries], on_currents,
            lambda _: 1.0, RunStats(), "characterisation deck",
        )
    compared = 0
    for spec in specs:
        bench = measured.tables[(NAND_CELL, spec.related_pin)]
        for kind in TABLE_KINDS:
            for (i, j), row in zip(entries, direct):
                if (i, j) not in {(k % rows[spec.related_pin], m) for k, m in ENTRIES}:
                    continue
                # two decks of one circuit: far inside an entry's allowance (0.4 % apart at worst when written)
                score = entry_score(bench[kind][i, j], row[f"{kind}_{spec.label}"])
                assert score < TWO_DECKS_SCORE, (spec.related_pin, kind, (i, j), bench[kind][i, j], row[f"{kind}_{spec.label}"])
                compared += 1
    assert compared == 2 * 4 * len(ENTRIES)


def test_bench_times_every_state_and_keeps_the_slowest(tmp_path):
    """a2111oi_1 at 1.8 V, 25 C, one entry: B1's three states differ (one or two of A1, A2's parallel pull-ups on the
    rise), and each kind's merged value and each capacitance are the largest state's; A1's one state is its own."""
    cell = A2111OI[0]
    path = hand_made(tmp_path, A2111OI, {"A1": "negative_unate", "B1": "negative_unate"})
    kit = find_kit("sky130A")
    stats = RunStats()
    measured = bench_liberty(path, kit, SAMPLE.process, RunSettings(tmp_path / "build", kit.spinit, WORKERS), stats, [(0, 0)])
    assert stats.failed == 0 and stats.simulated == 2
    states = measured.state_tables[(cell, "B1")]
    assert list(states) == list(B1_STATES)
    for kind in TABLE_KINDS:
        values = [float(tables[kind][0, 0]) for tables in states.values()]
        assert measured.tables[(cell, "B1")][kind][0, 0] == max(values), kind
    for kind in ("cell_rise", "rise_transition"):  # the states differ beyond an entry's allowance
        values = [float(tables[kind][0, 0]) for tables in states.values()]
        assert not entry_passes(max(values), min(values)), (kind, values)
    capacitances = measured.state_capacitance[(cell, "B1")]
    assert list(capacitances) == list(B1_STATES)
    assert measured.capacitance[(cell, "B1")] == tuple(max(c) for c in zip(*capacitances.values()))
    [(a1_state, a1_tables)] = measured.state_tables[(cell, "A1")].items()
    assert a1_state == "A2=1 B1=0 C1=0 D1=0"
    for kind in TABLE_KINDS:
        np.testing.assert_array_equal(measured.tables[(cell, "A1")][kind], a1_tables[kind])


def plant(tmp_path: Path, text: str) -> Path:
    path = tmp_path / INV.name
    path.write_text(text)
    return path


def test_swapped_cell_rise_and_fall_are_caught_by_value(run_bench, tmp_path):
    path = plant(tmp_path, swap_rise_fall(INV.read_text(), INV_CELL, "A"))
    measured, stats = run_bench(path)
    scores = arc_scores(path, measured)
    assert scores["cell_rise"] > 1 and scores["cell_fall"] > 1
    assert scores["rise_transition"] <= 1 and scores["fall_transition"] <= 1  # the swap alone is flagged
    assert stats.failed == 0


def test_a_flipped_timing_sense_is_caught_by_value(run_bench, tmp_path):
    """positive_unate on an inverter: the bench drives the edge the file implies, the output moves the other
    way, and its delays and (negative) transitions are wrong by value."""
    text = INV.read_text()
    path = plant(tmp_path, flip_timing_sense(text, INV_CELL, "A"))
    assert 'timing_sense : "positive_unate"' in path.read_text()
    measured, stats = run_bench(path)
    assert min(arc_scores(path, measured).values()) > 1
    rise = measured.tables[(INV_CELL, "A")]["rise_transition"]
    assert np.all(rise[np.isfinite(rise)] < 0)
    assert stats.failed == 0


def test_a_time_unit_slip_is_caught_by_value_after_longer_windows(run_bench, tmp_path):
    """1ps for 1ns: every time a thousand times too small. The windows sized from the file miss the edges,
    so the runs are repeated with longer windows, and the values then fail by far."""
    path = plant(tmp_path, set_time_unit(INV.read_text(), "1ps"))
    measured, stats = run_bench(path)
    scores = arc_scores(path, measured)
    assert min(scores.values()) > 10
    assert stats.simulated > 2 * len(ENTRIES) and stats.failed == 0  # some runs were repeated


def test_a_capacitance_unit_slip_is_caught_by_value(run_bench, tmp_path):
    path = plant(tmp_path, set_capacitance_unit(INV.read_text(), "ff"))
    measured, stats = run_bench(path)
    assert max(arc_scores(path, measured).values()) > 1
    assert not any(e.passes for e in capacitance_errors(read_written(path), measured))
    assert stats.failed == 0


def test_a_run_still_short_after_its_retries_names_its_deck(run_bench, tmp_path, monkeypatch):
    monkeypatch.setattr(bench_module, "MAX_RETRIES", 0)
    path = plant(tmp_path, set_time_unit(INV.read_text(), "1ps"))
    with pytest.raises(BenchError, match=rf"{re.escape(str(path))}: deck (\S+\.sp) \(verify_arc.sp.j2, outputs \w+, entry") as caught:
        run_bench(path)
    deck = Path(str(caught.value).split("deck ")[1].split()[0])
    assert deck.is_file() and ".meas tran delay_inv_1_a" in deck.read_text()



# ---- the bench's own netlist reader ---------------------------------------------------------------------------

def _mission_and_sample_cells() -> tuple[str, ...]:
    import tomllib

    root = Path(__file__).resolve().parent.parent
    samples = [load_sample(p) for p in sorted((root / "config").glob("*.toml"))]
    mission = tomllib.loads((root / "tests" / "cases" / "mission.toml").read_text())["cells"]
    return tuple(dict.fromkeys([*(c for s in samples for c in s.cells), *mission]))


def test_the_bench_takes_nothing_of_the_characterisations_netlist_preparation():
    """The bench and its reader import neither spice/cells.py nor measure/arcs.py: a fault there cannot reach them."""
    import ast

    for module in (bench_module, kit_netlist):
        tree = ast.parse(Path(module.__file__).read_text())
        imported = {n.module for n in ast.walk(tree) if isinstance(n, ast.ImportFrom)} | {
            a.name for n in ast.walk(tree) if isinstance(n, ast.Import) for a in n.names}
        assert not imported & {"hilo_corner.spice.cells", "hilo_corner.measure.arcs"}, module.__name__


def test_the_benchs_netlist_is_the_kits_devices_with_parallel_ones_joined():
    """Every cell a sample or the mission names, as the bench writes it: each device line the kit's, the kit's devices
    each counted once through m, the ports the kit's; and the same joining spice/cells.py does, line by line."""
    from hilo_corner.spice.cells import joined_parallel
    from hilo_corner.spice.cells import subckt_lines as characterisation_lines

    netlist = find_kit("sky130A").cell_netlist()
    cells = _mission_and_sample_cells()
    written = bench_netlist(netlist, cells)
    text = netlist.read_text()
    for cell in cells:
        kit_lines = [line.strip() for line in kit_netlist.subckt_lines(netlist, cell)]
        ours = [line.strip() for line in kit_netlist.subckt_lines(written, cell)]
        assert kit_netlist.subckt_ports(written, cell) == kit_netlist.subckt_ports(netlist, cell) == tuple(kit_lines[0].split()[2:])
        counts = {}
        for line in ours[1:-1]:
            words = line.split()
            m = int(words[-1][2:]) if words[-1].startswith("m=") else 1
            counts[" ".join(words[:-1] if m > 1 else words)] = m
        assert all(device in kit_lines for device in counts), cell
        assert sum(counts.values()) == len(kit_lines) - 2, cell
        assert ours == [line.strip() for line in joined_parallel(characterisation_lines(text, cell))], cell


def test_the_benchs_reader_joins_parallel_devices_and_nothing_else(tmp_path):
    """A made-up cell: a device turned round joins, one of another width or with its own m does not, a subckt
    instance is left as it is, and a continued line is read whole."""
    netlist = tmp_path / "cells.spice"
    netlist.write_text("\n".join([
        ".subckt c A Y VGND", "+ VNB", "X1 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=1 l=0.15",
        "X2 VGND A Y VNB sky130_fd_pr__nfet_01v8 l=0.15 w=1", "X3 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=2 l=0.15",
        "X4 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=1 l=0.15 m=2", "X5 A Y VGND VNB d", "X6 Y A VGND VNB", "+ sky130_fd_pr__nfet_01v8 w=2 l=0.15", ".ends", ""]))
    assert kit_netlist.subckt_ports(netlist, "C") == ("A", "Y", "VGND", "VNB")
    assert kit_netlist.joined_subckt(kit_netlist.subckt_lines(netlist, "c")) == [
        ".subckt c A Y VGND VNB", "X1 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=1 l=0.15 m=2",
        "X3 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=2 l=0.15 m=2", "X4 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=1 l=0.15 m=2",
        "X5 A Y VGND VNB d", ".ends"]
    with pytest.raises(ValueError, match=r"cells.spice: no .subckt d"):
        kit_netlist.subckt_ports(netlist, "d")
