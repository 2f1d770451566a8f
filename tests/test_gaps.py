"""GAPS.md is the one list of what is not met: each row is a figure tied to a strict-xfail test (a left-out group's
row through the sample's `left_out`, whose rows test_figures.py writes anyway and measures under that row), or a
mission cell or item that is not built (tests/test_mission.py holds those to the build); no test cites a missing
row."""
import re
import tomllib
from pathlib import Path

import pytest

from gaps import GAPS, gap

TESTS = Path(__file__).resolve().parent
SAMPLES = sorted((TESTS.parent / "config").glob("*.toml"))


def left_out_rows() -> set[str]:
    """The rows the samples' cuts name: each is tied to test_figures.py's strict xfail over the sample's cuts."""
    return {cut["gap"] for path in SAMPLES for cut in tomllib.loads(path.read_text()).get("left_out", [])}


def test_every_gaps_row_has_a_strict_xfail_test_or_is_an_unbuilt_mission_item():
    rows = dict(re.findall(r"^\|\s*(G\d+)\s*\|(.*)$", GAPS.read_text(), re.MULTILINE))
    used = {m for f in TESTS.glob("test_*.py") for m in re.findall(r'gap\("(G\d+)"\)', f.read_text())} | left_out_rows()
    mission = {row for row, text in rows.items() if re.search(r"mission (cell|item)", text)}
    assert not used & mission, f"rows both a figure's xfail and a mission item: {sorted(used & mission)}"
    assert set(rows) <= used | mission, f"GAPS.md rows without a test: {sorted(set(rows) - used - mission)}"


def test_a_test_cannot_cite_a_row_that_is_not_there():
    with pytest.raises(KeyError, match="G999"):
        gap("G999")


def test_every_cut_names_a_row_of_gaps():
    rows = set(re.findall(r"^\|\s*(G\d+)\s*\|", GAPS.read_text(), re.MULTILINE))
    assert left_out_rows() and left_out_rows() <= rows
