"""NLDM tables at any (V, T): each entry follows the arc's unified logical effort, plus a measured residual.

entry(V, T) = scale * tau * g(V, T) + residual(V, T)

g is the arc's own strong-inversion fit (rise tables: the pull-up's, fall tables: the pull-down's), so
the supply and temperature dependence comes from the thesis model. What the model leaves out (slow
inputs that switch the gate mid-ramp, where the delay even changes sign across the range) is the
residual: its values at the training grid nodes, all from our runs, joined by a not-a-knot cubic spline
in V and in T. Between nodes the spline interpolates; outside the grid the residual is held at the
grid's edge and only the logical-effort term extrapolates.
"""
from __future__ import annotations

from dataclasses import dataclass

import numpy as np
from scipy.interpolate import make_interp_spline

from hilo_corner.charter import entry_allowance

SPLINE_DEGREE = 3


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
        return _axis_weights(self.vdd, vdd), _axis_weights(self.temperature, temperature)


def _axis_weights(axis: tuple[float, ...], x: float) -> np.ndarray:
    nodes = np.array(axis)
    degree = min(SPLINE_DEGREE, len(nodes) - 1)
    # the spline through each unit vector: its value at x is that node's weight
    return make_interp_spline(nodes, np.eye(len(nodes)), k=degree)(np.clip(x, nodes[0], nodes[-1]))


@dataclass(frozen=True)
class TableFit:
    """One Liberty table of one arc: scale per entry, residual per entry and grid node (seconds)."""
    scale: tuple[tuple[float, ...], ...]  # [index_1][index_2]
    residual: tuple  # [index_1][index_2][vdd][temperature]

    def at(self, grid: TrainingGrid, vdd: float, temperature: float, tau_g: float) -> np.ndarray:
        w_v, w_t = grid.weights(vdd, temperature)
        residual = np.einsum("v,ijvt,t->ij", w_v, np.array(self.residual), w_t)
        return np.array(self.scale) * tau_g + residual


def fit_table(measured: np.ndarray, tau_g: np.ndarray) -> TableFit:
    """measured: [vdd][temperature][index_1][index_2] on the grid; tau_g: tau * g on the grid nodes.

    The scale is a least-squares fit of errors over the unseen-point check's allowance, its own yardstick.
    """
    weight = 1.0 / entry_allowance(measured) ** 2
    base = tau_g[:, :, None, None]
    scale = np.sum(weight * base * measured, axis=(0, 1)) / np.sum(weight * base * base, axis=(0, 1))
    residual = measured - scale[None, None] * base
    return TableFit(_nested(scale), _nested(np.moveaxis(residual, (0, 1), (2, 3))))


def _nested(array: np.ndarray):
    return tuple(_nested(a) for a in array) if array.ndim else float(array)


def residual_share(fit: TableFit, measured: np.ndarray) -> float:
    """How much of the measured spread over the grid the residual carries (0: the model explains all)."""
    spread = np.ptp(measured, axis=(0, 1))
    carried = np.ptp(np.moveaxis(np.array(fit.residual), (2, 3), (0, 1)), axis=(0, 1))
    return float(np.median(carried / spread))
