"""Refit a build's model from its measurements, with whatever hilo_corner is first on the path, and write one corner's
Liberty or Verilog, or the model's own delay D at given points as JSON: tests/test_faults.py runs it with a copy of the package
carrying a fault patch (tests/faults/). No run is made: the device currents and thresholds come from the build's
model.json, the arc tables from its measurements.

    python tests/fault_refit.py BUILD SAMPLE liberty VDD TEMPERATURE OUTPUT
    python tests/fault_refit.py BUILD SAMPLE verilog VDD TEMPERATURE OUTPUT
    python tests/fault_refit.py BUILD SAMPLE delays POINTS_JSON OUTPUT   (points: [[vdd, temperature], ...])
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
from hilo_corner.sample import Condition, load_sample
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


def liberty(build: Path, sample_path: Path, vdd: float, temperature: float, output: Path) -> None:
    sample, model = refit(build, sample_path)
    kit = find_kit(sample.kit)
    plain = read_liberty_header(kit.liberty(library=sample.library), ())
    write_atomic(output, render_liberty(model, plain, sample.library, list(model.cells), Condition(vdd, temperature), False, sample.left_out))


def verilog(build: Path, sample_path: Path, vdd: float, temperature: float, output: Path) -> None:
    sample, model = refit(build, sample_path)
    plain = read_liberty_header(find_kit(sample.kit).liberty(library=sample.library), ())
    write_atomic(output, render_verilog(model, plain, Condition(vdd, temperature)))


def delays(build: Path, sample_path: Path, points: Path, output: Path) -> None:
    """Every arc edge's D at every point: [[vdd, temperature, label, cell_rise or cell_fall, seconds], ...]."""
    _, model = refit(build, sample_path)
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


if __name__ == "__main__":
    build, sample_path, what, *rest = sys.argv[1:]
    if what in ("liberty", "verilog"):
        vdd, temperature, output = rest
        writer = liberty if what == "liberty" else verilog
        writer(Path(build), Path(sample_path), float(vdd), float(temperature), Path(output))
    elif what == "delays":
        points, output = rest
        delays(Path(build), Path(sample_path), Path(points), Path(output))
    elif what == "bands":
        points, folder = rest
        bands(Path(build), Path(sample_path), Path(points), Path(folder))
    else:
        raise SystemExit(f"fault_refit.py: unknown output {what!r} (liberty, verilog, delays or bands)")
