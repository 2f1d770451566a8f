"""Every cell the mission names is characterised by the default sample, or stands in GAPS.md as not built; a row
whose cell the sample now has fails its strict xfail, so the row must go."""
from __future__ import annotations

import tomllib
from pathlib import Path

import pytest
from gaps import gap

from hilo_corner.sample import DEFAULT_SAMPLE, load_sample

MISSION = Path(__file__).resolve().parent / "cases" / "mission.toml"
# The rows of cells not built yet (issues 18, 19 and 20 build them).
UNBUILT = {
    "sky130_fd_sc_hd__a2111oi_1": gap("G9"),
    "sky130_fd_sc_hd__mux2i_2": gap("G10"),
    "sky130_fd_sc_hd__fa_1": gap("G11"),
    "sky130_fd_sc_hd__xnor3_1": gap("G12"),
    "sky130_fd_sc_hd__nand4b_4": gap("G13"),
    "sky130_fd_sc_hd__o32ai_2": gap("G14"),
    "sky130_fd_sc_hd__ebufn_8": gap("G15"),
}


def mission_cells() -> list[str]:
    return tomllib.loads(MISSION.read_text())["cells"]


@pytest.mark.parametrize(
    "cell", [pytest.param(c, marks=UNBUILT[c]) if c in UNBUILT else c for c in mission_cells()]
)
def test_mission_cell_is_characterised_by_the_default_sample(cell):
    assert cell in load_sample(DEFAULT_SAMPLE).cells


def test_every_unbuilt_cell_is_named_by_its_gaps_row():
    assert len(mission_cells()) == 11 and set(UNBUILT) <= set(mission_cells())
    for cell, mark in UNBUILT.items():
        assert cell in mark.kwargs["reason"], (cell, mark.kwargs["reason"])
