"""Table fits: the modelled delay D carries (V, T), the ratio to it is exact at every node and cubic between."""
import numpy as np
import pytest

from hilo_corner.fit.tables import TableFit, TrainingGrid, fit_table, resample

GRID = TrainingGrid((1.5, 1.65, 1.8, 1.95), (-40.0, 15.0, 70.0, 125.0))


def delay(vdd, temperature):
    """A stand-in modelled delay D with the strong-inversion form's shape (seconds)."""
    return 20e-12 * vdd / (vdd - 0.6 + 0.001 * temperature) ** 1.5 * (1 + 0.002 * temperature)


def on_grid(function):
    v, t = GRID.mesh()
    return function(v, t)


def stretch(vdd, temperature):
    """A stand-in for the training stretch: input transitions grow as the supply falls."""
    return (2.0 / vdd) ** 3 * (1 + 0.001 * temperature)


def transitions(count, vdd, temperature):
    """The training input transitions at (V, T), seconds: 10 ps apart by 4x, times the stretch."""
    return 10e-12 * 4.0 ** np.arange(count) * stretch(vdd, temperature)


def fitted(entries, carry=delay) -> TableFit:
    """fit_table of a [index_1][index_2] list of functions of (V, T), against `carry` as D."""
    measured = np.stack([np.stack([on_grid(f) for f in row], axis=-1) for row in entries], axis=-2)
    v, t = GRID.mesh()
    return fit_table(measured, on_grid(carry), transitions(len(entries), v[..., None], t[..., None]))


def at(fit: TableFit, vdd, temperature, d=None):
    """The fitted table at (V, T), carried by `d` (default: the stand-in D there)."""
    d = delay(vdd, temperature) if d is None else d
    return fit.at(GRID, vdd, temperature, d, transitions(len(fit.logarithmic), vdd, temperature))


def log_cubic(vdd, temperature):
    """A ratio to D whose logarithm is a cubic in V times a cubic in T: the splines reproduce it exactly."""
    return np.exp(0.4 * (vdd - 1.7) ** 3 - 0.2 * (vdd - 1.7) + 0.05) * np.exp(1e-7 * temperature**3 - 2e-4 * temperature)


def slow_input(vdd, temperature):
    """Delay of a slow ramp: it changes sign across the grid, so no logarithm carries it."""
    return 2.5e-9 * ((0.75 - 0.001 * temperature) / vdd - 0.45) + 1e-12 * temperature


def test_entries_that_follow_d_carry_no_residual():
    fit = fitted([[delay]])
    assert fit.logarithmic == ((True,),)
    assert np.array(fit.residual).shape == (1, 1, 4, 4)
    assert np.all(np.array(fit.residual) == 0.0)
    # anywhere, on the grid, between its nodes and beyond it, the entry is D itself
    for vdd, temperature in ((1.8, 70.0), (1.6, 0.0), (1.2, 150.0)):
        assert at(fit, vdd, temperature)[0, 0] == pytest.approx(delay(vdd, temperature), rel=1e-12, abs=0)


def test_a_fixed_multiple_of_d_is_a_constant_logarithm():
    fit = fitted([[lambda v, t: 2.5 * delay(v, t), lambda v, t: 0.25 * delay(v, t)]])
    residual = np.array(fit.residual)
    assert np.allclose(residual[0, 0], np.log(2.5), rtol=0, atol=1e-14)
    assert np.allclose(residual[0, 1], np.log(0.25), rtol=0, atol=1e-14)
    assert at(fit, 1.72, 33.0) == pytest.approx(np.array([[2.5, 0.25]]) * delay(1.72, 33.0), rel=1e-12, abs=0)


def test_residual_is_exact_at_nodes():
    fit = fitted([[lambda v, t: delay(v, t) * log_cubic(v, t)], [slow_input]])
    for vdd in GRID.vdd:
        for temperature in GRID.temperature:
            d = delay(vdd, temperature)
            column = at(fit, vdd, temperature)[:, 0]
            assert column[0] == pytest.approx(d * log_cubic(vdd, temperature), rel=1e-12, abs=0)
            assert column[1] == pytest.approx(slow_input(vdd, temperature), rel=1e-12, abs=1e-24)


def test_cubic_splines_reproduce_a_log_cubic_ratio_between_nodes():
    fit = fitted([[lambda v, t: delay(v, t) * log_cubic(v, t)]])
    assert fit.logarithmic == ((True,),)
    for vdd, temperature in ((1.56, -31.0), (1.7, 33.0), (1.9, 111.0)):
        d = delay(vdd, temperature)
        assert at(fit, vdd, temperature)[0, 0] == pytest.approx(d * log_cubic(vdd, temperature), rel=1e-10, abs=0)


def test_a_smooth_ratio_is_close_between_nodes():
    """A ratio that is no polynomial: the cubic errs far below the 5 % allowance of an entry."""
    smooth = lambda v, t: delay(v, t) * (1.3 + 0.4 * np.sin(2.0 * v) * np.exp(t / 200.0))  # noqa: E731
    fit = fitted([[smooth]])
    for vdd, temperature in ((1.56, -31.0), (1.7, 33.0), (1.9, 111.0)):
        d = delay(vdd, temperature)
        assert at(fit, vdd, temperature)[0, 0] == pytest.approx(smooth(vdd, temperature), rel=2e-4, abs=0)


def test_an_entry_that_changes_sign_carries_its_delay_per_second_of_input_transition():
    fit = fitted([[delay], [slow_input]])
    values = on_grid(slow_input)
    assert values.min() < 0 < values.max()  # the case itself: a sign change over the grid
    assert fit.logarithmic == ((True,), (False,))
    v, t = GRID.mesh()
    assert np.allclose(np.array(fit.residual)[1, 0], values / transitions(2, v[..., None], t[..., None])[..., 1], rtol=1e-14, atol=0)
    # q is joined by the same splines: q cubic in V and T is reproduced between nodes, whatever the transition does
    cubic_q = lambda v, t: 0.3 - 0.8 * (v - 1.7) ** 3 + 1e-7 * t**3 - 0.01 * t  # noqa: E731
    q_fit = fitted([[delay], [lambda v, t: transitions(2, v[..., None], t[..., None])[..., 1] * cubic_q(v, t)]])
    assert on_grid(cubic_q).min() < 0 < on_grid(cubic_q).max()
    assert q_fit.logarithmic == ((True,), (False,))
    for vdd, temperature in ((1.56, -31.0), (1.7, 33.0)):
        expected = transitions(2, vdd, temperature)[1] * cubic_q(vdd, temperature)
        assert at(q_fit, vdd, temperature)[1, 0] == pytest.approx(expected, rel=1e-10, abs=0)


def test_a_fastest_input_entry_may_change_sign_too():
    fit = fitted([[slow_input], [delay]])
    assert fit.logarithmic == ((False,), (True,))
    assert at(fit, 1.8, 70.0)[0, 0] == pytest.approx(slow_input(1.8, 70.0), rel=1e-12, abs=1e-24)


def test_residual_is_held_at_the_grid_edge_outside_it():
    fit = fitted([[lambda v, t: delay(v, t) * log_cubic(v, t)], [slow_input]])
    edge = at(fit, 1.5, -40.0)[:, 0]
    beyond = at(fit, 1.3, -55.0)[:, 0]
    # past the grid only D and the input transitions move: what is carried relative to them stays the edge node's
    assert beyond[0] / delay(1.3, -55.0) == pytest.approx(edge[0] / delay(1.5, -40.0), rel=1e-12, abs=0)
    assert edge[0] / delay(1.5, -40.0) == pytest.approx(log_cubic(1.5, -40.0), rel=1e-12, abs=0)
    slow_ratio = transitions(2, 1.3, -55.0)[1] / transitions(2, 1.5, -40.0)[1]
    assert beyond[1] == pytest.approx(edge[1] * slow_ratio, rel=1e-12, abs=0)


def test_training_grid_joins_node_values():
    nodes = on_grid(lambda v, t: 2.0 + 0.5 * v - 0.01 * t + 0.001 * v * t)  # bilinear: the splines are exact
    assert GRID.at(nodes, 1.8, 70.0) == pytest.approx(nodes[2, 2], rel=1e-14, abs=0)
    assert GRID.at(nodes, 1.7, 33.0) == pytest.approx(2.0 + 0.85 - 0.33 + 0.001 * 1.7 * 33.0, rel=1e-12, abs=0)
    stacked = np.stack([nodes, 2 * nodes])  # leading axes are carried through
    assert GRID.at(stacked, 1.7, 33.0) == pytest.approx([GRID.at(nodes, 1.7, 33.0), 2 * GRID.at(nodes, 1.7, 33.0)], rel=1e-12, abs=0)


SLEWS = (10e-12, 50e-12, 200e-12, 700e-12, 1.5e-9)
LOADS = (0.5e-15, 2e-15, 8e-15, 30e-15, 120e-15)


def affine(slew, load):
    """Affine in ln(input transition) and in load."""
    return 15e-12 + 40e-12 * np.log(slew / 1e-11) + 3.5e3 * load


def test_resample_reads_rows_and_reproduces_an_affine_load_axis_exactly():
    """Rows are read at training input transitions (the last one among them) and loads carried off the grid,
    in the middle and in the last interval."""
    values = affine(*np.meshgrid(np.array(SLEWS), np.array(LOADS), indexing="ij"))
    new_slews, new_loads = np.array([SLEWS[3], SLEWS[0], SLEWS[-1]]), np.array([1e-15, 17e-15, 80e-15, 120e-15])
    out = resample(values, SLEWS, LOADS, new_slews, new_loads)
    assert out.shape == (3, 4)
    assert out == pytest.approx(affine(*np.meshgrid(new_slews, new_loads, indexing="ij")), rel=1e-12, abs=0)


def test_resample_refuses_an_input_transition_between_training_ones():
    """Along input transition a table is read, never interpolated: a bend there (a delay that is a small
    difference of two large times) is what interpolation missed by up to 2x."""
    values = affine(*np.meshgrid(np.array(SLEWS), np.array(LOADS), indexing="ij"))
    with pytest.raises(ValueError, match=r"input transition 1\.2e-09 is not one of the training grid's .*never interpolated"):
        resample(values, SLEWS, LOADS, np.array([SLEWS[0], 1.2e-9]), np.array(LOADS))


def test_resample_does_not_overshoot_between_far_apart_loads():
    """Flat at small loads, steep at the last: a not-a-knot spline swings past its neighbours there."""
    values = np.array([[5e-12, 5e-12, 5.1e-12, 6e-12, 2e-11, 2.4e-9, 7.7e-9]] * len(SLEWS))[:, : len(LOADS)]
    between = np.sqrt(np.array(LOADS[:-1]) * np.array(LOADS[1:]))
    out = resample(values, SLEWS, LOADS, np.array(SLEWS), between)
    assert np.all(out >= np.minimum(values[:, :-1], values[:, 1:])) and np.all(out <= np.maximum(values[:, :-1], values[:, 1:]))


def test_resample_accepts_rounding_only():
    values = affine(*np.meshgrid(np.array(SLEWS), np.array(LOADS), indexing="ij"))
    rounded = resample(values, SLEWS, LOADS, np.array([SLEWS[-1] * (1 + 1e-12)]), np.array([LOADS[0] * (1 - 1e-12)]))
    assert rounded[0, 0] == pytest.approx(affine(SLEWS[-1], LOADS[0]), rel=1e-12, abs=0)
    with pytest.raises(ValueError, match=r"input transition 1\.6e-09 is not one of the training grid's"):
        resample(values, SLEWS, LOADS, np.array([1e-11, 1.6e-9]), np.array(LOADS))
    with pytest.raises(ValueError, match=r"load 1e-16 outside the training grid 5e-16\.\.1\.2e-13"):
        resample(values, SLEWS, LOADS, np.array(SLEWS), np.array([1e-16, 1e-15]))


def test_grid_axes_must_ascend():
    with pytest.raises(ValueError, match="ascending"):
        TrainingGrid((1.8, 1.5), (25.0, 85.0))
    with pytest.raises(ValueError, match="at least two"):
        TrainingGrid((1.8,), (25.0, 85.0))


def test_a_row_run_from_a_higher_supply_is_joined_over_its_own_supplies():
    """An input transition no corner writes below some supply is not run there (nan): its row is joined over the
    supplies it was run at, exactly for a ratio to D whose logarithm is quadratic in V (three supplies left), and
    the other rows keep the whole grid."""
    quadratic = lambda v, t: np.exp(0.3 * (v - 1.7) ** 2 - 0.1 * v) * np.exp(1e-7 * t**3 - 2e-4 * t)  # noqa: E731
    first_row = lambda v, t: delay(v, t) * log_cubic(v, t)  # noqa: E731
    second_row = lambda v, t: np.where(v < 1.6, np.nan, delay(v, t) * quadratic(v, t))  # noqa: E731
    fit = fitted([[first_row], [second_row]])
    assert fit.supply_span == ((0, 3), (1, 3))
    assert [fit.trained_everywhere(k) for k in range(2)] == [True, False]
    for vdd, temperature in ((1.7, 33.0), (1.9, -31.0), (1.65, 125.0)):
        column = at(fit, vdd, temperature)[:, 0]
        assert column[0] == pytest.approx(first_row(vdd, temperature), rel=1e-10, abs=0)
        assert column[1] == pytest.approx(delay(vdd, temperature) * quadratic(vdd, temperature), rel=1e-10, abs=0)
    # below its first supply the row holds at it (nothing written reads it there)
    assert at(fit, 1.55, 33.0)[1, 0] / delay(1.55, 33.0) == pytest.approx(quadratic(1.65, 33.0), rel=1e-10, abs=0)


def test_a_row_run_between_two_inner_supplies_is_joined_over_those_alone():
    """An input transition written only in a band of supplies (ss 1v35/1v40's 10 ns family) is run there alone:
    joined over its two supplies, linear in V, it holds its end values beyond them, and the rows either side keep
    their own spans."""
    linear = lambda v, t: np.exp(0.5 * v) * np.exp(1e-7 * t**3 - 2e-4 * t)  # noqa: E731
    band = lambda v, t: np.where((v < 1.6) | (v > 1.85), np.nan, delay(v, t) * linear(v, t))  # noqa: E731
    low = lambda v, t: np.where(v > 1.85, np.nan, delay(v, t) * log_cubic(v, t))  # noqa: E731
    fit = fitted([[low], [band], [delay]])
    assert fit.supply_span == ((0, 2), (1, 2), (0, 3))
    assert [fit.trained_everywhere(k) for k in range(3)] == [False, False, True]
    for vdd, temperature in ((1.7, 33.0), (1.65, -31.0), (1.8, 125.0)):
        assert at(fit, vdd, temperature)[1, 0] == pytest.approx(delay(vdd, temperature) * linear(vdd, temperature), rel=1e-10, abs=0)
        assert at(fit, vdd, temperature)[2, 0] == pytest.approx(delay(vdd, temperature), rel=1e-10, abs=0)
    # past either end the row holds at it
    assert at(fit, 1.55, 33.0)[1, 0] / delay(1.55, 33.0) == pytest.approx(linear(1.65, 33.0), rel=1e-10, abs=0)
    assert at(fit, 1.9, 33.0)[1, 0] / delay(1.9, 33.0) == pytest.approx(linear(1.8, 33.0), rel=1e-10, abs=0)
    assert at(fit, 1.9, 33.0)[0, 0] / delay(1.9, 33.0) == pytest.approx(log_cubic(1.8, 33.0), rel=1e-10, abs=0)


def test_a_row_with_a_gap_in_its_supplies_is_refused():
    gap = lambda v, t: np.where(v == 1.8, np.nan, delay(v, t))  # noqa: E731
    with pytest.raises(ValueError, match=r"training row 0 is not run at every supply between its first and last"):
        fitted([[gap]])
