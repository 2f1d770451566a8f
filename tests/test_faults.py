"""Planted faults, a fixed list run on every build, each caught by value: the Liberty-file mutations
(tests/liberty_faults.py) in the written file of the first unseen corner outside every left-out box, by the
independent bench on the arc or pin they hurt; and the mission faults, each a patch under tests/faults/ applied to a
copy of the package and refitted from the build's measurements (tests/fault_refit.py: no new runs), by the model
check (hilo_corner/verify/model_check.py) on the arc edge and region they hurt. Inside the fitted range a written
entry does not depend on the region forms, so the mission faults are judged on the model's own delay."""
from __future__ import annotations

import json
import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest
from fault_patches import (
    EVERY_FAULT, FAULTS, MISSION_FAULTS, FaultPatchError, package_copy, patched_copy,
)
from gaps import require
from liberty_faults import FAULT_ENTRIES, Fault, plant_faults
from model_points import MODEL_POINTS
from under_test import SAMPLE_PATH, inside_a_cut, outside_every_cut

from hilo_corner.sample import Condition
from hilo_corner.verify.compare import capacitance_errors, entry_errors
from hilo_corner.verify.model_check import GroupFigure, direct_delays, model_errors
from hilo_corner.verify.written import as_array, read_written

TESTS = Path(__file__).resolve().parent
FIRST_LINE = "# Deliberate test bug, never part of the product"


def workers() -> int:
    return len(os.sched_getaffinity(0))


def refit(build_dir: Path, package: Path, *what: str) -> None:
    """The build refitted by the package at `package` (first on the path), writing `what` (tests/fault_refit.py's
    arguments after the sample); a refit that fails, or that ran another package than the copy, cannot judge a fault
    (CannotJudge)."""
    env = {**os.environ, "PYTHONPATH": str(package)}
    done = subprocess.run([sys.executable, str(TESTS / "fault_refit.py"), str(build_dir), str(SAMPLE_PATH), *what],
                          capture_output=True, text=True, env=env)
    require(done.returncode == 0, f"the refit {' '.join(what)} with {package} failed: {done.stderr[-2000:]}")
    require(f"package {package / 'hilo_corner'}" in done.stdout, f"the refit ran another package: {done.stdout}")


def test_the_fault_corner_is_outside_every_cut(build):
    corner = outside_every_cut(build.sample)
    assert corner in build.sample.unseen
    assert not inside_a_cut(build.sample, corner)


def test_every_fault_patch_is_in_the_fixed_list_and_says_what_it_is():
    assert sorted(p.name for p in FAULTS.glob("*.patch")) == sorted(EVERY_FAULT)
    for name in EVERY_FAULT:
        header = (FAULTS / name).read_text().split("\n--- ")[0]
        assert header.startswith(FIRST_LINE) and "It breaks" in header, name


@pytest.mark.parametrize("name", sorted(EVERY_FAULT))
def test_every_fault_patch_applies_to_the_package_as_it_is(tmp_path, name):
    """Tied to no row: a fault that does not apply is not planted at all, and fails here by name (FaultPatchError)."""
    folder = patched_copy(FAULTS / name, tmp_path)
    assert (folder / "hilo_corner").is_dir()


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
    corner = outside_every_cut(build.sample)
    refit(build_dir, package_copy(tmp_path), "liberty", repr(corner.vdd), repr(corner.temperature), str(tmp_path / "right.lib"))
    ours, theirs = read_written(tmp_path / "right.lib"), read_written(build.merged_liberty(corner))
    assert sorted(ours.arcs) == sorted(theirs.arcs) and len(ours.arcs) == sum(len(c.arcs) for c in build.model.cells.values())
    for key, arc in ours.arcs.items():
        for kind, table in arc.tables.items():
            np.testing.assert_allclose(as_array(table), as_array(theirs.arcs[key].tables[kind]), rtol=1e-6, err_msg=f"{key} {kind}")


@pytest.fixture(scope="module")
def model_check(build):
    """The direct delays at the model-check points and the unfaulted model's errors there."""
    direct = direct_delays(build, MODEL_POINTS, workers())
    return direct, model_errors(build.model, direct)


def test_the_refit_of_an_unpatched_copy_gives_the_builds_own_delays(build, build_dir, model_check, tmp_path):
    direct, errors = model_check
    output = tmp_path / "delays.json"
    points = tmp_path / "points.json"
    points.write_text(json.dumps([[c.vdd, c.temperature] for c in MODEL_POINTS]))
    refit(build_dir, package_copy(tmp_path), "delays", str(points), str(output))
    refitted = {(Condition(v, t), label, kind): d for v, t, label, kind, d in json.loads(output.read_text())}
    assert len(refitted) == len(errors) == len(direct)
    assert all(refitted[e.prediction.corner, e.prediction.label, e.prediction.kind] == pytest.approx(e.prediction.delay, rel=1e-9, abs=0)
               for e in errors)


@pytest.mark.parametrize("name", sorted(MISSION_FAULTS))
def test_a_mission_fault_patch_is_caught_by_value_on_the_model_check(build, build_dir, model_check, tmp_path, name):
    """The patch applied to a copy and the build refitted by it: on the named arc edge and region, at the model-check
    points where its pulling device is in that region, the unfaulted model holds the model's bound and the faulted
    one misses it."""
    label, kind, where = MISSION_FAULTS[name]
    direct, errors = model_check
    ours = [e for e in errors if (e.prediction.label, e.prediction.kind, e.prediction.where) == (label, kind, where)]
    require(bool(ours), f"no model-check point puts {label} {kind} in {where}")
    points = tmp_path / "points.json"
    points.write_text(json.dumps([[e.prediction.corner.vdd, e.prediction.corner.temperature] for e in ours]))
    output = tmp_path / "delays.json"
    refit(build_dir, patched_copy(FAULTS / name, tmp_path), "delays", str(points), str(output))
    faulted = {(Condition(v, t), lab, k): d for v, t, lab, k, d in json.loads(output.read_text())}
    before = GroupFigure(label, kind, where, tuple(e.error for e in ours))
    after = GroupFigure(label, kind, where, tuple(abs(faulted[e.prediction.corner, label, kind] / e.direct - 1) for e in ours))
    print(f"{name}: {label} {kind} {where}: mean {before.mean:.3f}, worst {before.worst:.3f} before; mean {after.mean:.3g}, worst {after.worst:.3g} after")
    assert before.passes and not after.passes, (name, before, after)


def arc_scores(written, measured) -> dict[tuple[str, str], float]:
    """The worst error over allowance of each arc (cell, related pin) and each input pin (cell, pin); above 1 fails."""
    scores: dict[tuple[str, str], float] = {}
    for e in entry_errors(written, measured):
        scores[("arc", e.cell, e.related_pin)] = max(scores.get(("arc", e.cell, e.related_pin), 0.0), e.bound_ratio)
    for e in capacitance_errors(written, measured):
        scores[("pin", e.cell, e.pin)] = max(scores.get(("pin", e.cell, e.pin), 0.0), e.bound_ratio)
    return scores


def fault_verdict(fault: Fault, before: dict, after: dict) -> tuple[bool, list]:
    """Whether the fault is caught where it was planted and nowhere else: its arc or pin over its allowance with the
    fault and within it without, and every other arc and pin within its allowance with the fault. A library-wide
    fault (a unit) is caught on every arc instead. The second item lists what broke the verdict."""
    own = ("pin" if fault.on_pin else "arc", fault.cell, fault.pin)
    wrong = [] if after[own] > 1.0 >= before[own] else [(own, before[own], after[own])]
    if fault.library_wide:
        wrong += [(key, score) for key, score in after.items() if key[0] == "arc" and score <= 1.0]
    else:
        wrong += [(key, score) for key, score in after.items() if key != own and score > 1.0]
    return not wrong, wrong


def test_the_fault_verdict_fails_on_each_of_its_terms():
    """Planted scores: caught on its own arc and nowhere else passes; not caught, caught already without the fault,
    another arc or pin broken too, and a library-wide fault that leaves one arc within its allowance each fail."""
    own, other, pin = ("arc", "c", "A"), ("arc", "c", "B"), ("pin", "c", "A")
    local = Fault("swap", "c", "A", "")
    wide = Fault("unit", "c", "A", "", library_wide=True)
    before = {own: 0.5, other: 0.5, pin: 0.5}
    assert fault_verdict(local, before, {own: 3.0, other: 0.9, pin: 0.2})[0]
    assert not fault_verdict(local, before, {own: 1.0, other: 0.9, pin: 0.2})[0]
    assert not fault_verdict(local, {**before, own: 1.01}, {own: 3.0, other: 0.9, pin: 0.2})[0]
    assert not fault_verdict(local, before, {own: 3.0, other: 1.01, pin: 0.2})[0]
    assert not fault_verdict(local, before, {own: 3.0, other: 0.9, pin: 1.01})[0]
    assert fault_verdict(wide, before, {own: 3.0, other: 1.01, pin: 0.2})[0]
    assert not fault_verdict(wide, before, {own: 3.0, other: 1.0, pin: 0.2})[0]


def test_liberty_faults_are_caught_by_value(build, tmp_path):
    """Each mutation of the written file at the first unseen corner outside every left-out box, measured back by the
    bench (its stimulus follows the fault) and judged by the unseen-point value checks: over its allowance on the arc
    or pin it hurts, every other arc and pin within its own (a library-wide unit slip: over on every arc)."""
    path = build.merged_liberty(outside_every_cut(build.sample))
    written = read_written(path)
    before = arc_scores(written, build.bench(path, workers(), FAULT_ENTRIES))
    assert len(before) == len(written.arcs) + len(written.capacitance) and max(before.values()) <= 1.0, before
    faults = plant_faults(path.read_text(), written)
    assert [f.name.split()[0] for f in faults] == ["cell_rise", "capacitance", "timing_sense", "time_unit", "capacitive_load_unit"]
    for fault in faults:
        faulty = tmp_path / path.name
        faulty.write_text(fault.text)
        after = arc_scores(read_written(faulty), build.bench(faulty, workers(), FAULT_ENTRIES))
        caught, wrong = fault_verdict(fault, before, after)
        own = ("pin" if fault.on_pin else "arc", fault.cell, fault.pin)
        print(f"{fault.name} on {fault.cell} {fault.pin}: score {before[own]:.2f} before, {after[own]:.1f} after")
        assert caught, (fault.name, wrong)
