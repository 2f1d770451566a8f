"""Measure a2111oi_1's B1 and C1 at one node with whatever hilo_corner is first on the path, join each arc's states
(measure/states.py) and write the joined tables at a few entries the screening does not look at, as JSON:
tests/test_states.py runs it with a copy of the package, as it is or carrying a fault patch (tests/faults/). Its runs
are the characterisation's own decks, cached in BUILD.

    python tests/states_join.py BUILD OUTPUT
"""
from __future__ import annotations

import json
import sys
from pathlib import Path

import hilo_corner
from hilo_corner.files import write_atomic
from hilo_corner.grids import read_shipped_corners, slew_stretch
from hilo_corner.kit import TABLE_KINDS, find_kit, read_liberty_header
from hilo_corner.measure.arcs import arc_specs, measure_arcs
from hilo_corner.measure.devices import measure_on_currents
from hilo_corner.measure.states import slowest_arcs
from hilo_corner.sample import Condition
from hilo_corner.spice.runner import RunSettings, RunStats

CELL = "sky130_fd_sc_hd__a2111oi_1"
# A node of the weak region where the screening chooses two states of each arc (the written arc is the largest of
# two), and entries between the screened rows and loads, each trained there.
CONDITION = Condition(0.45, -40.0)
ENTRIES = ((5, 2), (11, 5), (15, 6))
ARCS = ("a2111oi_1_b1", "a2111oi_1_c1")
TRAINING_VDD = (0.4, 0.45, 0.5, 0.6, 0.8, 1.1, 1.5, 1.8, 1.95)
DEVICE_TEMPERATURES = (-40.0, -10.0, 25.0, 55.0, 85.0, 125.0)
WORKERS = 2


def setup(build: Path):
    """(kit, header, shipped corners, the two arcs, run settings, on-currents)."""
    kit = find_kit("sky130A")
    header = read_liberty_header(kit.liberty(), (CELL,))
    shipped = read_shipped_corners(kit, "sky130_fd_sc_hd", (CELL,))
    specs = [s for s in arc_specs(header, (CELL,), {"a2111oi_1": (kit.cell_netlist(), CELL)}, shipped, TRAINING_VDD) if s.label in ARCS]
    settings = RunSettings(build.resolve(), kit.spinit, WORKERS)
    on_currents = measure_on_currents(kit.models("tt"), DEVICE_TEMPERATURES, settings, RunStats())
    return kit, header, shipped, specs, settings, on_currents


def joined(build: Path) -> dict:
    """{arc label: {kind: [value at each of ENTRIES]}, "chosen": {arc label: [state positions]}}."""
    kit, header, shipped, specs, settings, on_currents = setup(build)
    raw = measure_arcs(kit.models("tt"), header, specs, (CONDITION,), on_currents, lambda c: slew_stretch(on_currents, shipped, c), settings, RunStats())
    tables = {m.label: m.tables for m in slowest_arcs(raw)}
    result = {label: {kind: [float(tables[label][kind][i, j]) for i, j in ENTRIES] for kind in TABLE_KINDS} for label in ARCS}
    result["chosen"] = {m.label: list(m.states.chosen) for m in raw if m.states}
    return result


if __name__ == "__main__":
    print(f"package {Path(hilo_corner.__file__).parent}", flush=True)
    write_atomic(Path(sys.argv[2]), json.dumps(joined(Path(sys.argv[1]))))
