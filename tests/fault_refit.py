"""Refit a build's model from its measurements and write one corner's Liberty, with whatever hilo_corner is first on
the path: tests/test_faults.py runs it with a copy of the package carrying a fault patch (tests/faults/). No run is
made: the device currents and thresholds come from the build's model.json, the arc tables from its measurements.

    python tests/fault_refit.py BUILD SAMPLE VDD TEMPERATURE OUTPUT
"""
from __future__ import annotations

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


def main(build: Path, sample_path: Path, vdd: float, temperature: float, output: Path) -> None:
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
    corner = Condition(vdd, temperature)
    plain = read_liberty_header(kit.liberty(library=sample.library), ())
    write_atomic(output, render_liberty(model, plain, sample.library, list(model.cells), corner, False, sample.left_out))


if __name__ == "__main__":
    build, sample_path, vdd, temperature, output = sys.argv[1:]
    main(Path(build), Path(sample_path), float(vdd), float(temperature), Path(output))
