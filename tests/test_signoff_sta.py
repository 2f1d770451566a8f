"""Sign-off checks of what we write, by other tools: OpenSTA, Yosys and Icarus Verilog.

The build folder comes from HILO_BUILD (default `build`, what `make lib` fills).
"""
from __future__ import annotations

import os
import re
import subprocess
from pathlib import Path

import numpy as np
import pytest

from under_test import SAMPLE

from hilo_corner.charter import SDF_ABSOLUTE, SDF_RELATIVE
from hilo_corner.logic import parse_function, truth_table
from hilo_corner.model import LibraryModel
from hilo_corner.netlist import parse_netlist
from hilo_corner.verify.sta import read_check
from hilo_corner.verify.yosys import library_cell_names, map_design
from hilo_corner.writers import WrittenTable
from hilo_corner.writers.sdf import Boundary, interpolate, write_sdf

BUILD = Path(os.environ.get("HILO_BUILD", "build"))
CASES = Path(__file__).resolve().parent / "cases"
DECODER, DECODER_TOP = CASES / "decoder2to4.v", "decoder2to4"
CORNERS = {c.name: c for c in SAMPLE.corners}
# Off-grid boundary on purpose, so both interpolation and the load sum are exercised; the second
# drives the tables past their edges (5 ps < 10 ps, 300 fF > 181 fF) to compare extrapolation.
BOUNDARY = Boundary(input_transition=37e-12, output_load=6.5e-15)
BEYOND_GRID = Boundary(input_transition=5e-12, output_load=300e-15)

def merged(corner: str) -> Path:
    return BUILD / "lib" / f"{corner}.lib"


def liberty_files() -> list[Path]:
    lib = BUILD / "lib"
    return sorted(lib.glob("*.lib")) + sorted(lib.glob("*/*.lib"))


@pytest.fixture(scope="module")
def model() -> LibraryModel:
    return LibraryModel.load(BUILD / "model.json")


@pytest.fixture(scope="module")
def mapped(tmp_path_factory):
    """corner -> the decoder mapped with that corner's merged library, mapped on first use, so one
    broken corner fails only its own tests."""
    folder = tmp_path_factory.mktemp("mapped")
    done: dict[str, Path] = {}

    def get(corner: str) -> Path:
        if corner not in done:
            done[corner] = map_design(DECODER, merged(corner), DECODER_TOP, folder / f"{corner}.v")
        return done[corner]

    return get


# (a) every Liberty file on its own: per-cell files of a corner share the library name, and OpenSTA
# warns when a library name is read twice, so they cannot share one run.
@pytest.mark.parametrize("liberty", liberty_files(), ids=lambda p: str(p.relative_to(BUILD)))
def test_liberty_reads_without_warnings(liberty: Path):
    result = read_check([liberty])
    assert result.warnings == [] and result.errors == [], result.output


@pytest.mark.parametrize("corner", list(CORNERS))
def test_merged_library_defines_each_cell_once(corner: str, model: LibraryModel):
    # OpenSTA takes a repeated cell silently, but ABC aborts on it: this is where it is caught.
    assert sorted(library_cell_names(merged(corner))) == sorted(model.cells)


# (b) the decoder maps (abc -liberty) onto library cells only, and OpenSTA reads netlist, library and our SDF.
@pytest.mark.parametrize("corner", list(CORNERS))
def test_decoder_maps_and_reads_with_sdf(corner: str, model, mapped, tmp_path):
    netlist = parse_netlist(mapped(corner), DECODER_TOP)
    counts = netlist.cells
    assert set(counts) <= set(model.cells)
    assert counts["sky130_fd_sc_hd__inv_1"] > 0 and counts["sky130_fd_sc_hd__nand2_1"] > 0
    sdf = tmp_path / "decoder.sdf"
    paths = write_sdf(netlist, model, CORNERS[corner], sdf, BOUNDARY)
    result = read_check([merged(corner)], mapped(corner), DECODER_TOP, sdf, BOUNDARY.input_transition, BOUNDARY.output_load)
    assert result.warnings == [] and result.errors == [], result.output
    cell_arcs = re.search(r"^cell arcs\s+(\d+)\s+(\d+)\s+(\d+)", result.output, re.M)
    assert cell_arcs and int(cell_arcs[1]) == int(cell_arcs[2]) == len(paths) and int(cell_arcs[3]) == 0
    # With the SDF read, OpenSTA's edge delays are ours to its 1 fs print resolution, or to the single-precision
    # float it keeps delays in, whichever is coarser (3e-8 relative at the 0.5 ms delays of 0.43 V).
    edges = result.edges()
    for p in paths:
        assert edges[(f"{p.instance}/{p.input_pin}", f"{p.instance}/{p.output_pin}")] == pytest.approx((p.rise, p.fall), rel=float(np.finfo(np.float32).eps), abs=1e-15)


# (c) our SDF numbers against OpenSTA's own Liberty lookup for the same instances and boundary.
@pytest.mark.parametrize("boundary", [BOUNDARY, BEYOND_GRID], ids=["inside", "beyond"])
@pytest.mark.parametrize("corner", list(CORNERS))
def test_sdf_agrees_with_opensta(corner: str, boundary: Boundary, model, mapped, tmp_path):
    netlist = parse_netlist(mapped(corner), DECODER_TOP)
    paths = write_sdf(netlist, model, CORNERS[corner], tmp_path / "decoder.sdf", boundary)
    result = read_check([merged(corner)], mapped(corner), DECODER_TOP, None, boundary.input_transition, boundary.output_load)
    assert result.warnings == [] and result.errors == [], result.output
    sta = result.edges()
    assert len(sta) == len(paths)
    worst = 0.0
    for p in paths:
        for ours, theirs in zip((p.rise, p.fall), sta[(f"{p.instance}/{p.input_pin}", f"{p.instance}/{p.output_pin}")]):
            assert abs(ours - theirs) <= max(SDF_RELATIVE * abs(theirs), SDF_ABSOLUTE), (p, theirs)
            worst = max(worst, abs(ours - theirs))
    print(f"{corner}: worst |SDF - OpenSTA| = {worst * 1e15:.2f} fs over {len(paths)} arcs")


def test_interpolation_is_exact_on_the_grid_and_linear_outside():
    index_1, index_2 = (1.0, 2.0, 4.0), (10.0, 20.0)
    table = np.array([[a + 0.1 * b for b in index_2] for a in index_1])  # a plane: bilinear is exact
    assert interpolate(WrittenTable(index_1, index_2, table), 2.0, 20.0) == pytest.approx(4.0, rel=1e-6, abs=0)
    assert interpolate(WrittenTable(index_1, index_2, table), 3.0, 15.0) == pytest.approx(4.5, rel=1e-6, abs=0)
    assert interpolate(WrittenTable(index_1, index_2, table), 0.0, 40.0) == pytest.approx(4.0, rel=1e-6, abs=0)
    assert interpolate(WrittenTable(index_1, index_2, table), 8.0, 5.0) == pytest.approx(8.5, rel=1e-6, abs=0)
    # a product is bilinear in each cell, but not across cells: exact at the cell's own (x, y)
    product = np.array([[a * b for b in index_2] for a in index_1])
    assert interpolate(WrittenTable(index_1, index_2, product), 3.0, 15.0) == pytest.approx(45.0, rel=1e-6, abs=0)
    assert interpolate(WrittenTable(index_1, index_2, product), 1.5, 12.0) == pytest.approx(18.0, rel=1e-6, abs=0)


def test_liberty_functions():
    assert parse_function("(!A) | (!B)").verilog() == "(~A | ~B)"
    assert truth_table(parse_function("A B + C'"), ("A", "B", "C")) == (True, False, True, False, True, False, True, True)
    assert truth_table(parse_function("!(A&B)"), ("A", "B")) == truth_table(parse_function("A' + B'"), ("A", "B"))


# Icarus: the cell models parse, and the mapped decoder simulated with them decodes, with the
# inverter's specify delay visible on its output.
TESTBENCH = """
`timescale 1ns / 1ps
module tb;
  reg [1:0] a;
  wire [3:0] y;
  decoder2to4 dut (.a(a), .y(y));
  reg ia;
  wire iy;
  sky130_fd_sc_hd__inv_1 inv (.A(ia), .Y(iy));
  integer k;
  initial begin
    ia = 0;
    for (k = 0; k < 4; k = k + 1) begin
      a = k; #5 $display("DECODE %0d %b", k, y);
    end
    #5 ia = 1;
    @(negedge iy) $display("INV_FALL %0.3f", $realtime - 25.0);
    $finish;
  end
endmodule
"""


def test_verilog_models_simulate(mapped, tmp_path):
    """Icarus reads the build's written Verilog and applies its specify delays; the delays themselves are checked by
    value in ngspice by tests/test_verilog_check.py."""
    corner = next(iter(CORNERS.values()))
    cells = BUILD / "verilog" / f"{corner.name}.v"
    (tmp_path / "tb.v").write_text(TESTBENCH)
    binary = tmp_path / "sim"
    subprocess.run(
        ["iverilog", "-gspecify", "-o", str(binary), str(tmp_path / "tb.v"), str(mapped(corner.name)), str(cells)],
        check=True, capture_output=True, text=True,
    )
    out = subprocess.run(["vvp", "-n", str(binary)], check=True, capture_output=True, text=True).stdout
    decoded = dict(re.findall(r"DECODE (\d) ([01]{4})", out))
    assert decoded == {str(k): format(1 << k, "04b") for k in range(4)}
    fall = re.search(r"\(A -=> Y\) = \([\d.]+, ([\d.]+)\)", cells.read_text())[1]
    assert float(re.search(r"INV_FALL ([\d.]+)", out)[1]) == pytest.approx(float(fall), abs=1e-3)
