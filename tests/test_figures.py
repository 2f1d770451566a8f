"""The mission's figures on the build: unseen points, shipped tables, lint, planted faults, fits."""
from __future__ import annotations

import os
import subprocess
import sys

import pytest

from hilo_corner.model import EXTRAPOLATION_MARGIN_VDD
from hilo_corner.sample import load_sample
from hilo_corner.verify.figures import fault_figures, shipped_figures, unseen_figures
from hilo_corner.verify.lint import lint_liberty

UNSEEN = [c.name for c in load_sample().unseen]


@pytest.fixture(scope="module")
def unseen(build):
    return {f.corner.name: f for f in unseen_figures(build, len(os.sched_getaffinity(0)))}


@pytest.mark.parametrize("corner", UNSEEN)
def test_unseen_point_tables_within_5_percent_or_2_ps(unseen, corner):
    figure = unseen[corner]
    assert len(figure.errors) == 4 * 49 * 4  # four arcs, four tables, 7x7
    assert figure.failing == [], (figure.worst, len(figure.failing))


@pytest.mark.parametrize("corner", UNSEEN)
def test_unseen_point_pin_capacitance_within_5_percent(unseen, corner):
    assert all(e.passes for e in unseen[corner].capacitance), unseen[corner].worst_capacitance


@pytest.fixture(scope="module")
def shipped(build):
    return shipped_figures(build)


def test_plain_netlist_median_error_against_shipped_tables(shipped):
    plain, _ = shipped
    assert len(plain.errors) == 49 * 4 * 4  # inv A, nand2 A and B, buf A; four tables each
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


def test_planted_faults_are_caught_by_value(build):
    figures = fault_figures(build, len(os.sched_getaffinity(0)))
    assert [f.name.split()[0] for f in figures] == ["cell_rise", "capacitance", "timing_sense", "time_unit", "capacitive_load_unit"]
    for figure in figures:
        assert figure.planted > 1.0 >= figure.baseline, figure


def test_device_thresholds_are_linear_in_temperature(build):
    for fit in build.model.thresholds.values():
        assert fit.worst_residual < 0.005  # volts
        assert fit.a > 0  # VT falls as the device heats
    assert 0.5 < build.model.thresholds["nfet"].vt0 < 0.75
    assert 0.6 < build.model.thresholds["pfet"].vt0 < 1.0  # hvt PFET


def test_unified_logical_effort_fits_each_arc(build):
    # The thesis's strong-inversion fits average 3.05..8.01 % absolute error; we hold 5 % mean, 10 % worst
    # (buf_1 is two stages, each pulled by the other device, so one VT(T) fits it least well).
    for cell in build.model.cells.values():
        for arc in cell.arcs:
            for g in (arc.g_rise, arc.g_fall):
                assert g.worst_error <= 0.10 and g.mean_error <= 0.05, (arc.label, g)


def test_reference_header_matches_shipped(build):
    """Units here; thresholds and slew derate of every corner in tests/test_spec.py."""
    from hilo_corner.kit import find_kit, library_units, read_liberty_header
    from liberty.parser import parse_liberty

    shipped = read_liberty_header(find_kit(build.sample.kit).liberty(), ())
    ours = parse_liberty((build.paths.root / "lib" / f"{build.sample.reference.name}.lib").read_text())
    assert library_units(ours) == (shipped.time_unit, shipped.capacitance_unit)


def test_out_of_range_corner_is_refused_unless_extrapolating(build, tmp_path):
    vdd = build.model.vdd_range[0] - EXTRAPOLATION_MARGIN_VDD / 2  # outside the fit, within the margin
    command = [sys.executable, "-m", "hilo_corner.cli", "--build", str(build.paths.root), "liberty",
               "--cell", build.sample.cells[0], "--vdd", f"{vdd:.4f}", "--temp", "25", "-o", str(tmp_path / "x.lib")]
    refused = subprocess.run(command, capture_output=True, text=True)
    assert refused.returncode == 2 and "--extrapolate" in refused.stderr and not (tmp_path / "x.lib").exists()
    subprocess.run([*command, "--extrapolate"], check=True)
    assert "EXTRAPOLATION" in (tmp_path / "x.lib").read_text()
