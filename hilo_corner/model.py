"""The characterised model: fits per arc and pin, evaluated at any (V, T) inside the fitted range."""
from __future__ import annotations

import json
from dataclasses import asdict, dataclass, field
from pathlib import Path

import numpy as np

from hilo_corner.fit.logical_effort import PULLING_DEVICE, EntryFit, GFit, fit_entry, fit_g
from hilo_corner.measure.arcs import TABLE_KINDS, ArcMeasurement, ArcSpec
from hilo_corner.measure.devices import ThresholdFit
from hilo_corner.sample import Condition

# g is measured at the fastest input and a fan-out-of-about-four load (index_2 entry 4).
NOMINAL_ENTRY = (0, 3)
FIT_TEMPERATURE_RANGE = (-40.0, 125.0)  # Celsius: the thesis range and our device sweeps


class OutOfRangeError(ValueError):
    """A corner outside the fitted supply or temperature range, asked for without --extrapolate."""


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
    entries: dict[str, list[list[EntryFit]]]  # kind -> [index_1][index_2]

    def table(self, kind: str, condition: Condition, tau: float, thresholds: dict[str, ThresholdFit]) -> np.ndarray:
        vt = thresholds[PULLING_DEVICE[kind]]
        return np.array(
            [
                [entry.value(condition.vdd, condition.temperature, tau, slew, vt) for entry in row]
                for slew, row in zip(self.input_transitions, self.entries[kind])
            ]
        )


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
    vdd_range: tuple[float, float]
    temperature_range: tuple[float, float] = FIT_TEMPERATURE_RANGE
    cells: dict[str, CellModel] = field(default_factory=dict)

    def check_range(self, condition: Condition, extrapolate: bool) -> bool:
        """True when the corner is an extrapolation; refuses it unless allowed."""
        outside = not (
            self.vdd_range[0] <= condition.vdd <= self.vdd_range[1]
            and self.temperature_range[0] <= condition.temperature <= self.temperature_range[1]
        )
        if outside and not extrapolate:
            raise OutOfRangeError(
                f"{condition.vdd} V, {condition.temperature} C is outside the fit "
                f"({self.vdd_range[0]}..{self.vdd_range[1]} V, {self.temperature_range[0]}..{self.temperature_range[1]} C); "
                "pass --extrapolate to write it marked as extrapolation"
            )
        return outside

    def save(self, path: Path) -> None:
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text(json.dumps(asdict(self), indent=1))

    @staticmethod
    def load(path: Path) -> LibraryModel:
        raw = json.loads(path.read_text())
        cond = lambda d: Condition(**d)  # noqa: E731
        cells = {}
        for name, cell in raw["cells"].items():
            arcs = tuple(
                ArcModel(
                    **{k: v for k, v in arc.items() if k not in ("g_rise", "g_fall", "entries", "input_transitions", "loads")},
                    input_transitions=tuple(arc["input_transitions"]),
                    loads=tuple(arc["loads"]),
                    g_rise=GFit(**{**arc["g_rise"], "a": tuple(arc["g_rise"]["a"])}),
                    g_fall=GFit(**{**arc["g_fall"], "a": tuple(arc["g_fall"]["a"])}),
                    entries={
                        kind: [[EntryFit(tuple(e["a"]), tuple(e["beta"])) for e in row] for row in rows]
                        for kind, rows in arc["entries"].items()
                    },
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
            vdd_range=tuple(raw["vdd_range"]),
            temperature_range=tuple(raw["temperature_range"]),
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


def fit_arc(spec: ArcSpec, rows: list[ArcMeasurement], tau: float, thresholds: dict[str, ThresholdFit]) -> ArcModel:
    vdd = np.array([m.condition.vdd for m in rows])
    temperature = np.array([m.condition.temperature for m in rows])
    entries = {}
    for kind in TABLE_KINDS:
        vt = thresholds[PULLING_DEVICE[kind]]
        stack = np.array([m.tables[kind] for m in rows])
        entries[kind] = [
            [fit_entry(vdd, temperature, stack[:, i, j], tau, slew, vt) for j in range(stack.shape[2])]
            for i, slew in enumerate(spec.input_transitions)
        ]
    g = {kind: np.array([m.tables[kind][NOMINAL_ENTRY] for m in rows]) / tau for kind in ("cell_rise", "cell_fall")}
    return ArcModel(
        spec.label, spec.cell, spec.related_pin, spec.output_pin, spec.timing_sense,
        spec.input_transitions, spec.loads,
        fit_g(vdd, temperature, g["cell_rise"], thresholds["pfet"]),
        fit_g(vdd, temperature, g["cell_fall"], thresholds["nfet"]),
        entries,
    )
