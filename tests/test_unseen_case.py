"""Issue 54's case (shared/cases/c-unseen-points): entries written at (V, T) points inside the fitted range that an
independent batch-ngspice run put past their allowance. Each CI-sample entry is written again at its point (the
sample's left-out rows cut, as every corner is written) and either stands left out by name (a cut of the sample
covers its row, naming a row of GAPS.md) or is run by the verification bench at the stimulus the file states and
holds its allowance max(5 %, 2 ps). The bench's run is held to the case's own reference within the same allowance, so
the two references agree before either judges the written value. The default-sample entries are of config/spine.toml's
build and run with `make test` there."""
from __future__ import annotations

import itertools
import os
from pathlib import Path

import pytest

from gaps import gap, gap_rows
from shared_cases import shared_case
from under_test import SAMPLE_PATH

from hilo_corner.charter import entry_passes
from hilo_corner.files import write_atomic
from hilo_corner.kit import find_kit, read_liberty_header
from hilo_corner.sample import DEFAULT_SAMPLE, Condition
from hilo_corner.verify.written import read_written
from hilo_corner.writers.liberty import render_liberty

SECTIONS = {(DEFAULT_SAMPLE.parent / "ci.toml").resolve(): "ci_sample", DEFAULT_SAMPLE.resolve(): "default_sample"}


def case_entries() -> dict[tuple[float, float, str], list[dict]]:
    """The case's entries for the sample under test, by (V, T, cell)."""
    entries = shared_case("c-unseen-points")[SECTIONS[SAMPLE_PATH.resolve()]]
    key = lambda e: (e["vdd"], e["temperature"], e["cell"])  # noqa: E731
    return {k: list(group) for k, group in itertools.groupby(sorted(entries, key=key), key=key)}


ENTRIES = case_entries()
# the default sample's boxes do not cover the case's misses yet (GAPS.md G64); the CI sample's do
MARKS = [gap("G64")] if SAMPLE_PATH.resolve() == DEFAULT_SAMPLE.resolve() else []


@pytest.mark.parametrize("point", [
    pytest.param(p, marks=MARKS, id=f"{p[2].split('__')[-1]}_{p[0]}V_{p[1]:g}C") for p in sorted(ENTRIES)
])
def test_each_case_entry_holds_or_stands_left_out_by_name(build, point, tmp_path):
    vdd, temperature, cell = point
    corner, sample = Condition(vdd, temperature), build.sample
    header = read_liberty_header(find_kit(sample.kit).liberty(library=sample.library), ())
    path = write_atomic(tmp_path / f"{corner.name}.lib", render_liberty(build.model, header, sample.library, [cell], corner, False, sample.left_out))
    kept, left_out = [], []
    for entry in ENTRIES[point]:
        cut = next((c for c in sample.left_out if c.covers(cell, entry["related_pin"], corner) and entry["i"] >= c.from_index_1), None)
        (left_out if cut else kept).append((entry, cut))
    # a left-out row is not in the file as written
    tables = read_written(path).arcs
    assert all(entry["i"] >= len(tables[cell, entry["related_pin"]].tables[entry["kind"]].values) for entry, _ in left_out)
    # the kept entries are benched on the cell written whole (a cut only shortens a group: the kept rows are the same
    # values), where every group has every row the bench is asked for
    path = write_atomic(tmp_path / f"{corner.name}_whole.lib", render_liberty(build.model, header, sample.library, [cell], corner, False))
    written = read_written(path)
    for entry, _ in kept:
        assert tables[cell, entry["related_pin"]].tables[entry["kind"]].values[entry["i"]][entry["j"]] == written.arcs[cell, entry["related_pin"]].tables[entry["kind"]].values[entry["i"]][entry["j"]]
    assert all(cut.gap in gap_rows() for _, cut in left_out), [cut.gap for _, cut in left_out]
    if not kept:
        return
    bench = build.bench(path, len(os.sched_getaffinity(0)), sorted({(e["i"], e["j"]) for e, _ in kept}))
    failing = []
    for entry, _ in kept:
        table = written.arcs[cell, entry["related_pin"]].tables[entry["kind"]]
        i, j = entry["i"], entry["j"]
        # the file states the case's stimulus at that position
        assert table.index_1[i] == pytest.approx(entry["input_transition"], rel=1e-5, abs=0), (entry["kind"], i)
        assert table.index_2[j] == pytest.approx(entry["load"], rel=1e-5, abs=0), (entry["kind"], j)
        measured = float(bench.tables[cell, entry["related_pin"]][entry["kind"]][i, j])
        assert entry_passes(measured, entry["reference"]), ("bench against the case's reference", entry["kind"], (i, j), measured, entry["reference"])
        if not entry_passes(float(table.values[i][j]), measured):
            failing.append((entry["related_pin"], entry["kind"], (i, j), float(table.values[i][j]), measured))
    assert failing == []
