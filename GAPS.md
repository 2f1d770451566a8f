# Figures not yet met

Each row is a figure the project claims but does not meet yet, with its measured value, or an item the
mission names that is not built yet (its cells: tests/cases/mission.toml). Its test still
runs, as a strict xfail tied to the row id: it fails the day the figure is met, and the row must go.
No release while a row holds.

| id | figure | bound | measured | where |
|---|---|---|---|---|
| G2 | unseen points 0.40..1.95 V: every written table entry against the independent bench | max(5 %, 2 ps) per entry | default sample, 7 points x 980 entries: 0 over at 0.465 V/-5 C, 0.48 V/110 C, 0.75 V/30 C, 0.95 V/80 C, 1.28 V/-27 C and 1.6 V/55 C (worst 0.99 of the allowance; reports/regions.md from the default build of f8f3dd7); 2 over at 0.43 V/-30 C, both nand2_1 B cell_fall at the slowest input (22.7 ms), a delay that changes sign over the training grid: at the smallest load +14.7 us, 4e-4 of its 37.8 ms ramp, where the characterisation deck and the bench, run at that very point and entry (to 0.2 % in input transition), already differ by 3.7x the allowance (written -130 us, 198x); at the next load 1.84x (1b3e7dd). CI sample (4 points, 15 supplies x 7 temperatures; the build of a clean-clone .ci/run of f8f3dd7, whose strict xfail held): 3 over at 0.43 V/-30 C (the same entry worst, 402x), 0 at 0.48 V/110 C (0.77), 0 at 0.75 V/30 C (0.68) and 0 at 1.6 V/55 C (0.84); with 5 temperatures (no 42.5 and 70 C) the last two missed one entry each (1.16x, 1.25x) | tests/test_figures.py test_unseen_point_tables_within_5_percent_or_2_ps; tests/test_samples.py (0.43 V sample, whose checked entries hold the 198x one); reports/regions.md section (d) |
| G3 | three-region 1/g fits with IC 0.1 / 10 boundaries, each form giving a delay throughout its region | mean 10 %, worst 25 % per region and arc edge; positive 1/g | default sample: weak 0.9-3.3 % mean (worst 7.6 %); strong 1.6-35 % mean, within the bound on 5 of 10 arc edges since the strong form takes the alpha-power law's threshold (over it: nand2_1 fall 10 %/37 %, through two stacked pull-downs; buf_1 fall 24 %/94 %, clkbuf_8 rise 10 %/39 % and fall 34 %/85 %, two-stage cells whose every edge passes through both devices in turn); moderate 34-52 % mean, worst 78-98 %. No placement of the boundaries can meet it: each form fitted at one temperature alone, at the best split of the training supplies, still errs 42-48 % at -40 C on every edge through the hvt pull-up (12-13 % on those through the pull-down alone), 24-41 % at -12.5 C. CI sample: also a moderate 1/g at or below zero between its training nodes, on 2 arc edges (inv_1 and buf_1 cell_fall) at -40 C, 0.565-0.62 V (the build of a clean-clone .ci/run of f8f3dd7; 8 arc edges at -40 or 25 C, 0.415-0.615 V, when it had five temperatures; none in the default sample of f8f3dd7) | tests/test_figures.py test_unified_logical_effort_fits_each_arc_region_by_region; reports/regions.md section 3 |
| G7 | runs that scale (issue 14): the arc runs at most half the CPU time of one deck of every arc at a step of a 4000th of its window | new / old CPU per table entry at most 0.5 | 0.619 on the sample's 5 arcs at 7 points (reports/deck-layout.md: `benchmarks/deck_layout.py --arcs sample --jobs 2 --reference`, commit f8f3dd7); 0.562-0.688 over four runs of this session, whose machine moved one layout's CPU per entry by up to a third between runs; 1.075 at 1b3e7dd. On the mission's 75 sensitising states 0.223 (0.31 against 1.40 CPU s an entry). The default build: `make lib` at f8f3dd7 took 3,473 CPU s in all, its arc runs 3,290 (101,589 runs, 0.059 CPU s an entry), against 6,650 CPU s for the one deck's characterise alone (26d34f1, another day): 0.52. What was built: each run reaches its point by `alter` without ngspice's `reset` (10-23 ms a run), first runs go at a 400th of the window and only at the lightest and heaviest loads (the loads between are predicted from them), and a lone edge's run stops three |delay| + transition after its trigger instead of after a slow ramp's end. What is left is the edge steps themselves: the one deck makes 504 long runs of 2,520 entries, the split layout 4,646 short ones, each edge at 15 steps per transition and 100 per |delay| + transition, which is what keeps it within 0.1 of its allowance of a ten-times-finer step (0.093; ten steps per transition left a clkbuf_8 transition 0.115 off). Tried and measured, not kept: starting a lone run at the input's operating point part-way up a slow ramp (clkbuf_8's first stage lags its DC transfer by 0.7 ns on a 16.7 ns ramp: the output started switched), a coarse largest step with breakpoints only around the edge (0.56 of the allowance off), the transition rule alone without the delay rule (0.24-0.34 off), first runs at a 1000th (1.17x the CPU of a 400th) or a 250th (1.03x), with every load run first | tests/test_runs.py test_arc_runs_cost_at_most_half_of_one_deck |
| G9 | mission cell sky130_fd_sc_hd__a2111oi_1 characterised and written (issue 18: five inputs, arcs from the function at each group's slowest sensitising state) | in the default sample (config/spine.toml), every arc fitted, written and checked | not built: no sample holds it and nothing is written for it; its kit netlist's sensitising states run only in `benchmarks/deck_layout.py --arcs mission`, for CPU per entry (reports/deck-layout.md) | tests/test_mission.py test_mission_cell_is_characterised_by_the_default_sample |
| G10 | mission cell sky130_fd_sc_hd__mux2i_2 characterised and written (issue 19: non-unate select arcs) | in the default sample (config/spine.toml), every arc fitted, written and checked | not built: no sample holds it and nothing is written for it; its kit netlist's sensitising states run only in `benchmarks/deck_layout.py --arcs mission`, for CPU per entry (reports/deck-layout.md) | tests/test_mission.py test_mission_cell_is_characterised_by_the_default_sample |
| G11 | mission cell sky130_fd_sc_hd__fa_1 characterised and written (issue 19: two outputs (COUT, SUM), non-unate arcs) | in the default sample (config/spine.toml), every arc fitted, written and checked | not built: no sample holds it and nothing is written for it; its kit netlist's sensitising states run only in `benchmarks/deck_layout.py --arcs mission`, for CPU per entry (reports/deck-layout.md) | tests/test_mission.py test_mission_cell_is_characterised_by_the_default_sample |
| G12 | mission cell sky130_fd_sc_hd__xnor3_1 characterised and written (issue 19: non-unate arcs) | in the default sample (config/spine.toml), every arc fitted, written and checked | not built: no sample holds it and nothing is written for it; its kit netlist's sensitising states run only in `benchmarks/deck_layout.py --arcs mission`, for CPU per entry (reports/deck-layout.md) | tests/test_mission.py test_mission_cell_is_characterised_by_the_default_sample |
| G13 | mission cell sky130_fd_sc_hd__nand4b_4 characterised and written (issue 18: an inverted input, arcs from the function) | in the default sample (config/spine.toml), every arc fitted, written and checked | not built: no sample holds it and nothing is written for it; its kit netlist's sensitising states run only in `benchmarks/deck_layout.py --arcs mission`, for CPU per entry (reports/deck-layout.md) | tests/test_mission.py test_mission_cell_is_characterised_by_the_default_sample |
| G14 | mission cell sky130_fd_sc_hd__o32ai_2 characterised and written (issue 18: arcs from the function) | in the default sample (config/spine.toml), every arc fitted, written and checked | not built: no sample holds it and nothing is written for it; its kit netlist's sensitising states run only in `benchmarks/deck_layout.py --arcs mission`, for CPU per entry (reports/deck-layout.md) | tests/test_mission.py test_mission_cell_is_characterised_by_the_default_sample |
| G15 | mission cell sky130_fd_sc_hd__ebufn_8 characterised and written (issue 20: three_state_enable and three_state_disable arcs) | in the default sample (config/spine.toml), every arc fitted, written and checked | not built: no sample holds it and nothing is written for it; its three-state pin is in no deck or benchmark | tests/test_mission.py test_mission_cell_is_characterised_by_the_default_sample |
