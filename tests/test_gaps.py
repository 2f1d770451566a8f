"""GAPS.md is the one list of what is not met. Each row is a figure tied to a strict-xfail test that the CI sample
collects (or the row names the sample it needs), a mission cell or item that is not built (tests/test_mission.py holds
those to the build), or a test the checks' rules ask for that is not written yet (`test lacking`, naming the function
it would try), or CI's own wall time, which .ci/run judges after the tests (tests/ci_time.py). No test cites a missing
row, and a gap-tied test fails on anything but its figure's own miss."""
from __future__ import annotations

import importlib
import json
import os
import re
import subprocess
import sys
import tomllib
from pathlib import Path

import ci_time
import pytest

from fault_patches import FAULTS
from gaps import GAPS, gap, gap_rows

TESTS = Path(__file__).resolve().parent
ROOT = TESTS.parent
SAMPLES = sorted((ROOT / "config").glob("*.toml"))
MISSION_ROW = re.compile(r"mission (cell|item)")
LACKING_ROW = re.compile(r"test lacking: `(hilo_corner\.[\w.]+)`")
NAMED_SAMPLE = re.compile(r"\(its test runs with (config/[\w-]+\.toml)\)")


def ci_sample() -> str:
    """The sample .ci/run tests with."""
    found = re.findall(r"SAMPLE=(\S+)", (ROOT / ".ci" / "run").read_text())
    if len(found) != 1:
        raise ValueError(f"{ROOT / '.ci' / 'run'}: expected one SAMPLE=, found {found}")
    return found[0]


def tying_files() -> list[str]:
    """The test files that can tie a test to a row: those importing gap."""
    tie = re.compile(r"^from gaps import .*\bgap\b", re.MULTILINE)
    return [str(f.relative_to(ROOT)) for f in sorted(TESTS.glob("test_*.py")) if tie.search(f.read_text())]


def collected_rows(sample: str, out: Path) -> dict[str, list[str]]:
    """Row -> the tests tied to it that pytest collects with HILO_SAMPLE=sample (collection only, nothing runs);
    `out` is the plug-in's file."""
    env = {**os.environ, "HILO_SAMPLE": sample, "GAP_ROWS_OUT": str(out), "PYTHONPATH": str(TESTS)}
    done = subprocess.run([sys.executable, "-m", "pytest", "--collect-only", "-q", "-p", "gap_collect", *tying_files()],
                          cwd=ROOT, env=env, capture_output=True, text=True)
    if done.returncode != 0:
        raise RuntimeError(f"collecting the tests with {sample} failed:\n{done.stdout[-3000:]}{done.stderr[-3000:]}")
    rows: dict[str, list[str]] = {}
    for line in out.read_text().splitlines():
        tied = json.loads(line)
        rows.setdefault(tied["row"], []).append(tied["test"])
    return rows


# CI's own wall time is judged by .ci/run after the tests, not by a pytest test (tests/ci_time.py names its rows).
CI_TIME_ROWS = {row for _, row in ci_time.FIGURES.values()}


def row_kinds(rows: dict[str, str]) -> tuple[set[str], set[str], set[str]]:
    """(mission rows, test-lacking rows, figure rows tied to a pytest test)."""
    mission = {row for row, text in rows.items() if MISSION_ROW.search(text)}
    lacking = {row for row, text in rows.items() if LACKING_ROW.search(text)}
    return mission, lacking, set(rows) - mission - lacking - CI_TIME_ROWS


def untied_figure_rows(rows: dict[str, str], collect) -> list[str]:
    """The figure rows whose test the CI sample does not collect and that name no sample collecting it; `collect`
    maps a sample path to its collected rows."""
    _, _, figures = row_kinds(rows)
    on_ci = collect(ci_sample())
    untied = []
    for row in sorted(figures - set(on_ci)):
        named = NAMED_SAMPLE.search(rows[row])
        if not named or row not in collect(named.group(1)):
            untied.append(row)
    return untied


@pytest.fixture(scope="module")
def collect(tmp_path_factory):
    cache: dict[str, dict[str, list[str]]] = {}
    folder = tmp_path_factory.mktemp("gap-rows")

    def rows(sample: str) -> dict[str, list[str]]:
        if sample not in cache:
            cache[sample] = collected_rows(sample, folder / f"{Path(sample).stem}.jsonl")
        return cache[sample]
    return rows


def test_every_figure_row_has_a_strict_xfail_test_the_ci_sample_collects(collect):
    """Collected with the sample CI uses; a row whose test needs another sample says so, and that sample collects it."""
    assert untied_figure_rows(gap_rows(), collect) == []


def test_a_row_whose_test_the_ci_sample_does_not_collect_fails_unless_it_names_its_sample():
    planted = {
        "G1": " a figure | bound | measured | tests/test_x.py |",
        "G2": " a figure (its test runs with config/spine.toml) | bound | measured | tests/test_x.py |",
        "G3": " a figure (its test runs with config/spine.toml) | bound | measured | tests/test_x.py |",
        "G4": " mission item `htree` | not built |",
        "G5": " test lacking: `hilo_corner.model.LibraryModel.delay` (issue 43) | b | m | w |",
    }
    collected = {ci_sample(): {"G1": ["t"]}, "config/spine.toml": {"G2": ["t"]}}
    assert untied_figure_rows(planted, collected.__getitem__) == ["G3"]
    assert untied_figure_rows({**planted, "G1": " a figure | b | m | w |"}, {**collected, ci_sample(): {}}.__getitem__) == ["G1", "G3"]


def test_no_row_is_both_a_figure_and_a_mission_item_and_every_tie_names_a_row(collect):
    rows = gap_rows()
    mission, lacking, _ = row_kinds(rows)
    tied = {row for sample in SAMPLES for row in collect(str(sample.relative_to(ROOT)))}
    assert not tied & (mission | lacking), sorted(tied & (mission | lacking))
    assert tied <= set(rows), sorted(tied - set(rows))


def resolve(name: str):
    """The object a dotted name (module path, then attributes) names; AttributeError or ModuleNotFoundError if none."""
    parts = name.split(".")
    for split in range(len(parts) - 1, 0, -1):
        try:
            target = importlib.import_module(".".join(parts[:split]))
        except ModuleNotFoundError:
            continue
        for attribute in parts[split:]:
            target = getattr(target, attribute)
        return target
    raise ModuleNotFoundError(name)


def test_every_test_lacking_row_names_a_function_that_exists():
    """A row of a test not yet written names what the test would try; renamed or gone, the row must be rewritten."""
    names = [name for text in gap_rows().values() for name in LACKING_ROW.findall(text)]
    assert all(callable(resolve(name)) or isinstance(resolve(name), property) for name in names)
    with pytest.raises(AttributeError):
        resolve("hilo_corner.model.LibraryModel.no_such_method")


def test_a_test_cannot_cite_a_row_that_is_not_there():
    with pytest.raises(KeyError, match="G999"):
        gap("G999")


def left_out_rows() -> set[str]:
    return {cut["gap"] for path in SAMPLES for cut in tomllib.loads(path.read_text()).get("left_out", [])}


def test_every_cut_names_a_row_of_gaps():
    assert left_out_rows() and left_out_rows() <= set(gap_rows())


# A gap-tied test planted in each way it can fail to run: only the figure's own miss (an AssertionError) may count as
# the listed miss; a met figure fails the strict xfail; everything else fails as itself.
PLANTED = '''
from pathlib import Path

from fault_patches import patched_copy
from gaps import gap, require
from test_runs import ratio

ROWS = Path(r"{gaps}")


@gap("G1", ROWS)
def test_the_figure_missed():
    assert 2.0 <= 1.0


@gap("G1", ROWS)
def test_the_figure_met():
    assert 0.5 <= 1.0


@gap("G1", ROWS)
def test_a_crash():
    raise ZeroDivisionError("a crash in the check")


@gap("G1", ROWS)
def test_a_patch_that_does_not_apply(tmp_path):
    patched_copy(Path(r"{garbled}"), tmp_path)


@gap("G1", ROWS)
def test_a_missing_input_file():
    Path(r"{missing}").read_text()


@gap("G1", ROWS)
def test_a_report_without_its_section():
    ratio("no benchmark here", "sample")


@gap("G1", ROWS)
def test_an_unmet_precondition():
    require(False, "nothing was benched")
'''


def test_a_gap_tied_test_fails_on_anything_but_its_figures_miss(pytester, tmp_path):
    rows = tmp_path / "GAPS.md"
    rows.write_text("| id | figure | bound | measured | where |\n|---|---|---|---|---|\n| G1 | a figure | b | m | w |\n")
    garbled = tmp_path / "garbled.patch"
    garbled.write_text((FAULTS / "vt-slope-sign-flipped.patch").read_text().replace("np.polyfit", "np.lstsq"))
    pytester.makepyfile(test_planted=PLANTED.format(gaps=rows, garbled=garbled, missing=tmp_path / "missing.md"))
    result = pytester.inline_run("-p", "no:cacheprovider")
    passed, skipped, failed = result.listoutcomes()
    assert [r.nodeid.split("::")[-1] for r in skipped] == ["test_the_figure_missed"]
    assert not passed
    assert sorted(r.nodeid.split("::")[-1] for r in failed) == sorted([
        "test_the_figure_met", "test_a_crash", "test_a_patch_that_does_not_apply", "test_a_missing_input_file",
        "test_a_report_without_its_section", "test_an_unmet_precondition",
    ])
