"""The characterised model: fits per arc and pin, evaluated at any (V, T) inside the fitted range."""
from __future__ import annotations

import json
import math
from dataclasses import asdict, dataclass, field
from functools import cached_property
from pathlib import Path

import numpy as np

from hilo_corner.files import write_atomic
from hilo_corner.fit.logical_effort import BLEND_HALF_WIDTH, PULLING_DEVICE, REGIONS, RegionFit
from hilo_corner.fit.regions import RegionBoundaries
from hilo_corner.fit.tables import TableFit, TrainingGrid, resample, supplies_between
from hilo_corner.grids import CornerGrid, ShippedCorner, corner_grid, slew_stretch
from hilo_corner.measure.devices import OnCurrents, ThresholdFit
from hilo_corner.sample import Condition
from hilo_corner.serial import from_plain



class ModelError(ValueError):
    """A model file that does not read back whole; the message names it."""


LIMIT_DECIMALS = 6  # the extrapolation limits, in volts and Celsius


# The sides of the fitted grid a corner may lie past: supplies below and above it, temperatures below and above it.
SIDES = ("vdd_below", "vdd_above", "temperature_below", "temperature_above")
SIDE_UNITS = {"vdd_below": "V", "vdd_above": "V", "temperature_below": "C", "temperature_above": "C"}


@dataclass(frozen=True)
class ExtrapolationMargins:
    """How far past the fitted grid --extrapolate may write a corner, side by side (volts below and above the training
    supplies, Celsius below and above the training temperatures), the grid corners admitted past both axes at once,
    and what was measured (verify/margins.py). Outside the grid what the model leaves out is held at the edge and
    errors grow at once: a side is only as wide as the bench of every entry at its far points allows, and a side not
    measured has no margin (a corner past it is refused)."""
    vdd_below: float = 0.0
    vdd_above: float = 0.0
    temperature_below: float = 0.0
    temperature_above: float = 0.0
    corners: tuple[str, ...] = ()  # "vdd_above+temperature_above": past both sides at once, within both margins
    # side or corner -> (rung, worst entry's error over its allowance at its far points), the rungs tried in order
    measured: dict[str, tuple[tuple[float, float], ...]] = field(default_factory=dict)
    measured_by: str = "not measured: every side refused"

    def of(self, side: str) -> float:
        return getattr(self, side)

    def describe(self, side: str) -> str:
        """The side's margin and what was measured there, for refusals, files and the report."""
        unit = SIDE_UNITS[side]
        tried = "; ".join(f"{rung:g} {unit} past: worst entry {worst:.3g}x its allowance" for rung, worst in self.measured.get(side, ()))
        return f"{side} margin {self.of(side):g} {unit}" + (f" ({tried})" if tried else "")

    def summary(self) -> str:
        corners = ", ".join(self.corners) or "none"
        return f"extrapolation margins: {'; '.join(self.describe(s) for s in SIDES)}; grid corners admitted: {corners}; {self.measured_by}"


class OutOfRangeError(ValueError):
    """A corner outside the fitted range without --extrapolate, or past the extrapolation margin at all."""


@dataclass(frozen=True)
class PinCapacitance:
    """Input pin capacitance (farads) at each training node, rise and fall apart, joined by the grid's splines."""
    rise: tuple  # [vdd][temperature]
    fall: tuple
    worst_spread: float  # largest over smallest node value, for the report

    def at(self, grid: TrainingGrid, condition: Condition) -> tuple[float, float]:
        return (
            float(grid.at(np.array(self.rise), condition.vdd, condition.temperature)),
            float(grid.at(np.array(self.fall), condition.vdd, condition.temperature)),
        )


def _smoothstep(x):
    x = np.clip(x, 0.0, 1.0)
    return x * x * (3 - 2 * x)


@dataclass(frozen=True)
class EdgeModel:
    """One arc edge's logical effort region by region, with the pulling device whose regions it follows."""
    device: str
    fits: dict[str, RegionFit]

    def delay(self, vdd: float, temperature: float, thresholds: dict[str, ThresholdFit], boundaries: RegionBoundaries) -> float:
        """tau_r * g_r in the region (V, T) lies in; across a boundary the two regions' delays blend in log."""
        vt = thresholds[self.device]
        limits = boundaries.boundaries(self.device, temperature)
        weights = [float(_smoothstep((vdd - limit + BLEND_HALF_WIDTH) / (2 * BLEND_HALF_WIDTH))) for limit in limits]
        # a region below a boundary crossed whole has no say, and its form need not even be positive here
        first = max((k + 1 for k, weight in enumerate(weights) if weight >= 1.0), default=0)
        log_delay = self._log_form_delay(REGIONS[first], vdd, temperature, vt)
        for upper, weight in zip(REGIONS[first + 1 :], weights[first:]):
            if weight > 0:
                log_delay = (1 - weight) * log_delay + weight * self._log_form_delay(upper, vdd, temperature, vt)
        return math.exp(log_delay)

    def _log_form_delay(self, region: str, vdd: float, temperature: float, vt: ThresholdFit) -> float:
        """ln of one region form's delay; a form at or below zero there (past the grid a fitted form can cross it)
        is refused by name, region and corner, never carried (a non-finite one is the writer's to refuse, by entry)."""
        value = float(self.fits[region].delay(vdd, temperature, vt))
        if value <= 0:
            raise OutOfRangeError(f"the {region} form's delay is {value:.3g} s at {vdd} V, {temperature} C, not above zero")
        return math.log(value)


@dataclass(frozen=True)
class ArcModel:
    label: str
    cell: str
    related_pin: str
    output_pin: str
    timing_sense: str
    input_transitions: tuple[float, ...]  # training index_1, normalised: times LibraryModel.stretch in seconds
    loads: tuple[float, ...]  # training index_2, farads
    rise: EdgeModel
    fall: EdgeModel
    tables: dict[str, TableFit]  # Liberty table kind -> fit

    def edge(self, kind: str) -> EdgeModel:
        """The logical effort that carries a table: the pull-up's for rising outputs, the pull-down's for falling."""
        return self.rise if PULLING_DEVICE[kind] == "pfet" else self.fall


@dataclass(frozen=True)
class CellModel:
    name: str
    function: dict[str, str]  # output pin -> Liberty function
    area: float  # square metres
    pins: dict[str, PinCapacitance]
    arcs: tuple[ArcModel, ...]


@dataclass(frozen=True)
class LibraryModel:
    """Everything the writers need; every number traces to our own runs."""
    kit: str
    process: str
    references: dict[str, Condition]  # region -> where g is 1 for inv_1
    thresholds: dict[str, ThresholdFit]  # the region forms' VT(T): the alpha-power law's (fit/thresholds.py)
    constant_current_thresholds: dict[str, ThresholdFit]  # the usual criterion's, reported beside them
    on_currents: OnCurrents
    boundaries: RegionBoundaries
    shipped: tuple[ShippedCorner, ...]  # the shipped corner files' grids, which written corners take over
    grid: TrainingGrid
    cells: dict[str, CellModel] = field(default_factory=dict)
    margins: ExtrapolationMargins = field(default_factory=ExtrapolationMargins)

    @property
    def vdd_range(self) -> tuple[float, float]:
        return self.grid.vdd[0], self.grid.vdd[-1]

    @property
    def temperature_range(self) -> tuple[float, float]:
        return self.grid.temperature[0], self.grid.temperature[-1]

    @property
    def extrapolation_limits(self) -> tuple[tuple[float, float], tuple[float, float]]:
        """(supply, temperature) bounds --extrapolate may reach: the fitted range widened by the model's margins, to
        a microvolt and a microdegree, so that the limit a refusal prints is admitted (0.4 - 0.05 is
        0.35000000000000003 in floating point)."""
        def exact(value: float) -> float:
            return round(value, LIMIT_DECIMALS)
        margins = self.margins
        return (
            (exact(self.vdd_range[0] - margins.vdd_below), exact(self.vdd_range[1] + margins.vdd_above)),
            (exact(self.temperature_range[0] - margins.temperature_below),
             exact(self.temperature_range[1] + margins.temperature_above)),
        )

    def stretch(self, condition: Condition) -> float:
        """The training grid's stretch at (V, T): its input transitions times this are seconds there."""
        if condition not in self._stretches:
            self._stretches[condition] = slew_stretch(self.on_currents, self.shipped, condition)
        return self._stretches[condition]

    @cached_property
    def _stretches(self) -> dict[Condition, float]:
        """Each (V, T)'s stretch once: every table of a corner, and every supply a search reads, asks for it."""
        return {}

    def corner_grid(self, condition: Condition) -> CornerGrid:
        return corner_grid(self.on_currents, self.shipped, condition)

    def delay(self, arc: ArcModel, kind: str, condition: Condition) -> float:
        """The arc edge's modelled delay D at (V, T): what its tables are carried relative to."""
        try:
            return arc.edge(kind).delay(condition.vdd, condition.temperature, self.thresholds, self.boundaries)
        except OutOfRangeError as error:
            raise OutOfRangeError(
                f"{arc.cell} {arc.related_pin} -> {arc.output_pin} {kind}: {error}; its tables cannot be carried there"
            ) from None

    def carrying_delay(self, arc: ArcModel, kind: str, condition: Condition, span: tuple[int, int] | None = None) -> float:
        """What a table's row run between the grid's supplies `span` (positions, both run; every one if None) is
        carried relative to at (V, T): inside the grid, the model's delays at those nodes joined in log by their
        splines, as the row's residual is; outside it, the model's own delay relative to the grid's edge.

        The three region forms meet with steps at their boundaries (GAPS.md G3), and the model
        between two nodes across a step errs by as much; its node values, joined like the residual, do not.
        Inside the grid the product is then the measured log-spline itself; the model still carries every
        corner past the grid's edge.
        """
        (v_low, v_high), (t_low, t_high) = self.vdd_range, self.temperature_range
        inside = Condition(min(max(condition.vdd, v_low), v_high), min(max(condition.temperature, t_low), t_high))
        first, last = span or (0, len(self.grid.vdd) - 1)
        nodes = self._node_log_delays[arc.label, PULLING_DEVICE[kind]][first : last + 1]
        joined = math.exp(float(supplies_between(self.grid, (first, last)).at(nodes, inside.vdd, inside.temperature)))
        if inside == condition:
            return joined
        return joined * self.delay(arc, kind, condition) / self.delay(arc, kind, inside)

    @cached_property
    def _node_log_delays(self) -> dict[tuple[str, str], np.ndarray]:
        """ln D at every grid node per (arc, pulling device): every table of the corner reads them."""
        return {
            (arc.label, edge.device): np.log([
                [edge.delay(v, t, self.thresholds, self.boundaries) for t in self.grid.temperature] for v in self.grid.vdd
            ])
            for cell in self.cells.values() for arc in cell.arcs for edge in (arc.rise, arc.fall)
        }

    def training_table(self, arc: ArcModel, kind: str, condition: Condition) -> tuple[tuple[float, ...], tuple[float, ...], np.ndarray]:
        """(index_1 s, index_2 F, values s) of the arc's `kind` table at (V, T) on its training grid."""
        stretch = self.stretch(condition)
        slews = tuple(s * stretch for s in arc.input_transitions)
        fit = arc.tables[kind]
        carried = {span: self.carrying_delay(arc, kind, condition, span) for span in set(fit.supply_span)}
        delays = np.array([carried[span] for span in fit.supply_span])
        values = fit.at(self.grid, condition.vdd, condition.temperature, delays, np.array(slews))
        return slews, arc.loads, values

    def table(self, arc: ArcModel, kind: str, condition: Condition, index_1, index_2) -> np.ndarray:
        """The arc's `kind` table at (V, T) on any index grid inside the training one ([index_1][index_2])."""
        slews, loads, values = self.training_table(arc, kind, condition)
        return resample(values, slews, loads, np.asarray(index_1), np.asarray(index_2))

    def written_indices(self, arc: ArcModel, condition: Condition) -> tuple[tuple[float, ...], tuple[float, ...]]:
        """The index grids a written corner uses for this arc (grids.py states the rule)."""
        grid = self.corner_grid(condition).cells[arc.cell]
        return grid.index_1, grid.index_2[arc.output_pin]

    def capacitance(self, cell: str, pin: str, condition: Condition) -> tuple[float, float]:
        return self.cells[cell].pins[pin].at(self.grid, condition)

    def sides_past(self, condition: Condition) -> tuple[str, ...]:
        """The sides of the fitted grid the corner lies past."""
        (v_low, v_high), (t_low, t_high) = self.vdd_range, self.temperature_range
        past = {"vdd_below": condition.vdd < v_low, "vdd_above": condition.vdd > v_high,
                "temperature_below": condition.temperature < t_low, "temperature_above": condition.temperature > t_high}
        return tuple(side for side in SIDES if past[side])

    def check_range(self, condition: Condition, extrapolate: bool) -> bool:
        """True when the corner is an extrapolation; refuses it unless allowed, and past the margins always."""
        (v_low, v_high), (t_low, t_high) = self.extrapolation_limits
        fitted = (
            f"{self.vdd_range[0]}..{self.vdd_range[1]} V, {self.temperature_range[0]}..{self.temperature_range[1]} C"
        )
        asked = f"{condition.vdd} V, {condition.temperature} C"
        sides = self.sides_past(condition)
        beyond = not (v_low <= condition.vdd <= v_high and t_low <= condition.temperature <= t_high)
        if beyond or (len(sides) == 2 and "+".join(sides) not in self.margins.corners):
            why = "; ".join(self.margins.describe(side) for side in sides)
            if len(sides) == 2 and not beyond:
                why = f"past two sides at once ({'+'.join(sides)}), a grid corner not admitted; {why}"
            raise OutOfRangeError(
                f"{asked} is beyond what may be extrapolated from the fit ({fitted}): "
                f"at most {v_low:.4g}..{v_high:.4g} V, {t_low:.4g}..{t_high:.4g} C, even with --extrapolate "
                f"({why}; the model's margins: {self.margins.measured_by})"
            )
        outside = bool(sides)
        if outside and not extrapolate:
            raise OutOfRangeError(
                f"{asked} is outside the fit ({fitted}); pass --extrapolate to write it marked as extrapolation"
            )
        return outside

    def save(self, path: Path) -> None:
        write_atomic(path, json.dumps(asdict(self), indent=1))

    @staticmethod
    def load(path: Path) -> LibraryModel:
        try:
            return from_plain(LibraryModel, json.loads(path.read_text()))
        except (OSError, UnicodeDecodeError, ValueError, KeyError, TypeError, AttributeError, IndexError) as error:
            raise ModelError(f"{path} does not read back ({type(error).__name__}: {error})") from None
