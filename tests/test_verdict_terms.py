"""Issue 48's case (shared/cases/c-verdict-terms): planted path results, a worst entry and a shipped median, each run
on the verdict and figure functions the gates themselves call (tests/test_path.py, tests/test_figures.py), against
the verdict or value the case gives."""
from __future__ import annotations

import pytest
from shared_cases import shared_case

from hilo_corner.sample import Condition
from hilo_corner.verify.compare import EntryError
from hilo_corner.verify.figures import PointFigure, ShippedFigure
from hilo_corner.verify.path import PathResult, failing_paths

CASE = "c-verdict-terms"
CORNER = Condition(1.8, 25.0)


def entries(name: str) -> list[dict]:
    found = shared_case(CASE).get(name)
    if not found:
        raise ValueError(f"{CASE}: no [[{name}]] entry")
    return found


def path_result(corner: Condition, planted: dict) -> PathResult:
    return PathResult(corner.name, corner, planted["sta_rise"], planted["sta_fall"], planted["spice_rise"], planted["spice_fall"], "")


def test_each_planted_path_gets_the_cases_verdict():
    for planted in entries("path"):
        assert path_result(CORNER, planted).passes is planted["passes"], planted["name"]
        assert (failing_paths([path_result(CORNER, planted)], [CORNER.name]) == []) is planted["passes"], planted["name"]


def test_each_planted_set_of_corners_gets_the_cases_verdict():
    for planted in entries("path_corners"):
        corners = [Condition(1.8, 25.0 + 10 * n) for n in range(len(planted["corners"]))]
        results = [path_result(c, p) for c, p in zip(corners, planted["corners"])]
        names = [c.name for c in corners]
        assert (failing_paths(results, names) == []) is planted["passes"], planted["name"]
        assert (failing_paths(results[::-1], names) == []) is planted["passes"], planted["name"]


def test_the_worst_entry_is_the_cases_in_both_orders():
    """Each score an entry's error over its allowance: a 1 ns value, allowed 5 % of it."""
    for planted in entries("worst"):
        for scores in (planted["scores"], planted["reversed"]):
            errors = [EntryError("c", "A", "cell_rise", (n, 0), 1e-9 * (1 + 0.05 * s), 1e-9) for n, s in enumerate(scores)]
            worst = PointFigure(CORNER, "planted", errors, []).worst
            assert worst.bound_ratio == pytest.approx(planted["worst"], rel=1e-9, abs=0), planted["name"]


def test_the_shipped_median_is_the_cases_not_the_mean():
    for planted in entries("median"):
        errors = [EntryError("c", "A", "cell_rise", (n, 0), 1e-9 * (1 + e), 1e-9) for n, e in enumerate(planted["errors"])]
        median = ShippedFigure("planted", errors, extracted=False).median
        assert median == pytest.approx(planted["median"], rel=1e-9, abs=0), planted["name"]
        assert median != pytest.approx(planted["mean"], rel=1e-3, abs=0), planted["name"]
