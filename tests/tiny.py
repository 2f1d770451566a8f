"""The tiny sample (tests/cases/tiny.toml) characterised once per test process, for tests that need a model.

Its build folder lies under HILO_BUILD (tiny/), so later runs find every deck in its cache; tests copy it
before they change anything in it.
"""
from __future__ import annotations

import json
import os
import subprocess
import sys
from functools import cache
from pathlib import Path

from hilo_corner.grids import read_shipped_corners, trained_supplies, training_slews
from hilo_corner.kit import find_kit, read_liberty_header
from hilo_corner.sample import Sample, load_sample

ROOT = Path(__file__).resolve().parent.parent
TINY = ROOT / "tests" / "cases" / "tiny.toml"
TINY_BUILD = Path(os.environ.get("HILO_BUILD", "build")).resolve() / "tiny"


def tiny_sample() -> Sample:
    return load_sample(TINY)


def function_vectors(sample: Sample) -> int:
    """The DC runs of the functions' check before any arc: every input vector of every cell."""
    kit = find_kit(sample.kit)
    header = read_liberty_header(kit.liberty(library=sample.library), sample.cells)
    return sum(2 ** len(header.cells[cell].input_capacitance) for cell in sample.cells)


def tiny_first_pass(sample: Sample) -> int:
    """A characterise's first pass: a threshold and an on-current sweep per device temperature, the functions' DC
    vectors, and a run of both edges at the lightest and at the heaviest training load of each input transition at
    each (V, T) point (the loads between are predicted from them: measure/arcs.py anchor_entries)."""
    device_sweeps = 2 * len(sample.device_temperatures)  # each sweep's deck holds every device
    shipped = read_shipped_corners(find_kit(sample.kit), sample.library, sample.cells)
    spans = trained_supplies(shipped, training_slews(shipped), sample.training_vdd)
    arcs = sum(first <= c.vdd <= last for c in sample.all_conditions for first, last in spans) * 2
    return device_sweeps + function_vectors(sample) + arcs


@cache
def tiny_runs() -> int:
    """Every simulation of a characterise of tiny: its first pass, again each run whose window proved short, and
    each edge run alone (measure/arcs.py; which ones is fixed by the decks, so every characterise of tiny runs as
    many)."""
    counts = json.loads((tiny_build() / "simulations.json").read_text())
    assert counts["simulated"] + counts["cached"] > tiny_first_pass(tiny_sample())  # then lone edges
    return counts["simulated"] + counts["cached"]


def cli(*args: str) -> list[str]:
    return [sys.executable, "-B", "-m", "hilo_corner.cli", *args]


def characterise_tiny(build: Path, jobs: int = 2) -> list[str]:
    return cli("--build", str(build), "--sample", str(TINY), "characterise", "--jobs", str(jobs))


@cache
def tiny_build() -> Path:
    """The shared tiny build folder, characterised (from its cache after the first time)."""
    done = subprocess.run(characterise_tiny(TINY_BUILD), cwd=ROOT, capture_output=True, text=True)
    if done.returncode != 0:
        raise RuntimeError(f"characterise of {TINY} into {TINY_BUILD} failed:\n{done.stderr}")
    return TINY_BUILD
