"""Arcs from each cell's function (issue 18 item 1): every output and input it depends on, its first sensitising state
and that state's sense, held to the shipped file's arc list (structure only); the kit's functions against our own DC
runs of the netlist, and each arc's sense against the runs, before any arc is run."""
from __future__ import annotations

import os

import pytest

from hilo_corner.kit import ShippedArc, ShippedCell, find_kit, read_liberty_header
from hilo_corner.logic import FunctionArc, function_arcs
from hilo_corner.measure.arcs import check_arc_list, subckt_ports
from hilo_corner.measure.functions import FunctionError, VectorCheck, check_cell_functions, check_senses, run_sense
from hilo_corner.sample import Condition
from hilo_corner.spice.runner import RunSettings, RunStats

# The mission's cells whose arcs are all unate, and the non-unate one (one timing group per sense is issue 19's).
UNATE_MISSION_CELLS = ("sky130_fd_sc_hd__nand4b_4", "sky130_fd_sc_hd__o32ai_2", "sky130_fd_sc_hd__a2111oi_1")
INV, NAND = "sky130_fd_sc_hd__inv_1", "sky130_fd_sc_hd__nand2_1"


def kit_cell(cell: str) -> tuple[ShippedCell, tuple[str, ...]]:
    kit = find_kit("sky130A")
    shipped = read_liberty_header(kit.liberty(), (cell,)).cells[cell]
    return shipped, tuple(p for p in subckt_ports(kit.cell_netlist(), cell) if p in shipped.input_capacitance)


def test_a_nand_gives_an_arc_per_input_with_the_other_input_high():
    arcs = function_arcs("nand", {"Y": "(!A) | (!B)"}, ("A", "B"))
    assert arcs == [FunctionArc("Y", "A", {"B": True}, "negative_unate"), FunctionArc("Y", "B", {"A": True}, "negative_unate")]


def test_an_inverted_input_is_positive_unate_at_its_first_state():
    [a_n, *others] = function_arcs("nand4b", {"Y": "(A_N) | (!B) | (!C) | (!D)"}, ("A_N", "B", "C", "D"))
    assert a_n == FunctionArc("Y", "A_N", {"B": True, "C": True, "D": True}, "positive_unate")
    assert [(a.related_pin, a.sense, a.state["A_N"]) for a in others] == [(p, "negative_unate", False) for p in "BCD"]


def test_a_non_unate_input_is_refused_by_name():
    with pytest.raises(ValueError, match=r"xor A -> Y: non-unate \(negative_unate, positive_unate .*not built yet"):
        function_arcs("xor", {"Y": "(A&!S) | (!A&S)"}, ("A", "S"))


def test_an_input_the_output_never_follows_gives_no_arc():
    assert [a.related_pin for a in function_arcs("and_or", {"Y": "(A&B) | (A&!B)"}, ("A", "B"))] == ["A"]


@pytest.mark.parametrize("cell", (INV, NAND, *UNATE_MISSION_CELLS))
def test_the_functions_arcs_are_the_shipped_files_arcs(cell):
    shipped, inputs = kit_cell(cell)
    arcs = function_arcs(cell, shipped.functions, inputs)
    check_arc_list(cell, arcs, shipped)
    assert len(arcs) == len(shipped.arcs) == len(inputs)


def test_an_arc_list_that_differs_from_the_shipped_files_is_an_error_naming_both_sides():
    shipped, inputs = kit_cell(NAND)
    arcs = function_arcs(NAND, shipped.functions, inputs)
    extra = ShippedCell(shipped.name, shipped.area, shipped.input_capacitance, shipped.functions,
                        (*shipped.arcs[:1], ShippedArc("B", "Y", "positive_unate", {})))
    with pytest.raises(ValueError, match=r"only the function's \[\('Y', 'B', 'negative_unate'\)\], only the shipped file's \[\('Y', 'B', 'positive_unate'\)\]"):
        check_arc_list(NAND, arcs, extra)


def vector_checks(volts_low: float, volts_high: float, vdd: float = 1.8) -> list[VectorCheck]:
    """nand2 Y with B high: A low, then A high, the output at the given voltages."""
    return [VectorCheck(NAND, "Y", (("A", False), ("B", True)), True, volts_low, vdd),
            VectorCheck(NAND, "Y", (("A", True), ("B", True)), False, volts_high, vdd)]


@pytest.mark.parametrize("low, high, sense", [
    (1.8, 0.0, "negative_unate"),
    (0.0, 1.8, "positive_unate"),
    (1.8, 1.79, None),  # does not follow
    (1.8, 0.9, None),   # no logic level
])
def test_the_sense_of_an_arc_as_the_runs_give_it(low, high, sense):
    for checks in (vector_checks(low, high), list(reversed(vector_checks(low, high)))):
        assert run_sense(checks, "Y", "A", {"B": True}) == sense


def test_a_sense_the_runs_contradict_is_an_error_naming_cell_pin_and_state():
    checks = vector_checks(1.8, 0.0)
    check_senses(NAND, checks, [FunctionArc("Y", "A", {"B": True}, "negative_unate")])
    with pytest.raises(FunctionError, match=r"nand2_1 A -> Y at B=1: the function gives positive_unate, our runs negative_unate"):
        check_senses(NAND, checks, [FunctionArc("Y", "A", {"B": True}, "positive_unate")])


def test_a_function_the_netlist_does_not_do_is_an_error_naming_cell_and_vector(build):
    """inv_1's netlist against the function "(A)": at A=0 the function gives 0 and the netlist 1."""
    kit, sample = find_kit(build.sample.kit), build.sample
    shipped = read_liberty_header(kit.liberty(library=sample.library), (INV,)).cells
    settings = build.settings(len(os.sched_getaffinity(0)))
    netlist, models = kit.cell_netlist(sample.library), kit.models(sample.process)
    check_cell_functions((INV,), shipped, netlist, models, (sample.reference,), settings, RunStats())
    wrong = {INV: ShippedCell(INV, shipped[INV].area, shipped[INV].input_capacitance, {"Y": "(A)"}, shipped[INV].arcs)}
    with pytest.raises(FunctionError, match=r"inv_1 at 1.8 V, 25 C: the netlist does not do what the function says: .*inv_1 Y at A=0: the function gives 0, the netlist gives 1"):
        check_cell_functions((INV,), wrong, netlist, models, (sample.reference,), settings, RunStats())


A2111OI, NAND4B = "sky130_fd_sc_hd__a2111oi_1", "sky130_fd_sc_hd__nand4b_4"


def test_a_cell_that_reaches_no_logic_level_at_the_grids_coldest_lowest_corner_is_refused_there(tmp_path):
    """a2111oi_1's pull-up, four hvt devices in series, holds its output high at 0.45 V, -40 C but not at 0.4 V: there
    the four parallel pull-downs' leakage holds it under a logic level, and characterise stops before any arc."""
    kit = find_kit("sky130A")
    shipped = read_liberty_header(kit.liberty(), (A2111OI, NAND4B)).cells
    settings = RunSettings(tmp_path, kit.spinit, 2)
    netlist, models = kit.cell_netlist(), kit.models("tt")
    check_cell_functions((A2111OI,), shipped, netlist, models, (Condition(0.45, -40.0), Condition(0.4, 125.0)), settings, RunStats())
    with pytest.raises(FunctionError, match=r"a2111oi_1 at 0.4 V, -40 C: the netlist does not do what the function says: .* Y at .*: the function gives 1, the netlist gives no logic level"):
        check_cell_functions((A2111OI,), shipped, netlist, models, (Condition(0.4, -40.0),), settings, RunStats())
    # nand4b_4, of the default sample, holds at every corner of the grid
    corners = tuple(Condition(v, t) for v in (0.4, 1.95) for t in (-40.0, 125.0))
    check_cell_functions((NAND4B,), shipped, netlist, models, corners, settings, RunStats())


def test_the_function_points_are_the_reference_and_the_grids_four_corners(sample):
    ends = {(v, t) for v in (min(sample.training_vdd), max(sample.training_vdd)) for t in (min(sample.training_temperature), max(sample.training_temperature))}
    assert sample.function_points[0] == sample.reference
    assert {(c.vdd, c.temperature) for c in sample.function_points[1:]} == ends - {(sample.reference.vdd, sample.reference.temperature)}
