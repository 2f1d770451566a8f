"""reports/spine.md: every figure of the spine issue, measured afresh from a build folder."""
from __future__ import annotations

import json
import os
import re
from pathlib import Path

from hilo_corner.charter import CAPACITANCE_RELATIVE, ENTRY_ABSOLUTE, ENTRY_RELATIVE, PATH_RELATIVE
from hilo_corner.files import write_atomic
from hilo_corner.fit.logical_effort import ALPHA, TEMPERATURE_SCALE
from hilo_corner.measure.devices import CRITERION_CURRENT_PER_SQUARE, DEVICES, DRAIN_BIAS
from hilo_corner.model import EXTRAPOLATION_MARGIN_TEMPERATURE, EXTRAPOLATION_MARGIN_VDD, NOMINAL_ENTRY
from hilo_corner.netlist import parse_netlist
from hilo_corner.sample import Sample
from hilo_corner.verify.figures import (
    CHAIN,
    Build,
    effort_figures,
    fault_figures,
    path_figures,
    shipped_figures,
    unseen_figures,
)
from hilo_corner.verify.lint import lint_liberty
from hilo_corner.verify.sta import read_check
from hilo_corner.writers.sdf import Boundary

DECODER_TOP = "decoder2to4"


def _workers() -> int:
    """ngspice worker processes: the cores this run may use (taskset and CI limits count)."""
    return len(os.sched_getaffinity(0))


def _ps(seconds: float) -> str:
    return f"{seconds * 1e12:.1f} ps"


def _polynomial(a) -> str:
    return f"{a[0]:.4g} {a[1]:+.4g}·(T/{TEMPERATURE_SCALE:g}) {a[2]:+.4g}·(T/{TEMPERATURE_SCALE:g})²"


def _devices(build: Build) -> list[str]:
    lines = [
        "## Device thresholds (our sweeps)",
        f"Constant-current criterion: |ID| = {CRITERION_CURRENT_PER_SQUARE * 1e9:g} nA × W/L at |VDS| = {DRAIN_BIAS} V, "
        f"tt models; |VT|(T) = VT0 − a·T fitted by least squares over {', '.join(f'{t:g}' for t in build.sample.device_temperatures)} °C.",
        "",
        "| device | W/L (µm) | VT0 at 0 °C (V) | a (mV/°C) | worst fit residual (mV) |",
        "|---|---|---|---|---|",
    ]
    for device in DEVICES:
        fit = build.model.thresholds[device.label]
        lines.append(
            f"| {device.model} | {device.width_um}/{device.length_um} | {fit.vt0:.4f} | {fit.a * 1e3:.3f} | {fit.worst_residual * 1e3:.2f} |"
        )
    return lines


def _fits(build: Build) -> list[str]:
    model = build.model
    lines = [
        "## Unified logical-effort fits (strong inversion)",
        f"1/g = A(T)·(VDD − VT0 + a·T)^{ALPHA} / VDD, A(T) quadratic in T (°C); rise uses the PFET's VT0 and a, fall the NFET's. "
        f"g is normalised to inv_1 at {model.reference.vdd} V, {model.reference.temperature:g} °C: τ = {_ps(model.tau)}, the mean of inv_1's "
        f"cell_rise and cell_fall at index ({NOMINAL_ENTRY[0] + 1}, {NOMINAL_ENTRY[1] + 1}) (fastest input, about a fan-out of four). "
        f"Training, a full grid: VDD {list(model.grid.vdd)} V × T {list(model.grid.temperature)} °C; "
        f"fitted range {model.vdd_range[0]}..{model.vdd_range[1]} V, {model.temperature_range[0]:g}..{model.temperature_range[1]:g} °C "
        f"(outside it the tool refuses unless --extrapolate, and then marks what it writes; past "
        f"{EXTRAPOLATION_MARGIN_VDD:g} V and {EXTRAPOLATION_MARGIN_TEMPERATURE:g} °C beyond it always). "
        f"Unseen: {', '.join(f'{c.vdd} V/{c.temperature:g} °C' for c in build.sample.unseen)}.",
        "",
        "| arc | edge | A(T) | 1/g error, training worst / mean | 1/g error, unseen worst | table spread left to the residual |",
        "|---|---|---|---|---|---|",
    ]
    for f in effort_figures(build):
        lines.append(
            f"| {f.label} | {f.edge} | {_polynomial(f.fit.a)} | {f.fit.worst_error:.1%} / {f.fit.mean_error:.1%} | "
            f"{f.unseen_worst_error:.1%} | {f.residual_share:.0%} |"
        )
    lines += [
        "",
        "Tables: each entry (input transition, load) = scale·τ·g(V, T) + residual(V, T). g is the arc's fit above "
        "(the pull-up's for rise tables, the pull-down's for fall); the scale is one number per entry, least squares "
        "over the grid; the residual, what the model leaves out (mostly slow inputs that switch the gate mid-ramp), "
        "is kept at every grid node and joined by a not-a-knot cubic spline in V and T, held at the grid's edge "
        "outside it. The last column is the median over an edge's delay entries of the residual's spread over the "
        "grid against the measured spread. Every number is from our runs; no shipped table enters a fit.",
    ]
    return lines


def _unseen(build: Build) -> list[str]:
    lines = [
        "## (d) Unseen points: written Liberty against the verification bench",
        f"Every entry of every table of the merged Liberty at points no fit saw, measured back by ngspice with a bench "
        f"of its own (verify/bench.py) whose every stimulus comes from the file; "
        f"bound: |error| ≤ max({ENTRY_RELATIVE:.0%} of the value, {_ps(ENTRY_ABSOLUTE)}); ratio = error / allowance. "
        f"Pin capacitance bound {CAPACITANCE_RELATIVE:.0%}.",
        "",
        "| point | entries | failing | worst ratio | worst entry | worst pin capacitance error |",
        "|---|---|---|---|---|---|",
    ]
    for figure in unseen_figures(build, _workers()):
        w = figure.worst
        lines.append(
            f"| {figure.corner.vdd} V, {figure.corner.temperature:g} °C | {len(figure.errors)} | {len(figure.failing)} | "
            f"{w.bound_ratio:.2f} | {w.cell} {w.related_pin} {w.kind} ({w.index[0] + 1},{w.index[1] + 1}): "
            f"{_ps(w.written)} vs {_ps(w.reference)} | {figure.worst_capacitance.relative:.2%} |"
        )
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


def _faults(build: Build) -> list[str]:
    lines = [
        "## (g) Planted faults",
        f"Planted in the written Liberty of {build.sample.unseen[0].name}, each faulty file measured back by the "
        "verification bench and judged by the unseen-point value checks on that arc or pin "
        "(score = error / allowance; above 1 is caught):",
        "",
        "| fault | where | score before | score after |",
        "|---|---|---|---|",
    ]
    for f in fault_figures(build, _workers()):
        lines.append(f"| {f.name} | {f.cell} {f.pin} | {f.baseline:.2f} | {f.planted:.1f} |")
    return lines


def write_report(sample: Sample, build_root: Path, output: Path) -> None:
    build = Build(build_root, sample)
    counts = json.loads(build.paths.simulations.read_text())
    lines = [
        "# Spine report: inv_1, nand2_1 (and buf_1) from netlist and layout to Liberty, SDF and Verilog",
        "",
        f"Generated by `hilo-corner report` from {build_root}/ (kit {build.model.kit}, ngspice 45, tt models). "
        f"Last characterisation: {counts['simulated']} simulations run, {counts['cached']} from the deck-hash cache. "
        "Every number below comes from our own ngspice runs.",
        "",
        *_devices(build), "",
        *_fits(build), "",
        *_unseen(build), "",
        *_paths(build), "",
        *_shipped(build),
        *_signoff(build), "",
        *_faults(build), "",
    ]
    write_atomic(output, "\n".join(lines))
