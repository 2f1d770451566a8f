"""The structural Verilog Yosys writes (write_verilog -noattr -noexpr), read bit by bit.

Only what that writer emits is accepted: port and wire declarations, named-port cell instances and
bit-to-bit assigns. Anything else raises, so a netlist we cannot time is never silently half-read.
"""
from __future__ import annotations

import re
from dataclasses import dataclass
from pathlib import Path

_IDENT = r"(?:\\\S+\s|[A-Za-z_][A-Za-z0-9_$]*)"
_NET = rf"{_IDENT}\s*(?:\[\d+\])?"
_MODULE = re.compile(rf"\bmodule\s+({_IDENT})\s*\((.*?)\)\s*;(.*?)\bendmodule", re.S)
_DECL = re.compile(r"^\s*(input|output|inout|wire)\s+(?:\[(\d+):(\d+)\]\s+)?(.+?);", re.M)
_ASSIGN = re.compile(r"^\s*assign\s+(.+?)\s*=\s*(.+?)\s*;", re.M)
_INSTANCE = re.compile(rf"^\s*({_IDENT})\s*({_IDENT})\s*\((\s*\..*?)\)\s*;", re.M | re.S)
_PORT = re.compile(rf"\.({_IDENT})\s*\(\s*({_NET})?\s*\)")


def clean(name: str) -> str:
    """Identifier without Verilog escaping or stray blanks: \\foo[1]<space> -> foo[1] for escaped names."""
    name = re.sub(r"\s+", "", name)
    return name[1:] if name.startswith("\\") else name


@dataclass(frozen=True)
class Instance:
    name: str
    cell: str
    connections: dict[str, str]  # cell pin -> net (bit name, aliases resolved)


@dataclass(frozen=True)
class Netlist:
    top: str
    inputs: tuple[str, ...]  # bit names, e.g. a[0]
    outputs: tuple[str, ...]
    instances: tuple[Instance, ...]

    @property
    def cells(self) -> dict[str, int]:
        counts: dict[str, int] = {}
        for instance in self.instances:
            counts[instance.cell] = counts.get(instance.cell, 0) + 1
        return counts


def _bits(names: str, msb: str | None, lsb: str | None) -> list[str]:
    out = []
    for name in (clean(n) for n in names.split(",")):
        if msb is None:
            out.append(name)
        else:
            step = -1 if int(msb) >= int(lsb) else 1
            out.extend(f"{name}[{i}]" for i in range(int(msb), int(lsb) + step, step))
    return out


def parse_netlist(path: Path, top: str | None = None) -> Netlist:
    """Module `top`, or the first module in the file when top is None."""
    text = re.sub(r"/\*.*?\*/|//[^\n]*", "", path.read_text(), flags=re.S)
    found = next((m for m in _MODULE.finditer(text) if top is None or clean(m.group(1)) == top), None)
    if found is None:
        raise ValueError(f"{path}: no module {top or ''}".rstrip())
    top, body = clean(found.group(1)), found.group(3)
    ports: dict[str, list[str]] = {"input": [], "output": [], "inout": []}
    widths: dict[str, list[str]] = {}
    for kind, msb, lsb, names in _DECL.findall(body):
        bits = _bits(names, msb or None, lsb or None)
        for name in (clean(n) for n in names.split(",")):
            widths[name] = [b for b in bits if b == name or b.startswith(name + "[")]
        if kind in ports:
            ports[kind].extend(bits)
    if ports["inout"]:
        raise ValueError(f"{path}: inout ports are not timed here")

    # assign lhs = rhs joins two names of one net; the canonical name is the driving side.
    alias: dict[str, str] = {}
    for lhs, rhs in _ASSIGN.findall(body):
        if re.fullmatch(r"\d*'[bhd][0-9a-fA-FxXzZ]+", rhs.strip()):
            raise ValueError(f"{path}: constant {rhs.strip()} on {lhs.strip()} needs a tie cell the library lacks")
        left, right = _expand(lhs, widths), _expand(rhs, widths)
        if left is None or right is None or len(left) != len(right):
            raise ValueError(f"{path}: cannot read 'assign {lhs} = {rhs}'")
        alias.update(zip(left, right))

    def resolve(net: str) -> str:
        seen = set()
        while net in alias and net not in seen:
            seen.add(net)
            net = alias[net]
        return net

    instances = []
    for cell, name, connections in _INSTANCE.findall(body):
        if clean(cell) in ("module", "assign", "input", "output", "wire"):
            continue
        pins = {clean(pin): resolve(clean(net)) for pin, net in _PORT.findall(connections) if net}
        instances.append(Instance(clean(name), clean(cell), pins))
    return Netlist(
        top,
        tuple(ports["input"]),
        tuple(resolve(b) for b in ports["output"]),
        tuple(instances),
    )


def _expand(expression: str, widths: dict[str, list[str]]) -> list[str] | None:
    """A bit, a whole bus or a {concatenation} of those, most significant first."""
    expression = expression.strip()
    if expression.startswith("{") and expression.endswith("}"):
        parts = [_expand(p, widths) for p in expression[1:-1].split(",")]
        return None if any(p is None for p in parts) else [b for p in parts for b in p]
    name = clean(expression)
    if not re.fullmatch(r"[^\s{},']+", name):
        return None
    return [name] if name.endswith("]") else widths.get(name, [name])
