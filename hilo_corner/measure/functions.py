"""A cell's functions against DC runs of its netlist: every input vector held at 0 V or the supply, each output read
at the operating point (decks/dc_vectors.sp.j2) and compared with the function evaluated on that vector. An output
further than charter.LOGIC_LEVEL_FRACTION of the supply from both rails is no logic level and counts as a mismatch
whatever the function says. Characterise runs it on the kit's functions before any arc (pipeline.py); the
verification runs it on a written file's (verify/functions.py)."""
from __future__ import annotations

import itertools
import re
from dataclasses import dataclass
from pathlib import Path

from hilo_corner.charter import LOGIC_LEVEL_FRACTION
from hilo_corner.kit import ModelCorner, ShippedCell
from hilo_corner.logic import Expr, FunctionArc, function_arcs, parse_function
from hilo_corner.measure.arcs import SUPPLY_PINS, subckt_ports
from hilo_corner.sample import Condition
from hilo_corner.spice.decks import Circuit, Point
from hilo_corner.spice.options import solver_options
from hilo_corner.spice.runner import CircuitRuns, RunSettings, RunStats

TEMPLATE = "dc_vectors.sp.j2"
# A source the analysis sweeps over two points that drives nothing: `.meas dc` reads the first point.
SWEEP_SOURCE = "vsweep"
ANALYSIS = f"dc {SWEEP_SOURCE} 0 1 1"
# An operating point costs far less than a worker's model load, so one worker serves a cell's vectors up to here.
VECTORS_PER_WORKER = 64


def is_logic_level(volts: float, vdd: float) -> bool:
    """An output voltage at supply `vdd` that stands for a 0 or a 1, not one between."""
    return not LOGIC_LEVEL_FRACTION * vdd < volts < (1 - LOGIC_LEVEL_FRACTION) * vdd


def pin_label(pin: str) -> str:
    """A pin's name as deck nodes, sources and measures carry it."""
    return re.sub(r"\W", "_", pin).lower()


@dataclass(frozen=True)
class FunctionCell:
    """One cell as the check wires it: its input pins in order, each output's parsed function, and the subckt's ports
    as wired."""
    name: str
    inputs: tuple[str, ...]
    functions: dict[str, Expr]  # output pin -> its function
    nodes: tuple[str, ...]

    def vectors(self) -> list[tuple[bool, ...]]:
        """Every combination of the inputs, the first input the most significant (as logic.truth_table)."""
        return list(itertools.product((False, True), repeat=len(self.inputs)))


def wired_cell(name: str, inputs: tuple[str, ...], functions: dict[str, Expr], ports: list[str], supply: dict[str, str]) -> FunctionCell:
    """The cell with each input driven by its own source, the supply pins on `supply`'s nodes and every output open."""
    wiring = {**supply, **{p: f"in_{pin_label(p)}" for p in inputs}}
    return FunctionCell(name, inputs, functions, tuple(wiring.get(p, f"out_{pin_label(p)}") for p in ports))


@dataclass(frozen=True)
class VectorCheck:
    """One output pin at one input vector: what the function gives and what the netlist drives."""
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


def vectors_circuit(cell: FunctionCell, source: str, netlist: Path, models: ModelCorner) -> Circuit:
    context = {
        "source": source, "netlist": str(netlist), "cell": cell.name, "nodes": cell.nodes,
        "inputs": [pin_label(p) for p in cell.inputs], "outputs": [pin_label(p) for p in cell.functions],
        "sweep_source": SWEEP_SOURCE,
    }
    measures = tuple(f"vout_{pin_label(p)}" for p in cell.functions)
    return Circuit(TEMPLATE, context, measures, models, VECTORS_PER_WORKER)


def vector_point(cell: FunctionCell, bits: tuple[bool, ...], vdd: float, temperature: float) -> Point:
    params = {"vdd": vdd, **{f"vin_{pin_label(p)}": vdd if high else 0.0 for p, high in zip(cell.inputs, bits)}}
    return Point(params, temperature, ANALYSIS, solver_options(vdd))


def run_vectors(cell: FunctionCell, vdd: float, temperature: float, runs: CircuitRuns, stats: RunStats, phase: str) -> list[VectorCheck]:
    """Every output at every input vector, run by `runs` (the cell's vectors_circuit); a failed run is a
    SimulationError naming its deck."""
    vectors = cell.vectors()
    rows = runs.run([vector_point(cell, bits, vdd, temperature) for bits in vectors], stats, phase)
    checks = []
    for bits, row in zip(vectors, rows):
        vector = dict(zip(cell.inputs, bits))
        for output, expr in cell.functions.items():
            checks.append(VectorCheck(cell.name, output, tuple(vector.items()), expr.evaluate(vector),
                                      row[f"vout_{pin_label(output)}"], vdd))
    return checks


def run_sense(checks: list[VectorCheck], output_pin: str, related_pin: str, side: dict[str, bool]) -> str | None:
    """Which way the netlist's output moved between the related input low and high with the side inputs at `side`:
    positive_unate or negative_unate, None where it did not follow the input (or was no logic level)."""
    def at(level: bool) -> VectorCheck:
        wanted = {**side, related_pin: level}
        return next(c for c in checks if c.output_pin == output_pin and dict(c.vector) == wanted)

    low, high = at(False), at(True)
    if not (is_logic_level(low.volts, low.vdd) and is_logic_level(high.volts, high.vdd)) or low.measured == high.measured:
        return None
    return "positive_unate" if high.measured else "negative_unate"


class FunctionError(ValueError):
    """A cell's netlist that does not do what its function says, or an arc whose sense our runs contradict; the
    message names the cell and the vector, or the pin and the state."""


def kit_function_cell(cell: str, shipped: ShippedCell, netlist: Path) -> FunctionCell:
    """The kit's cell as characterise wires it: its inputs in port order, its shipped functions, the supply pins."""
    ports = subckt_ports(netlist, cell)
    inputs = tuple(p for p in ports if p in shipped.input_capacitance)
    functions = {pin: parse_function(text) for pin, text in shipped.functions.items()}
    return wired_cell(cell, inputs, functions, ports, SUPPLY_PINS)


def check_senses(cell: str, checks: list[VectorCheck], arcs: list[FunctionArc]) -> None:
    """Each arc's sense as the runs give it (run_sense) against the function's: a difference is a FunctionError."""
    for arc in arcs:
        found = run_sense(checks, arc.output_pin, arc.related_pin, arc.state)
        if found != arc.sense:
            state = " ".join(f"{pin}={int(high)}" for pin, high in arc.state.items())
            raise FunctionError(f"{cell} {arc.related_pin} -> {arc.output_pin} at {state or 'no side input'}: the function "
                                f"gives {arc.sense}, our runs {found or 'no following output'}")


def check_cell_functions(
    cells: tuple[str, ...], shipped: dict[str, ShippedCell], netlist: Path, models: ModelCorner, conditions: tuple[Condition, ...],
    settings: RunSettings,
    stats: RunStats,
) -> None:
    """Every cell's functions against its netlist on every input vector at each of `conditions`, then every arc's
    sense against the runs; the first disagreement is a FunctionError naming it and where."""
    for cell in cells:
        wired = kit_function_cell(cell, shipped[cell], netlist)
        # one worker serves the cell's vectors at every condition: its model load costs more than all of its runs
        with CircuitRuns(settings, vectors_circuit(wired, f"the kit's {cell}", netlist, models)) as runs:
            for condition in conditions:
                where = f"{condition.vdd:g} V, {condition.temperature:g} C"
                checks = run_vectors(wired, condition.vdd, condition.temperature, runs, stats, f"functions, {cell}, {where}")
                wrong = [c for c in checks if not c.matches]
                if wrong:
                    raise FunctionError(f"{cell} at {where}: the netlist does not do what the function says: {wrong[0].describe()}")
                check_senses(cell, checks, function_arcs(cell, shipped[cell].functions, wired.inputs))
