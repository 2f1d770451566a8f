"""The committed Liberty samples (written by `make samples` from the default sample's build) hold against
direct ngspice runs of the independent bench, so a stale or damaged sample is caught whatever sample CI built."""
import os
from pathlib import Path

import pytest
from liberty_faults import FAULT_ENTRIES

from hilo_corner.verify.compare import capacitance_errors, entry_errors
from hilo_corner.verify.written import read_written

SAMPLES = Path(__file__).resolve().parent.parent / "samples"


def sample_files() -> list[Path]:
    return sorted(SAMPLES.glob("*.lib"))


def test_two_samples_are_committed():
    assert [p.name.split("__", 1)[0] for p in sample_files()] == ["tt_025C_1v80", "tt_n30C_0v43"]


@pytest.mark.parametrize("sample_file", sample_files(), ids=lambda p: p.stem)
def test_sample_holds_against_the_bench(build, sample_file):
    written = read_written(sample_file)
    measured = build.bench(sample_file, len(os.sched_getaffinity(0)), FAULT_ENTRIES)
    errors = entry_errors(written, measured)
    assert len(errors) == len(written.arcs) * 4 * len(FAULT_ENTRIES)
    assert [e for e in errors if not e.passes] == []
    capacitance = capacitance_errors(written, measured)
    assert sorted(written.capacitance) == sorted(written.arcs)  # every cell here: each input pin is an arc's
    assert len(capacitance) == 2 * len(written.capacitance)
    assert all(e.passes for e in capacitance)
