"""Index grids: the shipped corner files' own grids where the shipped corners reach, stretched below them.

Rule for a written corner (stated in every Liberty header and in the report):
- inside the shipped corners' supply range, the grids of the nearest shipped corner file: nearest in supply,
  then in temperature (supply moves delay far more than temperature does there);
- below it, the lowest shipped supply's file (nearest in temperature), index_2 (loads) kept, and index_1,
  max_transition and default_max_transition stretched by the corner's own delay ratio to that file's corner,
  so that the table spans the slews the cells produce there.

The delay ratio comes from our own on-current sweeps: C*V/I of the inverter's devices (OnCurrents).
Training runs use one grid per cell for every (V, T), index_1 in the same stretched (normalised) time: the
lowest-supply file's own index_1, which every corner below the shipped supplies writes stretched, so those
tables are read off the training grid without resampling in input transition, widened to every shipped input
transition; index_2 over every shipped load of the cell.
"""
from __future__ import annotations

import re
from decimal import ROUND_CEILING, ROUND_FLOOR
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from hilo_corner.kit import Kit, read_liberty_header
from hilo_corner.measure.devices import OnCurrents
from hilo_corner.measure.windows import round_significant
from hilo_corner.sample import Condition

GRID_RULE = (
    "inside the shipped corners' supply range, those of the nearest shipped corner file (nearest in supply, then "
    "in temperature); below it, the lowest-supply file's, index_2 kept and index_1, max_transition and "
    "default_max_transition stretched by this corner's delay ratio to that file's supply at this temperature "
    "(C*V/I of the inverter's devices from our on-current sweeps)."
)
SMOOTH_MAXIMUM_POWER = 4
# Training input transitions reach this factor below the fastest shipped one, so the written grids, stretched by
# max(1, r), stay inside the training grids, stretched by the smooth maximum, which exceeds it by up to 2^(1/4).
TRAINING_SLEW_MARGIN = 2.0 ** (1.0 / SMOOTH_MAXIMUM_POWER)
# Geometric over every shipped load of the cell. Written loads come from 16 shipped grids per cell, so they fall
# between training loads; with seven (3.3 apart for inv_1) the slowest-input, largest-load transition at 1.6 V,
# 55 C read 1.16x its unseen-point allowance from direct runs at the point itself, with eight 0.86x.
TRAINING_LOADS = 8
# The delay ratio is taken at one load for every corner: any fixed load gives the same C*V/I ratio.
RATIO_LOAD = 10e-15  # farads
_CORNER_FILE = re.compile(r"__(?P<process>[a-z]+)_(?P<temperature>n?\d+)C_(?P<vdd>\d+v\d+)\.lib$")


@dataclass(frozen=True)
class CellGrid:
    """One cell's index grids in one shipped corner file (seconds, farads)."""
    index_1: tuple[float, ...]
    index_2: dict[str, tuple[float, ...]]  # output pin -> loads


@dataclass(frozen=True)
class ShippedCorner:
    """A shipped corner file's grids: what a corner written near it takes over."""
    file: str
    vdd: float
    temperature: float
    default_max_transition: float  # seconds
    cells: dict[str, CellGrid]


@dataclass(frozen=True)
class CornerGrid:
    """The grids a written corner uses, and where they came from."""
    source: str  # the shipped file, and the stretch when below the shipped supplies
    stretch: float  # 1 inside the shipped range
    default_max_transition: float
    cells: dict[str, CellGrid]


def shipped_corner_files(kit: Kit, library: str) -> list[Path]:
    """Every shipped corner file of the library (the ccsnoise copies repeat a corner's grids)."""
    folder = kit.liberty(library=library).parent
    return sorted(p for p in folder.glob(f"{library}__*.lib") if _CORNER_FILE.search(p.name))


def read_shipped_corners(kit: Kit, library: str, cells: tuple[str, ...]) -> tuple[ShippedCorner, ...]:
    corners = []
    for path in shipped_corner_files(kit, library):
        header = read_liberty_header(path, cells)
        grids = {}
        for name, cell in header.cells.items():
            first = cell.arcs[0].tables["cell_rise"]
            loads = {arc.output_pin: arc.tables["cell_rise"].index_2 for arc in cell.arcs}
            grids[name] = CellGrid(first.index_1, loads)
        corners.append(ShippedCorner(path.name, header.nom_voltage, header.nom_temperature, header.default_max_transition, grids))
    return tuple(corners)


def lowest_supply(shipped: tuple[ShippedCorner, ...]) -> float:
    return min(c.vdd for c in shipped)


def delay_ratio(on_currents: OnCurrents, condition: Condition, reference: Condition) -> float:
    return on_currents.switching_time(condition.vdd, condition.temperature, RATIO_LOAD) / on_currents.switching_time(
        reference.vdd, reference.temperature, RATIO_LOAD
    )


# A stretch enters every deck below the shipped supplies: 3 digits, so a float's last bit cannot miss the cache.
# The written one rounds up and the training one down, so the written grids stay inside the training grids.


def slew_stretch(on_currents: OnCurrents, shipped: tuple[ShippedCorner, ...], condition: Condition) -> float:
    """The written grids' stretch: 1 inside the shipped supplies; below them, the delay ratio to the lowest
    shipped supply at this T."""
    floor = lowest_supply(shipped)
    if condition.vdd >= floor:
        return 1.0
    return round_significant(max(1.0, delay_ratio(on_currents, condition, Condition(floor, condition.temperature))), ROUND_CEILING)


def training_stretch(on_currents: OnCurrents, shipped: tuple[ShippedCorner, ...], condition: Condition) -> float:
    """The training grid's stretch: (1 + r^p)^(1/p) of the same delay ratio r, a smooth maximum of 1 and r.
    The written stretch, max(1, r), has a kink at the lowest shipped supply, and entries sampled through a kink
    interpolate badly across it (up to 4x the unseen-point allowance at 1.28 V); the smooth one is at most
    2^(1/p) above it, which TRAINING_SLEW_MARGIN leaves room for."""
    ratio = delay_ratio(on_currents, condition, Condition(lowest_supply(shipped), condition.temperature))
    return round_significant((1.0 + ratio**SMOOTH_MAXIMUM_POWER) ** (1.0 / SMOOTH_MAXIMUM_POWER), ROUND_FLOOR)


def nearest_shipped(shipped: tuple[ShippedCorner, ...], condition: Condition) -> ShippedCorner:
    vdd = max(condition.vdd, lowest_supply(shipped))
    return min(shipped, key=lambda c: (round(abs(c.vdd - vdd), 6), abs(c.temperature - condition.temperature), c.file))


def corner_grid(on_currents: OnCurrents, shipped: tuple[ShippedCorner, ...], condition: Condition) -> CornerGrid:
    source = nearest_shipped(shipped, condition)
    stretch = slew_stretch(on_currents, shipped, condition)
    cells = {
        name: CellGrid(tuple(s * stretch for s in grid.index_1), grid.index_2) for name, grid in source.cells.items()
    }
    described = source.file if stretch == 1.0 else f"{source.file}, index_1 stretched x{stretch:.4g}"
    return CornerGrid(described, stretch, source.default_max_transition * stretch, cells)


def training_slews(shipped: tuple[ShippedCorner, ...]) -> tuple[float, ...]:
    """Normalised input transitions (actual ones at a corner are these times its training_stretch): the
    lowest-supply files' index_1, with one point below for the smooth stretch's margin and one at the slowest
    shipped input transition above.

    Below the shipped supplies a corner writes exactly these, stretched (the two stretches agree there to their
    rounding): tables change slope sharply along index_1 (an output transition flat until the input ramp
    outlasts the cell's own delay, then rising with it), and resampled from a geometric grid 2.7 apart they
    missed the unseen-point allowance by up to 1.7x at 0.43, 0.465 and 0.75 V."""
    every = [s for c in shipped for g in c.cells.values() for s in g.index_1]
    floor = lowest_supply(shipped)
    written = {s for c in shipped if c.vdd == floor for g in c.cells.values() for s in g.index_1}
    return tuple(sorted(written | {min(every) / TRAINING_SLEW_MARGIN, max(every)}))


def training_loads(shipped: tuple[ShippedCorner, ...], cell: str) -> tuple[float, ...]:
    every = [x for c in shipped for loads in c.cells[cell].index_2.values() for x in loads]
    return tuple(float(x) for x in np.geomspace(min(every), max(every), TRAINING_LOADS))


