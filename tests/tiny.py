"""The tiny sample (tests/cases/tiny.toml) characterised once per test process, for tests that need a model.

Its build folder lies under HILO_BUILD (tiny/), so later runs find every deck in its cache; tests copy it
before they change anything in it. Where the folder is not there yet, it is made by two characterise runs started
together (concurrent_characterise), whose outputs tests/test_robustness.py judges: a run from nothing is the one
that case needs, and the tiny build's own is one.
"""
from __future__ import annotations

import json
import os
import subprocess
import sys
from functools import cache
from pathlib import Path

from hilo_corner.files import exclusive
from hilo_corner.grids import read_shipped_corners, trained_supplies, training_slews
from hilo_corner.kit import find_kit, read_liberty_header
from hilo_corner.pipeline import BuildPaths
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


def until_waiting(run: subprocess.Popen) -> str:
    """What a run printed on stderr up to its line saying it waits for the build folder; an error if it ends first."""
    seen = []
    for line in run.stderr:
        seen.append(line)
        if "is in use by" in line:
            return "".join(seen)
    raise AssertionError(f"the run ended without waiting for the build folder:\n{''.join(seen)}")


def concurrent_characterise(build: Path) -> list[tuple[str, str]]:
    """Two characterise runs of tiny started together on `build`, while its lock is held here: both must wait for it,
    however fast either starts or the other runs (started bare, a fast first run could end before the second reached
    the lock). Released once both say they wait: one runs every point, the other waits again and finds them in the
    cache. Each run's (stdout, stderr); an error naming the build where either fails."""
    with exclusive(BuildPaths(build).lock, f"build folder {build}"):
        runs = [
            subprocess.Popen(characterise_tiny(build), cwd=ROOT, stdout=subprocess.PIPE, stderr=subprocess.PIPE, text=True)
            for _ in range(2)
        ]
        waited = [until_waiting(run) for run in runs]
    outputs = [(out, head + err) for (out, err), head in zip((run.communicate() for run in runs), waited)]
    if any(run.returncode != 0 for run in runs):
        raise RuntimeError(f"characterise of {TINY} into {build} failed:\n" + "\n".join(err for _, err in outputs))
    return outputs


@cache
def _characterised() -> tuple[Path, list[tuple[str, str]] | None]:
    """The shared build folder, and the outputs of the concurrent runs that made it if it was not there before."""
    if not TINY_BUILD.exists():
        return TINY_BUILD, concurrent_characterise(TINY_BUILD)
    done = subprocess.run(characterise_tiny(TINY_BUILD), cwd=ROOT, capture_output=True, text=True)
    if done.returncode != 0:
        raise RuntimeError(f"characterise of {TINY} into {TINY_BUILD} failed:\n{done.stderr}")
    return TINY_BUILD, None


def tiny_build() -> Path:
    """The shared tiny build folder, characterised (from its cache after the first time)."""
    return _characterised()[0]


def tiny_made_from_nothing() -> list[tuple[str, str]] | None:
    """The (stdout, stderr) of the two concurrent runs that made the tiny build in this test process from no folder
    at all; None where the folder was there already (its runs then came from its cache)."""
    return _characterised()[1]
