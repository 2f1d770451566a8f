"""Planted faults, a fixed list run on every build, each caught by value: the Liberty-file mutations
(tests/liberty_faults.py) in the written file of the first unseen corner outside every left-out box, by the
independent bench on the arc or pin they hurt; the mission faults, each a patch under tests/faults/ applied to a
copy of the package and refitted from the build's measurements (tests/fault_refit.py: no new runs), by the model
check (hilo_corner/verify/model_check.py) on the arc edge and region they hurt (inside the fitted range a written
entry does not depend on the region forms, so the mission faults are judged on the model's own delay); and the
netlist faults, each a patch that makes the characterisation run one device of one cell other than the kit has it,
applied to a copy that characterises tests/cases/length-fault.toml and writes its checked node (tests/length_fault.py),
by the independent bench, which reads the kit's netlist on its own, on that cell's arcs."""
from __future__ import annotations

import json
import os
import subprocess
import sys
from dataclasses import replace
from pathlib import Path

import numpy as np
import pytest
from fault_patches import EVERY_FAULT, FAULTS, MISSION_FAULTS, NETLIST_FAULTS, FaultPatchError, package_copy, patched_copy
from gaps import require
from length_fault import LENGTH_SAMPLE, arc_netlist_lines, characterise, control_build, fault_corner, length_sample, linked_copy, write_corner
from liberty_faults import FAULT_ENTRIES, Fault, plant_faults
from model_points import MODEL_POINTS
from shared_cases import shared_case
from tiny import tiny_sample
from under_test import SAMPLE_PATH, inside_a_cut, outside_every_cut

from hilo_corner.kit import STANDARD_CELL_LIBRARY, Kit, find_kit
from hilo_corner.sample import Condition, load_sample
from hilo_corner.spice.runner import RunSettings, RunStats
from hilo_corner.verify.bench import at_one_entry, bench_circuit, bench_liberty, read_bench_library, run_bench
from hilo_corner.verify.kit_netlist import subckt_lines
from hilo_corner.verify.compare import capacitance_errors, entry_errors
from hilo_corner.verify.model_check import GroupFigure, model_errors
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


@pytest.fixture(scope="module")
def unpatched_refit(build, build_dir, tmp_path_factory) -> tuple[Path, Path]:
    """The build refitted once by an unpatched copy of the package, writing (the Liberty of the first unseen corner
    outside every cut, the model's delays at the model-check points)."""
    folder = tmp_path_factory.mktemp("unpatched-refit")
    corner = outside_every_cut(build.sample)
    points = folder / "points.json"
    points.write_text(json.dumps([[c.vdd, c.temperature] for c in MODEL_POINTS]))
    liberty, delays = folder / "right.lib", folder / "delays.json"
    refit(build_dir, package_copy(folder / "package"), "liberty", repr(corner.vdd), repr(corner.temperature), str(liberty),
          "delays", str(points), str(delays))
    return liberty, delays


def test_the_refit_of_an_unpatched_copy_writes_what_the_build_wrote(build, unpatched_refit):
    """The refit path itself: with no fault, the copy refits the same model and writes the build's own tables."""
    corner = outside_every_cut(build.sample)
    ours, theirs = read_written(unpatched_refit[0]), read_written(build.merged_liberty(corner))
    assert sorted(ours.arcs) == sorted(theirs.arcs) and len(ours.arcs) == sum(len(c.arcs) for c in build.model.cells.values())
    for key, arc in ours.arcs.items():
        for kind, table in arc.tables.items():
            np.testing.assert_allclose(as_array(table), as_array(theirs.arcs[key].tables[kind]), rtol=1e-6, err_msg=f"{key} {kind}")


@pytest.fixture(scope="module")
def model_check(build, model_check_delays):
    """The direct delays at the model-check points and the unfaulted model's errors there."""
    return model_check_delays, model_errors(build.model, model_check_delays)


def test_the_refit_of_an_unpatched_copy_gives_the_builds_own_delays(model_check, unpatched_refit):
    direct, errors = model_check
    refitted = {(Condition(v, t), label, kind): d for v, t, label, kind, d in json.loads(unpatched_refit[1].read_text())}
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


# ---- the netlist faults ----------------------------------------------------------------------------------------

def kind_scores(written, measured) -> dict[tuple[str, str, str], float]:
    """The worst error over allowance of each arc's table kind (cell, related pin, kind): what names a catch."""
    scores: dict[tuple[str, str, str], float] = {}
    for e in entry_errors(written, measured):
        scores[e.cell, e.related_pin, e.kind] = max(scores.get((e.cell, e.related_pin, e.kind), 0.0), e.bound_ratio)
    return scores


def cell_fault_verdict(cell: str, before: dict, after: dict) -> tuple[bool, list]:
    """Whether a fault in one cell's circuit is caught on that cell and nowhere else: without it every arc and pin of
    every cell within its allowance; with it every arc of the cell over its allowance (its pins may move too, their
    gates being its devices) and every arc and pin of every other cell within its own. The second item lists what
    broke the verdict."""
    wrong = [("without the fault", key, score) for key, score in before.items() if score > 1.0]
    own = [key for key in after if key[0] == "arc" and key[1] == cell]
    wrong += [] if own else [("no arc of", cell)]
    wrong += [("not caught", key, after[key]) for key in own if after[key] <= 1.0]
    wrong += [("another cell", key, score) for key, score in after.items() if key[1] != cell and score > 1.0]
    return not wrong, wrong


def test_the_cell_fault_verdict_fails_on_each_of_its_terms():
    """Planted scores: every arc of the cell over and the rest within passes; an arc of the cell within, the control
    over anywhere, another cell's arc or pin over, and no arc of the cell each fail; the cell's own pin may move."""
    a, b, pin, other, other_pin = ("arc", "c", "A"), ("arc", "c", "B"), ("pin", "c", "A"), ("arc", "d", "A"), ("pin", "d", "A")
    before = {a: 0.5, b: 0.5, pin: 0.5, other: 0.5, other_pin: 0.5}
    caught = {a: 3.0, b: 1.5, pin: 4.0, other: 0.9, other_pin: 0.2}
    assert cell_fault_verdict("c", before, caught)[0]
    assert cell_fault_verdict("c", before, {**caught, pin: 0.1})[0]
    for key in (a, b):
        assert not cell_fault_verdict("c", before, {**caught, key: 1.0})[0]
    for key in before:
        assert not cell_fault_verdict("c", {**before, key: 1.01}, caught)[0]
    for key in (other, other_pin):
        assert not cell_fault_verdict("c", before, {**caught, key: 1.01})[0]
    assert not cell_fault_verdict("e", before, {other: 0.5, other_pin: 0.5})[0]


def test_the_netlist_faults_sample_is_tinys_grid_with_the_hurt_cells():
    """The sample is tiny's grid, references and device temperatures (where tests/cases/tiny.toml says the fit takes
    every region, and whose build's cache the control starts from), tiny's cells first and then each cell a netlist
    fault hurts, written only at one training node."""
    sample, tiny = length_sample(), tiny_sample()
    same = ("kit", "process", "library", "references", "training_vdd", "training_temperature", "device_temperatures", "left_out")
    assert all(getattr(sample, key) == getattr(tiny, key) for key in same)
    assert sample.cells == (*tiny.cells, *dict.fromkeys(NETLIST_FAULTS.values())) and not sample.unseen
    corner = fault_corner(sample)
    assert corner in sample.training and sample.checked_nodes == sample.corners == (corner,)


def length_bench(path: Path, build_folder: Path):
    """The written file at the fault's checked node measured back by the bench of this package (not the copy's) at
    the Liberty faults' entries, its runs kept in `build_folder`."""
    sample = length_sample()
    kit = find_kit(sample.kit)
    settings = RunSettings(build_folder.resolve(), kit.spinit, workers())
    return bench_liberty(path, kit, sample.process, settings, RunStats(), FAULT_ENTRIES, library=sample.library)


@pytest.fixture(scope="module")
def length_control(tmp_path_factory):
    """The control: the netlist faults' sample characterised and written by an unpatched copy of the package, and the
    written file's scores against the bench."""
    folder = tmp_path_factory.mktemp("length-control")
    package = package_copy(folder / "package")
    build = control_build(package, workers())
    path = write_corner(package, build, folder / "lib")
    written = read_written(path)
    measured = length_bench(path, build)
    return build, path, arc_scores(written, measured), kind_scores(written, measured)


def _scores_text(scores: dict, cell: str) -> str:
    return ", ".join(f"{pin} {kind} {score:.2f}" for (c, pin, kind), score in sorted(scores.items()) if c == cell)


@pytest.mark.parametrize("name", sorted(NETLIST_FAULTS))
def test_a_netlist_fault_is_caught_by_value_on_its_cells_arcs(length_control, tmp_path, name):
    """The patch applied to a copy, which characterises the sample from a copy of the control's build (so only the
    hurt cell's arcs run) and writes its checked node; the unpatched bench measures the file: every arc of the cell
    over its allowance, every other cell within its own, and without the patch every cell within. A characterisation
    or bench that fails is a failure of this test (CannotJudge or the error itself), never a catch."""
    cell = NETLIST_FAULTS[name]
    control, _, before, before_kinds = length_control
    package = patched_copy(FAULTS / name, tmp_path / "package")
    build = linked_copy(control, tmp_path / "build")
    characterise(package, build, workers())
    path = write_corner(package, build, tmp_path / "lib")
    written = read_written(path)
    measured = length_bench(path, build)
    after, after_kinds = arc_scores(written, measured), kind_scores(written, measured)
    for c in length_sample().cells:
        print(f"{name}: {c} before: {_scores_text(before_kinds, c)}")
        print(f"{name}: {c} after: {_scores_text(after_kinds, c)}")
    print(f"{name}: over the allowance: {', '.join(f'{p} {k} {s:.2f}' for (c, p, k), s in sorted(after_kinds.items()) if c == cell and s > 1.0)}")
    caught, wrong = cell_fault_verdict(cell, before, after)
    assert caught, (name, wrong)


# The samples whose cells the characterisation prepares netlists for: a netlist fault must touch one device of these.
SAMPLES_CHARACTERISED = (TESTS.parent / "config" / "ci.toml", TESTS.parent / "config" / "spine.toml")
# How close this project's bench must come to the case's change by the fault (faulted / kit - 1) where that change is
# over the entry allowance: the same sign, and within a quarter of the case's size and half a percent. The case's
# figures come from another testbench of the same netlists (another step, window and ramp source), so they are not
# matched to the digit; a factor of 2 or a sign is well outside.
CASE_CHANGE_TOLERANCE = (0.25, 0.005)


def _cells_characterised() -> tuple[str, ...]:
    return tuple(dict.fromkeys(c for s in (LENGTH_SAMPLE, *SAMPLES_CHARACTERISED) for c in load_sample(s).cells))


@pytest.mark.parametrize("name", sorted(NETLIST_FAULTS))
def test_a_netlist_fault_changes_one_device_of_its_cell_and_nothing_else(tmp_path, name):
    """The netlists the arcs run on, as an unpatched and a patched copy prepare them for every cell a sample
    characterises: they differ in one line, a device of the fault's cell; the unpatched one is the kit's there."""
    cells = _cells_characterised()
    plain = arc_netlist_lines(package_copy(tmp_path / "plain"), cells)
    faulted = arc_netlist_lines(patched_copy(FAULTS / name, tmp_path / "faulted"), cells)
    assert all(len(plain[c]) == len(faulted[c]) for c in cells)
    changed = {c: [(a, b) for a, b in zip(plain[c], faulted[c]) if a != b] for c in cells}
    assert [c for c, lines in changed.items() if lines] == [NETLIST_FAULTS[name]] and len(changed[NETLIST_FAULTS[name]]) == 1
    netlist = find_kit("sky130A").cell_netlist()
    assert plain[NETLIST_FAULTS[name]] == [line.strip() for line in subckt_lines(netlist, NETLIST_FAULTS[name])]


def _case_entry_runs(case: dict, control_path: Path, kit, folder: Path, estimates: dict | None) -> dict:
    """(related pin, kind, entry position) -> seconds: the case's cell benched at the case's (V, T) and each of its
    entries on `kit`'s netlist, its arcs read from the control's written file (pins, sense, thresholds); the runs'
    windows sized by `estimates` (the same keys), or by the file's own entry nearest in log to the stimulus."""
    library = read_bench_library(control_path, kit.cell_netlist())
    bench = replace(library, vdd=case["vdd"], temperature=case["temperature"],
                    arcs=tuple(a for a in library.arcs if a.cell == case["cell"]))
    settings = RunSettings(folder.resolve(), kit.spinit, workers())
    measured = {}
    for entry in case["entry"]:
        position = tuple(entry["position"])
        arcs = []
        for arc in bench.arcs:
            if estimates is None:
                table = arc.tables["cell_rise"]
                i = int(np.argmin(np.abs(np.log(np.array(table.index_1) / entry["input_transition"]))))
                j = int(np.argmin(np.abs(np.log(np.maximum(table.index_2, 1e-18) / entry["load"]))))
                guess = {kind: abs(t.values[i][j]) for kind, t in arc.tables.items()}
            else:
                guess = {kind: abs(estimates[arc.related_pin, kind, position]) for kind in arc.tables}
            arcs.append(at_one_entry(arc, entry["input_transition"], entry["load"], guess))
        rows = run_bench(bench, arcs, bench_circuit(bench, arcs, kit, "tt", STANDARD_CELL_LIBRARY), [(0, 0)], settings, RunStats())
        for arc in arcs:
            for edge in ("rise", "fall"):
                row = rows[edge, (0, 0)]
                measured[arc.related_pin, f"cell_{edge}", position] = row[f"delay_{arc.label}"]
                measured[arc.related_pin, f"{edge}_transition", position] = row[f"slew_{arc.label}"] / bench.thresholds.derate
    return measured


def test_the_length_fault_case_is_the_patch_and_its_change_holds_at_the_cases_point(length_control, tmp_path):
    """The issue's case (shared/cases/c-length-fault): the patch of its cell changes exactly its kit line into its
    faulted line, and the fault is run on its cell above. The fault is written and caught at the sample's checked
    node, not at the case's (V, T); there, this package's bench runs the case's entries on the kit's netlist and on
    one with the faulted line (a copy of the kit's, nothing of the characterisation), and where the case's change is
    over the entry allowance it holds within CASE_CHANGE_TOLERANCE."""
    case = shared_case("c-length-fault")
    name = next(n for n, cell in NETLIST_FAULTS.items() if cell == case["cell"])
    plain = arc_netlist_lines(package_copy(tmp_path / "plain"), (case["cell"],))[case["cell"]]
    faulted = arc_netlist_lines(patched_copy(FAULTS / name, tmp_path / "faulted"), (case["cell"],))[case["cell"]]
    assert [(a, b) for a, b in zip(plain, faulted) if a != b] == [(case["kit_line"], case["faulted_line"])]

    _, control_path, _, _ = length_control
    kit = find_kit("sky130A")
    text = kit.cell_netlist().read_text()
    require(text.count(f"\n{case['kit_line']}\n") == 1, f"{kit.cell_netlist()}: the case's kit line is not there once")
    faulted_kit = Kit(kit.name, tmp_path / "kit" / kit.name)
    faulted_kit.cell_netlist().parent.mkdir(parents=True)
    faulted_kit.cell_netlist().write_text(text.replace(f"\n{case['kit_line']}\n", f"\n{case['faulted_line']}\n"))
    (faulted_kit.root / "libs.tech").symlink_to(kit.root / "libs.tech")
    library = read_bench_library(control_path, kit.cell_netlist())
    assert (library.thresholds.slew_lower, library.thresholds.slew_upper, library.thresholds.derate) == ({"rise": 0.2, "fall": 0.2}, {"rise": 0.8, "fall": 0.8}, 1.0)
    assert library.thresholds.input == library.thresholds.output == {"rise": 0.5, "fall": 0.5}

    first = _case_entry_runs(case, control_path, kit, tmp_path / "runs", None)
    reference = _case_entry_runs(case, control_path, kit, tmp_path / "runs", first)
    with_fault = _case_entry_runs(case, control_path, faulted_kit, tmp_path / "runs", first)
    share, floor = CASE_CHANGE_TOLERANCE
    compared, wrong = [], []
    for label, changes in case["change"].items():
        pin, kind = label.split()
        for entry, expected in zip(case["entry"], changes):
            key = (pin, kind, tuple(entry["position"]))
            ours = with_fault[key] / reference[key] - 1
            allowance = max(0.05, 2e-12 / abs(reference[key]))
            print(f"{label} at {key[2]}: {ours:+.3f} here, {expected:+.3f} in the case (allowance {allowance:.3f})")
            if abs(expected) > allowance:
                compared.append(key)
                if not (np.sign(ours) == np.sign(expected) and abs(ours - expected) <= share * abs(expected) + floor):
                    wrong.append((key, ours, expected))
    assert compared and not wrong, wrong
