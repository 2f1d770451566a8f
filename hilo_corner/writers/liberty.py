"""Liberty writer: one (V, T) corner, the header matching the shipped library's units and thresholds."""
from __future__ import annotations

import re
from dataclasses import dataclass
from functools import cache
from pathlib import Path

import jinja2

from hilo_corner.kit import LibertyHeader, group_text
from hilo_corner.measure.arcs import TABLE_KINDS
from hilo_corner.model import LibraryModel
from hilo_corner.sample import Condition

TEMPLATE_NAME = "del_1_7_7"
SQUARE_MICRONS = 1e-12


@cache
def _template() -> jinja2.Template:
    loader = jinja2.FileSystemLoader(Path(__file__).resolve().parent)
    return jinja2.Environment(loader=loader, undefined=jinja2.StrictUndefined).get_template("liberty.lib.j2")


@dataclass(frozen=True)
class Units:
    """Liberty units of the shipped header; SI values are divided by these at write time only."""
    time: float
    capacitance: float

    @staticmethod
    def of(header: LibertyHeader) -> Units:
        return Units(header.time_unit, header.capacitance_unit)


def _numbers(values, unit: float) -> str:
    return ", ".join(f"{v / unit:.7g}" for v in values)


def library_name(library: str, corner: Condition) -> str:
    return f"hilo_{library}__{corner.name}"


def liberty_function(function: str) -> str:
    return function if function.startswith("(") else f"({function})"


def render_liberty(
    model: LibraryModel, header: LibertyHeader, library: str, cells: list[str], corner: Condition, extrapolated: bool
) -> str:
    units = Units.of(header)
    cell_views = []
    for name in cells:
        cell = model.cells[name]
        inputs = []
        for pin, cap in cell.pins.items():
            rise, fall = cap.at(corner)
            inputs.append({
                "name": pin,
                "capacitance": f"{0.5 * (rise + fall) / units.capacitance:.7g}",
                "rise_capacitance": f"{rise / units.capacitance:.7g}",
                "fall_capacitance": f"{fall / units.capacitance:.7g}",
                "max_transition": f"{max(cell.arcs[0].input_transitions) / units.time:.7g}",
            })
        outputs = []
        for out_pin, function in cell.function.items():
            arcs = [a for a in cell.arcs if a.output_pin == out_pin]
            outputs.append({
                "name": out_pin,
                "function": liberty_function(function),
                "max_capacitance": f"{max(arcs[0].loads) / units.capacitance:.7g}",
                "arcs": [
                    {
                        "related_pin": arc.related_pin,
                        "timing_sense": arc.timing_sense,
                        "tables": [
                            {
                                "kind": kind,
                                "index_1": _numbers(arc.input_transitions, units.time),
                                "index_2": _numbers(arc.loads, units.capacitance),
                                "rows": [_numbers(row, units.time) for row in model.table(arc, kind, corner)],
                            }
                            for kind in TABLE_KINDS
                        ],
                    }
                    for arc in arcs
                ],
            })
        cell_views.append({"name": name, "area": f"{cell.area / SQUARE_MICRONS:.6g}", "inputs": inputs, "outputs": outputs})
    comment = (
        f"hilo-corner: {', '.join(cells)} at {corner.vdd} V, {corner.temperature} C (corner {corner.name}); "
        f"tables: strong-inversion unified logical effort times a per-entry scale, plus the residual measured at "
        f"each training node, all from our own ngspice runs on {model.kit}, "
        f"fitted {model.vdd_range[0]}..{model.vdd_range[1]} V, {model.temperature_range[0]}..{model.temperature_range[1]} C."
    )
    if extrapolated:
        comment += " EXTRAPOLATION: this corner lies outside the fitted range."
    header_view = {
        **header.__dict__,
        "time_unit_text": {1e-9: "1ns", 1e-12: "1ps"}[header.time_unit],
        "capacitance_unit_text": {1e-12: "pf", 1e-15: "ff"}[header.capacitance_unit],
    }
    return _template().render(
        comment=comment,
        library_name=library_name(library, corner),
        header=header_view,
        default_max_transition=f"{header.default_max_transition / units.time:.7g}",
        corner=corner,
        template_name=TEMPLATE_NAME,
        placeholder_index=", ".join(str(i + 1) for i in range(7)),
        cells=cell_views,
    ) + "\n"


def merge_liberty(texts: list[str], corner: Condition) -> str:
    """One library per corner from per-cell files: the first file's header, every file's cells once."""
    headers, cells = [], {}
    for text in texts:
        headers.append(text[: text.index("\n    cell (")])
        for match in re.finditer(r'\n    cell \("([^"]+)"\)', text):
            if match.group(1) in cells:
                raise ValueError(f"cell {match.group(1)} given twice to the merge of {corner.name}")
            cells[match.group(1)] = group_text(text, match.start() + 1)
    if any(h.split("\n", 1)[1] != headers[0].split("\n", 1)[1] for h in headers):
        raise ValueError("per-cell Liberty files of one corner disagree in their headers")
    marked = " EXTRAPOLATION: this corner lies outside the fitted range." if any("EXTRAPOLATION" in h for h in headers) else ""
    comment = f"/* hilo-corner: merged library for corner {corner.name} ({len(cells)} cells).{marked} */"
    return "\n".join([comment, headers[0].split("\n", 1)[1], *cells.values(), "}"]) + "\n"
