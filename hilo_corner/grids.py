"""Index grids: the shipped corner files' own grids where the shipped corners reach, stretched below them.

Rule for a written corner (stated in every Liberty header and in the report):
- inside the shipped corners' supply range, the grids of the nearest shipped corner file: nearest in supply,
  then in temperature (supply moves delay far more than temperature does there);
- below it, the lowest shipped supply's file (nearest in temperature), index_2 (loads) kept, and index_1,
  max_transition and default_max_transition stretched by a smooth function of the corner's own delay ratio to
  that file's corner, so that the table spans the slews the cells produce there.

The delay ratio comes from our own on-current sweeps: C*V/I of the inverter's devices (OnCurrents).
Training runs use one grid per cell, index_1 in the same stretched (normalised) time, under the very stretch a
written corner takes: every index_1 value of every shipped file a written corner may copy, each trained at the
supplies around those where some corner writes it (trained_supplies). A written table is then read off the
training grid at its own input transitions, never resampled across them.
"""
from __future__ import annotations

import math
import re
from decimal import ROUND_HALF_EVEN
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from hilo_corner.kit import Kit, read_liberty_header
from hilo_corner.measure.devices import OnCurrents
from hilo_corner.measure.windows import round_significant
from hilo_corner.sample import Condition

# ln s = x^3 / (x^2 + STRETCH_SOFTNESS^2), x = ln r: 1 at and above the lowest shipped supply, with its first and
# second derivatives continuous there, and close to r far below it (0.96 r at r = 1e3). Training and writing
# share it, so every written input transition is a training one; max(1, r), whose kink at the lowest shipped
# supply interpolated badly across it (past the unseen-point allowance there), is not used.
STRETCH_SOFTNESS = 0.5
GRID_RULE = (
    "inside the shipped corners' supply range, those of the nearest shipped corner file (nearest in supply, then "
    "in temperature); below it, the lowest-supply file's, index_2 kept and index_1, max_transition and "
    f"default_max_transition stretched by s = exp(x^3 / (x^2 + {STRETCH_SOFTNESS**2:g})), x = ln r, r this corner's "
    "delay ratio to that file's supply at this temperature (C*V/I of the inverter's devices from our on-current "
    "sweeps). Every written index_1 value is a training one at this very stretch, read, never interpolated; "
    "written loads are carried from the training loads by monotone cubics in load."
)
# Geometric over every shipped load of the cell. Written loads come from 16 shipped grids per cell, so they fall
# between training loads; with seven the slowest-input, largest-load transition at an unseen point read past its
# allowance from direct runs at the point itself, with eight within it.
TRAINING_LOADS = 8
# g is measured at the fastest input and the fourth load of the training grid (index_2 entry 4).
NOMINAL_ENTRY = (0, 3)
# An input transition that only corners inside the shipped supply range write (none of the lowest-supply files')
# is trained from TRAINED_BELOW_SHIPPED below its lowest supply (the sample must have a training supply in that
# margin), so every corner that writes it lies between training supplies, up to the first training supply at least
# JOIN_MARGIN above the highest supply where a corner writes it; beyond, it would cost runs no written entry reads
# (ss 1v35/1v40's 10 ns family is written only from 1.315 to 1.42 V; up to 1.95 V its slow ramps against fast
# outputs were the costliest runs of the CI sample). Tried and not taken: each end one training supply past the
# written supplies. At the top, inv_1's cell_fall at a slow input and the lightest load missed its allowance at an
# unseen point: trained only one supply past the written ones, that entry was barely positive at every node and
# carried in log, whose spline through a node so near zero swings wide between nodes; trained on to where it
# changes sign, it is carried per second of its input and holds. At the bottom (the 1.5 ns family from one training
# supply below in the CI sample), buf_1's cell_rise at the 1.5 ns input and the lightest load missed at an unseen
# point, and held when trained from further down.
TRAINED_BELOW_SHIPPED = 0.2  # volts
JOIN_MARGIN = 0.15  # volts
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


def slew_stretch(on_currents: OnCurrents, shipped: tuple[ShippedCorner, ...], condition: Condition) -> float:
    """The factor from normalised input transitions to seconds at (V, T), for written and training grids alike:
    1 inside the shipped supplies; below them, exp(x^3 / (x^2 + STRETCH_SOFTNESS^2)) of x = ln r, r the delay
    ratio to the lowest shipped supply at this T."""
    floor = lowest_supply(shipped)
    if condition.vdd >= floor:
        return 1.0
    x = math.log(max(1.0, delay_ratio(on_currents, condition, Condition(floor, condition.temperature))))
    return round_significant(math.exp(x**3 / (x**2 + STRETCH_SOFTNESS**2)), ROUND_HALF_EVEN)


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
    """Normalised input transitions (actual ones at a corner are these times its slew_stretch): every index_1
    value of every shipped file, the union of the three families the kit ships (10 ps..1.5 ns, ..5 ns, ..10 ns).

    A corner writes its nearest file's index_1 times the same stretch, so no written entry is resampled along
    input transition: tables change slope sharply there (a delay that is a small difference of two large times
    once the output switches while the input ramp still moves), and read across a bend between training inputs
    0.63 and 1.77 ns the 1.5 ns entries missed their allowance."""
    return tuple(sorted({s for c in shipped for g in c.cells.values() for s in g.index_1}))


def written_supplies(shipped: tuple[ShippedCorner, ...], slew: float) -> tuple[float, float]:
    """The supplies (volts, ends inclusive, infinite where open) between which some written corner's grid holds
    normalised input transition `slew`: the hull of the supply intervals where nearest_shipped picks a file that
    holds it (every file of a supply counted, whatever the temperature)."""
    supplies = sorted({c.vdd for c in shipped})
    holding = {c.vdd for c in shipped if any(slew in g.index_1 for g in c.cells.values())}
    edges = [-math.inf, *((a + b) / 2 for a, b in zip(supplies, supplies[1:])), math.inf]
    picked = [k for k, vdd in enumerate(supplies) if vdd in holding]
    if not picked:
        raise ValueError(f"input transition {slew:.4g} s is in no shipped file's index_1")
    return edges[picked[0]], edges[picked[-1] + 1]


def trained_supplies(
    shipped: tuple[ShippedCorner, ...], slews: tuple[float, ...], training_vdd: tuple[float, ...]
) -> tuple[tuple[float, float], ...]:
    """Per training input transition, the first and last training supply it is run at (volts, both run). The
    lowest-supply files' values, which corners below the shipped supplies write stretched, run at every supply: the
    slowest of them is the slow input of the inversion supply and the pin capacitance averages over them. The rest
    run from the first training supply TRAINED_BELOW_SHIPPED below the lowest shipped supply up to the first at
    least JOIN_MARGIN above written_supplies (the grid's top where it stops short of that)."""
    vdd = sorted(training_vdd)
    floor = lowest_supply(shipped)
    if not any(floor - TRAINED_BELOW_SHIPPED <= v <= floor for v in vdd):
        raise ValueError(
            f"the sample's training_vdd has no supply in {floor - TRAINED_BELOW_SHIPPED:.3g}..{floor:.3g} V, where the input "
            f"transitions only the shipped supplies ({floor:.3g} V up) write are first trained: add one"
        )
    everywhere = {s for c in shipped if c.vdd == floor for g in c.cells.values() for s in g.index_1}
    first = min(v for v in vdd if v >= floor - TRAINED_BELOW_SHIPPED)
    spans = []
    for slew in slews:
        if slew in everywhere:
            spans.append((vdd[0], vdd[-1]))
            continue
        high = written_supplies(shipped, slew)[1]
        if math.isfinite(high) and vdd[-1] < high:
            raise ValueError(
                f"the sample's training_vdd {vdd[0]:g}..{vdd[-1]:g} V stops below {high:.4g} V, up to which written corners "
                f"use input transition {slew:.4g} s: add a supply at or above {high:.4g} V"
            )
        spans.append((first, min((v for v in vdd if v >= high + JOIN_MARGIN), default=vdd[-1])))
    return tuple(spans)


def check_training_supplies(training_vdd: tuple[float, ...], shipped: tuple[ShippedCorner, ...]) -> None:
    """Refuses, before any run, a sample whose training supplies do not bracket where corners write each input
    transition (trained_supplies says which end)."""
    trained_supplies(shipped, training_slews(shipped), training_vdd)


def widest(spans: tuple[tuple, ...]) -> tuple:
    """The span of a row run at every training supply: the least first and greatest last of `spans`."""
    return min(first for first, _ in spans), max(last for _, last in spans)


def training_loads(shipped: tuple[ShippedCorner, ...], cell: str) -> tuple[float, ...]:
    every = [x for c in shipped for loads in c.cells[cell].index_2.values() for x in loads]
    return tuple(float(x) for x in np.geomspace(min(every), max(every), TRAINING_LOADS))


