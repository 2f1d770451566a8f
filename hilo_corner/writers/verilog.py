"""Verilog timing models of the cells: the Liberty function plus specify path delays at one corner.

A specify block holds one number per edge, so each arc is reduced to its table value at a stated
nominal point: the middle entry of both indices of the corner's written grid (index_1 and index_2 at size // 2), which
each line states in a comment. No interpolation: the value is an entry the Liberty file carries too, so the two can be
compared by eye. For timing that follows the
real loads and transitions use the SDF writer, which overrides these numbers.
"""
from __future__ import annotations

from hilo_corner.logic import parse_function
from hilo_corner.model import LibraryModel
from hilo_corner.sample import Condition
from hilo_corner.writers import EXTRAPOLATION_NOTE, checked_table

NANOSECOND = 1e-9
# Verilog polarity of each Liberty timing sense: -=> inverting, +=> following, => either.
_POLARITY = {"negative_unate": "-=>", "positive_unate": "+=>", "non_unate": "=>"}


def nominal_index(size: int) -> int:
    return size // 2


def render_verilog(
    model: LibraryModel, corner: Condition, cells: list[str] | None = None, extrapolated: bool = False
) -> str:
    lines = [
        f"// hilo-corner: cell timing models at {corner.vdd} V, {corner.temperature} C (corner {corner.name}).",
        "// Path delays are table entries at the middle input transition and middle load of each arc.",
        *([f"// {EXTRAPOLATION_NOTE}."] if extrapolated else []),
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
                f"  // at {rise_table.index_1[i] / NANOSECOND:.4g} ns, {rise_table.index_2[j] * 1e15:.4g} fF"
            )
        lines += ["  endspecify", "endmodule", "`endcelldefine", ""]
    return "\n".join(lines)
