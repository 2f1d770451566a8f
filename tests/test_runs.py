"""The cost figures of the arc runs, as measured side by side (benchmarks/deck_layout.py, whose output
reports/deck-layout.md keeps), and the verdict on CI's own wall time, which .ci/run measures and judges in the same run
(tests/ci_time.py); no test here times anything itself."""
from __future__ import annotations

import re
import sys
from pathlib import Path

import ci_time
import pytest
from gaps import gap

from hilo_corner.charter import ARC_CPU_OF_ONE_DECK, FINE_STEP_MOVE
from hilo_corner.grids import read_shipped_corners, trained_supplies, training_slews, widest
from hilo_corner.kit import find_kit
from hilo_corner.measure.arcs import ArcSpec
from hilo_corner.sample import Condition, load_sample

ROOT = Path(__file__).resolve().parent.parent
DECK_LAYOUT = ROOT / "reports" / "deck-layout.md"


def ratio(text: str, arcs: str) -> float:
    """The new/old CPU per entry that the benchmark printed for `arcs` (sample, mission)."""
    blocks = re.findall(rf"--arcs {arcs}\b[^\n]*\n.*?^new / old CPU per entry: ([0-9.]+)", text, re.MULTILINE | re.DOTALL)
    if len(blocks) != 1:
        raise ValueError(f"{DECK_LAYOUT}: expected one {arcs} run with its new / old CPU per entry, found {len(blocks)}")
    return float(blocks[0])


def reference_worst(text: str) -> float:
    """The new layout's worst entry against a step ten times finer, as a fraction of the entry allowance."""
    found = re.findall(r"^new against reference: .*?; worst ([0-9.]+) at", text, re.MULTILINE)
    if len(found) != 1:
        raise ValueError(f"{DECK_LAYOUT}: expected one comparison of the new layout against the reference, found {len(found)}")
    return float(found[0])


def test_the_reports_are_read_or_refused_by_name():
    with pytest.raises(ValueError, match="expected one sample run"):
        ratio("nothing measured here", "sample")
    assert ratio("`deck_layout.py --arcs sample` at commit x\none deck\nnew / old CPU per entry: 0.712 (5 arcs)\n", "sample") == 0.712
    with pytest.raises(ValueError, match="against the reference"):
        reference_worst("new against old: 10 entries")
    assert reference_worst("new against reference: 700 entries, median 0.002; worst 0.447 at buf_1_a cell_rise") == 0.447


def test_decks_per_cell_gain_on_one_deck_as_the_arcs_grow():
    """Against one deck of every arc, a deck per cell costs per entry at most half as much on the mission's 75
    sensitising states as on the sample's 5 arcs."""
    text = DECK_LAYOUT.read_text()
    assert ratio(text, "mission") <= ratio(text, "sample") / 2


@gap("G38")
def test_arc_runs_cost_at_most_half_of_one_deck():
    assert ratio(DECK_LAYOUT.read_text(), "sample") <= ARC_CPU_OF_ONE_DECK


def test_ci_time_is_judged_on_each_figure_and_side_from_the_run_itself():
    """tests/ci_time.py's verdict on planted wall times just either side of each [ci] figure (60 and 45 minutes on 2
    cores), listed in GAPS.md or not; another core count and a start that does not parse fail."""
    minutes, target = (ci_time.FIGURES[k][0] * 60 for k in ("minutes", "target_minutes"))
    bound_row, target_row = (ci_time.FIGURES[k][1] for k in ("minutes", "target_minutes"))
    assert (minutes, target, ci_time.CORES) == (3600, 2700, 2)
    assert ci_time.judge(target - 1, 2, set()).passes
    assert not ci_time.judge(target + 1, 2, set()).passes
    assert ci_time.judge(target + 1, 2, {target_row}).passes
    assert not ci_time.judge(target + 1, 2, {bound_row}).passes
    assert not ci_time.judge(minutes + 1, 2, {target_row}).passes
    assert ci_time.judge(minutes + 1, 2, {target_row, bound_row}).passes
    assert ci_time.judge(minutes - 1, 2, {target_row}).passes
    verdict = ci_time.judge(minutes + 1, 2, {target_row})
    assert verdict.lines == ("CI wall time 60 min 1 s on 2 cores against [ci] minutes = 60: over, and no GAPS.md row lists it (G58)",
                             "CI wall time 60 min 1 s on 2 cores against [ci] target_minutes = 45: over, a listed miss (GAPS.md G59)")
    for cores in (1, 3, 8):
        assert not ci_time.judge(60, cores, {target_row, bound_row}).passes
    assert ci_time.main(["not a time"]) == 2 and ci_time.main([]) == 2


def test_ci_runs_on_the_specifications_cores_and_judges_its_own_time():
    """.ci/run pins itself to [ci] cores of the machine's and hands its own start to tests/ci_time.py after the tests:
    no committed figure stands in for the run's."""
    script = (ROOT / ".ci" / "run").read_text()
    assert f"[:{ci_time.CORES}]" in script and 'exec taskset -c "$HILO_CI_CORES"' in script
    assert script.index("started=$(date +%s)") < script.index("make test") < script.index('tests/ci_time.py "$started" || status=1')


@gap("G36")
def test_every_entry_within_a_tenth_of_its_allowance_of_a_ten_times_finer_step():
    assert reference_worst(DECK_LAYOUT.read_text()) <= FINE_STEP_MOVE


def test_the_deck_layout_benchmark_names_its_slowest_row_on_the_training_grid():
    """The benchmark's fixed entries (benchmarks/deck_layout.py) name the slowest input trained at every supply of
    the grid characterise uses, not the last row of the 9-row grid before issue 16, and its entries at a point are
    those characterise trains there."""
    sys.path.insert(0, str(ROOT / "benchmarks"))
    import deck_layout

    sample = load_sample()
    shipped = read_shipped_corners(find_kit(sample.kit), sample.library, sample.cells)
    slews = training_slews(shipped)
    spans = trained_supplies(shipped, slews, sample.training_vdd)
    slowest = max(k for k, span in enumerate(spans) if span == widest(spans))
    assert deck_layout.SLOWEST_EVERYWHERE == slowest
    assert max(i for i, _ in deck_layout.REFERENCE_ENTRIES) == slowest
    assert max(i for i, _ in deck_layout.OLD_ENTRIES["mission"]) == slowest
    spec = ArcSpec("a", "c", "c", "A", "Y", "negative_unate", ("in_a", "out_a"), slews, (1e-15, 1e-14), Path("x.spice"), spans)
    for vdd in (0.4, 1.1, 1.8):
        rows = {k // 2 for k in deck_layout.picked_entries([spec], Condition(vdd, 25.0))}
        assert rows == {i for i, (first, last) in enumerate(spans) if first <= vdd <= last}
    # 1.8 V: the 7 trained everywhere and the 1.5 ns family's 6, not the 10 ns family (written up to 1.42 V)
    assert len(rows) == 13


ISSUE_18_CELLS = {"sky130_fd_sc_hd__nand4b_4", "sky130_fd_sc_hd__o32ai_2", "sky130_fd_sc_hd__a2111oi_1"}


@gap("G56")
def test_the_ci_sample_holds_a_cell_of_issue_18():
    assert ISSUE_18_CELLS & set(load_sample(ROOT / "config" / "ci.toml").cells)
