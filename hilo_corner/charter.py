"""The charter's figures and the gates every check decides pass or fail with.

tests/cases/spec.toml states the same figures in words; tests/test_spec.py keeps the two equal. Each gate
has a score (error over its allowance) that reports print, and passes while the score is at most 1,
so a printed score and a verdict can never disagree. Scores take numpy arrays as well as floats.
"""
from __future__ import annotations

import numpy as np
from numpy.typing import ArrayLike

# Unseen points: every table entry within max(5 % of the direct ngspice value, 2 ps).
ENTRY_RELATIVE = 0.05
ENTRY_ABSOLUTE = 2e-12  # seconds
CAPACITANCE_RELATIVE = 0.05  # input pin capacitance at unseen points
PATH_RELATIVE = 0.10  # whole path, OpenSTA with our Liberty against ngspice
# Median relative error against the shipped tables at their corner: kit netlists, extracted layout.
SHIPPED_MEDIAN_PLAIN = 0.25
SHIPPED_MEDIAN_EXTRACTED = 0.10
TEMPERATURE_RANGE = (-40.0, 125.0)  # Celsius, inclusive: the thesis range and our device sweeps
# The model's own delay D (the region forms alone) per arc edge and region: |D / reference - 1| at most this on
# average and at worst, on the training nodes and against direct runs at the model-check points.
MODEL_MEAN = 0.10
MODEL_WORST = 0.25
# How far past the fitted grid --extrapolate may write a corner: each side's margin is the widest of these rungs at
# which every entry holds its allowance at the side's far points (verify/margins.py), else 0.
EXTRAPOLATION_VDD_RUNGS = (0.0125, 0.025, 0.05)  # volts
EXTRAPOLATION_TEMPERATURE_RUNGS = (6.25, 12.5)  # Celsius
# The whole-path run's output must end each half within this fraction of the supply of a rail, else it is an error.
PATH_SETTLED_FRACTION = 0.05
# Functions checked by DC vectors: an output within this fraction of the supply of a rail is a logic level (0 or 1),
# one further from both rails is none.
LOGIC_LEVEL_FRACTION = 0.1
# max_capacitance checked by value: at this fraction of it every output transition stays under max_transition.
MAX_CAPACITANCE_BELOW = 0.9
# Temperature inversion: confirming runs lie at most this far either side of a crossing (volts), one sweep step.
INVERSION_STEP = 0.025
# SDF against OpenSTA's own lookup of the same Liberty: within max(relative * |OpenSTA|, absolute).
SDF_RELATIVE = 0.02
SDF_ABSOLUTE = 2e-12  # seconds
# The verification bench and the characterisation's deck on one circuit: score below this (of an entry's allowance).
TWO_DECKS_SCORE = 0.25
# Arc runs, a deck per cell against one shared deck (benchmarks/deck_layout.py): CPU per entry at most this fraction
# of one deck's, and every entry within this fraction of its allowance of runs at a ten-times-finer step.
ARC_CPU_OF_ONE_DECK = 0.5
FINE_STEP_MOVE = 0.1


def _passes(score: ArrayLike) -> np.bool_ | np.ndarray:
    return np.asarray(score) <= 1.0


def entry_allowance(reference: ArrayLike) -> np.ndarray | np.floating:
    """The error an entry may have; the table fits weight by it too, so they aim at the check's yardstick."""
    return np.maximum(ENTRY_RELATIVE * np.abs(reference), ENTRY_ABSOLUTE)


def entry_score(written: ArrayLike, reference: ArrayLike) -> np.ndarray | np.floating:
    return np.abs(np.subtract(written, reference)) / entry_allowance(reference)


def entry_passes(written: ArrayLike, reference: ArrayLike) -> np.bool_ | np.ndarray:
    return _passes(entry_score(written, reference))


def capacitance_score(written: ArrayLike, reference: ArrayLike) -> np.ndarray | np.floating:
    return np.abs(np.divide(written, reference) - 1) / CAPACITANCE_RELATIVE


def capacitance_passes(written: ArrayLike, reference: ArrayLike) -> np.bool_ | np.ndarray:
    return _passes(capacitance_score(written, reference))


def path_score(timed: ArrayLike, simulated: ArrayLike) -> np.ndarray | np.floating:
    """STA's path delay against the transistor-level one."""
    return np.abs(np.divide(timed, simulated) - 1) / PATH_RELATIVE


def path_passes(timed: ArrayLike, simulated: ArrayLike) -> np.bool_ | np.ndarray:
    return _passes(path_score(timed, simulated))


def shipped_median_bound(extracted: bool) -> float:
    return SHIPPED_MEDIAN_EXTRACTED if extracted else SHIPPED_MEDIAN_PLAIN


def shipped_median_passes(median: float, extracted: bool) -> bool:
    return median <= shipped_median_bound(extracted)


def temperature_in_range(temperature: float) -> bool:
    """Inside the charter's range; a corner outside it is written only marked as extrapolation."""
    return TEMPERATURE_RANGE[0] <= temperature <= TEMPERATURE_RANGE[1]
