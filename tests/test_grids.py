"""The input-transition stretch that written and training grids share (grids.py), on made-up on-currents."""
import math

import numpy as np
import pytest

from hilo_corner.grids import STRETCH_SOFTNESS, CellGrid, ShippedCorner, slew_stretch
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
        assert stretch(vdd) == pytest.approx(math.exp(x**3 / (x**2 + STRETCH_SOFTNESS**2)), rel=5e-3)
    assert 1.1 < stretch(1.0) < (FLOOR / 1.0) ** 2  # between 1 and r where r is small
    assert 0.9 < stretch(0.3) / (FLOOR / 0.3) ** 2 < 1.0  # r = 18: exp(-a^2 / x) = 0.92 of it
    steps = [stretch(v) for v in np.arange(1.27, 0.3, -0.01)]
    assert all(b >= a for a, b in zip(steps, steps[1:]))  # grows as the supply falls
