"""The written design limits checked by value: default_max_transition, each input's max_transition and each output's
max_capacitance (writers/liberty.MAX_CAPACITANCE_RULE), against the verification bench.

Everything comes from the written file: the bench drives each arc of an output pin with a ramp of its related input's
max_transition into the pin's max_capacitance, and again into 0.9 x max_capacitance (the arc's tables moved to that
one entry; its slowest written entry sizes the window). The largest output transition of the pin's arcs and edges at
max_capacitance (the arc and edge that set the limit) must be within the entry allowance of default_max_transition,
and at 0.9 x max_capacitance every one must stay below it. Where no arc reaches default_max_transition, the rule
writes the largest characterised load (which the file does not state: the caller gives it), and every output
transition there must stay below.
"""
from __future__ import annotations

from dataclasses import dataclass
from pathlib import Path

from liberty.parser import parse_liberty

from hilo_corner.charter import MAX_CAPACITANCE_BELOW, entry_allowance
from hilo_corner.kit import Kit, library_units, unquote
from hilo_corner.spice.runner import RunSettings, RunStats
from hilo_corner.verify.bench import BenchError, at_one_entry, bench_circuit, read_bench_library, run_bench, slowest_per_group

# The file prints seven digits: a max_capacitance this close to the largest characterised load is that load.
PRINTED = 1e-6


@dataclass(frozen=True)
class PinLimits:
    """One output pin's written limits and the output transitions the bench measured there (seconds), keyed by
    (related pin, edge)."""
    cell: str
    pin: str
    max_capacitance: float  # farads
    max_transition: float  # seconds: the library's default_max_transition
    reached: bool  # max_capacitance is where an arc reaches max_transition (else the largest characterised load)
    at_limit: dict[tuple[str, str], float]
    below: dict[tuple[str, str], float]  # at MAX_CAPACITANCE_BELOW x max_capacitance

    @property
    def setting(self) -> tuple[tuple[str, str], float]:
        """The arc and edge with the largest output transition at max_capacitance, and that transition."""
        return max(self.at_limit.items(), key=lambda item: item[1])

    @property
    def score(self) -> float:
        """The setting transition's distance from max_transition over the entry allowance (a reached limit), or how
        far over max_transition it is (never reached); at most 1 passes."""
        _, transition = self.setting
        allowance = float(entry_allowance(self.max_transition))
        if self.reached:
            return abs(transition - self.max_transition) / allowance
        return max(0.0, transition - self.max_transition) / allowance

    @property
    def passes(self) -> bool:
        return self.score <= 1.0 and all(t < self.max_transition for t in self.below.values())


def failing_limits(limits: list[PinLimits]) -> list[PinLimits]:
    """The limits verdict over a file's output pins: each pin whose setting transition or a transition below its
    max_capacitance misses (PinLimits.passes); empty when every pin holds."""
    return [p for p in limits if not p.passes]


def _written_limits(path: Path) -> tuple[float, dict[tuple[str, str], float], dict[tuple[str, str], float]]:
    """(default_max_transition s, (cell, input pin) -> max_transition s, (cell, output pin) -> max_capacitance F)."""
    library = parse_liberty(path.read_text())
    time_unit, capacitance_unit = library_units(library)

    def stated(group, attribute: str, where: str) -> float:
        if group[attribute] is None:
            raise BenchError(f"{path}: {where} states no {attribute}")
        return float(group[attribute])

    transitions, capacitances = {}, {}
    for cell in library.get_groups("cell"):
        name = unquote(cell.args[0])
        for pin in cell.get_groups("pin"):
            key = (name, unquote(pin.args[0]))
            where = f"cell {name} pin {key[1]}"
            if unquote(pin["direction"]) == "input":
                transitions[key] = stated(pin, "max_transition", where) * time_unit
            else:
                capacitances[key] = stated(pin, "max_capacitance", where) * capacitance_unit
    return stated(library, "default_max_transition", "the library") * time_unit, transitions, capacitances


def check_limits(
    path: Path, kit: Kit, process: str, library: str, largest_loads: dict[str, float], settings: RunSettings,
) -> list[PinLimits]:
    """Every output pin of the written file; `largest_loads`: cell -> its largest characterised load (F)."""
    max_transition, input_limits, output_limits = _written_limits(path)
    bench = read_bench_library(path, kit.cell_netlist(library))
    measured = {}
    for factor in (1.0, MAX_CAPACITANCE_BELOW):
        arcs = []
        for arc in bench.arcs:
            slowest = {kind: table.values[-1][-1] for kind, table in arc.tables.items()}
            load = factor * output_limits[(arc.cell, arc.output_pin)]
            arcs.append(at_one_entry(arc, input_limits[(arc.cell, arc.related_pin)], load, slowest))
        rows = run_bench(bench, arcs, bench_circuit(bench, arcs, kit, process, library), [(0, 0)], settings, RunStats())
        # a group of several sensitising states: its slowest state's transition
        measured[factor] = slowest_per_group(
            ((a.cell, a.output_pin, a.related_pin, edge), rows[edge, (0, 0)][f"slew_{a.label}"] / bench.thresholds.derate)
            for a in arcs for edge in ("rise", "fall")
        )
    limits = []
    for (cell, pin), capacitance in sorted(output_limits.items()):
        mine = lambda factor: {(r, e): t for (c, p, r, e), t in measured[factor].items() if (c, p) == (cell, pin)}  # noqa: E731
        limits.append(PinLimits(
            cell, pin, capacitance, max_transition, capacitance < largest_loads[cell] * (1 - PRINTED), mine(1.0), mine(MAX_CAPACITANCE_BELOW),
        ))
    return limits
