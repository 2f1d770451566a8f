"""Writers: SI values in, Liberty/Verilog/SDF units out (converted here and nowhere else).

Every value a writer takes from the model passes the guards below first: a model evaluated where it
should not be (or a damaged model.json) gives nan, negative transitions or capacitances, and a file
carrying them reads clean in some tools and times nonsense in all of them.
"""
from __future__ import annotations

import math
from dataclasses import dataclass

import numpy as np

from hilo_corner.fit.tables import resample
from hilo_corner.model import ArcModel, LibraryModel
from hilo_corner.sample import Condition

TRANSITION_KINDS = ("rise_transition", "fall_transition")
EXTRAPOLATION_NOTE = "EXTRAPOLATION: this corner lies outside the fitted range"
# The kit cells' supply pins, in the order the Liberty's voltage_map lists them: True at the supply, False at 0 V.
SUPPLY_PINS = (("VPWR", True), ("VPB", True), ("VGND", False), ("VNB", False))


class UnwritableValueError(ValueError):
    """A value about to be written that no timer can use; the message names the cell, pin and table."""


@dataclass(frozen=True)
class WrittenTable:
    """A table as a corner's files carry it: index_1 seconds, index_2 farads, values seconds."""
    index_1: tuple[float, ...]
    index_2: tuple[float, ...]
    values: np.ndarray


def _refuse_unwritable(values: np.ndarray, kind: str, where: str) -> None:
    bad = np.argwhere(~np.isfinite(values))
    if bad.size:
        raise UnwritableValueError(f"{where}: non-finite value {values[tuple(bad[0])]} at entry {tuple(int(i) for i in bad[0])}")
    if kind in TRANSITION_KINDS:
        bad = np.argwhere(values <= 0)
        if bad.size:
            raise UnwritableValueError(f"{where}: non-positive transition {values[tuple(bad[0])]:.4g} s at entry {tuple(int(i) for i in bad[0])}")


def _where(cell: str, arc: ArcModel, kind: str, corner: Condition) -> str:
    return f"{cell} pin {arc.output_pin} (related pin {arc.related_pin}) {kind} at {corner.name}"


def checked_training_table(model: LibraryModel, cell: str, arc: ArcModel, kind: str, corner: Condition) -> WrittenTable:
    """The arc's `kind` table at the corner on its training grid, checked before anything is read from it
    (a spline through a nan would fail without naming the cell, pin and table)."""
    index_1, index_2, values = model.training_table(arc, kind, corner)
    _refuse_unwritable(values, kind, _where(cell, arc, kind, corner))
    return WrittenTable(index_1, index_2, values)


def checked_table(model: LibraryModel, cell: str, arc: ArcModel, kind: str, corner: Condition) -> WrittenTable:
    """The arc's `kind` table at the corner on the corner's own index grids (grids.py); refuses nan/inf
    anywhere, and a transition that is not positive.

    Delays may be negative: a slow input switches the gate mid-ramp, before its own 50 % point.
    """
    training = checked_training_table(model, cell, arc, kind, corner)
    index_1, index_2 = model.written_indices(arc, corner)
    values = resample(training.values, training.index_1, training.index_2, index_1, index_2)
    _refuse_unwritable(values, kind, _where(cell, arc, kind, corner))
    return WrittenTable(index_1, index_2, values)


def checked_capacitance(model: LibraryModel, cell: str, pin: str, corner: Condition) -> tuple[float, float]:
    """The pin's (rise, fall) capacitance in farads at the corner; each must be finite and positive."""
    values = model.capacitance(cell, pin, corner)
    for edge, value in zip(("rise_capacitance", "fall_capacitance"), values):
        if not math.isfinite(value) or value <= 0:
            raise UnwritableValueError(f"{cell} pin {pin} {edge} at {corner.name}: {value!r} F is not a positive finite capacitance")
    return values
