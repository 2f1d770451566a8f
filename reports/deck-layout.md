# Arc runs: one deck of every arc against a deck per cell

CPU seconds per table entry (one arc at one (V, T), input transition and load, its four tables) of the arc runs, and how far each layout's entries sit from a step ten times finer, printed by benchmarks/deck_layout.py; then the written library's checked figures before (reports/regions.md at 26d34f1, one deck) and after (reports/regions.md, the default build of b57a9c8, whose code the report's commit keeps), printed by benchmarks/compare_reports.py. Positions are (index_1, index_2) of the training grid (19 x 8 since issue 16; 9 x 8 before). CPU time is this process's and its workers', so the ratio of two layouts in one run is the figure: on this shared machine the same layout's CPU per entry moved by up to a third between runs (the one deck's 0.1196-0.1612 over five runs of 03eebbd-f8f3dd7).

## The sample's 5 arcs

```text
`benchmarks/deck_layout.py --build build-default --arcs sample --jobs 6 --rounds 1 --reference` at commit 03703208cb, sample config/spine.toml: 5 arcs in 4 decks, 7 (V, T) points.

one deck of 5 arcs, step a 4000th of the window: 584 runs, 0.2825 CPU s per entry
a deck per cell (at most 4 arcs), the lightest and heaviest loads at a 400th, the loads between predicted, then each edge predicted or short of 15 steps per transition or 100 per |delay| + transition alone: 5478 runs, 0.2048 CPU s per entry
new / old CPU per entry: 0.725 (5 arcs)
new against old: 11680 entries, |difference| / allowance median 0.0019, over 0.1: 249, over 0.5: 54, over 1: 9; worst 2.027 at inv_1_a fall_transition (0, 1), 0.7 V, -26.25 C
old against reference: 620 entries, |difference| / allowance median 0.0022, over 0.1: 24, over 0.5: 6, over 1: 2; worst 2.123 at inv_1_a fall_transition (0, 0), 0.7 V, -26.25 C
new against reference: 620 entries, |difference| / allowance median 0.0021, over 0.1: 1, over 0.5: 0, over 1: 0; worst 0.497 at nand2_1_a cell_fall (17, 0), 0.4 V, -40.0 C
```

The run above is of 0370320, on the training grid of issue 16 (19 input transitions: the 7 of the lowest-supply
files at every supply, the 12 that only corners from 1.28 V up write from 1.08 V up to 0.15 V past the highest
supply where a corner writes them), one round, on six otherwise idle cores but for two running the sample refusal
tests; at each point both layouts run the entries characterise trains there (2,920 of 5,320). The split layout's
gain fell from 0.482 (the 9-row grid below) to 0.725: the rows added are slow ramps at supplies from 1.08 V up,
where the split layout runs each edge alone at its own fine step along most of its ramp (0.2048 CPU s an entry
against 0.0602 on the 9-row grid), while the one deck, at a 4000th of its window, times them at a step it does not
check (its worst entry 2.12 of the allowance off the reference). GAPS.md G38 keeps the missed half. The reference
step's worst, 0.497 at nand2_1 A cell_fall on the slowest row trained at every supply (5 ns), 0.4 V, -40 C, is
GAPS.md G36's entry, which tests/test_steps.py finds as well.

Before issue 16, on the 9-row grid (positions (8, j) were the 10 ns input then): `benchmarks/deck_layout.py --arcs
sample --jobs 2 --rounds 3 --reference` at f9d7d8c gave rounds 0.482, 0.479 and 0.500 (0.1203 against 0.0602 CPU s
per entry in the last), median 0.482; new against old over 10,080 entries worst 2.580; old against the reference
worst 2.147, new against it 0.096 (nand2_1_a cell_rise (0, 0), 0.7 V, -26.25 C). That run was of f9d7d8c, whose arc runs are those of e70573a (lone edges stop one and a half |delay| +
transition after their trigger, three before, and start a hundredth of a ramp in, a tenth before): three paired
rounds, alternating which layout goes first, the CI sample's tests on four other cores through the first two. The
figure is the median ratio; each round's ratio lies within 0.479-0.500, where single runs of e70573a's code that day
gave 0.581 (the CI sample's `make lib` on two other cores), 0.494 (the mission benchmark below on four) and 0.462
(nothing else running; a snapshot of the tree before its commit, so it printed no commit): between those runs the
one deck's CPU per entry moved from 0.1432 to 0.1957 and the split layout's from 0.0661 to 0.0966, which pairing
within a round cancels. Paired on one core, the nand2_1 deck at 0.45 V/25 C, 1.2 V/97.5 C and 1.8 V/25 C (all 72
entries, both arcs, `measure_entries` in one session, two rounds each): the shorter lone windows take 0.73 of the
time points (200 against 273 thousand) and 0.85-0.89 of the transient CPU time (9.76 and 10.22 s against 11.44 and
12.16 s): steps along a quiet tail cost less than those along an edge. Single runs of the previous commits: 0.619 at
f8f3dd7 (with the CI's tests on two other cores and a report on four), 0.632 at d8bb424 and 0.562 at c8e22ec (both
ten steps per transition), 0.688 at f8f3dd7 (a default build and the CI on six other cores); at 1b3e7dd, before the
runs reached their points by alter and the loads between the lightest and heaviest were predicted, 1.075.

## The mission's 75 sensitising states (kit netlists, not yet characterised)

On the 9-row training grid before issue 16 (not run again since; its fixed entries are now (0, 0) and (17, 7)).

```text
`benchmarks/deck_layout.py --arcs mission --jobs 4` at commit e70573a, sample config/spine.toml: 75 arcs in 21 decks, 1 (V, T) points.
mission: 75 arcs in 21 decks, 1 (V, T) points x 72 entries on 4 workers
one deck of 75 arcs, step a 4000th of the window: 2 runs, 2.6643 CPU s per entry
a deck per cell (at most 4 arcs), the lightest and heaviest loads at a 400th, the loads between predicted, then each edge predicted or short of 15 steps per transition or 100 per |delay| + transition alone: 3569 runs, 0.3301 CPU s per entry
new / old CPU per entry: 0.124 (75 arcs)
new against old: 600 entries, |difference| / allowance median 0.0040, over 0.1: 55, over 0.5: 40, over 1: 22; worst 3.188 at a2111oi_1_y_a1_0 cell_rise (0, 0), 1.8 V, 25.0 C
```

The one deck's two runs took 2.66 CPU s an entry here against 1.40 in the run of f8f3dd7 (another day, other work
on the machine), which puts this ratio lower than the layout alone would; the split layout took 0.33 against 0.31.
At f8f3dd7: 0.223; at 1b3e7dd: 0.6562 CPU s per entry a deck per cell against 1.3482 one deck (0.487).

## The written library's checks, before and after

Before: reports/regions.md at 26d34f1; after: reports/regions.md (default build of b57a9c8). At 0.43 V, -30 °C the after column counts 952 written entries, not 980: nand2_1 B's slowest row is left out there (GAPS.md G2), where the two failing entries before lay.

(d) Unseen points, every written entry against the bench:

| point | failing before | failing after | worst ratio before | worst ratio after | worst pin capacitance error before / after |
|---|---|---|---|---|---|
| 0.43 V, -30 °C | 2 | 0 | 197.82 | 0.89 | 0.00% / 0.02% |
| 0.465 V, -5 °C | 0 | 0 | 0.74 | 0.77 | 0.04% / 0.03% |
| 0.48 V, 110 °C | 0 | 0 | 0.76 | 0.77 | 0.19% / 0.18% |
| 0.75 V, 30 °C | 0 | 0 | 0.69 | 0.70 | 0.25% / 0.10% |
| 0.95 V, 80 °C | 0 | 0 | 0.58 | 0.59 | 0.27% / 0.17% |
| 1.28 V, -27 °C | 0 | 0 | 0.97 | 0.99 | 0.16% / 0.10% |
| 1.6 V, 55 °C | 0 | 0 | 0.84 | 0.84 | 0.06% / 0.01% |

(e) Whole path, OpenSTA against ngspice:

| corner | rise error before | rise error after | fall error before | fall error after |
|---|---|---|---|---|
| tt_025C_1v80 | +1.9% | +1.9% | -0.3% | -0.3% |
| tt_n30C_0v43 | -0.2% | -0.3% | -3.1% | -3.1% |
| tt_n05C_0v47 | -2.0% | -2.1% | -4.6% | -4.7% |
| tt_110C_0v48 | -5.5% | -5.5% | -1.0% | -1.1% |
| tt_030C_0v75 | -3.5% | -3.7% | -4.5% | -4.5% |
| tt_080C_0v95 | -3.3% | -3.3% | -4.9% | -4.9% |
| tt_n27C_1v28 | +0.1% | +0.0% | -2.8% | -2.8% |
| tt_055C_1v60 | +0.5% | +0.4% | -2.0% | -2.0% |

(f) Against the shipped tables, median relative error:

| library | before | after |
|---|---|---|
| written tt_025C_1v80 Liberty (kit netlists) | 12.2% of 980 | 12.3% of 980 |
| extracted sky130_fd_sc_hd__inv_1 (direct runs at tt_025C_1v80) | 8.4% of 196 | 8.4% of 196 |
