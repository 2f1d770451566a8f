"""Read back what we wrote: a Liberty file parsed with liberty-parser, values in SI units."""
from __future__ import annotations

from dataclasses import dataclass
from pathlib import Path

import numpy as np
from liberty.parser import parse_liberty

from hilo_corner.kit import TimingTable, library_units, read_table, unquote
from hilo_corner.measure.arcs import TABLE_KINDS


@dataclass(frozen=True)
class WrittenArc:
    cell: str
    related_pin: str
    output_pin: str
    tables: dict[str, TimingTable]


@dataclass(frozen=True)
class WrittenLibrary:
    path: Path
    capacitance: dict[tuple[str, str], tuple[float, float]]  # (cell, pin) -> (rise, fall) farads
    arcs: dict[tuple[str, str], WrittenArc]  # (cell, related pin)


def read_written(path: Path) -> WrittenLibrary:
    library = parse_liberty(path.read_text())
    time_unit, cap_unit = library_units(library)
    caps, arcs = {}, {}
    for cell in library.get_groups("cell"):
        name = unquote(cell.args[0])
        for pin in cell.get_groups("pin"):
            pin_name = unquote(pin.args[0])
            if unquote(pin["direction"]) == "input":
                caps[(name, pin_name)] = (float(pin["rise_capacitance"]) * cap_unit, float(pin["fall_capacitance"]) * cap_unit)
            for timing in pin.get_groups("timing"):
                related = unquote(timing["related_pin"])
                tables = {k: read_table(timing.get_group(k), time_unit, cap_unit) for k in TABLE_KINDS}
                arcs[(name, related)] = WrittenArc(name, related, pin_name, tables)
    return WrittenLibrary(path, caps, arcs)


def as_array(table: TimingTable) -> np.ndarray:
    return np.array(table.values)
