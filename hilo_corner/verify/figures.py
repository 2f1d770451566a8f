"""Every check's figure, measured from a build folder: the report prints them, the tests bound them."""
from __future__ import annotations

import dataclasses
from collections.abc import Iterable
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from hilo_corner.files import write_atomic
from hilo_corner.charter import shipped_median_bound, shipped_median_passes
from hilo_corner.fit.logical_effort import FORMS, REGIONS, RegionFit, single_temperature_errors
from hilo_corner.fit.tables import resample
from hilo_corner.kit import find_kit, read_liberty_header
from hilo_corner.grids import NOMINAL_ENTRY
from hilo_corner.model import LibraryModel
from hilo_corner.pipeline import EXTRACTED_SUFFIX, BuildPaths, load_measurements
from hilo_corner.sample import Condition, Sample
from hilo_corner.verify.compare import (
    CapacitanceError,
    EntryError,
    capacitance_errors,
    entry_errors,
    histogram,
    measured_at,
    shipped_errors,
)
from hilo_corner.spice.runner import RunSettings, RunStats
from hilo_corner.verify.bench import BenchResult, bench_liberty
from hilo_corner.verify.path import PathCase, PathResult, check_paths
from hilo_corner.verify.verilog_check import VerilogCheck, check_verilog
from hilo_corner.verify.written import WrittenLibrary, as_array, read_written
from hilo_corner.writers.liberty import render_liberty

CASES = Path(__file__).resolve().parent.parent.parent / "tests" / "cases"
# Six stages of inv_1 and nand2_1 (B pins held high by `en`), one fan-out of two; 50 ps in, 10 fF out.
CHAIN = PathCase(
    verilog=CASES / "chain.v", driven="in", output="out", tied_high=("en",), input_transition=50e-12, load=10e-15
)


@dataclass(frozen=True)
class PointFigure:
    """Written Liberty at a checked point (unseen, or a training node), entry by entry against the verification
    bench's runs."""
    corner: Condition
    grids: str  # where the written index grids came from (grids.py)
    errors: list[EntryError]
    capacitance: list[CapacitanceError]

    def worst_of(self, kind: str) -> EntryError:
        """The entry of table `kind` furthest past its allowance (ratio nearest to failing)."""
        return max((e for e in self.errors if e.kind == kind), key=lambda e: e.bound_ratio)

    @property
    def worst(self) -> EntryError:
        return max(self.errors, key=lambda e: e.bound_ratio)

    @property
    def failing(self) -> list[EntryError]:
        return [e for e in self.errors if not e.passes]

    @property
    def failing_capacitance(self) -> list[CapacitanceError]:
        return [e for e in self.capacitance if not e.passes]

    @property
    def worst_capacitance(self) -> CapacitanceError:
        return max(self.capacitance, key=lambda e: e.relative)


def _figures_at(figures: Iterable[PointFigure], corners: Iterable[str]) -> list[PointFigure]:
    """The figure of each corner of `corners`, in order; a corner without one cannot be judged (an error naming it)."""
    by_corner, corners = {f.corner.name: f for f in figures}, list(corners)
    if not corners:
        raise ValueError("no checked point to judge")
    missing = [c for c in corners if c not in by_corner]
    if missing:
        raise ValueError(f"no figure at checked point {', '.join(missing)}")
    return [by_corner[c] for c in corners]


def failing_entries(figures: Iterable[PointFigure], corners: Iterable[str]) -> list[tuple[str, EntryError]]:
    """The unseen-point entry verdict over checked points, cells, arcs, table kinds and entries: every entry past its
    allowance (either side), with its point; empty when all hold."""
    return [(f.corner.name, e) for f in _figures_at(figures, corners) for e in f.failing]


def failing_capacitances(figures: Iterable[PointFigure], corners: Iterable[str]) -> list[tuple[str, CapacitanceError]]:
    """The pin capacitance verdict over checked points, cells, pins and edges: every rise or fall capacitance past
    its bound (either side), with its point; empty when all hold."""
    return [(f.corner.name, e) for f in _figures_at(figures, corners) for e in f.failing_capacitance]


@dataclass(frozen=True)
class ShippedFigure:
    what: str
    errors: list[EntryError]
    extracted: bool  # layout-extracted netlists, held to the tighter median

    @property
    def median(self) -> float:
        return float(np.median([e.relative for e in self.errors]))

    @property
    def bound(self) -> float:
        return shipped_median_bound(self.extracted)

    @property
    def passes(self) -> bool:
        return shipped_median_passes(self.median, self.extracted)

    def histogram(self) -> list[tuple[str, int]]:
        return histogram([e.relative for e in self.errors])


class Build:
    """A build folder's model, measurements and written files, read once."""

    def __init__(self, root: Path, sample: Sample):
        self.paths = BuildPaths(root)
        self.sample = sample
        self.model = LibraryModel.load(self.paths.model)
        self.measurements = load_measurements(self.paths.measurements)
        self.runs = {(m.label, m.condition): m for m in self.measurements}
        self._checked: dict[Condition, Path] = {}  # points between nodes written for the gate (checked_liberty)

    def merged_liberty(self, corner: Condition) -> Path:
        return self.paths.root / "lib" / f"{corner.name}.lib"

    def checked_liberty(self, corner: Condition) -> Path:
        """The Liberty the gate checks at a point: a corner's merged file as make wrote it, or, at a point between
        nodes that is no corner, every cell written here by the same writer, the sample's left-out rows cut (once
        per point: the gate and the fault tests that compare against it read the same file)."""
        if corner in self.sample.corners:
            return self.merged_liberty(corner)
        if corner not in self._checked:
            header = read_liberty_header(find_kit(self.sample.kit).liberty(library=self.sample.library), ())
            text = render_liberty(self.model, header, self.sample.library, list(self.sample.cells), corner, False, self.sample.left_out)
            self._checked[corner] = write_atomic(self.paths.root / "checked" / f"{corner.name}.lib", text)
        return self._checked[corner]

    def verilog(self, corner: Condition) -> Path:
        return self.paths.root / "verilog" / f"{corner.name}.v"

    def nominal(self, label: str, condition: Condition, kind: str) -> float:
        """The measured delay at the nominal entry, where g is taken."""
        return float(self.runs[label, condition].tables[kind][NOMINAL_ENTRY])

    def runs_at(self, corner: Condition, suffix: str = ""):
        return measured_at(self.model, self.measurements, corner, suffix)

    def settings(self, workers: int) -> RunSettings:
        """Runs of the checks, cached in this build folder beside the characterisation's."""
        return RunSettings(self.paths.root.resolve(), find_kit(self.sample.kit).spinit, workers)

    def bench(self, path: Path, workers: int, entries: list[tuple[int, int]] | None = None) -> BenchResult:
        """A written file measured back by the independent bench (every entry, or `entries`)."""
        kit = find_kit(self.sample.kit)
        return bench_liberty(path, kit, self.sample.process, self.settings(workers), RunStats(), entries, library=self.sample.library)

    def check_verilog(self, path: Path, workers: int) -> VerilogCheck:
        """A written Verilog's specify paths run by the bench at the points its lines state."""
        kit = find_kit(self.sample.kit)
        return check_verilog(path, kit, self.sample.process, self.settings(workers), RunStats(), library=self.sample.library)


@dataclass(frozen=True)
class EffortFigure:
    """One arc edge's fit in one region: its error on training nodes, and on the unseen points in that region."""
    label: str
    edge: str
    device: str
    fit: RegionFit
    unseen_worst_error: float | None  # |D fitted / D measured - 1| at the nominal entry; None: no unseen point there


@dataclass(frozen=True)
class JumpFigure:
    """The step between two regions' delays at their boundary: D_above / D_below - 1."""
    label: str
    edge: str
    boundary: str
    temperature: float
    supply: float
    jump: float


@dataclass(frozen=True)
class BoundarySideFigure:
    """Near a boundary, each adjacent form's worst 1/g error on the nodes below and above it (all arcs)."""
    device: str
    boundary: str
    lower_form: tuple[float, float]  # worst error below, above
    upper_form: tuple[float, float]
    nodes: tuple[int, int]


EDGES = (("rise", "cell_rise"), ("fall", "cell_fall"))
JUMP_TEMPERATURES = (-40.0, 25.0, 125.0)
REGION_EDGES = ("weak/moderate", "moderate/strong")
# (boundary name, index in RegionBoundaries.boundaries(), region below, region above)
ADJACENT = tuple((name, k, below, above) for k, (name, below, above) in enumerate(zip(REGION_EDGES, REGIONS, REGIONS[1:])))
# Nodes within this distance of a boundary count as its sides when the adjacent forms are compared there.
NEAR_REGION_EDGE = 0.1  # volts


def _arc_edges(model: LibraryModel):
    """(arc, edge name, delay table kind, its EdgeModel) for every edge of every arc."""
    for cell in model.cells.values():
        for arc in cell.arcs:
            for edge, kind in EDGES:
                yield arc, edge, kind, arc.edge(kind)


def effort_figures(build: Build) -> list[EffortFigure]:
    model = build.model
    figures = []
    for arc, edge, kind, model_edge in _arc_edges(model):
        for region, fit in model_edge.fits.items():
            errors = [
                abs(model.delay(arc, kind, c) / build.nominal(arc.label, c, kind) - 1)
                for c in build.sample.unseen
                if model.boundaries.region(model_edge.device, c.vdd, c.temperature) == region
            ]
            figures.append(EffortFigure(arc.label, edge, model_edge.device, fit, max(errors) if errors else None))
    return figures


@dataclass(frozen=True)
class FormLimitFigure:
    """The best the three forms can do on one arc edge at one training temperature, whatever the boundaries: each
    form fitted at that temperature alone (no polynomial in T to share), the boundaries at the split of the
    training supplies that gives the smallest worst error."""
    label: str
    edge: str
    temperature: float
    worst: float  # |1/g fitted / measured - 1|, the worst over the three regions' nodes
    moderate_from: float  # V: the first supply of the moderate form at that split
    strong_from: float


def _best_split(vdd: np.ndarray, inverse_g: np.ndarray, vt: float) -> tuple[float, int, int]:
    """(worst error, first moderate index, first strong index) over every split that over-determines each form."""
    least = [len(FORMS[r].coefficients) + 1 for r in REGIONS]  # nodes: one more than the form's coefficients
    n, best = len(vdd), (np.inf, 0, 0)
    for i in range(least[0], n - least[1] - least[2] + 1):
        for j in range(i + least[1], n - least[2] + 1):
            worst = max(
                float(single_temperature_errors(region, vdd[a:b], inverse_g[a:b], vt).max())
                for region, (a, b) in zip(REGIONS, ((0, i), (i, j), (j, n)))
            )
            best = min(best, (worst, i, j))
    return best


def form_limit_figures(build: Build) -> list[FormLimitFigure]:
    model = build.model
    vdd = np.array(model.grid.vdd)
    figures = []
    for arc, edge, kind, model_edge in _arc_edges(model):
        vt = model.thresholds[model_edge.device]
        for t in model.grid.temperature:
            inverse_g = 1.0 / np.array([build.nominal(arc.label, Condition(v, t), kind) for v in vdd])
            worst, i, j = _best_split(vdd, inverse_g, vt.vt(t))
            figures.append(FormLimitFigure(arc.label, edge, t, worst, float(vdd[i]), float(vdd[j])))
    return figures


def jump_figures(build: Build) -> list[JumpFigure]:
    model = build.model
    figures = []
    for arc, edge, _, model_edge in _arc_edges(model):
        vt = model.thresholds[model_edge.device]
        for temperature in JUMP_TEMPERATURES:
            supplies = model.boundaries.boundaries(model_edge.device, temperature)
            for name, k, below, above in ADJACENT:
                ratio = model_edge.fits[above].delay(supplies[k], temperature, vt) / model_edge.fits[below].delay(supplies[k], temperature, vt)
                figures.append(JumpFigure(arc.label, edge, name, temperature, supplies[k], float(ratio - 1)))
    return figures


def boundary_side_figures(build: Build) -> list[BoundarySideFigure]:
    model = build.model
    figures = []
    for device, vt in model.thresholds.items():
        for name, k, below, above in ADJACENT:
            worst = {(form, side): 0.0 for form in (below, above) for side in ("below", "above")}
            counts = {"below": 0, "above": 0}
            for arc, _, kind, edge in _arc_edges(model):
                if edge.device != device:
                    continue
                for c in build.sample.training:
                    supply = model.boundaries.boundaries(device, c.temperature)[k]
                    if abs(c.vdd - supply) > NEAR_REGION_EDGE:
                        continue
                    side = "below" if c.vdd < supply else "above"
                    counts[side] += 1
                    measured = build.nominal(arc.label, c, kind)
                    for form in (below, above):
                        error = abs(edge.fits[form].delay(c.vdd, c.temperature, vt) / measured - 1)
                        worst[form, side] = max(worst[form, side], float(error))
            figures.append(BoundarySideFigure(
                device, name, (worst[below, "below"], worst[below, "above"]), (worst[above, "below"], worst[above, "above"]),
                (counts["below"], counts["above"]),
            ))
    return figures


def point_figures(build: Build, workers: int) -> list[PointFigure]:
    figures = []
    for corner in build.sample.checked_points:
        path = build.checked_liberty(corner)
        measured = build.bench(path, workers)
        # the bench runs at the point the file states: a file filed under another corner would pass unseen
        if not np.allclose((measured.vdd, measured.temperature), (corner.vdd, corner.temperature)):
            raise ValueError(f"{path} states {measured.vdd} V, {measured.temperature} C, not its corner {corner.name}")
        written = read_written(path)
        figures.append(PointFigure(
            corner, build.model.corner_grid(corner).source, entry_errors(written, measured), capacitance_errors(written, measured)
        ))
    return figures


def shipped_figures(build: Build) -> tuple[ShippedFigure, ShippedFigure]:
    """Plain netlist: our written reference-corner Liberty. Extracted: direct runs of the extracted cells."""
    kit = find_kit(build.sample.kit)
    header = read_liberty_header(kit.liberty(library=build.sample.library), build.sample.cells)
    reference = build.sample.reference
    written = read_written(build.merged_liberty(reference))
    ours = {key: {k: as_array(t) for k, t in arc.tables.items()} for key, arc in written.arcs.items()}
    # direct runs sit on the training grid: each table is read at the shipped index_1 (training values) and carried
    # to the shipped loads by the monotone cubics the model uses
    stretch = build.model.stretch(reference)
    extracted = {}
    for key, run in build.runs_at(reference, EXTRACTED_SUFFIX).items():
        arc = next(a for a in build.model.cells[key[0]].arcs if a.related_pin == key[1])
        shipped = header.cells[key[0]].arc(key[1]).tables
        extracted[key] = {
            kind: resample(table, tuple(s * stretch for s in arc.input_transitions), arc.loads, shipped[kind].index_1, shipped[kind].index_2)
            for kind, table in run.tables.items()
        }
    return (
        ShippedFigure(f"written {reference.name} Liberty (kit netlists)", shipped_errors(ours, header.cells), extracted=False),
        ShippedFigure(
            f"extracted {', '.join(build.sample.extracted_cells)} (direct runs at {reference.name})",
            shipped_errors(extracted, header.cells),
            extracted=True,
        ),
    )


def path_figures(build: Build, workers: int) -> list[PathResult]:
    """The chain timed by OpenSTA with each corner's merged library against ngspice at that corner."""
    kit = find_kit(build.sample.kit)
    header = read_liberty_header(kit.liberty(library=build.sample.library), ())
    settings = build.settings(workers)
    libraries = {corner: build.merged_liberty(corner) for corner in build.sample.corners}
    # the input edge keeps its place in each corner's index grid: 50 ps where the grid is the shipped one
    cases = {c: dataclasses.replace(CHAIN, input_transition=CHAIN.input_transition * build.model.corner_grid(c).stretch) for c in libraries}
    return check_paths(kit, build.sample.process, header, cases, libraries, build.model.on_currents, settings, RunStats())
