"""Temperature-inversion supply: the crossing finder on functions whose crossings are known, and one real arc
edge of the build's model confirmed by four direct runs of the verification bench (cached in the build folder)."""
from __future__ import annotations

import dataclasses
import math
import os

import numpy as np
import pytest
from scipy.optimize import brentq

from hilo_corner.charter import INVERSION_STEP
from hilo_corner.cli import build_parser
from hilo_corner.grids import lowest_supply
from hilo_corner.kit import find_kit
from hilo_corner.grids import NOMINAL_ENTRY
from hilo_corner.model import LibraryModel
from hilo_corner.pipeline import BuildPaths
from hilo_corner.spice.runner import RunSettings, RunStats
from hilo_corner.verify.inversion import (
    REFINE_ITERATIONS, SCAN_STEP, Confirmation, Crossing, InversionRow, confirm, crossing_rows, csv_text, find_crossings,
    model_crossings, read_at_transition, table_text,
)

LOW, HIGH = 0.40, 1.95
BOLTZMANN_OVER_CHARGE = 8.617333262e-5


def _ekv_delay(vdd: float, temperature: float) -> float:
    """C*V/I with an EKV-interpolated on-current: the threshold falls 1 mV/K, mobility as T**-1.5."""
    kelvin = temperature + 273.15
    ut = BOLTZMANN_OVER_CHARGE * kelvin
    vt = 0.45 - 1e-3 * (temperature - 25.0)
    n = 1.3
    current = 1e-4 * (kelvin / 298.15) ** -1.5 * math.log1p(math.exp((vdd - vt) / (2 * n * ut))) ** 2
    return 2e-15 * vdd / current


def test_exponential_ratio_crossing_found_within_tolerance():
    crossing = 0.731234567
    search = find_crossings(lambda v: (1e-9, 1e-9 * math.exp(3.0 * (v - crossing))), LOW, HIGH)
    assert [c.rising for c in search.crossings] == [True]
    assert search.tolerance == pytest.approx(SCAN_STEP / 2 ** (REFINE_ITERATIONS + 1), rel=1e-6, abs=0)
    assert abs(search.crossings[0].supply - crossing) <= search.tolerance
    assert search.ratio_low == pytest.approx(math.exp(3.0 * (LOW - crossing)), rel=1e-6, abs=0)
    assert search.ratio_high == pytest.approx(math.exp(3.0 * (HIGH - crossing)), rel=1e-6, abs=0)


def test_device_like_crossing_found_within_tolerance():
    """Hot faster at low supply (threshold wins), slower at high supply (mobility wins): one crossing."""
    delays = lambda v: (_ekv_delay(v, -40.0), _ekv_delay(v, 125.0))  # noqa: E731
    exact = brentq(lambda v: _ekv_delay(v, 125.0) - _ekv_delay(v, -40.0), LOW, HIGH, xtol=1e-15, rtol=1e-15)
    search = find_crossings(delays, LOW, HIGH)
    assert len(search.crossings) == 1 and search.crossings[0].rising
    assert abs(search.crossings[0].supply - exact) <= search.tolerance + 1e-12
    assert search.ratio_low < 1 < search.ratio_high
    assert 0.5 < exact < 1.2  # the form puts it where sky130 cells have theirs


def test_falling_and_twice_crossing_ratios():
    # under 1 between 0.6 and 1.3 V, over 1 outside: two crossings, the first falling
    search = find_crossings(lambda v: (1.0, 1.0 + (v - 0.6) * (v - 1.3)), LOW, HIGH)
    assert [c.rising for c in search.crossings] == [False, True]
    assert [c.supply for c in search.crossings] == pytest.approx([0.6, 1.3], abs=search.tolerance)


def test_crossing_on_a_scan_point_is_found_once():
    search = find_crossings(lambda v: (2.0, 2.0 + (v - 1.0)), LOW, HIGH, scan_step=0.05, iterations=5)
    assert [(c.supply, c.rising) for c in search.crossings] == [(pytest.approx(1.0, abs=1e-12), True)]


def test_no_crossing_reports_both_end_ratios():
    search = find_crossings(lambda v: (1e-9, 1e-9 * (2.0 + v)), LOW, HIGH)
    assert search.crossings == ()
    assert (search.ratio_low, search.ratio_high) == (pytest.approx(2.4, rel=1e-6, abs=0), pytest.approx(3.95, rel=1e-6, abs=0))


def test_negative_slow_input_delays_make_no_false_crossing():
    """A slow-input delay passing through zero flips hot/cold through infinity, not through 1."""
    search = find_crossings(lambda v: (1.2 - v, 1.3 - v), LOW, HIGH)
    assert search.crossings == ()


def test_undefined_model_stretch_is_stated_and_not_refined_across():
    """A model with no delay over 0.60..0.70 V: a crossing there is named unresolved, one elsewhere still found."""
    def delays(v):
        if 0.6 <= v <= 0.7:
            return math.nan, math.nan
        return 1.0, 1.0 + (v - 0.65) * (v - 1.5)

    search = find_crossings(delays, LOW, HIGH)
    assert search.undefined == (pytest.approx((0.6, 0.7), rel=1e-6, abs=0),)
    assert search.unresolved == (pytest.approx((0.595, 0.705), rel=1e-6, abs=0),)
    assert [(c.supply, c.rising) for c in search.crossings] == [(pytest.approx(1.5, abs=search.tolerance), True)]


def test_cli_and_confirming_step_bound_is_the_charters():
    """The command line's --step and the confirming runs both take the charter's step, and refuse past it."""
    assert build_parser().parse_args(["inversion"]).step == INVERSION_STEP <= 0.025
    past = INVERSION_STEP * 1.001
    with pytest.raises(SystemExit):
        build_parser().parse_args(["inversion", "--step", repr(past)])
    assert confirm(None, None, [], INVERSION_STEP, None, None) == {}
    with pytest.raises(ValueError, match="at most"):
        confirm(None, None, [], past, None, None)


def _no_crossing_row() -> InversionRow:
    return InversionRow(
        cell="sky130_fd_sc_hd__inv_1", related_pin="A", output_pin="Y", kind="cell_rise", entry="nominal", index=(0, 3),
        transition=1e-11, load=5e-15, temperatures=(-40.0, 125.0), supply_range=(LOW, HIGH),
        ratio_low=1.5, ratio_high=2.5, crossings=0, undefined=(), unresolved=(), crossing=None, delay=None, tolerance=1e-10,
        normalised_crossings=(), model_below=None, model_above=None, confirmation=None,
    )


def _fields(row: InversionRow) -> dict[str, str]:
    header, line = csv_text([row]).splitlines()
    return dict(zip(header.split(","), line.split(",")))


def test_none_row_in_csv_and_table():
    row = _no_crossing_row()
    fields = _fields(row)
    assert (fields["input_transition_s"], fields["load_F"]) == ("1e-11", "5e-15")  # the stimulus, at both temperatures
    assert fields["crossing_V"] == "" and fields["model_crossing_V"] == "" and fields["confirmed"] == ""
    assert (fields["model_ratio_at_low_V"], fields["model_ratio_at_high_V"]) == ("1.5", "2.5")
    assert row.confirmed is None
    assert "none in 0.40..1.95 V: ratio 1.5 at 0.40 V, 2.5 at 1.95 V" in table_text([row], "sky130_fd_sc_hd")


# The runs either side of a crossing, (cold, hot) delays in seconds: the hot delay the smaller below and the larger above.
HOT_FASTER, HOT_SLOWER = (2.0e-10, 1.9e-10), (1.0e-10, 1.1e-10)


@pytest.mark.parametrize("rising, below, above, confirmed", [
    (True, HOT_FASTER, HOT_SLOWER, True),
    (False, HOT_SLOWER, HOT_FASTER, True),
    (True, HOT_SLOWER, HOT_FASTER, False),  # the runs put the sides the other way round
    (False, HOT_FASTER, HOT_SLOWER, False),
    (True, HOT_SLOWER, HOT_SLOWER, False),  # refuted: the ratio over 1 at both supplies
    (True, HOT_FASTER, HOT_FASTER, False),  # refuted: under 1 at both
    (False, HOT_SLOWER, HOT_SLOWER, False),
])
def test_a_crossing_is_reported_only_where_the_runs_confirm_it_on_the_models_sides(rising, below, above, confirmed):
    """Each order of the two sides, and a planted refuting case (the runs on the same side of 1 at both supplies):
    a crossing the runs do not confirm is not written as one (crossing_V empty, the model's kept apart)."""
    row = dataclasses.replace(
        _no_crossing_row(), crossings=1, crossing=Crossing(1.07, rising), delay=1.5e-10, normalised_crossings=(1.12,),
        confirmation=Confirmation(INVERSION_STEP, below, above),
    )
    assert row.confirmed is confirmed
    fields = _fields(row)
    assert fields["model_crossing_V"] == "1.07" and fields["normalised_entry_crossing_V"] == "1.12"
    assert fields["crossing_V"] == ("1.07" if confirmed else "") and fields["confirmed"] == ("yes" if confirmed else "no")
    line = table_text([row]).splitlines()[-1]
    assert ("    1.0700" in line) if confirmed else ("(1.0700)" in line)


# A column of a table at one (V, T): input transitions (s) and delays whose every entry differs, convex and rising.
TRANSITIONS = np.array([1e-11, 2e-11, 5e-11, 1.2e-10, 3e-10])
COLUMN = np.array([3.0e-11, 3.4e-11, 4.5e-11, 6.9e-11, 1.3e-10])


@pytest.mark.parametrize("transition, low, high", [
    (1.5e-11, 3.0e-11, 3.4e-11),  # first interval
    (8e-11, 4.5e-11, 6.9e-11),    # off the grid mid-way
    (2.5e-10, 6.9e-11, 1.3e-10),  # last interval
])
def test_a_column_is_read_between_its_rows_within_the_neighbours(transition, low, high):
    value = read_at_transition(TRANSITIONS, COLUMN, transition)
    assert low < value < high
    assert read_at_transition(TRANSITIONS, COLUMN, 5e-11) == pytest.approx(4.5e-11, rel=1e-12, abs=0)  # on a row, the row


def test_a_column_is_read_linearly_past_either_end():
    """Below the first row (a stretched grid's fastest input above the stimulus) and past the last, the line through
    the two nearest rows; a line of rows is read as that line anywhere."""
    slope = (3.4e-11 - 3.0e-11) / 1e-11
    assert read_at_transition(TRANSITIONS, COLUMN, 4e-12) == pytest.approx(3.0e-11 - slope * 6e-12, rel=1e-12, abs=0)
    last = (1.3e-10 - 6.9e-11) / (3e-10 - 1.2e-10)
    assert read_at_transition(TRANSITIONS, COLUMN, 4e-10) == pytest.approx(1.3e-10 + last * 1e-10, rel=1e-12, abs=0)
    line = 2e-11 + 0.3 * TRANSITIONS
    for transition in (4e-12, 1.5e-11, 8e-11, 2.5e-10, 4e-10):
        assert read_at_transition(TRANSITIONS, line, transition) == pytest.approx(2e-11 + 0.3 * transition, rel=1e-12, abs=0)
    with pytest.raises(ValueError, match="ascending"):
        read_at_transition(TRANSITIONS[::-1], COLUMN, 5e-11)


@pytest.fixture(scope="module")
def model(build_dir) -> LibraryModel:
    return LibraryModel.load(BuildPaths(build_dir).model)


def test_real_arc_crossing_confirmed_by_ngspice(model, sample, build_dir):
    """inv_1's falling output at the nominal entry's stimulus (its fastest training input transition in seconds and
    the fourth load at both temperatures): the model's one crossing, below the lowest shipped supply, is confirmed by
    four direct runs of the verification bench at that stimulus, one confirming step below and above it, on the sides
    the model puts them (every printed row is held to the bench in tests/test_inversion_check.py);
    the normalised entry's crossing, whose input transitions differ at the two temperatures there, lies elsewhere."""
    cell = next(c for c in model.cells if c.endswith("__inv_1"))
    kind = "cell_fall"
    [one] = [f for f in model_crossings(model, (cell,)) if f.kind == kind and f.entry.index == NOMINAL_ENTRY]
    assert [c.rising for c in one.search.crossings] == [True], one.search.crossings
    assert one.search.crossings[0].supply < lowest_supply(model.shipped)
    assert [c.supply for c in one.normalised.crossings] != pytest.approx([c.supply for c in one.search.crossings], abs=INVERSION_STEP / 5)

    kit = find_kit(model.kit)
    settings = RunSettings(build_dir.resolve(), kit.spinit, min(2, os.cpu_count() or 1))
    confirmed = confirm(model, sample, [one], INVERSION_STEP, settings, RunStats())
    [row] = crossing_rows(model, [one], confirmed, INVERSION_STEP)
    assert row.confirmation.step == INVERSION_STEP
    below, above = row.confirmation.ratio_below, row.confirmation.ratio_above
    assert below < 1 < above, (row.crossing, below, above)
    assert row.confirmed
    # one stimulus at both temperatures: the entry's training input transition in seconds and its load
    assert (row.transition, row.load) == (one.arc.input_transitions[0], one.arc.loads[NOMINAL_ENTRY[1]])
    assert row.normalised_crossings == tuple(c.supply for c in one.normalised.crossings)
