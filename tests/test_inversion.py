"""Temperature-inversion supply: the crossing finder on functions whose crossings are known, and one real arc
edge of the build's model confirmed by four direct ngspice runs (cached in the build folder)."""
from __future__ import annotations

import dataclasses
import math
import os

import pytest
from scipy.optimize import brentq

from hilo_corner.charter import INVERSION_STEP
from hilo_corner.cli import build_parser
from hilo_corner.kit import find_kit
from hilo_corner.model import NOMINAL_ENTRY, LibraryModel
from hilo_corner.pipeline import BuildPaths, load_measurements
from hilo_corner.sample import Condition
from hilo_corner.spice.runner import RunSettings, RunStats
from hilo_corner.verify.inversion import (
    REFINE_ITERATIONS, SCAN_STEP, InversionRow, ModelCrossing, confirm, crossing_rows, csv_text, find_crossings,
    model_crossings, table_text,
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
        normalised_transition=1e-11, load=5e-15, temperatures=(-40.0, 125.0), supply_range=(LOW, HIGH),
        ratio_low=1.5, ratio_high=2.5, crossings=0, undefined=(), unresolved=(), crossing=None, delay=None, tolerance=1e-10, transition_cold=None,
        transition_hot=None, model_below=None, model_above=None, confirmation=None,
    )


def test_none_row_in_csv_and_table():
    row = _no_crossing_row()
    text = csv_text([row]).splitlines()
    header, line = text[0].split(","), text[1].split(",")
    fields = dict(zip(header, line))
    assert fields["input_transition_n40C_s"] == "" and fields["input_transition_125C_s"] == ""
    assert fields["crossing_V"] == "" and fields["confirmed"] == ""
    assert (fields["model_ratio_at_low_V"], fields["model_ratio_at_high_V"]) == ("1.5", "2.5")
    assert row.confirmed is None
    assert "none in 0.40..1.95 V: ratio 1.5 at 0.40 V, 2.5 at 1.95 V" in table_text([row], "sky130_fd_sc_hd")


@pytest.fixture(scope="module")
def model(build_dir) -> LibraryModel:
    return LibraryModel.load(BuildPaths(build_dir).model)


def test_real_arc_crossing_confirmed_by_ngspice(model, sample, build_dir):
    """inv_1's falling output at the nominal entry. Our characterisation runs at the training supplies put
    hot/cold under 1 at one supply and over 1 at the next: the model's crossing between those two is
    confirmed by four direct runs, one confirming step below and above it, on the sides the model puts them."""
    cell = next(c for c in model.cells if c.endswith("__inv_1"))
    arc, kind = model.cells[cell].arcs[0], "cell_fall"
    cold, hot = model.temperature_range
    runs = {
        (m.condition.vdd, m.condition.temperature): m.tables[kind][NOMINAL_ENTRY]
        for m in load_measurements(BuildPaths(build_dir).measurements) if m.label == arc.label
    }
    sides = [(v, runs[(v, hot)] - runs[(v, cold)]) for v in model.grid.vdd]
    bracket = next((a, b) for (a, da), (b, db) in zip(sides, sides[1:]) if da < 0 < db)
    [found] = [f for f in model_crossings(model, (cell,)) if f.kind == kind and f.entry.index == NOMINAL_ENTRY]
    inside = [c for c in found.search.crossings if bracket[0] < c.supply < bracket[1]]
    assert [c.rising for c in inside] == [True], (bracket, found.search.crossings)
    one = ModelCrossing(found.arc, kind, found.entry, dataclasses.replace(found.search, crossings=tuple(inside)))

    kit = find_kit(model.kit)
    settings = RunSettings(build_dir.resolve(), kit.spinit, min(2, os.cpu_count() or 1))
    confirmed = confirm(model, sample, [one], INVERSION_STEP, settings, RunStats())
    [row] = crossing_rows(model, [one], confirmed, INVERSION_STEP)
    assert row.confirmation.step == INVERSION_STEP
    below, above = row.confirmation.ratio_below, row.confirmation.ratio_above
    assert below < 1 < above, (row.crossing, below, above)
    assert row.confirmed
    # the same normalised entry: its actual input transitions are the stretch apart at each temperature
    assert row.transition_cold == pytest.approx(row.normalised_transition * model.stretch(Condition(row.crossing.supply, cold)), rel=1e-6, abs=0)
    assert row.transition_hot == pytest.approx(row.normalised_transition * model.stretch(Condition(row.crossing.supply, hot)), rel=1e-6, abs=0)
