"""CPU seconds and runs to characterise cells' arcs at given (V, T) nodes, cell by cell, as `make lib` does it
(measure/arcs.measure_arcs: every sensitising state screened, the chosen ones in full; fingers joined), on the
sample's training grid, each cell into an empty cache of its own. With `--kit-netlist` the cells run on the kit's
own netlist (fingers not joined), to see what joining saves. CPU time is this process's and its reaped workers'
(model loads included). Prints one line per cell.

    .venv/bin/python benchmarks/cell_cost.py --sample config/spine.toml --point 0.75/30 sky130_fd_sc_hd__o32ai_2
"""
from __future__ import annotations

import argparse
import tempfile
from pathlib import Path

from hilo_corner.grids import read_shipped_corners, slew_stretch
from hilo_corner.kit import find_kit, read_liberty_header
from hilo_corner.measure.arcs import arc_specs, measure_arcs
from hilo_corner.measure.devices import measure_on_currents
from hilo_corner.pipeline import short_name
from hilo_corner.sample import Condition, load_sample
from hilo_corner.spice.cells import arc_netlists
from hilo_corner.spice.runner import RunSettings, RunStats, cpu_seconds


def cell_cost(sample, cell: str, points: tuple[Condition, ...], jobs: int, kit_netlist: bool) -> tuple[float, int, int]:
    """(CPU seconds, arc runs, arcs) of one cell's arcs at `points`, into an empty cache."""
    kit = find_kit(sample.kit)
    header = read_liberty_header(kit.liberty(library=sample.library), (cell,))
    shipped = read_shipped_corners(kit, sample.library, (cell,))
    netlist = kit.cell_netlist(sample.library) if kit_netlist else arc_netlists(kit.cell_netlist(sample.library), (cell,))[cell]
    specs = arc_specs(header, (cell,), {short_name(cell, sample.library): (netlist, cell)}, shipped, sample.training_vdd)
    with tempfile.TemporaryDirectory() as folder:
        settings = RunSettings(Path(folder).resolve(), kit.spinit, jobs)
        models = kit.models(sample.process)
        on_currents = measure_on_currents(models, sample.device_temperatures, settings, RunStats())
        stats, started = RunStats(), cpu_seconds()
        measure_arcs(models, header, specs, points, on_currents, lambda c: slew_stretch(on_currents, shipped, c), settings, stats)
        return cpu_seconds() - started, stats.simulated, len(specs)


def main() -> None:
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("cells", nargs="+")
    parser.add_argument("--sample", type=Path, default=Path("config/spine.toml"))
    parser.add_argument("--point", action="append", required=True, help="VDD/TEMPERATURE, repeatable")
    parser.add_argument("--jobs", type=int, default=2)
    parser.add_argument("--kit-netlist", action="store_true", help="the kit's own netlist, fingers not joined")
    args = parser.parse_args()
    sample = load_sample(args.sample)
    points = tuple(Condition(float(v), float(t)) for v, t in (p.split("/") for p in args.point))
    where = ", ".join(f"{p.vdd} V/{p.temperature} C" for p in points)
    for cell in args.cells:
        cpu, runs, arcs = cell_cost(sample, cell, points, args.jobs, args.kit_netlist)
        print(f"{cell}: {arcs} arcs, {runs} arc runs, {cpu:.1f} CPU s at {where} ({cpu / len(points):.1f} per node)", flush=True)


if __name__ == "__main__":
    main()
