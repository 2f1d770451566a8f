"""A figure not yet met is a row of GAPS.md; its test runs as a strict xfail tied to that row."""
import re
from pathlib import Path

import pytest

GAPS = Path(__file__).resolve().parent.parent / "GAPS.md"


def gap(row_id: str):
    """xfail(strict) naming the GAPS.md row: the test fails once the figure is met and the row stays."""
    rows = dict(re.findall(r"^\|\s*(G\d+)\s*\|(.*)$", GAPS.read_text(), re.MULTILINE))
    if row_id not in rows:
        raise KeyError(f"{row_id} is not a row of {GAPS}")
    return pytest.mark.xfail(strict=True, reason=f"GAPS.md {row_id}:{rows[row_id]}")
