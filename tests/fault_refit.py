"""Refit a build's model from its measurements, with whatever hilo_corner is first on the path, and write corners'
Liberty or Verilog, or the model's own delay D at given points as JSON: tests/test_faults.py runs it with a copy of the package
carrying a fault patch (tests/faults/). No run is made: the device currents and thresholds come from the build's
model.json, the arc tables from its measurements. The model is refitted once and every output asked for is written
from it, in order:

    python tests/fault_refit.py BUILD SAMPLE OUTPUT...
    OUTPUT: liberty VDD TEMPERATURE FILE | verilog VDD TEMPERATURE FILE | delays POINTS_JSON FILE
            (points: [[vdd, temperature], ...])
    python tests/fault_refit.py BUILD SAMPLE bands POINTS_JSON FOLDER    (points: [[vdd, temperature, band], ...])

`bands` refits nothing: it reads the build's model.json with the package on the path and writes each point's Liberty
(every cell, the sample's left-out rows cut) as FOLDER/<k>.lib, with HILO_FAULT_BAND set to the point's band, for
a fault in how the model is read at a corner (tests/test_gate_coverage.py).
"""
from __future__ import annotations

import json
import os
import sys
from pathlib import Path

import hilo_corner
from hilo_corner.files import write_atomic
from hilo_corner.grids import read_shipped_corners
from hilo_corner.kit import find_kit, read_liberty_header
from hilo_corner.measure.arcs import arc_specs
from hilo_corner.model import LibraryModel
from hilo_corner.pipeline import BuildPaths, fit_model, load_measurements, short_name
from hilo_corner.sample import Condition, Sample, load_sample
from hilo_corner.writers.liberty import render_liberty
from hilo_corner.writers.verilog import render_verilog


def refit(build: Path, sample_path: Path):
    """(the sample, the build's model refitted by the package on the path)."""
    print(f"package {Path(hilo_corner.__file__).parent}", flush=True)
    sample, paths = load_sample(sample_path), BuildPaths(build)
    kit = find_kit(sample.kit)
    header = read_liberty_header(kit.liberty(library=sample.library), sample.cells)
    shipped = read_shipped_corners(kit, sample.library, sample.cells)
    netlist = kit.cell_netlist(sample.library)
    specs = arc_specs(header, sample.cells, {short_name(c, sample.library): (netlist, c) for c in sample.cells}, shipped, sample.training_vdd)
    built = LibraryModel.load(paths.model)
    model = fit_model(sample, kit, header, specs, load_measurements(paths.measurements), built.constant_current_thresholds,
                      built.on_currents, shipped)
    return sample, model


def liberty(sample: Sample, model: LibraryModel, vdd: float, temperature: float, output: Path) -> None:
    kit = find_kit(sample.kit)
    plain = read_liberty_header(kit.liberty(library=sample.library), ())
    write_atomic(output, render_liberty(model, plain, sample.library, list(model.cells), Condition(vdd, temperature), False, sample.left_out))


def verilog(sample: Sample, model: LibraryModel, vdd: float, temperature: float, output: Path) -> None:
    plain = read_liberty_header(find_kit(sample.kit).liberty(library=sample.library), ())
    write_atomic(output, render_verilog(model, plain, Condition(vdd, temperature)))


def delays(model: LibraryModel, points: Path, output: Path) -> None:
    """Every arc edge's D at every point: [[vdd, temperature, label, cell_rise or cell_fall, seconds], ...]."""
    rows = []
    for vdd, temperature in json.loads(points.read_text()):
        for cell in model.cells.values():
            for arc in cell.arcs:
                for kind in ("cell_rise", "cell_fall"):
                    rows.append([vdd, temperature, arc.label, kind, model.delay(arc, kind, Condition(vdd, temperature))])
    write_atomic(output, json.dumps(rows))


def bands(build: Path, sample_path: Path, points: Path, folder: Path) -> None:
    print(f"package {Path(hilo_corner.__file__).parent}", flush=True)
    sample, model = load_sample(sample_path), LibraryModel.load(BuildPaths(build).model)
    plain = read_liberty_header(find_kit(sample.kit).liberty(library=sample.library), ())
    for k, (vdd, temperature, band) in enumerate(json.loads(points.read_text())):
        os.environ["HILO_FAULT_BAND"] = band
        text = render_liberty(model, plain, sample.library, list(model.cells), Condition(vdd, temperature), False, sample.left_out)
        write_atomic(folder / f"{k}.lib", text)


def requests(args: list[str]) -> list[tuple[str, list[str]]]:
    """The outputs asked for, each (what, its arguments); an error naming the first that is not one."""
    asked = []
    while args:
        what, count = args[0], {"liberty": 3, "verilog": 3, "delays": 2}.get(args[0])
        if count is None or len(args) < 1 + count:
            raise SystemExit(f"fault_refit.py: {' '.join(args[:4])!r} is no output (liberty VDD T FILE, verilog VDD T FILE or delays POINTS FILE)")
        asked.append((what, args[1 : 1 + count]))
        args = args[1 + count :]
    return asked


if __name__ == "__main__":
    build, sample_path, *rest = sys.argv[1:]
    if rest[:1] == ["bands"] and len(rest) == 3:
        bands(Path(build), Path(sample_path), Path(rest[1]), Path(rest[2]))
        sys.exit(0)
    asked = requests(rest)
    if not asked:
        raise SystemExit("fault_refit.py: no output asked for")
    sample, model = refit(Path(build), Path(sample_path))
    for what, args in asked:
        if what == "delays":
            delays(model, Path(args[0]), Path(args[1]))
        else:
            (liberty if what == "liberty" else verilog)(sample, model, float(args[0]), float(args[1]), Path(args[2]))
