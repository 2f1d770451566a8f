"""Deliberate test bugs in a written Liberty: each function below makes a copy of the file's text wrong on purpose
(a table, a sense, a capacitance or a unit), and the value checks must catch it on that arc or pin
(tests/test_faults.py, tests/test_bench.py). Test code only: nothing in hilo_corner/ can plant a fault."""
from __future__ import annotations

import re
from dataclasses import dataclass

import numpy as np

from hilo_corner.charter import entry_passes
from hilo_corner.kit import group_text
from hilo_corner.verify.written import WrittenLibrary, as_array

CAPACITANCE_FACTOR = 1000.0
# A fault is judged on the corners and middle of each table (the last row and column of a table of any size: a
# left-out row shortens some): a wrong table, sense or unit shows there, and the bench runs 18 decks a fault
# instead of 98.
FAULT_ENTRIES = [(i, j) for i in (0, 3, -1) for j in (0, 3, -1)]


@dataclass(frozen=True)
class Fault:
    name: str
    cell: str
    pin: str  # related pin of the arc, or the input pin
    text: str  # the faulty Liberty
    on_pin: bool = False  # judged by the pin capacitance check, else by the table entries of the arc
    library_wide: bool = False  # a slip every arc carries alike (a unit): caught on every arc, not on one


def _cell_span(text: str, cell: str) -> tuple[int, int]:
    start = text.index(f'cell ("{cell}")')
    return start, start + len(group_text(text, start))


def _timing_span(text: str, cell: str, related_pin: str) -> tuple[int, int]:
    start, end = _cell_span(text, cell)
    timing = re.search(rf'timing \(\) \{{\s*related_pin : "{related_pin}";', text[start:end])
    t0 = start + timing.start()
    return t0, t0 + len(group_text(text, t0))


def swap_rise_fall(text: str, cell: str, related_pin: str) -> str:
    """cell_rise and cell_fall exchanged in the one timing group of the arc."""
    t0, t1 = _timing_span(text, cell, related_pin)
    group = text[t0:t1].replace("cell_rise (", "@@").replace("cell_fall (", "cell_rise (").replace("@@", "cell_fall (")
    return text[:t0] + group + text[t1:]


def flip_timing_sense(text: str, cell: str, related_pin: str) -> str:
    """negative_unate and positive_unate exchanged in the one timing group of the arc."""
    t0, t1 = _timing_span(text, cell, related_pin)
    flipped = {"negative_unate": "positive_unate", "positive_unate": "negative_unate"}
    group = re.sub(r"(negative|positive)_unate", lambda m: flipped[m.group(0)], text[t0:t1], count=1)
    return text[:t0] + group + text[t1:]


def _replace_once(text: str, pattern: str, statement: str) -> str:
    changed = re.sub(pattern, statement, text, count=1)
    if changed == text:
        raise ValueError(f"no statement matching {pattern!r} that differs from {statement!r}")
    return changed


def set_time_unit(text: str, unit: str) -> str:
    """time_unit restated (1ns -> 1ps), every number left as it was: every time in the file is off by the ratio."""
    return _replace_once(text, r'time_unit : "[^"]*";', f'time_unit : "{unit}";')


def set_capacitance_unit(text: str, unit: str) -> str:
    """capacitive_load_unit restated (pf -> ff), every number left as it was: every load and pin capacitance is off."""
    return _replace_once(text, r"capacitive_load_unit \([^)]*\);", f'capacitive_load_unit (1.0, "{unit}");')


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


def invert_function_input(text: str, cell: str, output_pin: str, input_pin: str) -> str:
    """A deliberate test bug: every literal of `input_pin` in one output pin's function negated (a prefix `!` taken
    off or put on), so nand2_1's "(!A) | (!B)" reads "(A) | (!B)"; the DC vectors must catch it on that cell and pin."""
    start, end = _cell_span(text, cell)
    body = text[start:end]
    p0 = body.index(f'pin ("{output_pin}")')
    p1 = p0 + len(group_text(body, p0))
    literal = re.compile(rf"(!?)\b{re.escape(input_pin)}\b")

    def inverted(function: re.Match[str]) -> str:
        flipped = literal.sub(lambda m: input_pin if m.group(1) else f"!{input_pin}", function.group(2))
        return function.group(1) + flipped + function.group(3)

    # power_down_function and the like end in "function" too: only the pin's own attribute is changed
    pin = body[p0:p1]
    faulty = re.sub(r'((?<!\w)function : ")([^"]*)(";)', inverted, pin, count=1)
    if faulty == pin:
        raise ValueError(f"{cell} pin {output_pin} has no function naming {input_pin}")
    return text[:start] + body[:p0] + faulty + body[p1:] + text[end:]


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
    first_cell, first_pin = sorted(written.arcs)[0]
    return [
        Fault("cell_rise and cell_fall swapped", cell, related, swap_rise_fall(text, cell, related)),
        Fault(f"capacitance x{CAPACITANCE_FACTOR:g}", cap_cell, cap_pin, scale_capacitance(text, cap_cell, cap_pin), on_pin=True),
        Fault("timing_sense flipped", first_cell, first_pin, flip_timing_sense(text, first_cell, first_pin)),
        # library-wide slips: every arc is off alike
        Fault("time_unit 1ps for 1ns", first_cell, first_pin, set_time_unit(text, "1ps"), library_wide=True),
        Fault("capacitive_load_unit ff for pf", first_cell, first_pin, set_capacitance_unit(text, "ff"), library_wide=True),
    ]


def scale_max_capacitance(text: str, cell: str, pin: str, factor: float) -> str:
    """max_capacitance of one output pin multiplied by factor: a deliberate test bug the limits check must catch."""
    start, end = _cell_span(text, cell)
    body = text[start:end]
    p0 = body.index(f'pin ("{pin}")')
    p1 = p0 + len(group_text(body, p0))
    group = re.sub(r"(max_capacitance : )([-+0-9.eE]+);", lambda m: f"{m.group(1)}{float(m.group(2)) * factor:.7g};", body[p0:p1], count=1)
    if group == body[p0:p1]:
        raise ValueError(f"cell {cell} pin {pin} states no max_capacitance")
    return text[:start] + body[:p0] + group + body[p1:] + text[end:]
