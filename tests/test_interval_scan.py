"""The CI sample's left-out boxes stand on the interval scan (benchmarks/interval_scan.py) committed as
reports/interval-scan-ci.md: the report covers every cell of the sample's training grid, and each timing group it
names over its allowance in a grid cell is cut there by a `left_out` entry from that row or an earlier one, and each
cut of the sample stands on a miss of the report or of an unseen point (tests/test_figures.py measures those)."""
from __future__ import annotations

import re
from pathlib import Path

import pytest

from hilo_corner.sample import Condition, load_sample

ROOT = Path(__file__).resolve().parent.parent
REPORT = ROOT / "reports" / "interval-scan-ci.md"
CI = ROOT / "config" / "ci.toml"
ROW = re.compile(r"^\| ([\d.]+) V/(-?[\d.]+) C \| ([\d.]+)\.\.([\d.]+) V x (-?[\d.]+)\.\.(-?[\d.]+) C \| (\d+) of (\d+) \|.*\| (.*) \|$")
GROUP = re.compile(r"(\w+) (\w+) from row (\d) \(")
PREFIX = "sky130_fd_sc_hd__"


def scan_rows(text: str) -> list[tuple[Condition, tuple[float, float], tuple[float, float], list[tuple[str, str, int]]]]:
    """(point, supply interval, temperature interval, groups over with their first row) per row of the report."""
    rows = []
    for line in text.splitlines():
        m = ROW.match(line)
        if m:
            v, t, v0, v1, t0, t1 = (float(x) for x in m.groups()[:6])
            groups = [(PREFIX + cell, pin, int(row)) for cell, pin, row in GROUP.findall(m.group(9))]
            rows.append((Condition(v, t), (v0, v1), (t0, t1), groups))
        elif line.startswith("| ") and " V/" in line:
            raise ValueError(f"{REPORT}: a row that does not read: {line}")
    return rows


def uncut(sample, rows) -> list[tuple[str, str, str, int]]:
    """Each group a row names over that no cut of the sample leaves out at that point from that row or before."""
    return [
        (point.name, cell, pin, first)
        for point, _, _, groups in rows for cell, pin, first in groups
        if not any(c.covers(cell, pin, point) and c.from_index_1 <= first for c in sample.left_out)
    ]


def test_the_report_covers_every_cell_of_the_ci_grid():
    sample, rows = load_sample(CI), scan_rows(REPORT.read_text())
    v, t = sample.training_vdd, sample.training_temperature
    scanned = {(vdd, temperature) for _, vdd, temperature, _ in rows}
    assert {(a, b) for a in zip(v, v[1:]) for b in zip(t, t[1:])} <= scanned
    # the scan is of this grid's model: its cells and every grid cell of today's sample
    assert f"cells {', '.join(sample.cells)};" in REPORT.read_text()


def test_every_group_the_scan_names_over_is_left_out_there():
    assert uncut(load_sample(CI), scan_rows(REPORT.read_text())) == []


def test_a_group_over_with_no_cut_is_found():
    """The rule above on a planted row: a group over where the sample cuts nothing is named; one the sample cuts from
    an earlier row is not."""
    sample = load_sample(CI)
    planted = [(Condition(1.2, 80.0), (1.1, 1.25), (70.0, 97.5), [(PREFIX + "inv_1", "A", 6)])]
    assert uncut(sample, planted) == [(Condition(1.2, 80.0).name, PREFIX + "inv_1", "A", 6)]
    cut = next(c for c in sample.left_out)
    inside = Condition(sum(cut.vdd) / 2, sum(cut.temperature) / 2)
    assert uncut(sample, [(inside, cut.vdd, cut.temperature, [(cut.cell, cut.related_pin, cut.from_index_1 + 1)])]) == []


@pytest.mark.parametrize("line", ["| 0.41 V/-5 C | 0.4..0.425 V | 0 of 980 | 0.63 | — |"])
def test_a_row_that_does_not_read_is_an_error(line):
    with pytest.raises(ValueError, match="does not read"):
        scan_rows(line)
