"""Issue 57: the accuracy gate's checked points reach every supply and every temperature interval of the training
grid, the first and last of each axis included, and a table written wrong in any one interval fails the gate by value
at a checked point there (the planted band fault, tests/faults/band-written-from-its-upper-end.patch, applied to a
copy of the package; the bench's runs of the unfaulted files are in the build's cache, the fault keeps every index
grid, so its files are judged against the same runs)."""
from __future__ import annotations

import dataclasses
import json
import os
import subprocess
import sys
from pathlib import Path

import pytest

from fault_patches import BAND_FAULT, FAULTS, patched_copy
from gaps import gap
from shared_cases import shared_case
from under_test import SAMPLE, SAMPLE_PATH

from hilo_corner.charter import entry_score
from hilo_corner.sample import DEFAULT_SAMPLE, Condition, Sample
from hilo_corner.verify.compare import entry_errors
from hilo_corner.verify.written import read_written

TESTS = Path(__file__).resolve().parent
# the default sample's checked points do not reach every interval yet (GAPS.md G63); the CI sample's do
COVERAGE_MARKS = [gap("G63")] if SAMPLE_PATH.resolve() == DEFAULT_SAMPLE.resolve() else []


def intervals(sample: Sample) -> list[tuple[str, float, float]]:
    """Every interval of each axis of the training grid: (axis, low end, high end)."""
    return [
        (axis, low, high)
        for axis, nodes in (("vdd", sample.training_vdd), ("temperature", sample.training_temperature))
        for low, high in zip(nodes, nodes[1:])
    ]


def inside(point: Condition, axis: str, low: float, high: float) -> bool:
    return low < getattr(point, axis) < high


def checked_inside(sample: Sample, axis: str, low: float, high: float) -> list[Condition]:
    return [p for p in sample.checked_points if inside(p, axis, low, high)]


def uncovered(sample: Sample) -> list[tuple[str, float, float]]:
    return [interval for interval in intervals(sample) if not checked_inside(sample, *interval)]


@pytest.mark.parametrize("checked", [pytest.param(SAMPLE, marks=COVERAGE_MARKS, id=SAMPLE_PATH.stem)])
def test_every_interval_of_each_axis_holds_a_checked_point(checked):
    assert uncovered(checked) == []


def test_an_interval_without_a_checked_point_is_found(sample):
    """The coverage rule on a planted sample: the points inside one interval removed, that interval (and only the
    intervals they alone covered) reported."""
    axis, low, high = intervals(sample)[len(sample.training_vdd) // 2]
    keep = lambda points: tuple(p for p in points if not inside(p, axis, low, high))  # noqa: E731
    planted = dataclasses.replace(sample, unseen=keep(sample.unseen), checked_between=keep(sample.checked_between))
    assert (axis, low, high) in uncovered(planted)


def faulty_files(build_dir: Path, bands: list[tuple[Condition, str]], folder: Path) -> list[Path]:
    """Each point written by a copy of the package with the band fault, its band the one given."""
    package = patched_copy(FAULTS / BAND_FAULT, folder / "package")
    points = folder / "points.json"
    points.write_text(json.dumps([[p.vdd, p.temperature, band] for p, band in bands]))
    env = {**os.environ, "PYTHONPATH": str(package)}
    done = subprocess.run([sys.executable, str(TESTS / "fault_refit.py"), str(build_dir), str(SAMPLE_PATH), "bands", str(points), str(folder)],
                          capture_output=True, text=True, env=env)
    assert done.returncode == 0 and f"package {package / 'hilo_corner'}" in done.stdout, done.stderr[-2000:]
    return [folder / f"{k}.lib" for k in range(len(bands))]


def failing_at(build, path: Path, entries: list[tuple[int, int]] | None = None) -> list:
    """The gate's verdict on one written file: every entry past its allowance against the bench (every entry, or
    `entries` of each table: a subset's failure is the whole gate's)."""
    return [e for e in entry_errors(read_written(path), build.bench(path, len(os.sched_getaffinity(0)), entries)) if not e.passes]


def moved_most(good: Path, faulty: Path) -> tuple[int, int]:
    """The table position where the fault moved a written entry furthest against that entry's allowance: where the
    gate is tried on the faulty file (the bench sizes each run from the file's own values, so a file written wrong
    is run afresh; one entry that fails is the gate's failure)."""
    right, wrong = read_written(good), read_written(faulty)
    # a position every table of the file has (the bench runs it for every arc; a cut group has fewer rows)
    rows = min(len(table.values) for arc in right.arcs.values() for table in arc.tables.values())
    moves = [
        (entry_score(float(wrong.arcs[key].tables[kind].values[i][j]), float(table.values[i][j])), (i, j))
        for key, arc in right.arcs.items() for kind, table in arc.tables.items()
        for i in range(rows) for j in range(len(table.values[i]))
    ]
    return max(moves)[1]


def test_the_cases_band_fault_fails_the_gate_by_value_inside_the_band(build, build_dir, tmp_path):
    """Issue 57's break: every table of a corner with 1.28 <= V < 1.5 written from the model at 1.5 V. At each checked
    point inside the band the gate fails by value; the same points written by the package as it is hold (the gate's
    own runs, every entry)."""
    case = shared_case("c-gate-coverage")
    low, high = case["supply_band"]
    points = [p for p in build.sample.checked_points if low <= p.vdd < high]
    assert points, f"no checked point inside {low}..{high} V"
    for point, path in zip(points, faulty_files(build_dir, [(p, f"vdd,{low},{high}") for p in points], tmp_path)):
        good = build.checked_liberty(point)
        assert failing_at(build, path, [moved_most(good, path)]), f"the band fault passed the gate at {point.name}"
        assert failing_at(build, good) == [], point.name


@pytest.mark.parametrize("checked", [pytest.param(SAMPLE, marks=COVERAGE_MARKS, id=SAMPLE_PATH.stem)])
def test_a_table_written_wrong_in_any_interval_fails_the_gate_there(build, build_dir, tmp_path, checked):
    """The band fault moved to each interval of each axis in turn (written from the interval's upper node): the gate
    fails by value at a checked point inside it, for every interval."""
    bands = [(p, f"{axis},{low},{high}") for axis, low, high in intervals(checked) for p in checked_inside(checked, axis, low, high)]
    caught = {}
    for (point, band), path in zip(bands, faulty_files(build_dir, bands, tmp_path)):
        if not caught.get(band):
            caught[band] = bool(failing_at(build, path, [moved_most(build.checked_liberty(point), path)]))
    assert [band for band, hit in caught.items() if not hit] == []
    assert len(caught) == len(intervals(checked))
