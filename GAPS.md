# Figures not yet met

Each row is a figure the project claims but does not meet yet, with its measured value. Its test still
runs, as a strict xfail tied to the row id: it fails the day the figure is met, and the row must go.
No release while a row holds.

| id | figure | bound | measured | where |
|---|---|---|---|---|
| G2 | unseen points 0.40..1.95 V: every written table entry against the independent bench | max(5 %, 2 ps) per entry | default sample, 7 points x 980 entries: 0 over at 0.465 V/-5 C, 0.48 V/110 C, 0.75 V/30 C, 0.95 V/80 C and 1.28 V/-27 C; 1 over at 1.6 V/55 C (inv_1 fall_transition, slowest input and largest load, 1.14x: the written 0.41 pF lies between training loads 0.19 and 0.61 pF, and the direct runs at the point itself, resampled alike, read 1.16x); 2 over at 0.43 V/-30 C, both nand2_1 B cell_fall at the slowest input (22.7 ms): at the smallest load a delay of +14.7 us, 4e-4 of its 37.8 ms ramp, where the characterisation deck and the bench, run at that very point and entry (to 0.2 % in input transition), already differ by 3.7x the allowance (written -130 us, 198x), and at the next load 1.96x. CI sample (4 points): 6 over at 0.43 V/-30 C (the same entry worst), 3 at 0.75 V/30 C (1.10x at worst), the same 1 at 1.6 V/55 C | tests/test_figures.py test_unseen_point_tables_within_5_percent_or_2_ps; tests/test_samples.py (0.43 V sample, whose checked entries hold the 198x one); reports/regions.md section (d) |
| G3 | three-region 1/g fits with IC 0.1 / 10 boundaries, each form giving a delay throughout its region | mean 10 %, worst 25 % per region and arc edge; positive 1/g | default sample: weak 0.9-2.7 % mean (worst 7.3 %); strong 1.6-33 % mean, within the bound on 5 of 10 arc edges since the strong form takes the alpha-power law's threshold (over it: nand2_1 fall 10 %/35 %, through two stacked pull-downs; buf_1 fall 21 %/96 %, clkbuf_8 rise 9 %/32 % and fall 33 %/85 %, two-stage cells whose every edge passes through both devices in turn); moderate 33-52 % mean, worst 78-98 %. No placement of the boundaries can meet it: each form fitted at one temperature alone, at the best split of the training supplies, still errs 42-48 % at -40 C on every edge through the hvt pull-up (8-9 % on those through the pull-down alone), 24-40 % at -12.5 C. CI sample: also a moderate 1/g at or below zero between its training nodes, on 10 arc edges at -40 or 25 C, 0.415-0.62 V (none in the default sample) | tests/test_figures.py test_unified_logical_effort_fits_each_arc_region_by_region; reports/regions.md section 3 |
