"""Planted faults: a written Liberty made wrong on purpose must fail the value checks on that arc or pin."""
from __future__ import annotations

import re
from dataclasses import dataclass

import numpy as np

from hilo_corner.charter import entry_passes
from hilo_corner.kit import group_text
from hilo_corner.verify.written import WrittenLibrary, as_array

CAPACITANCE_FACTOR = 1000.0


@dataclass(frozen=True)
class Fault:
    name: str
    cell: str
    pin: str  # related pin of the arc, or the input pin
    text: str  # the faulty Liberty


def _cell_span(text: str, cell: str) -> tuple[int, int]:
    start = text.index(f'cell ("{cell}")')
    return start, start + len(group_text(text, start))


def swap_rise_fall(text: str, cell: str, related_pin: str) -> str:
    """cell_rise and cell_fall exchanged in the one timing group of the arc."""
    start, end = _cell_span(text, cell)
    body = text[start:end]
    timing = re.search(rf'timing \(\) \{{\s*related_pin : "{related_pin}";', body)
    t0 = timing.start()
    t1 = t0 + len(group_text(body, t0))
    group = body[t0:t1].replace("cell_rise (", "@@").replace("cell_fall (", "cell_rise (").replace("@@", "cell_fall (")
    return text[:start] + body[:t0] + group + body[t1:] + text[end:]


def scale_capacitance(text: str, cell: str, pin: str, factor: float = CAPACITANCE_FACTOR) -> str:
    """capacitance, rise_capacitance and fall_capacitance of one input pin multiplied by factor."""
    start, end = _cell_span(text, cell)
    body = text[start:end]
    p0 = body.index(f'pin ("{pin}")')
    p1 = p0 + len(group_text(body, p0))
    group = re.sub(
        r"((?:rise_|fall_)?capacitance : )([-+0-9.eE]+);", lambda m: f"{m.group(1)}{float(m.group(2)) * factor:.7g};", body[p0:p1]
    )
    return text[:start] + body[:p0] + group + body[p1:] + text[end:]


def most_asymmetric_arc(written: WrittenLibrary) -> tuple[str, str]:
    """The arc whose cell_rise and cell_fall differ beyond the check's allowance on the most entries."""
    def count(arc) -> int:
        rise, fall = as_array(arc.tables["cell_rise"]), as_array(arc.tables["cell_fall"])
        return int(np.sum(~entry_passes(rise, fall)))

    key, _ = max(written.arcs.items(), key=lambda item: count(item[1]))
    return key


def plant_faults(text: str, written: WrittenLibrary) -> list[Fault]:
    cell, related = most_asymmetric_arc(written)
    cap_cell, cap_pin = sorted(written.capacitance)[0]
    return [
        Fault("cell_rise and cell_fall swapped", cell, related, swap_rise_fall(text, cell, related)),
        Fault(f"capacitance x{CAPACITANCE_FACTOR:g}", cap_cell, cap_pin, scale_capacitance(text, cap_cell, cap_pin)),
    ]
