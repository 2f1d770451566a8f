"""Measurements -> fits: each arc edge's logical effort region by region, its tables, its pins' capacitance."""
from __future__ import annotations

from typing import Callable

import numpy as np

from hilo_corner.fit.logical_effort import FORMS, PULLING_DEVICE, REGIONS, fit_region
from hilo_corner.fit.regions import RegionBoundaries
from hilo_corner.fit.tables import TrainingGrid, fit_table
from hilo_corner.measure.arcs import TABLE_KINDS, ArcMeasurement, ArcSpec
from hilo_corner.measure.devices import ThresholdFit
from hilo_corner.grids import NOMINAL_ENTRY
from hilo_corner.model import ArcModel, EdgeModel, PinCapacitance
from hilo_corner.sample import Condition

# A region's form is fitted only where the grid over-determines it: more nodes than coefficients, and as many
# temperatures as each coefficient's polynomial in T has terms.
TEMPERATURE_TERMS = 3


class FitError(ValueError):
    """A region that the training grid does not cover well enough to fit; the message names arc and region."""


def nominal_delay(measurement: ArcMeasurement, kind: str) -> float:
    return float(measurement.tables[kind][NOMINAL_ENTRY])


def reference_taus(measurements: list[ArcMeasurement], reference_label: str, references: dict[str, Condition]) -> dict[str, float]:
    """Per region, inv_1's mean rise and fall delay at the nominal entry at the region's reference point."""
    taus = {}
    for region, condition in references.items():
        run = next(m for m in measurements if m.label == reference_label and m.condition == condition)
        taus[region] = 0.5 * (nominal_delay(run, "cell_rise") + nominal_delay(run, "cell_fall"))
    return taus


def check_references(boundaries: RegionBoundaries, references: dict[str, Condition]) -> None:
    """Each region's reference point must lie in that region for every device, or g's unit mixes physics."""
    for region, condition in references.items():
        outside = [d for d in boundaries.devices if boundaries.region(d, condition.vdd, condition.temperature) != region]
        if outside:
            raise FitError(
                f"the {region} reference {condition.vdd} V, {condition.temperature} C is not {region} inversion for "
                f"{', '.join(outside)} (boundaries: {', '.join(f'{d} {boundaries.boundaries(d, condition.temperature)}' for d in outside)})"
            )


def region_of_nodes(boundaries: RegionBoundaries, device: str, vdd: np.ndarray, temperature: np.ndarray) -> np.ndarray:
    return np.array([boundaries.region(device, float(v), float(t)) for v, t in zip(vdd, temperature)])


def fit_edge(label: str, kind: str, flat: list[ArcMeasurement], taus: dict[str, float], thresholds: dict[str, ThresholdFit], boundaries: RegionBoundaries) -> EdgeModel:
    device = PULLING_DEVICE[kind]
    vdd = np.array([m.condition.vdd for m in flat])
    temperature = np.array([m.condition.temperature for m in flat])
    delay = np.array([nominal_delay(m, kind) for m in flat])
    regions = region_of_nodes(boundaries, device, vdd, temperature)
    fits = {}
    for region in REGIONS:
        inside = regions == region
        needed = TEMPERATURE_TERMS * len(FORMS[region].coefficients) + 1
        temperatures = len(set(temperature[inside]))
        if inside.sum() < needed or temperatures < TEMPERATURE_TERMS:
            raise FitError(
                f"{label} {kind}: {int(inside.sum())} training nodes at {temperatures} temperatures in {device} {region} "
                f"inversion; at least {needed} at {TEMPERATURE_TERMS} needed: add training points there"
            )
        fits[region] = fit_region(region, taus[region], vdd[inside], temperature[inside], delay[inside], thresholds[device])
    return EdgeModel(device, fits)


def node_delay(
    label: str, kind: str, edge: EdgeModel, vdd: float, temperature: float, thresholds: dict[str, ThresholdFit],
    boundaries: RegionBoundaries,
) -> float:
    """The edge's modelled delay at a training node, which its tables are carried by: a region form whose 1/g is
    not positive there (the moderate quadratic can dip below zero inside its region) leaves nothing to carry."""
    try:
        return edge.delay(vdd, temperature, thresholds, boundaries)
    except ValueError:
        forms = ", ".join(f"{r} {float(f.inverse_g(vdd, temperature, thresholds[edge.device])):.3g}" for r, f in edge.fits.items())
        raise FitError(
            f"{label} {kind}: the fitted 1/g is not positive at the training node {vdd} V, {temperature} C ({forms}): "
            "the region forms cannot carry its tables; add training points in that region"
        ) from None


def fit_pin_capacitance(nodes: list[list[ArcMeasurement]]) -> PinCapacitance:
    rise = np.array([[m.rise_capacitance for m in row] for row in nodes])
    fall = np.array([[m.fall_capacitance for m in row] for row in nodes])
    both = np.concatenate([rise.ravel(), fall.ravel()])
    return PinCapacitance(_nested(rise), _nested(fall), float(both.max() / both.min()))


def _nested(array: np.ndarray):
    return tuple(_nested(a) for a in array) if array.ndim else float(array)


def fit_arc(
    spec: ArcSpec, rows: list[ArcMeasurement], grid: TrainingGrid, taus: dict[str, float],
    thresholds: dict[str, ThresholdFit], boundaries: RegionBoundaries, stretch: Callable[[Condition], float],
) -> tuple[ArcModel, PinCapacitance]:
    """rows: the arc's measurements at every grid node; stretch: the training grid's at (V, T)."""
    at_node = {m.condition: m for m in rows}
    nodes = [[at_node[Condition(v, t)] for t in grid.temperature] for v in grid.vdd]
    flat = [m for row in nodes for m in row]
    rise = fit_edge(spec.label, "cell_rise", flat, taus, thresholds, boundaries)
    fall = fit_edge(spec.label, "cell_fall", flat, taus, thresholds, boundaries)
    transitions = np.array([[np.array(spec.input_transitions) * stretch(Condition(v, t)) for t in grid.temperature] for v in grid.vdd])
    tables = {}
    for kind in TABLE_KINDS:
        edge = rise if PULLING_DEVICE[kind] == "pfet" else fall
        delay = np.array([[node_delay(spec.label, kind, edge, v, t, thresholds, boundaries) for t in grid.temperature] for v in grid.vdd])
        measured = np.array([[m.tables[kind] for m in row] for row in nodes])
        tables[kind] = fit_table(measured, delay, transitions)
    arc = ArcModel(
        spec.label, spec.cell, spec.related_pin, spec.output_pin, spec.timing_sense,
        spec.input_transitions, spec.loads, rise, fall, tables,
    )
    return arc, fit_pin_capacitance(nodes)
