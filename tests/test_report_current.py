"""The committed report is of the sample it names, as that sample stands: reports/regions.md names its sample by path,
fingerprint (a digest of every value the sample holds) and cells, and a report made from another sample, or from this
one before it changed, fails here until `make report` writes it again. The issue's case (shared/cases/c-report-current)
holds the figures it found stale, with today's values; its test reads the committed files only."""
from __future__ import annotations

import re
from pathlib import Path

import pytest
from shared_cases import shared_case

from hilo_corner.sample import load_sample

ROOT = Path(__file__).resolve().parent.parent
REGIONS = ROOT / "reports" / "regions.md"
README = ROOT / "README.md"
DEFAULT = "config/spine.toml"  # the Makefile's SAMPLE, which `make report` reports on
SAMPLE_LINE = re.compile(r"^Sample: `([^`]+)` \(fingerprint ([0-9a-f]{16})\): cells ([^;]+);", re.MULTILINE)


def report_sample_problems(text: str, root: Path = ROOT) -> list[str]:
    """What tells the report apart from the sample it names: none when its cells and fingerprint are that sample's."""
    found = SAMPLE_LINE.findall(text)
    if len(found) != 1:
        return [f"expected one line naming the report's sample, found {len(found)}"]
    path, fingerprint, cells = found[0]
    sample = load_sample(root / path)
    problems = []
    if cells.split(", ") != list(sample.cells):
        problems.append(f"the report's cells {cells} are not {path}'s {', '.join(sample.cells)}")
    if fingerprint != sample.fingerprint:
        problems.append(f"the report's sample fingerprint {fingerprint} is not {path}'s {sample.fingerprint}")
    return problems


def test_the_committed_report_is_of_the_default_sample_as_it_stands():
    text = REGIONS.read_text()
    assert SAMPLE_LINE.search(text)[1] == DEFAULT
    assert report_sample_problems(text) == []


def planted_report(tmp_path: Path, sample_text: str, cells: str, fingerprint: str | None = None) -> str:
    (tmp_path / "config").mkdir(exist_ok=True)
    (tmp_path / "config" / "s.toml").write_text(sample_text)
    return f"# report\n\nSample: `config/s.toml` (fingerprint {fingerprint or load_sample(tmp_path / 'config' / 's.toml').fingerprint}): cells {cells}; more.\n"


def test_a_report_of_another_sample_is_told_apart(tmp_path):
    """Planted: the sample as the report names it passes; a cell more or fewer, another grid under the same cells
    (same fingerprint claimed as before the change), no line and two lines each fail."""
    sample_text = (ROOT / DEFAULT).read_text()
    cells = ", ".join(load_sample(ROOT / DEFAULT).cells)
    same = planted_report(tmp_path, sample_text, cells)
    assert report_sample_problems(same, tmp_path) == []
    assert report_sample_problems(planted_report(tmp_path, sample_text, cells + ", sky130_fd_sc_hd__o32ai_2"), tmp_path)
    fewer = cells.rsplit(", ", 1)[0]
    assert report_sample_problems(planted_report(tmp_path, sample_text, fewer), tmp_path)
    before = load_sample(ROOT / DEFAULT).fingerprint
    moved = sample_text.replace("training_vdd = [0.4,", "training_vdd = [0.41,", 1)
    assert moved != sample_text
    problems = report_sample_problems(planted_report(tmp_path, moved, cells, before), tmp_path)
    assert problems == [f"the report's sample fingerprint {before} is not config/s.toml's {load_sample(tmp_path / 'config' / 's.toml').fingerprint}"]
    assert report_sample_problems("# a report naming no sample\n", tmp_path) == ["expected one line naming the report's sample, found 0"]
    assert report_sample_problems(same + same, tmp_path) == ["expected one line naming the report's sample, found 2"]
    with pytest.raises(Exception, match="nothing.toml"):
        report_sample_problems(same.replace("config/s.toml", "config/nothing.toml"), tmp_path)


def test_the_report_current_case():
    """shared/cases/c-report-current: the report is of today's sample, states today's shipped median and file count,
    no committed file states a CI wall time for the run to stand on, and the README and the Verilog writer no longer
    state the stale figures the case lists."""
    case = shared_case("c-report-current")
    text = REGIONS.read_text()
    assert SAMPLE_LINE.search(text)[3].split(", ") == case["report_sample"]["sample_cells"] == list(load_sample(ROOT / DEFAULT).cells)
    median, entries = re.search(r"^\*\*written tt_025C_1v80 Liberty \(kit netlists\)\*\*: median ([0-9.]+)% over (\d+) entries", text, re.MULTILINE).groups()
    measured = case["shipped_median_tt_025C_1v80"]["measured"]
    assert int(entries) == measured["entries"] and float(median) / 100 == pytest.approx(measured["median"], abs=0.0005)
    files = re.search(r"OpenSTA read each of (\d+) written Liberty files", text)[1]
    assert int(files) == case["liberty_files_read"]["measured"]
    readme = README.read_text()
    assert not [v for v in case["step_rule"]["readme_says"].values() if f"{v}" in readme]
    assert "wall time on 2 cores" not in text and "ci_minutes" not in (ROOT / "tests" / "test_runs.py").read_text()
    docstring = (ROOT / "hilo_corner" / "writers" / "verilog.py").read_text().split('"""')[1]
    assert "0.12 ns" not in docstring and "9.5 fF" not in docstring and "9.1 fF" not in docstring


def test_a_key_added_later_changes_the_fingerprint_only_when_used(tmp_path):
    """A sample that does not use a key samples gained later (sample.ADDED_LATER) keeps its digest; one that uses it,
    a checked point between nodes or a left-out entry's measuring point, gets another."""
    sample_text = (ROOT / DEFAULT).read_text()
    path = tmp_path / "s.toml"
    path.write_text(sample_text)
    plain = load_sample(path).fingerprint
    assert plain == load_sample(ROOT / DEFAULT).fingerprint
    path.write_text(sample_text + "checked_between = [[0.52, 55.0]]\n")
    assert load_sample(path).fingerprint != plain
    measured = sample_text.replace('from_index_1 = 6, gap = "G2" }', 'from_index_1 = 6, gap = "G2", measured_at = [0.43, -30.0] }', 1)
    assert measured != sample_text
    path.write_text(measured)
    assert load_sample(path).fingerprint != plain
