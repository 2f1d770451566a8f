"""NLDM tables at any (V, T): the arc's modelled delay times what the model leaves out, carried relatively.

entry(V, T) = D(V, T) * exp(r(V, T))     (r = ln(measured / D); entries positive at every node)
entry(V, T) = s_i(V, T) * q(V, T)        (q = measured / s_i; an entry zero or negative somewhere)

D is the arc edge's three-region logical-effort delay (rise tables: the pull-up's, fall tables: the
pull-down's). Delays span eight decades over 0.40..1.95 V, so what the model leaves out is carried as a
ratio, not added in seconds: r (or q) is measured at each training node, all from our runs, and joined by
not-a-knot cubic splines in V and in T. Outside the grid r is held at its edge and only D extrapolates.
Slow-input delays change sign across the grid: those entries cannot take a logarithm and carry q, the delay
per second of their own input transition s_i (known exactly at any (V, T): the index times the stretch), plain.
A slow ramp's delay is about s_i times how far the gate's switching point lies from the input threshold, a
fraction that moves smoothly with V and T; the ratio to the same table's fastest-input entry, carried before,
also took in that entry's decade-per-60-mV swing and erred more at the cold, low unseen point.

A corner's own index_1 is always among the training input transitions (grids.py: both are the shipped files'
index_1 under one stretch), so along input transition a table is read row by row, never interpolated: tables bend
sharply there, and read across a bend between training inputs 0.63 and 1.77 ns its 1.5 ns entries missed their
allowance. Written loads (16 shipped grids per cell) fall between training loads, and there the table is carried
by monotone cubics (PCHIP) in load itself, where delay and transition are close to affine: on the unseen points'
written grids this beat not-a-knot splines, which overshot between far-apart loads, past the allowance.
"""
from __future__ import annotations

from dataclasses import dataclass
from functools import cached_property, lru_cache

import numpy as np
from scipy.interpolate import PchipInterpolator, make_interp_spline

from hilo_corner.grids import widest

SPLINE_DEGREE = 3
# A requested index may differ from a training one by rounding only (stretched slews are products of floats).
INDEX_ROUNDING = 1e-9


@dataclass(frozen=True)
class TrainingGrid:
    """The training points, a full grid: supplies in volts, temperatures in Celsius, both ascending."""
    vdd: tuple[float, ...]
    temperature: tuple[float, ...]

    def __post_init__(self):
        for name, axis in (("supplies", self.vdd), ("temperatures", self.temperature)):
            if len(axis) < 2 or any(b <= a for a, b in zip(axis, axis[1:])):
                raise ValueError(f"training {name} must be at least two, ascending: {axis}")

    def mesh(self) -> tuple[np.ndarray, np.ndarray]:
        return np.meshgrid(np.array(self.vdd), np.array(self.temperature), indexing="ij")

    def weights(self, vdd: float, temperature: float) -> tuple[np.ndarray, np.ndarray]:
        """Spline weights of the grid nodes at (V, T), clipped to the grid: value = w_v @ nodes @ w_t."""
        return axis_weights(self.vdd, vdd), axis_weights(self.temperature, temperature)

    def at(self, nodes: np.ndarray, vdd: float, temperature: float) -> np.ndarray:
        """Values stored per node ([..., vdd, temperature]) joined by the splines at (V, T)."""
        w_v, w_t = self.weights(vdd, temperature)
        return np.einsum("v,...vt,t->...", w_v, np.asarray(nodes), w_t)


@lru_cache(maxsize=4096)
def axis_weights(axis: tuple[float, ...], x: float) -> np.ndarray:
    """Read-only: remembered per axis and point, since every table of a corner asks for the same few."""
    nodes = np.array(axis)
    degree = min(SPLINE_DEGREE, len(nodes) - 1)
    # the spline through each unit vector: its value at x is that node's weight
    weights = make_interp_spline(nodes, np.eye(len(nodes)), k=degree)(np.clip(x, nodes[0], nodes[-1]))
    weights.flags.writeable = False
    return weights


@dataclass(frozen=True)
class TableFit:
    """One Liberty table of one arc on the training index grid: per entry, how it is carried and its
    residual at each training node ([index_1][index_2][vdd][temperature]); per index_1 row, the first and last
    training supply it was run at (grid.vdd positions: a row no corner writes at some supplies is not run there,
    nan)."""
    logarithmic: tuple[tuple[bool, ...], ...]
    residual: tuple
    supply_span: tuple[tuple[int, int], ...]

    def at(self, grid: TrainingGrid, vdd: float, temperature: float, delay, transitions: np.ndarray) -> np.ndarray:
        """The table at (V, T): `delay` is D there (per index_1 row, or one for all), `transitions` the training
        input transitions there (s). Each row's residual is joined over the supplies it was run at (beyond them it
        holds at its end: no corner writes it there)."""
        residual, logarithmic = self._arrays
        carried = np.empty(residual.shape[:2])
        for span in set(self.supply_span):
            rows = np.array([s == span for s in self.supply_span])
            first, last = span
            carried[rows] = supplies_between(grid, span).at(residual[rows][:, :, first : last + 1], vdd, temperature)
        delay = np.broadcast_to(np.asarray(delay, dtype=float), (len(self.supply_span),))[:, None]
        return np.where(logarithmic, delay * np.exp(np.where(logarithmic, carried, 0.0)), np.asarray(transitions)[:, None] * carried)

    @cached_property
    def _arrays(self) -> tuple[np.ndarray, np.ndarray]:
        """(residual, logarithmic) as arrays, made once: every corner and supply reads them."""
        return np.array(self.residual), np.array(self.logarithmic)

    def trained_everywhere(self, row: int) -> bool:
        """Index_1 row `row` was run at every training supply."""
        return self.supply_span[row] == widest(self.supply_span)


def supplies_between(grid: TrainingGrid, span: tuple[int, int]) -> TrainingGrid:
    """The training grid from the first to the last supply position of `span`, both in: where a row run there is
    joined."""
    first, last = span
    return grid if (first, last) == (0, len(grid.vdd) - 1) else TrainingGrid(grid.vdd[first : last + 1], grid.temperature)


def fit_table(measured: np.ndarray, delay: np.ndarray, transitions: np.ndarray) -> TableFit:
    """measured: [vdd][temperature][index_1][index_2] on the grid, nan where a row was not run (outside its
    supplies); delay: the modelled D on the grid nodes; transitions: the input transitions (s) at each node,
    [vdd][temperature][index_1]."""
    run = np.isfinite(measured).all(axis=(1, 3))  # [vdd][index_1]
    spans = []
    for row in range(run.shape[1]):
        ran = np.flatnonzero(run[:, row])
        if len(ran) < 2 or ran[-1] - ran[0] + 1 != len(ran):
            raise ValueError(f"training row {row} is not run at every supply between its first and last, at two at least: {run[:, row].tolist()}")
        spans.append((int(ran[0]), int(ran[-1])))
    logarithmic = np.all((measured > 0) | np.isnan(measured), axis=(0, 1))
    with np.errstate(invalid="ignore", divide="ignore"):
        residual = np.where(
            logarithmic, np.log(np.abs(measured / delay[:, :, None, None])), measured / np.asarray(transitions)[..., None]
        )
    return TableFit(_nested(logarithmic), _nested(np.moveaxis(residual, (0, 1), (2, 3))), tuple(spans))


def _nested(array: np.ndarray):
    return tuple(_nested(a) for a in array) if array.ndim else array.item()


def resample(values: np.ndarray, slews: tuple[float, ...], loads: tuple[float, ...], new_slews, new_loads) -> np.ndarray:
    """A table on (slews, loads) at `new_slews`, each one of `slews` (to rounding: its rows are read), and at
    `new_loads` inside `loads`, by monotone cubics in load."""
    rows = [_row(slews, x) for x in new_slews]
    low, high = loads[0] * (1 - INDEX_ROUNDING), loads[-1] * (1 + INDEX_ROUNDING)
    outside = [x for x in new_loads if not low <= x <= high]
    if outside:
        raise ValueError(f"load {outside[0]:.4g} outside the training grid {loads[0]:.4g}..{loads[-1]:.4g}")
    return PchipInterpolator(np.array(loads), np.asarray(values)[rows].T)(np.clip(new_loads, loads[0], loads[-1])).T


def _row(slews: tuple[float, ...], wanted: float) -> int:
    """The training row of input transition `wanted`: a written one is always a training one (grids.py)."""
    for k, slew in enumerate(slews):
        if abs(wanted - slew) <= INDEX_ROUNDING * slew:
            return k
    raise ValueError(
        f"input transition {wanted:.4g} is not one of the training grid's ({', '.join(f'{s:.4g}' for s in slews)}): "
        "tables are read along input transition, never interpolated"
    )
