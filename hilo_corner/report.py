"""reports/regions.md: every figure measured afresh from a build folder, naming the commit that wrote it and the sample
it is of (tests/test_report_current.py holds the committed report to that sample)."""
from __future__ import annotations

import json
import os
import re
import subprocess
from collections import Counter
from collections.abc import Callable, Hashable, Iterable
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from hilo_corner.charter import (
    CAPACITANCE_RELATIVE, ENTRY_ABSOLUTE, ENTRY_RELATIVE, FINE_STEP_MOVE, MAX_CAPACITANCE_BELOW, MODEL_MEAN, MODEL_WORST,
    PATH_RELATIVE,
)
from hilo_corner.files import write_atomic
from hilo_corner.fit.logical_effort import BLEND_HALF_WIDTH, FORMS, PULLING_DEVICE, REGIONS
from hilo_corner.grids import GRID_RULE, JOIN_MARGIN, TRAINED_BELOW_SHIPPED
from hilo_corner.kit import TABLE_KINDS, find_kit
from hilo_corner.logic import sensitising_states, state_name
from hilo_corner.measure.arcs import DELAY_STEPS, EDGE_STEPS, FIRST_POINTS_PER_WINDOW, ArcMeasurement
from hilo_corner.measure.devices import CRITERION_CURRENT_PER_SQUARE, DEVICES, DRAIN_BIAS
from hilo_corner.measure.pn_ratio import measure_pn_ratio
from hilo_corner.measure.states import StateChoice
from hilo_corner.model import SIDE_UNITS, SIDES, LibraryModel
from hilo_corner.netlist import parse_netlist
from hilo_corner.pipeline import BuildPaths
from hilo_corner.sample import Condition, Sample
from hilo_corner.spice.runner import RunStats
from hilo_corner.verify.figures import (
    NEAR_REGION_EDGE,
    CHAIN,
    JUMP_TEMPERATURES,
    Build,
    boundary_side_figures,
    effort_figures,
    form_limit_figures,
    jump_figures,
    path_figures,
    shipped_figures,
    point_figures,
)
from hilo_corner.verify.functions import check_functions
from hilo_corner.verify.inversion import InversionRow, inversion_rows, table_text
from hilo_corner.verify.limits import check_limits
from hilo_corner.verify.model_check import EDGE_KINDS, delay_crossings, direct_delays, group_figures, model_errors
from hilo_corner.verify.lint import lint_liberty
from hilo_corner.verify.sta import read_check
from hilo_corner.writers.liberty import MAX_CAPACITANCE_RULE
from hilo_corner.writers.sdf import Boundary

DECODER_TOP = "decoder2to4"


def _workers() -> int:
    """ngspice worker processes: the cores this run may use (taskset and CI limits count)."""
    return len(os.sched_getaffinity(0))


def _ps(seconds: float) -> str:
    """A time in the unit that suits it: delays here run from picoseconds to a second."""
    for unit, scale in (("ps", 1e-12), ("ns", 1e-9), ("µs", 1e-6), ("ms", 1e-3)):
        if abs(seconds) < 1000 * scale:
            return f"{seconds / scale:.1f} {unit}"
    return f"{seconds:.3g} s"


def _ff(farads: float) -> str:
    return f"{farads * 1e15:.1f} fF"


def _devices(build: Build) -> list[str]:
    model = build.model
    lines = [
        "## Device thresholds (our sweeps)",
        f"Both on {model.process} models, |VT|(T) = VT0 − a·T fitted by least squares over "
        f"{', '.join(f'{t:g}' for t in build.sample.device_temperatures)} °C. The region forms take the alpha-power "
        f"law's threshold (fit/thresholds.py): I = K·(V − VT)^1.5 fitted in ln I to the tied sweep (|VGS| = |VDS| = V) "
        f"from the device's moderate/strong boundary up, the law the strong form comes from. Beside it, the "
        f"constant-current criterion |ID| = {CRITERION_CURRENT_PER_SQUARE * 1e9:g} nA × W/L at |VDS| = {DRAIN_BIAS} V, "
        "a weak-inversion criterion that lies below it.",
        "",
        "| device | W/L (µm) | threshold | VT0 at 0 °C (V) | a (mV/°C) | VT at −40 / 125 °C (V) | worst fit residual (mV) |",
        "|---|---|---|---|---|---|---|",
    ]
    for device in DEVICES:
        for name, fits in (("alpha-power (used)", model.thresholds), ("constant-current", model.constant_current_thresholds)):
            fit = fits[device.label]
            lines.append(
                f"| {device.model} | {device.width_um}/{device.length_um} | {name} | {fit.vt0:.4f} | {fit.a * 1e3:.3f} | "
                f"{fit.vt(-40.0):.3f} / {fit.vt(125.0):.3f} | {fit.worst_residual * 1e3:.2f} |"
            )
    return lines


THESIS_TABLE_3_4 = (  # average absolute 1/g error per region, quoted for comparison only (not used anywhere)
    ("UMC 90nm", "3.89%", "1.52%", "6.01%"),
    ("UMC 65nm", "3.05%", "2.57%", "8.40%"),
    ("PTM 65nm", "4.12%", "1.20%", "3.03%"),
    ("PTM 45nm", "8.01%", "1.44%", "2.97%"),
    ("PTM 32nm", "6.55%", "5.04%", "5.14%"),
)


def _boundaries(build: Build) -> list[str]:
    model = build.model
    lines = [
        "## 1. Region boundaries (our on-current sweeps)",
        f"Criterion: gm/ID = d ln|ID|/dV of each device with gate and drain tied (|VGS| = |VDS| = VDD, a switching "
        f"gate's first instant), divided by its weak-inversion maximum (1/(n·UT)), converted to an inversion "
        f"coefficient with the EKV form gm·n·UT/ID = 1/(0.5 + √(0.25 + IC)); weak/moderate at IC = {model.boundaries.weak_moderate_ic:g}, "
        f"moderate/strong at IC = {model.boundaries.moderate_strong_ic:g}, each a quadratic in T through the sweep temperatures. "
        "Rising outputs follow the pull-up's (pfet_01v8_hvt) regions, falling ones the pull-down's (nfet_01v8).",
        "",
        "| device | T (°C) | weak/moderate (V) | moderate/strong (V) |",
        "|---|---|---|---|",
    ]
    for device in model.thresholds:
        for t in JUMP_TEMPERATURES:
            low, high = model.boundaries.boundaries(device, t)
            lines.append(f"| {device} | {t:g} | {low:.3f} | {high:.3f} |")
    lines += [
        "",
        f"Fit error on both sides of each boundary: the two adjacent forms' worst |1/g error| over every arc edge the "
        f"device pulls, on training nodes within {NEAR_REGION_EDGE:g} V below and above it (nodes below / above).",
        "",
        "| device | boundary | lower form: below / above | upper form: below / above | nodes |",
        "|---|---|---|---|---|",
    ]
    for f in boundary_side_figures(build):
        lines.append(
            f"| {f.device} | {f.boundary} | {f.lower_form[0]:.1%} / {f.lower_form[1]:.1%} | "
            f"{f.upper_form[0]:.1%} / {f.upper_form[1]:.1%} | {f.nodes[0]} / {f.nodes[1]} |"
        )
    return lines


def _pn_ratio(build: Build) -> list[str]:
    kit = find_kit(build.sample.kit)
    settings = build.settings(os.cpu_count() or 1)
    study = measure_pn_ratio(
        kit.models(build.sample.process), kit.cell_netlist(build.sample.library), build.model.on_currents,
        build.sample.references, settings, RunStats(),
    )
    lines = [
        "## 2. Inverter P/N ratio for balanced rise and fall",
        f"Template inverter of nfet_01v8 and pfet_01v8_hvt, L = {study.length_um:g} µm, Wn = {study.wn_um:g} µm, "
        f"Wp = ratio × Wn, driven by a copy of itself and loaded by {study.fanout} copies (decks/pn_ratio.sp.j2); "
        f"balanced where ln(rise/fall) crosses 0, then re-run there. inv_1's own Wp/Wn: {study.cell_ratio:.3f}.",
        "",
        "| region | reference point | balanced Wp/Wn | rise/fall re-run at it | rise/fall at inv_1's ratio |",
        "|---|---|---|---|---|",
    ]
    for region, result in study.points.items():
        c = build.sample.references[region]
        lines.append(
            f"| {region} | {c.vdd} V, {c.temperature:g} °C | {result.balanced_ratio:.2f} | "
            f"{result.balanced_rise / result.balanced_fall:.4f} | {result.cell_skew:.2f} |"
        )
    return lines


def _coefficients(fit) -> str:
    names = [f"{p}{k}" for p in FORMS[fit.region].coefficients for k in range(3)]
    return ", ".join(f"{n} {c:.4g}" for n, c in zip(names, fit.coefficients))


def _fits(build: Build) -> list[str]:
    model = build.model
    refs = ", ".join(f"{r} {c.vdd} V/{c.temperature:g} °C" for r, c in model.references.items())
    lines = [
        "## 3. Unified logical-effort fits, region by region",
        "strong 1/g = A(T)·(VDD − VT0 + a·T)^1.5/VDD; moderate 1/g = B(T)·VDD² + C(T)·VDD + D(T); weak "
        "1/g = E(T)·exp{F(T)·(VDD − VT0)}; each coefficient c0 + c1·(T/100) + c2·(T/100)², fitted with lmfit on the "
        "training nodes in that region (the pulling device's). g is 1 for inv_1 (mean of rise and fall at the "
        f"nominal entry, fastest input and fourth load) at each region's reference point: {refs} — inside that region "
        "for both devices, so that g compares a cell with inv_1 in the same physics. "
        f"Training: VDD {list(model.grid.vdd)} V × T {list(model.grid.temperature)} °C. "
        f"Unseen: {', '.join(f'{c.vdd} V/{c.temperature:g} °C' for c in build.sample.unseen)}.",
        "",
        "| arc | edge | region | nodes | coefficients | 1/g training worst / mean | unseen worst |",
        "|---|---|---|---|---|---|---|",
    ]
    for f in effort_figures(build):
        unseen = "—" if f.unseen_worst_error is None else f"{f.unseen_worst_error:.1%}"
        lines.append(
            f"| {f.label} | {f.edge} | {f.fit.region} | {f.fit.nodes} | {_coefficients(f.fit)} | "
            f"{f.fit.worst_error:.1%} / {f.fit.mean_error:.1%} | {unseen} |"
        )
    limits: dict = {}
    for f in form_limit_figures(build):
        limits.setdefault((f.label, f.edge), []).append(f)
    temperatures = list(model.grid.temperature)
    lines += [
        "",
        "What the forms can do at all, whatever the boundaries: per arc edge and training temperature, each form fitted "
        "at that temperature alone (constant coefficients, so no polynomial in T can do better) and the two boundaries "
        "placed at whichever split of the training supplies gives the smallest worst |1/g error| (each region "
        "holding one node more than its form's coefficients); the worst error at that split, and its boundaries "
        "(first moderate / first strong supply, V).",
        "",
        "| arc | edge | " + " | ".join(f"{t:g} °C" for t in temperatures) + " |",
        "|---|---|" + "---|" * len(temperatures),
    ]
    for (label, edge), row in limits.items():
        lines.append(
            f"| {label} | {edge} | " + " | ".join(f"{f.worst:.0%} ({f.moderate_from:g}/{f.strong_from:g})" for f in row) + " |"
        )
    lines += [
        "",
        "The thesis's Table 3.4, average absolute 1/g error (other processes; quoted for comparison only):",
        "",
        "| process | strong | moderate | weak |",
        "|---|---|---|---|",
        *(f"| {' | '.join(row)} |" for row in THESIS_TABLE_3_4),
        "",
        "Jump in the modelled delay across each boundary, D(upper form)/D(lower form) − 1 at the boundary "
        f"(the tables blend the two in log over ±{BLEND_HALF_WIDTH * 1e3:g} mV, so they have no step):",
        "",
        "| arc | edge | boundary | −40 °C | 25 °C | 125 °C |",
        "|---|---|---|---|---|---|",
    ]
    jumps: dict = {}
    for j in jump_figures(build):
        jumps.setdefault((j.label, j.edge, j.boundary), {})[j.temperature] = j.jump
    for (label, edge, boundary), by_t in jumps.items():
        lines.append(f"| {label} | {edge} | {boundary} | " + " | ".join(f"{by_t[t]:+.1%}" for t in JUMP_TEMPERATURES) + " |")
    return lines


def _tables() -> list[str]:
    return [
        "## 4. Tables at any (V, T)",
        "Each entry = D(V, T)·exp(r(V, T)): D is the arc edge's modelled delay above, r = ln(measured/D) at every "
        "training node, joined by not-a-knot cubic splines in V and T. Between nodes D enters through its own node "
        "values joined the same way (its region forms meet with the steps tabulated above, which would otherwise "
        "show in every table); past the grid's edge r is held and D alone extrapolates. An entry that is zero or "
        "negative at some node (slow inputs) carries its delay per second of its own input transition instead. "
        "The training table at (V, T) is carried to the corner's own loads by monotone cubics (PCHIP) in load; "
        "along input transition it is read, not resampled: the training index_1 is every index_1 value of every "
        "shipped file (the union of the kit's three grid families), normalised by the same stretch a written corner "
        "takes (1 at and above the lowest shipped supply, a smooth function of the corner's delay ratio below it), "
        "so every written input transition is a training one. The lowest-supply files' values are trained at every "
        f"supply; the rest from {TRAINED_BELOW_SHIPPED:g} V below the lowest shipped supply up to the first training "
        f"supply at least {JOIN_MARGIN:g} V above the highest where corners write each; each row is joined over the "
        "supplies it was trained at.",
        f"Index grids: {GRID_RULE}",
        f"max_capacitance: {MAX_CAPACITANCE_RULE}",
    ]


@dataclass(frozen=True)
class SensitisedArc:
    """An arc as the report names it, with the sensitising states of its sense that its cell's function gives."""
    label: str
    cell: str
    related_pin: str
    timing_sense: str
    states: tuple[str, ...]  # logic.state_name of each


@dataclass(frozen=True)
class StateRow:
    """What the screening of an arc's states found for one table kind over one region's training nodes; each
    (value, count) pair is the value found at the most nodes and at how many."""
    arc: SensitisedArc
    kind: str
    region: str
    nodes: int
    slowest: tuple[str, int]  # the state slowest at the nominal entry
    spread: tuple[float, float]  # slowest over fastest less one at the nominal entry: median, largest
    run_in_full: tuple[int, int]  # states run in full at a node: fewest, most
    capacitance: tuple[tuple[str, str], int]  # the states whose rise and fall input capacitance were written


def sensitised_arcs(model: LibraryModel) -> list[SensitisedArc]:
    """Every arc of the model with its states, as the cell's function gives them over the cell's input pins."""
    arcs = []
    for cell in model.cells.values():
        for arc in cell.arcs:
            states = sensitising_states(cell.function[arc.output_pin], tuple(cell.pins), arc.related_pin)
            names = tuple(state_name(side) for side, sense in states if sense == arc.timing_sense)
            if not names:
                raise ValueError(f"{arc.cell} {arc.related_pin} ({arc.label}): its function gives no {arc.timing_sense} state")
            arcs.append(SensitisedArc(arc.label, arc.cell, arc.related_pin, arc.timing_sense, names))
    return arcs


def _node_choices(
    arc: SensitisedArc, measured: dict[tuple[str, Condition], ArcMeasurement], nodes: Iterable[Condition],
) -> dict[Condition, StateChoice]:
    """The arc's state choice at every node: a node whose measurement lacks one, or holds another number of states
    than the function gives, is an error naming the arc."""
    choices = {}
    for node in nodes:
        measurement = measured.get((arc.label, node))
        choice = measurement.states if measurement is not None else None
        if choice is None or len(choice.states) != len(arc.states):
            found = ("no measurement" if measurement is None else "no sensitising states" if choice is None
                     else f"{len(choice.states)} states")
            raise ValueError(f"{arc.cell} {arc.related_pin} ({arc.label}): its function gives {len(arc.states)} sensitising "
                             f"states, but its measurement at {node.vdd} V, {node.temperature:g} °C has {found}")
        choices[node] = choice
    return choices


def _most_often(values: list[Hashable]) -> tuple:
    """The value found most often (of those as often, the least) and how often."""
    counts = Counter(values)
    value = min(counts, key=lambda v: (-counts[v], v))
    return value, counts[value]


def _state_row(arc: SensitisedArc, kind: str, region: str, choices: list[StateChoice]) -> StateRow:
    spreads = [c.spread_at_nominal(kind) for c in choices]
    run_in_full = [len(c.chosen) for c in choices]
    return StateRow(
        arc, kind, region, len(choices),
        _most_often([c.states[c.slowest_at_nominal(kind)] for c in choices]),
        (float(np.median(spreads)), max(spreads)),
        (min(run_in_full), max(run_in_full)),
        _most_often([tuple(c.states[n] for n in c.capacitance_states) for c in choices]),
    )


def state_rows(
    arcs: list[SensitisedArc], measurements: list[ArcMeasurement], nodes: Iterable[Condition],
    region_of: Callable[[str, float, float], str],
) -> list[StateRow]:
    """Per arc of several states, table kind and region (`region_of(device, vdd, temperature)`, the kind's pulling
    device's), what the screening found over the `nodes` in that region."""
    measured = {(m.label, m.condition): m for m in measurements}
    rows = []
    for arc in (a for a in arcs if len(a.states) > 1):
        choices = _node_choices(arc, measured, nodes)
        for kind in TABLE_KINDS:
            by_region = {}
            for node, choice in choices.items():
                by_region.setdefault(region_of(PULLING_DEVICE[kind], node.vdd, node.temperature), []).append(choice)
            rows += [_state_row(arc, kind, region, by_region[region]) for region in REGIONS if region in by_region]
    return rows


def _short(cell: str) -> str:
    return cell.split("__")[-1]


def state_lines(arcs: list[SensitisedArc], rows: list[StateRow], nodes: int) -> list[str]:
    """The section's text: its rows, then a line per arc of one state."""
    lines = [
        "## 4b. Sensitising states: each table written at the slowest",
        "An arc's output follows its related pin under every state of the side inputs its cell's function gives "
        "(logic.sensitising_states). At every (V, T) this build ran each state of an arc of several at the screening "
        "entries (the first and the last input transition trained at that supply, each at the lightest and the heaviest "
        "load, and the nominal entry), then ran the whole table in the fewest states that hold every table kind's "
        f"slowest value at every screened entry within {FINE_STEP_MOVE:g} of the entry allowance; each written entry is the "
        "largest of their values, kind by kind (measure/states.py), and each input capacitance the largest of every "
        "state's. Per arc, table kind and region of its pulling device (cell_rise and rise_transition the pull-up's, "
        f"cell_fall and fall_transition the pull-down's), over the sample's {nodes} training nodes (unseen and "
        "reference points not counted): the state slowest at the nominal entry at the most nodes (how many), the spread "
        "between the states there (slowest over fastest, less one; median and largest over the nodes), how many states "
        "ran in full at a node (fewest-most), and the states whose rise / fall input capacitance was written (the pair "
        "at the most nodes, how many). Not run: a state not chosen at a node has no run between the screening entries; "
        "the bench of section (d) times every state at the unseen points.",
        "",
        "| cell | related pin | sense | table | region | nodes | slowest at nominal (nodes) | spread: median / largest "
        "| states run in full | input capacitance written: rise / fall (nodes) |",
        "|---|---|---|---|---|---|---|---|---|---|",
    ]
    for r in rows:
        (slowest, at), ((rise, fall), written) = r.slowest, r.capacitance
        lines.append(
            f"| {_short(r.arc.cell)} | {r.arc.related_pin} | {r.arc.timing_sense} | {r.kind} | {r.region} | {r.nodes} | "
            f"{slowest} ({at}) | {r.spread[0]:.1%} / {r.spread[1]:.1%} | {r.run_in_full[0]}-{r.run_in_full[1]} | "
            f"{rise} / {fall} ({written}) |"
        )
    lines += [_one_state_line(arc, nodes) for arc in arcs if len(arc.states) == 1]
    return lines


def _one_state_line(arc: SensitisedArc, nodes: int) -> str:
    """An arc of one sensitising state: written at it, table by table and for its input capacitance."""
    state = arc.states[0] or "no side input"
    return (f"| {_short(arc.cell)} | {arc.related_pin} | {arc.timing_sense} | every | every | {nodes} | {state}: its one "
            "state, written at it | none | 1 | at it |")


def _states(build: Build) -> list[str]:
    arcs = sensitised_arcs(build.model)
    nodes = build.sample.training
    return state_lines(arcs, state_rows(arcs, build.measurements, nodes, build.model.boundaries.region), len(nodes))


def _inversion(build: Build, rows: list[InversionRow]) -> list[str]:
    return [
        "## 5. Temperature-inversion supply per arc and edge",
        "From the model on a 5 mV scan refined by bisection, at one stimulus per arc edge and entry, the same input "
        "transition in seconds and the same load at −40 and 125 °C (the nominal entry's and the slowest input's "
        "training input transition in seconds, the fourth training load), each crossing confirmed by direct ngspice "
        "runs of the verification bench (its own deck and reader of the kit's netlist, nothing of the "
        "characterisation's) at that stimulus at −40 and 125 °C one step (25 mV) below and above it: confirmed when the hot delay is "
        "the larger on one side and the smaller on the other, the way the model has it, which for positive delays is "
        "the two ratios lying on opposite sides of 1; a slow input's delay can be negative, and then only the sign of "
        "delay(hot) − delay(cold) speaks. A crossing the runs do not confirm is the model's only, in brackets. Beside it, "
        "the crossing of the normalised entry, the same training entry at both temperatures, whose input transitions "
        "differ in seconds below the lowest shipped supply (`hilo-corner inversion --csv` gives the same rows).",
        "",
        "```",
        table_text(rows, build.sample.library).rstrip(),
        "```",
    ]


def _model_inversion(build: Build, rows: list[InversionRow]) -> list[str]:
    """The model's own D(V, 125 C) = D(V, -40 C) beside the tables' confirmed nominal-entry crossing."""
    lines = [
        "## 5b. Temperature-inversion supply of the model's own delay D",
        "Where the region forms alone (no node values, no tables) give D(V, hottest) = D(V, coldest) at the nominal entry, "
        "searched like the tables' (5 mV scan, bisection), beside the tables' confirmed nominal-entry crossing of section 5 "
        "and the distance between them. A figure of the model, not a gate: the tables' crossing is the one reported.",
        "",
        "| arc | edge | model D crossing (V) | tables' crossing (V) | model − tables (V) |",
        "|---|---|---|---|---|",
    ]
    tables = {(r.cell, r.related_pin, r.kind): r.crossing.supply for r in rows
              if r.entry == "nominal" and r.crossing is not None and r.confirmed}
    for cell in build.model.cells.values():
        for arc in cell.arcs:
            for kind in EDGE_KINDS:
                search = delay_crossings(build.model, arc, kind)
                ours = [c.supply for c in search.crossings]
                theirs = tables.get((arc.cell, arc.related_pin, kind))
                text = ", ".join(f"{v:.4f}" for v in ours) or "none"
                distance = f"{ours[0] - theirs:+.4f}" if ours and theirs is not None else "n/a"
                lines.append(f"| {arc.label} | {kind} | {text} | {f'{theirs:.4f}' if theirs is not None else 'none'} | {distance} |")
    return lines


def _model_check(build: Build, points: list[Condition] | None) -> list[str]:
    heading = "## 3b. The model's own delay against direct runs at the model-check points"
    if not points:
        return [heading, "Not run: no model-check points given to this report (`hilo-corner report --model-points`)."]
    errors = model_errors(build.model, direct_delays(build, points, _workers()))
    lines = [
        heading,
        f"D = tau * g at the nominal entry from the region forms alone (hilo-corner model), against the verification "
        f"bench's run of the kit netlist at that entry's input transition and load, at {len(points)} points on no "
        f"training supply or temperature (tests/cases/model_points.toml); |D / direct - 1| per arc edge and region or "
        f"boundary band; bound: mean {MODEL_MEAN:.0%}, worst {MODEL_WORST:.0%}.",
        "",
        "| arc | edge | region or band | points | mean | worst | holds |",
        "|---|---|---|---|---|---|---|",
    ]
    for g in group_figures(errors):
        lines.append(f"| {g.label} | {g.kind} | {g.where} | {len(g.errors)} | {g.mean:.1%} | {g.worst:.1%} | {'yes' if g.passes else 'no'} |")
    lines += ["", "Per point (the model's region, 1/g and D, and the direct delay):", "",
              "| point | arc | edge | where | 1/g | D | direct | error |", "|---|---|---|---|---|---|---|---|"]
    for e in errors:
        p = e.prediction
        lines.append(f"| {p.corner.name} | {p.label} | {p.kind} | {p.where} | {p.inverse_g:.4g} | {p.delay:.4g} | {e.direct:.4g} | {e.error:.1%} |")
    return lines


def _unseen(build: Build) -> list[str]:
    lines = [
        "## (d) Unseen points and checked training nodes: written Liberty against the verification bench",
        f"Every entry of every table of the merged Liberty at points no fit saw (and at the sample's checked training "
        f"nodes, marked), measured back by ngspice with a bench of its own (verify/bench.py) whose every stimulus "
        f"comes from the file; bound: |error| ≤ max({ENTRY_RELATIVE:.0%} of the value, {_ps(ENTRY_ABSOLUTE)}); "
        f"ratio = error / allowance, margin = 1 − ratio. Per point and table kind, the worst entry "
        f"(index_1, index_2 positions from 1). Pin capacitance bound {CAPACITANCE_RELATIVE:.0%}.",
        "",
        "| point | index grids | entries | failing | table | worst ratio | margin | worst entry | worst pin capacitance error |",
        "|---|---|---|---|---|---|---|---|---|",
    ]
    for figure in point_figures(build, _workers()):
        node = " (training node)" if figure.corner in build.sample.checked_nodes else ""
        for n, kind in enumerate(TABLE_KINDS):
            w = figure.worst_of(kind)
            first = (
                f"{figure.corner.vdd} V, {figure.corner.temperature:g} °C{node} | {figure.grids} | {len(figure.errors)} | "
                f"{len(figure.failing)}" if n == 0 else " | | |"
            )
            capacitance = f"{figure.worst_capacitance.relative:.2%}" if n == 0 else ""
            lines.append(
                f"| {first} | {kind} | {w.bound_ratio:.2f} | {1 - w.bound_ratio:+.2f} | {w.cell} {w.related_pin} "
                f"({w.index[0] + 1},{w.index[1] + 1}): {_ps(w.written)} vs {_ps(w.reference)} | {capacitance} |"
            )
    cuts = build.sample.left_out
    if cuts:
        lines += ["", "Left out of every written file (the sample's `left_out`; each file says so in the timing group, each "
                  "row of GAPS.md gives the measured error), so not among the entries above:", ""]
        lines += [
            f"- {c.cell} {c.related_pin} ({c.kind} misses), {c.vdd[0]}..{c.vdd[1]} V x {c.temperature[0]:g}..{c.temperature[1]:g} °C: "
            f"the written index_1 from its value {c.from_index_1 + 1} on (GAPS.md {c.gap})"
            for c in cuts
        ]
    return lines


def _shipped(build: Build) -> list[str]:
    lines = [
        "## (f) Against the shipped sky130_fd_sc_hd__tt_025C_1v80 tables",
        "Relative error of every entry on the shipped index grids (shipped tables used only as the reference).",
        "",
    ]
    for figure in shipped_figures(build):
        lines += [
            f"**{figure.what}**: median {figure.median:.1%} over {len(figure.errors)} entries (bound {figure.bound:.0%}).",
            "",
            "| relative error | entries |",
            "|---|---|",
            *(f"| {label} | {'#' * max(1, round(40 * count / len(figure.errors))) if count else ''} {count} |" for label, count in figure.histogram()),
            "",
        ]
    return lines


def _signoff(build: Build) -> list[str]:
    root = build.paths.root
    files = sorted((root / "lib").rglob("*.lib"))
    reads = [read_check([f]) for f in files]
    lint = {f: lint_liberty(f) for f in files}
    lines = [
        "## (a, b, c) OpenSTA, lint, Yosys",
        f"(a) OpenSTA read each of {len(files)} written Liberty files in its own run: "
        f"{sum(len(r.warnings) for r in reads)} Warning and {sum(len(r.errors) for r in reads)} Error lines in all "
        "(lines counted by tcl/read_check.tcl's runner; sta's exit code alone does not tell).",
        f"(b) Our Liberty lint (pg_pin voltage_name in voltage_map, units, thresholds, operating_conditions, "
        f"function pins, table shapes): {sum(len(p) for p in lint.values())} problems in {len(files)} files.",
        "(c) tests/cases/decoder2to4.v mapped by Yosys with `abc -liberty` onto each corner's merged library, "
        "then OpenSTA reads netlist, library and the SDF we write:",
        "",
        "| corner | mapped cells | SDF arcs annotated | Warning / Error lines |",
        "|---|---|---|---|",
    ]
    for corner in build.sample.corners:
        netlist_path = root / "decoder" / f"{corner.name}.v"
        cells = parse_netlist(netlist_path, DECODER_TOP).cells
        result = read_check(
            [build.merged_liberty(corner)], netlist_path, DECODER_TOP, root / "decoder" / f"{corner.name}.sdf",
            Boundary().input_transition, Boundary().output_load,
        )
        annotated = re.search(r"^cell arcs\s+(\d+)\s+(\d+)", result.output, re.M)
        lines.append(
            f"| {corner.name} | {', '.join(f'{n}× {c}' for c, n in sorted(cells.items()))} | "
            f"{annotated[2]} of {annotated[1]} | {len(result.warnings)} / {len(result.errors)} |"
        )
    return lines


def _paths(build: Build) -> list[str]:
    lines = [
        "## (e) Whole path: OpenSTA with our Liberty against ngspice",
        f"{CHAIN.verilog.name}: six stages of inv_1/nand2_1 with one fan-out of two, input transition {_ps(CHAIN.input_transition)}, "
        f"load {CHAIN.load * 1e15:g} fF; the same netlist simulated at transistor level. Bound {PATH_RELATIVE:.0%}.",
        "",
        "| corner | input rise: STA / ngspice | error | input fall: STA / ngspice | error |",
        "|---|---|---|---|---|",
    ]
    for r in path_figures(build, _workers()):
        lines.append(
            f"| {r.corner} | {_ps(r.sta_rise)} / {_ps(r.spice_rise)} | {r.error_rise:+.1%} | "
            f"{_ps(r.sta_fall)} / {_ps(r.spice_fall)} | {r.error_fall:+.1%} |"
        )
    return lines


def _limits(build: Build) -> list[str]:
    """The written limits and functions at every unseen point, against the bench (verify/limits.py, functions.py)."""
    sample, kit = build.sample, find_kit(build.sample.kit)
    largest = {name: max(arc.loads[-1] for arc in cell.arcs) for name, cell in build.model.cells.items()}
    lines = [
        "## (d2) Written limits and functions at the unseen points",
        f"Each output pin driven by the bench at its inputs' max_transition into its max_capacitance: the largest output "
        f"transition of its arcs and edges (the one that sets the limit) against default_max_transition, score = error "
        f"over the entry allowance (at most 1 passes); at {MAX_CAPACITANCE_BELOW:g} x max_capacitance the largest output "
        "transition, which must stay under it. Functions: every input vector of every output pin by DC runs of the kit "
        "netlist, the output read as a logic level.",
        "",
        "| point | cell | pin | max_capacitance | sets it | transition / max_transition | score | largest at 0.9x | function vectors, mismatches |",
        "|---|---|---|---|---|---|---|---|---|",
    ]
    for corner in sample.unseen:
        path = build.merged_liberty(corner)
        functions = check_functions(path, kit, sample.process, build.settings(_workers()), RunStats(), library=sample.library)
        for p in check_limits(path, kit, sample.process, sample.library, largest, build.settings(_workers())):
            (related, edge), transition = p.setting
            checks = [c for c in functions.checks if (c.cell, c.output_pin) == (p.cell, p.pin)]
            lines.append(
                f"| {corner.name} | {p.cell.split('__')[-1]} | {p.pin} | {_ff(p.max_capacitance)} | {related} {edge} | "
                f"{_ps(transition)} / {_ps(p.max_transition)} | {p.score:.2f} | {_ps(max(p.below.values()))} | "
                f"{len(checks)}, {sum(not c.matches for c in checks)} |"
            )
    return lines


EXTRAPOLATION_HEADING = "## (h) Extrapolation margins: how far past the fitted grid --extrapolate writes"


def _margins(build: Build) -> list[str]:
    """The model's margins as `hilo-corner margins` stored them: no run here."""
    margins = build.model.margins
    lines = [
        EXTRAPOLATION_HEADING,
        f"{margins.measured_by}. Each side's rungs (tests/cases/spec.toml [extrapolation]) are tried narrowest first; "
        "at each, every entry of every cell at the side's two far points (the rung past the side, at both ends of the "
        "other axis's range) against the verification bench. The margin is the last rung that holds; a corner past a "
        "side with margin 0 is refused even with --extrapolate.",
        "",
        "| side | margin | rungs tried: worst entry over its allowance |",
        "|---|---|---|",
    ]
    for side in SIDES:
        unit = SIDE_UNITS[side]
        tried = "; ".join(f"{rung:g} {unit}: {worst:.3g}" for rung, worst in margins.measured.get(side, ())) or "none"
        lines.append(f"| {side} | {margins.of(side):g} {unit} | {tried} |")
    lines += ["", f"Grid corners admitted past both axes at once: {', '.join(margins.corners) or 'none'}."]
    return lines


def _faults() -> list[str]:
    return [
        "## (g) Planted faults",
        "Planted faults are deliberate test bugs, kept in the tests and never in the tool: the Liberty-file mutations "
        "(tests/liberty_faults.py) and the mission faults, each a patch under tests/faults/ applied to a copy of the "
        "package and refitted from the build's measurements. tests/test_faults.py runs every one of them on every build: "
        "each Liberty mutation must be caught by value by the bench on the arc or pin it hurts; each mission fault, which "
        "moves no written entry inside the fitted range (there a written entry does not depend on the region forms), by "
        "the model check of section 3b on the arc edge and region it hurts. Their pytest output is their record.",
    ]


def _arc_cost(counts: dict) -> str:
    """The arc runs per written table entry (one arc at one (V, T), input transition and load, its four tables, however
    many states it ran in) and their CPU time per entry, from a build's simulations.json, where its last characterise
    ran them."""
    if not counts.get("arc_runs"):
        return "every arc run came from the cache, so no run or CPU figure"
    entries = counts["arc_entries"]
    return (f"{counts['arc_runs']} arc runs made afresh (every state's screening runs included) for {entries} written table entries, "
            f"{counts['arc_runs'] / entries:.2f} runs per entry, in {counts['arc_cpu_seconds']:.0f} CPU s, "
            f"{counts['arc_cpu_seconds'] / entries:.4f} CPU s per entry")


def _spans(grid, fit) -> str:
    """Each span of supplies input transitions are trained over, with how many."""
    spans = Counter(fit.supply_span)
    return ", ".join(f"{spans[span]} at {grid.vdd[span[0]]:g}..{grid.vdd[span[1]]:g} V" for span in sorted(spans))


def _runs(build: Build, counts: dict, ci_sample: Sample, ci_counts: dict | None) -> list[str]:
    sample, arc = build.sample, next(iter(build.model.cells.values())).arcs[0]
    slews, loads = len(arc.input_transitions), len(arc.loads)  # every cell's training grid has as many
    fit = arc.tables["cell_rise"]
    everywhere = sum(map(fit.trained_everywhere, range(slews)))  # input transitions trained at every supply
    ci_cost = _arc_cost(ci_counts) if ci_counts else "not given to this report (pass --ci-build)"
    return [
        "## 9. Runs and CI",
        f"This build: {counts['simulated'] + counts['cached']} simulations ({len(sample.all_conditions)} (V, T) points × "
        f"{everywhere} input transitions ({slews} in all, trained {_spans(build.model.grid, fit)}) × "
        f"{loads} loads per arc, plus device sweeps), {counts['simulated']} run afresh; "
        f"{_arc_cost(counts)}. Runs are grouped one deck per cell (measure/arcs.py): at each (V, T) and input transition "
        f"the lightest and heaviest loads run both edges at a step of 1/{FIRST_POINTS_PER_WINDOW} of their window, the loads between are "
        f"predicted from them, and every edge predicted or timed at a step above 1/{EDGE_STEPS} of its transition or "
        f"1/{DELAY_STEPS} of its |delay| + transition runs alone at such a step. CI characterises the smaller config/ci.toml: {len(ci_sample.training_vdd)} supplies × "
        f"{len(ci_sample.training_temperature)} temperatures, every region and check; its arc runs: {ci_cost}. "
        "CI's wall time is not given here: .ci/run measures and judges its own (tests/ci_time.py).",
    ]


def source_commit() -> str:
    """The commit of the code writing the report, and whether its tree had changes git did not hold."""
    where = Path(__file__).resolve().parent.parent
    head = subprocess.run(["git", "-C", str(where), "rev-parse", "--short=12", "HEAD"], capture_output=True, text=True)
    if head.returncode != 0:
        return f"no git commit ({where} is not a checkout)"
    changes = subprocess.run(["git", "-C", str(where), "status", "--porcelain", "--untracked-files=no"], capture_output=True, text=True)
    return f"commit {head.stdout.strip()}" + (" with uncommitted changes" if changes.stdout.strip() else "")


def sample_line(sample: Sample, sample_path: Path) -> str:
    """The sample the report is of, by path, digest and what it holds: tests/test_report_current.py holds it to the
    sample at that path, so a report of another sample cannot stand as this one's."""
    return (f"Sample: `{sample_path}` (fingerprint {sample.fingerprint}): cells {', '.join(sample.cells)}; "
            f"{len(sample.training_vdd)} training supplies {min(sample.training_vdd):g}..{max(sample.training_vdd):g} V; "
            f"{len(sample.training_temperature)} training temperatures {min(sample.training_temperature):g}.."
            f"{max(sample.training_temperature):g} C; {len(sample.corners)} corners.")


def write_report(
    sample: Sample, sample_path: Path, build_root: Path, output: Path, ci_sample: Sample, ci_build: Path | None = None,
    model_points: list[Condition] | None = None,
) -> None:
    build = Build(build_root, sample)
    inversion = inversion_rows(build.model, build.sample, build.settings(_workers()), RunStats())
    counts = json.loads(build.paths.simulations.read_text())
    ci_counts = json.loads(BuildPaths(ci_build).simulations.read_text()) if ci_build else None
    lines = [
        "# Regions report: 0.40..1.95 V × −40..125 °C in three inversion regions",
        "",
        f"Generated by `hilo-corner report` at {source_commit()} from {build_root}/ (kit {build.model.kit}, "
        f"{build.model.process} models, ngspice 45). Last characterisation: {counts['simulated']} simulations run, "
        f"{counts['cached']} from the deck-hash cache. Every number below comes from our own ngspice runs.",
        "",
        sample_line(sample, sample_path),
        "",
        *_devices(build), "",
        *_boundaries(build), "",
        *_pn_ratio(build), "",
        *_fits(build), "",
        *_tables(), "",
        *_states(build), "",
        *_model_check(build, model_points), "",
        *_inversion(build, inversion), "",
        *_model_inversion(build, inversion), "",
        *_unseen(build), "",
        *_limits(build), "",
        *_margins(build), "",
        *_paths(build), "",
        *_shipped(build),
        *_signoff(build), "",
        *_faults(), "",
        *_runs(build, counts, ci_sample, ci_counts), "",
    ]
    write_atomic(output, "\n".join(lines))
