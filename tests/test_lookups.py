"""Lookups on made-up inputs, each expectation worked out by hand in the comments (never with the function under
test): the shipped file a corner takes its grids from, the SDF's table lookup, the device on-currents and the delay a
table is carried relative to. Interpolators are read off the grid in both axes, in the first and the last interval,
and past the edges, on tables whose corners all differ (the rows G45-G48 of GAPS.md were)."""
from __future__ import annotations

import math

import numpy as np
import pytest

from hilo_corner.fit.tables import TrainingGrid
from hilo_corner.grids import CellGrid, ShippedCorner, nearest_shipped
from hilo_corner.measure.devices import OnCurrents
from hilo_corner.model import ArcModel, CellModel, LibraryModel
from hilo_corner.sample import Condition
from hilo_corner.writers import WrittenTable
from hilo_corner.writers.sdf import interpolate

GRID = CellGrid((1e-11, 1.5e-9), {"Y": (1e-15, 1e-13)})


def shipped(name: str, vdd: float, temperature: float) -> ShippedCorner:
    return ShippedCorner(name, vdd, temperature, 1.5e-9, {"c": GRID})


# Two files at 1.80 V, 25 C: ties go to the first file name.
SHIPPED = (
    shipped("a.lib", 1.60, -40.0), shipped("b.lib", 1.60, 100.0), shipped("e.lib", 1.80, 25.0),
    shipped("c.lib", 1.80, 25.0), shipped("d.lib", 1.40, 25.0),
)


@pytest.mark.parametrize("vdd, temperature, expected", (
    (1.65, 90.0, "b.lib"),  # 1.60 V the nearest supply (0.05 against 0.15), 100 C the nearer temperature
    (1.65, -10.0, "a.lib"),  # 1.60 V, -40 C (30 C away against 110)
    (1.75, 90.0, "c.lib"),  # 1.80 V; its two files tie, c before e
    (1.70, 25.0, "c.lib"),  # 1.60 and 1.80 V tie at 0.1 V: then the temperature, 25 C exact at 1.80 V
    (1.42, 100.0, "d.lib"),  # 1.40 V (0.02) before 1.60 V at 100 C (0.18)
    (1.00, 100.0, "d.lib"),  # below the lowest shipped supply: taken at 1.40 V, the only file there
    (2.00, -40.0, "c.lib"),  # above the highest: 1.80 V
))
def test_the_nearest_shipped_file_is_the_nearest_supply_then_temperature_then_name_in_either_order(vdd, temperature, expected):
    for files in (SHIPPED, SHIPPED[::-1]):
        assert nearest_shipped(files, Condition(vdd, temperature)).file == expected


# A 3 x 3 table (ps) on index_1 10, 50, 150 ps and index_2 1, 5, 20 fF; no cell's four corners are affine.
PS, FF = 1e-12, 1e-15
TABLE = WrittenTable(
    (10 * PS, 50 * PS, 150 * PS), (1 * FF, 5 * FF, 20 * FF),
    np.array([[20.0, 30.0, 60.0], [25.0, 40.0, 80.0], [45.0, 70.0, 130.0]]) * PS,
)


@pytest.mark.parametrize("slew, load, expected", (
    # first interval in both: u = (20-10)/40 = 0.25, v = (3-1)/4 = 0.5
    # 0.375*20 + 0.375*30 + 0.125*25 + 0.125*40 = 7.5 + 11.25 + 3.125 + 5
    (20, 3, 26.875),
    # last interval in both: u = (75-50)/100 = 0.25, v = (14-5)/15 = 0.6
    # 0.75*0.4*40 + 0.75*0.6*80 + 0.25*0.4*70 + 0.25*0.6*130 = 12 + 36 + 7 + 19.5
    (75, 14, 74.5),
    # last interval in slew, first in load: u = 0.25, v = 0.5; 0.375*25 + 0.375*40 + 0.125*45 + 0.125*70
    (75, 3, 38.75),
    # past the slowest slew and below the lightest load: the last/first cell continued, u = 1.2, v = -0.125
    # -0.225*25 + 0.025*40 + 1.35*45 - 0.15*70 = -5.625 + 1 + 60.75 - 10.5
    (170, 0.5, 45.625),
    # below the fastest slew and past the heaviest load: u = -0.125, v = 1.4
    # -0.45*30 + 1.575*60 + 0.05*40 - 0.175*80 = -13.5 + 94.5 + 2 - 14
    (5, 26, 69.0),
    # on the grid
    (50, 20, 80.0),
))
def test_the_sdf_lookup_is_bilinear_off_the_grid_and_linear_past_its_edges(slew, load, expected):
    assert interpolate(TABLE, slew * PS, load * FF) == pytest.approx(expected * PS, rel=1e-12, abs=0)


# ln |ID| per device on supplies 0.4, 0.6, 0.8 V at 0, 50, 100 C ([temperature][supply]); every entry differs and no
# cell is affine. Linear in V, the quadratic through the three temperatures in T.
LOG_CURRENTS = {
    "n": ((-20.0, -15.0, -12.0), (-19.0, -14.5, -11.2), (-17.0, -13.0, -10.6)),
    "p": ((-22.0, -18.0, -14.0), (-21.5, -17.0, -13.5), (-20.0, -16.5, -12.0)),
}
ON = OnCurrents((0.4, 0.6, 0.8), (0.0, 50.0, 100.0), {d: tuple(tuple(math.exp(x) for x in row) for row in rows) for d, rows in LOG_CURRENTS.items()})


@pytest.mark.parametrize("label, vdd, temperature, log_current", (
    # last interval in both: at 0.75 V, 0.25 of 0.6 V and 0.75 of 0.8 V: -12.75, -12.025, -11.2 at 0, 50, 100 C;
    # at 75 C the quadratic's weights are -0.125, 0.75, 0.375: 1.59375 - 9.01875 - 4.2
    ("n", 0.75, 75.0, -11.625),
    # first interval in both: at 0.5 V -17.5, -16.75, -15; at 25 C weights 0.375, 0.75, -0.125: -6.5625 - 12.5625 + 1.875
    ("n", 0.5, 25.0, -17.25),
    # the other device at 0.75 V: -15, -14.375, -13.125; at 75 C: 1.875 - 10.78125 - 4.921875
    ("p", 0.75, 75.0, -13.828125),
    # on a supply, between temperatures: -15, -14.5, -13 at 25 C: -5.625 - 10.875 + 1.625
    ("n", 0.6, 25.0, -14.875),
    # held at the sweep's edges, each side
    ("n", 0.3, -10.0, -20.0),
    ("n", 0.9, 130.0, -10.6),
    ("n", 0.3, 130.0, -17.0),
))
def test_on_currents_are_read_off_the_grid_in_both_axes_and_held_at_the_edges(label, vdd, temperature, log_current):
    assert ON.at(label, vdd, temperature) == pytest.approx(math.exp(log_current), rel=1e-9, abs=0)


# carrying_delay on made-up node delays: D = 1 ns * exp(L) at the training nodes, supplies 0.5, 0.7, 0.9 V at 0, 100 C
# (the quadratic through the three supplies in V, linear in T); off the nodes the model's own delay is another
# function, G = 1 ns * exp(1 - 5 V + 0.01 T), so that a node join and the model's delay there differ.
NODE_LOG_DELAYS = {
    "pfet": {(0.5, 0.0): 2.0, (0.5, 100.0): 3.0, (0.7, 0.0): 1.0, (0.7, 100.0): 1.5, (0.9, 0.0): 0.4, (0.9, 100.0): 1.1},
    "nfet": {(0.5, 0.0): 1.0, (0.5, 100.0): 1.2, (0.7, 0.0): 0.6, (0.7, 100.0): 1.4, (0.9, 0.0): 0.0, (0.9, 100.0): 0.3},
}


class MadeUpEdge:
    """An arc edge's modelled delay: the node values at the nodes, G elsewhere."""

    def __init__(self, device: str):
        self.device = device

    def delay(self, vdd, temperature, thresholds, boundaries):
        node = NODE_LOG_DELAYS[self.device].get((vdd, temperature))
        return 1e-9 * math.exp(node if node is not None else 1.0 - 5.0 * vdd + 0.01 * temperature)


ARC = ArcModel("x_a", "x", "A", "Y", "negative_unate", (1.0,), (1e-15,), MadeUpEdge("pfet"), MadeUpEdge("nfet"), {})
MODEL = LibraryModel(
    "nokit", "tt", {}, {}, {}, None, None, (), TrainingGrid((0.5, 0.7, 0.9), (0.0, 100.0)),
    {"x": CellModel("x", {"Y": "!A"}, 1e-12, {}, (ARC,))},
)


@pytest.mark.parametrize("kind, vdd, temperature, span, log_delay", (
    # inside, last supply interval: at 75 C 2.75, 1.375, 0.925 at 0.5, 0.7, 0.9 V; at 0.8 V the quadratic's weights
    # are -0.125, 0.75, 0.375: -0.34375 + 1.03125 + 0.346875
    ("cell_rise", 0.8, 75.0, None, 1.034375),
    # inside, first supply interval: at 25 C 2.25, 1.125, 0.575; at 0.6 V weights 0.375, 0.75, -0.125
    ("cell_rise", 0.6, 25.0, None, 1.615625),
    # a row run from 0.7 V up alone, joined linearly there: at 0.85 V 0.25 * 1.375 + 0.75 * 0.925
    ("cell_rise", 0.85, 75.0, (1, 2), 1.0375),
    # the pull-down's nodes for a falling output: at 75 C 1.15, 1.2, 0.225; at 0.8 V -0.14375 + 0.9 + 0.084375
    ("cell_fall", 0.8, 75.0, None, 0.840625),
    # past each side: the join at the edge times G there over G at the edge
    # above the supplies: at 0.9 V, 50 C 0.75; G ratio exp(-5 * 0.1)
    ("cell_rise", 1.0, 50.0, None, 0.25),
    # below them: at 0.5 V, 30 C 2.3; exp(-5 * -0.05)
    ("cell_rise", 0.45, 30.0, None, 2.55),
    # above the temperatures: at 0.6 V, 100 C 1.125 + 1.125 - 0.1375 = 2.1125; exp(0.01 * 10)
    ("cell_rise", 0.6, 110.0, None, 2.2125),
    # below them: at 0.6 V, 0 C 0.75 + 0.75 - 0.05 = 1.45; exp(0.01 * -20)
    ("cell_rise", 0.6, -20.0, None, 1.25),
))
def test_a_table_is_carried_relative_to_the_joined_nodes_inside_and_the_models_delay_past_the_grid(kind, vdd, temperature, span, log_delay):
    carried = MODEL.carrying_delay(ARC, kind, Condition(vdd, temperature), span)
    assert carried == pytest.approx(1e-9 * math.exp(log_delay), rel=1e-9, abs=0)
