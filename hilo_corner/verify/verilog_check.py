"""The written Verilog checked by value: each specify path's (rise, fall) against ngspice runs of the kit's netlist at
the point the path's line states.

Neither OpenSTA nor Yosys times a specify block, so the file is played back in ngspice. Every stimulus comes from the
Verilog file alone, read strictly (a line it cannot read, or a field it lacks, is an error naming the file and line,
never a skip):
- the header's `// name = value` lines: the corner's supply and temperature (nom_voltage, nom_temperature), each
  supply pin's level (voltage_map), the delay and slew thresholds in percent of the supply and the slew derate, under
  Liberty's names, with Liberty's meaning (verify/bench.py's module doc);
- `timescale, which gives the specify numbers' unit;
- each module's ports, their directions and the `assign` of each output, whose function gives the side inputs'
  states as the bench sets them (every state that gives the path's polarity; the slowest is judged, as the
  characterisation writes it);
- each specify line: related pin, polarity (-=> inverting, +=> following), output, the (rise, fall) pair and the
  input transition and load it states it was taken at.
Every (output, input) pair the assign makes depend on each other must have its specify line.

The runs are the verification bench's (verify/bench.py with decks/verify_arc.sp.j2, which is not the
characterisation's deck): each path becomes the bench's arc with one-entry tables at the stated point, so a ramp of
that input transition drives the related pin into a capacitor of that load. Verilog's pair is (output rise, output
fall); each number is judged against the run of its own output edge, within the specification's unseen-entry
allowance (charter.entry_allowance), and the verdict fails when any one number of any path is outside it.
The file states no output transition: each edge's own delay stands in for it where the bench sizes a run's window
and time step, and a run whose output never crossed is run again in a window ten times longer (bench.run_bench).
"""
from __future__ import annotations

import math
import re
from dataclasses import dataclass
from pathlib import Path

from hilo_corner.charter import entry_passes, entry_score
from hilo_corner.kit import STANDARD_CELL_LIBRARY, TABLE_KINDS, THRESHOLD_ATTRIBUTES, Kit, TimingTable
from hilo_corner.logic import Expr, parse_verilog_expression, sensitising_states, state_name
from hilo_corner.measure.arcs import subckt_ports
from hilo_corner.spice.runner import RunSettings, RunStats
from hilo_corner.verify.bench import (
    EDGES,
    BenchArc,
    BenchError,
    BenchLibrary,
    CellWiring,
    Thresholds,
    bench_circuit,
    group_states,
    run_bench,
    shared_runs,
)

POLARITIES = {"-=>": False, "+=>": True}  # following the related pin, as bench.BenchArc.positive
TIME_UNITS = {"s": 1.0, "ms": 1e-3, "us": 1e-6, "ns": 1e-9, "ps": 1e-12, "fs": 1e-15}
_NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
_STATED = re.compile(rf"^// (nom_voltage|nom_temperature|slew_derate_from_library|\w+_threshold_pct_(?:rise|fall)"
                     rf"|voltage_map \w+) = ({_NUMBER})$")
_TIMESCALE = re.compile(r"^`timescale\s+(1|10|100)\s*(s|ms|us|ns|ps|fs)\s*/\s*(1|10|100)\s*(s|ms|us|ns|ps|fs)$")
_MODULE = re.compile(r"^module\s+(\w+)\s*\(([\w\s,]*)\)\s*;$")
_DIRECTION = re.compile(r"^(input|output)\s+(\w+(?:\s*,\s*\w+)*)\s*;$")
_ASSIGN = re.compile(r"^assign\s+(\w+)\s*=\s*(.+?)\s*;$")
_PATH = re.compile(
    rf"^\(\s*(\w+)\s*([-+]?=>)\s*(\w+)\s*\)\s*=\s*\(\s*({_NUMBER})\s*,\s*({_NUMBER})\s*\)\s*;"
    rf"\s*//\s*input_net_transition\s*=\s*({_NUMBER})\s*s\s*,\s*total_output_net_capacitance\s*=\s*({_NUMBER})\s*F$"
)
REQUIRED = ("nom_voltage", "nom_temperature", *THRESHOLD_ATTRIBUTES, "slew_derate_from_library")


class VerilogCheckError(BenchError):
    """A written Verilog file the check cannot read or run; the message names the file (and line)."""


@dataclass(frozen=True)
class SpecifyPath:
    """One specify line, in SI units: the output's rise and fall delay and the point they were taken at."""
    cell: str
    related_pin: str
    output_pin: str
    positive: bool  # +=>: the output follows the related pin
    rise: float  # seconds
    fall: float  # seconds
    input_transition: float  # seconds, as Liberty's index_1 (the thresholds and derate give the ramp)
    load: float  # farads
    line: int

    @property
    def name(self) -> str:
        return f"{self.cell} {self.related_pin} {'+=>' if self.positive else '-=>'} {self.output_pin}"

    def delay(self, edge: str) -> float:
        return self.rise if edge == "rise" else self.fall


@dataclass(frozen=True)
class VerilogModule:
    name: str
    ports: tuple[str, ...]
    inputs: tuple[str, ...]
    outputs: tuple[str, ...]
    functions: dict[str, Expr]  # output -> its assign
    paths: tuple[SpecifyPath, ...]


@dataclass(frozen=True)
class WrittenVerilog:
    """What the check takes from a written Verilog file."""
    path: Path
    vdd: float  # volts
    temperature: float  # Celsius
    supply: dict[str, float]  # supply pin -> volts
    thresholds: Thresholds
    time_unit: float  # seconds per specify unit
    modules: dict[str, VerilogModule]

    @property
    def paths(self) -> list[SpecifyPath]:
        return [p for m in self.modules.values() for p in m.paths]


# ---- reading the file ------------------------------------------------------------------------------------

def _finite(text: str, where: str) -> float:
    value = float(text)
    if not math.isfinite(value):
        raise VerilogCheckError(f"{where}: {text} is not a finite number")
    return value


def _header(lines: list[str], path: Path) -> tuple[dict[str, float], dict[str, float], float, int]:
    """(stated values, supply pin levels, seconds per specify unit, the line after `timescale)."""
    stated: dict[str, float] = {}
    supply: dict[str, float] = {}
    for number, line in enumerate(lines, 1):
        where = f"{path}:{number}"
        timescale = _TIMESCALE.match(line.strip())
        if timescale:
            missing = [name for name in REQUIRED if name not in stated]
            if missing or not supply:
                raise VerilogCheckError(f"{path}: the header states no {', '.join(missing or ['voltage_map'])}")
            return stated, supply, int(timescale[1]) * TIME_UNITS[timescale[2]], number
        stated_value = _STATED.match(line.strip())
        if stated_value:
            name, value = stated_value[1], _finite(stated_value[2], where)
            if name.startswith("voltage_map "):
                target, key = supply, name.split()[1]
            elif name in REQUIRED:
                target, key = stated, name
            else:
                raise VerilogCheckError(f"{where}: unknown stated value {name!r}")
            if key in target:
                raise VerilogCheckError(f"{where}: {name} stated twice")
            target[key] = value
        elif line.strip() and not line.startswith("//"):
            raise VerilogCheckError(f"{where}: cannot read {line.strip()!r} before `timescale")
        elif "=" in line:
            raise VerilogCheckError(f"{where}: cannot read the stated value {line.strip()!r}")
    raise VerilogCheckError(f"{path}: no `timescale line: the specify numbers have no unit")


def _thresholds(stated: dict[str, float]) -> Thresholds:
    def per_edge(kind: str) -> dict[str, float]:
        return {edge: stated[f"{kind}_pct_{edge}"] / 100.0 for edge in EDGES}

    return Thresholds(per_edge("input_threshold"), per_edge("output_threshold"), per_edge("slew_lower_threshold"),
                      per_edge("slew_upper_threshold"), stated["slew_derate_from_library"])


@dataclass
class _ModuleText:
    name: str
    ports: tuple[str, ...]
    line: int
    inputs: list[str]
    outputs: list[str]
    functions: dict[str, Expr]
    paths: list[SpecifyPath]
    specify: str = "before"  # before, inside, after


def _path(match: re.Match, module: _ModuleText, time_unit: float, path: Path, number: int) -> SpecifyPath:
    where = f"{path}:{number}"
    related, polarity, output = match[1], match[2], match[3]
    if polarity not in POLARITIES:
        raise VerilogCheckError(f"{where}: path ({related} {polarity} {output}) has no polarity; the check runs "
                                f"-=> and +=> paths only")
    rise, fall = (_finite(match[k], where) * time_unit for k in (4, 5))
    transition, load = _finite(match[6], where), _finite(match[7], where)
    if transition <= 0 or load < 0:
        raise VerilogCheckError(f"{where}: an input transition of zero or less, or a negative load, cannot be run")
    return SpecifyPath(module.name, related, output, POLARITIES[polarity], rise, fall, transition, load, number)


def _module_line(text: str, module: _ModuleText, time_unit: float, path: Path, number: int) -> None:
    """One line inside a module, read into `module`; anything not read is an error."""
    where = f"{path}:{number}"
    if module.specify == "inside":
        if text == "endspecify":
            module.specify = "after"
            return
        match = _PATH.match(text)
        if not match:
            raise VerilogCheckError(f"{where}: cannot read the specify line {text!r} (path, (rise, fall) and the "
                                    f"stated input_net_transition and total_output_net_capacitance)")
        module.paths.append(_path(match, module, time_unit, path, number))
        return
    direction, assign = _DIRECTION.match(text), _ASSIGN.match(text)
    if direction and module.specify == "before":
        pins = [p.strip() for p in direction[2].split(",")]
        (module.inputs if direction[1] == "input" else module.outputs).extend(pins)
    elif assign and module.specify == "before":
        if assign[1] in module.functions:
            raise VerilogCheckError(f"{where}: {assign[1]} assigned twice")
        try:
            module.functions[assign[1]] = parse_verilog_expression(assign[2])
        except ValueError as error:
            raise VerilogCheckError(f"{where}: {error}") from None
    elif text == "specify" and module.specify == "before":
        module.specify = "inside"
    else:
        raise VerilogCheckError(f"{where}: cannot read {text!r} in module {module.name}")


def _checked_module(module: _ModuleText, path: Path) -> VerilogModule:
    where = f"{path}:{module.line}: module {module.name}"
    declared = module.inputs + module.outputs
    if sorted(declared) != sorted(module.ports) or len(set(declared)) != len(declared):
        raise VerilogCheckError(f"{where}: ports ({', '.join(module.ports)}) are not each declared once as input or output")
    if module.specify != "after":
        raise VerilogCheckError(f"{where}: {'no endspecify' if module.specify == 'inside' else 'no specify block'}")
    unassigned = [p for p in module.outputs if p not in module.functions]
    stray = [p for p, f in module.functions.items() if p not in module.outputs or set(f.pins()) - set(module.inputs)]
    if unassigned or stray:
        raise VerilogCheckError(f"{where}: outputs {unassigned or stray} are not each assigned a function of the inputs")
    seen = set()
    for p in module.paths:
        if p.related_pin not in module.inputs or p.output_pin not in module.outputs:
            raise VerilogCheckError(f"{path}:{p.line}: path {p.related_pin} -> {p.output_pin} is not from an input to an output")
        if p.related_pin in seen:
            raise VerilogCheckError(f"{path}:{p.line}: a second path from {p.related_pin}: the bench runs one output per input")
        seen.add(p.related_pin)
    for output, function in module.functions.items():
        for pin in module.inputs:
            depends = bool(sensitising_states(function.liberty(), tuple(module.inputs), pin))
            if depends and not any((p.related_pin, p.output_pin) == (pin, output) for p in module.paths):
                raise VerilogCheckError(f"{where}: {output} depends on {pin} but no specify path times {pin} -> {output}")
    return VerilogModule(module.name, module.ports, tuple(module.inputs), tuple(module.outputs), dict(module.functions),
                         tuple(module.paths))


def read_written_verilog(path: Path) -> WrittenVerilog:
    """The file's corner, supply levels, thresholds and every module's specify paths; VerilogCheckError on anything
    it cannot read or lacks."""
    if not path.is_file():
        raise VerilogCheckError(f"{path}: no such Verilog file")
    lines = path.read_text().splitlines()
    stated, supply, time_unit, start = _header(lines, path)
    modules: dict[str, VerilogModule] = {}
    module: _ModuleText | None = None
    for number, line in enumerate(lines[start:], start + 1):
        text, where = line.strip(), f"{path}:{number}"
        if module is None:
            opened = _MODULE.match(text)
            if opened:
                ports = tuple(p.strip() for p in opened[2].split(",") if p.strip())
                module = _ModuleText(opened[1], ports, number, [], [], {}, [])
            elif text and text not in ("`celldefine", "`endcelldefine") and not text.startswith("//"):
                raise VerilogCheckError(f"{where}: cannot read {text!r} outside a module")
        elif text == "endmodule":
            if module.name in modules:
                raise VerilogCheckError(f"{where}: module {module.name} written twice")
            modules[module.name] = _checked_module(module, path)
            module = None
        elif text:
            _module_line(text, module, time_unit, path, number)
    if module is not None:
        raise VerilogCheckError(f"{path}: module {module.name} has no endmodule")
    if not modules:
        raise VerilogCheckError(f"{path}: no module")
    vdd = stated["nom_voltage"]
    for pin, level in supply.items():
        if not (math.isclose(level, vdd, rel_tol=1e-9) or level == 0.0):
            raise VerilogCheckError(f"{path}: voltage_map {pin} = {level} is neither 0 nor the {vdd} V supply")
    return WrittenVerilog(path, vdd, stated["nom_temperature"], supply, _thresholds(stated), time_unit, modules)


# ---- the runs --------------------------------------------------------------------------------------------

def _label(path: SpecifyPath, state: str) -> str:
    return re.sub(r"\W", "_", f"v_{path.cell.split('__')[-1]}_{path.related_pin} {state}".rstrip()).lower()


def _path_arcs(written: WrittenVerilog, module: VerilogModule, path: SpecifyPath, wiring: CellWiring) -> list[BenchArc]:
    """The path as the bench's arcs, one a state of its side inputs, each with one-entry tables at the stated point;
    the delays size the run (the file states no output transition, so each edge's delay stands in for it)."""
    where = f"{written.path}:{path.line}: {path.name}"
    states = group_states(module.functions[path.output_pin].liberty(), module.inputs, path.related_pin, path.positive, where)
    values = {"cell_rise": path.rise, "cell_fall": path.fall,
              "rise_transition": abs(path.rise), "fall_transition": abs(path.fall)}
    tables = {kind: TimingTable((path.input_transition,), (path.load,), ((values[kind],),)) for kind in TABLE_KINDS}
    arcs = []
    for side in states:
        label = _label(path, state_name(side) if len(states) > 1 else "")
        nodes = wiring.nodes(label, path.related_pin, path.output_pin, side)
        arcs.append(BenchArc(label, path.cell, path.related_pin, path.output_pin, path.positive, state_name(side), nodes, tables))
    return arcs


def bench_of(written: WrittenVerilog, netlist: Path) -> BenchLibrary:
    """The file as the bench's library: its corner and thresholds, every path wired at each of its states."""
    supply = {pin: "0" if level == 0.0 else "vpwr" for pin, level in written.supply.items()}
    arcs = []
    for module in written.modules.values():
        try:
            ports = tuple(subckt_ports(netlist, module.name))
        except ValueError as error:
            raise VerilogCheckError(f"{written.path}: module {module.name}: {error}") from None
        stray = [p for p in ports if p not in module.ports and p not in supply]
        if stray:
            raise VerilogCheckError(f"{written.path}: module {module.name}: subckt ports {', '.join(stray)} are neither "
                                    f"module ports nor supply pins the header's voltage_map states")
        wiring = CellWiring(module.name, module.inputs, supply, ports)
        arcs += [a for p in module.paths for a in _path_arcs(written, module, p, wiring)]
    return BenchLibrary(written.path, written.path.stem, written.vdd, written.temperature, written.thresholds, tuple(arcs))


@dataclass(frozen=True)
class PathFigure:
    """One specify path: its written (rise, fall) against the bench's slowest state, output edge by output edge."""
    path: SpecifyPath
    measured: dict[str, float]  # output edge -> seconds, the slowest of the states run
    states: dict[str, dict[str, float]]  # state -> output edge -> seconds

    def score(self, edge: str) -> float:
        return float(entry_score(self.path.delay(edge), self.measured[edge]))

    def edge_passes(self, edge: str) -> bool:
        return bool(entry_passes(self.path.delay(edge), self.measured[edge]))

    @property
    def failing_edges(self) -> tuple[str, ...]:
        return tuple(edge for edge in EDGES if not self.edge_passes(edge))

    @property
    def passes(self) -> bool:
        return not self.failing_edges


@dataclass(frozen=True)
class VerilogCheck:
    file: Path
    vdd: float
    temperature: float
    figures: tuple[PathFigure, ...]

    @property
    def failing(self) -> list[PathFigure]:
        return [f for f in self.figures if not f.passes]

    @property
    def passes(self) -> bool:
        """Every number of every path within its allowance; a file of no paths judges nothing and fails."""
        return bool(self.figures) and not self.failing

    def text(self) -> str:
        lines = [f"{self.file} at {self.vdd} V, {self.temperature} C: specify (rise, fall) written against the bench, ns"]
        for f in self.figures:
            written = ", ".join(f"{f.path.delay(e) * 1e9:.4f}" for e in EDGES)
            measured = ", ".join(f"{f.measured[e] * 1e9:.4f}" for e in EDGES)
            scores = ", ".join(f"{f.score(e):.2f}" for e in EDGES)
            lines.append(f"  {f.path.name}: written ({written}), bench ({measured}), score ({scores})"
                         f"{'' if f.passes else ' FAILS ' + '+'.join(f.failing_edges)}")
        return "\n".join(lines)


def figures_of(written: WrittenVerilog, bench: BenchLibrary, rows: dict[str, dict[str, float]]) -> tuple[PathFigure, ...]:
    """Each path's figure from the runs' delays (arc label -> output edge -> seconds), its slowest state per edge."""
    figures = []
    for path in written.paths:
        states = {a.state: rows[a.label] for a in bench.arcs if (a.cell, a.related_pin) == (path.cell, path.related_pin)}
        measured = {edge: max(s[edge] for s in states.values()) for edge in EDGES}
        figures.append(PathFigure(path, measured, states))
    return tuple(figures)


def check_verilog(path: Path, kit: Kit, process: str, settings: RunSettings, stats: RunStats,
                  library: str = STANDARD_CELL_LIBRARY) -> VerilogCheck:
    """Every specify path of the written file run by the bench at the point its line states, at the file's corner."""
    written = read_written_verilog(path)
    bench = bench_of(written, kit.cell_netlist(library))
    delays: dict[str, dict[str, float]] = {}
    for arcs in shared_runs(bench.arcs).values():
        rows = run_bench(bench, arcs, bench_circuit(bench, arcs, kit, process, library), [(0, 0)], settings, stats)
        delays.update({a.label: {edge: rows[edge, (0, 0)][f"delay_{a.label}"] for edge in EDGES} for a in arcs})
    return VerilogCheck(path, written.vdd, written.temperature, figures_of(written, bench, delays))
