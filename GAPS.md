# Figures not yet met

Each row is a figure the project claims but does not meet yet, with its measured value. Its test still
runs, as a strict xfail tied to the row id: it fails the day the figure is met, and the row must go.
No release while a row holds.

| id | figure | bound | measured | where |
|---|---|---|---|---|
| G2 | unseen points 0.40..1.95 V: every written table entry against the independent bench | max(5 %, 2 ps) per entry | default sample, 7 points: 40 of 980 entries over at 1.6 V/55 C (worst 8.5x), 162 to 980 over below 1.3 V (worst 3.4x at 0.48 V/110 C, 107x at 0.95 V/80 C) | tests/test_figures.py test_unseen_point_tables_within_5_percent_or_2_ps; reports/regions.md section 6 |
| G3 | three-region 1/g fits with IC 0.1 / 10 boundaries | mean 10 %, worst 25 % per region and arc edge | weak 1-5 % mean (met); moderate 29-51 % mean, worst 97 %; strong 8-39 % mean, worst 90 % | tests/test_figures.py test_unified_logical_effort_fits_each_arc_region_by_region; reports/regions.md section 3 |
