"""CI's own wall time, judged in the run that measured it. .ci/run notes when it started, runs on the
specification's cores ([ci] cores) and, after `make test`, calls

    python tests/ci_time.py STARTED

with STARTED its start in seconds since the epoch. The figures are tests/cases/spec.toml's [ci]: `minutes` (the
charter's) and `target_minutes` (issue 14's). A figure missed that stands in GAPS.md (the row named in FIGURES) is a
listed miss; a figure missed and not listed fails, and so does a run on other cores than the specification's or a
start that does not parse: a figure that cannot be measured is never a pass. A wall time moves with the host's other
work, so a listed figure met once is reported, not failed: its row goes when runs on a quiet machine meet it."""
from __future__ import annotations

import os
import sys
import time
import tomllib
from dataclasses import dataclass
from pathlib import Path

from gaps import GAPS, gap_rows

ROOT = Path(__file__).resolve().parent.parent
SPEC = tomllib.loads((ROOT / "tests" / "cases" / "spec.toml").read_text())
CORES = SPEC["ci"]["cores"]
# Each [ci] figure in minutes, with the GAPS.md row that lists it while it is missed.
FIGURES = {"minutes": (SPEC["ci"]["minutes"], "G58"), "target_minutes": (SPEC["ci"]["target_minutes"], "G59")}


@dataclass(frozen=True)
class CiTime:
    lines: tuple[str, ...]
    passes: bool


def minutes_and_seconds(seconds: float) -> str:
    return f"{int(seconds) // 60} min {int(seconds) % 60} s"


def judge(seconds: float, cores: int, listed: set[str]) -> CiTime:
    """The verdict on a CI run of `seconds` on `cores` cores, with `listed` the GAPS.md row ids."""
    if cores != CORES:
        return CiTime((f"CI wall time {minutes_and_seconds(seconds)} on {cores} cores: the specification's figures are on "
                       f"{CORES} cores, so none is judged",), False)
    lines, passes = [], True
    for key, (limit, row) in FIGURES.items():
        head = f"CI wall time {minutes_and_seconds(seconds)} on {cores} cores against [ci] {key} = {limit}:"
        if seconds <= limit * 60:
            lines.append(f"{head} within" + (f" (GAPS.md {row} lists it as missed: it goes once quiet runs meet it)" if row in listed else ""))
        elif row in listed:
            lines.append(f"{head} over, a listed miss (GAPS.md {row})")
        else:
            lines.append(f"{head} over, and no GAPS.md row lists it ({row})")
            passes = False
    return CiTime(tuple(lines), passes)


def main(argv: list[str]) -> int:
    try:
        started = float(argv[0])
    except (IndexError, ValueError):
        print(f"ci_time.py: expected the CI's start in seconds since the epoch, got {argv}", file=sys.stderr)
        return 2
    verdict = judge(time.time() - started, len(os.sched_getaffinity(0)), set(gap_rows(GAPS)))
    print("\n".join(verdict.lines))
    return 0 if verdict.passes else 1


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
