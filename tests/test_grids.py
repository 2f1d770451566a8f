"""The input-transition stretch that written and training grids share (grids.py), on made-up on-currents."""
import math

import numpy as np
import pytest

from hilo_corner.grids import (
    JOIN_MARGIN, STRETCH_SOFTNESS, TRAINED_BELOW_SHIPPED, CellGrid, ShippedCorner, slew_stretch, trained_supplies, training_slews, written_supplies,
)
from hilo_corner.measure.devices import DEVICES, OnCurrents
from hilo_corner.sample import Condition

SUPPLIES = tuple(float(v) for v in np.round(np.arange(0.30, 2.001, 0.01), 2))
TEMPERATURES = (-40.0, 25.0, 125.0)
FLOOR = 1.28  # volts: the lowest shipped supply here, as in the kit


def on_currents() -> OnCurrents:
    """|ID| = 1e-4 V^3 at every temperature: the delay ratio C*V/I to the floor is (FLOOR / V)^2."""
    current = tuple(tuple(1e-4 * v**3 for v in SUPPLIES) for _ in TEMPERATURES)
    return OnCurrents(SUPPLIES, TEMPERATURES, {d.label: current for d in DEVICES})


SHIPPED = (
    ShippedCorner("x__ss_n40C_1v28.lib", FLOOR, -40.0, 1.5e-9, {"c": CellGrid((1e-11, 5e-9), {"Y": (1e-15, 1e-13)})}),
    ShippedCorner("x__tt_025C_1v80.lib", 1.8, 25.0, 1.5e-9, {"c": CellGrid((1e-11, 1.5e-9), {"Y": (1e-15, 1e-13)})}),
)


def stretch(vdd: float, temperature: float = 25.0) -> float:
    return slew_stretch(on_currents(), SHIPPED, Condition(vdd, temperature))


def test_the_stretch_is_one_at_and_above_the_lowest_shipped_supply():
    assert [stretch(v, t) for v in (FLOOR, 1.5, 1.95) for t in TEMPERATURES] == [1.0] * 9


def test_the_stretch_leaves_one_smoothly_below_it_and_nears_the_delay_ratio_far_below():
    """ln s = x^3 / (x^2 + a^2) of x = ln r: flat at the floor (no kink for the V splines to cross), close to r
    where r is large (the written grid spans the slews the cells make there)."""
    assert stretch(FLOOR - 0.01) == 1.0  # r = 1.016: s - 1 < 1e-5, rounded to three digits
    for vdd in (1.0, 0.6, 0.4, 0.3):
        x = math.log((FLOOR / vdd) ** 2)
        assert stretch(vdd) == pytest.approx(math.exp(x**3 / (x**2 + STRETCH_SOFTNESS**2)), rel=5e-3, abs=0)
    assert 1.1 < stretch(1.0) < (FLOOR / 1.0) ** 2  # between 1 and r where r is small
    assert 0.9 < stretch(0.3) / (FLOOR / 0.3) ** 2 < 1.0  # r = 18: exp(-a^2 / x) = 0.92 of it
    steps = [stretch(v) for v in np.arange(1.27, 0.3, -0.01)]
    assert all(b >= a for a, b in zip(steps, steps[1:]))  # grows as the supply falls


def family(name: str, vdd: float, temperature: float, index_1: tuple[float, ...]) -> ShippedCorner:
    return ShippedCorner(name, vdd, temperature, index_1[-1], {"c": CellGrid(index_1, {"Y": (1e-15, 1e-13)})})


# The kit's three families on its supplies, cut to their last input transitions: ss 1v28/1v44/1v60 to 5 ns, ss
# 1v35/1v40 to 10 ns, the rest to 1.5 ns; two temperatures at 1.40 V, of one family.
FAMILIES = (
    family("x__ss_n40C_1v28.lib", 1.28, -40.0, (1e-11, 5e-9)),
    family("x__ss_n40C_1v35.lib", 1.35, -40.0, (1e-11, 1e-8)),
    family("x__ss_n40C_1v40.lib", 1.40, -40.0, (1e-11, 1e-8)),
    family("x__ss_100C_1v40.lib", 1.40, 100.0, (1e-11, 1e-8)),
    family("x__ss_n40C_1v44.lib", 1.44, -40.0, (1e-11, 5e-9)),
    family("x__ff_n40C_1v56.lib", 1.56, -40.0, (1e-11, 1.5e-9)),
    family("x__ss_n40C_1v60.lib", 1.60, -40.0, (1e-11, 5e-9)),
    family("x__tt_025C_1v80.lib", 1.80, 25.0, (1e-11, 1.5e-9)),
)


def test_an_input_transition_is_written_between_the_midpoints_around_the_supplies_whose_files_hold_it():
    """nearest_shipped takes the nearest supply: a value is written from the midpoint below the first supply that
    holds it to the one above the last (the hull, through supplies between that hold another family)."""
    assert written_supplies(FAMILIES, 1e-8) == pytest.approx((1.315, 1.42), rel=1e-6, abs=0)
    assert written_supplies(FAMILIES, 1.5e-9) == pytest.approx((1.50, math.inf), rel=1e-6, abs=0)
    assert written_supplies(FAMILIES, 5e-9) == pytest.approx((-math.inf, 1.70), rel=1e-6, abs=0)
    assert written_supplies(FAMILIES, 1e-11) == (-math.inf, math.inf)
    with pytest.raises(ValueError, match=r"input transition 3e-09 s is in no shipped file's index_1"):
        written_supplies(FAMILIES, 3e-9)


def test_each_input_transition_is_trained_from_below_the_shipped_supplies_to_a_margin_past_where_it_is_written():
    assert (TRAINED_BELOW_SHIPPED, JOIN_MARGIN) == (0.2, 0.15)
    vdd = (0.4, 0.8, 1.1, 1.2, 1.3, 1.35, 1.425, 1.5, 1.575, 1.65, 1.8, 1.95)
    spans = dict(zip(training_slews(FAMILIES), trained_supplies(FAMILIES, training_slews(FAMILIES), vdd)))
    # the lowest-supply file's values everywhere, though corners above 1.70 V do not write 5 ns
    assert spans[1e-11] == spans[5e-9] == (0.4, 1.95)
    # from the first supply from 1.08 V up; written up to 1.42 V, to the first from 1.57 V up
    assert spans[1e-8] == (1.1, 1.575)
    assert spans[1.5e-9] == (1.1, 1.95)
    # in any order
    assert trained_supplies(FAMILIES, training_slews(FAMILIES), vdd[::-1]) == tuple(spans.values())
    # a supply just inside the margin does not end the span, and past the grid's top the span ends there
    assert trained_supplies(FAMILIES, (1e-8,), (0.4, 1.2, 1.569, 1.8)) == ((1.2, 1.8),)
    assert trained_supplies(FAMILIES, (1e-8,), (0.4, 1.2, 1.425)) == ((1.2, 1.425),)


@pytest.mark.parametrize("vdd, message", [
    ((0.4, 1.35, 1.425, 1.95), r"the sample's training_vdd has no supply in 1\.08\.\.1\.28 V, where the input transitions only the "
     r"shipped supplies \(1\.28 V up\) write are first trained: add one"),
    ((0.4, 1.2, 1.3, 1.41), r"the sample's training_vdd 0\.4\.\.1\.41 V stops below 1\.42 V, up to which written corners use input "
     r"transition 1e-08 s: add a supply at or above 1\.42 V"),
])
def test_a_sample_whose_supplies_do_not_bracket_where_an_input_transition_is_written_is_refused(vdd, message):
    with pytest.raises(ValueError, match=message):
        trained_supplies(FAMILIES, training_slews(FAMILIES), vdd)


def test_switching_times_at_one_point_are_each_loads_switching_time_to_the_last_bit():
    """arc_windows sizes every entry of a (V, T) from switching_times: C*V/I of each load, the currents read once;
    the windows, and so the decks and their cache keys, must be the ones each entry's own C*V/I gives. Made-up
    currents that differ per device: 1e-4 V^3 and half of it."""
    currents = OnCurrents(SUPPLIES, TEMPERATURES, {DEVICES[0].label: tuple(tuple(1e-4 * v**3 for v in SUPPLIES) for _ in TEMPERATURES),
                                                   DEVICES[1].label: tuple(tuple(5e-5 * v**3 for v in SUPPLIES) for _ in TEMPERATURES)})
    loads = (1e-15, 3.3e-15, 7.1e-14)
    for vdd, temperature in ((0.43, -30.0), (1.0, 60.0), (1.95, 125.0)):
        together = currents.switching_times(vdd, temperature, loads)
        assert together == [currents.switching_time(vdd, temperature, load) for load in loads]
        # in the order of the operations each entry's window was sized with before: the same floats, not close ones
        assert together == [load * vdd * 0.5 * sum(1.0 / currents.at(d.label, vdd, temperature) for d in DEVICES) for load in loads]
        # C*V/2 * (1/I_n + 1/I_p) with I_n = 1e-4 V^3 and I_p half of it: 1.5 C / (1e-4 V^2)
        assert together == pytest.approx([1.5 * load / (1e-4 * vdd**2) for load in loads], rel=1e-6, abs=0)
