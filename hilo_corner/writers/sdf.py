"""SDF 3.0 for a mapped netlist at one (V, T) corner, delays looked up in the model's tables.

The lookup is the one a Liberty table-lookup timer does, so the SDF and our Liberty must agree:
- a net's load is the sum of the input-pin capacitances it drives (rise capacitance for a rising
  output, fall capacitance for a falling one), plus Boundary.output_load on a primary output; no wire
  capacitance, as the netlist carries none;
- every primary input switches with Boundary.input_transition, both edges;
- transitions propagate in topological order, a net taking the slowest transition of the arcs that
  drive it;
- tables are read bilinearly in (input transition, load) and extrapolated linearly past their edges.
"""
from __future__ import annotations

from dataclasses import dataclass
from pathlib import Path

import numpy as np

from hilo_corner.model import ArcModel, LibraryModel
from hilo_corner.netlist import Netlist
from hilo_corner.files import write_atomic
from hilo_corner.sample import Condition
from hilo_corner.writers import EXTRAPOLATION_NOTE, WrittenTable, checked_capacitance, checked_table

# Defaults: a sharp but realistic edge inside the 10 ps..1.5 ns table range, and about four inv_1 inputs.
DEFAULT_INPUT_TRANSITION = 50e-12
DEFAULT_OUTPUT_LOAD = 10e-15
NANOSECOND = 1e-9

# Which input edge makes the output rise, then fall, per timing sense.
_CAUSES = {
    "negative_unate": (("fall",), ("rise",)),
    "positive_unate": (("rise",), ("fall",)),
    "non_unate": (("rise", "fall"), ("rise", "fall")),
}


@dataclass(frozen=True)
class Boundary:
    input_transition: float = DEFAULT_INPUT_TRANSITION  # seconds, on every primary input
    output_load: float = DEFAULT_OUTPUT_LOAD  # farads, on every primary output


@dataclass(frozen=True)
class IoPath:
    instance: str
    cell: str
    input_pin: str
    output_pin: str
    rise: float  # seconds, output rising
    fall: float  # seconds, output falling


def interpolate(written: WrittenTable, x: float, y: float) -> float:
    """Bilinear in the bracketing cell; past an edge the outermost cell's planes continue linearly."""
    def bracket(index, value):
        i = int(np.clip(np.searchsorted(index, value) - 1, 0, len(index) - 2))
        return i, (value - index[i]) / (index[i + 1] - index[i])

    table = written.values
    i, u = bracket(written.index_1, x)
    j, v = bracket(written.index_2, y)
    return float(
        (1 - u) * (1 - v) * table[i, j] + (1 - u) * v * table[i, j + 1]
        + u * (1 - v) * table[i + 1, j] + u * v * table[i + 1, j + 1]
    )


def _order(netlist: Netlist, model: LibraryModel) -> list:
    """Instances so that every driver comes before what it drives; a loop has no such order."""
    driven_by_cell = {
        inst.name: {inst.connections[p] for p in model.cells[inst.cell].function if p in inst.connections}
        for inst in netlist.instances
    }
    known = set(netlist.inputs)
    pending, ordered = list(netlist.instances), []
    while pending:
        ready = [i for i in pending if all(i.connections[p] in known for p in model.cells[i.cell].pins if p in i.connections)]
        if not ready:
            raise ValueError(f"{netlist.top}: combinational loop or undriven net at {', '.join(i.name for i in pending[:5])}")
        for inst in ready:
            known |= driven_by_cell[inst.name]
            ordered.append(inst)
        pending = [i for i in pending if i not in ready]
    return ordered


def iopaths(netlist: Netlist, model: LibraryModel, corner: Condition, boundary: Boundary = Boundary()) -> list[IoPath]:
    unknown = sorted({i.cell for i in netlist.instances} - set(model.cells))
    if unknown:
        raise ValueError(f"{netlist.top}: cells {', '.join(unknown)} are not in the model")
    # load[net] = (rise, fall) farads
    load: dict[str, list[float]] = {net: [boundary.output_load] * 2 for net in netlist.outputs}
    for inst in netlist.instances:
        for pin in model.cells[inst.cell].pins:
            if pin in inst.connections:
                net_load = load.setdefault(inst.connections[pin], [0.0, 0.0])
                for k, c in enumerate(checked_capacitance(model, inst.cell, pin, corner)):
                    net_load[k] += c
    slew: dict[str, dict[str, float]] = {n: {"rise": boundary.input_transition, "fall": boundary.input_transition} for n in netlist.inputs}
    tables: dict[int, dict[str, WrittenTable]] = {}

    def table(cell: str, arc: ArcModel, kind: str) -> WrittenTable:
        cached = tables.setdefault(id(arc), {})
        if kind not in cached:
            cached[kind] = checked_table(model, cell, arc, kind, corner)
        return cached[kind]

    paths = []
    for inst in _order(netlist, model):
        for arc in model.cells[inst.cell].arcs:
            if arc.related_pin not in inst.connections or arc.output_pin not in inst.connections:
                continue
            source, sink = inst.connections[arc.related_pin], inst.connections[arc.output_pin]
            delays = []
            for out_edge, causes, cap in zip(("rise", "fall"), _CAUSES[arc.timing_sense], load.get(sink, [0.0, 0.0])):
                delay = max(interpolate(table(inst.cell, arc, f"cell_{out_edge}"), slew[source][e], cap) for e in causes)
                out_slew = max(interpolate(table(inst.cell, arc, f"{out_edge}_transition"), slew[source][e], cap) for e in causes)
                slew.setdefault(sink, {"rise": 0.0, "fall": 0.0})
                slew[sink][out_edge] = max(slew[sink][out_edge], out_slew)
                delays.append(delay)
            paths.append(IoPath(inst.name, inst.cell, arc.related_pin, arc.output_pin, *delays))
    return paths


def sdf_name(name: str) -> str:
    """SDF identifiers escape every character that is not a letter, digit or underscore."""
    return "".join(c if c.isalnum() or c == "_" else "\\" + c for c in name)


def render_sdf(netlist: Netlist, paths: list[IoPath], corner: Condition, boundary: Boundary, extrapolated: bool = False) -> str:
    value = lambda seconds: f"({seconds / NANOSECOND:.6f})"  # noqa: E731
    lines = [
        "(DELAYFILE",
        f"  // corner {corner.name}; primary inputs {boundary.input_transition / NANOSECOND:g} ns transition, "
        f"primary outputs {boundary.output_load * 1e12:g} pF load; no wire capacitance",
        *([f"  // {EXTRAPOLATION_NOTE}."] if extrapolated else []),
        '  (SDFVERSION "3.0")',
        f'  (DESIGN "{netlist.top}")',
        '  (VENDOR "hilo-corner")',
        '  (PROGRAM "hilo-corner sdf")',
        f"  (VOLTAGE {corner.vdd:g}::{corner.vdd:g})",
        '  (PROCESS "tt")',
        f"  (TEMPERATURE {corner.temperature:g}::{corner.temperature:g})",
        "  (DIVIDER /)",
        "  (TIMESCALE 1ns)",
    ]
    by_instance: dict[str, list[IoPath]] = {}
    for path in paths:
        by_instance.setdefault(path.instance, []).append(path)
    for instance, group in by_instance.items():
        lines += [
            "  (CELL",
            f'    (CELLTYPE "{group[0].cell}")',
            f"    (INSTANCE {sdf_name(instance)})",
            "    (DELAY",
            "      (ABSOLUTE",
            *(f"        (IOPATH {p.input_pin} {p.output_pin} {value(p.rise)} {value(p.fall)})" for p in group),
            "      )",
            "    )",
            "  )",
        ]
    return "\n".join(lines + [")"]) + "\n"


def write_sdf(
    netlist: Netlist, model: LibraryModel, corner: Condition, output: Path, boundary: Boundary = Boundary(),
    extrapolated: bool = False,
) -> list[IoPath]:
    paths = iopaths(netlist, model, corner, boundary)
    write_atomic(output, render_sdf(netlist, paths, corner, boundary, extrapolated))
    return paths
