"""Each pin's function in the written Liberty checked by the bench's DC vectors against the kit netlist (issue 42):
at every unseen point every function holds on every input vector, and a deliberate test bug, one input of one
function inverted, fails by value on exactly that cell and pin."""
from __future__ import annotations

import os
from pathlib import Path

import pytest
from liberty_faults import invert_function_input
from under_test import SAMPLE, outside_every_cut

from hilo_corner.charter import LOGIC_LEVEL_FRACTION
from hilo_corner.kit import find_kit, read_liberty_header
from hilo_corner.measure.functions import VectorCheck, is_logic_level
from hilo_corner.spice.runner import RunStats
from hilo_corner.verify.functions import FunctionResult, check_functions

# nand2_1's "(!A) | (!B)" made "(A) | (!B)"
INVERTED = ("sky130_fd_sc_hd__nand2_1", "Y", "A")
# Made-up supplies for the level rule: the limits are fractions of any supply.
SUPPLIES = (0.43, 0.75, 1.8)
# Just past a level limit, as a fraction of the supply.
NUDGE = 1e-6


def functions_of(build, path: Path) -> FunctionResult:
    kit = find_kit(build.sample.kit)
    settings = build.settings(len(os.sched_getaffinity(0)))
    return check_functions(path, kit, build.sample.process, settings, RunStats(), library=build.sample.library)


@pytest.fixture(scope="module")
def corner_file(build) -> Path:
    return build.merged_liberty(outside_every_cut(build.sample))


@pytest.fixture(scope="module")
def right(build, corner_file) -> FunctionResult:
    return functions_of(build, corner_file)


@pytest.mark.parametrize("corner", SAMPLE.unseen, ids=lambda c: c.name)
def test_every_function_matches_the_netlist_on_every_vector(build, corner):
    right = functions_of(build, build.merged_liberty(corner))
    shipped = read_liberty_header(find_kit(build.sample.kit).liberty(library=build.sample.library), build.sample.cells).cells
    pins = {(cell.name, pin) for cell in shipped.values() for pin in cell.functions}
    vectors = sum(2 ** len(cell.input_capacitance) * len(cell.functions) for cell in shipped.values())
    print(f"{right.path.name}: {len(right.checks)} vectors at {right.vdd} V, {right.temperature} C")
    assert {(c.cell, c.output_pin) for c in right.checks} == pins
    assert len(right.checks) == len({(c.cell, c.output_pin, c.vector) for c in right.checks}) == vectors
    assert not right.mismatches, [m.describe() for m in right.mismatches]


def test_a_function_with_one_input_inverted_fails_by_value_on_that_cell_and_pin(build, corner_file, right, tmp_path):
    cell, output, inverted = INVERTED
    faulty = tmp_path / corner_file.name
    faulty.write_text(invert_function_input(corner_file.read_text(), cell, output, inverted))
    result = functions_of(build, faulty)
    for mismatch in result.mismatches:
        print(mismatch.describe())
    # the vectors where the inverted function differs from the right one, and only those, fail
    before = {(c.cell, c.output_pin, c.vector): c.expected for c in right.checks}
    changed = {(c.cell, c.output_pin, c.vector) for c in result.checks if c.expected != before[c.cell, c.output_pin, c.vector]}
    assert changed and {(cell, output)} == {key[:2] for key in changed}
    assert {(m.cell, m.output_pin, m.vector) for m in result.mismatches} == changed
    # by value: the netlist drives a logic level there, the other one than the faulty function gives
    assert all(is_logic_level(m.volts, m.vdd) and m.measured != m.expected for m in result.mismatches)


@pytest.mark.parametrize("vdd", SUPPLIES)
@pytest.mark.parametrize("expected", [False, True])
@pytest.mark.parametrize(
    "fraction, reads",
    [(LOGIC_LEVEL_FRACTION - NUDGE, False), (LOGIC_LEVEL_FRACTION + NUDGE, None), (1 - LOGIC_LEVEL_FRACTION - NUDGE, None),
     (1 - LOGIC_LEVEL_FRACTION + NUDGE, True)],
)
def test_an_output_matches_only_at_the_logic_level_the_function_gives(vdd, expected, fraction, reads):
    check = VectorCheck("made_up", "Y", (("A", True),), expected, fraction * vdd, vdd)
    assert is_logic_level(check.volts, vdd) == (reads is not None)
    assert check.matches == (reads == expected)
    if reads is None:
        assert "no logic level" in check.describe()
