"""Liberty writer: one (V, T) corner, the header matching the shipped library's units and thresholds."""
from __future__ import annotations

import re
from dataclasses import dataclass
from functools import cache
from pathlib import Path

import jinja2
import numpy as np

from hilo_corner.grids import GRID_RULE
from hilo_corner.kit import LibertyHeader, group_text
from hilo_corner.measure.arcs import TABLE_KINDS
from hilo_corner.model import ArcModel, LibraryModel
from hilo_corner.sample import Condition, LeftOut
from hilo_corner.fit.tables import resample
from hilo_corner.writers import (
    EXTRAPOLATION_NOTE,
    SUPPLY_PINS,
    TRANSITION_KINDS,
    WrittenTable,
    checked_capacitance,
    checked_table,
    checked_training_table,
)

# Every written grid is 7 x 7 but for the rows a sample leaves out; a table names the template of its own size
# (yosys-abc asserts on a table whose index_1 is not its template's length), and every file of a corner declares the
# templates of every cut in the sample, so the merge, which keeps the first file's header, keeps them all.
GRID_SIZE = 7
# In the library name too: a timer's report shows the name, never the file's comments.
EXTRAPOLATED_SUFFIX = "_extrapolated"
# An extrapolated file's first comment gives the margins it was written within, from here on (merge keeps it).
PAST_THE_FIT = " Written past the fit within the model's "
SQUARE_MICRONS = 1e-12
MAX_CAPACITANCE_RULE = (
    "per output pin, the load at which the output transition first reaches this corner's default_max_transition, "
    "over every arc, edge and written input transition of the pin; the largest characterised load if it never does."
)
MAX_CAPACITANCE_POINTS = 200  # loads sampled, geometric over the training loads, to find where max_transition is reached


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


def library_name(library: str, corner: Condition, extrapolated: bool = False) -> str:
    return f"hilo_{library}__{corner.name}" + (EXTRAPOLATED_SUFFIX if extrapolated else "")


def liberty_function(function: str) -> str:
    return function if function.startswith("(") else f"({function})"


def left_out_from(left_out: tuple[LeftOut, ...], arc: ArcModel, corner: Condition, rows: int) -> LeftOut | None:
    """The entry of `left_out` that cuts this arc's timing group at the corner (the earliest cut), or None."""
    cuts = [c for c in left_out if c.covers(arc.cell, arc.related_pin, corner) and c.from_index_1 < rows]
    return min(cuts, key=lambda c: c.from_index_1, default=None)


def written_tables(
    model: LibraryModel, cell: str, arc: ArcModel, corner: Condition, left_out: tuple[LeftOut, ...]
) -> tuple[dict[str, WrittenTable], LeftOut | None]:
    """The arc's four tables at the corner, all stopping short of a left-out row (a timing group's tables share
    one grid), and the cut that applied. At a training node nothing is cut: a box leaves out what the model carries
    between nodes, and at a node the table is the measured one."""
    tables = {kind: checked_table(model, cell, arc, kind, corner) for kind in TABLE_KINDS}
    node = corner.vdd in model.grid.vdd and corner.temperature in model.grid.temperature
    cut = None if node else left_out_from(left_out, arc, corner, len(tables["cell_rise"].index_1))
    if cut is None:
        return tables, None
    keep = cut.from_index_1
    return {kind: WrittenTable(t.index_1[:keep], t.index_2, t.values[:keep]) for kind, t in tables.items()}, cut


def template_name(rows: int, columns: int = GRID_SIZE) -> str:
    return f"del_1_{rows}_{columns}"


def table_templates(left_out: tuple[LeftOut, ...]) -> list[dict]:
    """The lookup-table templates a file declares: the full grid's and one per row count a cut leaves."""
    rows = sorted({GRID_SIZE, *(c.from_index_1 for c in left_out if c.from_index_1 < GRID_SIZE)}, reverse=True)
    return [
        {"name": template_name(n), "index_1": ", ".join(str(i + 1) for i in range(n)), "index_2": ", ".join(str(i + 1) for i in range(GRID_SIZE))}
        for n in rows
    ]


def _table_view(kind: str, table: WrittenTable, units: Units) -> dict:
    return {
        "kind": kind,
        "template": template_name(len(table.index_1), len(table.index_2)),
        "index_1": _numbers(table.index_1, units.time),
        "index_2": _numbers(table.index_2, units.capacitance),
        "rows": [_numbers(row, units.time) for row in table.values],
    }


def max_capacitance(
    model: LibraryModel, cell: str, arcs: list[ArcModel], corner: Condition, written_index_1: dict[str, tuple[float, ...]],
) -> float:
    """The load at which the output transition first reaches the corner's default_max_transition, over every arc,
    edge and input transition written for it (`written_index_1`, arc label -> index_1: a left-out row is not written,
    so it does not set the limit); the largest training load if it never does."""
    loads = np.geomspace(arcs[0].loads[0], arcs[0].loads[-1], MAX_CAPACITANCE_POINTS)
    rows = []
    for arc in arcs:
        for kind in TRANSITION_KINDS:
            training = checked_training_table(model, cell, arc, kind, corner)
            rows += list(resample(training.values, training.index_1, training.index_2, written_index_1[arc.label], loads))
    return load_limit(rows, loads, model.corner_grid(corner).default_max_transition)


def load_limit(rows: list[np.ndarray], loads: np.ndarray, target: float) -> float:
    """The smallest load at which any row (an output transition over ascending `loads`) reaches `target`, the first
    load where one is there already; the largest load where none does."""
    crossings = []
    for row in rows:
        over = np.flatnonzero(np.asarray(row) >= target)
        if over.size:
            k = over[0]
            # transition is close to affine in load: interpolate the crossing linearly
            crossings.append(float(np.interp(target, row[k - 1 : k + 1], loads[k - 1 : k + 1])) if k > 0 else float(loads[0]))
    return min(crossings, default=float(loads[-1]))


def _left_out_note(cut: LeftOut, tables: dict[str, WrittenTable], full: int, units: Units) -> str:
    return (
        f"index_1 stops at {tables['cell_rise'].index_1[-1] / units.time:.7g} (its first {cut.from_index_1} of {full} values): the "
        f"slower input transitions are left out, the model cannot carry {cut.kind} there (GAPS.md {cut.gap}, its "
        f"measured error); related pin max_transition stops there too"
    )


def render_liberty(
    model: LibraryModel, header: LibertyHeader, library: str, cells: list[str], corner: Condition, extrapolated: bool,
    left_out: tuple[LeftOut, ...] = (),
) -> str:
    """One corner's Liberty; `left_out` (the sample's) cuts the timing groups the model cannot carry there."""
    units = Units.of(header)
    cell_views = []
    for name in cells:
        cell = model.cells[name]
        grid = model.corner_grid(corner).cells[name]
        written = {arc.label: written_tables(model, name, arc, corner, left_out) for arc in cell.arcs}
        # an input's max_transition: the corner's largest input transition, or the last one written for its arcs
        slowest = {
            pin: min([grid.index_1[-1], *(written[a.label][0]["cell_rise"].index_1[-1] for a in cell.arcs if a.related_pin == pin)])
            for pin in cell.pins
        }
        inputs = []
        for pin in cell.pins:
            rise, fall = checked_capacitance(model, name, pin, corner)
            inputs.append({
                "name": pin,
                "capacitance": f"{0.5 * (rise + fall) / units.capacitance:.7g}",
                "rise_capacitance": f"{rise / units.capacitance:.7g}",
                "fall_capacitance": f"{fall / units.capacitance:.7g}",
                "max_transition": f"{slowest[pin] / units.time:.7g}",
            })
        outputs = []
        for out_pin, function in cell.function.items():
            arcs = [a for a in cell.arcs if a.output_pin == out_pin]
            outputs.append({
                "name": out_pin,
                "function": liberty_function(function),
                "max_capacitance": f"{max_capacitance(model, name, arcs, corner, {a.label: written[a.label][0]['cell_rise'].index_1 for a in arcs}) / units.capacitance:.7g}",
                "arcs": [
                    {
                        "related_pin": arc.related_pin,
                        "timing_sense": arc.timing_sense,
                        "note": _left_out_note(cut, tables, len(grid.index_1), units) if cut else "",
                        "tables": [_table_view(kind, tables[kind], units) for kind in TABLE_KINDS],
                    }
                    for arc in arcs
                    for tables, cut in (written[arc.label],)
                ],
            })
        cell_views.append({"name": name, "area": f"{cell.area / SQUARE_MICRONS:.6g}", "inputs": inputs, "outputs": outputs})
    grids = model.corner_grid(corner)
    comment = (
        f"hilo-corner: {', '.join(cells)} at {corner.vdd} V, {corner.temperature} C (corner {corner.name}). "
        f"Tables: the arc's three-region unified logical-effort delay times the ratio measured at each training node, "
        f"carried in log and joined by cubic splines, all from our own ngspice runs on {model.kit} {model.process}, "
        f"fitted {model.vdd_range[0]}..{model.vdd_range[1]} V, {model.temperature_range[0]}..{model.temperature_range[1]} C. "
        f"Index grids: {GRID_RULE} Here: {grids.source}. "
        f"max_capacitance: {MAX_CAPACITANCE_RULE}"
    )
    if extrapolated:
        comment += f"{PAST_THE_FIT}{model.margins.summary()}. {EXTRAPOLATION_NOTE}."
    header_view = {
        **header.__dict__,
        "time_unit_text": {1e-9: "1ns", 1e-12: "1ps"}[header.time_unit],
        "capacitance_unit_text": {1e-12: "pf", 1e-15: "ff"}[header.capacitance_unit],
    }
    return _template().render(
        comment=comment,
        library_name=library_name(library, corner, extrapolated),
        extrapolation_note=EXTRAPOLATION_NOTE if extrapolated else "",
        header=header_view,
        default_max_transition=f"{grids.default_max_transition / units.time:.7g}",
        corner=corner,
        voltage_map=[(pin, corner.vdd if powered else 0.0) for pin, powered in SUPPLY_PINS],
        templates=table_templates(left_out),
        cells=cell_views,
    ) + "\n"


def merge_liberty(files: list[Path], corner: Condition) -> str:
    """One library per corner from per-cell files: the first file's header, every file's cells once.

    The header carries the extrapolation marks (library name, operating_conditions), so they are kept.
    """
    headers, cells = [], {}
    for path in files:
        text = path.read_text()
        start = text.find("\n    cell (")
        if start < 0 or f'operating_conditions ("{corner.name}")' not in text[:start]:
            raise ValueError(f"{path} is not a per-cell Liberty file of corner {corner.name} written by hilo-corner")
        headers.append(text[:start])
        for match in re.finditer(r'\n    cell \("([^"]+)"\)', text):
            if match.group(1) in cells:
                raise ValueError(f"cell {match.group(1)} given twice to the merge of {corner.name} (again in {path})")
            cells[match.group(1)] = group_text(text, match.start() + 1)
    if any(h.split("\n", 1)[1] != headers[0].split("\n", 1)[1] for h in headers):
        raise ValueError(f"per-cell Liberty files of {corner.name} disagree in their headers (one extrapolated, one not?)")
    first = headers[0].split("\n", 1)[0]
    marked = first[first.index(PAST_THE_FIT):].removesuffix(" */") if EXTRAPOLATION_NOTE in headers[0] else ""
    comment = f"/* hilo-corner: merged library for corner {corner.name} ({len(cells)} cells).{marked} */"
    return "\n".join([comment, headers[0].split("\n", 1)[1], *cells.values(), "}"]) + "\n"
