"""The printed temperature-inversion rows (`hilo-corner inversion --csv` on the build) held to the verification bench
(hilo_corner/verify/inversion_check.py), issue 58's case (shared/cases/c-inversion-edge) and its planted fault: each
row printed under the other edge's name. The command's confirming runs and the check's are the same bench points, so
after the command the check's runs come from the build's cache; the planted changes below run a few more."""
from __future__ import annotations

import os
import subprocess
import sys
from pathlib import Path

import pytest
from fault_patches import FAULTS, INVERSION_FAULT, patched_copy
from gaps import gap, require
from shared_cases import shared_case
from under_test import SAMPLE_PATH

from hilo_corner.charter import INVERSION_STEP, TEMPERATURE_RANGE, entry_allowance
from hilo_corner.sample import Condition
from hilo_corner.spice.runner import RunStats
from hilo_corner.verify.inversion import BenchPoint, bench_delays
from hilo_corner.verify.inversion_check import InversionCheck, InversionCheckError, check_printed, ratio_allowed, read_rows

CASE = shared_case("c-inversion-edge")
# the case's "none" rows were swept up to this supply, and its ratios are at it
CASE_HIGH_V = 1.95
CASE_RATIO_RELATIVE = 0.01  # the case's: a ratio at 1.95 V within 1 % of its own
FAULT_CELL = "sky130_fd_sc_hd__inv_1"


def workers() -> int:
    return min(2, len(os.sched_getaffinity(0)))


def inversion_csv(build_dir: Path, cell: str | None = None, package: Path | None = None, cwd: Path | None = None) -> str:
    """`hilo-corner inversion --csv` on the build, by the repository's package or, first on the path, `package`."""
    env = {**os.environ, **({"PYTHONPATH": str(package)} if package else {})}
    command = [sys.executable, "-m", "hilo_corner.cli", "--sample", str(SAMPLE_PATH.resolve()), "--build",
               str(build_dir.resolve()), "inversion", "--csv", "--jobs", str(workers()), *(["--cell", cell] if cell else [])]
    done = subprocess.run(command, capture_output=True, text=True, env=env, cwd=cwd)
    require(done.returncode == 0, f"{' '.join(command)} failed: {done.stderr[-3000:]}")
    return done.stdout


def check(build, text: str, cells: tuple[str, ...] | None = None) -> InversionCheck:
    result = check_printed(build.model, build.sample, text, build.settings(workers()), RunStats(), cells)
    print(result.text())
    return result


def failing(result: InversionCheck) -> set[str]:
    return {f.row.name for f in result.failing}


@pytest.fixture(scope="module")
def printed(build_dir) -> str:
    return inversion_csv(build_dir)


@pytest.fixture(scope="module")
def checked(build, printed) -> InversionCheck:
    return check(build, printed)


def test_every_printed_inversion_row_holds_against_the_bench(checked, build):
    """Every arc edge and entry of every characterised cell printed once; each crossing the model has stated as
    one and held by the bench one step below and above it, the hot delay the larger on the side the row says; each
    none held at both ends of the range."""
    assert checked.passes, checked.text()
    arcs = sum(len(c.arcs) for c in build.model.cells.values())
    assert len({f.row.key for f in checked.figures}) == arcs * 2 * 2
    assert sum(f.row.model_crossing is not None for f in checked.figures) >= 8  # nominal and slow input of several edges


# ---- planted changes of the printed rows: each must fail on the rows it changes alone ---------------------------

def _rows(text: str) -> list[dict[str, str]]:
    header, *lines = text.splitlines()
    return [dict(zip(header.split(","), line.split(","))) for line in lines]


def _changed(text: str, change) -> str:
    """The printed text with `change(fields)` applied to every row (a dict of column -> text, changed in place)."""
    header = text.splitlines()[0]
    rows = []
    for fields in _rows(text):
        change(fields)
        rows.append(",".join(fields.values()))
    return "\n".join([header, *rows]) + "\n"


def _fall_nominal(text: str) -> dict[str, str]:
    """inv_1's falling output at the nominal entry, a printed crossing."""
    [row] = [r for r in _rows(text) if (r["cell"], r["edge"], r["entry"]) == (FAULT_CELL, "fall", "nominal")]
    return row


def _name(fields: dict[str, str]) -> str:
    return f"{fields['cell']} {fields['related_pin']} {fields['edge']} {fields['entry']}"


# inv_1's falling output at the nominal entry, its crossing stated elsewhere: two confirming steps either way from where
# the command prints it (issue 58's), and a fifth of a step past and inside one step from the case's independent
# crossing (shared/cases/c-inversion-edge, 10 mV sweeps), either way.
MOVED_FROM_PRINTED = (2.0, -2.0)
MOVED_FROM_CASE = (1.2, -1.2, 0.8, -0.8)


def _moved(text: str, row: dict[str, str], supply: float) -> str:
    """The printed text with `row`'s crossing stated at `supply`."""
    def move(fields):
        if fields == row:
            fields.update(crossing_V=repr(supply), model_crossing_V=repr(supply))

    return _changed(text, move)


@pytest.fixture(scope="module")
def moved(build, printed) -> dict[tuple[str, float], InversionCheck]:
    """(from where, steps) -> the check of the printed rows with inv_1's fall nominal crossing moved so. The runs of
    every moved supply are made first, in one batch of the bench (the checks then read them from the cache)."""
    row = _fall_nominal(printed)
    [case] = [r for r in CASE["row"] if (r["cell"], r["edge"], r["entry"]) == (FAULT_CELL, "fall", "nominal")]
    supplies = {("printed", k): float(row["crossing_V"]) + k * INVERSION_STEP for k in MOVED_FROM_PRINTED}
    supplies.update({("case", k): case["crossing_v"] + k * INVERSION_STEP for k in MOVED_FROM_CASE})
    stimulus = (row["cell"], row["related_pin"], row["edge"], float(row["input_transition_s"]), float(row["load_F"]))
    bench_delays(build.model, build.sample, [BenchPoint(*stimulus, Condition(v, t)) for s in supplies.values()
                                             for v in (s - INVERSION_STEP, s + INVERSION_STEP) for t in TEMPERATURE_RANGE],
                 build.settings(workers()), RunStats())
    return {key: check(build, _moved(printed, row, supply)) for key, supply in supplies.items()}


@pytest.mark.parametrize("steps", MOVED_FROM_PRINTED)
def test_a_crossing_moved_by_two_steps_fails_on_that_row_alone(moved, printed, steps):
    """The runs put the hot delay on one side of the cold one at both supplies."""
    result = moved["printed", steps]
    assert failing(result) == {_name(_fall_nominal(printed))}
    assert not (result.missing or result.unknown or result.twice)


@pytest.mark.parametrize("steps, fails", [(1.2, True), (-1.2, True), (0.8, False), (-0.8, False)])
def test_a_crossing_just_past_one_step_of_the_cases_fails_and_just_inside_holds(moved, printed, steps, fails):
    """A fifth of a step past one step from the case's crossing, either way, fails; a fifth inside holds."""
    assert failing(moved["case", steps]) == ({_name(_fall_nominal(printed))} if fails else set())


def test_hot_and_cold_exchanged_fail_every_row(build, printed):
    """Each row as if delay(-40 C)/delay(125 C) were printed: the other side at every crossing and every end."""
    def exchange(fields):
        fields["hot_slower_above"] = {"yes": "no", "no": "yes", "": ""}[fields["hot_slower_above"]]
        for column in ("ratio_below", "ratio_above", "model_ratio_at_low_V", "model_ratio_at_high_V"):
            if fields[column] not in ("", "nan"):
                fields[column] = repr(1.0 / float(fields[column]))

    result = check(build, _changed(printed, exchange))
    assert failing(result) == {f.row.name for f in result.figures} and len(result.figures) == len(read_rows(printed))


def test_a_ratio_off_by_a_factor_of_2_fails_on_that_row_alone(build, printed):
    first = _fall_nominal(printed)

    def double(fields):
        if fields == first:
            fields["ratio_above"] = repr(2.0 * float(fields["ratio_above"]))

    assert failing(check(build, _changed(printed, double))) == {_name(first)}


@pytest.mark.parametrize("column", ["model_ratio_at_low_V", "model_ratio_at_high_V"])
def test_a_none_rows_end_ratio_halved_fails_on_that_row_alone(build, printed, column):
    """inv_1's rising output at the nominal entry (none, under 1 at both ends): its ratio at one end halved stays on
    the same side of 1 and fails by value alone."""
    [row] = [r for r in _rows(printed) if (r["cell"], r["edge"], r["entry"]) == (FAULT_CELL, "rise", "nominal")]
    assert row["model_crossing_V"] == "" and float(row[column]) < 1

    def halve(fields):
        if fields == row:
            fields[column] = repr(0.5 * float(fields[column]))

    assert failing(check(build, _changed(printed, halve))) == {_name(row)}


def test_rows_of_a_cell_not_asked_fail(build, printed):
    """Checked for inv_1 alone, the other cells' rows are printed where none was asked."""
    result = check(build, printed, (FAULT_CELL,))
    assert not result.passes and not result.failing and not result.missing
    assert {key[0] for key in result.unknown} == set(build.model.cells) - {FAULT_CELL}


# (cold, hot) delays whose allowances are their 5 % (above 40 ps): a ratio within them, and just past either end.
COLD, HOT = 1.0e-10, 1.1e-10


@pytest.mark.parametrize("ratio, allowed", [
    (1.1, True),
    ((HOT + entry_allowance(HOT)) / (COLD - entry_allowance(COLD)) * 0.999, True),
    ((HOT + entry_allowance(HOT)) / (COLD - entry_allowance(COLD)) * 1.001, False),
    ((HOT - entry_allowance(HOT)) / (COLD + entry_allowance(COLD)) * 1.001, True),
    ((HOT - entry_allowance(HOT)) / (COLD + entry_allowance(COLD)) * 0.999, False),
])
def test_a_stated_ratio_is_held_within_the_delays_allowances_on_each_side(ratio, allowed):
    assert ratio_allowed(ratio, COLD, HOT) is allowed


def test_an_unconfirmed_crossing_fails(build, printed):
    """A model crossing printed without its crossing_V (the command's runs did not confirm it) fails the check."""
    first = _fall_nominal(printed)

    def unconfirm(fields):
        if fields == first:
            fields.update(crossing_V="", confirmed="no")

    assert failing(check(build, _changed(printed, unconfirm))) == {_name(first)}


def test_a_removed_a_doubled_and_a_garbled_row_fail(build, printed):
    header, *lines = printed.splitlines()
    removed = check(build, "\n".join([header, *lines[1:]]) + "\n")
    assert not removed.passes and len(removed.missing) == 1 and not removed.failing
    doubled = check(build, "\n".join([header, *lines, lines[0]]) + "\n")
    assert not doubled.passes and len(doubled.twice) == 1
    with pytest.raises(InversionCheckError, match="line 2"):
        read_rows("\n".join([header, lines[0].replace(",fall,", ",falling,").replace(",rise,", ",rising,"), *lines[1:]]))
    with pytest.raises(InversionCheckError, match="no column crossing_V"):
        read_rows(printed.replace("crossing_V", "crossing", 1))
    assert not check(build, header + "\n").passes  # no rows judge nothing


# ---- issue 58's planted fault -------------------------------------------------------------------------------

def test_rows_printed_under_the_other_edges_name_fail_by_value(build, build_dir, printed, tmp_path):
    """tests/faults/ prints each inversion row under the other edge's name, values unchanged. Applied to a copy and run
    for inv_1 (its confirming runs from the cache), each of inv_1's rows is run as the edge it names and fails by
    value, with every row still printed once: the fall crossings stated on the rise rows, the rise rows' none on the
    fall rows."""
    swapped = inversion_csv(build_dir, FAULT_CELL, patched_copy(FAULTS / INVERSION_FAULT, tmp_path / "copy"), tmp_path)
    right = [r for r in read_rows(printed) if r.cell == FAULT_CELL]
    assert sorted((r.edge, r.entry, r.crossing) for r in read_rows(swapped)) == sorted(
        ({"rise": "fall", "fall": "rise"}[r.edge], r.entry, r.crossing) for r in right)
    result = check(build, swapped, (FAULT_CELL,))
    assert not (result.missing or result.unknown or result.twice)
    assert failing(result) == {r.name for r in right}
    assert not result.passes


# ---- issue 58's case --------------------------------------------------------------------------------------------

def _case_id(row: dict) -> str:
    return f"{row['cell'].split('__')[1]}-{row['related_pin']}-{row['edge']}-{row['entry'].replace(' ', '-')}"


# Case rows the build misses, each a listed miss tied to its GAPS.md row (none today).
CASE_MISSES: dict[str, str] = {}


def _case_params():
    return [pytest.param(row, id=_case_id(row), marks=[gap(CASE_MISSES[_case_id(row)])] if _case_id(row) in CASE_MISSES else [])
            for row in CASE["row"]]


@pytest.mark.parametrize("row", _case_params())
def test_the_printed_rows_meet_the_issues_independent_sweeps(printed, row):
    """shared/cases/c-inversion-edge: on the row of the case's edge and entry, the crossing within the case's tolerance
    of its own, or none stated where it found none; the model's ratio at 1.95 V within 1 % of its own where it gives
    one. A crossing_v that is a remark (not swept there) holds the ratio alone."""
    mine = [r for r in read_rows(printed) if (r.cell, r.related_pin, r.edge, r.entry) == (row["cell"], row["related_pin"], row["edge"], row["entry"])]
    require(bool(mine), f"no printed row for {_case_id(row)}")
    crossing = row["crossing_v"]
    if crossing == "none":
        assert [r.crossing for r in mine] == [None] * len(mine), [r.crossing for r in mine]
    elif not isinstance(crossing, str):
        stated = [r.crossing for r in mine if r.crossing is not None]
        assert any(abs(v - crossing) <= CASE["tolerance_v"] for v in stated), (stated, crossing)
    if "ratio_at_1v95" in row:
        require(all(r.high == CASE_HIGH_V for r in mine), f"the printed rows' ratio is at {[r.high for r in mine]} V, not the case's {CASE_HIGH_V}")
        assert all(abs(r.ratio_high / row["ratio_at_1v95"] - 1) <= CASE_RATIO_RELATIVE for r in mine), [r.ratio_high for r in mine]
