"""The accuracy gates' verdicts over several items, on planted inputs (issue 48): for each term of a verdict (a path's
rising and falling input edge and each corner; an unseen point's corners, cells, arcs, table kinds and both terms of the
entry allowance; each pin's rise and fall capacitance; each shipped median) one item just past its limit on each side
with the rest just inside must fail, and the mirror with all just inside must pass. The gates (tests/test_path.py,
tests/test_figures.py) call the same functions. Then every worst, least or greatest value the gates judge, the report
prints or the writers write, on unequal inputs in both orders, each expectation written out by hand.

Bounds are the charter's (hilo_corner/charter.py, held equal to tests/cases/spec.toml by tests/test_spec.py)."""
from __future__ import annotations

import itertools
from types import SimpleNamespace

import numpy as np
import pytest

from hilo_corner.charter import (
    CAPACITANCE_RELATIVE, ENTRY_ABSOLUTE, ENTRY_RELATIVE, PATH_RELATIVE, SHIPPED_MEDIAN_EXTRACTED, SHIPPED_MEDIAN_PLAIN,
)
from hilo_corner.fit.cells import fit_pin_capacitance
from hilo_corner.kit import TABLE_KINDS
from hilo_corner.measure.devices import ThresholdFit
from hilo_corner.measure.states import StateChoice
from hilo_corner.netlist import Instance, Netlist
from hilo_corner.sample import Condition, LeftOut
from hilo_corner.verify.compare import CapacitanceError, EntryError
from hilo_corner.verify.figures import PointFigure, ShippedFigure, failing_capacitances, failing_entries
from hilo_corner.verify.path import PathResult, failing_paths
from hilo_corner.writers.liberty import left_out_from, max_capacitance
from hilo_corner.writers.sdf import iopaths

# Just past a limit and just inside it, as a fraction of the allowance.
PAST, INSIDE = 1.005, 0.995
SIDES = {"over": +1, "under": -1}
CORNERS = (Condition(0.45, -30.0), Condition(1.2, 90.0), Condition(1.8, 25.0))
INV, NAND = "sky130_fd_sc_hd__inv_1", "sky130_fd_sc_hd__nand2_1"


# --- the whole path: each input edge and each corner -----------------------------------------------------------------

SPICE = 1e-9  # seconds


def path_result(corner: Condition, rise: float, fall: float) -> PathResult:
    """STA at SPICE * (1 + rise) on the rising input edge, SPICE * (1 + fall) on the falling one."""
    return PathResult(corner.name, corner, SPICE * (1 + rise), SPICE * (1 + fall), SPICE, SPICE, "")


def inside(n: int) -> float:
    """Just inside the path bound, on alternating sides."""
    return (-1) ** n * INSIDE * PATH_RELATIVE


@pytest.mark.parametrize("side", SIDES)
@pytest.mark.parametrize("edge", ("rise", "fall"))
def test_a_path_with_one_edge_just_past_the_bound_fails_and_the_other_edge_cannot_save_it(edge, side):
    past = SIDES[side] * PAST * PATH_RELATIVE
    other = -SIDES[side] * INSIDE * PATH_RELATIVE
    result = path_result(CORNERS[0], past, other) if edge == "rise" else path_result(CORNERS[0], other, past)
    assert not result.passes
    assert abs(getattr(result, f"error_{edge}")) == pytest.approx(PAST * PATH_RELATIVE, rel=1e-9, abs=0)


@pytest.mark.parametrize("rise, fall", list(itertools.product((INSIDE, -INSIDE), (INSIDE, -INSIDE))))
def test_a_path_with_both_edges_just_inside_the_bound_passes(rise, fall):
    assert path_result(CORNERS[0], rise * PATH_RELATIVE, fall * PATH_RELATIVE).passes


@pytest.mark.parametrize("side", SIDES)
@pytest.mark.parametrize("edge", ("rise", "fall"))
@pytest.mark.parametrize("failing", range(len(CORNERS)))
def test_one_corner_just_past_on_one_edge_among_passing_ones_fails_the_path_verdict(failing, edge, side):
    results = []
    for n, corner in enumerate(CORNERS):
        rise, fall = inside(n), inside(n + 1)
        if n == failing:
            rise, fall = (SIDES[side] * PAST * PATH_RELATIVE, fall) if edge == "rise" else (rise, SIDES[side] * PAST * PATH_RELATIVE)
        results.append(path_result(corner, rise, fall))
    names = [c.name for c in CORNERS]
    assert failing_paths(results, names) == [results[failing].describe()]
    assert failing_paths(results[::-1], names) == [results[failing].describe()]
    # judged at the other corners alone, the path holds
    assert failing_paths(results, [c for n, c in enumerate(names) if n != failing]) == []


def test_every_corner_just_inside_on_both_edges_passes_the_path_verdict():
    results = [path_result(c, inside(n), inside(n + 1)) for n, c in enumerate(CORNERS)]
    assert failing_paths(results, [c.name for c in CORNERS]) == []


def test_a_corner_without_a_path_result_cannot_be_judged():
    results = [path_result(c, 0.0, 0.0) for c in CORNERS[:2]]
    with pytest.raises(ValueError, match=f"no whole-path result at {CORNERS[2].name}"):
        failing_paths(results, [c.name for c in CORNERS])
    with pytest.raises(ValueError, match="no corner to judge"):
        failing_paths(results, [])


# --- unseen points: corners, cells and arcs, table kinds, both terms of the allowance ---------------------------------

ARCS = ((INV, "A"), (NAND, "A"), (NAND, "B"))
# Each term of max(ENTRY_RELATIVE * |value|, ENTRY_ABSOLUTE): (entry, reference value, its allowance written out)
TERMS = {
    "relative": ((0, 0), 1e-9, ENTRY_RELATIVE * 1e-9),
    "relative, a negative delay": ((1, 0), -1e-9, ENTRY_RELATIVE * 1e-9),
    "absolute": ((0, 1), 10e-12, ENTRY_ABSOLUTE),
}


def entry_figures(planted: tuple | None = None, side: int = +1) -> list[PointFigure]:
    """Every entry of every term, arc and kind at every corner just inside its allowance (alternating sides), but the
    planted (corner, arc, kind, term), PAST its allowance on `side`."""
    figures = []
    for c, corner in enumerate(CORNERS):
        errors = []
        for (a, (cell, pin)), (k, kind), (t, (term, (index, reference, allowance))) in itertools.product(
            enumerate(ARCS), enumerate(TABLE_KINDS), enumerate(TERMS.items())
        ):
            offset = (-1) ** (c + a + k + t) * INSIDE * allowance
            if planted == (c, a, kind, term):
                offset = side * PAST * allowance
            errors.append(EntryError(cell, pin, kind, index, reference + offset, reference))
        figures.append(PointFigure(corner, "made up", errors, []))
    return figures


@pytest.mark.parametrize("side", SIDES)
@pytest.mark.parametrize("term", TERMS)
@pytest.mark.parametrize("kind", TABLE_KINDS)
def test_one_entry_just_past_its_allowance_fails_the_unseen_point_verdict_at_each_corner_and_arc(kind, term, side):
    names = [c.name for c in CORNERS]
    for c, a in itertools.product(range(len(CORNERS)), range(len(ARCS))):
        figures = entry_figures((c, a, kind, term), SIDES[side])
        failing = failing_entries(figures, names)
        assert [(name, e.cell, e.related_pin, e.kind, e.index) for name, e in failing] == [
            (names[c], *ARCS[a], kind, TERMS[term][0])
        ], (c, a)
        assert failing[0][1].bound_ratio == pytest.approx(PAST, rel=1e-6, abs=0)
        assert failing_entries(figures[::-1], names) == failing  # the figures in either order
        assert failing_entries(figures, [n for n in names if n != names[c]]) == []


def test_every_entry_just_inside_its_allowance_passes_the_unseen_point_verdict():
    figures = entry_figures()
    assert all(len(f.errors) == len(ARCS) * len(TABLE_KINDS) * len(TERMS) for f in figures)
    assert failing_entries(figures, [c.name for c in CORNERS]) == []
    assert max(e.bound_ratio for f in figures for e in f.errors) == pytest.approx(INSIDE, rel=1e-6, abs=0)


def test_a_checked_point_without_a_figure_cannot_be_judged():
    figures = entry_figures()
    with pytest.raises(ValueError, match=f"no figure at checked point {CORNERS[0].name}"):
        failing_entries(figures[1:], [c.name for c in CORNERS])
    with pytest.raises(ValueError, match="no checked point to judge"):
        failing_capacitances(figures, [])


PINS = ((INV, "A"), (NAND, "A"), (NAND, "B"))
PIN_CAPACITANCE = 2e-15  # farads


def capacitance_figures(planted: tuple | None = None, side: int = +1) -> list[PointFigure]:
    figures = []
    for c, corner in enumerate(CORNERS):
        errors = []
        for (p, (cell, pin)), (e, edge) in itertools.product(enumerate(PINS), enumerate(("rise", "fall"))):
            offset = (-1) ** (c + p + e) * INSIDE * CAPACITANCE_RELATIVE
            if planted == (c, p, edge):
                offset = side * PAST * CAPACITANCE_RELATIVE
            errors.append(CapacitanceError(cell, pin, edge, PIN_CAPACITANCE * (1 + offset), PIN_CAPACITANCE))
        figures.append(PointFigure(corner, "made up", [], errors))
    return figures


@pytest.mark.parametrize("side", SIDES)
@pytest.mark.parametrize("edge", ("rise", "fall"))
def test_one_pin_capacitance_just_past_its_bound_fails_at_each_corner_and_pin(edge, side):
    names = [c.name for c in CORNERS]
    for c, p in itertools.product(range(len(CORNERS)), range(len(PINS))):
        figures = capacitance_figures((c, p, edge), SIDES[side])
        failing = failing_capacitances(figures, names)
        assert [(name, e.cell, e.pin, e.edge) for name, e in failing] == [(names[c], *PINS[p], edge)], (c, p)
        assert failing_capacitances(figures[::-1], names) == failing
        assert failing_capacitances(figures, [n for n in names if n != names[c]]) == []


def test_every_pin_capacitance_just_inside_its_bound_passes():
    assert failing_capacitances(capacitance_figures(), [c.name for c in CORNERS]) == []


# --- shipped medians: the kit netlists' bound and the extracted layout's ---------------------------------------------

def shipped(errors: list[float], extracted: bool) -> ShippedFigure:
    """Relative errors of alternating sign against a 1 ns shipped entry."""
    return ShippedFigure("made up", [
        EntryError(INV, "A", "cell_rise", (n, 0), 1e-9 * (1 + (-1) ** n * e), 1e-9) for n, e in enumerate(errors)
    ], extracted)


@pytest.mark.parametrize("extracted, bound", ((False, SHIPPED_MEDIAN_PLAIN), (True, SHIPPED_MEDIAN_EXTRACTED)))
def test_a_shipped_median_just_past_its_bound_fails_and_just_inside_passes(extracted, bound):
    # a few errors far past the bound and many inside: only the middle one decides, not their mean
    for factor, passes in ((PAST, False), (INSIDE, True)):
        errors = [0.01, 0.02, factor * bound, 3.0, 4.0]
        for order in (errors, errors[::-1]):
            figure = shipped(order, extracted)
            assert figure.bound == bound
            assert figure.median == pytest.approx(factor * bound, rel=1e-9, abs=0)
            assert figure.passes is passes, (extracted, factor)
    # the plain bound does not stand in for the extracted one, nor the reverse
    between = (SHIPPED_MEDIAN_EXTRACTED + SHIPPED_MEDIAN_PLAIN) / 2
    assert shipped([between] * 3, extracted).passes is (not extracted)


# --- worst, least and greatest values, in both orders (the rows G40-G43 of GAPS.md were) ------------------------------

def ratio_error(kind: str, ratio: float, index: tuple[int, int] = (0, 0)) -> EntryError:
    """An entry `ratio` of its allowance above a 1 ns value (allowance 50 ps)."""
    return EntryError(INV, "A", kind, index, 1e-9 + ratio * 50e-12, 1e-9)


def test_the_worst_entry_is_the_largest_over_its_allowance_in_either_order():
    errors = [ratio_error("cell_rise", r, (n, 0)) for n, r in enumerate((0.3, 1.2, 0.7))]
    # 150 % off but inside the 2 ps floor: the largest relative error, not the largest over its allowance
    small = EntryError(INV, "A", "cell_fall", (0, 1), 2.5e-12, 1e-12)
    assert small.relative == pytest.approx(1.5, rel=1e-9, abs=0) and small.bound_ratio == pytest.approx(0.75, rel=1e-9, abs=0)
    for order in ([*errors, small], [small, *errors[::-1]]):
        worst = PointFigure(CORNERS[0], "made up", order, []).worst
        assert worst.index == (1, 0) and worst.bound_ratio == pytest.approx(1.2, rel=1e-9, abs=0)


def test_the_worst_of_a_kind_is_that_kinds_largest_in_either_order():
    errors = [
        ratio_error("cell_rise", 0.2), ratio_error("cell_rise", 0.9, (1, 0)),
        ratio_error("cell_fall", 1.5), ratio_error("cell_fall", 0.1, (1, 0)),
        ratio_error("rise_transition", 0.6),
    ]
    expected = {"cell_rise": 0.9, "cell_fall": 1.5, "rise_transition": 0.6}
    for order in (errors, errors[::-1]):
        figure = PointFigure(CORNERS[0], "made up", order, [])
        assert {k: round(figure.worst_of(k).bound_ratio, 9) for k in expected} == expected
        assert figure.worst_of("cell_rise").index == (1, 0) and figure.worst_of("cell_fall").index == (0, 0)


def test_the_worst_pin_capacitance_is_the_largest_error_either_side_in_either_order():
    errors = [
        CapacitanceError(INV, "A", "rise", 2.02e-15, 2e-15),  # 1 %
        CapacitanceError(NAND, "A", "fall", 1.92e-15, 2e-15),  # 4 %, below
        CapacitanceError(NAND, "B", "rise", 2.04e-15, 2e-15),  # 2 %
    ]
    for order in (errors, errors[::-1]):
        worst = PointFigure(CORNERS[0], "made up", [], order).worst_capacitance
        assert (worst.cell, worst.pin, worst.edge) == (NAND, "A", "fall")
        assert worst.relative == pytest.approx(0.04, rel=1e-9, abs=0)


@pytest.mark.parametrize("errors, median", (
    ([0.05, 0.9, 0.1], 0.1),  # odd: the middle one (mean 0.35)
    ([0.01, 0.02, 0.30, 0.40], 0.16),  # even: the mean of the two middle ones (mean 0.1825, 40 % quantile 0.076)
    ([0.3, 0.01, 0.6, 0.02, 0.5], 0.3),
))
def test_the_shipped_median_is_the_middle_error_of_an_odd_or_even_count_in_any_order(errors, median):
    for order in (errors, errors[::-1], sorted(errors), sorted(errors, reverse=True)):
        assert shipped(order, False).median == pytest.approx(median, rel=1e-9, abs=0)


# --- the written max_capacitance: the least limit of the pin's arcs binds (the row G44 was) ---------------------------

MAX_TRANSITION = 1e-9
TRAINING_SLEWS = (1e-11, 1e-10)
TRAINING_LOADS = (1e-15, 1e-14, 1e-13)


class MadeUpTransitions:
    """What max_capacitance reads of a model: each arc's transition tables on its training grid and the corner's
    default_max_transition. Transitions are affine in load: base + slope * load, `slopes` per (arc label, kind, row)."""

    def __init__(self, slopes: dict[tuple[str, str], tuple[float, float]]):
        self.slopes = slopes

    def training_table(self, arc, kind, condition):
        loads = np.array(TRAINING_LOADS)
        values = np.array([1e-10 + slope * loads for slope in self.slopes[arc.label, kind]])
        return TRAINING_SLEWS, TRAINING_LOADS, values

    def corner_grid(self, condition):
        return SimpleNamespace(default_max_transition=MAX_TRANSITION)


def made_up_arc(label: str, pin: str):
    return SimpleNamespace(label=label, related_pin=pin, output_pin="Y", loads=TRAINING_LOADS)


def test_the_written_max_capacitance_is_the_least_load_limit_of_the_pins_arcs_in_either_order():
    """A's slow row reaches 1 ns at 9e-14 F (1e-10 + 1e4 * 9e-14), B's fall at 5e-14 F (1e-10 + 1.8e4 * 5e-14): B binds;
    with B's slow row left out (not written) A's 9e-14 F does; with neither ever reaching it, the largest load."""
    a, b = made_up_arc("a", "A"), made_up_arc("b", "B")
    model = MadeUpTransitions({
        ("a", "rise_transition"): (1e3, 1e4), ("a", "fall_transition"): (1e3, 5e3),
        ("b", "rise_transition"): (1e3, 2e3), ("b", "fall_transition"): (1e3, 1.8e4),
    })
    whole = {"a": TRAINING_SLEWS, "b": TRAINING_SLEWS}
    for arcs in ([a, b], [b, a]):
        assert max_capacitance(model, "c", arcs, CORNERS[2], whole) == pytest.approx(5e-14, rel=1e-9, abs=0)
        assert max_capacitance(model, "c", arcs, CORNERS[2], {**whole, "b": TRAINING_SLEWS[:1]}) == pytest.approx(9e-14, rel=1e-9, abs=0)
    never = MadeUpTransitions({key: (1e3, 2e3) for key in model.slopes})
    assert max_capacitance(never, "c", [a, b], CORNERS[2], whole) == pytest.approx(TRAINING_LOADS[-1], rel=1e-12, abs=0)


# --- other least and greatest values: the cut a group writes, a state's slowest, a threshold fit's worst --------------

def cut(from_index_1: int, gap: str, cell: str = NAND, pin: str = "A", vdd=(0.4, 0.5)) -> LeftOut:
    return LeftOut(cell, pin, "cell_fall", vdd, (-40.0, 0.0), from_index_1, gap)


def test_a_timing_group_under_several_cuts_stops_at_the_earliest_in_either_order():
    arc = SimpleNamespace(cell=NAND, related_pin="A")
    here = Condition(0.45, -30.0)
    cuts = [cut(5, "Ga"), cut(3, "Gb"), cut(6, "Gc"), cut(1, "Gd", pin="B"), cut(2, "Ge", vdd=(0.6, 0.7))]
    for order in (cuts, cuts[::-1]):
        assert left_out_from(tuple(order), arc, here, 7).gap == "Gb"
        # a cut at or past the rows written cuts nothing
        assert left_out_from(tuple(order), arc, here, 3) is None
    assert left_out_from((cut(5, "Ga"),), arc, Condition(0.55, -30.0), 7) is None


@pytest.mark.parametrize("order", ((0, 1, 2), (2, 1, 0)))
def test_the_slowest_state_at_the_nominal_entry_and_its_spread_in_either_order(order):
    values = {"cell_rise": (1.0e-9, 1.6e-9, 0.8e-9), "cell_fall": (2.0e-9, 0.5e-9, 1.0e-9)}
    nominal = {kind: tuple(v[n] for n in order) for kind, v in values.items()}
    choice = StateChoice(("s0", "s1", "s2"), (0, 1), nominal, (0, 0))
    assert order[choice.slowest_at_nominal("cell_rise")] == 1 and order[choice.slowest_at_nominal("cell_fall")] == 0
    assert choice.spread_at_nominal("cell_rise") == pytest.approx(1.0, rel=1e-12, abs=0)  # 1.6 / 0.8 - 1
    assert choice.spread_at_nominal("cell_fall") == pytest.approx(3.0, rel=1e-12, abs=0)  # 2.0 / 0.5 - 1


def test_a_threshold_fits_worst_residual_is_its_largest_either_side_in_either_order():
    temperatures, residuals = (-40.0, 25.0, 125.0), (0.001, -0.004, 0.002)  # volts, measured minus the line
    for order in ((0, 1, 2), (2, 1, 0)):
        t = tuple(temperatures[n] for n in order)
        fit = ThresholdFit("n", "m", 0.6, 1e-3, t, tuple(0.6 - 1e-3 * x + residuals[n] for x, n in zip(t, order)))
        assert fit.worst_residual == pytest.approx(0.004, rel=1e-9, abs=0)


# --- the SDF: a net takes the slowest transition of the arcs driving it ----------------------------------------------

SDF_SLEWS, SDF_LOADS = (10e-12, 1e-9), (1e-15, 100e-15)


def affine_in_slew(base: float, per_slew: float) -> np.ndarray:
    """A table base + per_slew * input transition at every load: read exactly by the bilinear lookup."""
    return np.array([[base + per_slew * s] * len(SDF_LOADS) for s in SDF_SLEWS])


class MadeUpCells:
    """What iopaths reads of a model: cells, their pins' capacitance and each arc's tables on one grid."""

    def __init__(self, cells: dict, tables: dict[tuple[str, str], np.ndarray]):
        self.cells, self.tables = cells, tables

    def capacitance(self, cell, pin, condition):
        return 1e-15, 1e-15

    def training_table(self, arc, kind, condition):
        return SDF_SLEWS, SDF_LOADS, self.tables[arc.label, kind]

    def written_indices(self, arc, condition):
        return SDF_SLEWS, SDF_LOADS


@pytest.mark.parametrize("order", ((0, 1), (1, 0)))
def test_a_net_driven_by_several_arcs_takes_their_slowest_transition_in_either_order(order):
    """nand2's A -> Y makes a 100 ps rising and 250 ps falling output, B -> Y 300 ps and 80 ps: net n1 rises in 300 ps
    and falls in 250 ps. The inverter's delay is 10 ps + 0.1 x its input transition rising out (n1 falling), 20 ps +
    0.2 x falling out: 35 ps and 80 ps."""
    def arc(label, pin):
        return SimpleNamespace(label=label, related_pin=pin, output_pin="Y", timing_sense="negative_unate")

    nand_arcs = (arc("nand_a", "A"), arc("nand_b", "B"))
    cells = {
        "nand": SimpleNamespace(pins={"A": None, "B": None}, function={"Y": "!(A&B)"}, arcs=tuple(nand_arcs[n] for n in order)),
        "inv": SimpleNamespace(pins={"A": None}, function={"Y": "!A"}, arcs=(arc("inv_a", "A"),)),
    }
    tables = {
        ("nand_a", "rise_transition"): affine_in_slew(100e-12, 0), ("nand_a", "fall_transition"): affine_in_slew(250e-12, 0),
        ("nand_b", "rise_transition"): affine_in_slew(300e-12, 0), ("nand_b", "fall_transition"): affine_in_slew(80e-12, 0),
        ("inv_a", "cell_rise"): affine_in_slew(10e-12, 0.1), ("inv_a", "cell_fall"): affine_in_slew(20e-12, 0.2),
        ("inv_a", "rise_transition"): affine_in_slew(50e-12, 0), ("inv_a", "fall_transition"): affine_in_slew(50e-12, 0),
    }
    for label in ("nand_a", "nand_b"):
        tables[label, "cell_rise"] = tables[label, "cell_fall"] = affine_in_slew(30e-12, 0)
    netlist = Netlist("t", ("a", "b"), ("out",), (
        Instance("u1", "nand", {"A": "a", "B": "b", "Y": "n1"}), Instance("u2", "inv", {"A": "n1", "Y": "out"}),
    ))
    inverter = next(p for p in iopaths(netlist, MadeUpCells(cells, tables), CORNERS[2]) if p.instance == "u2")
    assert (inverter.rise, inverter.fall) == pytest.approx((35e-12, 80e-12), rel=1e-9, abs=0)


def test_a_pins_reported_spread_is_its_largest_over_its_least_capacitance_of_either_edge_in_either_order():
    """Rise 1, 2, 3, 1.5 fF and fall 0.5, 2, 2.5, 1 fF over four nodes: 3 / 0.5, from a rise and a fall."""
    rise, fall = ((1.0, 2.0), (3.0, 1.5)), ((0.5, 2.0), (2.5, 1.0))
    nodes = [[SimpleNamespace(rise_capacitance=r * 1e-15, fall_capacitance=f * 1e-15) for r, f in zip(rr, ff)] for rr, ff in zip(rise, fall)]
    for order in (nodes, [row[::-1] for row in nodes[::-1]]):
        assert fit_pin_capacitance(order).worst_spread == pytest.approx(6.0, rel=1e-12, abs=0)

