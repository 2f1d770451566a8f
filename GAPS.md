# Figures not yet met

Each row is a figure the project claims but does not meet yet, with its measured value. Its test still
runs, as a strict xfail tied to the row id: it fails the day the figure is met, and the row must go.
No release while a row holds.

| id | figure | bound | measured | where |
|---|---|---|---|---|
| G2 | unseen points 0.40..1.95 V: every written table entry against the independent bench | max(5 %, 2 ps) per entry | default sample, 7 points x 980 entries: 0 over at 0.48 V/110 C, 0.95 V/80 C, 1.28 V/-27 C and 1.6 V/55 C (worst 0.96 of the allowance); 7 over at 0.465 V/-5 C (worst 1.59x) and 7 at 0.75 V/30 C (1.43x), fast falling transitions at small loads; 23 over at 0.43 V/-30 C (worst 286x on nand2_1 B cell_fall at the slowest input, a delay near zero that changes sign) | tests/test_figures.py test_unseen_point_tables_within_5_percent_or_2_ps and test_planted_faults_are_caught_by_value (planted at 0.43 V/-30 C, where the right file already scores 1.8 before the fault, 20 to 19,980 after); tests/test_samples.py (0.43 V sample); reports/regions.md section (d) |
| G3 | three-region 1/g fits with IC 0.1 / 10 boundaries, each form giving a delay throughout its region | mean 10 %, worst 25 % per region and arc edge; positive 1/g | default sample: weak 0.9-7 % mean (worst 17 %); moderate 33-52 % mean, worst 98 %; strong 7-42 % mean, worst 92 %. CI sample: also a negative moderate 1/g for inv_1 fall and clkbuf_8 rise at -40 C, 0.555-0.615 V. The tables no longer depend on the forms between nodes (they follow the forms' node values), which is why G2 and the whole path improved while this holds | tests/test_figures.py test_unified_logical_effort_fits_each_arc_region_by_region; reports/regions.md section 3 |
| G5 | every model temperature-inversion crossing confirmed by direct runs at +-25 mV | ratios on opposite sides of 1 | default sample: 10 of 11 crossings confirmed; nand2_1 B fall at the slowest input has a model crossing at 0.407 V where the cold delay is negative (-0.32 s), so the ratio there is no speed ratio (runs give -2.9e-5 / 1.5e-4) | tests/test_figures.py test_every_model_inversion_crossing_is_confirmed; reports/regions.md section 5 |
