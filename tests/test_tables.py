"""Table fits: logical effort carries (V, T), the measured residual is reproduced at every node."""
import numpy as np
import pytest

from hilo_corner.fit.tables import TrainingGrid, fit_table

GRID = TrainingGrid((1.5, 1.65, 1.8, 1.95), (-40.0, 15.0, 70.0, 125.0))


def tau_g(vdd, temperature):
    """A stand-in logical effort with the thesis's shape (seconds)."""
    return 20e-12 * vdd / (vdd - 0.6 + 0.001 * temperature) ** 1.5 * (1 + 0.002 * temperature)


def on_grid(function):
    v, t = GRID.mesh()
    return function(v, t)


def test_entries_that_follow_g_need_no_residual():
    base = on_grid(tau_g)
    scales = np.array([[1.0, 2.5], [4.0, 0.5]])
    fit = fit_table(base[:, :, None, None] * scales, base)
    assert np.allclose(fit.scale, scales) and np.abs(fit.residual).max() < 1e-24
    # between and beyond the nodes the logical-effort term alone carries the entry
    for vdd, temperature in ((1.6, 0.0), (1.2, 150.0)):
        assert np.allclose(fit.at(GRID, vdd, temperature, tau_g(vdd, temperature)), scales * tau_g(vdd, temperature), rtol=1e-12)


def slow_input(vdd, temperature):
    """Delay of a slow ramp: changes sign across the grid, which no scale of g follows."""
    return 2.5e-9 * ((0.65 - 0.001 * temperature) / vdd - 0.45) + 1e-12 * temperature


def test_residual_is_exact_at_nodes_and_cubic_between():
    fit = fit_table(on_grid(slow_input)[:, :, None, None], on_grid(tau_g))
    for vdd in GRID.vdd:
        for temperature in GRID.temperature:
            assert fit.at(GRID, vdd, temperature, tau_g(vdd, temperature))[0, 0] == pytest.approx(slow_input(vdd, temperature), abs=1e-18)
    # a smooth function between nodes: the cubic spline errs far below the 2 ps floor
    assert fit.at(GRID, 1.7, 33.0, tau_g(1.7, 33.0))[0, 0] == pytest.approx(slow_input(1.7, 33.0), abs=0.1e-12)


def test_residual_is_held_at_the_grid_edge_outside_it():
    fit = fit_table(on_grid(slow_input)[:, :, None, None], on_grid(tau_g))
    scale = fit.scale[0][0]
    edge = fit.at(GRID, 1.5, -40.0, tau_g(1.5, -40.0))[0, 0] - scale * tau_g(1.5, -40.0)
    beyond = fit.at(GRID, 1.3, -55.0, tau_g(1.3, -55.0))[0, 0] - scale * tau_g(1.3, -55.0)
    assert beyond == pytest.approx(edge, abs=1e-18)


def test_grid_axes_must_ascend():
    with pytest.raises(ValueError, match="ascending"):
        TrainingGrid((1.8, 1.5), (25.0, 85.0))
