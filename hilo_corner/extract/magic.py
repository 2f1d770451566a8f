"""Parasitic extraction of a standard cell's Magic view with Magic's ext2spice."""

from __future__ import annotations

import itertools
import os
import subprocess
from dataclasses import dataclass
from pathlib import Path

from hilo_corner.files import write_atomic


@dataclass(frozen=True)
class ExtractedCell:
    name: str  # cell name as in the kit, e.g. "sky130_fd_sc_hd__inv_1"
    netlist: Path  # holds `.subckt <name>__extracted` with the kit's port order
    device_count: int
    parasitic_cap_count: int


# Tcl is run with `magic ... script.tcl`. `extract path` keeps the .ext files in
# workdir: without it Magic writes them next to the .mag, i.e. into the kit.
_TCL = """\
path search {{{mag_dir}}}
load {cell}
extract path {{{workdir}}}
extract all
ext2spice lvs
ext2spice cthresh 0
ext2spice -p {{{workdir}}} -o {{{raw}}}
quit -noprompt
"""


def _spice_lines(text: str) -> list[str]:
    """Logical SPICE lines: '+' continuations joined, so .subckt headers parse whole."""
    lines: list[str] = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line.rstrip())
    return lines


def kit_ports(kit_spice: Path, cell: str) -> list[str]:
    """Port order of `cell` in the kit's SPICE netlist (the order callers wire to)."""
    for line in _spice_lines(kit_spice.read_text()):
        tok = line.split()
        if len(tok) >= 2 and tok[0].lower() == ".subckt" and tok[1] == cell:
            return tok[2:]
    raise ValueError(f"{cell} not found in {kit_spice}")


def _canonical_elements(elements: list[str]) -> list[str]:
    """Elements sorted by kind and what they connect, renumbered per kind. Magic writes the coupling caps in
    a different order on each run and numbers them as written (C0 A VPB ... one run, C0 Y VPB ... the next),
    which changed the netlist's bytes and so the cache key of every deck including it."""
    kind = lambda tokens: tokens[0][0].lower()  # noqa: E731
    ordered = sorted((line.split() for line in elements), key=lambda tokens: (kind(tokens), tokens[1:]))
    renamed = []
    for _, group in itertools.groupby(ordered, key=kind):
        renamed += [" ".join([f"{tokens[0][0]}{i}", *tokens[1:]]) for i, tokens in enumerate(group)]
    return renamed


def _rewrite(raw: str, cell: str, ports: list[str]) -> tuple[str, int, int]:
    """Rename the top subckt, put its ports in kit order, order its elements canonically, count devices and caps.

    W/L/AD/PD are left as Magic writes them (w=0.65 l=0.15, microns as bare
    numbers): under the kit's `.option scale=1.0u` that is the same size as the
    kit's `w=650000u` (0.65 * 1u), and areas/perimeters scale by 1u^2 / 1u
    accordingly, so no unit conversion is needed. Caps carry an explicit 'f'
    suffix; `scale` does not apply to C elements.
    """
    out: list[str] = []
    elements: list[str] = []  # of the subckt being read
    inside = is_top = False
    devices = caps = 0
    for line in _spice_lines(raw):
        tok = line.split()
        head = tok[0].lower() if tok else ""
        if head == ".subckt":
            inside, is_top = True, tok[1] == cell
            if is_top:
                if sorted(tok[2:]) != sorted(ports):
                    raise RuntimeError(f"{cell}: extracted ports {tok[2:]} != kit ports {ports}")
                line = " ".join([".subckt", f"{cell}__extracted", *ports])
            out.append(line)
        elif head == ".ends" and inside:
            if is_top:
                devices = sum(e[0].lower() in ("x", "m") for e in elements)
                caps = sum(e[0].lower() == "c" for e in elements)
            out += [*_canonical_elements(elements), line]
            elements, inside = [], False
        elif inside and head[:1].isalpha():
            elements.append(line)
        else:
            out.append(line)
    if not any(l.startswith(f".subckt {cell}__extracted ") for l in out):
        raise RuntimeError(f"{cell}: no .subckt {cell} in Magic output")
    return "\n".join(out) + "\n", devices, caps


def extract_with_parasitics(
    pdk_root: Path, pdk: str, cell: str, library: str, workdir: Path
) -> ExtractedCell:
    """Extract `cell` with parasitic caps into workdir; return an includable netlist."""
    pdk_dir = Path(pdk_root) / pdk
    mag_dir = pdk_dir / "libs.ref" / library / "mag"
    rcfile = pdk_dir / "libs.tech" / "magic" / f"{pdk}.magicrc"
    kit_spice = pdk_dir / "libs.ref" / library / "spice" / f"{library}.spice"
    # Magic happily "creates" a missing cell and exits 0, so check up front.
    for p in (mag_dir / f"{cell}.mag", rcfile, kit_spice):
        if not p.is_file():
            raise FileNotFoundError(p)

    workdir = Path(workdir).resolve()
    workdir.mkdir(parents=True, exist_ok=True)
    raw = workdir / f"{cell}.magic.spice"
    raw.unlink(missing_ok=True)  # a stale file must not pass the existence check
    script = workdir / f"{cell}.extract.tcl"
    script.write_text(_TCL.format(mag_dir=mag_dir, cell=cell, workdir=workdir, raw=raw))
    log = workdir / f"{cell}.magic.log"

    with log.open("w") as fh:
        proc = subprocess.run(
            ["magic", "-dnull", "-noconsole", "-rcfile", str(rcfile), str(script)],
            cwd=workdir, stdin=subprocess.DEVNULL, stdout=fh, stderr=subprocess.STDOUT,
            # the kit's magicrc reads PDK_ROOT; unset, Magic falls back to a folder under HOME
            env={**os.environ, "PDK_ROOT": str(pdk_root)},
        )
    if proc.returncode != 0 or not raw.is_file():
        raise RuntimeError(f"Magic extraction of {cell} failed (rc={proc.returncode}); see {log}")

    text, devices, caps = _rewrite(raw.read_text(), cell, kit_ports(kit_spice, cell))
    netlist = workdir / f"{cell}__extracted.spice"
    write_atomic(netlist, text)
    return ExtractedCell(cell, netlist, devices, caps)
