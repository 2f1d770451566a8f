"""Every entry written at the centre of each cell of the training grid (each supply interval times each temperature
interval), with no left-out row cut, against the verification bench (verify/bench.py, every sensitising state, the
slowest taken): where between training nodes the written tables miss their allowance max(5 %, 2 ps), the cut a
sample's `left_out` needs there. A spline joining nodes errs most between them, near the middle of an interval, so a
centre stands for its cell; points given with --point are measured too. Writes a markdown report naming its run.

    .venv/bin/python benchmarks/interval_scan.py --sample config/ci.toml --build build-ci --jobs 6 \
        -o reports/interval-scan-ci.md
"""
from __future__ import annotations

import argparse
import itertools
import json
import shlex
import sys
from dataclasses import asdict, dataclass
from pathlib import Path

from hilo_corner.files import write_atomic
from hilo_corner.kit import find_kit, read_liberty_header
from hilo_corner.report import sample_line, source_commit
from hilo_corner.sample import Condition, load_sample
from hilo_corner.verify.compare import EntryError, entry_errors
from hilo_corner.verify.figures import Build
from hilo_corner.verify.written import read_written
from hilo_corner.writers.liberty import render_liberty


@dataclass(frozen=True)
class GridCell:
    vdd: tuple[float, float]
    temperature: tuple[float, float]

    @property
    def centre(self) -> Condition:
        return Condition(round(sum(self.vdd) / 2, 6), round(sum(self.temperature) / 2, 6))

    def holds(self, corner: Condition) -> bool:
        return self.vdd[0] <= corner.vdd <= self.vdd[1] and self.temperature[0] <= corner.temperature <= self.temperature[1]


def grid_cells(vdd: tuple[float, ...], temperature: tuple[float, ...]) -> list[GridCell]:
    return [GridCell(v, t) for v, t in itertools.product(zip(vdd, vdd[1:]), zip(temperature, temperature[1:]))]


def measure(build: Build, corner: Condition, folder: Path, jobs: int) -> list[EntryError]:
    """Every cell of the sample written at `corner` with nothing left out, each entry against the bench."""
    sample = build.sample
    header = read_liberty_header(find_kit(sample.kit).liberty(library=sample.library), ())
    path = folder / f"{corner.name}.lib"
    write_atomic(path, render_liberty(build.model, header, sample.library, list(sample.cells), corner, False))
    return entry_errors(read_written(path), build.bench(path, jobs))


def group_cuts(errors: list[EntryError]) -> dict[tuple[str, str], tuple[int, float, list[str]]]:
    """Per timing group over its allowance: the first index_1 row with an entry over, the worst ratio, the kinds."""
    cuts = {}
    for (cell, pin), group in itertools.groupby(sorted(errors, key=lambda e: (e.cell, e.related_pin)), key=lambda e: (e.cell, e.related_pin)):
        over = [e for e in group if not e.passes]
        if over:
            worst = max(over, key=lambda e: e.bound_ratio)
            cuts[cell, pin] = (min(e.index[0] for e in over), worst.bound_ratio, sorted({e.kind for e in over}))
    return cuts


def describe(errors: list[EntryError]) -> str:
    over = [e for e in errors if not e.passes]
    if not over:
        worst = max(errors, key=lambda e: e.bound_ratio)
        return f"0 of {len(errors)} | {worst.bound_ratio:.2f} | — |"
    worst = max(over, key=lambda e: e.bound_ratio)
    cuts = "; ".join(
        f"{cell.split('__')[-1]} {pin} from row {row} ({', '.join(kinds)}; {ratio:.2f}x)"
        for (cell, pin), (row, ratio, kinds) in group_cuts(errors).items()
    )
    where = f"{worst.cell.split('__')[-1]} {worst.related_pin} {worst.kind} {worst.index}"
    return f"{len(over)} of {len(errors)} | {worst.bound_ratio:.2f} ({where}: {worst.written:.4g} s against {worst.reference:.4g} s) | {cuts} |"


def main() -> None:
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--sample", type=Path, required=True)
    parser.add_argument("--build", type=Path, required=True)
    parser.add_argument("--jobs", type=int, default=2)
    parser.add_argument("--point", action="append", default=[], help="VDD/TEMPERATURE, measured besides the centres")
    parser.add_argument("--only-points", action="store_true", help="the given points alone, no centre")
    parser.add_argument("--json", type=Path, help="every entry's figure, for reading by a script")
    parser.add_argument("-o", "--output", type=Path, required=True)
    args = parser.parse_args()
    sample = load_sample(args.sample)
    build = Build(args.build, sample)
    folder = args.build / "interval-scan"
    folder.mkdir(parents=True, exist_ok=True)
    cells = grid_cells(sample.training_vdd, sample.training_temperature)
    points = []
    for text in args.point:
        corner = Condition(*(float(x) for x in text.split("/")))
        points.append((corner, next((c for c in cells if c.holds(corner)), None)))
    points += [] if args.only_points else [(c.centre, c) for c in cells]
    command = " ".join(shlex.quote(a) for a in ["benchmarks/interval_scan.py", *sys.argv[1:]])
    rows, figures = [], {}
    for k, (corner, cell) in enumerate(points, 1):
        print(f"interval scan: {corner.name} ({k} of {len(points)})", file=sys.stderr, flush=True)
        errors = measure(build, corner, folder, args.jobs)
        figures[corner.name] = [asdict(e) | {"bound_ratio": e.bound_ratio} for e in errors]
        box = f"{cell.vdd[0]}..{cell.vdd[1]} V x {cell.temperature[0]:g}..{cell.temperature[1]:g} C" if cell else "—"
        rows.append(f"| {corner.vdd} V/{corner.temperature:g} C | {box} | {describe(errors)}")
        # written after each point, so that a scan stopped part-way leaves what it measured, and says so
        write_atomic(args.output, report(args, sample, command, rows, k, len(points)))
        if args.json:
            write_atomic(args.json, json.dumps(figures))


def report(args, sample, command: str, rows: list[str], done: int, total: int) -> str:
    return "\n".join([
        f"# Written tables between training nodes: {args.sample}",
        "",
        f"Generated by `{command}` at {source_commit()}, on the build in `{args.build}`; {done} of {total} points measured.",
        sample_line(sample, args.sample),
        "",
        "Each point: every cell of the sample written by `render_liberty` with no left-out row cut, every entry of every",
        "timing group against the verification bench (every sensitising state, the slowest taken), allowance",
        "max(5 %, 2 ps). A group over: the first index_1 row (from 0) with an entry over, the table kinds over, its worst.",
        "",
        "| point | training cell | entries over | worst over allowance | groups over |",
        "|---|---|---|---|---|",
        *rows,
        "",
    ])


if __name__ == "__main__":
    main()
