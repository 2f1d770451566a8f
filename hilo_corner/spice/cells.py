"""The kit's cell netlist as arc decks load it: each cell's parallel devices joined into one with a multiplier.

A cell of drive 4 or 8 is built of fingers: nand4b_4 has 34 devices, four of each in parallel, and a run's cost grows
with the devices ngspice evaluates, whether or not they differ. Devices of one model, gate, bulk, width and length
whose channel joins the same two nodes (either way round: the devices are symmetric) carry the same current at every
instant, so one device with `m` set to their count (ngspice's instance multiplier, which scales every element of the
model subcircuit) is the same circuit. tests/test_models.py runs a cell both ways.

The file is named by its content and written beside the cut model library (spice/models.py), outside the
repository, made again whenever the kit's netlist changes.
"""
from __future__ import annotations

import re
from pathlib import Path

from hilo_corner.spice.models import write_named

_INSTANCE = re.compile(r"^(?P<name>X\S*)\s+(?P<d>\S+)\s+(?P<g>\S+)\s+(?P<s>\S+)\s+(?P<b>\S+)\s+(?P<model>\S+)\s+(?P<params>.*)$", re.IGNORECASE)


def subckt_lines(text: str, subckt: str) -> list[str]:
    """The lines of `.subckt SUBCKT` ... `.ends` (names compared without case, as ngspice does)."""
    lines = text.splitlines()
    opening = [n for n, line in enumerate(lines) if line.split()[:2] and [w.lower() for w in line.split()[:2]] == [".subckt", subckt.lower()]]
    if not opening:
        raise ValueError(f"{subckt} not found")
    start = opening[0]
    end = next((n for n in range(start + 1, len(lines)) if lines[n].strip().lower().startswith(".ends")), None)
    if end is None:
        raise ValueError(f"{subckt} has no .ends")
    return lines[start : end + 1]


def joined_parallel(lines: list[str]) -> list[str]:
    """A subckt's lines with each set of parallel transistor instances (four terminals, then the model, then
    parameters with no multiplier of their own) as its first instance with m set to their count."""
    groups: dict[tuple, list[str]] = {}
    kept: list[str | tuple] = []
    for line in lines:
        match = _INSTANCE.match(line.strip())
        if not match or re.search(r"(^|\s)m\s*=", match["params"], re.IGNORECASE):
            kept.append(line)
            continue
        key = (match["model"].lower(), match["g"], match["b"], tuple(sorted((match["d"], match["s"]))), " ".join(sorted(match["params"].split())))
        if key not in groups:
            groups[key] = []
            kept.append(key)
        groups[key].append(line.strip())
    joined = []
    for item in kept:
        if isinstance(item, tuple):
            first, count = groups[item][0], len(groups[item])
            joined.append(first if count == 1 else f"{first} m={count}")
        else:
            joined.append(item)
    return joined


def joined_netlist(netlist: Path, cells: tuple[str, ...]) -> Path:
    """A netlist file of `cells`' subckts from the kit's `netlist`, each with its parallel devices joined."""
    text = netlist.read_text()
    body = [f"* {', '.join(cells)} from {netlist}, parallel devices joined (hilo_corner/spice/cells.py)"]
    for cell in cells:
        body += joined_parallel(subckt_lines(text, cell))
    return write_named(netlist.stem + "-joined", "spice", "\n".join(body) + "\n")


def _fingered(text: str, cells: tuple[str, ...]) -> tuple[str, ...]:
    return tuple(c for c in cells if joined_parallel(subckt_lines(text, c)) != subckt_lines(text, c))


def arc_netlists(netlist: Path, cells: tuple[str, ...]) -> dict[str, Path]:
    """Per cell, the netlist its arcs run on: the joined one for a cell with parallel devices, the kit's own for a
    cell with none (its decks, and so their cached runs, stay as they were)."""
    fingered = _fingered(netlist.read_text(), cells)
    joined = joined_netlist(netlist, fingered) if fingered else netlist
    return {cell: joined if cell in fingered else netlist for cell in cells}
