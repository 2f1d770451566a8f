"""The mission's figures on the build: unseen points, shipped tables, lint, fits (planted faults: test_faults.py)."""
from __future__ import annotations

import itertools
import os
import subprocess
import sys

import numpy as np
import pytest

from gaps import gap, require
from under_test import SAMPLE, SAMPLE_ARCS

from hilo_corner.grids import delay_ratio, lowest_supply, nearest_shipped, read_shipped_corners
from hilo_corner.charter import EXTRAPOLATION_VDD_RUNGS, entry_passes
from hilo_corner.kit import TABLE_KINDS, find_kit, read_liberty_header
from hilo_corner.sample import DEFAULT_SAMPLE, Condition, load_sample
from hilo_corner.verify.figures import (
    effort_figures,
    failing_capacitances,
    failing_entries,
    shipped_figures,
    point_figures,
)
from hilo_corner.verify.compare import entry_errors
from hilo_corner.verify.lint import lint_liberty
from hilo_corner.verify.model_check import model_passes
from hilo_corner.verify.written import read_written
from hilo_corner.writers.liberty import render_liberty

CHECKED = [c.name for c in SAMPLE.checked_points]


@pytest.fixture(scope="module")
def unseen(build):
    figures = {f.corner.name: f for f in point_figures(build, len(os.sched_getaffinity(0)))}
    figures["model"] = build.model
    return figures


def unseen_build_model(unseen):
    return unseen["model"]


def point_figures_of(unseen):
    return [figure for name, figure in unseen.items() if name != "model"]


def test_unseen_point_tables_within_5_percent_or_2_ps(unseen, build):
    """Every entry written at every checked point (the unseen ones and the checked training nodes): 7x7 tables,
    four to an arc, but for a timing group the sample leaves out rows of (its index_1 stops short, GAPS.md names
    the entries and their measured error)."""
    arcs = sum(len(cell.arcs) for cell in unseen_build_model(unseen).cells.values())
    for corner in CHECKED:
        figure = unseen[corner]
        condition = next(c for c in SAMPLE.checked_points if c.name == corner)
        node = condition in SAMPLE.training  # at a training node nothing is cut (writers/liberty.py written_tables)
        cut = [] if node else [c for c in SAMPLE.left_out if c.inside(condition)]
        assert len(figure.errors) == 4 * 7 * (7 * arcs - sum(7 - c.from_index_1 for c in cut))
    # the verdict the planted cases of tests/test_verdicts.py try, over points, cells, arcs, table kinds and entries
    failing = failing_entries(point_figures_of(unseen), CHECKED)
    assert failing == [], (len(failing), [(corner, unseen[corner].worst) for corner in CHECKED])


def measuring_points(cut) -> list[Condition]:
    """Where a cut's miss is measured: the point it names, else the unseen points inside its box."""
    if cut.measured_at is not None:
        return [cut.measured_at]
    return [c for c in SAMPLE.unseen if cut.inside(c)]


def left_out_points():
    """Each left-out group of the sample with the points its miss is measured at."""
    return [
        pytest.param(cut, corner, marks=gap(cut.gap), id=f"{cut.cell.split('__')[-1]}_{cut.related_pin}_{corner.name}")
        for cut in SAMPLE.left_out for corner in measuring_points(cut)
    ]


@pytest.mark.parametrize("cut, corner", left_out_points())
def test_left_out_rows_written_whole_would_hold_against_the_bench(build, cut, corner, tmp_path):
    """The rows the sample leaves out, written anyway (no cut) at the point the miss is measured at and measured by
    the bench: a strict xfail tied to the row of GAPS.md that states their error; once they hold, the cut goes."""
    header = read_liberty_header(find_kit(SAMPLE.kit).liberty(library=SAMPLE.library), ())
    whole = tmp_path / f"{corner.name}.lib"
    whole.write_text(render_liberty(build.model, header, SAMPLE.library, [cut.cell], corner, False))
    rows = len(build.model.written_indices(next(a for a in build.model.cells[cut.cell].arcs if a.related_pin == cut.related_pin), corner)[0])
    entries = [(i, j) for i in range(cut.from_index_1, rows) for j in range(7)]
    errors = [e for e in entry_errors(read_written(whole), build.bench(whole, len(os.sched_getaffinity(0)), entries)) if e.related_pin == cut.related_pin]
    require(len(errors) == 4 * len(entries), f"{len(errors)} entries benched of {cut.cell} {cut.related_pin}, not {4 * len(entries)}")
    worst = max(errors, key=lambda e: e.bound_ratio)
    assert worst.passes, (worst.kind, worst.index, worst.bound_ratio)


@pytest.mark.parametrize("corner", CHECKED)
def test_unseen_point_pin_capacitance_within_5_percent(unseen, corner):
    """Rise and fall of every input pin of every cell."""
    pins = sum(len(cell.pins) for cell in unseen_build_model(unseen).cells.values())
    assert len(unseen[corner].capacitance) == 2 * pins
    assert failing_capacitances(point_figures_of(unseen), [corner]) == [], unseen[corner].worst_capacitance


@pytest.fixture(scope="module")
def shipped(build):
    return shipped_figures(build)


def test_plain_netlist_median_error_against_shipped_tables(shipped, build):
    """Every written entry of every arc at the reference corner: 7x7 tables, four to an arc, a group a left-out box
    covers there compared on the rows it writes."""
    plain, _ = shipped
    arcs = sum(len(SAMPLE_ARCS[c]) for c in SAMPLE.cells)
    written = read_written(build.merged_liberty(build.sample.reference)).arcs
    assert len(written) == arcs
    assert len(plain.errors) == sum(7 * 4 * len(arc.tables["cell_rise"].values) for arc in written.values())
    assert plain.passes, (plain.median, plain.bound)


def test_extracted_inv_median_error_against_shipped_tables(shipped):
    _, extracted = shipped
    assert len(extracted.errors) == 49 * 4
    assert extracted.passes, (extracted.median, extracted.bound)


def test_every_written_liberty_is_lint_clean(build):
    files = sorted((build.paths.root / "lib").rglob("*.lib"))
    assert len(files) == len(build.sample.corners) * (1 + len(build.sample.cells))
    assert {str(f): lint_liberty(f) for f in files} == {str(f): [] for f in files}


def test_lint_finds_a_pg_pin_without_voltage_name(build, tmp_path):
    text = (build.paths.root / "lib" / f"{build.sample.reference.name}.lib").read_text()
    broken = tmp_path / "broken.lib"
    broken.write_text(text.replace('voltage_name : "VPB";', "", 1))
    assert any("pg_pin VPB: voltage_name" in p for p in lint_liberty(broken))


def test_device_thresholds_are_linear_in_temperature(build):
    for fit in build.model.thresholds.values():
        assert fit.worst_residual < 0.005  # volts
        assert fit.a > 0  # VT falls as the device heats
    assert 0.5 < build.model.thresholds["nfet"].vt0 < 0.75
    assert 0.6 < build.model.thresholds["pfet"].vt0 < 1.0  # hvt PFET


def test_weak_inversion_fits_hold_the_thesis_level(build):
    """Weak inversion meets the bound every region is held to (G3 tracks the other two)."""
    figures = [f for f in effort_figures(build) if f.fit.region == "weak"]
    edges = {(arc.label, edge) for cell in build.model.cells.values() for arc in cell.arcs for edge in ("rise", "fall")}
    assert sorted((f.label, f.edge) for f in figures) == sorted(edges)
    assert all(model_passes(f.fit.mean_error, f.fit.worst_error) for f in figures), figures


def undefined_delays(model) -> list[tuple]:
    """Where an arc edge's modelled delay is not finite and positive, on a 5 mV x 3-temperature grid."""
    undefined = []
    for cell in model.cells.values():
        for arc in cell.arcs:
            for kind in ("cell_rise", "cell_fall"):
                for temperature in (-40.0, 25.0, 125.0):
                    for vdd in np.arange(model.vdd_range[0], model.vdd_range[1] + 1e-9, 0.005):
                        try:
                            delay = model.delay(arc, kind, Condition(float(vdd), temperature))
                        except ValueError:
                            delay = float("nan")
                        if not (np.isfinite(delay) and delay > 0):
                            undefined.append((arc.label, kind, round(float(vdd), 3), temperature))
    return undefined


@gap("G3")
def test_unified_logical_effort_fits_each_arc_region_by_region(build):
    # The thesis's fits average 1.2..8.4 % absolute error per region (its Table 3.4, other processes); we hold
    # every region of every arc edge to the specification's [model] bound on its training nodes.
    figures = effort_figures(build)
    require({f.fit.region for f in figures} == {"weak", "moderate", "strong"}, "the fits do not span the three regions")
    for f in figures:
        assert model_passes(f.fit.mean_error, f.fit.worst_error), (f.label, f.edge, f.fit)
    assert undefined_delays(build.model) == []  # and every form gives a delay throughout its region


def test_reference_header_matches_shipped(build):
    """Units here; thresholds and slew derate of every corner in tests/test_spec.py."""
    from hilo_corner.kit import find_kit, library_units, read_liberty_header
    from liberty.parser import parse_liberty

    shipped = read_liberty_header(find_kit(build.sample.kit).liberty(), ())
    ours = parse_liberty((build.paths.root / "lib" / f"{build.sample.reference.name}.lib").read_text())
    assert library_units(ours) == (shipped.time_unit, shipped.capacitance_unit)


def test_out_of_range_corner_is_written_only_within_the_models_margin(build, tmp_path):
    """Half the narrowest rung below the grid's supplies: refused without --extrapolate; with it, written marked
    where the model's measured margin below reaches it, else refused naming the side and its measure."""
    vdd = build.model.vdd_range[0] - EXTRAPOLATION_VDD_RUNGS[0] / 2
    command = [sys.executable, "-m", "hilo_corner.cli", "--build", str(build.paths.root), "liberty",
               "--cell", build.sample.cells[0], "--vdd", f"{vdd:.5f}", "--temp", "25", "-o", str(tmp_path / "x.lib")]
    refused = subprocess.run(command, capture_output=True, text=True)
    assert refused.returncode == 2 and "--extrapolate" in refused.stderr and not (tmp_path / "x.lib").exists()
    done = subprocess.run([*command, "--extrapolate"], capture_output=True, text=True)
    if build.model.margins.vdd_below >= EXTRAPOLATION_VDD_RUNGS[0]:
        assert done.returncode == 0 and "EXTRAPOLATION" in (tmp_path / "x.lib").read_text(), done.stderr
    else:
        assert done.returncode == 2 and not (tmp_path / "x.lib").exists(), done.stderr
        assert f"even with --extrapolate ({build.model.margins.describe('vdd_below')};" in done.stderr, done.stderr


def test_every_left_out_group_is_measured_at_a_point_inside_its_box():
    """A cut stands on a measured miss: the xfail above has a point to measure for each of the sample's cuts."""
    for cut in SAMPLE.left_out:
        assert measuring_points(cut), cut


# Issue 16's review points: an independent bench of every written entry missed there before every written index_1
# was a training one (the 1.5 ns input above 1.28 V, up to 2.07x) and the cold moderate band was denser (2.51x).
REVIEW_POINTS = (
    Condition(1.5, 25.0), Condition(1.7, 0.0), Condition(1.8, 15.0), Condition(1.9, 60.0), Condition(1.831, 7.5),
    Condition(0.673, -34.7),
)
# The band where delay moves by a decade per 60-80 mV and the nfet's moderate region sits when cold.
COLD_MODERATE = ((0.6, 0.8), -25.0)


def test_the_default_sample_checks_every_entry_at_the_review_points():
    """The gate above runs on the default sample's build (`make test`) at each of them."""
    assert set(REVIEW_POINTS) <= set(load_sample(DEFAULT_SAMPLE).checked_points)


def _family(shipped, corner: Condition) -> tuple[float, ...] | str:
    """A written corner's grid family: the index_1 it copies, or the stretched grid below the shipped supplies."""
    if corner.vdd < lowest_supply(shipped):
        return "stretched"
    return next(iter(nearest_shipped(shipped, corner).cells.values())).index_1


def test_the_default_sample_has_an_unseen_point_in_every_grid_family():
    """Unseen points where tables are weakest: each index_1 family a written corner may copy and the stretched grid;
    a point on a training supply between two training temperatures, one on a training temperature between two
    training supplies, and a cold point in the moderate band."""
    sample = load_sample(DEFAULT_SAMPLE)
    shipped = read_shipped_corners(find_kit(sample.kit), sample.library, sample.cells)
    families = {_family(shipped, Condition(c.vdd, c.temperature)) for c in shipped} | {"stretched"}
    assert len(families) == 4  # the kit ships three index_1 families
    assert {_family(shipped, c) for c in sample.unseen} == families
    assert any(c.vdd in sample.training_vdd for c in sample.unseen)
    assert any(c.temperature in sample.training_temperature for c in sample.unseen)
    (low, high), cold = COLD_MODERATE
    assert any(low <= c.vdd <= high and c.temperature <= cold for c in sample.unseen)


# A stretch is rounded to three significant digits (grids.py): half a unit in the third digit.
STRETCH_DIGITS = 5e-3


def expected_stretch(model, corner: Condition) -> float:
    """The stretch the grid rule states (grids.GRID_RULE), from the delay ratio r to the lowest shipped supply at this
    temperature: 1 at and above that supply, exp(x^3 / (x^2 + 0.25)) of x = ln r below it."""
    floor = lowest_supply(model.shipped)
    if corner.vdd >= floor:
        return 1.0
    x = np.log(delay_ratio(model.on_currents, corner, Condition(floor, corner.temperature)))
    return float(np.exp(x**3 / (x**2 + 0.25)))


def test_the_stretch_is_the_grid_rules_value_and_grows_below_the_lowest_shipped_supply(build):
    """Below the lowest shipped supply the delay ratio is above 1 and so is the stretch, the more the lower the
    supply; at and above it the stretch is 1 exactly."""
    model = build.model
    floor = lowest_supply(model.shipped)
    for temperature in (-40.0, 25.0, 125.0):
        supplies = [model.vdd_range[0], 0.6, 0.9, 1.1]
        stretches = [model.stretch(Condition(v, temperature)) for v in supplies]
        assert all(s > 1.0 for s in stretches) and stretches == sorted(stretches, reverse=True), (temperature, stretches)
        assert [model.stretch(Condition(v, temperature)) for v in (floor, floor + 0.2)] == [1.0, 1.0]
        for vdd in (*supplies, floor - 0.05, floor - 0.001):
            corner = Condition(vdd, temperature)
            assert model.stretch(corner) == pytest.approx(expected_stretch(model, corner), rel=STRETCH_DIGITS, abs=0), corner


def test_the_default_sample_has_unseen_points_in_the_last_interval_of_each_axis_at_both_ends():
    """Where tables are weakest: between the two lowest and the two highest training supplies, each at a temperature
    between the two coldest and between the two hottest training temperatures (so each temperature end's last
    interval is held at a low and at a high supply)."""
    sample = load_sample(DEFAULT_SAMPLE)
    v, t = sample.training_vdd, sample.training_temperature
    supplies = {"lowest": (v[0], v[1]), "highest": (v[-2], v[-1])}
    temperatures = {"coldest": (t[0], t[1]), "hottest": (t[-2], t[-1])}
    for (supply, (v0, v1)), (temperature, (t0, t1)) in itertools.product(supplies.items(), temperatures.items()):
        assert any(v0 < c.vdd < v1 and t0 < c.temperature < t1 for c in sample.unseen), (supply, temperature)


def test_every_written_input_transition_is_a_training_one(build):
    """Across the fitted range, just below and at the lowest shipped supply and in each grid family, every index_1
    value a corner writes is a training input transition at that corner's stretch: nothing is interpolated along
    input transition (fit/tables.py refuses it), and the stretch is 1 from the lowest shipped supply up."""
    model = build.model
    floor = lowest_supply(model.shipped)
    supplies = sorted({*np.round(np.linspace(*model.vdd_range, 32), 4), floor - 0.001, floor, 1.4, 1.5, 1.831})
    for vdd in supplies:
        for temperature in (-40.0, -34.7, 25.0, 125.0):
            corner = Condition(float(vdd), temperature)
            stretch = model.stretch(corner)
            assert stretch == pytest.approx(expected_stretch(model, corner), rel=STRETCH_DIGITS, abs=0), (corner, stretch)
            for cell in model.cells.values():
                for arc in cell.arcs:
                    index_1, _ = model.written_indices(arc, corner)
                    training = [s * stretch for s in arc.input_transitions]
                    assert len(index_1) == 7, (corner, arc.label, index_1)  # every shipped hd grid is 7 x 7
                    assert all(any(abs(w - s) <= 1e-9 * s for s in training) for w in index_1), (corner, arc.label)


def test_the_characterisation_deck_and_the_bench_agree_at_every_unseen_point(build):
    """At each unseen point (characterised as well, never fitted) every table of every arc at the fastest input and
    lightest load, where the written grid's first entry is the training grid's, measured by the bench from the
    written file and by the characterisation deck: within the entry allowance of each other. A bench step too
    coarse for one cell's edge in a run sized for another's fails it (inv_1's 0.6 ns fall beside clkbuf_8 at
    0.775 V, -33 C read 7.6 % long)."""
    compared = 0
    for corner in build.sample.unseen:
        path = build.merged_liberty(corner)
        bench = build.bench(path, len(os.sched_getaffinity(0)), [(0, 0)])
        for (cell, pin), written in read_written(path).arcs.items():
            arc = next(a for a in build.model.cells[cell].arcs if a.related_pin == pin)
            if written.tables["cell_rise"].index_2[0] != pytest.approx(arc.loads[0], rel=1e-6, abs=0):
                continue
            for kind in TABLE_KINDS:
                direct = build.runs[arc.label, corner].tables[kind][0, 0]
                assert entry_passes(direct, bench.tables[(cell, pin)][kind][0, 0]), (corner.name, cell, pin, kind)
                compared += 1
    assert compared >= len(TABLE_KINDS) * len(build.sample.unseen)
