"""Whole path: OpenSTA with the written library against the same chain in ngspice, within 10 %."""
import os
from pathlib import Path

import pytest

from hilo_corner.kit import find_kit, read_liberty_header
from hilo_corner.sample import load_sample
from hilo_corner.spice.runner import RunSettings, RunStats
from hilo_corner.verify.path import PathCase, check_paths

BUILD = Path(os.environ.get("HILO_BUILD", "build"))
CASE = PathCase(
    verilog=Path(__file__).resolve().parent / "cases" / "chain.v",
    driven="in",
    output="out",
    tied_high=("en",),
    input_transition=50e-12,
    load=10e-15,
)
CELLS = ("sky130_fd_sc_hd__inv_1", "sky130_fd_sc_hd__nand2_1")
BOUND = 0.10
LIBRARIES = {p.stem: p for p in sorted((BUILD / "lib").glob("*.lib"))}
CORNERS = {c.name: c for c in load_sample().corners}


@pytest.fixture(scope="module")
def results():
    kit = find_kit("sky130A")
    header = read_liberty_header(kit.liberty(), CELLS)
    settings = RunSettings(build_dir=BUILD.resolve(), spinit=kit.spinit, workers=os.cpu_count() or 1)
    return {r.corner: r for r in check_paths(kit, header, CASE, {CORNERS[n]: p for n, p in LIBRARIES.items()}, settings, RunStats())}


@pytest.mark.parametrize("corner", sorted(LIBRARIES))
def test_path_delay_within_bound(results, corner):
    r = results[corner]
    detail = (
        f"{corner}: rise sta {r.sta_rise * 1e12:.1f} ps / spice {r.spice_rise * 1e12:.1f} ps ({r.error_rise:+.1%}); "
        f"fall sta {r.sta_fall * 1e12:.1f} ps / spice {r.spice_fall * 1e12:.1f} ps ({r.error_fall:+.1%})"
    )
    print(detail)
    assert abs(r.error_rise) <= BOUND, detail
    assert abs(r.error_fall) <= BOUND, detail
