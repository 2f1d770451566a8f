"""The written library's checked figures before and after a change, side by side: the unseen-point bench (d),
the whole path (e) and the shipped-table medians (f), read from two regions reports made by `hilo-corner report`.

    .venv/bin/python benchmarks/compare_reports.py OLD_REPORT NEW_REPORT
"""
from __future__ import annotations

import re
import sys
from pathlib import Path

SECTIONS = {"d": "## (d)", "e": "## (e)", "f": "## (f)"}


class ReportError(ValueError):
    """A report without a section or row this comparison reads; the message names the file."""


def section(text: str, key: str, path: Path) -> str:
    start = text.find(SECTIONS[key])
    if start < 0:
        raise ReportError(f"{path}: no section {SECTIONS[key]}")
    end = text.find("\n## ", start + 1)
    return text[start : end if end > 0 else len(text)]


def table_rows(text: str) -> dict[str, list[str]]:
    """First cell -> the other cells, for the rows of the section's first table below its header row."""
    rows = {}
    for line in text.splitlines():
        cells = [c.strip() for c in line.strip().strip("|").split("|")]
        if line.startswith("|") and not set(line) <= set("|-: ") and cells[0] not in ("point", "corner", "relative error"):
            rows.setdefault(cells[0], cells[1:])
    return rows


def medians(text: str, path: Path) -> list[tuple[str, str]]:
    found = re.findall(r"\*\*(.+?)\*\*: median ([0-9.]+%) over (\d+) entries", text)
    if len(found) != 2:
        raise ReportError(f"{path}: section (f) should state two medians, found {len(found)}")
    return [(name, f"{median} of {count}") for name, median, count in found]


def compare(old: Path, new: Path) -> str:
    texts = {path: path.read_text() for path in (old, new)}
    lines = [f"Before: {old}; after: {new}.", "", "(d) Unseen points, every written entry against the bench:", "",
             "| point | failing before | failing after | worst ratio before | worst ratio after | worst pin capacitance error before / after |",
             "|---|---|---|---|---|---|"]
    before, after = (table_rows(section(texts[p], "d", p)) for p in (old, new))
    for point, cells in after.items():
        if point not in before:
            raise ReportError(f"{old}: no unseen point {point}")
        lines.append(f"| {point} | {before[point][1]} | {cells[1]} | {before[point][2]} | {cells[2]} | {before[point][4]} / {cells[4]} |")
    lines += ["", "(e) Whole path, OpenSTA against ngspice:", "",
              "| corner | rise error before | rise error after | fall error before | fall error after |", "|---|---|---|---|---|"]
    before, after = (table_rows(section(texts[p], "e", p)) for p in (old, new))
    for corner, cells in after.items():
        if corner not in before:
            raise ReportError(f"{old}: no path corner {corner}")
        lines.append(f"| {corner} | {before[corner][1]} | {cells[1]} | {before[corner][3]} | {cells[3]} |")
    lines += ["", "(f) Against the shipped tables, median relative error:", "", "| library | before | after |", "|---|---|---|"]
    for (name, median_before), (_, median_after) in zip(*(medians(section(texts[p], "f", p), p) for p in (old, new))):
        lines.append(f"| {name} | {median_before} | {median_after} |")
    return "\n".join(lines) + "\n"


def main() -> int:
    if len(sys.argv) != 3:
        print(__doc__, file=sys.stderr)
        return 2
    try:
        sys.stdout.write(compare(Path(sys.argv[1]), Path(sys.argv[2])))
    except (OSError, ReportError) as error:
        print(f"compare_reports: {error}", file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    sys.exit(main())
