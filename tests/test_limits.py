"""The written limits checked by value (hilo_corner/verify/limits.py): every output pin's max_capacitance, driven at
its inputs' max_transition, against default_max_transition at every unseen point; the verdict on made-up figures
term by term and in both orders; the planted faults (max_capacitance doubled, the largest crossing written as the
limit) caught on the pin they hurt."""
from __future__ import annotations

import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest
from fault_patches import FAULTS, LIMIT_FAULTS, patched_copy
from liberty_faults import scale_max_capacitance
from under_test import SAMPLE, SAMPLE_PATH, inside_a_cut, outside_every_cut

from hilo_corner.charter import entry_allowance
from hilo_corner.kit import find_kit
from hilo_corner.verify.bench import BenchError
from hilo_corner.verify.limits import PinLimits, check_limits, failing_limits
from hilo_corner.writers.liberty import load_limit

TESTS = Path(__file__).resolve().parent
MAX_TRANSITION = 1.5e-9
ALLOWANCE = float(entry_allowance(MAX_TRANSITION))


def limits(build, path: Path) -> list[PinLimits]:
    largest = {name: max(arc.loads[-1] for arc in cell.arcs) for name, cell in build.model.cells.items()}
    sample = build.sample
    return check_limits(path, find_kit(sample.kit), sample.process, sample.library, largest, build.settings(len(os.sched_getaffinity(0))))


def outputs(build) -> int:
    return sum(len(cell.function) for cell in build.model.cells.values())


@pytest.mark.parametrize("corner", SAMPLE.unseen, ids=lambda c: c.name)
def test_every_output_pins_max_capacitance_holds_against_the_bench(build, corner):
    checked = limits(build, build.merged_liberty(corner))
    assert len(checked) == outputs(build)
    failing = [(p.cell, p.pin, p.setting, p.score, p.below) for p in failing_limits(checked)]
    assert failing == [], (corner.name, failing)


def pin(at_limit: dict, below: dict, reached: bool = True) -> PinLimits:
    return PinLimits("c", "Y", 1e-13, MAX_TRANSITION, reached, at_limit, below)


@pytest.mark.parametrize("setting, passes", [
    (MAX_TRANSITION + 0.999 * ALLOWANCE, True),
    (MAX_TRANSITION + 1.001 * ALLOWANCE, False),
    (MAX_TRANSITION - 0.999 * ALLOWANCE, True),
    (MAX_TRANSITION - 1.001 * ALLOWANCE, False),
])
def test_the_setting_transition_is_held_to_the_entry_allowance_on_either_side(setting, passes):
    other = MAX_TRANSITION / 2
    for at_limit in ({("A", "rise"): setting, ("A", "fall"): other}, {("A", "rise"): other, ("A", "fall"): setting}):
        figure = pin(at_limit, {("A", "rise"): 0.8 * MAX_TRANSITION, ("A", "fall"): 0.4 * MAX_TRANSITION})
        assert figure.setting[1] == setting  # the largest, whichever order the arcs come in
        assert figure.passes == passes


@pytest.mark.parametrize("setting", (MAX_TRANSITION + 1.005 * ALLOWANCE, MAX_TRANSITION - 1.005 * ALLOWANCE))
def test_one_pin_just_past_among_pins_that_hold_fails_the_files_verdict(setting):
    """Three output pins, each setting transition just inside the allowance on alternating sides, but one just past."""
    for failing in range(3):
        pins = [
            PinLimits("c", f"Y{n}", 1e-13, MAX_TRANSITION, True,
                      {("A", "rise"): setting if n == failing else MAX_TRANSITION + (-1) ** n * 0.995 * ALLOWANCE},
                      {("A", "rise"): 0.8 * MAX_TRANSITION})
            for n in range(3)
        ]
        assert [p.pin for p in failing_limits(pins)] == [f"Y{failing}"]
        assert [p.pin for p in failing_limits(pins[::-1])] == [f"Y{failing}"]
    holding = [pin({("A", "rise"): MAX_TRANSITION + (-1) ** n * 0.995 * ALLOWANCE}, {("A", "rise"): 0.8 * MAX_TRANSITION}) for n in range(3)]
    assert failing_limits(holding) == []


def test_every_transition_must_stay_below_at_a_fraction_of_the_limit():
    at_limit = {("A", "rise"): MAX_TRANSITION, ("B", "rise"): 0.7 * MAX_TRANSITION}
    assert pin(at_limit, {("A", "rise"): 0.999 * MAX_TRANSITION, ("B", "rise"): 0.6 * MAX_TRANSITION}).passes
    assert not pin(at_limit, {("A", "rise"): 0.9 * MAX_TRANSITION, ("B", "rise"): 1.001 * MAX_TRANSITION}).passes


def test_a_limit_never_reached_passes_only_below_max_transition():
    below = {("A", "rise"): 0.5 * MAX_TRANSITION}
    assert pin({("A", "rise"): 0.5 * MAX_TRANSITION}, below, reached=False).passes
    assert not pin({("A", "rise"): MAX_TRANSITION + 1.001 * ALLOWANCE}, below, reached=False).passes
    assert not pin({("A", "rise"): 0.5 * MAX_TRANSITION}, below, reached=True).passes  # a reached limit must be met


def test_the_load_limit_is_the_smallest_crossing_in_either_order():
    """Rows whose every entry differs, crossing the target between loads: the earliest crossing sets the limit."""
    loads = np.array([1e-15, 2e-15, 4e-15, 8e-15])
    early, late = np.array([1e-10, 5e-10, 9e-10, 1.7e-9]), np.array([1e-10, 2e-10, 4e-10, 1.1e-9])
    target = 7e-10
    first = float(np.interp(target, early[1:3], loads[1:3]))
    assert load_limit([early, late], loads, target) == load_limit([late, early], loads, target) == pytest.approx(first, rel=1e-12, abs=0)
    assert load_limit([late], loads, target) == pytest.approx(float(np.interp(target, late[2:4], loads[2:4])), rel=1e-12, abs=0)
    assert load_limit([late], loads, 2e-9) == loads[-1]  # never reached: the largest load
    assert load_limit([early], loads, 5e-11) == loads[0]  # over already at the lightest


def test_a_doubled_max_capacitance_is_caught_on_its_pin_alone(build, tmp_path):
    path = build.merged_liberty(outside_every_cut(build.sample))
    faulty = tmp_path / path.name
    faulty.write_text(scale_max_capacitance(path.read_text(), "sky130_fd_sc_hd__inv_1", "Y", 2.0))
    checked = limits(build, faulty)
    assert len(checked) == outputs(build)
    assert [(p.cell, p.pin) for p in checked if not p.passes] == [("sky130_fd_sc_hd__inv_1", "Y")]


def written_capacitances(path: Path) -> dict[tuple[str, str], str]:
    """(cell, output pin) -> max_capacitance as written."""
    found, cell = {}, None
    for line in path.read_text().splitlines():
        if (m := re.match(r'\s*cell \("([^"]+)"\)', line)):
            cell = m.group(1)
        elif (m := re.match(r'\s*pin \("([^"]+)"\)', line)):
            pin = m.group(1)
        elif (m := re.match(r"\s*max_capacitance : ([^;]+);", line)):
            found[(cell, pin)] = m.group(1)
    return found


@pytest.mark.parametrize("name", LIMIT_FAULTS)
def test_the_largest_crossing_written_as_the_limit_is_caught(build, build_dir, tmp_path, name):
    """The patch applied to a copy of the package and every unseen point outside the left-out boxes written by it (its
    model refitted from the build's measurements, the same fit); where it changes a written max_capacitance most (a pin
    whose arcs, edges or input transitions reach the limit at loads far apart), the check fails on that pin, and on
    no pin it left as it was."""
    package = patched_copy(FAULTS / name, tmp_path)
    env = {**os.environ, "PYTHONPATH": str(package)}
    corners = [c for c in build.sample.unseen if not inside_a_cut(build.sample, c)]
    written = {corner: tmp_path / f"{corner.name}.lib" for corner in corners}
    # one refit by the copy, every corner written from it
    asked = [arg for corner, path in written.items() for arg in ("liberty", repr(corner.vdd), repr(corner.temperature), str(path))]
    done = subprocess.run([sys.executable, str(TESTS / "fault_refit.py"), str(build_dir), str(SAMPLE_PATH), *asked],
                          capture_output=True, text=True, env=env)
    assert done.returncode == 0 and f"package {package / 'hilo_corner'}" in done.stdout, done.stderr[-2000:]
    changes = []
    for corner, faulty in written.items():
        right, wrong = written_capacitances(build.merged_liberty(corner)), written_capacitances(faulty)
        assert len(right) == len(wrong) == outputs(build)
        changes += [(float(wrong[key]) / float(right[key]), corner, key, faulty) for key in right]
    growth, corner, key, faulty = max(changes, key=lambda change: change[0])
    assert growth > 1.0, f"{name} changes no written max_capacitance at any unseen point outside the left-out boxes"
    unchanged = {(c, k) for g, c, k, _ in changes if g == 1.0}
    checked = {(p.cell, p.pin): p for p in limits(build, faulty)}
    assert len(checked) == outputs(build)
    print(f"{name}: {corner.name} {key} max_capacitance x{growth:.3g}, score {checked[key].score:.2f}")
    assert not checked[key].passes, (corner.name, key, growth, checked[key].setting, checked[key].score)
    assert not [k for k, p in checked.items() if not p.passes and (corner, k) in unchanged]


def test_a_file_without_its_limits_cannot_be_checked(build, tmp_path):
    path = build.merged_liberty(outside_every_cut(build.sample))
    garbled = tmp_path / path.name
    garbled.write_text(path.read_text().replace("max_capacitance : ", "max_fanout : ", 1))
    with pytest.raises(BenchError, match=r"cell sky130_fd_sc_hd__inv_1 pin Y states no max_capacitance"):
        limits(build, garbled)
