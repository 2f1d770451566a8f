"""Transient windows sized from a predicted output time, so a run costs about the same at any supply.

Delays span eight decades over 0.40..1.95 V and -40..125 C. A window sized from a pessimistic bound was
thousands of times the delay at 0.4 V, and since ngspice's smallest step is 1e-11 of its largest, that step
outgrew the input ramp ("timestep too small"). Here the window is the ramp plus a multiple of the predicted
output time, and the largest step is bounded by the ramp and the output time as well as by the window.
"""
from __future__ import annotations

from dataclasses import dataclass
from decimal import ROUND_CEILING, ROUND_FLOOR, Decimal

# Window times and the step are rounded to this many significant digits, so that the last bit of a predicted
# time (numpy/scipy builds differ there) cannot change a deck and miss the cache.
DECK_DIGITS = 3
POINTS_PER_WINDOW = 4000
# Output times per settling window: the prediction is C*V/I of the inverter's devices at |VGS| = |VDS| = VDD.
# Over the default sample's runs the slowest edge needed fewer than this (nand2_1 A rise, slowest input,
# 0.4 V, -40 C: delay plus transition within WINDOW_FILL of the window); a deck of inv_1 alone can need more,
# and a run that proves short is run again longer (measure/arcs.py). A longer window costs accuracy, not only
# time: .meas reads between time points, and with twenty, a fast fall in a long window came out several percent
# long, with six close to a run with a twentieth of the step.
SETTLE_MULTIPLE = 6
# An edge run alone starts from the operating point of its input's first level, so its ramp need not wait long: a
# hundredth of a ramp, where a tenth took a share of a lone run's time points, all at its edge's step. With it (and
# measure/arcs.py's shorter lone windows) the sample's entries moved no further from a run at a step ten times
# finer than before (benchmarks/deck_layout.py --reference, which names its run in reports/deck-layout.md).
EDGE_LEAD_IN = 0.01
# ngspice's smallest step is 1e-11 of its largest: keeping the largest under 1e6 input ramps and output times
# keeps the smallest under 1e-5 of either. A tighter bound buys nothing: ngspice already cuts its step at each
# corner of the input ramp, and bounding the step by the ramp itself cost millions of steps a run where the
# load is slow to charge and the ramp fast.
STEP_LIMIT_PER_EDGE = 1e6
# A measurement setting, not a check's limit: an output edge must be over (delay plus transition measured) within
# this fraction of its settling window, else its run is made longer; in a run of two edges the second must start
# from a settled output.
WINDOW_FILL = 0.5


def round_significant(value: float, rounding: str, digits: int = DECK_DIGITS) -> float:
    """`value` (> 0) to `digits` significant digits in the direction `rounding` (a decimal rounding mode).
    Decimal sees the float's exact binary value, so ROUND_CEILING never gives less than `value`."""
    exact = Decimal(value)
    return float(exact.quantize(Decimal(1).scaleb(exact.adjusted() - digits + 1), rounding=rounding))


class _Timed:
    """What a run's window promises each output edge it times: `settle` seconds after its input edge starts
    (subclasses give settle, step and stop)."""

    @property
    def analysis(self) -> str:
        return f"tran {self.step!r} {self.stop!r}"

    def settled(self, delay: float, transition: float) -> bool:
        """The check after a run: the output edge, as measured, ended well inside its window."""
        return abs(delay) + abs(transition) <= WINDOW_FILL * self.settle


@dataclass(frozen=True)
class Window(_Timed):
    """Input edges at edge1 and edge2, each a full-swing ramp of `ramp` seconds; the run stops at `stop`."""
    ramp: float
    edge1: float
    edge2: float
    stop: float
    step: float

    @property
    def settle(self) -> float:
        """Time each output edge has to finish after its input edge starts."""
        return self.edge2 - self.edge1

    @property
    def params(self) -> dict[str, float]:
        return {"t_ramp": self.ramp, "t_edge1": self.edge1, "t_edge2": self.edge2, "t_stop": self.stop}


def two_edge_window(
    ramp: float, output_time: float, multiple: float = SETTLE_MULTIPLE, points: int = POINTS_PER_WINDOW
) -> Window:
    """A window for two input edges, each followed by `multiple` predicted output times after its ramp, with a
    step of at most a `points`-th of it.

    Windows round up, so none is shorter than computed, and the step down, so none has fewer points; the
    ramp is the index grid's own and stays exact.
    """
    settle = ramp + multiple * output_time
    edge1 = round_significant(0.1 * ramp, ROUND_CEILING)
    edge2 = round_significant(edge1 + settle, ROUND_CEILING)
    stop = round_significant(edge2 + settle, ROUND_CEILING)
    step = round_significant(min(stop / points, STEP_LIMIT_PER_EDGE * min(ramp, output_time)), ROUND_FLOOR)
    return Window(ramp, edge1, edge2, stop, step)


@dataclass(frozen=True)
class EdgeWindow(_Timed):
    """One input edge alone, `rising` or falling, a full-swing ramp of `ramp` seconds starting at `start` and
    crossing the delay's trigger threshold at `trigger`; the run stops at `stop`. In a deck of two edges (edge1
    rising, edge2 falling) the other edge stays out: a rising run falls only after its end, a falling run starts
    high (its first edge flat, and short)."""
    rising: bool
    ramp: float
    start: float
    trigger: float
    stop: float
    step: float

    @property
    def settle(self) -> float:
        """Time the output edge has to finish after its trigger."""
        return self.stop - self.trigger

    def settled(self, delay: float, transition: float) -> bool:
        """The output crossed its last threshold before the run stopped. An edge alone has nothing after it to
        start from a settled output: the time from its trigger to its last crossing is at most delay (signed: a slow
        input's output can cross before the trigger) + transition."""
        return delay + abs(transition) <= self.settle

    def params(self, vdd: float) -> dict[str, float]:
        if self.rising:
            # the fall comes after both the end of the run and the end of its ramp, which the run may stop short of
            return {"v_start": 0.0, "t_ramp": self.ramp, "t_ramp1": self.ramp, "t_edge1": self.start,
                    "t_edge2": self.start + self.ramp + self.stop, "t_stop": self.stop}
        flat = self.start / 3  # PWL times must rise: the flat first edge takes the first two thirds before the fall
        return {"v_start": vdd, "t_ramp": self.ramp, "t_ramp1": flat, "t_edge1": flat, "t_edge2": self.start, "t_stop": self.stop}


def edge_window(rising: bool, ramp: float, trigger_fraction: float, settle: float, step: float) -> EdgeWindow:
    """A window for one input edge whose trigger threshold lies `trigger_fraction` of the way along its ramp,
    followed by `settle` seconds after that trigger, with steps of `step`; rounded like two_edge_window's, its edge
    starting after EDGE_LEAD_IN of a ramp."""
    start = round_significant(EDGE_LEAD_IN * ramp, ROUND_CEILING)
    trigger = start + trigger_fraction * ramp
    stop = round_significant(trigger + settle, ROUND_CEILING)
    return EdgeWindow(rising, ramp, start, trigger, stop, round_significant(step, ROUND_FLOOR))
