# Arc runs: one deck of every arc against a deck per cell

CPU seconds per table entry (one arc at one (V, T), input transition and load, its four tables) of the arc runs, and how far each layout's entries sit from a step ten times finer, printed by benchmarks/deck_layout.py; then the written library's checked figures before (reports/regions.md at 26d34f1, one deck) and after (the default build of 1b3e7dd), printed by benchmarks/compare_reports.py. In the new layout's line, "each edge short of 10 steps" means an edge timed above a tenth of its transition or a hundredth of its |delay| + transition (measure/arcs.py edge_step); the sample run's label predates that wording.

## The sample's 5 arcs

```text
`benchmarks/deck_layout.py --build /tmp/explore --arcs sample --jobs 4 --reference` at commit 1b3e7dd, sample config/spine.toml: 5 arcs in 4 decks, 7 (V, T) points.

one deck of 5 arcs, step a 4000th of the window: 504 runs, 0.1579 CPU s per entry
a deck per cell (at most 4 arcs), a 1000th, then each edge short of 10 steps alone: 4950 runs, 0.1698 CPU s per entry
new / old CPU per entry: 1.075 (5 arcs)
new against old: 10080 entries, |difference| / allowance median 0.0019, over 0.1: 344, over 0.5: 72, over 1: 15; worst 2.580 at inv_1_a fall_transition (1, 0), 0.7 V, -26.25 C
old against reference: 700 entries, |difference| / allowance median 0.0020, over 0.1: 21, over 0.5: 6, over 1: 4; worst 2.147 at inv_1_a fall_transition (0, 0), 0.7 V, -26.25 C
new against reference: 700 entries, |difference| / allowance median 0.0023, over 0.1: 0, over 0.5: 0, over 1: 0; worst 0.095 at nand2_1_a cell_rise (0, 0), 0.7 V, -26.25 C
```

## The mission's 75 sensitising states (kit netlists, not yet characterised)

```text
`benchmarks/deck_layout.py --build /tmp/explore --arcs mission --jobs 6` at commit 1b3e7dd with uncommitted changes, sample config/spine.toml: 75 arcs in 21 decks, 1 (V, T) points.

one deck of 75 arcs, step a 4000th of the window: 2 runs, 1.3482 CPU s per entry
a deck per cell (at most 4 arcs), a 1000th, then each edge short of 10 steps per transition or 100 per |delay| + transition alone: 3937 runs, 0.6562 CPU s per entry
new / old CPU per entry: 0.487 (75 arcs)
new against old: 600 entries, |difference| / allowance median 0.0039, over 0.1: 34, over 0.5: 22, over 1: 9; worst 2.817 at o32ai_2_y_b2_3 rise_transition (0, 0), 1.8 V, 25.0 C
```

## The written library's checks, before and after

Before: reports/regions.md at 26d34f1; after: reports/regions.md (default build of 1b3e7dd).

(d) Unseen points, every written entry against the bench:

| point | failing before | failing after | worst ratio before | worst ratio after | worst pin capacitance error before / after |
|---|---|---|---|---|---|
| 0.43 V, -30 °C | 2 | 2 | 197.82 | 197.73 | 0.00% / 0.01% |
| 0.465 V, -5 °C | 0 | 0 | 0.74 | 0.77 | 0.04% / 0.04% |
| 0.48 V, 110 °C | 0 | 0 | 0.76 | 0.77 | 0.19% / 0.03% |
| 0.75 V, 30 °C | 0 | 0 | 0.69 | 0.69 | 0.25% / 0.13% |
| 0.95 V, 80 °C | 0 | 0 | 0.58 | 0.58 | 0.27% / 0.02% |
| 1.28 V, -27 °C | 0 | 0 | 0.97 | 0.99 | 0.16% / 0.00% |
| 1.6 V, 55 °C | 0 | 0 | 0.84 | 0.84 | 0.06% / 0.08% |

(e) Whole path, OpenSTA against ngspice:

| corner | rise error before | rise error after | fall error before | fall error after |
|---|---|---|---|---|
| tt_025C_1v80 | +1.9% | +1.9% | -0.3% | -0.3% |
| tt_n30C_0v43 | -0.2% | -0.3% | -3.1% | -3.1% |
| tt_n05C_0v47 | -2.0% | -2.1% | -4.6% | -4.7% |
| tt_110C_0v48 | -5.5% | -5.5% | -1.0% | -1.1% |
| tt_030C_0v75 | -3.5% | -3.7% | -4.5% | -4.5% |
| tt_080C_0v95 | -3.3% | -3.4% | -4.9% | -4.9% |
| tt_n27C_1v28 | +0.1% | +0.0% | -2.8% | -2.8% |
| tt_055C_1v60 | +0.5% | +0.4% | -2.0% | -2.0% |

(f) Against the shipped tables, median relative error:

| library | before | after |
|---|---|---|
| written tt_025C_1v80 Liberty (kit netlists) | 12.2% of 980 | 12.3% of 980 |
| extracted sky130_fd_sc_hd__inv_1 (direct runs at tt_025C_1v80) | 8.4% of 196 | 8.4% of 196 |
