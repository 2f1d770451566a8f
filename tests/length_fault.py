"""The netlist fault's pipeline (tests/test_faults.py): tests/cases/length-fault.toml characterised by a copy of the
package, its checked node written by that copy, and the written file benched by the package itself (the independent
bench reads the kit's netlist on its own: verify/kit_netlist.py).

The control build starts from a copy of the shared tiny build (tests/tiny.py), whose device sweeps and inv_1 arcs
are the sample's too, and lies beside it under HILO_BUILD, so later runs find its decks in its cache; the faulted
build starts from a copy of the control's, so only nand2_1's arcs run with the fault.
"""
from __future__ import annotations

import json
import os
import shutil
import subprocess
import sys
from pathlib import Path

from gaps import require
from tiny import TINY_BUILD, tiny_build

from hilo_corner.sample import Condition, Sample, load_sample

LENGTH_SAMPLE = Path(__file__).resolve().parent / "cases" / "length-fault.toml"
CONTROL_BUILD = TINY_BUILD.parent / "length-fault"


def length_sample() -> Sample:
    return load_sample(LENGTH_SAMPLE)


def fault_corner(sample: Sample) -> Condition:
    """The sample's one checked node, where it is written: a training node, whose written entries are measured ones."""
    require(sample.checked_nodes == sample.corners and len(sample.corners) == 1,
            f"{LENGTH_SAMPLE}: one corner, a checked node, expected")
    return sample.corners[0]


def run_package(package: Path, code: str, *args: str) -> str:
    """`code` run by the package copy at `package` (first on the path, run from there so no other copy is found
    first); its standard output. A run that fails, or that imported another package, cannot judge the fault."""
    env = {**os.environ, "PYTHONPATH": str(package)}
    prelude = "import sys, hilo_corner; print('package', hilo_corner.__path__[0]); "
    done = subprocess.run([sys.executable, "-B", "-c", prelude + code, *args], cwd=package, capture_output=True, text=True, env=env)
    require(done.returncode == 0, f"{code} {' '.join(args)} with {package} failed: {done.stderr[-3000:]}")
    require(done.stdout.startswith(f"package {package / 'hilo_corner'}\n"), f"another package ran: {done.stdout[:300]}")
    return done.stdout


def cli(package: Path, build: Path, *commands: list[str]) -> str:
    """Each command (the tool's arguments after --build and --sample) run by the package at `package`, in order, in
    one process (one start and import, not one each); the first that fails stops the rest and fails."""
    code = ("import json; from hilo_corner.cli import main\n"
            "for args in json.loads(sys.argv[1]):\n"
            "    if main(args) != 0: sys.exit(f'hilo-corner {\" \".join(args)} failed')")
    lead = ["--build", str(build), "--sample", str(LENGTH_SAMPLE)]
    return run_package(package, code, json.dumps([lead + list(command) for command in commands]))


def characterise(package: Path, build: Path, workers: int) -> None:
    cli(package, build, ["characterise", "--jobs", str(workers)])


def write_corner(package: Path, build: Path, folder: Path) -> Path:
    """The sample's corner written by the package at `package`: one Liberty per cell, merged."""
    sample = length_sample()
    corner = fault_corner(sample)
    where = ["--vdd", repr(corner.vdd), "--temp", repr(corner.temperature)]
    folder.mkdir(parents=True, exist_ok=True)
    cells = [folder / f"{cell}.lib" for cell in sample.cells]
    merged = folder / f"{corner.name}.lib"
    cli(package, build, *(["liberty", *where, "--cell", cell, "-o", str(path)] for cell, path in zip(sample.cells, cells)),
        ["merge", *where, "-o", str(merged), *map(str, cells)])
    return merged


def linked_copy(source: Path, target: Path) -> Path:
    """A build folder copied, its cache's files hard-linked: the cache writes whole files under new names (a
    temporary file renamed), so neither folder's runs change the other's cache. Another test process may be
    characterising the source from its cache as it is copied (make test runs two, tests/tiny.py): the temporary
    files of its writes (files.atomic_output) are left out, as they may be gone before they are copied."""
    shutil.copytree(source, target, ignore=shutil.ignore_patterns("cache", ".*.tmp"))
    if (source / "cache").is_dir():
        shutil.copytree(source / "cache", target / "cache", copy_function=os.link)
    return target


def control_build(package: Path, workers: int) -> Path:
    """The sample characterised by an unpatched copy of the package at `package`."""
    if not CONTROL_BUILD.is_dir():
        linked_copy(tiny_build(), CONTROL_BUILD)
    characterise(package, CONTROL_BUILD, workers)
    return CONTROL_BUILD


def arc_netlist_lines(package: Path, cells: tuple[str, ...]) -> dict[str, list[str]]:
    """Per cell, the subckt lines of the netlist the characterisation's arcs run on, as the package at `package`
    prepares it (spice/cells.py arc_netlists), read back by the checks' own reader."""
    from hilo_corner.verify.kit_netlist import subckt_lines

    code = ("import json; from hilo_corner.kit import find_kit; from hilo_corner.spice.cells import arc_netlists; "
            "print(json.dumps({c: str(p) for c, p in arc_netlists(find_kit('sky130A').cell_netlist(), tuple(sys.argv[1:])).items()}))")
    paths = json.loads(run_package(package, code, *cells).splitlines()[1])
    require(sorted(paths) == sorted(cells), f"arc_netlists gave {sorted(paths)} for {sorted(cells)}")
    return {cell: [line.strip() for line in subckt_lines(Path(path), cell)] for cell, path in paths.items()}
