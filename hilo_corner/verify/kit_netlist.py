"""The kit's cell netlist as the checks read it: each subckt's ports, and the circuit the bench runs, read here from
the file the kit ships.

The characterisation prepares its own circuits from the same file (spice/cells.py joins parallel fingers, and its arc
decks run on what that writes; measure/arcs.py reads the ports). The checks take nothing of that path, so a fault in it
(a device written wrong, a port misread) shows as a difference between what is written and what a check measures,
never as agreement (tests/test_faults.py plants one).

A cell of drive 4 or 8 is built of fingers (clkbuf_8: 20 devices, four kinds of them in parallel), and a run costs
with the devices ngspice evaluates: the bench runs each set of transistors in parallel (one model, gate, bulk,
width and length, their channel between the same two nodes either way round) as one with ngspice's instance
multiplier `m` set to their count, the same circuit. tests/test_bench.py holds what it writes to the kit's devices
and to spice/cells.py's joining, cell by cell; tests/test_models.py runs decks of the latter against the kit's own.
"""
from __future__ import annotations

from pathlib import Path

from hilo_corner.spice.models import write_named

# the kit's transistors: X<name> drain gate source bulk <device subckt> <parameters>
DEVICE_PREFIX = "sky130_fd_pr__"


def _logical_lines(text: str) -> list[str]:
    """The file's lines with each `+` continuation joined to the line it continues."""
    lines: list[str] = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] = f"{lines[-1]} {line[1:].strip()}"
        else:
            lines.append(line)
    return lines


def subckt_lines(netlist: Path, subckt: str) -> list[str]:
    """`.subckt SUBCKT` ... `.ends`, logical lines (names compared without case, as ngspice does)."""
    lines = _logical_lines(netlist.read_text())
    for start, line in enumerate(lines):
        words = line.split()
        if len(words) >= 2 and words[0].lower() == ".subckt" and words[1].lower() == subckt.lower():
            for end in range(start + 1, len(lines)):
                if lines[end].split()[:1] and lines[end].split()[0].lower() == ".ends":
                    return lines[start : end + 1]
            raise ValueError(f"{netlist}: .subckt {subckt} has no .ends")
    raise ValueError(f"{netlist}: no .subckt {subckt}")


def subckt_ports(netlist: Path, subckt: str) -> tuple[str, ...]:
    """The ports of `.subckt SUBCKT` in `netlist`, in order."""
    return tuple(subckt_lines(netlist, subckt)[0].split()[2:])


def _parallel_key(line: str) -> tuple | None:
    """What parallel devices share, or None for a line that is not a kit transistor without a multiplier of its own."""
    words = line.split()
    if len(words) < 6 or not words[0].upper().startswith("X") or not words[5].lower().startswith(DEVICE_PREFIX):
        return None
    drain, gate, source, bulk = words[1:5]
    parameters = frozenset(w.lower() for w in words[6:])
    if any(p.startswith("m=") for p in parameters):
        return None
    return words[5].lower(), gate, bulk, frozenset((drain, source)), parameters


def joined_subckt(lines: list[str]) -> list[str]:
    """A subckt's logical lines with each set of parallel transistors as its first, `m` set to their count."""
    counts: dict[tuple, int] = {}
    for line in lines:
        key = _parallel_key(line)
        if key is not None:
            counts[key] = counts.get(key, 0) + 1
    joined, written = [], set()
    for line in lines:
        key = _parallel_key(line)
        if key is None:
            joined.append(line)
        elif key not in written:
            written.add(key)
            joined.append(line.strip() if counts[key] == 1 else f"{line.strip()} m={counts[key]}")
    return joined


def bench_netlist(netlist: Path, cells: tuple[str, ...]) -> Path:
    """A netlist of `cells`' subckts as the kit's `netlist` has them, parallel transistors joined, named by its
    content beside the cut model library (spice/models.py)."""
    body = [f"* {', '.join(cells)} from {netlist}, parallel transistors joined (hilo_corner/verify/kit_netlist.py)"]
    for cell in cells:
        body += joined_subckt(subckt_lines(netlist, cell))
    return write_named(netlist.stem + "-bench", "spice", "\n".join(body) + "\n")
