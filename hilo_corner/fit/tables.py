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
also took in that entry's decade-per-60-mV swing and erred 1.2-2 times more at 0.43 V, -30 C.

A corner's own index grids differ from the training grids (grids.py), so the table at (V, T) on the training
grid is resampled by monotone cubics (PCHIP): in ln(input transition), where the grid is geometric, and in
load itself, where delay and transition are close to affine. On the unseen points' written grids this beat
not-a-knot splines in either measure, which overshot between far-apart loads (8.5x the allowance at 1.6 V).
"""
from __future__ import annotations

from dataclasses import dataclass

import numpy as np
from scipy.interpolate import PchipInterpolator, make_interp_spline

SPLINE_DEGREE = 3
# A requested index may overshoot the training grid by rounding only (stretched slews are products of floats).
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


def axis_weights(axis: tuple[float, ...], x: float) -> np.ndarray:
    nodes = np.array(axis)
    degree = min(SPLINE_DEGREE, len(nodes) - 1)
    # the spline through each unit vector: its value at x is that node's weight
    return make_interp_spline(nodes, np.eye(len(nodes)), k=degree)(np.clip(x, nodes[0], nodes[-1]))


@dataclass(frozen=True)
class TableFit:
    """One Liberty table of one arc on the training index grid: per entry, how it is carried and its
    residual at each training node ([index_1][index_2][vdd][temperature])."""
    logarithmic: tuple[tuple[bool, ...], ...]
    residual: tuple

    def at(self, grid: TrainingGrid, vdd: float, temperature: float, delay: float, transitions: np.ndarray) -> np.ndarray:
        """The table at (V, T): `delay` is D there, `transitions` the training input transitions there (s)."""
        carried = grid.at(np.array(self.residual), vdd, temperature)
        logarithmic = np.array(self.logarithmic)
        return np.where(logarithmic, delay * np.exp(np.where(logarithmic, carried, 0.0)), np.asarray(transitions)[:, None] * carried)


def fit_table(measured: np.ndarray, delay: np.ndarray, transitions: np.ndarray) -> TableFit:
    """measured: [vdd][temperature][index_1][index_2] on the grid; delay: the modelled D on the grid nodes;
    transitions: the input transitions (s) at each node, [vdd][temperature][index_1]."""
    logarithmic = np.all(measured > 0, axis=(0, 1))
    with np.errstate(invalid="ignore", divide="ignore"):
        residual = np.where(
            logarithmic, np.log(np.abs(measured / delay[:, :, None, None])), measured / np.asarray(transitions)[..., None]
        )
    return TableFit(_nested(logarithmic), _nested(np.moveaxis(residual, (0, 1), (2, 3))))


def _nested(array: np.ndarray):
    return tuple(_nested(a) for a in array) if array.ndim else array.item()


def resample(values: np.ndarray, slews: tuple[float, ...], loads: tuple[float, ...], new_slews, new_loads) -> np.ndarray:
    """A table on (slews, loads) at other indices inside them, by monotone cubics along each axis."""
    for name, axis, wanted in (("input transition", slews, new_slews), ("load", loads, new_loads)):
        low, high = axis[0] * (1 - INDEX_ROUNDING), axis[-1] * (1 + INDEX_ROUNDING)
        outside = [x for x in wanted if not low <= x <= high]
        if outside:
            raise ValueError(f"{name} {outside[0]:.4g} outside the training grid {axis[0]:.4g}..{axis[-1]:.4g}")
    along_slew = PchipInterpolator(np.log(slews), values)(np.log(np.clip(new_slews, slews[0], slews[-1])))
    along_load = PchipInterpolator(np.array(loads), along_slew.T)(np.clip(new_loads, loads[0], loads[-1]))
    return along_load.T
