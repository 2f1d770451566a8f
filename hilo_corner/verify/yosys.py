"""Map a behavioural design onto our library with Yosys's abc -liberty, and prove only library cells came out.

ABC's Liberty mapper needs at least three cell classes and a buffer: with inv_1 and nand2_1 alone it
says "Library with only 2 cell classes cannot be used", and with inv/nand2/nor2 it still aborts.
The sample therefore characterises buf_1 as well.
"""
from __future__ import annotations

import os
import subprocess
from pathlib import Path

from liberty.parser import parse_liberty

from hilo_corner.files import atomic_output
from hilo_corner.kit import unquote
from hilo_corner.netlist import parse_netlist

ABC_TMPDIR = "/tmp"  # ABC hangs when its scratch path is long


class MappingError(RuntimeError):
    """Yosys failed, or its netlist uses something that is not a cell of the library."""


def library_cell_names(liberty: Path) -> set[str]:
    """Cell names of a Liberty file; a cell defined twice is refused (ABC asserts on it)."""
    names = [unquote(group.args[0]) for group in parse_liberty(liberty.read_text()).get_groups("cell")]
    duplicated = sorted({n for n in names if names.count(n) > 1})
    if duplicated:
        raise MappingError(f"{liberty}: cells defined more than once: {', '.join(duplicated)}")
    return set(names)


def yosys_env() -> dict[str, str]:
    return {**os.environ, "TMPDIR": ABC_TMPDIR, "TERM": os.environ.get("TERM") or "xterm"}


def map_design(verilog: Path, liberty: Path, top: str, out: Path, yosys: str = "yosys") -> Path:
    """Yosys writes a temp file beside `out`, renamed onto it only once the netlist is checked."""
    cells = library_cell_names(liberty)
    with atomic_output(out) as netlist:
        script = "; ".join([
            f"read_liberty -lib {liberty}",
            f"read_verilog {verilog}",
            f"synth -top {top}",
            f"abc -liberty {liberty}",
            "opt_clean",
            f"write_verilog -noattr -noexpr {netlist}",
        ])
        done = subprocess.run([yosys, "-q", "-p", script], env=yosys_env(), capture_output=True, text=True)
        if done.returncode != 0:
            raise MappingError(f"yosys failed on {verilog}:\n{done.stdout}{done.stderr}")
        foreign = sorted(set(parse_netlist(netlist, top).cells) - cells)
        if foreign:
            raise MappingError(f"{out}: uses {', '.join(foreign)}, not in {liberty}")
    return out
