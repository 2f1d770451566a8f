"""Planted faults, a fixed list run on every build, each caught by value by the independent bench on the arc or pin
it hurts: the Liberty-file mutations (tests/liberty_faults.py) in the first unseen corner's written file, and the
mission faults, each a patch under tests/faults/ applied to a copy of the package, refitted from the build's
measurements (tests/fault_refit.py: no new runs) and written at the corner where it matters."""
from __future__ import annotations

import os
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest
from gaps import gap
from liberty_faults import FAULT_ENTRIES, Fault, plant_faults
from under_test import SAMPLE_PATH

from hilo_corner.sample import Condition
from hilo_corner.verify.compare import capacitance_errors, entry_errors
from hilo_corner.verify.written import as_array, read_written

TESTS = Path(__file__).resolve().parent
PACKAGE = TESTS.parent / "hilo_corner"
FAULTS = TESTS / "faults"
FIRST_LINE = "# Deliberate test bug, never part of the product"


class FaultPatchError(RuntimeError):
    """A fault patch that does not apply to the package as it is; the message names the patch."""


def workers() -> int:
    return len(os.sched_getaffinity(0))


def hottest_strong(build) -> Condition:
    """The flipped VT slope: at the unseen point in strong inversion for every device farthest from 0 C (the error
    grows with |T|)."""
    model = build.model
    strong = [c for c in build.sample.unseen if all(model.boundaries.region(d, c.vdd, c.temperature) == "strong" for d in model.thresholds)]
    return max(strong, key=lambda c: abs(c.temperature))


def lowest_moderate(build) -> Condition:
    """The strong form below its boundary: at the lowest unseen point above every device's weak/moderate boundary,
    where the strong form still gives a positive delay but not the moderate one."""
    model = build.model
    moderate = [c for c in build.sample.unseen if all(model.boundaries.region(d, c.vdd, c.temperature) != "weak" for d in model.thresholds)]
    return min(moderate, key=lambda c: c.vdd)


# The fixed list: every patch under tests/faults/ and the corner it is judged at.
MISSION_FAULTS = {
    "vt-slope-sign-flipped.patch": hottest_strong,
    "strong-form-below-its-boundary.patch": lowest_moderate,
}


def package_copy(folder: Path) -> Path:
    """A copy of the package in `folder`, the folder to put first on PYTHONPATH."""
    shutil.copytree(PACKAGE, folder / "hilo_corner", ignore=shutil.ignore_patterns("__pycache__"))
    return folder


def patched_copy(patch: Path, folder: Path) -> Path:
    """A copy of the package with `patch` applied; the folder to put first on PYTHONPATH."""
    package_copy(folder)
    done = subprocess.run(["patch", "-p1", "--batch", "--forward", "--fuzz=0", "-d", str(folder), "-i", str(patch)], capture_output=True, text=True)
    if done.returncode != 0:
        raise FaultPatchError(f"{patch} does not apply to {PACKAGE}: {done.stdout.strip()} {done.stderr.strip()}")
    return folder


def refit(build_dir: Path, corner: Condition, output: Path, package: Path) -> None:
    """The build refitted by the package at `package` (first on the path), its Liberty at `corner` in `output`."""
    env = {**os.environ, "PYTHONPATH": str(package)}
    done = subprocess.run(
        [sys.executable, str(TESTS / "fault_refit.py"), str(build_dir), str(SAMPLE_PATH), repr(corner.vdd), repr(corner.temperature), str(output)],
        capture_output=True, text=True, env=env,
    )
    assert done.returncode == 0, done.stderr[-2000:]
    assert f"package {package / 'hilo_corner'}" in done.stdout, done.stdout  # the copy, not the installed package


def test_every_fault_patch_is_in_the_fixed_list_and_says_what_it_is():
    assert sorted(p.name for p in FAULTS.glob("*.patch")) == sorted(MISSION_FAULTS)
    for name in MISSION_FAULTS:
        header = (FAULTS / name).read_text().split("\n--- ")[0]
        assert header.startswith(FIRST_LINE) and "It breaks" in header, name


def test_a_garbled_or_missing_patch_is_an_error_naming_it(tmp_path):
    garbled = tmp_path / "garbled.patch"
    text = (FAULTS / "vt-slope-sign-flipped.patch").read_text()
    garbled.write_text(text.replace("slope, intercept = np.polyfit", "slope, intercept = np.lstsq"))
    with pytest.raises(FaultPatchError, match="garbled.patch does not apply"):
        patched_copy(garbled, tmp_path / "a")
    with pytest.raises(FaultPatchError, match="missing.patch does not apply"):
        patched_copy(tmp_path / "missing.patch", tmp_path / "b")


def test_the_refit_of_an_unpatched_copy_writes_what_the_build_wrote(build, build_dir, tmp_path):
    """The refit path itself: with no fault, the copy refits the same model and writes the build's own tables."""
    corner = build.sample.unseen[0]
    refit(build_dir, corner, tmp_path / "right.lib", package_copy(tmp_path))
    ours, theirs = read_written(tmp_path / "right.lib"), read_written(build.merged_liberty(corner))
    assert sorted(ours.arcs) == sorted(theirs.arcs)
    for key, arc in ours.arcs.items():
        for kind, table in arc.tables.items():
            np.testing.assert_allclose(as_array(table), as_array(theirs.arcs[key].tables[kind]), rtol=1e-6, err_msg=f"{key} {kind}")


@pytest.mark.parametrize("name", [pytest.param(name, marks=gap("G30")) for name in sorted(MISSION_FAULTS)])
def test_a_mission_fault_patch_is_caught_by_value_on_the_arc_it_hurts(build, build_dir, tmp_path, name):
    corner = MISSION_FAULTS[name](build)
    package = patched_copy(FAULTS / name, tmp_path)
    faulty = tmp_path / f"{corner.name}.lib"
    refit(build_dir, corner, faulty, package)
    right = build.merged_liberty(corner)
    before = entry_errors(read_written(right), build.bench(right, workers(), FAULT_ENTRIES))
    after = entry_errors(read_written(faulty), build.bench(faulty, workers(), FAULT_ENTRIES))
    worst = max(after, key=lambda e: e.bound_ratio)
    baseline = max(e.bound_ratio for e in before if (e.cell, e.related_pin) == (worst.cell, worst.related_pin))
    print(f"{name} at {corner.name}: {worst.cell} {worst.related_pin} {worst.kind}, score {baseline:.2f} before, {worst.bound_ratio:.1f} after")
    assert worst.bound_ratio > 1.0 >= baseline, (name, corner.name, worst.cell, worst.related_pin, baseline, worst.bound_ratio)


def fault_score(fault: Fault, written, measured) -> float:
    """The worst error over allowance on the fault's pin or arc; above 1 is caught."""
    if fault.on_pin:
        errors = [e for e in capacitance_errors(written, measured) if (e.cell, e.pin) == (fault.cell, fault.pin)]
    else:
        errors = [e for e in entry_errors(written, measured) if (e.cell, e.related_pin) == (fault.cell, fault.pin)]
    return max(e.bound_ratio for e in errors)


def test_liberty_faults_are_caught_by_value(build, tmp_path):
    """Each mutation of the first unseen corner's written file, measured back by the bench (its stimulus follows the
    fault) and judged by the unseen-point value checks on that arc or pin."""
    path = build.merged_liberty(build.sample.unseen[0])
    written = read_written(path)
    baseline = build.bench(path, workers(), FAULT_ENTRIES)
    faults = plant_faults(path.read_text(), written)
    assert [f.name.split()[0] for f in faults] == ["cell_rise", "capacitance", "timing_sense", "time_unit", "capacitive_load_unit"]
    for fault in faults:
        faulty = tmp_path / path.name
        faulty.write_text(fault.text)
        planted = fault_score(fault, read_written(faulty), build.bench(faulty, workers(), FAULT_ENTRIES))
        before = fault_score(fault, written, baseline)
        print(f"{fault.name} on {fault.cell} {fault.pin}: score {before:.2f} before, {planted:.1f} after")
        assert planted > 1.0 >= before, (fault.name, before, planted)
