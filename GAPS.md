# Figures not yet met

Each row is a figure the project claims but does not meet yet, with its measured value. Its test still
runs, as a strict xfail tied to the row id: it fails the day the figure is met, and the row must go.
No release while a row holds.

| id | figure | bound | measured | where |
|---|---|---|---|---|
| G2 | unseen points 0.40..1.95 V: every written table entry against the independent bench | max(5 %, 2 ps) per entry | default sample, 7 points: 40 of 980 entries over at 1.6 V/55 C (worst 8.5x), 162 to 980 over below 1.3 V (worst 3.4x at 0.48 V/110 C, 107x at 0.95 V/80 C) | tests/test_figures.py test_unseen_point_tables_within_5_percent_or_2_ps, tests/test_samples.py (0.43 V sample), and the two fault tests there, whose right file already fails at the fault's corner (planted scores 20 to 1e7 against 0.9 to 12.5 before); reports/regions.md section 6 |
| G3 | three-region 1/g fits with IC 0.1 / 10 boundaries | mean 10 %, worst 25 % per region and arc edge | weak 1-5 % mean (met); moderate 29-51 % mean, worst 97 %; strong 8-39 % mean, worst 90 % | tests/test_figures.py test_unified_logical_effort_fits_each_arc_region_by_region; reports/regions.md section 3 |
| G4 | the model gives a delay at every (V, T) in range | finite, positive on a 5 mV grid at -40, 25, 125 C | buf_1 and clkbuf_8 cell_fall at -40 C: the moderate form's 1/g goes negative between 0.605 and 0.675 V (math domain error; `liberty` fails there) | tests/test_figures.py test_model_gives_a_delay_everywhere_in_range |
| G5 | every model temperature-inversion crossing confirmed by direct runs ±25 mV | ratios on opposite sides of 1 | 10 crossings confirmed; the model also puts crossings at 0.92-0.96 V and 1.12-1.17 V (its moderate/strong boundary blend, up to 8x too fast at -40 C between nodes) that the runs refute | tests/test_figures.py test_every_model_inversion_crossing_is_confirmed; reports/regions.md section 5 |
| G6 | whole path, OpenSTA with our Liberty against ngspice, at every written corner | 10 % | within 2.2 % at 1.8 V/25 C, 0.75 V/30 C and 1.6 V/55 C; 7.8 % at 0.48 V/110 C; 19.9 % at 0.43 V/-30 C, 46 % at 0.465 V/-5 C, 16 % at 1.28 V/-27 C, 169 % at 0.95 V/80 C | tests/test_path.py test_path_delay_within_bound_at_every_corner; reports/regions.md section (e) |
