"""The unified logical-effort model checked as a model (hilo_corner/verify/model_check.py): its own delay D at the
model-check points (tests/cases/model_points.toml) against direct runs of the bench, per arc edge and region or
boundary band, held to the specification's [model] bound. A group that holds is a gate; one that misses is a row of
GAPS.md (MISSES). The point set is held to its rule on the build's region boundaries."""
from __future__ import annotations

import subprocess
import sys
import tomllib
from pathlib import Path

import pytest
from gaps import gap, require
from model_points import MODEL_POINTS
from under_test import SAMPLE, SAMPLE_ARCS, SAMPLE_PATH

from hilo_corner.charter import MODEL_MEAN, MODEL_WORST
from hilo_corner.fit.logical_effort import BLEND_HALF_WIDTH, REGIONS
from hilo_corner.sample import Condition
from hilo_corner.verify.model_check import (
    BANDS, EDGE_KINDS, GroupFigure, group_figures, model_errors, model_passes, predictions, where_in_regions,
)

ROOT = Path(__file__).resolve().parent.parent
LABELS = [f"{cell.split('__')[-1]}_{pin.lower()}" for cell in SAMPLE.cells for pin in SAMPLE_ARCS[cell]]
GROUPS = [(label, kind, where) for label in LABELS for kind in EDGE_KINDS for where in (*REGIONS, *BANDS)]
COLD, HOT = -20.0, 90.0  # Celsius: a region's points, one colder and one hotter than these

# Arc edges and regions whose model misses the bound at the model-check points, each with its GAPS.md row (one row per
# region or band, naming its edges with their measured mean and worst): those of every sample, and those of one alone.
FALLS_BUT_INV_1 = ("nand2_1_a", "nand2_1_b", "buf_1_a", "clkbuf_8_a")
MODEL_MISSES = {
    **{(label, "cell_rise", "moderate"): "G52" for label in LABELS},
    **{(label, "cell_fall", "moderate"): "G52" for label in FALLS_BUT_INV_1},
    **{(label, "cell_fall", "strong"): "G53" for label in ("buf_1_a", "clkbuf_8_a")},
    **{(label, "cell_rise", BANDS[0]): "G54" for label in LABELS},
    **{(label, "cell_fall", BANDS[0]): "G54" for label in ("inv_1_a", "nand2_1_a", "nand2_1_b")},
    **{(label, kind, BANDS[1]): "G55" for label in LABELS for kind in EDGE_KINDS},
}
NAND4B_FALLS = ("nand4b_4_b", "nand4b_4_c", "nand4b_4_d")
SAMPLE_MISSES = {
    "spine": {
        ("nand4b_4_a_n", "cell_fall", "moderate"): "G52",
        **{(label, "cell_fall", "strong"): "G53" for label in ("nand4b_4_a_n", *NAND4B_FALLS)},
        **{(label, "cell_fall", BANDS[0]): "G54" for label in NAND4B_FALLS},
    },
    # the CI grid of issue 54 (0.9, 1.375 V and -12.5 C added) holds inv_1's moderate fall, nand2_1's strong falls
    # and clkbuf_8's fall in the weak/moderate band
    "ci": {
        ("buf_1_a", "cell_fall", BANDS[0]): "G54",
    },
}
MISSES = {**MODEL_MISSES, **SAMPLE_MISSES[SAMPLE_PATH.stem]}


@pytest.fixture(scope="module")
def figures(build, model_check_delays) -> dict[tuple[str, str, str], GroupFigure]:
    errors = model_errors(build.model, model_check_delays)
    require(len(errors) == len(MODEL_POINTS) * len(LABELS) * len(EDGE_KINDS), f"{len(errors)} model errors")
    return {(g.label, g.kind, g.where): g for g in group_figures(errors)}


@pytest.mark.parametrize("group", [
    pytest.param(group, marks=gap(MISSES[group]) if group in MISSES else (), id="-".join(group).replace("/", "_"))
    for group in GROUPS
])
def test_the_models_own_delay_holds_per_arc_edge_and_region(figures, group):
    require(group in figures, f"no model-check point puts {group[0]} {group[1]} in {group[2]}")
    figure = figures[group]
    print(f"{group}: mean {figure.mean:.3f}, worst {figure.worst:.3f} over {len(figure.errors)} points")
    assert figure.passes, (group, figure.mean, figure.worst)


@pytest.mark.parametrize("mean, worst, passes", [
    (MODEL_MEAN, MODEL_WORST, True),
    (MODEL_MEAN * 1.001, MODEL_WORST * 0.5, False),
    (MODEL_MEAN * 0.5, MODEL_WORST * 1.001, False),
    (MODEL_MEAN * 0.999, MODEL_WORST * 0.999, True),
])
def test_the_models_bound_is_the_specifications_on_either_term(mean, worst, passes):
    assert model_passes(mean, worst) == passes
    spec = tomllib.loads((ROOT / "tests" / "cases" / "spec.toml").read_text())["model"]
    assert (MODEL_MEAN, MODEL_WORST) == (spec["mean"], spec["worst"])


def test_a_group_figure_takes_the_mean_and_the_worst_in_either_order():
    for errors in ((0.01, 0.3, 0.02), (0.3, 0.02, 0.01)):
        figure = GroupFigure("inv_1_a", "cell_rise", "strong", errors)
        assert figure.worst == 0.3 and figure.mean == pytest.approx(0.11, rel=1e-12, abs=0) and not figure.passes


def test_no_model_check_point_is_a_training_supply_or_temperature_of_any_sample():
    for path in sorted((ROOT / "config").glob("*.toml")):
        raw = tomllib.loads(path.read_text())
        for point in MODEL_POINTS:
            assert point.vdd not in raw["training_vdd"] and point.temperature not in raw["training_temperature"], (path, point)


def test_the_points_cover_every_region_cold_and_hot_and_every_band(build):
    """Per pulling device and region, a point colder than COLD and one hotter than HOT where the region exists in the
    fitted range at that temperature; a point inside each boundary's blend band."""
    model = build.model
    v_low, v_high = model.vdd_range
    for device in ("nfet", "pfet"):
        where = [(where_in_regions(model, device, p), p) for p in MODEL_POINTS]
        for temperature, side in ((COLD, lambda t: t < COLD), (HOT, lambda t: t > HOT)):
            weak_moderate, moderate_strong = model.boundaries.boundaries(device, temperature)
            exists = {"weak": weak_moderate > v_low, "moderate": weak_moderate < v_high, "strong": moderate_strong < v_high}
            for region in REGIONS:
                if exists[region]:
                    assert any(w == region and side(p.temperature) for w, p in where), (device, region, temperature)
        for band in BANDS:
            assert any(w == band for w, _ in where), (device, band)


def test_a_point_in_a_band_is_within_the_blend_half_width_of_its_boundary(build):
    model = build.model
    for point in MODEL_POINTS:
        for device in ("nfet", "pfet"):
            where = where_in_regions(model, device, point)
            limits = model.boundaries.boundaries(device, point.temperature)
            near = [band for band, limit in zip(BANDS, limits) if abs(point.vdd - limit) < BLEND_HALF_WIDTH]
            assert where == (near[0] if near else model.boundaries.region(device, point.vdd, point.temperature)), (point, device)


def test_a_prediction_is_the_models_delay_and_its_inverse_effort(build):
    model = build.model
    point = MODEL_POINTS[0]
    for prediction in predictions(model, point):
        arc = next(a for c in model.cells.values() for a in c.arcs if a.label == prediction.label)
        assert prediction.delay == model.delay(arc, prediction.kind, point)
        assert prediction.inverse_g == pytest.approx(arc.edge(prediction.kind).fits[prediction.region].tau / prediction.delay, rel=1e-12, abs=0)
    assert len(predictions(model, point)) == len(LABELS) * len(EDGE_KINDS)


def test_the_model_command_prints_every_arc_edge(build):
    point = Condition(0.73, -33.0)
    done = subprocess.run([sys.executable, "-m", "hilo_corner.cli", "--build", str(build.paths.root), "model",
                           "--vdd", str(point.vdd), "--temp", str(point.temperature), "--csv"], capture_output=True, text=True)
    assert done.returncode == 0, done.stderr
    lines = done.stdout.strip().splitlines()
    assert lines[0] == "vdd_v,temperature_c,arc,edge,device,region,where,inverse_g,delay_s"
    rows = [line.split(",") for line in lines[1:]]
    assert len(rows) == len(LABELS) * len(EDGE_KINDS)
    by_key = {(r[2], r[3]): float(r[8]) for r in rows}
    for prediction in predictions(build.model, point):
        assert by_key[prediction.label, prediction.kind] == pytest.approx(prediction.delay, rel=5e-6, abs=0)  # six digits printed
