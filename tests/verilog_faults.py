"""Deliberate test bugs in a written Verilog: each function below makes a copy of the file's text wrong on purpose (a
delay scaled, a polarity flipped, a specify line or a stated value removed or garbled), and the Verilog check
(hilo_corner/verify/verilog_check.py) must catch it: a wrong number by value on that path, a removed or garbled input
as an error (tests/test_verilog_check.py). Test code only: nothing in hilo_corner/ can plant a fault."""
from __future__ import annotations

import re

_PAIR = re.compile(r"= \(([-0-9.]+), ([-0-9.]+)\);")


def _module_span(text: str, cell: str) -> tuple[int, int]:
    start = text.index(f"module {cell} (")
    return start, text.index("endmodule", start)


def path_line(text: str, cell: str, related_pin: str) -> tuple[int, int]:
    """The span of the specify line of `related_pin` in the module of `cell`."""
    start, end = _module_span(text, cell)
    match = re.compile(rf"^    \({re.escape(related_pin)} [-+]?=> \w+\) = .*$", re.MULTILINE).search(text, start, end)
    if match is None:
        raise ValueError(f"no specify line from {related_pin} in module {cell}")
    return match.start(), match.end()


def _edit_line(text: str, cell: str, related_pin: str, edit) -> str:
    start, end = path_line(text, cell, related_pin)
    changed = edit(text[start:end])
    if changed == text[start:end]:
        raise ValueError(f"the edit left the specify line from {related_pin} in {cell} as it was")
    return text[:start] + changed + text[end:]


def scale_delay(text: str, cell: str, related_pin: str, edge: str, factor: float) -> str:
    """The path's rise (first) or fall (second) delay multiplied by `factor`, everything else as written."""
    def edit(line: str) -> str:
        rise, fall = (float(v) for v in _PAIR.search(line).groups())
        rise, fall = (rise * factor, fall) if edge == "rise" else (rise, fall * factor)
        return _PAIR.sub(f"= ({rise:.4f}, {fall:.4f});", line, count=1)
    return _edit_line(text, cell, related_pin, edit)


def flip_polarity(text: str, cell: str, related_pin: str) -> str:
    """-=> and +=> exchanged on the path."""
    return _edit_line(text, cell, related_pin, lambda line: re.sub(r" ([-+])=> ", lambda m: " +=> " if m[1] == "-" else " -=> ", line, count=1))


def remove_path(text: str, cell: str, related_pin: str) -> str:
    start, end = path_line(text, cell, related_pin)
    return text[:start] + text[end + 1:]


def garble_path(text: str, cell: str, related_pin: str) -> str:
    """The pair written as one number: a line no reader of the file can time."""
    return _edit_line(text, cell, related_pin, lambda line: _PAIR.sub(r"= \1;", line, count=1))


def remove_stimulus(text: str, cell: str, related_pin: str) -> str:
    """The stated input transition and load removed from the path's line."""
    return _edit_line(text, cell, related_pin, lambda line: line.split("  //")[0])


def remove_stated(text: str, name: str) -> str:
    """A `// name = value` line of the header removed."""
    changed = re.sub(rf"^// {re.escape(name)} = .*\n", "", text, count=1, flags=re.MULTILINE)
    if changed == text:
        raise ValueError(f"the header states no {name}")
    return changed


def garble_stated(text: str, name: str) -> str:
    """A `// name = value` line of the header with its value made unreadable."""
    changed = re.sub(rf"^(// {re.escape(name)} = ).*$", r"\1one", text, count=1, flags=re.MULTILINE)
    if changed == text:
        raise ValueError(f"the header states no {name}")
    return changed
