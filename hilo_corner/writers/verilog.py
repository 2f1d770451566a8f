"""Verilog timing models of the cells: the Liberty function plus specify path delays at one corner.

A specify block holds one number per edge, so each arc is reduced to its table value at a stated nominal point: the
middle entry of both indices of the corner's written grid (index_1 and index_2 are the corner's own, so the point
differs per arc and corner). No interpolation: the value is an entry the corner's Liberty carries too. For timing
that follows the real loads and transitions use the SDF writer, which overrides these numbers.

The file states what a reader needs to run each number again (hilo_corner/verify/verilog_check.py does, in ngspice):
its header gives the corner's supply and temperature exactly (Liberty's nom_voltage and nom_temperature), the level of
each supply pin (voltage_map) and the delay and slew thresholds and slew derate of the corner's Liberty, under their
Liberty names; each specify line ends with the input transition and load it was taken at, in seconds and farads at
full precision, named as Liberty's table variables.
"""
from __future__ import annotations

from hilo_corner.kit import THRESHOLD_ATTRIBUTES, LibertyHeader
from hilo_corner.logic import parse_function
from hilo_corner.model import LibraryModel
from hilo_corner.sample import Condition
from hilo_corner.writers import EXTRAPOLATION_NOTE, SUPPLY_PINS, checked_table

NANOSECOND = 1e-9
# Verilog polarity of each Liberty timing sense: -=> inverting, +=> following, => either.
_POLARITY = {"negative_unate": "-=>", "positive_unate": "+=>", "non_unate": "=>"}


def nominal_index(size: int) -> int:
    return size // 2


def _header(header: LibertyHeader, corner: Condition) -> list[str]:
    """The stated corner, supply levels, thresholds (percent of the supply) and derate, one `// name = value` each."""
    levels = [(pin, corner.vdd if powered else 0.0) for pin, powered in SUPPLY_PINS]
    return [
        f"// nom_voltage = {corner.vdd!r}",
        f"// nom_temperature = {corner.temperature!r}",
        *(f"// voltage_map {pin} = {level!r}" for pin, level in levels),
        *(f"// {name} = {header.thresholds[name]!r}" for name in THRESHOLD_ATTRIBUTES),
        f"// slew_derate_from_library = {header.slew_derate_from_library!r}",
    ]


def render_verilog(
    model: LibraryModel, header: LibertyHeader, corner: Condition, cells: list[str] | None = None, extrapolated: bool = False
) -> str:
    """`header` is the shipped Liberty header the corner's Liberty is written with: its thresholds and derate."""
    lines = [
        f"// hilo-corner: cell timing models at {corner.vdd} V, {corner.temperature} C (corner {corner.name}).",
        "// Each path delay is its arc's table entry at the middle input transition and middle load of the corner's",
        "// written grid, which its line states in seconds and farads. Thresholds are in percent of the supply.",
        *([f"// {EXTRAPOLATION_NOTE}."] if extrapolated else []),
        *_header(header, corner),
        "`timescale 1ns / 1ps",
        "",
    ]
    for name in cells or list(model.cells):
        cell = model.cells[name]
        outputs = list(cell.function)
        inputs = list(cell.pins)
        lines += [
            "`celldefine",
            f"module {name} ({', '.join(outputs + inputs)});",
            *(f"  output {pin};" for pin in outputs),
            *(f"  input {pin};" for pin in inputs),
            *(f"  assign {pin} = {parse_function(function).verilog()};" for pin, function in cell.function.items()),
            "  specify",
        ]
        for arc in cell.arcs:
            rise_table = checked_table(model, name, arc, "cell_rise", corner)
            i, j = nominal_index(len(rise_table.index_1)), nominal_index(len(rise_table.index_2))
            rise = rise_table.values[i, j]
            fall = checked_table(model, name, arc, "cell_fall", corner).values[i, j]
            lines.append(
                f"    ({arc.related_pin} {_POLARITY[arc.timing_sense]} {arc.output_pin}) = "
                f"({rise / NANOSECOND:.4f}, {fall / NANOSECOND:.4f});"
                f"  // input_net_transition = {float(rise_table.index_1[i])!r} s,"
                f" total_output_net_capacitance = {float(rise_table.index_2[j])!r} F"
            )
        lines += ["  endspecify", "endmodule", "`endcelldefine", ""]
    return "\n".join(lines)
