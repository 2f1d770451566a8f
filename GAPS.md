# Figures not yet met

Each row is a figure the project claims but does not meet yet, with its measured value. Its test still
runs, as a strict xfail tied to the row id: it fails the day the figure is met, and the row must go.
No release while a row holds.

| id | figure | bound | measured | where |
|---|---|---|---|---|
| G2 | unseen points 0.40..1.95 V: every written table entry against the independent bench | max(5 %, 2 ps) per entry | default sample, 7 points x 980 entries: 0 over at 0.465 V/-5 C, 0.48 V/110 C, 0.75 V/30 C, 0.95 V/80 C, 1.28 V/-27 C and 1.6 V/55 C (worst 0.99 of the allowance; reports/regions.md from the default build of 1b3e7dd); 2 over at 0.43 V/-30 C, both nand2_1 B cell_fall at the slowest input (22.7 ms), a delay that changes sign over the training grid: at the smallest load +14.7 us, 4e-4 of its 37.8 ms ramp, where the characterisation deck and the bench, run at that very point and entry (to 0.2 % in input transition), already differ by 3.7x the allowance (written -130 us, 198x); at the next load 1.84x. CI sample (4 points, a coarser grid; counted at 26d34f1, before the decks were split, and still short in a clean-clone run of 27b5c2f, whose strict xfail held): 3 over at 0.43 V/-30 C (the same entry worst), 1 at 0.75 V/30 C (1.10x), 1 at 1.6 V/55 C (nand2_1 A cell_fall at the slowest input, -28 ps, 1.27x), 0 at 0.48 V/110 C | tests/test_figures.py test_unseen_point_tables_within_5_percent_or_2_ps; tests/test_samples.py (0.43 V sample, whose checked entries hold the 198x one); reports/regions.md section (d) |
| G3 | three-region 1/g fits with IC 0.1 / 10 boundaries, each form giving a delay throughout its region | mean 10 %, worst 25 % per region and arc edge; positive 1/g | default sample: weak 0.9-3.3 % mean (worst 7.6 %); strong 1.6-35 % mean, within the bound on 5 of 10 arc edges since the strong form takes the alpha-power law's threshold (over it: nand2_1 fall 10 %/37 %, through two stacked pull-downs; buf_1 fall 24 %/94 %, clkbuf_8 rise 10 %/39 % and fall 34 %/85 %, two-stage cells whose every edge passes through both devices in turn); moderate 34-52 % mean, worst 78-98 %. No placement of the boundaries can meet it: each form fitted at one temperature alone, at the best split of the training supplies, still errs 42-48 % at -40 C on every edge through the hvt pull-up (12-13 % on those through the pull-down alone), 24-41 % at -12.5 C. CI sample: also a moderate 1/g at or below zero between its training nodes, on 8 arc edges at -40 or 25 C, 0.415-0.615 V (none in the default sample) | tests/test_figures.py test_unified_logical_effort_fits_each_arc_region_by_region; reports/regions.md section 3 |
| G7 | runs that scale (issue 14): the arc runs at most half the CPU time of one deck of every arc at a step of a 4000th of its window | new / old CPU per table entry at most 0.5 | 1.075 on the sample's 5 arcs at 7 points, model loads included (reports/deck-layout.md: `benchmarks/deck_layout.py --arcs sample --jobs 4 --reference`, commit 1b3e7dd); the default build's arc runs took 5,958 CPU s for the 75,060 not already cached from an earlier run of the same decks (31,871 were), about 8,400 at that rate for all 106,931, against 6,650 CPU s for the whole characterise with one deck (11,100 runs, 26d34f1); the CI sample's, 4,697 CPU s, 0.159 an entry (clean clone of 27b5c2f). The split pays with many arcs, though the cost per entry still grows with them: at 1.8 V, 25 C the mission's 75 sensitising states cost 1.35 CPU s an entry in one deck, 0.66 a deck per cell (0.487x; its 21 decks' model loads on 6 workers are 0.21 of it), against 0.16 and 0.17 on the sample's 5 arcs (reports/deck-layout.md). On four cells it does not: 5 decks at the old step cost 1.09x one deck of them (each run's fixed cost, ngspice's reset, which expands every transistor's model bins again, 10 ms for inv_1 and 23 ms for clkbuf_8, is paid per deck), and the old step left fast edges 2.1x the entry allowance off a ten-times-finer step; timing every edge within 0.1 of that allowance takes a run of each entry and lone runs for 70 % of the edges (94 % of clkbuf_8's). Tried and measured: entry runs at a 300th of the window (1.59x the old build's CPU), holding edges to 40 or 60 steps per delay and transition (0.70-0.75x, worst entry 0.45-0.53 of the allowance off), reltol 1e-4 (no better). Next: vary a run's ramps and loads with `alter`, without reset | tests/test_runs.py test_arc_runs_cost_at_most_half_of_one_deck |
| G8 | the CI sample within 45 minutes on 2 cores on a clean clone (issue 14), leaving room for the next cells | 45 minutes | 63 min 21 s (`HOME=$(mktemp -d) taskset -c 0,1 bash .ci/run` on a clean clone of 27b5c2f, while the default build ran on the other six cores): 42 min of characterisation, 21 of tests; over the charter's 60 minutes too in that run. The arc runs cost more on these four cells than one deck did (G7) | tests/test_runs.py test_ci_within_45_minutes_on_two_cores |
