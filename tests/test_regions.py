"""Inversion-region boundaries from our on-current sweeps, the sample's reference point per region, and the
inverter P/N ratio that balances rise and fall at each. Runs are cached in the build folder: about 90 on a
fresh one."""
from __future__ import annotations

import dataclasses
import json
import math
import os

import numpy as np
import pytest

from hilo_corner.charter import TEMPERATURE_RANGE
from hilo_corner.fit.cells import FitError, check_references, node_delay
from hilo_corner.fit.logical_effort import single_temperature_errors
from hilo_corner.fit.thresholds import alpha_power_threshold, strong_thresholds
from hilo_corner.serial import from_plain
from hilo_corner.fit.regions import (
    MODERATE_STRONG_IC, REGIONS, WEAK_MODERATE_IC, RegionBoundaries, inversion_coefficient, ratio_at,
    region_boundaries, thermal_voltage,
)
from hilo_corner.kit import find_kit
from hilo_corner.measure.devices import measure_on_currents
from hilo_corner.sample import Condition
from hilo_corner.measure.pn_ratio import (
    FANOUT, GATE_CAPACITANCE_PER_UM, cell_inverter_sizes, measure_pn_ratio, spice_number, step_convergence,
)
from hilo_corner.spice.runner import RunSettings, RunStats

REPORTED_TEMPERATURES = (-40.0, 25.0, 125.0)


@pytest.fixture(scope="module")
def bench(build_dir, sample):
    kit = find_kit(sample.kit)
    settings = RunSettings(build_dir.resolve(), kit.spinit, min(2, os.cpu_count() or 1))
    return kit, kit.models(sample.process), settings


@pytest.fixture(scope="module")
def on_currents(bench, sample):
    _, models, settings = bench
    return measure_on_currents(models, sample.device_temperatures, settings, RunStats())


@pytest.fixture(scope="module")
def boundaries(on_currents) -> RegionBoundaries:
    return region_boundaries(on_currents)


@pytest.fixture(scope="module")
def references(sample):
    return sample.references


@pytest.fixture(scope="module")
def study(bench, sample, on_currents, references):
    kit, models, settings = bench
    return measure_pn_ratio(models, kit.cell_netlist(sample.library), on_currents, references, settings, RunStats())


def test_ekv_interpolation_inverts():
    ic = np.array([1e-3, WEAK_MODERATE_IC, 1.0, MODERATE_STRONG_IC, 100.0])
    assert inversion_coefficient(np.array([ratio_at(x) for x in ic])) == pytest.approx(ic, rel=1e-9, abs=0)
    assert ratio_at(WEAK_MODERATE_IC) == pytest.approx(0.9161, abs=1e-4)
    assert ratio_at(MODERATE_STRONG_IC) == pytest.approx(0.2702, abs=1e-4)


def test_boundaries_ordered_inside_the_sweep(boundaries, on_currents):
    low, high = on_currents.supplies[0], on_currents.supplies[-1]
    for label, device in boundaries.devices.items():
        for t, wm, ms in zip(device.temperatures, device.weak_moderate, device.moderate_strong):
            assert low < wm < ms < high, (label, t)
        for t in REPORTED_TEMPERATURES:
            wm, ms = boundaries.boundaries(label, t)
            assert low < wm < ms < high, (label, t)


def test_hvt_pfet_boundaries_fall_as_temperature_rises(boundaries):
    pfet = boundaries.devices["pfet"]
    assert len(pfet.weak_moderate) == len(pfet.moderate_strong) >= 3
    assert np.all(np.diff(pfet.weak_moderate) < 0) and np.all(np.diff(pfet.moderate_strong) < 0)
    grid = np.linspace(*TEMPERATURE_RANGE, 34)
    fitted = np.array([boundaries.boundaries("pfet", t) for t in grid])
    assert np.all(np.diff(fitted, axis=0) < 0)


def test_quadratic_in_temperature_follows_the_measured_boundaries(boundaries):
    for device in boundaries.devices.values():
        assert device.worst_fit_residual < 0.010  # volts


def test_maximum_searched_where_the_drain_term_is_negligible(boundaries):
    for device in boundaries.devices.values():
        for t, floor, term, peak in zip(device.temperatures, device.search_floor, device.drain_term_at_floor, device.peak_supply):
            assert floor >= 6 * thermal_voltage(t) - 1e-12
            assert term < 0.005
            assert floor <= peak < device.search_ceiling[device.temperatures.index(t)]


def test_region_by_supply(boundaries):
    for label in boundaries.devices:
        for t in REPORTED_TEMPERATURES:
            wm, ms = boundaries.boundaries(label, t)
            assert boundaries.region(label, wm - 0.01, t) == "weak"
            assert boundaries.region(label, 0.5 * (wm + ms), t) == "moderate"
            assert boundaries.region(label, ms + 0.01, t) == "strong"
    with pytest.raises(KeyError, match="no region boundaries for device 'nokit': known nfet, pfet"):
        boundaries.region("nokit", 1.0, 25.0)


def test_boundaries_continue_past_the_sweeps_for_extrapolated_corners(boundaries):
    """An extrapolated corner lies within the model's margins past the charter's range (12.5 C here, wider than any
    margin measured so far): the quadratics continue there, smoothly and still ordered."""
    for label in boundaries.devices:
        for edge, outward in ((TEMPERATURE_RANGE[0], -1.0), (TEMPERATURE_RANGE[1], 1.0)):
            past = edge + outward * 12.5
            wm, ms = boundaries.boundaries(label, past)
            wm_edge, ms_edge = boundaries.boundaries(label, edge)
            assert wm < ms
            assert abs(wm - wm_edge) < 0.05 and abs(ms - ms_edge) < 0.05, (label, past)
            assert boundaries.region(label, 0.5 * (wm + ms), past) == "moderate"


def test_boundaries_round_trip_through_json(boundaries):
    data = json.loads(json.dumps(dataclasses.asdict(boundaries)))
    assert from_plain(RegionBoundaries, data) == boundaries


def test_reference_points_lie_in_their_region_for_both_devices(boundaries, references, sample):
    assert list(references) == list(REGIONS) == ["weak", "moderate", "strong"]
    assert references["strong"] == sample.reference
    assert references["weak"].vdd < references["moderate"].vdd < references["strong"].vdd
    for region, condition in references.items():
        for label in boundaries.devices:
            assert boundaries.region(label, condition.vdd, condition.temperature) == region
    check_references(boundaries, references)  # the fit's own check agrees


def test_a_reference_outside_its_region_is_refused_naming_the_device(boundaries, references):
    temperature = references["moderate"].temperature
    nfet_strong = boundaries.boundaries("nfet", temperature)[1]
    pfet_strong = boundaries.boundaries("pfet", temperature)[1]
    assert nfet_strong < pfet_strong  # the hvt pull-up reaches strong inversion last
    # strong for the nfet, still moderate for the pfet: g's unit would mix two regions' physics
    between = Condition(round(0.5 * (nfet_strong + pfet_strong), 3), temperature)
    with pytest.raises(FitError, match=rf"the moderate reference {between.vdd} V, {temperature} C is not moderate inversion for nfet \(boundaries: nfet"):
        check_references(boundaries, {**references, "moderate": between})
    weak_at_strong = {**references, "weak": references["strong"]}
    with pytest.raises(FitError, match="the weak reference .* is not weak inversion for nfet, pfet"):
        check_references(boundaries, weak_at_strong)


def test_cell_sizes_read_from_the_kit_netlist(bench, sample):
    kit = bench[0]
    sizes = cell_inverter_sizes(kit.cell_netlist(sample.library))
    assert (sizes.nfet, sizes.pfet) == ("sky130_fd_pr__nfet_01v8", "sky130_fd_pr__pfet_01v8_hvt")
    assert sizes.wn_um == pytest.approx(0.65, rel=1e-6, abs=0) and sizes.length_um == pytest.approx(0.15, rel=1e-6, abs=0)
    assert sizes.ratio == pytest.approx(1.0 / 0.65, rel=1e-6, abs=0)
    assert spice_number("650000u") == pytest.approx(0.65, rel=1e-6, abs=0) and spice_number("1e+06u") == pytest.approx(1.0, rel=1e-6, abs=0)
    assert spice_number("2meg") == 2e6


def test_balanced_ratio_inside_the_sweep_and_balanced(study):
    assert set(study.points) == {"weak", "moderate", "strong"}
    json.dumps(dataclasses.asdict(study))  # plain floats, strings and containers only
    for region, point in study.points.items():
        assert point.ratios[0] < point.balanced_ratio < point.ratios[-1], region
        assert abs(point.balance_error) < 0.05, region
        # the sweep brackets it: rise slower than fall at the narrowest pfet, faster at the widest
        assert point.rise[0] > point.fall[0] and point.rise[-1] < point.fall[-1], region


def test_cell_ratio_leaves_rise_slower_in_every_region(study):
    for point in study.points.values():
        assert point.ratios[0] < study.cell_ratio < point.balanced_ratio
        assert point.cell_skew > 1.0


def test_window_allowance_covers_the_measured_load(study):
    for point in study.points.values():
        for ratio, load in zip(point.ratios, point.load_capacitance):
            assert load < FANOUT * GATE_CAPACITANCE_PER_UM * study.wn_um * (1 + ratio)


def test_halving_the_step_moves_no_delay(bench, sample, on_currents, references, study):
    """At the weak reference and the narrowest pfet: the largest predicted rise/fall asymmetry of the study."""
    kit, models, settings = bench
    point = study.points["weak"]
    check = step_convergence(
        models, kit.cell_netlist(sample.library), on_currents, references["weak"], point.ratios[0], settings, RunStats()
    )
    assert check.rise == pytest.approx(point.rise[0], rel=1e-6, abs=0) and check.fall == pytest.approx(point.fall[0], rel=1e-6, abs=0)
    assert math.fabs(check.rise_change) < 1e-3 and math.fabs(check.fall_change) < 1e-3


def test_alpha_power_threshold_recovers_the_law_it_fits():
    supplies = np.linspace(1.0, 2.0, 101)
    currents = 3e-4 * (supplies - 0.8125) ** 1.5
    assert alpha_power_threshold(supplies, currents) == pytest.approx(0.8125, abs=1e-9)
    with pytest.raises(ValueError, match="at least 10"):
        alpha_power_threshold(supplies[:9], currents[:9])


def test_strong_thresholds_lie_above_the_constant_current_ones_and_fall_with_t(on_currents, boundaries, build):
    """The alpha-power law's VT extrapolates strong-inversion current to zero: above the weak-inversion criterion's
    at every temperature (for the hvt pull-up by 80 mV at -40 C and 180 mV at 125 C); both fall as the device heats."""
    strong = strong_thresholds(on_currents, boundaries)
    constant = build.model.constant_current_thresholds
    for device in ("nfet", "pfet"):
        assert strong[device].a > 0 and strong[device].worst_residual < 0.005
        for t in REPORTED_TEMPERATURES:
            assert strong[device].vt(t) > constant[device].vt(t)
    assert strong == build.model.thresholds  # what the model's forms take


@pytest.mark.parametrize("region, law", [
    ("weak", lambda v: 3.0 * np.exp(25.0 * (v - 0.7))),
    ("moderate", lambda v: 4.0 * v * v - 3.0 * v + 0.7),
    ("strong", lambda v: 1.7 * (v - 0.62) ** 1.5 / v),
])
def test_a_form_fitted_at_one_temperature_reproduces_its_own_law(region, law):
    supplies = np.linspace(0.9, 1.9, 9)
    assert single_temperature_errors(region, supplies, law(supplies), 0.62).max() < 1e-9
    # and another region's law it cannot: the limit figure tells the forms apart
    other = "moderate" if region != "moderate" else "weak"
    assert single_temperature_errors(other, supplies, law(supplies), 0.62).max() > 1e-3


def test_a_form_not_positive_at_a_training_node_is_a_fit_error_naming_it(build):
    """The moderate quadratic can dip below zero inside its region: the tables then have nothing to carry them."""
    model = build.model
    arc = model.cells["sky130_fd_sc_hd__inv_1"].arcs[0]
    negative = dataclasses.replace(arc.fall.fits["moderate"], coefficients=(0.0,) * 6 + (-1.0, 0.0, 0.0))
    edge = dataclasses.replace(arc.fall, fits={**arc.fall.fits, "moderate": negative})
    vdd = 0.7  # moderate for the pull-down at 25 C
    assert model.boundaries.region("nfet", vdd, 25.0) == "moderate"
    with pytest.raises(FitError, match=rf"inv_1_a cell_fall: the fitted 1/g is not positive at the training node {vdd} V, 25.0 C \(.*moderate -1"):
        node_delay("inv_1_a", "cell_fall", edge, vdd, 25.0, model.thresholds, model.boundaries)
    assert node_delay("inv_1_a", "cell_fall", arc.fall, vdd, 25.0, model.thresholds, model.boundaries) > 0
