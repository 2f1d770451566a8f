"""The extrapolation margins (verify/margins.py): the rule on made-up verdicts, the far points on the build's grid, one
side measured afresh on the build under test, and the committed report's table of every side."""
from __future__ import annotations

import math
import os
import re
from pathlib import Path

import pytest
from gaps import gap
from under_test import SAMPLE

from hilo_corner.charter import EXTRAPOLATION_TEMPERATURE_RUNGS, EXTRAPOLATION_VDD_RUNGS
from hilo_corner.model import SIDES
from hilo_corner.report import EXTRAPOLATION_HEADING
from hilo_corner.sample import Condition
from hilo_corner.verify.bench import BenchError, UntimedEdgeError
from hilo_corner.verify.margins import FarPoint, MarginBench, far_points, rung_verdict, rungs, side_margin

ROOT = Path(__file__).resolve().parent.parent
REGIONS = ROOT / "reports" / "regions.md"


@pytest.mark.parametrize("tried, margin", [
    ([(0.0125, False)], 0.0),
    ([(0.0125, True), (0.025, False)], 0.0125),
    ([(0.0125, True), (0.025, True), (0.05, False)], 0.025),
    ([(0.0125, True), (0.025, True), (0.05, True)], 0.05),
    ([(0.0125, False), (0.025, True)], 0.0),  # a wider rung holding past one that does not earns nothing
])
def test_a_sides_margin_is_the_last_rung_that_holds_before_the_first_that_does_not(tried, margin):
    assert side_margin(tried) == margin


def test_a_rung_holds_only_where_every_far_point_holds_and_reports_the_worst_in_either_order():
    cold, hot = Condition(0.3875, -40.0), Condition(0.3875, 125.0)
    held, missed = FarPoint(cold, 980, 0, 0.8), FarPoint(hot, 980, 3, 1.7)
    refused = FarPoint(hot, 0, 0, float("inf"), "the weak form's delay is -1e-9 s there")
    assert rung_verdict([held, missed]) == rung_verdict([missed, held]) == (1.7, False)
    assert rung_verdict([held, FarPoint(hot, 980, 0, 0.9)]) == (0.9, True)
    assert rung_verdict([FarPoint(hot, 980, 0, 0.9), held]) == (0.9, True)
    assert rung_verdict([held, refused]) == (float("inf"), False)
    assert not refused.holds and FarPoint(hot, 980, 0, 1.0).holds and not FarPoint(hot, 980, 1, 1.01).holds


def test_the_rungs_are_the_specifications_narrowest_first():
    assert rungs("vdd_below") == rungs("vdd_above") == EXTRAPOLATION_VDD_RUNGS == tuple(sorted(EXTRAPOLATION_VDD_RUNGS))
    assert rungs("temperature_below") == rungs("temperature_above") == EXTRAPOLATION_TEMPERATURE_RUNGS
    assert EXTRAPOLATION_TEMPERATURE_RUNGS == tuple(sorted(EXTRAPOLATION_TEMPERATURE_RUNGS))


def test_far_points_lie_the_rung_past_each_side_at_both_ends_of_the_other_axis(build):
    model = build.model
    (v0, v1), (t0, t1) = model.vdd_range, model.temperature_range
    assert far_points(model, "vdd_below", 0.0125) == (Condition(v0 - 0.0125, t0), Condition(v0 - 0.0125, t1))
    assert far_points(model, "vdd_above", 0.025) == (Condition(v1 + 0.025, t0), Condition(v1 + 0.025, t1))
    assert far_points(model, "temperature_below", 6.25) == (Condition(v0, t0 - 6.25), Condition(v1, t0 - 6.25))
    assert far_points(model, "temperature_above", 12.5) == (Condition(v0, t1 + 12.5), Condition(v1, t1 + 12.5))


def test_one_side_measured_afresh(build, tmp_path):
    """The narrowest rung above the grid's supplies, every entry of every cell at both far points benched: each far
    point's verdict follows its entries, and where the build's model has its margins measured, this measure is
    the one stored (the same runs, from the cache)."""
    bench = MarginBench(build, len(os.sched_getaffinity(0)), tmp_path)
    arcs = sum(len(cell.arcs) for cell in build.model.cells.values())
    points = [bench.measure(corner) for corner in far_points(build.model, "vdd_above", EXTRAPOLATION_VDD_RUNGS[0])]
    for point in points:
        assert not point.refused, point
        assert point.entries == 4 * 7 * 7 * arcs  # above the grid no timing group is cut
        assert point.holds == (point.failing == 0) == (point.worst <= 1.0), point
    stored = build.model.margins.measured.get("vdd_above")
    if stored:
        assert stored[0] == (EXTRAPOLATION_VDD_RUNGS[0], max(p.worst for p in points))


def test_a_far_point_the_bench_cannot_time_fails_its_side(build, tmp_path, monkeypatch):
    """A cell that stops switching past the grid (the bench's run never crosses a threshold the file times): the far
    point fails with the bench's message, never holds, and only that error is taken so."""
    bench = MarginBench(build, 1, tmp_path)
    corner = far_points(build.model, "temperature_below", EXTRAPOLATION_TEMPERATURE_RUNGS[0])[0]

    def untimed(path, workers):
        raise UntimedEdgeError(f"{path}: deck x still lacks .meas slew_nand4b_4_d")

    monkeypatch.setattr(build, "bench", untimed)
    point = bench.measure(corner)
    assert not point.holds and point.worst == math.inf and "still lacks .meas slew_nand4b_4_d" in point.refused
    assert rung_verdict([point, FarPoint(corner, 196, 0, 0.5)]) == (math.inf, False)

    def unreadable(path, workers):
        raise BenchError(f"{path}: cannot read voltage_unit")

    monkeypatch.setattr(build, "bench", unreadable)
    with pytest.raises(BenchError, match="cannot read voltage_unit"):
        bench.measure(corner)


if SAMPLE.measure_margins:  # only a sample that measures its margins can say (the default one; GAPS.md G51 names it)
    @pytest.mark.parametrize("side", [pytest.param(side, marks=gap("G51")) for side in SIDES])
    def test_every_side_of_the_grid_has_a_margin(build, side):
        """The mission's "outside: extrapolation, said so": at least the narrowest rung past every side holds."""
        margins = build.model.margins
        if not margins.measured:
            raise ValueError(f"{build.paths.model}: the margins were not measured ({margins.measured_by})")
        assert margins.of(side) >= rungs(side)[0], margins.describe(side)


def test_the_committed_report_gives_every_sides_margin_and_its_run():
    text = REGIONS.read_text()
    if EXTRAPOLATION_HEADING not in text:
        raise ValueError(f"{REGIONS}: no section {EXTRAPOLATION_HEADING!r}")
    section = text.split(EXTRAPOLATION_HEADING, 1)[1].split("\n## ", 1)[0]
    assert "hilo-corner margins" in section.split("\n", 2)[1]
    for side in SIDES:
        row = re.search(rf"^\| {side} \| ([0-9.]+) [VC] \| (.+) \|$", section, re.MULTILINE)
        assert row and row.group(2) != "none", side
    assert re.search(r"^Grid corners admitted past both axes at once: .+\.$", section, re.MULTILINE)
