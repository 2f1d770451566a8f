"""GAPS.md is the one list of figures not yet met: each row is tied to a test, no test to a missing row."""
import re
from pathlib import Path

import pytest

from gaps import GAPS, gap

TESTS = Path(__file__).resolve().parent


def test_every_gaps_row_has_a_strict_xfail_test():
    rows = re.findall(r"^\|\s*(G\d+)\s*\|", GAPS.read_text(), re.MULTILINE)
    used = {m for f in TESTS.glob("test_*.py") for m in re.findall(r'gap\("(G\d+)"\)', f.read_text())}
    assert set(rows) <= used, f"GAPS.md rows without a test: {sorted(set(rows) - used)}"


def test_a_test_cannot_cite_a_row_that_is_not_there():
    with pytest.raises(KeyError, match="G999"):
        gap("G999")
