"""kit -> decks -> measurements -> fits -> model: the characterisation run behind `make lib`."""
from __future__ import annotations

import dataclasses
import hashlib
import json
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from hilo_corner.extract.magic import extract_with_parasitics
from hilo_corner.files import exclusive, write_atomic
from hilo_corner.fit.cells import check_references, fit_arc, reference_taus
from hilo_corner.fit.regions import region_boundaries
from hilo_corner.fit.thresholds import strong_thresholds
from hilo_corner.fit.tables import TrainingGrid
from hilo_corner.grids import ShippedCorner, check_training_supplies, read_shipped_corners, slew_stretch
from hilo_corner.kit import Kit, LibertyHeader, find_kit, read_liberty_header
from hilo_corner.measure.arcs import ArcMeasurement, ArcSpec, arc_specs, measure_arcs
from hilo_corner.measure.functions import check_cell_functions
from hilo_corner.measure.states import StateChoice, slowest_arcs
from hilo_corner.measure.devices import OnCurrents, ThresholdFit, measure_on_currents, measure_thresholds
from hilo_corner.model import CellModel, LibraryModel, ModelError
from hilo_corner.progress import say
from hilo_corner.sample import Condition, Sample
from hilo_corner.serial import from_plain
from hilo_corner.spice.cells import arc_netlists
from hilo_corner.spice.runner import RunSettings, RunStats, cpu_seconds
from hilo_corner.tools import check_tools

EXTRACTED_SUFFIX = "_extracted"
PACKAGE = Path(__file__).resolve().parent
# the fit's code, and the join of an arc's states into its tables (measure/states.py), which the fit reads
FIT_SOURCES = (PACKAGE / "model.py", PACKAGE / "charter.py", PACKAGE / "grids.py", PACKAGE / "serial.py", PACKAGE / "measure" / "states.py",
               *(PACKAGE / "fit").glob("*.py"))


@dataclass(frozen=True)
class BuildPaths:
    root: Path

    @property
    def model(self) -> Path:
        return self.root / "model.json"

    @property
    def measurements(self) -> Path:
        return self.root / "measurements.json"

    @property
    def simulations(self) -> Path:
        return self.root / "simulations.json"

    @property
    def fit_digest(self) -> Path:
        return self.root / "model.digest"

    @property
    def extraction(self) -> Path:
        return self.root / "extraction"

    @property
    def lock(self) -> Path:
        return self.root / "characterise.lock"


def short_name(cell: str, library: str) -> str:
    return cell.removeprefix(f"{library}__")


def save_measurements(path: Path, measurements: list[ArcMeasurement]) -> None:
    rows = [
        {
            "label": m.label,
            "vdd": m.condition.vdd,
            "temperature": m.condition.temperature,
            "tables": {k: v.tolist() for k, v in m.tables.items()},
            "rise_capacitance": m.rise_capacitance,
            "fall_capacitance": m.fall_capacitance,
            **({"states": dataclasses.asdict(m.states)} if m.states else {}),
        }
        for m in measurements
    ]
    write_atomic(path, json.dumps(rows))


def load_measurements(path: Path) -> list[ArcMeasurement]:
    """The measurements as the fit reads them: an arc of several sensitising states at its slowest, entry by entry."""
    return slowest_arcs([
        ArcMeasurement(
            r["label"], Condition(r["vdd"], r["temperature"]), {k: np.array(v) for k, v in r["tables"].items()},
            r["rise_capacitance"], r["fall_capacitance"], from_plain(StateChoice, r["states"]) if "states" in r else None,
        )
        for r in json.loads(path.read_text())
    ])


def characterise(sample: Sample, build: BuildPaths, workers: int) -> tuple[LibraryModel, RunStats]:
    """Everything checked first (kit, tools, training supplies), then one characterise at a time per build folder."""
    kit = find_kit(sample.kit)  # refuses an unknown kit before anything is written
    check_tools(("magic",) if sample.extracted_cells else ())
    header = read_liberty_header(kit.liberty(library=sample.library), sample.cells)
    shipped = read_shipped_corners(kit, sample.library, sample.cells)
    check_training_supplies(sample.training_vdd, shipped)
    build.root.mkdir(parents=True, exist_ok=True)
    with exclusive(build.lock, f"build folder {build.root}"):
        return _characterise(sample, kit, header, shipped, build, workers)


def _characterise(
    sample: Sample, kit: Kit, header: LibertyHeader, shipped: tuple[ShippedCorner, ...], build: BuildPaths, workers: int
) -> tuple[LibraryModel, RunStats]:
    settings = RunSettings(build.root.resolve(), kit.spinit, workers)
    stats = RunStats()
    models = kit.models(sample.process)
    thresholds = measure_thresholds(models, sample.device_temperatures, settings, stats)
    on_currents = measure_on_currents(models, sample.device_temperatures, settings, stats)

    kit_netlist = kit.cell_netlist(sample.library)
    # the kit's functions against our own DC runs of its netlist, and every arc's sense, at the reference and the
    # grid's corners, before any arc is run
    check_cell_functions(sample.cells, header.cells, kit_netlist, models, sample.function_points, settings, stats)
    # the arcs run on the kit's netlist with each cell's parallel fingers joined (spice/cells.py: the same circuit)
    netlists = {short_name(c, sample.library): (path, c) for c, path in arc_netlists(kit_netlist, sample.cells).items()}
    for cell in sample.extracted_cells:
        say(f"extraction: {cell} (Magic, with parasitics)")
        extracted = extract_with_parasitics(kit.root.parent, kit.name, cell, sample.library, build.extraction.resolve())
        netlists[short_name(cell, sample.library) + EXTRACTED_SUFFIX] = (extracted.netlist, f"{cell}__extracted")
    specs = arc_specs(header, sample.cells, netlists, shipped, sample.training_vdd)
    # the kit netlists at every point the fits and checks use; an extracted layout where it is compared, at the
    # shipped typical corner (figures.shipped_figures): it is never fitted
    plan = (([s for s in specs if EXTRACTED_SUFFIX not in s.label], sample.all_conditions),
            ([s for s in specs if EXTRACTED_SUFFIX in s.label], (sample.reference,)))
    arc_stats, started, measurements = RunStats(), cpu_seconds(), []
    stretch = lambda condition: slew_stretch(on_currents, shipped, condition)  # noqa: E731
    for group, conditions in plan:
        if group:
            measurements += measure_arcs(models, header, group, conditions, on_currents, stretch, settings, arc_stats)
    arc_cpu = cpu_seconds() - started
    stats.add(arc_stats)
    save_measurements(build.measurements, measurements)
    measurements = slowest_arcs(measurements)
    count = len(specs[0].input_transitions) * len(specs[0].loads)
    entries = sum(len(group) * sum(group[0].trains(k, c.vdd) for c in conditions for k in range(count)) for group, conditions in plan if group)
    write_atomic(build.simulations, json.dumps({
        **stats.__dict__, "arc_runs": arc_stats.simulated, "arc_entries": entries, "arc_cpu_seconds": arc_cpu,
    }))
    digest = _fit_digest(build.measurements, sample)
    reused = _reusable_model(build, digest)
    if reused is not None:
        return reused, stats

    say(f"fitting: {len(sample.cells)} cells, {len(specs)} arcs")
    model = fit_model(sample, kit, header, specs, measurements, thresholds, on_currents, shipped)
    model.save(build.model)
    write_atomic(build.fit_digest, digest)
    return model, stats


def _reusable_model(build: BuildPaths, digest: str) -> LibraryModel | None:
    """The model already fitted from the same runs by the same code, if it reads back whole."""
    if not (build.model.is_file() and build.fit_digest.is_file() and build.fit_digest.read_text() == digest):
        return None
    try:
        return LibraryModel.load(build.model)
    except ModelError as error:
        say(f"{error}: refitting it from the measurements")
        return None


def fit_model(
    sample: Sample, kit: Kit, header: LibertyHeader, specs: list[ArcSpec], measurements: list[ArcMeasurement],
    constant_current: dict[str, ThresholdFit], on_currents: OnCurrents, shipped: tuple[ShippedCorner, ...],
) -> LibraryModel:
    reference_label = next(s.label for s in specs if s.cell == sample.cells[0] and EXTRACTED_SUFFIX not in s.label)
    taus = reference_taus(measurements, reference_label, sample.references)
    boundaries = region_boundaries(on_currents)
    check_references(boundaries, sample.references)
    thresholds = strong_thresholds(on_currents, boundaries)
    grid = TrainingGrid(sample.training_vdd, sample.training_temperature)
    training = set(sample.training)
    cells = {}
    for cell in sample.cells:
        fitted = [
            fit_arc(
                s, [m for m in measurements if m.label == s.label and m.condition in training], grid, taus, thresholds, boundaries,
                lambda condition: slew_stretch(on_currents, shipped, condition),
            )
            for s in specs if s.subckt == cell
        ]
        cells[cell] = CellModel(
            name=cell,
            function=header.cells[cell].functions,
            area=kit.cell_area(cell, sample.library),
            pins={arc.related_pin: pins for arc, pins in fitted},
            arcs=tuple(arc for arc, _ in fitted),
        )
    return LibraryModel(
        kit=kit.name, process=sample.process, references=sample.references, thresholds=thresholds,
        constant_current_thresholds=constant_current,
        on_currents=on_currents, boundaries=boundaries, shipped=shipped, grid=grid, cells=cells,
    )


def _fit_digest(measurements: Path, sample: Sample) -> str:
    """The fit depends on the measurements, on which of them train it and on the fitting code alone."""
    digest = hashlib.sha256(measurements.read_bytes())
    digest.update(repr((sample.training_vdd, sample.training_temperature, sample.references)).encode())
    for source in sorted(FIT_SOURCES):
        digest.update(source.read_bytes())
    return digest.hexdigest()


def write_make_fragment(sample: Sample, build: BuildPaths) -> None:
    """build/corners.mk: the corners and cells the Makefile writes models for."""
    lines = [f"CELLS := {' '.join(sample.cells)}", f"CORNERS := {' '.join(c.name for c in sample.corners)}"]
    for corner in sample.corners:
        lines += [f"VDD_{corner.name} := {corner.vdd}", f"TEMP_{corner.name} := {corner.temperature}"]
    write_atomic(build.root / "corners.mk", "\n".join(lines) + "\n")
