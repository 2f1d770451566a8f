"""Each output pin's function in a written Liberty file checked by DC vectors against the kit netlist
(measure/functions.py): every combination of the cell's input pins, each held at 0 V or the file's supply, applied to
the kit's subckt (pg_pins wired as verify/bench.py wires them, at the file's own supply and temperature), the output
read at the operating point against the file's function on that vector.
"""
from __future__ import annotations

from dataclasses import dataclass
from pathlib import Path

from liberty.parser import parse_liberty

from hilo_corner.kit import STANDARD_CELL_LIBRARY, Kit, unquote
from hilo_corner.logic import parse_function
from hilo_corner.measure.functions import FunctionCell, VectorCheck, run_vectors, vectors_circuit, wired_cell
from hilo_corner.spice.runner import CircuitRuns, RunSettings, RunStats
from hilo_corner.verify.bench import BenchError, operating_point, supply_nodes
from hilo_corner.verify.kit_netlist import subckt_ports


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
    return wired_cell(name, inputs, functions, ports, supply)


def read_function_cells(path: Path, netlist: Path) -> tuple[float, float, list[FunctionCell]]:
    """(supply volts, Celsius, the cells with at least one function) of a written file."""
    library = parse_liberty(path.read_text())
    vdd, temperature = operating_point(library, path)
    cells = [_function_cell(library, cell, netlist, vdd, path) for cell in library.get_groups("cell")]
    return vdd, temperature, [c for c in cells if c.functions]


def check_functions(
    path: Path, kit: Kit, process: str, settings: RunSettings, stats: RunStats, library: str = STANDARD_CELL_LIBRARY,
) -> FunctionResult:
    """Every function of the written file at every input vector, one deck per cell; a failed run is a
    SimulationError naming its deck."""
    vdd, temperature, cells = read_function_cells(path, kit.cell_netlist(library))
    checks = []
    for cell in cells:
        with CircuitRuns(settings, vectors_circuit(cell, path.name, kit.cell_netlist(library), kit.models(process))) as runs:
            checks += run_vectors(cell, vdd, temperature, runs, stats, f"functions {path.name} {cell.name}")
    return FunctionResult(path, vdd, temperature, tuple(checks))
