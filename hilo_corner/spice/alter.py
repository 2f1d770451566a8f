"""The commands that turn a loaded circuit into another point of the same template, without ngspice's `reset`.

`alterparam` takes effect only through `reset`, which parses the deck again and expands every transistor's model
bins at every run, a sizeable share of an arc run's time. A deck that writes its values
as numbers (no `.param`) differs from the loaded one only in source waveforms, element values, measures, options
and the analysis; `alter` changes the first two in place, `meas` reads the rest from the run's own numbers, and
temperature and options are set before each run. Runs reached this way measure what batch ngspice measures on
each point's own deck to the last digit it prints (inv_1, nand2_1 and clkbuf_8 decks through changes of supply,
temperature, load, ramp and window; tests/test_alter.py).
"""
from __future__ import annotations

import re

# A deck line that names a param keeps its value out of reach of alter: such circuits go through reset.
PARAM_LINE = re.compile(r"^\s*\.param\b", re.IGNORECASE | re.MULTILINE)
MEASURE_LINE = re.compile(r"^\s*\.meas(ure)?\s", re.IGNORECASE)
# Lines a run sets itself: its options and temperature (`option`) and its analysis (the run's command).
RUN_LINE = re.compile(r"^\s*\.(option|options|tran|dc|op|ac|end)\b", re.IGNORECASE)
PWL = re.compile(r"\bpwl\s*\((?P<values>[^)]*)\)", re.IGNORECASE)
# Elements whose value alter sets: independent sources by their dc value or pwl list, passive parts by value.
SOURCES = ("v", "i")
PASSIVES = ("c", "r", "l")


class NotAlterable(ValueError):
    """A point's deck differs from the loaded circuit where alter cannot reach; the message names the line."""


def alterable(deck_text: str) -> bool:
    """A deck written in numbers: its points can be reached by point_commands."""
    return not PARAM_LINE.search(deck_text)


def without_measures(deck_text: str) -> str:
    """The deck as loaded: its `.meas` lines run as commands after each analysis, from the point's own deck."""
    return "".join(line for line in deck_text.splitlines(keepends=True) if not MEASURE_LINE.match(line))


def _option_names(line: str) -> list[str]:
    return sorted(word.split("=")[0].lower() for word in line.split()[1:])


def _alter(line: str) -> str:
    words = line.split()
    name = words[0].lower()
    pwl = PWL.search(line)
    if name.startswith(SOURCES) and pwl:
        return f"alter @{name}[pwl] = [ {' '.join(pwl['values'].split())} ]"
    if name.startswith(SOURCES) and len(words) == 4:
        return f"alter {name} dc = {words[3]}"
    if name.startswith(PASSIVES) and len(words) == 4:
        return f"alter {name} = {words[3]}"
    raise NotAlterable(f"alter cannot set '{line.strip()}'")


def point_commands(current: str, deck: str) -> tuple[list[str], list[str]]:
    """(alter commands, meas commands) that make a circuit now at the point of deck `current` (a deck of the same
    template and circuit) run `deck`: element lines that differ are altered, every measure runs as a command."""
    before, after = current.splitlines(), deck.splitlines()
    if len(before) != len(after):
        raise NotAlterable(f"it has {len(after)} lines against the loaded circuit's {len(before)}")
    alters, measures = [], []
    for number, (old, new) in enumerate(zip(before, after), 1):
        if MEASURE_LINE.match(new):
            measures.append(new.strip()[1:])
        elif new.lstrip().startswith("*") or old == new:
            continue
        elif RUN_LINE.match(new):
            if new.lower().lstrip().startswith(".option") and _option_names(new) != _option_names(old):
                raise NotAlterable(f"line {number} sets other options than the loaded circuit: '{new.strip()}'")
        else:
            try:
                alters.append(_alter(new))
            except NotAlterable as error:
                raise NotAlterable(f"line {number}: {error}") from None
    return alters, measures
