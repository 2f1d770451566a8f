"""Each output pin's function in a written Liberty file checked by the bench's DC vectors against the kit netlist.

For every cell and every output pin with a `function`, every combination of the cell's input pins, each held at
0 V or the file's supply, is applied to the kit's subckt (pg_pins wired as verify/bench.py wires them, at the file's
own supply and temperature), and the output read at the DC operating point (decks/dc_vectors.sp.j2) is compared
with the file's function evaluated on that vector (logic.py). An output further than charter.LOGIC_LEVEL_FRACTION of
the supply from both rails is no logic level and counts as a mismatch whatever the function says.
"""
from __future__ import annotations

import itertools
import re
from dataclasses import dataclass
from pathlib import Path

from liberty.parser import parse_liberty

from hilo_corner.charter import LOGIC_LEVEL_FRACTION
from hilo_corner.kit import STANDARD_CELL_LIBRARY, Kit, unquote
from hilo_corner.logic import Expr, parse_function
from hilo_corner.measure.arcs import subckt_ports
from hilo_corner.spice.decks import Circuit, Point
from hilo_corner.spice.options import solver_options
from hilo_corner.spice.runner import RunSettings, RunStats, run_points
from hilo_corner.verify.bench import BenchError, operating_point, supply_nodes

TEMPLATE = "dc_vectors.sp.j2"
# A source the analysis sweeps over two points that drives nothing: `.meas dc` reads the first point.
SWEEP_SOURCE = "vsweep"
ANALYSIS = f"dc {SWEEP_SOURCE} 0 1 1"
# An operating point costs far less than a worker's model load, so one worker serves a cell's vectors up to here.
VECTORS_PER_WORKER = 64


def is_logic_level(volts: float, vdd: float) -> bool:
    """An output voltage at supply `vdd` that stands for a 0 or a 1, not one between."""
    return not LOGIC_LEVEL_FRACTION * vdd < volts < (1 - LOGIC_LEVEL_FRACTION) * vdd


@dataclass(frozen=True)
class FunctionCell:
    """One cell as the check wires it: its input pins in the file's order, each output's parsed function, and the
    subckt's ports as wired."""
    name: str
    inputs: tuple[str, ...]
    functions: dict[str, Expr]  # output pin -> the file's function
    nodes: tuple[str, ...]

    def vectors(self) -> list[tuple[bool, ...]]:
        """Every combination of the inputs, the first input the most significant (as logic.truth_table)."""
        return list(itertools.product((False, True), repeat=len(self.inputs)))


@dataclass(frozen=True)
class VectorCheck:
    """One output pin at one input vector: what the file's function gives and what the netlist drives."""
    cell: str
    output_pin: str
    vector: tuple[tuple[str, bool], ...]  # (input pin, level) in the cell's input order
    expected: bool
    volts: float
    vdd: float

    @property
    def measured(self) -> bool:
        """The output read against half the supply."""
        return self.volts > self.vdd / 2

    @property
    def matches(self) -> bool:
        return is_logic_level(self.volts, self.vdd) and self.measured == self.expected

    def describe(self) -> str:
        inputs = " ".join(f"{pin}={int(high)}" for pin, high in self.vector)
        found = f"gives {int(self.measured)}" if is_logic_level(self.volts, self.vdd) else "gives no logic level"
        return (f"{self.cell} {self.output_pin} at {inputs}: the function gives {int(self.expected)}, the netlist "
                f"{found} ({self.volts:.4g} V of {self.vdd:.4g} V)")


@dataclass(frozen=True)
class FunctionResult:
    """Every (cell, output pin, vector) of a written file, at the file's own supply and temperature."""
    path: Path
    vdd: float
    temperature: float
    checks: tuple[VectorCheck, ...]

    @property
    def mismatches(self) -> list[VectorCheck]:
        return [c for c in self.checks if not c.matches]


def _label(pin: str) -> str:
    """A pin's name as deck nodes, sources and measures carry it."""
    return re.sub(r"\W", "_", pin).lower()


def _function_cell(library, cell, netlist: Path, vdd: float, path: Path) -> FunctionCell:
    name = unquote(cell.args[0])
    pins = {unquote(p.args[0]): p for p in cell.get_groups("pin")}
    inputs = tuple(p for p, g in pins.items() if unquote(g["direction"]) == "input")
    functions = {p: parse_function(unquote(g["function"])) for p, g in pins.items()
                 if unquote(g["direction"]) == "output" and g.get("function") is not None}
    for output, expr in functions.items():
        unknown = [p for p in expr.pins() if p not in inputs]
        if unknown:
            raise BenchError(f"{path}: cell {name} pin {output}: function names {', '.join(unknown)}, not input pins")
    supply = supply_nodes(library, cell, vdd, path)
    ports = subckt_ports(netlist, name)
    stray = [p for p in ports if p not in pins and p not in supply]
    absent = [p for p in pins if p not in ports]
    if stray or absent:
        raise BenchError(f"{path}: cell {name}: subckt ports {', '.join(stray) or '(none)'} are neither pins nor pg_pins "
                         f"in the file; pins {', '.join(absent) or '(none)'} are no subckt ports")
    wiring = {**supply, **{p: f"in_{_label(p)}" for p in inputs}}
    nodes = tuple(wiring.get(p, f"out_{_label(p)}") for p in ports)
    return FunctionCell(name, inputs, functions, nodes)


def read_function_cells(path: Path, netlist: Path) -> tuple[float, float, list[FunctionCell]]:
    """(supply volts, Celsius, the cells with at least one function) of a written file."""
    library = parse_liberty(path.read_text())
    vdd, temperature = operating_point(library, path)
    cells = [_function_cell(library, cell, netlist, vdd, path) for cell in library.get_groups("cell")]
    return vdd, temperature, [c for c in cells if c.functions]


def vectors_circuit(cell: FunctionCell, source: str, kit: Kit, process: str, library: str) -> Circuit:
    context = {
        "source": source, "netlist": str(kit.cell_netlist(library)), "cell": cell.name, "nodes": cell.nodes,
        "inputs": [_label(p) for p in cell.inputs], "outputs": [_label(p) for p in cell.functions],
        "sweep_source": SWEEP_SOURCE,
    }
    measures = tuple(f"vout_{_label(p)}" for p in cell.functions)
    return Circuit(TEMPLATE, context, measures, kit.models(process), VECTORS_PER_WORKER)


def vector_point(cell: FunctionCell, bits: tuple[bool, ...], vdd: float, temperature: float) -> Point:
    params = {"vdd": vdd, **{f"vin_{_label(p)}": vdd if high else 0.0 for p, high in zip(cell.inputs, bits)}}
    return Point(params, temperature, ANALYSIS, solver_options(vdd))


def check_cell(
    cell: FunctionCell, vdd: float, temperature: float, circuit: Circuit, settings: RunSettings, stats: RunStats,
    phase: str,
) -> list[VectorCheck]:
    vectors = cell.vectors()
    rows = run_points(settings, circuit, [vector_point(cell, bits, vdd, temperature) for bits in vectors], stats, phase)
    checks = []
    for bits, row in zip(vectors, rows):
        vector = dict(zip(cell.inputs, bits))
        for output, expr in cell.functions.items():
            checks.append(VectorCheck(cell.name, output, tuple(vector.items()), expr.evaluate(vector),
                                      row[f"vout_{_label(output)}"], vdd))
    return checks


def check_functions(
    path: Path, kit: Kit, process: str, settings: RunSettings, stats: RunStats, library: str = STANDARD_CELL_LIBRARY,
) -> FunctionResult:
    """Every function of the written file at every input vector, one deck per cell; a failed run is a
    SimulationError naming its deck."""
    vdd, temperature, cells = read_function_cells(path, kit.cell_netlist(library))
    checks = []
    for cell in cells:
        circuit = vectors_circuit(cell, path.name, kit, process, library)
        checks += check_cell(cell, vdd, temperature, circuit, settings, stats, f"functions {path.name} {cell.name}")
    return FunctionResult(path, vdd, temperature, tuple(checks))
