"""How far past its fitted grid a model may be written with --extrapolate, measured side by side.

For each side of the grid (supplies below and above it, temperatures below and above it), the specification's rungs
(charter.EXTRAPOLATION_VDD_RUNGS, EXTRAPOLATION_TEMPERATURE_RUNGS) are tried narrowest first. At a rung, every cell's
Liberty is written at the side's two far points (the rung past the side, at either end of the other axis's range)
and every entry is measured by the independent bench; the rung holds when every entry is within its allowance. A
side's margin is the last rung that holds before the first that does not (errors grow with the distance past the
grid), 0 where the narrowest does not: a corner past that side is refused even with --extrapolate. A grid corner
(past a supply side and a temperature side at once) is admitted only where both sides have a margin and every entry
holds at the point both margins past it. A far point the writer refuses (a region form at or below zero there, an
unwritable entry) does not hold.
"""
from __future__ import annotations

import math
import tempfile
from dataclasses import dataclass
from pathlib import Path

from hilo_corner.charter import EXTRAPOLATION_TEMPERATURE_RUNGS, EXTRAPOLATION_VDD_RUNGS
from hilo_corner.kit import find_kit, read_liberty_header
from hilo_corner.model import SIDES, ExtrapolationMargins, LibraryModel, OutOfRangeError
from hilo_corner.progress import Progress
from hilo_corner.sample import Condition
from hilo_corner.verify.compare import entry_errors
from hilo_corner.verify.figures import Build
from hilo_corner.verify.written import read_written
from hilo_corner.verify.bench import UntimedEdgeError
from hilo_corner.writers import UnwritableValueError
from hilo_corner.writers.liberty import render_liberty


@dataclass(frozen=True)
class FarPoint:
    """One written corner past the grid and what the bench found there."""
    corner: Condition
    entries: int
    failing: int
    worst: float  # the worst entry's error over its allowance; inf where the writer refused the corner or the bench could not time it
    refused: str = ""  # the writer's refusal or the bench's untimed edge, if any

    @property
    def holds(self) -> bool:
        return not self.refused and self.failing == 0


def rungs(side: str) -> tuple[float, ...]:
    return EXTRAPOLATION_VDD_RUNGS if side.startswith("vdd") else EXTRAPOLATION_TEMPERATURE_RUNGS


def past(model: LibraryModel, side: str, distance: float) -> float:
    """The supply or temperature `distance` past the grid's edge on `side`."""
    (v_low, v_high), (t_low, t_high) = model.vdd_range, model.temperature_range
    edge = {"vdd_below": v_low, "vdd_above": v_high, "temperature_below": t_low, "temperature_above": t_high}[side]
    return edge - distance if side.endswith("below") else edge + distance


def far_points(model: LibraryModel, side: str, distance: float) -> tuple[Condition, Condition]:
    """The side's far edge at `distance` past the grid, at both ends of the other axis's range."""
    value = past(model, side, distance)
    if side.startswith("vdd"):
        return Condition(value, model.temperature_range[0]), Condition(value, model.temperature_range[1])
    return Condition(model.vdd_range[0], value), Condition(model.vdd_range[1], value)


def rung_verdict(points: list[FarPoint]) -> tuple[float, bool]:
    """(the worst entry's error over its allowance at any of the rung's far points, whether every one holds)."""
    return max(p.worst for p in points), all(p.holds for p in points)


def side_margin(tried: list[tuple[float, bool]]) -> float:
    """The last rung that holds before the first that does not, the rungs narrowest first; 0 if the first fails."""
    margin = 0.0
    for rung, holds in tried:
        if not holds:
            break
        margin = rung
    return margin


class MarginBench:
    """Writes a build's Liberty at corners past its grid and measures every entry with the bench."""

    def __init__(self, build: Build, workers: int, folder: Path):
        self.build, self.workers, self.folder = build, workers, folder
        sample = build.sample
        self.header = read_liberty_header(find_kit(sample.kit).liberty(library=sample.library), ())

    def measure(self, corner: Condition) -> FarPoint:
        sample, model = self.build.sample, self.build.model
        path = self.folder / f"{corner.name}.lib"
        try:
            path.write_text(render_liberty(model, self.header, sample.library, list(model.cells), corner, True, sample.left_out))
        except (OutOfRangeError, UnwritableValueError) as refusal:
            return FarPoint(corner, 0, 0, math.inf, str(refusal))
        try:
            measured = self.build.bench(path, self.workers)
        except UntimedEdgeError as untimed:  # the cell does not switch there: the corner fails, its side holds nothing
            return FarPoint(corner, 0, 0, math.inf, f"the bench could not time it: {untimed}")
        errors = entry_errors(read_written(path), measured)
        if not errors:
            raise ValueError(f"{path}: the bench measured no entry")
        return FarPoint(corner, len(errors), sum(not e.passes for e in errors), max(e.bound_ratio for e in errors))


def measure_margins(build: Build, workers: int, run: str) -> ExtrapolationMargins:
    """Every side's margin and the admitted grid corners, with the worst entry of each rung tried; `run` names the
    run for the model and the report."""
    model = build.model
    measured: dict[str, tuple[tuple[float, float], ...]] = {}
    margins: dict[str, float] = {}
    progress = Progress("extrapolation margins, far points", 2 * sum(len(rungs(side)) for side in SIDES))
    with tempfile.TemporaryDirectory(prefix="margins-", dir=build.paths.root) as folder:
        bench = MarginBench(build, workers, Path(folder))
        for side in SIDES:
            tried = []
            for rung in rungs(side):
                points = []
                for corner in far_points(model, side, rung):
                    points.append(bench.measure(corner))
                    progress.advance(failed=not points[-1].holds)
                tried.append((rung, *rung_verdict(points)))
                if not tried[-1][2]:
                    break
            measured[side] = tuple((rung, worst) for rung, worst, _ in tried)
            margins[side] = side_margin([(rung, holds) for rung, _, holds in tried])
        corners = []
        for v_side in SIDES[:2]:
            for t_side in SIDES[2:]:
                if margins[v_side] > 0 and margins[t_side] > 0:
                    point = bench.measure(Condition(past(model, v_side, margins[v_side]), past(model, t_side, margins[t_side])))
                    key = f"{v_side}+{t_side}"
                    measured[key] = ((0.0, point.worst),)
                    if point.holds:
                        corners.append(key)
        progress.close()
    return ExtrapolationMargins(**margins, corners=tuple(corners), measured=measured, measured_by=run)
