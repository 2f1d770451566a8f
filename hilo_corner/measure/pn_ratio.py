"""Inverter P/N width ratio for balanced rise and fall, per inversion region, from our own transient runs.

Bench (decks/pn_ratio.sp.j2): a template inverter of the kit's inv_1 devices (sky130_fd_pr__nfet_01v8 and
sky130_fd_pr__pfet_01v8_hvt at inv_1's length), Wn fixed at inv_1's nfet width and Wp = ratio x Wn, driven
by a copy of itself (so its input edge is a gate's, not a ramp's) and loaded by FANOUT copies, every copy
sized like it at that ratio. The delays are the middle inverter's, input 50 % to output 50 %: rise (its
pull-up, the pfet) and fall. The balanced ratio is where ln(rise/fall) crosses 0, interpolated linearly in
ln(ratio) between the two sweep ratios around it, and the bench is run once more at that ratio to check it.

Windows come from predicted edges, C*V/I per edge with the FO4 load and the DUT's widths (OnCurrents scaled
by width: the same C*V/I as OnCurrents.switching_time, which averages the two edges of the characterised
widths). The window is two_edge_window's for the slower edge; a fast fall next to a slow rise is resolved by
the solver's truncation options (spice/options.py), and tests/test_regions.py halves the step to check it.

Below strong inversion the hvt pfet carries several times less current per micrometre than the nfet at the same
|VGS| = |VDS|, and per micrometre less the wider it is, so widening it buys little: the balanced ratio there lies
far above the strong-inversion one and above inv_1's own (this build's ratios and rise/fall: reports/regions.md).
"""
from __future__ import annotations

import math
import re
from dataclasses import dataclass, replace
from decimal import ROUND_FLOOR
from pathlib import Path

import numpy as np

from hilo_corner.fit.regions import REGIONS
from hilo_corner.kit import ModelCorner
from hilo_corner.measure.devices import DEVICES, OnCurrents
from hilo_corner.measure.windows import Window, round_significant, two_edge_window
from hilo_corner.sample import Condition
from hilo_corner.spice.decks import Circuit, Point
from hilo_corner.spice.options import solver_options
from hilo_corner.spice.runner import RunSettings, RunStats, run_points
from hilo_corner.spice.session import SimulationError

REFERENCE_CELL = "sky130_fd_sc_hd__inv_1"
FANOUT = 4
DELAY_THRESHOLD = 0.5  # of the supply, input and output
SLEW_THRESHOLDS = (0.1, 0.9)  # output transition, for the settled check only
# Wp/Wn swept geometric (factor 1.21 a step), on four significant digits so that the decks stay exact.
# Not from 0.5: ngspice finds no sky130_fd_pr__pfet_01v8_hvt model for Wp = 0.325 um at L = 0.15 um ("could
# not find a valid modelname"); the narrowest here is 0.455 um. Up to 64 because a sweep to 6 balanced only
# strong inversion: in the weak and moderate regions rise/fall was still well above 1 at Wp/Wn = 6 and fell below 1
# only several times further up (decks/pn_ratio.sp.j2 runs at 8..90).
SWEPT_RATIOS_SPAN = (0.7, 64.0)
RATIO_COUNT = 25
RATIO_DIGITS = 4
# Gate capacitance per micrometre of gate width (nfet plus pfet), farads: for window sizing only. Our runs
# measured the four loads' charge per edge over VDD across the regions and swept ratios; this is the largest of
# them rounded up, and the DUT's own output adds one copy's worth.
GATE_CAPACITANCE_PER_UM = 1.5e-15
# A bench run costs about as much as loading the models: a worker pays off from about this many.
RUNS_PER_WORKER = 3

_SPICE_NUMBER = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpf])?", re.IGNORECASE)
_SCALE = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}


def spice_number(text: str) -> float:
    """A SPICE number with its scale suffix: '650000u' -> 0.65 (units after it are ignored, as SPICE does)."""
    match = _SPICE_NUMBER.match(text.strip())
    if not match:
        raise ValueError(f"not a SPICE number: {text!r}")
    return float(match.group(1)) * _SCALE.get((match.group(2) or "").lower(), 1.0)


@dataclass(frozen=True)
class InverterSizes:
    """An inverter's devices as the kit's netlist gives them; widths summed over fingers, in the netlist's
    own length unit (micrometres under the models' scale)."""
    cell: str
    nfet: str
    pfet: str
    wn_um: float
    wp_um: float
    length_um: float

    @property
    def ratio(self) -> float:
        return self.wp_um / self.wn_um


def cell_inverter_sizes(netlist: Path, cell: str = REFERENCE_CELL) -> InverterSizes:
    """The device models, widths and length of inverter `cell` in the kit's cell netlist."""
    text = netlist.read_text()
    match = re.search(rf"^\.subckt\s+{re.escape(cell)}\s.*?^\.ends", text, re.MULTILINE | re.DOTALL | re.IGNORECASE)
    if not match:
        raise ValueError(f"{cell} not found in {netlist}")
    widths: dict[str, float] = {}
    lengths = set()
    for line in match.group(0).splitlines()[1:-1]:
        words = line.split()
        if not words or not words[0].upper().startswith(("X", "M")):
            continue
        params = dict(w.lower().split("=", 1) for w in words if "=" in w)
        model = [w for w in words if "=" not in w][-1]  # X<name> <nodes...> <model> <params...>
        widths[model] = widths.get(model, 0.0) + spice_number(params["w"])
        lengths.add(spice_number(params["l"]))
    expected = {d.polarity: d.model for d in DEVICES}
    if set(widths) != set(expected.values()):
        raise ValueError(f"{cell}: devices {sorted(widths)}, the bench needs {sorted(expected.values())}")
    if len(lengths) != 1:
        raise ValueError(f"{cell}: devices of different lengths {sorted(lengths)}")
    nfet, pfet = expected[+1], expected[-1]
    return InverterSizes(cell, nfet, pfet, widths[nfet], widths[pfet], lengths.pop())


def sweep_ratios() -> tuple[float, ...]:
    return tuple(float(f"{r:.{RATIO_DIGITS}g}") for r in np.geomspace(*SWEPT_RATIOS_SPAN, RATIO_COUNT))


def bench_circuit(models: ModelCorner, sizes: InverterSizes) -> Circuit:
    context = {
        "fanout": FANOUT,
        "nfet": sizes.nfet,
        "pfet": sizes.pfet,
        "wn_um": sizes.wn_um,
        "length_um": sizes.length_um,
        "threshold": DELAY_THRESHOLD,
        "slew_lower": SLEW_THRESHOLDS[0],
        "slew_upper": SLEW_THRESHOLDS[1],
    }
    measures = (
        "rise", "fall", "rise_transition", "fall_transition", "input_rise_transition", "input_fall_transition",
        "load_charge_rise", "load_charge_fall",
    )
    return Circuit("pn_ratio.sp.j2", context, measures, models, RUNS_PER_WORKER)


def predicted_edges(on_currents: OnCurrents, sizes: InverterSizes, condition: Condition, ratio: float) -> tuple[float, float]:
    """(rise, fall) C*V/I of the DUT at `ratio` with its FO4 load and its own output (5 copies' gates)."""
    capacitance = (FANOUT + 1) * GATE_CAPACITANCE_PER_UM * sizes.wn_um * (1.0 + ratio)
    widths = {+1: sizes.wn_um, -1: ratio * sizes.wn_um}
    times = {}
    for device in DEVICES:
        current = on_currents.at(device.label, condition.vdd, condition.temperature) * widths[device.polarity] / device.width_um
        times[device.polarity] = capacitance * condition.vdd / current
    return times[-1], times[+1]


def bench_window(on_currents: OnCurrents, sizes: InverterSizes, condition: Condition, ratio: float, step_divisor: float = 1.0) -> Window:
    """Two edges, each settling for the slower edge (the step divided by `step_divisor` for a convergence
    check). The faster edge needs no step bound of its own: the solver's truncation options (spice/options.py)
    resolve it."""
    slow, fast = sorted(predicted_edges(on_currents, sizes, condition, ratio), reverse=True)
    window = two_edge_window(fast, slow)
    step = round_significant(window.step / step_divisor, ROUND_FLOOR)
    return replace(window, step=step)


def bench_point(window: Window, condition: Condition, ratio: float) -> Point:
    params = {"vdd": condition.vdd, "ratio": ratio, **window.params}
    return Point(params, condition.temperature, window.analysis, solver_options(condition.vdd))


def balanced_ratio(ratios: tuple[float, ...], rise: tuple[float, ...], fall: tuple[float, ...]) -> float:
    """Where ln(rise/fall) crosses 0, linear in ln(ratio) between the sweep points around the crossing."""
    x = np.log(ratios)
    y = np.log(np.divide(rise, fall))
    changes = np.nonzero(np.sign(y[:-1]) != np.sign(y[1:]))[0]
    if len(changes) != 1:
        raise ValueError(f"ln(rise/fall) changes sign {len(changes)} times over ratios {ratios[0]}..{ratios[-1]}")
    k = int(changes[0])
    return float(math.exp(x[k] - y[k] * (x[k + 1] - x[k]) / (y[k + 1] - y[k])))


def skew_at(ratios: tuple[float, ...], rise: tuple[float, ...], fall: tuple[float, ...], ratio: float) -> float:
    """rise/fall at `ratio`, interpolated linearly in ln(ratio) on ln(rise/fall)."""
    if not ratios[0] <= ratio <= ratios[-1]:
        raise ValueError(f"ratio {ratio} outside the sweep {ratios[0]}..{ratios[-1]}")
    return float(np.exp(np.interp(math.log(ratio), np.log(ratios), np.log(np.divide(rise, fall)))))


@dataclass(frozen=True)
class RegionRatio:
    """One region's reference point: the sweep (seconds, farads) and the ratio that balances it."""
    region: str
    vdd: float
    temperature: float
    ratios: tuple[float, ...]  # Wp/Wn
    rise: tuple[float, ...]  # DUT delays, 50 % to 50 %
    fall: tuple[float, ...]
    load_capacitance: tuple[float, ...]  # the FO4 gates' charge over VDD, rise and fall edges averaged
    balanced_ratio: float  # interpolated
    balanced_rise: float  # re-simulated at the balanced ratio (rounded to RATIO_DIGITS)
    balanced_fall: float
    cell_skew: float  # rise/fall at the cell's own Wp/Wn, interpolated

    @property
    def balance_error(self) -> float:
        """rise/fall - 1 at the balanced ratio, as re-simulated."""
        return self.balanced_rise / self.balanced_fall - 1.0


@dataclass(frozen=True)
class PnRatioStudy:
    """Balanced Wp/Wn per region beside the kit cell's own Wp/Wn."""
    cell: str
    cell_ratio: float  # the cell's Wp/Wn from the kit netlist
    wn_um: float
    length_um: float
    fanout: int
    points: dict[str, RegionRatio]  # region -> its reference point


def _checked(rows: list[dict[str, float]], windows: list[Window], labels: list[str]) -> None:
    """Every DUT edge, as measured, ended well inside the window it was given."""
    for row, window, label in zip(rows, windows, labels):
        for edge in ("rise", "fall"):
            if not window.settled(row[edge], row[f"{edge}_transition"]):
                raise SimulationError(
                    f"pn_ratio.sp.j2 at {label}: {edge} delay {row[edge]:.3g} s + transition "
                    f"{row[f'{edge}_transition']:.3g} s exceed half its {window.settle:.3g} s window"
                )


def _label(condition: Condition, ratio: float) -> str:
    return f"{condition.vdd} V, {condition.temperature} C, ratio {ratio}"


def simulate_bench(
    models: ModelCorner, sizes: InverterSizes, on_currents: OnCurrents, cases: list[tuple[Condition, float]],
    settings: RunSettings, stats: RunStats, step_divisor: float = 1.0, phase: str = "P/N ratio",
) -> list[dict[str, float]]:
    """The bench's measures at each (condition, ratio), every edge checked to have settled."""
    windows = [bench_window(on_currents, sizes, c, r, step_divisor) for c, r in cases]
    points = [bench_point(w, c, r) for w, (c, r) in zip(windows, cases)]
    rows = run_points(settings, bench_circuit(models, sizes), points, stats, phase)
    _checked(rows, windows, [_label(c, r) for c, r in cases])
    return rows


def measure_pn_ratio(
    models: ModelCorner, cell_netlist: Path, on_currents: OnCurrents, references: dict[str, Condition],
    settings: RunSettings, stats: RunStats, ratios: tuple[float, ...] | None = None,
) -> PnRatioStudy:
    """The ratio sweep at each region's reference condition (the sample's references), the balanced
    ratio per region, each re-simulated, and the kit's inv_1 Wp/Wn beside them."""
    ratios = ratios or sweep_ratios()
    sizes = cell_inverter_sizes(cell_netlist)
    regions = [r for r in REGIONS if r in references]
    cases = [(references[region], ratio) for region in regions for ratio in ratios]
    rows = simulate_bench(models, sizes, on_currents, cases, settings, stats)
    sweeps = {}
    for k, region in enumerate(regions):
        part = rows[k * len(ratios) : (k + 1) * len(ratios)]
        rise = tuple(r["rise"] for r in part)
        fall = tuple(r["fall"] for r in part)
        vdd = references[region].vdd
        load = tuple(0.5 * (abs(r["load_charge_rise"]) + abs(r["load_charge_fall"])) / vdd for r in part)
        sweeps[region] = (rise, fall, load, float(f"{balanced_ratio(ratios, rise, fall):.{RATIO_DIGITS}g}"))
    checks = simulate_bench(
        models, sizes, on_currents, [(references[region], sweeps[region][3]) for region in regions], settings, stats,
        phase="P/N ratio check",
    )
    points = {}
    for region, check in zip(regions, checks):
        rise, fall, load, balanced = sweeps[region]
        condition = references[region]
        points[region] = RegionRatio(
            region, condition.vdd, condition.temperature, tuple(ratios), rise, fall, load, balanced,
            check["rise"], check["fall"], skew_at(ratios, rise, fall, sizes.ratio),
        )
    return PnRatioStudy(sizes.cell, sizes.ratio, sizes.wn_um, sizes.length_um, FANOUT, points)


@dataclass(frozen=True)
class StepConvergence:
    """Delays at one bench point with its own step and with the step halved (seconds)."""
    condition: Condition
    ratio: float
    rise: float
    fall: float
    rise_halved: float
    fall_halved: float

    @property
    def rise_change(self) -> float:
        return self.rise_halved / self.rise - 1.0

    @property
    def fall_change(self) -> float:
        return self.fall_halved / self.fall - 1.0


def step_convergence(
    models: ModelCorner, cell_netlist: Path, on_currents: OnCurrents, condition: Condition, ratio: float,
    settings: RunSettings, stats: RunStats,
) -> StepConvergence:
    """The bench at (condition, ratio) with its step and with half of it."""
    sizes = cell_inverter_sizes(cell_netlist)
    rows = [
        simulate_bench(models, sizes, on_currents, [(condition, ratio)], settings, stats, divisor, "P/N step check")[0]
        for divisor in (1.0, 2.0)
    ]
    return StepConvergence(condition, ratio, rows[0]["rise"], rows[0]["fall"], rows[1]["rise"], rows[1]["fall"])
