"""The unified logical-effort model checked as a model: its own delay D against direct runs.

A prediction is what the fitted region forms alone give at (V, T) for an arc edge at the nominal entry (the fastest
input, the fourth training load, where g is taken): the pulling device's region, D (blended in log across a boundary
band) and 1/g = tau / D with the region's tau. Neither the node values nor the tables enter it.

The direct delay comes from the verification bench's own testbench: the corner's Liberty is written at (V, T) for
every cell, the bench reads it (supply, temperature, pins, wiring, sense, thresholds, units) and each arc's table is
moved to the one nominal entry (its input transition and load, in seconds and farads; the model's D sizes the
window), so the run is a ramp at that input transition into that load. Errors are |D / direct - 1|, grouped by arc
edge and by where the pulling device is: a region, or a boundary's blend band.
"""
from __future__ import annotations

import math
import tempfile
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from hilo_corner.charter import MODEL_MEAN, MODEL_WORST
from hilo_corner.fit.logical_effort import BLEND_HALF_WIDTH, REGIONS
from hilo_corner.kit import find_kit, read_liberty_header
from hilo_corner.grids import NOMINAL_ENTRY
from hilo_corner.model import ArcModel, LibraryModel, OutOfRangeError
from hilo_corner.sample import Condition
from hilo_corner.spice.runner import RunStats
from hilo_corner.verify.bench import at_one_entry, bench_circuit, read_bench_library, run_bench, slowest_per_group
from hilo_corner.verify.figures import Build
from hilo_corner.verify.inversion import Search, find_crossings
from hilo_corner.writers.liberty import render_liberty

EDGE_KINDS = ("cell_rise", "cell_fall")
BANDS = ("weak/moderate band", "moderate/strong band")


@dataclass(frozen=True)
class Prediction:
    """The model's own figures for one arc edge at one (V, T), at the nominal entry."""
    corner: Condition
    label: str
    cell: str
    related_pin: str
    kind: str  # cell_rise or cell_fall
    device: str  # the pulling device: pfet for rising outputs, nfet for falling
    region: str  # weak, moderate or strong
    where: str  # the region, or the boundary band it lies in
    inverse_g: float  # tau / D, tau the region's
    delay: float  # D, seconds


def where_in_regions(model: LibraryModel, device: str, corner: Condition) -> str:
    """The region the device is in at (V, T), or the blend band of the boundary the supply is within."""
    for band, limit in zip(BANDS, model.boundaries.boundaries(device, corner.temperature)):
        if abs(corner.vdd - limit) < BLEND_HALF_WIDTH:
            return band
    return model.boundaries.region(device, corner.vdd, corner.temperature)


def predict(model: LibraryModel, arc: ArcModel, kind: str, corner: Condition) -> Prediction:
    edge = arc.edge(kind)
    region = model.boundaries.region(edge.device, corner.vdd, corner.temperature)
    delay = model.delay(arc, kind, corner)
    return Prediction(corner, arc.label, arc.cell, arc.related_pin, kind, edge.device, region,
                      where_in_regions(model, edge.device, corner), edge.fits[region].tau / delay, delay)


def predictions(model: LibraryModel, corner: Condition) -> list[Prediction]:
    return [predict(model, arc, kind, corner) for cell in model.cells.values() for arc in cell.arcs for kind in EDGE_KINDS]


def nominal_stimulus(model: LibraryModel, arc: ArcModel, corner: Condition) -> tuple[float, float]:
    """The nominal entry's input transition and load at (V, T), seconds and farads."""
    i, j = NOMINAL_ENTRY
    return arc.input_transitions[i] * model.stretch(corner), arc.loads[j]


def _direct_at(build: Build, corner: Condition, workers: int, folder: Path) -> dict[tuple[str, str], float]:
    """(arc label, cell_rise or cell_fall) -> the bench's delay at the nominal entry at (V, T)."""
    model, sample = build.model, build.sample
    kit = find_kit(sample.kit)
    header = read_liberty_header(kit.liberty(library=sample.library), ())
    path = folder / f"{corner.name}.lib"
    path.write_text(render_liberty(model, header, sample.library, list(model.cells), corner, False, sample.left_out))
    bench = read_bench_library(path, kit.cell_netlist(sample.library))
    by_key = {(a.cell, a.related_pin): a for cell in model.cells.values() for a in cell.arcs}
    arcs = []
    for bench_arc in bench.arcs:
        arc = by_key[bench_arc.key]
        slew, load = nominal_stimulus(model, arc, corner)
        estimates = {kind: model.delay(arc, kind, corner) if kind in EDGE_KINDS else float(table.values[0][0])
                     for kind, table in bench_arc.tables.items()}
        arcs.append(at_one_entry(bench_arc, slew, load, estimates))
    rows = run_bench(bench, arcs, bench_circuit(bench, arcs, kit, sample.process, sample.library), [(0, 0)],
                     build.settings(workers), RunStats())
    # a group of several sensitising states: its slowest state's delay
    return slowest_per_group(
        ((by_key[a.key].label, f"cell_{edge}"), rows[edge, (0, 0)][f"delay_{a.label}"]) for a in arcs for edge in ("rise", "fall")
    )


def direct_delays(build: Build, points: list[Condition], workers: int) -> dict[tuple[Condition, str, str], float]:
    """(point, arc label, cell_rise or cell_fall) -> the bench's delay at the nominal entry there."""
    direct = {}
    with tempfile.TemporaryDirectory(prefix="model-check-", dir=build.paths.root) as folder:
        for corner in points:
            direct.update({(corner, label, kind): value for (label, kind), value in _direct_at(build, corner, workers, Path(folder)).items()})
    return direct


@dataclass(frozen=True)
class DelayError:
    prediction: Prediction
    direct: float  # seconds

    @property
    def error(self) -> float:
        return abs(self.prediction.delay / self.direct - 1)


def model_errors(model: LibraryModel, direct: dict[tuple[Condition, str, str], float]) -> list[DelayError]:
    """The model's D against the direct delays, at every point and arc edge they hold."""
    points = list(dict.fromkeys(corner for corner, _, _ in direct))
    return [DelayError(p, direct[corner, p.label, p.kind]) for corner in points for p in predictions(model, corner)]


@dataclass(frozen=True)
class GroupFigure:
    """One arc edge where its pulling device is in one region (or band), over the points that put it there."""
    label: str
    kind: str
    where: str
    errors: tuple[float, ...]

    @property
    def worst(self) -> float:
        return max(self.errors)

    @property
    def mean(self) -> float:
        return float(np.mean(self.errors))

    @property
    def passes(self) -> bool:
        return model_passes(self.mean, self.worst)


def model_passes(mean: float, worst: float) -> bool:
    """The model's own bound (the specification's [model]): mean and worst per arc edge and region."""
    return mean <= MODEL_MEAN and worst <= MODEL_WORST


def group_figures(errors: list[DelayError]) -> list[GroupFigure]:
    groups: dict[tuple[str, str, str], list[float]] = {}
    for e in errors:
        groups.setdefault((e.prediction.label, e.prediction.kind, e.prediction.where), []).append(e.error)
    order = {where: k for k, where in enumerate((*REGIONS, *BANDS))}
    return [GroupFigure(label, kind, where, tuple(values))
            for (label, kind, where), values in sorted(groups.items(), key=lambda item: (item[0][0], item[0][1], order[item[0][2]]))]


def delay_crossings(model: LibraryModel, arc: ArcModel, kind: str) -> Search:
    """Where the model's own D(V, hottest) = D(V, coldest) over its supply range (the training temperatures' ends):
    the temperature-inversion supply of the region forms alone, searched like the tables' (verify/inversion.py)."""
    cold, hot = model.temperature_range

    def delays(vdd: float) -> tuple[float, float]:
        try:
            return model.delay(arc, kind, Condition(vdd, cold)), model.delay(arc, kind, Condition(vdd, hot))
        except OutOfRangeError:  # a region form at or below zero there: no delay, stated by the search
            return math.nan, math.nan

    return find_crossings(delays, *model.vdd_range)


def csv_text(rows: list[Prediction]) -> str:
    lines = ["vdd_v,temperature_c,arc,edge,device,region,where,inverse_g,delay_s"]
    lines += [f"{p.corner.vdd},{p.corner.temperature},{p.label},{p.kind},{p.device},{p.region},{p.where},{p.inverse_g:.6g},{p.delay:.6g}"
              for p in rows]
    return "\n".join(lines) + "\n"


def table_text(rows: list[Prediction]) -> str:
    lines = [f"{'arc':12s} {'edge':9s} {'device':6s} {'region':8s} {'where':21s} {'1/g':>10s} {'D (s)':>11s}"]
    lines += [f"{p.label:12s} {p.kind:9s} {p.device:6s} {p.region:8s} {p.where:21s} {p.inverse_g:10.4g} {p.delay:11.4g}" for p in rows]
    return "\n".join(lines) + "\n"
