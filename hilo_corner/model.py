"""The characterised model: fits per arc and pin, evaluated at any (V, T) inside the fitted range."""
from __future__ import annotations

import json
from dataclasses import asdict, dataclass, field
from pathlib import Path

import numpy as np

from hilo_corner.files import write_atomic
from hilo_corner.fit.logical_effort import PULLING_DEVICE, GFit, fit_g
from hilo_corner.fit.tables import TableFit, TrainingGrid, fit_table
from hilo_corner.measure.arcs import TABLE_KINDS, ArcMeasurement, ArcSpec
from hilo_corner.measure.devices import ThresholdFit
from hilo_corner.sample import Condition

# g is measured at the fastest input and a fan-out-of-about-four load (index_2 entry 4).
NOMINAL_ENTRY = (0, 3)


class ModelError(ValueError):
    """A model file that does not read back whole; the message names it."""


# How far past the fitted range --extrapolate may go: two thirds of a supply step (0.075 V) and under half
# a temperature step (27.5 C). Outside the grid the residual is held at the edge and errors grow at once:
# direct ngspice runs at the four corners of this margin kept the median table entry within the
# unseen-point allowance (5 % or 2 ps; median 0.13..0.58 of it, worst 8.6x on slow-input entries) and pin
# capacitance within 2 %. At 0.1 V and 25 C past (1.4 V, -65 C) the median was 1.3x, 56 % of entries over.
EXTRAPOLATION_MARGIN_VDD = 0.05  # volts
EXTRAPOLATION_MARGIN_TEMPERATURE = 12.5  # Celsius


class OutOfRangeError(ValueError):
    """A corner outside the fitted range without --extrapolate, or past the extrapolation margin at all."""


@dataclass(frozen=True)
class PinCapacitance:
    """Input pin capacitance (farads), linear in V and T: c0 + c1*V + c2*T, rise and fall apart."""
    rise: tuple[float, float, float]
    fall: tuple[float, float, float]
    worst_fit_error: float

    def at(self, condition: Condition) -> tuple[float, float]:
        basis = np.array([1.0, condition.vdd, condition.temperature])
        return float(np.dot(self.rise, basis)), float(np.dot(self.fall, basis))


@dataclass(frozen=True)
class ArcModel:
    label: str
    cell: str
    related_pin: str
    output_pin: str
    timing_sense: str
    input_transitions: tuple[float, ...]
    loads: tuple[float, ...]
    g_rise: GFit
    g_fall: GFit
    tables: dict[str, TableFit]  # Liberty table kind -> fit

    def g_fit(self, kind: str) -> GFit:
        return carrying_fit(kind, self.g_rise, self.g_fall)


def carrying_fit(kind: str, g_rise: GFit, g_fall: GFit) -> GFit:
    """The logical effort that carries a table: the pull-up's for rising outputs, the pull-down's for falling."""
    return g_rise if PULLING_DEVICE[kind] == "pfet" else g_fall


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
    reference: Condition
    tau: float  # seconds: inv_1 mean of cell_rise and cell_fall at NOMINAL_ENTRY and the reference
    thresholds: dict[str, ThresholdFit]
    grid: TrainingGrid
    cells: dict[str, CellModel] = field(default_factory=dict)

    @property
    def vdd_range(self) -> tuple[float, float]:
        return self.grid.vdd[0], self.grid.vdd[-1]

    @property
    def temperature_range(self) -> tuple[float, float]:
        return self.grid.temperature[0], self.grid.temperature[-1]

    @property
    def extrapolation_limits(self) -> tuple[tuple[float, float], tuple[float, float]]:
        """(supply, temperature) bounds --extrapolate may reach: the fitted range widened by the margins."""
        return (
            (self.vdd_range[0] - EXTRAPOLATION_MARGIN_VDD, self.vdd_range[1] + EXTRAPOLATION_MARGIN_VDD),
            (self.temperature_range[0] - EXTRAPOLATION_MARGIN_TEMPERATURE, self.temperature_range[1] + EXTRAPOLATION_MARGIN_TEMPERATURE),
        )

    def table(self, arc: ArcModel, kind: str, condition: Condition) -> np.ndarray:
        """The arc's `kind` table (seconds, [index_1][index_2]) at any (V, T)."""
        tau_g = self.tau * float(arc.g_fit(kind).g(condition.vdd, condition.temperature, self.thresholds))
        return arc.tables[kind].at(self.grid, condition.vdd, condition.temperature, tau_g)

    def check_range(self, condition: Condition, extrapolate: bool) -> bool:
        """True when the corner is an extrapolation; refuses it unless allowed, and past the margins always."""
        (v_low, v_high), (t_low, t_high) = self.extrapolation_limits
        fitted = (
            f"{self.vdd_range[0]}..{self.vdd_range[1]} V, {self.temperature_range[0]}..{self.temperature_range[1]} C"
        )
        asked = f"{condition.vdd} V, {condition.temperature} C"
        if not (v_low <= condition.vdd <= v_high and t_low <= condition.temperature <= t_high):
            raise OutOfRangeError(
                f"{asked} is beyond what may be extrapolated from the fit ({fitted}): "
                f"at most {v_low:.4g}..{v_high:.4g} V, {t_low:.4g}..{t_high:.4g} C, even with --extrapolate"
            )
        outside = not (
            self.vdd_range[0] <= condition.vdd <= self.vdd_range[1]
            and self.temperature_range[0] <= condition.temperature <= self.temperature_range[1]
        )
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
            return LibraryModel._parse(json.loads(path.read_text()))
        except (OSError, UnicodeDecodeError, ValueError, KeyError, TypeError, AttributeError, IndexError) as error:
            raise ModelError(f"{path} does not read back ({type(error).__name__}: {error})") from None

    @staticmethod
    def _parse(raw: dict) -> LibraryModel:
        cond = lambda d: Condition(**d)  # noqa: E731
        cells = {}
        for name, cell in raw["cells"].items():
            arcs = tuple(
                ArcModel(
                    **{k: v for k, v in arc.items() if k not in ("g_rise", "g_fall", "tables", "input_transitions", "loads")},
                    input_transitions=tuple(arc["input_transitions"]),
                    loads=tuple(arc["loads"]),
                    g_rise=GFit(**{**arc["g_rise"], "a": tuple(arc["g_rise"]["a"])}),
                    g_fall=GFit(**{**arc["g_fall"], "a": tuple(arc["g_fall"]["a"])}),
                    tables={kind: TableFit(**fit) for kind, fit in arc["tables"].items()},
                )
                for arc in cell["arcs"]
            )
            pins = {p: PinCapacitance(tuple(c["rise"]), tuple(c["fall"]), c["worst_fit_error"]) for p, c in cell["pins"].items()}
            cells[name] = CellModel(name, cell["function"], cell["area"], pins, arcs)
        return LibraryModel(
            kit=raw["kit"],
            reference=cond(raw["reference"]),
            tau=raw["tau"],
            thresholds={k: ThresholdFit(**{**v, "temperatures": tuple(v["temperatures"]), "measured": tuple(v["measured"])}) for k, v in raw["thresholds"].items()},
            grid=TrainingGrid(tuple(raw["grid"]["vdd"]), tuple(raw["grid"]["temperature"])),
            cells=cells,
        )


def reference_tau(measurements: list[ArcMeasurement], reference_label: str, reference: Condition) -> float:
    ref = next(m for m in measurements if m.label == reference_label and m.condition == reference)
    return 0.5 * float(ref.tables["cell_rise"][NOMINAL_ENTRY] + ref.tables["cell_fall"][NOMINAL_ENTRY])


def fit_pin_capacitance(rows: list[ArcMeasurement]) -> PinCapacitance:
    basis = np.array([[1.0, m.condition.vdd, m.condition.temperature] for m in rows])
    fits, worst = [], 0.0
    for values in (np.array([m.rise_capacitance for m in rows]), np.array([m.fall_capacitance for m in rows])):
        coefficients, *_ = np.linalg.lstsq(basis, values, rcond=None)
        worst = max(worst, float(np.max(np.abs(basis @ coefficients / values - 1))))
        fits.append(tuple(float(c) for c in coefficients))
    return PinCapacitance(fits[0], fits[1], worst)


def fit_arc(spec: ArcSpec, rows: list[ArcMeasurement], grid: TrainingGrid, tau: float, thresholds: dict[str, ThresholdFit]) -> ArcModel:
    """rows: the arc's measurements at every grid node."""
    at_node = {m.condition: m for m in rows}
    nodes = [[at_node[Condition(v, t)] for t in grid.temperature] for v in grid.vdd]
    flat = [m for row in nodes for m in row]
    vdd = np.array([m.condition.vdd for m in flat])
    temperature = np.array([m.condition.temperature for m in flat])
    g = {kind: np.array([m.tables[kind][NOMINAL_ENTRY] for m in flat]) / tau for kind in ("cell_rise", "cell_fall")}
    g_rise = fit_g(vdd, temperature, g["cell_rise"], thresholds["pfet"])
    g_fall = fit_g(vdd, temperature, g["cell_fall"], thresholds["nfet"])
    v_mesh, t_mesh = grid.mesh()
    tables = {}
    for kind in TABLE_KINDS:
        tau_g = tau * carrying_fit(kind, g_rise, g_fall).g(v_mesh, t_mesh, thresholds)
        measured = np.array([[m.tables[kind] for m in row] for row in nodes])
        tables[kind] = fit_table(measured, tau_g)
    return ArcModel(
        spec.label, spec.cell, spec.related_pin, spec.output_pin, spec.timing_sense,
        spec.input_transitions, spec.loads, g_rise, g_fall, tables,
    )
