"""Entry-by-entry comparison of written tables with the verification bench's runs and with the shipped library."""
from __future__ import annotations

from dataclasses import dataclass

import numpy as np

from hilo_corner.charter import capacitance_passes, capacitance_score, entry_passes, entry_score
from hilo_corner.kit import ShippedCell
from hilo_corner.measure.arcs import TABLE_KINDS, ArcMeasurement
from hilo_corner.model import LibraryModel
from hilo_corner.verify.bench import BenchResult
from hilo_corner.verify.written import WrittenLibrary, as_array


@dataclass(frozen=True)
class EntryError:
    cell: str
    related_pin: str
    kind: str
    index: tuple[int, int]
    written: float  # seconds
    reference: float  # seconds

    @property
    def absolute(self) -> float:
        return abs(self.written - self.reference)

    @property
    def relative(self) -> float:
        return self.absolute / abs(self.reference)

    @property
    def bound_ratio(self) -> float:
        """Error over its allowance; above 1 fails."""
        return float(entry_score(self.written, self.reference))

    @property
    def passes(self) -> bool:
        return bool(entry_passes(self.written, self.reference))


@dataclass(frozen=True)
class CapacitanceError:
    cell: str
    pin: str
    edge: str
    written: float  # farads
    reference: float

    @property
    def relative(self) -> float:
        return abs(self.written / self.reference - 1)

    @property
    def bound_ratio(self) -> float:
        """Error over its allowance; above 1 fails."""
        return float(capacitance_score(self.written, self.reference))

    @property
    def passes(self) -> bool:
        return bool(capacitance_passes(self.written, self.reference))


def arc_labels(model: LibraryModel) -> dict[tuple[str, str], str]:
    return {(arc.cell, arc.related_pin): arc.label for cell in model.cells.values() for arc in cell.arcs}


def entry_errors(written: WrittenLibrary, measured: BenchResult) -> list[EntryError]:
    """Every entry the bench ran (it leaves the others NaN), written against measured."""
    errors = []
    for key, arc in sorted(written.arcs.items()):
        for kind in TABLE_KINDS:
            ours, theirs = as_array(arc.tables[kind]), measured.tables[key][kind]
            errors.extend(
                EntryError(key[0], key[1], kind, (int(i), int(j)), float(ours[i, j]), float(theirs[i, j]))
                for i, j in zip(*np.nonzero(np.isfinite(theirs)))
            )
    return errors


def capacitance_errors(written: WrittenLibrary, measured: BenchResult) -> list[CapacitanceError]:
    errors = []
    for (cell, pin), (rise, fall) in sorted(written.capacitance.items()):
        measured_rise, measured_fall = measured.capacitance[(cell, pin)]
        errors.append(CapacitanceError(cell, pin, "rise", rise, measured_rise))
        errors.append(CapacitanceError(cell, pin, "fall", fall, measured_fall))
    return errors


def measured_at(model: LibraryModel, measurements: list[ArcMeasurement], condition, suffix: str = "") -> dict[tuple[str, str], ArcMeasurement]:
    """Direct runs at one condition keyed by (cell, related pin); suffix picks e.g. the extracted netlist."""
    by_label = {m.label: m for m in measurements if m.condition == condition}
    return {
        key: by_label[label.replace(f"_{key[1].lower()}", f"{suffix}_{key[1].lower()}")]
        for key, label in arc_labels(model).items()
        if label.replace(f"_{key[1].lower()}", f"{suffix}_{key[1].lower()}") in by_label
    }


def shipped_errors(tables: dict[tuple[str, str], dict[str, np.ndarray]], shipped: dict[str, ShippedCell]) -> list[EntryError]:
    """Our tables (SI) against the shipped ones on the same grid; a row ours stops short of (a sample's left-out
    box) is neither claimed nor compared."""
    errors = []
    for (cell, related), kinds in sorted(tables.items()):
        reference = shipped[cell].arc(related).tables
        for kind in TABLE_KINDS:
            theirs = reference[kind].array()
            errors.extend(
                EntryError(cell, related, kind, (i, j), float(kinds[kind][i, j]), float(theirs[i, j]))
                for i in range(min(theirs.shape[0], kinds[kind].shape[0]))
                for j in range(theirs.shape[1])
            )
    return errors


def histogram(relative_errors: list[float], edges=(0, 0.05, 0.1, 0.15, 0.2, 0.25, 0.5, 1.0, np.inf)) -> list[tuple[str, int]]:
    counts, _ = np.histogram(relative_errors, bins=np.array(edges))
    labels = [f"{lo:.0%}-{hi:.0%}" if np.isfinite(hi) else f">{lo:.0%}" for lo, hi in zip(edges[:-1], edges[1:])]
    return list(zip(labels, counts.tolist()))
