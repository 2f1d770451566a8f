"""The written Verilog checked by value in ngspice (hilo_corner/verify/verilog_check.py): every specify path of the
build's Verilog at each unseen corner outside every left-out box within the unseen-entry allowance of the bench's run
at the point its line states; the planted rise/fall swap in the Verilog writer (tests/faults/) caught by value on the
paths whose rise and fall differ by more than it; a factor of 2 on one delay and a flipped polarity caught on that
path alone; a removed or garbled line or stated value an error; and issue 47's case (shared/cases/c-verilog-specify)
against the build's Verilog at 0.75 V, 30 C."""
from __future__ import annotations

import os
import subprocess
import sys
from pathlib import Path

import pytest
from fault_patches import FAULTS, VERILOG_FAULT, package_copy, patched_copy
from gaps import require
from shared_cases import shared_case
from under_test import SAMPLE, SAMPLE_PATH, inside_a_cut
from verilog_faults import (
    flip_polarity,
    garble_path,
    garble_stated,
    remove_path,
    remove_stated,
    remove_stimulus,
    scale_delay,
)

from hilo_corner.charter import entry_allowance
from hilo_corner.kit import THRESHOLD_ATTRIBUTES, find_kit, read_liberty_header
from hilo_corner.logic import Expr, parse_function, parse_verilog_expression
from hilo_corner.sample import Condition
from hilo_corner.verify.bench import BenchArc, BenchLibrary
from hilo_corner.verify.verilog_check import (
    PathFigure,
    SpecifyPath,
    VerilogCheck,
    VerilogCheckError,
    VerilogModule,
    WrittenVerilog,
    figures_of,
    read_written_verilog,
)

TESTS = Path(__file__).resolve().parent
CHECKED = [c for c in SAMPLE.unseen if not inside_a_cut(SAMPLE, c)]
CASE_CORNER = Condition(0.75, 30.0)
# The paths the planted swap must be caught on at 0.75 V, 30 C: each one's rise and fall differ there by more than
# its allowance (the test also derives the set from the written pairs and requires the two to agree).
SWAP_CAUGHT = {
    "sky130_fd_sc_hd__inv_1 A -=> Y", "sky130_fd_sc_hd__nand2_1 A -=> Y", "sky130_fd_sc_hd__nand2_1 B -=> Y",
    "sky130_fd_sc_hd__buf_1 A +=> X", "sky130_fd_sc_hd__clkbuf_8 A +=> X",
}


def workers() -> int:
    return min(2, len(os.sched_getaffinity(0)))


def check(build, path: Path) -> VerilogCheck:
    result = build.check_verilog(path, workers())
    print(result.text())
    return result


def failing(result: VerilogCheck) -> dict[str, tuple[str, ...]]:
    return {f.path.name: f.failing_edges for f in result.failing}


@pytest.fixture(scope="module")
def at_case_corner(build) -> VerilogCheck:
    """The build's Verilog at 0.75 V, 30 C run by the check: the unfaulted figures the faults are judged against."""
    require(CASE_CORNER in SAMPLE.corners, f"{SAMPLE_PATH} writes no corner at {CASE_CORNER.name}")
    return check(build, build.verilog(CASE_CORNER))


# ---- the writer states what the check reads ------------------------------------------------------------

@pytest.mark.parametrize("corner", SAMPLE.corners, ids=lambda c: c.name)
def test_the_verilog_states_its_corner_thresholds_and_the_point_of_each_path(build, corner):
    """The corner exactly, the thresholds and derate the corner's Liberty is written with, and on each path the
    input transition and load of the middle entry of its arc's written grid, to the last digit."""
    written = read_written_verilog(build.verilog(corner))
    assert (written.vdd, written.temperature) == (corner.vdd, corner.temperature)
    header = read_liberty_header(find_kit(build.sample.kit).liberty(library=build.sample.library), ())
    stated = {f"{kind}_pct_{edge}": getattr(written.thresholds, attr)[edge] * 100.0
              for kind, attr in (("input_threshold", "input"), ("output_threshold", "output"),
                                 ("slew_lower_threshold", "slew_lower"), ("slew_upper_threshold", "slew_upper"))
              for edge in ("rise", "fall")}
    assert sorted(stated) == sorted(THRESHOLD_ATTRIBUTES)
    assert stated == pytest.approx(header.thresholds, rel=1e-12, abs=0)
    assert written.thresholds.derate == header.slew_derate_from_library
    assert written.supply == {"VPWR": corner.vdd, "VPB": corner.vdd, "VGND": 0.0, "VNB": 0.0}
    arcs = {(a.cell, a.related_pin): a for cell in build.model.cells.values() for a in cell.arcs}
    assert sorted((p.cell, p.related_pin) for p in written.paths) == sorted(arcs)
    for path in written.paths:
        index_1, index_2 = build.model.written_indices(arcs[path.cell, path.related_pin], corner)
        assert (path.input_transition, path.load) == (index_1[len(index_1) // 2], index_2[len(index_2) // 2]), path.name


# ---- the check on the build's Verilog ------------------------------------------------------------------

@pytest.mark.parametrize("corner", CHECKED, ids=lambda c: c.name)
def test_every_specify_path_holds_its_allowance_in_ngspice(build, corner):
    """Every path's rise and fall within max(5 %, 2 ps) of the bench's run of its own output edge at the stated
    point, at each unseen corner outside every left-out box."""
    result = check(build, build.verilog(corner))
    assert len(result.figures) == sum(len(c.arcs) for c in build.model.cells.values())
    assert result.passes, failing(result)


def test_the_planted_rise_fall_swap_in_the_verilog_writer_is_caught_by_value(build, build_dir, at_case_corner, tmp_path):
    """tests/faults/ swaps each path's rise and fall in the Verilog writer only. Applied to a copy and written from the
    build's measurements at 0.75 V, 30 C, the check fails on exactly the paths whose rise and fall differ by more than
    their allowance, on both numbers; the unpatched copy writes the build's pairs and passes."""
    def written_by(package: Path, name: str) -> Path:
        output = tmp_path / name / f"{CASE_CORNER.name}.v"
        env = {**os.environ, "PYTHONPATH": str(package)}
        done = subprocess.run([sys.executable, str(TESTS / "fault_refit.py"), str(build_dir), str(SAMPLE_PATH), "verilog",
                               repr(CASE_CORNER.vdd), repr(CASE_CORNER.temperature), str(output)],
                              capture_output=True, text=True, env=env)
        require(done.returncode == 0, f"the refit with {package} failed: {done.stderr[-2000:]}")
        require(f"package {package / 'hilo_corner'}" in done.stdout, f"the refit ran another package: {done.stdout}")
        return output

    right = written_by(package_copy(tmp_path / "right"), "right")
    ours = {p.name: (p.rise, p.fall) for p in read_written_verilog(right).paths}
    assert ours == {f.path.name: (f.path.rise, f.path.fall) for f in at_case_corner.figures}
    assert at_case_corner.passes, failing(at_case_corner)

    swapped = written_by(patched_copy(FAULTS / VERILOG_FAULT, tmp_path / "patched"), "patched")
    assert {p.name: (p.fall, p.rise) for p in read_written_verilog(swapped).paths} == ours
    apart = {name for name, (rise, fall) in ours.items() if abs(rise - fall) > entry_allowance(max(abs(rise), abs(fall)))}
    assert apart == SWAP_CAUGHT
    result = check(build, swapped)
    assert failing(result) == {name: ("rise", "fall") for name in SWAP_CAUGHT}
    assert not result.passes


@pytest.mark.parametrize("fault", [
    ("sky130_fd_sc_hd__nand2_1", "B", "rise", 2.0),
    ("sky130_fd_sc_hd__buf_1", "A", "fall", 0.5),
], ids=lambda f: f"{f[0].split('__')[1]}-{f[1]}-{f[2]}-x{f[3]}")
def test_a_delay_off_by_a_factor_of_2_is_caught_on_that_path_alone(build, at_case_corner, tmp_path, fault):
    cell, pin, edge, factor = fault
    faulty = tmp_path / f"{CASE_CORNER.name}.v"
    faulty.write_text(scale_delay(build.verilog(CASE_CORNER).read_text(), cell, pin, edge, factor))
    result = check(build, faulty)
    name = next(f.path.name for f in at_case_corner.figures if (f.path.cell, f.path.related_pin) == (cell, pin))
    assert at_case_corner.passes and failing(result) == {name: (edge,)}


def test_a_flipped_polarity_is_caught_by_value_on_that_path_alone(build, at_case_corner, tmp_path):
    """inv_1's path written +=>: the check drives the input the way the file says, the output moves the other way,
    and each number is judged against the other edge's delay."""
    faulty = tmp_path / f"{CASE_CORNER.name}.v"
    faulty.write_text(flip_polarity(build.verilog(CASE_CORNER).read_text(), "sky130_fd_sc_hd__inv_1", "A"))
    result = check(build, faulty)
    assert list(failing(result)) == ["sky130_fd_sc_hd__inv_1 A +=> Y"]


# ---- the verdict and its terms -------------------------------------------------------------------------

def _figure(name: str, written: tuple[float, float], measured: tuple[float, float]) -> PathFigure:
    path = SpecifyPath("c", name, "Y", False, *written, 1e-9, 1e-15, 1)
    return PathFigure(path, dict(zip(("rise", "fall"), measured)), {})


@pytest.mark.parametrize("edge", ["rise", "fall"])
@pytest.mark.parametrize("side", [1, -1], ids=["written-high", "written-low"])
def test_the_verdict_fails_on_one_number_just_past_its_allowance_and_passes_just_inside(edge, side):
    """Measured 10 ns and 100 ps (the 5 % and the 2 ps terms): written 0.99 of an allowance off passes, 1.01 fails,
    on each side and each edge, one path among paths that pass."""
    for measured in (10e-9, 100e-12):
        allowance = float(entry_allowance(measured))
        others = [_figure("B", (measured, measured), (measured, measured))]
        for ratio, passes in ((0.99, True), (1.01, False)):
            off = measured + side * ratio * allowance
            written = (off, measured) if edge == "rise" else (measured, off)
            figure = _figure("A", written, (measured, measured))
            result = VerilogCheck(Path("x.v"), 1.0, 25.0, (figure, *others))
            assert figure.passes is passes and result.passes is passes, (measured, ratio)
            assert figure.failing_edges == (() if passes else (edge,))


@pytest.mark.parametrize("order", [1, -1], ids=["slow-state-first", "slow-state-last"])
def test_each_edge_is_judged_at_its_own_slowest_state_in_either_order(order):
    """Two states of one path, each slowest on one edge: the figure takes the larger rise and the larger fall, each on
    its own, whichever state comes first."""
    path = SpecifyPath("c", "A", "Y", False, 2e-9, 4e-9, 1e-9, 1e-15, 1)
    written = WrittenVerilog(Path("x.v"), 1.0, 25.0, {}, None, 1e-9, {"c": VerilogModule("c", ("Y", "A", "B"), ("A", "B"), ("Y",), {}, (path,))})
    states = [("B=1", {"rise": 2e-9, "fall": 3e-9}), ("B=0", {"rise": 1e-9, "fall": 4e-9})][::order]
    arcs = tuple(BenchArc(f"s{k}", "c", "A", "Y", False, state, (), {}) for k, (state, _) in enumerate(states))
    bench = BenchLibrary(Path("x.v"), "x", 1.0, 25.0, None, arcs)
    (figure,) = figures_of(written, bench, {f"s{k}": delays for k, (_, delays) in enumerate(states)})
    assert figure.measured == {"rise": 2e-9, "fall": 4e-9} and figure.passes


@pytest.mark.parametrize("function", ["!A", "(!A) | (!B)", "A", "(A1 & A2) | !(B1 ^ C1)", "A B + C", "!(A & !B) & 1"])
def test_an_assign_reads_back_as_the_function_it_was_written_from(function):
    expr = parse_function(function)
    assert parse_verilog_expression(expr.verilog()) == expr
    assert parse_function(expr.liberty()) == expr


def test_an_assign_is_read_with_verilogs_precedence():
    pin = lambda name: Expr("pin", name=name)  # noqa: E731
    assert parse_verilog_expression("~A | B & C ^ D") == Expr("or", (Expr("not", (pin("A"),)), Expr("xor", (Expr("and", (pin("B"), pin("C"))), pin("D")))))
    for bad in ("A +", "(A", "A B", "~", "2"):
        with pytest.raises(ValueError, match="Verilog expression"):
            parse_verilog_expression(bad)


def test_a_check_of_no_paths_is_no_pass():
    assert not VerilogCheck(Path("x.v"), 1.0, 25.0, ()).passes


# ---- removed or garbled input --------------------------------------------------------------------------

GARBLED = {
    "specify line removed": (lambda t: remove_path(t, "sky130_fd_sc_hd__nand2_1", "B"), "Y depends on B but no specify path"),
    "specify line garbled": (lambda t: garble_path(t, "sky130_fd_sc_hd__inv_1", "A"), "cannot read the specify line"),
    "stimulus removed": (lambda t: remove_stimulus(t, "sky130_fd_sc_hd__buf_1", "A"), "cannot read the specify line"),
    "supply removed": (lambda t: remove_stated(t, "nom_voltage"), "states no nom_voltage"),
    "temperature garbled": (lambda t: garble_stated(t, "nom_temperature"), "cannot read the stated value"),
    "derate removed": (lambda t: remove_stated(t, "slew_derate_from_library"), "states no slew_derate_from_library"),
    "threshold removed": (lambda t: remove_stated(t, "slew_upper_threshold_pct_fall"), "states no slew_upper_threshold_pct_fall"),
    "supply pins removed": (lambda t: "".join(l for l in t.splitlines(True) if not l.startswith("// voltage_map")), "states no voltage_map"),
    "timescale removed": (lambda t: t.replace("`timescale 1ns / 1ps\n", ""), "before `timescale"),
    "polarity removed": (lambda t: t.replace("(A -=> Y)", "(A => Y)", 1), "has no polarity"),
    "assign garbled": (lambda t: t.replace("assign Y = ~A;", "assign Y = ~A +;", 1), "cannot read Verilog expression"),
    "endspecify removed": (lambda t: t.replace("  endspecify\n", "", 1), "no endspecify"),
}


@pytest.mark.parametrize("name", sorted(GARBLED))
def test_a_removed_or_garbled_input_is_an_error_naming_the_file(build, tmp_path, name):
    garble, message = GARBLED[name]
    text = build.verilog(CASE_CORNER).read_text()
    faulty = tmp_path / f"{CASE_CORNER.name}.v"
    faulty.write_text(garble(text))
    assert faulty.read_text() != text
    with pytest.raises(VerilogCheckError, match=message) as raised:
        read_written_verilog(faulty)
    assert str(faulty) in str(raised.value)


def test_a_missing_verilog_is_an_error(tmp_path):
    with pytest.raises(VerilogCheckError, match="no such Verilog file"):
        read_written_verilog(tmp_path / "none.v")


# ---- issue 47's case -----------------------------------------------------------------------------------

def test_the_verilog_at_the_ci_corner_meets_the_issues_direct_ngspice_delays(build):
    """shared/cases/c-verilog-specify: at 0.75 V, 30 C each arc's stated point is the case's (to its printed digits)
    and its (rise, fall) lies within max(5 %, 2 ps) of the case's output rise and output fall, in that order."""
    case = shared_case("c-verilog-specify")
    corner = Condition(case["vdd"], case["temperature"])
    written = read_written_verilog(build.verilog(corner))
    assert (written.vdd, written.temperature) == (corner.vdd, corner.temperature)
    paths = {(p.cell, f"{p.related_pin} -> {p.output_pin}"): p for p in written.paths}
    assert len(case["arc"]) == len(paths) == 5
    for arc in case["arc"]:
        path = paths[arc["cell"], arc["path"]]
        assert f"{path.input_transition:.5e}" == f"{arc['input_transition']:.5e}", path.name
        assert f"{path.load:.5e}" == f"{arc['load']:.5e}", path.name
        for written_delay, expected in ((path.rise, arc["output_rise"]), (path.fall, arc["output_fall"])):
            assert abs(written_delay - expected) <= entry_allowance(expected), (path.name, written_delay, expected)
