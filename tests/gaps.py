"""A figure not yet met is a row of GAPS.md; its test runs as a strict xfail tied to that row.

The xfail counts only the figure's own miss, an AssertionError: any other exception (a crash, a patch that does not
apply, a missing report or input file) fails the test, since a check that cannot run is never a listed miss. A gap-tied
test states what it needs to run with `require`, which raises CannotJudge, not an AssertionError."""
import re
from pathlib import Path

import pytest

GAPS = Path(__file__).resolve().parent.parent / "GAPS.md"


class CannotJudge(RuntimeError):
    """What a gap-tied test needs to judge its figure is not there: a failure, never the listed miss."""


def require(condition: bool, message: str) -> None:
    """A gap-tied test's precondition (not its figure): unmet, the test fails rather than counting as the miss."""
    if not condition:
        raise CannotJudge(message)


def gap_rows(gaps: Path = GAPS) -> dict[str, str]:
    """Row id -> the rest of its line, for every row of the list."""
    return dict(re.findall(r"^\|\s*(G\d+)\s*\|(.*)$", gaps.read_text(), re.MULTILINE))


def gap(row_id: str, gaps: Path = GAPS):
    """xfail(strict) naming the GAPS.md row, on the figure's AssertionError alone: the test fails once the figure is
    met (and the row stays), and on any other exception."""
    rows = gap_rows(gaps)
    if row_id not in rows:
        raise KeyError(f"{row_id} is not a row of {gaps}")
    return pytest.mark.xfail(strict=True, raises=AssertionError, reason=f"GAPS.md {row_id}:{rows[row_id]}")
