"""The committed Liberty samples are what the tool writes today, value for value."""
from pathlib import Path

import numpy as np
import pytest

from hilo_corner.verify.written import as_array, read_written

SAMPLES = Path(__file__).resolve().parent.parent / "samples"
# Between machines ngspice may differ in the last digits; anything larger means a stale sample.
RELATIVE = 0.002
ABSOLUTE = 0.05e-12  # seconds


def sample_files() -> list[Path]:
    return sorted(SAMPLES.glob("*.lib"))


def test_two_samples_are_committed():
    assert [p.name.split("__", 1)[0] for p in sample_files()] == ["tt_025C_1v80", "tt_055C_1v60"]


@pytest.mark.parametrize("sample_file", sample_files(), ids=lambda p: p.stem)
def test_sample_matches_the_build(build, sample_file):
    corner, cell = sample_file.stem.split("__", 1)
    committed = read_written(sample_file)
    fresh = read_written(build.paths.root / "lib" / corner / f"{cell}.lib")
    assert committed.capacitance.keys() == fresh.capacitance.keys() and committed.arcs.keys() == fresh.arcs.keys()
    for key, caps in committed.capacitance.items():
        assert np.allclose(caps, fresh.capacitance[key], rtol=RELATIVE, atol=0), key
    for key, arc in committed.arcs.items():
        for kind, table in arc.tables.items():
            ours = as_array(table)
            assert ours.shape == (7, 7)
            assert np.allclose(ours, as_array(fresh.arcs[key].tables[kind]), rtol=RELATIVE, atol=ABSOLUTE), (key, kind)
