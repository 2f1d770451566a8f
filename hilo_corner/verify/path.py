"""Whole-path check: one structural chain timed by OpenSTA with a written library and simulated in ngspice."""
from __future__ import annotations

import re
from collections.abc import Iterable
from dataclasses import dataclass
from pathlib import Path

from hilo_corner.charter import PATH_SETTLED_FRACTION, path_passes
from hilo_corner.kit import Kit, LibertyHeader
from hilo_corner.measure.arcs import SUPPLY_PINS, input_ramp
from hilo_corner.measure.devices import OnCurrents
from hilo_corner.measure.windows import two_edge_window
from hilo_corner.netlist import Netlist, parse_netlist
from hilo_corner.sample import Condition
from hilo_corner.spice.decks import Circuit, Point
from hilo_corner.spice.options import solver_options
from hilo_corner.spice.runner import RunSettings, RunStats, run_points
from hilo_corner.verify.kit_netlist import subckt_ports
from hilo_corner.verify.sta import TCL_DIR, run_sta

STA_SCRIPT = TCL_DIR / "path_delay.tcl"
# Window sizing: each stage's output time predicted as C*V/I of the inverter's devices at this load; the run
# checks that the chain's output settled (the charter's PATH_SETTLED_FRACTION).
STAGE_LOAD = 10e-15  # farads
# A chain run is long against a model load: a worker pays off from the first.
RUNS_PER_WORKER = 1

@dataclass(frozen=True)
class PathCase:
    """What is timed: the netlist, the path ends, tied inputs and the boundary conditions (SI units)."""
    verilog: Path
    driven: str
    output: str
    tied_high: tuple[str, ...]
    input_transition: float  # seconds, Liberty 20-80 % slew with slew_derate 1
    load: float  # farads


@dataclass(frozen=True)
class PathResult:
    """Path delays keyed by the input edge, in seconds, and STA's error relative to ngspice."""
    corner: str
    condition: Condition
    sta_rise: float
    sta_fall: float
    spice_rise: float
    spice_fall: float
    sta_report: str

    @property
    def error_rise(self) -> float:
        return (self.sta_rise - self.spice_rise) / self.spice_rise

    @property
    def error_fall(self) -> float:
        return (self.sta_fall - self.spice_fall) / self.spice_fall

    @property
    def passes(self) -> bool:
        """Both terms: the rising and the falling input edge each within the path bound."""
        return bool(path_passes(self.sta_rise, self.spice_rise) and path_passes(self.sta_fall, self.spice_fall))

    def describe(self) -> str:
        return (
            f"{self.corner}: rise sta {self.sta_rise:.4g} s / spice {self.spice_rise:.4g} s ({self.error_rise:+.1%}); "
            f"fall sta {self.sta_fall:.4g} s / spice {self.spice_fall:.4g} s ({self.error_fall:+.1%})"
        )


def failing_paths(results: Iterable[PathResult], corners: Iterable[str]) -> list[str]:
    """The whole-path verdict over corners: each corner of `corners` whose path misses the bound on either input
    edge (PathResult.passes), described; empty when every corner holds. A corner without a result cannot be judged
    and is an error naming it, never a pass."""
    by_corner, corners = {r.corner: r for r in results}, list(corners)
    if not corners:
        raise ValueError("no corner to judge the whole path at")
    missing = [c for c in corners if c not in by_corner]
    if missing:
        raise ValueError(f"no whole-path result at {', '.join(missing)}")
    return [by_corner[c].describe() for c in corners if not by_corner[c].passes]


def chain_circuit(kit: Kit, process: str, header: LibertyHeader, netlist: Netlist, case: PathCase) -> Circuit:
    cell_netlist = kit.cell_netlist()
    instances = []
    for inst in netlist.instances:
        nodes = []
        for port in subckt_ports(cell_netlist, inst.cell):
            if port in inst.connections:
                nodes.append(inst.connections[port])
            elif port in SUPPLY_PINS:
                nodes.append(SUPPLY_PINS[port])
            else:
                raise ValueError(f"{inst.name}: pin {port} of {inst.cell} is not connected")
        instances.append({"name": inst.name, "cell": inst.cell, "nodes": nodes})
    th = header.thresholds
    if th["output_threshold_pct_rise"] != th["output_threshold_pct_fall"]:
        raise ValueError("the chain deck assumes one output threshold for both edges")
    context = {
        "top": netlist.top,
        "netlists": [str(cell_netlist)],
        "instances": instances,
        "driven": case.driven,
        "output": case.output,
        "tied_high": list(case.tied_high),
        "input_rise": th["input_threshold_pct_rise"] / 100,
        "input_fall": th["input_threshold_pct_fall"] / 100,
        "output_threshold": th["output_threshold_pct_rise"] / 100,
    }
    measures = ("path_rise", "path_fall", "out_at_edge2", "out_at_stop")
    return Circuit("chain_transient.sp.j2", context, measures, kit.models(process), RUNS_PER_WORKER)


def chain_point(condition: Condition, case: PathCase, header: LibertyHeader, stages: int, on_currents: OnCurrents) -> Point:
    """The chain at one corner; `case` carries that corner's input transition."""
    output_time = stages * on_currents.switching_time(condition.vdd, condition.temperature, STAGE_LOAD + case.load / stages)
    window = two_edge_window(input_ramp(case.input_transition, header), output_time)
    params = {"vdd": condition.vdd, **window.params, "cl": case.load}
    return Point(params, condition.temperature, window.analysis, solver_options(condition.vdd))


def simulate_path(
    kit: Kit, process: str, header: LibertyHeader, cases: dict[Condition, PathCase], on_currents: OnCurrents,
    settings: RunSettings, stats: RunStats,
) -> list[dict[str, float]]:
    conditions = list(cases)
    netlist = parse_netlist(next(iter(cases.values())).verilog)
    circuit = chain_circuit(kit, process, header, netlist, cases[conditions[0]])
    stages = len(netlist.instances)
    points = [chain_point(c, cases[c], header, stages, on_currents) for c in conditions]
    results = run_points(settings, circuit, points, stats, "whole paths")
    for condition, values in zip(conditions, results):
        ends = sorted((values["out_at_edge2"], values["out_at_stop"]))
        tolerance = PATH_SETTLED_FRACTION * condition.vdd
        if abs(ends[0]) > tolerance or abs(ends[1] - condition.vdd) > tolerance:
            raise RuntimeError(f"chain output did not settle at {condition.name}: {ends}")
    return results


_ARRIVAL = re.compile(r"^\s*([-+0-9.eE]+)\s+data arrival time", re.MULTILINE)


def sta_path_delays(liberty: Path, case: PathCase, header: LibertyHeader, sta: str = "sta") -> tuple[float, float, str]:
    """(rise, fall) path delays in seconds from OpenSTA, plus its report text."""
    netlist = parse_netlist(case.verilog)
    env = {
        "HILO_LIB": str(liberty),
        "HILO_VERILOG": str(case.verilog),
        "HILO_TOP": netlist.top,
        "HILO_FROM": case.driven,
        "HILO_TO": case.output,
        "HILO_TIED_HIGH": " ".join(case.tied_high),
        "HILO_SLEW": repr(case.input_transition / header.time_unit),
        "HILO_LOAD": repr(case.load / header.capacitance_unit),
    }
    done = run_sta(STA_SCRIPT, env, sta)
    if done.errors:
        raise RuntimeError(f"sta failed on {liberty}:\n" + "\n".join(done.errors))
    report = done.output
    delays = {}
    for edge in ("rise", "fall"):
        section = report.split(f"HILO_PATH {edge}\n", 1)[1].split("HILO_PATH", 1)[0]
        match = _ARRIVAL.search(section)
        if not match:
            raise RuntimeError(f"sta reported no {edge} path from {case.driven} to {case.output}:\n{report}")
        delays[edge] = float(match.group(1)) * header.time_unit
    return delays["rise"], delays["fall"], report


def check_paths(
    kit: Kit, process: str, header: LibertyHeader, cases: dict[Condition, PathCase], libraries: dict[Condition, Path],
    on_currents: OnCurrents, settings: RunSettings, stats: RunStats,
) -> list[PathResult]:
    """One PathResult per corner; `libraries` maps each corner's Condition to its merged Liberty file and `cases`
    to its case (the input transition scales with the corner's index grid)."""
    conditions = list(libraries)
    spice = simulate_path(kit, process, header, cases, on_currents, settings, stats)
    results = []
    for condition, values in zip(conditions, spice):
        sta_rise, sta_fall, report = sta_path_delays(libraries[condition], cases[condition], header)
        results.append(
            PathResult(condition.name, condition, sta_rise, sta_fall, values["path_rise"], values["path_fall"], report)
        )
    return results
