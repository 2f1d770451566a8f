"""The report's section on sensitising states (report.state_rows, issue 18 item 7), from made-up state choices at
made-up training nodes in two regions, in both orders of the states, and the runs section's runs per written entry:
no build needed."""
from __future__ import annotations

import dataclasses
from types import SimpleNamespace

import pytest

from hilo_corner.kit import TABLE_KINDS
from hilo_corner.measure.arcs import ArcMeasurement
from hilo_corner.measure.states import StateChoice
from hilo_corner.report import SensitisedArc, _arc_cost, sensitised_arcs, state_lines, state_rows
from hilo_corner.sample import Condition

SLOW, MIDDLE, FAST = "A1=1 A2=0 C1=0 D1=0", "A1=0 A2=1 C1=0 D1=0", "A1=0 A2=0 C1=0 D1=0"
STATES = (SLOW, MIDDLE, FAST)
B1 = SensitisedArc("a2111oi_1_b1", "sky130_fd_sc_hd__a2111oi_1", "B1", "negative_unate", STATES)
A1 = SensitisedArc("a2111oi_1_a1", "sky130_fd_sc_hd__a2111oi_1", "A1", "negative_unate", ("A2=1 B1=0 C1=0 D1=0",))
FASTEST_NOMINAL = 1e-9  # seconds: every node's fastest state; the middle one 1.01 times it
# (node, the state slowest at the nominal entry, its value over the fastest's less one, states run in full,
# the (rise, fall) states whose input capacitance is written)
NODES = (
    (Condition(0.4, -40.0), FAST, 0.10, 1, (FAST, SLOW)),
    (Condition(0.4, 125.0), FAST, 0.60, 2, (FAST, SLOW)),
    (Condition(0.5, 25.0), SLOW, 0.20, 3, (MIDDLE, SLOW)),
    (Condition(1.2, -40.0), SLOW, 0.02, 1, (SLOW, SLOW)),
    (Condition(1.2, 125.0), SLOW, 0.05, 1, (SLOW, SLOW)),
    (Condition(1.8, -40.0), MIDDLE, 0.30, 2, (MIDDLE, MIDDLE)),
    (Condition(1.8, 125.0), SLOW, 0.04, 1, (SLOW, SLOW)),
)
TRAINING = tuple(node for node, *_ in NODES)
# weak below these supplies, strong above: 0.5 V is weak for the pull-up and strong for the pull-down
WEAK_BELOW = {"pfet": 0.6, "nfet": 0.45}


def region_of(device: str, vdd: float, temperature: float) -> str:
    return "weak" if vdd < WEAK_BELOW[device] else "strong"


def nominal_values(slowest: str, spread: float, order: tuple[str, ...]) -> tuple[float, ...]:
    """Each state's nominal value in `order`: the fastest's FASTEST_NOMINAL, the slowest's (1 + spread) times it."""
    fastest = FAST if slowest != FAST else MIDDLE
    middle = next(s for s in STATES if s not in (slowest, fastest))
    values = {fastest: FASTEST_NOMINAL, middle: 1.01 * FASTEST_NOMINAL, slowest: (1 + spread) * FASTEST_NOMINAL}
    return tuple(values[s] for s in order)


def choice(slowest: str, spread: float, run_in_full: int, capacitance: tuple[str, str], order: tuple[str, ...]) -> StateChoice:
    """A state choice with the states in `order`; every table kind alike at the nominal entry."""
    values = nominal_values(slowest, spread, order)
    return StateChoice(order, tuple(range(run_in_full)), {k: values for k in TABLE_KINDS}, tuple(order.index(s) for s in capacitance))


def measurements(order: tuple[str, ...]) -> list[ArcMeasurement]:
    """B1's choice at every node, A1 without one, and B1 at an unseen point the rows must not count."""
    at_nodes = [ArcMeasurement(B1.label, node, {}, 1e-15, 1e-15, choice(*rest, order=order)) for node, *rest in NODES]
    unseen = ArcMeasurement(B1.label, Condition(0.43, -30.0), {}, 1e-15, 1e-15, choice(MIDDLE, 5.0, 3, (MIDDLE, MIDDLE), order))
    return at_nodes + [unseen] + [ArcMeasurement(A1.label, node, {}, 1e-15, 1e-15) for node in TRAINING]


ORDERS = (STATES, tuple(reversed(STATES)))


@pytest.mark.parametrize("order", ORDERS)
def test_each_kind_counts_the_nodes_in_its_pulling_devices_region(order):
    rows = state_rows([B1, A1], measurements(order), TRAINING, region_of)
    assert [(r.arc.label, r.kind, r.region, r.nodes) for r in rows] == [
        (B1.label, "cell_rise", "weak", 3), (B1.label, "cell_rise", "strong", 4),
        (B1.label, "cell_fall", "weak", 2), (B1.label, "cell_fall", "strong", 5),
        (B1.label, "rise_transition", "weak", 3), (B1.label, "rise_transition", "strong", 4),
        (B1.label, "fall_transition", "weak", 2), (B1.label, "fall_transition", "strong", 5),
    ]


@pytest.mark.parametrize("order", ORDERS)
def test_the_slowest_state_spread_runs_and_capacitance_states_per_region(order):
    rows = {(r.kind, r.region): r for r in state_rows([B1, A1], measurements(order), TRAINING, region_of)}
    # (slowest state and its nodes, spread median and largest, states run in full, capacitance states and their nodes)
    expected = {
        ("cell_rise", "weak"): ((FAST, 2), (0.20, 0.60), (1, 3), ((FAST, SLOW), 2)),
        ("cell_rise", "strong"): ((SLOW, 3), (0.045, 0.30), (1, 2), ((SLOW, SLOW), 3)),
        ("cell_fall", "weak"): ((FAST, 2), (0.35, 0.60), (1, 2), ((FAST, SLOW), 2)),
        ("cell_fall", "strong"): ((SLOW, 4), (0.05, 0.30), (1, 3), ((SLOW, SLOW), 3)),
    }
    for key, (slowest, spread, run_in_full, capacitance) in expected.items():
        row = rows[key]
        assert row.slowest == slowest, key
        assert row.spread == pytest.approx(spread, abs=1e-12), key
        assert row.run_in_full == run_in_full, key
        assert row.capacitance == capacitance, key


def test_an_arc_of_several_states_without_a_choice_at_a_node_is_an_error_naming_it():
    made = measurements(STATES)
    bare = next(n for n, m in enumerate(made) if m.label == B1.label and m.condition == Condition(1.2, 125.0))
    made[bare] = dataclasses.replace(made[bare], states=None)
    with pytest.raises(ValueError, match=r"a2111oi_1 B1 \(a2111oi_1_b1\).* 3 sensitising states.*1\.2 V, 125 °C has no sensitising states"):
        state_rows([B1, A1], made, TRAINING, region_of)


def test_an_arc_of_several_states_without_a_measurement_at_a_node_is_an_error_naming_it():
    made = [m for m in measurements(STATES) if (m.label, m.condition) != (B1.label, Condition(0.4, -40.0))]
    with pytest.raises(ValueError, match=r"a2111oi_1 B1 \(a2111oi_1_b1\).*0\.4 V, -40 °C has no measurement"):
        state_rows([B1, A1], made, TRAINING, region_of)


def test_a_choice_of_another_number_of_states_than_the_function_gives_is_an_error_naming_the_arc():
    four = dataclasses.replace(B1, states=(*STATES, "A1=1 A2=1 C1=0 D1=0"))
    with pytest.raises(ValueError, match=r"a2111oi_1 B1 \(a2111oi_1_b1\): its function gives 4 .* has 3 states"):
        state_rows([four, A1], measurements(STATES), TRAINING, region_of)


def test_the_section_names_the_slowest_state_and_writes_a_line_for_the_arc_of_one_state():
    lines = state_lines([B1, A1], state_rows([B1, A1], measurements(STATES), TRAINING, region_of), len(TRAINING))
    rows = [line for line in lines if line.startswith("| a2111oi_1 ")]
    assert len(rows) == 9  # B1: four kinds in two regions; A1: one line
    assert rows[0] == (f"| a2111oi_1 | B1 | negative_unate | cell_rise | weak | 3 | {FAST} (2) | 20.0% / 60.0% | 1-3 | "
                       f"{FAST} / {SLOW} (2) |")
    assert rows[-1] == (f"| a2111oi_1 | A1 | negative_unate | every | every | 7 | {A1.states[0]}: its one state, written at it "
                        "| none | 1 | at it |")


def test_the_runs_section_gives_runs_and_cpu_per_written_entry():
    made_up = {"arc_runs": 300, "arc_entries": 120, "arc_cpu_seconds": 60.0}
    assert _arc_cost(made_up) == ("300 arc runs made afresh (every state's screening runs included) for 120 written table "
                                  "entries, 2.50 runs per entry, in 60 CPU s, 0.5000 CPU s per entry")


def test_the_states_of_each_arc_come_from_its_cells_function():
    pins = ("A1", "A2", "B1", "C1", "D1")
    arcs = tuple(SimpleNamespace(label=f"a2111oi_1_{p.lower()}", cell=B1.cell, related_pin=p, output_pin="Y",
                                 timing_sense="negative_unate") for p in pins)
    cell = SimpleNamespace(function={"Y": "(!A1&!B1&!C1&!D1) | (!A2&!B1&!C1&!D1)"}, pins=dict.fromkeys(pins), arcs=arcs)
    found = {a.related_pin: a.states for a in sensitised_arcs(SimpleNamespace(cells={B1.cell: cell}))}
    assert found == {"A1": A1.states, "A2": ("A1=1 B1=0 C1=0 D1=0",), "B1": STATES,
                     "C1": ("A1=1 A2=0 B1=0 D1=0", "A1=0 A2=1 B1=0 D1=0", "A1=0 A2=0 B1=0 D1=0"),
                     "D1": ("A1=1 A2=0 B1=0 C1=0", "A1=0 A2=1 B1=0 C1=0", "A1=0 A2=0 B1=0 C1=0")}
