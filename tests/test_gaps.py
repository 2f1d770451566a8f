"""GAPS.md is the one list of what is not met: each row is a figure tied to a strict-xfail test or a mission cell or
item that is not built (tests/test_mission.py holds those to the build), and no test cites a missing row."""
import re
from pathlib import Path

import pytest

from gaps import GAPS, gap

TESTS = Path(__file__).resolve().parent


def test_every_gaps_row_has_a_strict_xfail_test_or_is_an_unbuilt_mission_item():
    rows = dict(re.findall(r"^\|\s*(G\d+)\s*\|(.*)$", GAPS.read_text(), re.MULTILINE))
    used = {m for f in TESTS.glob("test_*.py") for m in re.findall(r'gap\("(G\d+)"\)', f.read_text())}
    mission = {row for row, text in rows.items() if re.search(r"mission (cell|item)", text)}
    assert not used & mission, f"rows both a figure's xfail and a mission item: {sorted(used & mission)}"
    assert set(rows) <= used | mission, f"GAPS.md rows without a test: {sorted(set(rows) - used - mission)}"


def test_a_test_cannot_cite_a_row_that_is_not_there():
    with pytest.raises(KeyError, match="G999"):
        gap("G999")
