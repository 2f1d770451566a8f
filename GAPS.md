# Figures not yet met

Each row is one of five kinds. A figure the project claims but does not meet yet, with its measured value and its
test, which still runs as a strict xfail tied to the row id (it fails the day the figure is met, and the row must
go; it fails too on any error but the figure's own miss). Entries left out of what is written because the model
misses there (a sample's `left_out`), with their measured error; a strict xfail writes them anyway and measures them.
A cell or item the mission names that is not built yet, with what stands in for it today (tests/cases/mission.toml
lists them; tests/test_mission.py fails when one is neither built nor a row, and when a row names one that is built).
Or CI's own wall time on 2 cores, which .ci/run measures and judges after the tests (tests/ci_time.py: a miss listed
here passes, one not listed fails). Or a test the rules of the checks ask for that is not written yet (`test lacking`,
naming the function; those found by reading tests/ for issue 40 are written: tests/test_verdicts.py,
tests/test_lookups.py). No release while a row holds.

| id | figure | bound | measured | where |
|---|---|---|---|---|
| G2 | left out: sky130_fd_sc_hd__nand2_1 B -> Y from the slowest of the 7 written input transitions (`from_index_1 = 6`) at 0.425..0.45 V x -40..-26.25 C (`left_out` in config/spine.toml and config/ci.toml), its cell_fall missing | max(5 %, 2 ps) per entry | at 0.43 V/-30 C, smallest load: default sample 40.2x the allowance (written -74.8 us against +74.0 us, a delay that changes sign over the training grid; the build of c9c8466's code), CI sample 40.2x (written -74.8 us against +74.2 us; the run of G60) | tests/test_figures.py test_left_out_rows_written_whole_would_hold_against_the_bench |
| G60 | left out of the CI sample's Liberty, lowest supply interval 0.40..0.425 V: nand2_1 A and B slow rows cold, inv_1 A slowest row hot (`left_out` in config/ci.toml names each box and row) | max(5 %, 2 ps) per entry | worst 14.9x: nand2_1 A cell_fall (6, 0) at 0.4125 V/-19.375 C (`benchmarks/interval_scan.py`, reports/interval-scan-ci.md, the run of its boxes) | tests/test_figures.py test_left_out_rows_written_whole_would_hold_against_the_bench |
| G61 | left out of the CI sample's Liberty, strong inversion between training supplies (1.375..1.5, 1.65..1.8, 1.8..1.95 V): slow rows of nand2_1 A, inv_1 A and buf_1 A (`left_out` in config/ci.toml names each box and row) | max(5 %, 2 ps) per entry | worst 3.13x: buf_1 cell_rise (6, 0) at 1.875 V/-19.375 C (the run of G60) | tests/test_figures.py test_left_out_rows_written_whole_would_hold_against_the_bench |
| G3 | the three-region 1/g fits on their own training nodes, each form giving a delay throughout its region (the model's delay at unseen points: G52-G55) | mean 10 %, worst 25 % per region and arc edge (tests/cases/spec.toml [model]); positive 1/g | default sample: weak 0.9-3.3 % mean (worst 7.6 %); strong 1.6-35 % mean, over on nand2_1, buf_1 and clkbuf_8 falls and clkbuf_8 rise; moderate 34-52 % mean, worst 78-98 % on every edge (reports/regions.md section 3, default build of f8f3dd7) | tests/test_figures.py test_unified_logical_effort_fits_each_arc_region_by_region |
| G36 | the characterisation's own step at 0.4 V/-40 C: sky130_fd_sc_hd__nand2_1 A -> Y cell_fall at the slowest input trained at every supply and the lightest load, against the same deck at a 40,000th of its window | within 0.1 of the entry allowance ([arc_runs] fine_step_move) | 0.497 (the CI sample's build of c9c8466's code, tests/test_steps.py; the same entry in `benchmarks/deck_layout.py --reference` at 0370320) | tests/test_steps.py test_listed_entries_hold_against_a_ten_times_finer_step; tests/test_runs.py test_every_entry_within_a_tenth_of_its_allowance_of_a_ten_times_finer_step |
| G38 | the arc runs' CPU per table entry at most half the one-deck layout's (issue 14) | new / old CPU per entry <= 0.5 ([arc_runs] cpu_of_one_deck), `benchmarks/deck_layout.py --arcs sample` | 0.725 on the 19-row training grid: 0.2048 against 0.2825 CPU s an entry (`--jobs 6 --rounds 1 --reference` at 0370320, reports/deck-layout.md) | tests/test_runs.py test_arc_runs_cost_at_most_half_of_one_deck |
| G9 | mission cell sky130_fd_sc_hd__a2111oi_1 characterised and written (issue 18: five inputs, B1, C1 and D1 three sensitising states each, each group at its slowest) | in the default sample (config/spine.toml), every arc fitted, written and checked | not built: its output, held high through four hvt pull-ups in series, reaches 0.57 of the supply at 0.4 V, -40 C against the leakage of its pull-downs (DC run, A1=0 A2=1 B1=C1=D1=0; 0.88 at 0.41 V, 0.95 at 0.425 V), no logic level, so characterise refuses it on the default grid (tests/test_arcs_from_function.py); a per-cell supply floor is not built. Its states are screened and joined by tests/test_states.py and benched by tests/test_bench.py | tests/test_mission.py |
| G10 | mission cell sky130_fd_sc_hd__mux2i_2 characterised and written (issue 19: non-unate select arcs) | in the default sample (config/spine.toml), every arc fitted, written and checked | not built: no sample holds it and nothing is written for it; its kit netlist's sensitising states run only in `benchmarks/deck_layout.py --arcs mission`, for CPU per entry (reports/deck-layout.md) | tests/test_mission.py |
| G11 | mission cell sky130_fd_sc_hd__fa_1 characterised and written (issue 19: two outputs (COUT, SUM), non-unate arcs) | in the default sample (config/spine.toml), every arc fitted, written and checked | not built: no sample holds it and nothing is written for it; its kit netlist's sensitising states run only in `benchmarks/deck_layout.py --arcs mission`, for CPU per entry (reports/deck-layout.md) | tests/test_mission.py |
| G12 | mission cell sky130_fd_sc_hd__xnor3_1 characterised and written (issue 19: non-unate arcs) | in the default sample (config/spine.toml), every arc fitted, written and checked | not built: no sample holds it and nothing is written for it; its kit netlist's sensitising states run only in `benchmarks/deck_layout.py --arcs mission`, for CPU per entry (reports/deck-layout.md) | tests/test_mission.py |
| G14 | mission cell sky130_fd_sc_hd__o32ai_2 characterised and written (issue 18: 23 sensitising states, B1 and B2 seven each, each group at its slowest) | in the default sample (config/spine.toml), every arc fitted, written and checked | not built: no sample holds it; its arcs cost 116.5 CPU s at one node against 10.6 for nand2_1 and 28.2 for nand4b_4 (`benchmarks/cell_cost.py --point 0.75/30 --jobs 2`, fingers joined, issue 18's commit, 2 cores beside a running build), about 23,000 CPU s over the default sample's 197 nodes | tests/test_mission.py |
| G15 | mission cell sky130_fd_sc_hd__ebufn_8 characterised and written (issue 20: three_state_enable and three_state_disable arcs) | in the default sample (config/spine.toml), every arc fitted, written and checked | not built: no sample holds it and nothing is written for it; its three-state pin is in no deck or benchmark | tests/test_mission.py |
| G16 | mission item `non_unate`: non-unate arcs: a positive_unate and a negative_unate timing group of one related pin (issue 19) | written for a cell of the default sample, each group at its slowest state of that sense, checked by the bench | not built: every arc written today is unate (one timing group per related pin); the bench's function evaluator reads non_unate but no written file has such a group | tests/test_mission.py |
| G17 | mission item `multi_output`: multi-output cells: each output pin with its own function and arcs (issue 19: fa_1's COUT and SUM) | a cell of the default sample with two output pins, each written and checked | not built: every cell written today has one output; the arc specs take the output pin from the shipped arcs, but no deck or check has run two | tests/test_mission.py |
| G18 | mission item `three_state`: three-state arcs: three_state_enable and three_state_disable (issue 20: ebufn_8) | written with their tables and checked by a bench of their own | not built: no deck template, measurement, writer entry or check for a high-impedance output | tests/test_mission.py |
| G19 | mission item `processes`: processes ss and ff as an axis (issue 23) | characterised, fitted and written per process; corner names as the kit's | not built: every deck loads the sample's one process section (tt); `hilo-corner liberty` has no process option | tests/test_mission.py |
| G20 | mission item `shipped_corners`: comparison with every shipped sky130_fd_sc_hd corner inside the fitted range (issue 23) | every shipped corner file's tables against the written library at its (V, T) and process, median within the spec's bound | not built: the report compares tt_025C_1v80 alone (reports/regions.md section (f)); the other shipped files give only index grids | tests/test_mission.py |
| G21 | mission item `extracted`: extracted netlists of every cell, LVS-clean against the kit's schematic, and the library built from them (issue 24) | every cell of the default sample extracted, Netgen LVS clean, characterised | in part: inv_1 alone is extracted (Magic) and compared with the shipped tables at tt_025C_1v80; no LVS; the written library comes from the plain netlists | tests/test_mission.py |
| G22 | mission item `chain8`: the whole-path chain through the eight mission cells (issue 21) | OpenSTA and the logical-effort estimate within 10 % of ngspice in every region | not built: the path check runs tests/cases/chain.v, a chain of inv_1 and nand2_1 | tests/test_mission.py |
| G23 | mission item `datasheet`: the datasheet with plots (issue 25) | `hilo-corner datasheet` writes plots of 1/g against VDD and T, the inversion supply per arc and the error histograms, each captioned with its run | not built: every figure is a table in reports/regions.md | tests/test_mission.py |
| G24 | mission item `sdf_triplets`: SDF with (min:typ:max) triplets and INTERCONNECT entries (issue 22) | triplets from the smallest and largest input transitions, INTERCONNECT for every net, checked in Icarus | not built: the SDF carries one delay per edge and no INTERCONNECT | tests/test_mission.py |
| G25 | mission item `verilog_power_pins`: Verilog models with power pins and a three-state model (issue 22) | a USE_POWER_PINS variant with VPWR, VGND, VPB, VNB in the kit's order; bufif for ebufn_8 | not built: the Verilog models have no power pins and no three-state output | tests/test_mission.py |
| G27 | mission item `htree`: later release: clock H-tree skew across a thermal gradient | skew against ngspice at near-threshold supply | not built | tests/test_mission.py |
| G28 | mission item `sequential`: later release: sequential cells | setup, hold and clock-to-output arcs characterised and checked | not built: combinational cells only | tests/test_mission.py |
| G29 | mission item `hdll`: later release: the sky130_fd_sc_hdll twins | a sample of the hdll cells characterised and checked | not built: no sample reads sky130_fd_sc_hdll | tests/test_mission.py |
| G49 | left out of the default sample's Liberty (its test runs with config/spine.toml): in the lowest supply interval, cold, 0.40..0.425 V x -40..-26.25 C, sky130_fd_sc_hd__nand2_1 A -> Y from the slowest of the 7 written input transitions (`from_index_1 = 6`) and B -> Y from the fifth (`from_index_1 = 4`) | max(5 %, 2 ps) per entry | 14 of 980 entries over at 0.415 V/-35 C, worst B cell_fall at the slowest input, 3rd load, 17.9x (written 0.110 ms against 1.057 ms); B cell_fall at the fifth input 1.17x; A rise_transition at the slowest 1.96x (the bench of every entry of the written file, default build of bbbda5b's code with this sample's points) | tests/test_figures.py test_left_out_rows_written_whole_would_hold_against_the_bench |
| G50 | left out of the default sample's Liberty (its test runs with config/spine.toml): in the lowest supply interval, hot, 0.40..0.425 V x 97.5..125 C, sky130_fd_sc_hd__inv_1 A -> Y and sky130_fd_sc_hd__nand2_1 A -> Y from the slowest of the 7 written input transitions (`from_index_1 = 6`) | max(5 %, 2 ps) per entry | 2 of 980 entries over at 0.41 V/120 C: inv_1 A cell_rise at the slowest input and lightest load 1.83x (written 219.6 ns against 241.7 ns), nand2_1 A cell_rise there 1.11x (the same run as G49) | tests/test_figures.py test_left_out_rows_written_whole_would_hold_against_the_bench |
| G51 | extrapolation past the fitted grid (its test runs with config/spine.toml): each side's margin measured by `hilo-corner margins`, every side 0 today, so every corner past the grid is refused even with --extrapolate | every entry of every cell within max(5 %, 2 ps) of the bench at the narrowest rung past each side (12.5 mV, 6.25 C) | worst entry at the narrowest rung: supply below 572x, above 3.26x, temperature above 302x its allowance; temperature below untimed, nand4b_4 D's rise never crossing its slew threshold at 0.4 V, -46.25 C (`make lib` of the default sample with nand4b_4, issue 18's commit; reports/regions.md section (h)) | tests/test_margins.py test_every_side_of_the_grid_has_a_margin |
| G52 | model check, moderate region: the model's own D against the bench at tests/cases/model_points.toml, every arc edge's cell_rise (the hvt pull-up) and the cell_fall of nand2_1 A and B, buf_1, clkbuf_8 and nand4b_4 A_N | mean 10 %, worst 25 % per arc edge and region | default sample: rises mean 206-273 %, worst 736-1065 %; falls mean 12-52 %, worst 16-102 %; CI sample: rises 180-285 % / 696-1171 %, falls 18-60 % / 22-83 % (`make test` builds of the commit that added this row); nand4b_4 (issue 18's default build): rises 223-256 % / 772-899 %, A_N fall 31 % / 57 % | tests/test_model_check.py test_the_models_own_delay_holds_per_arc_edge_and_region |
| G53 | model check, strong region: buf_1, clkbuf_8 and nand4b_4 cell_fall, two stages or four stacked pull-downs | mean 10 %, worst 25 % per arc edge and region | default sample: buf_1 mean 38 %, worst 92 %; clkbuf_8 87 % / 225 %; CI sample: buf_1 53 % / 133 %, clkbuf_8 113 % / 297 % (the same runs as G52; on issue 54's CI grid nand2_1's strong falls hold); nand4b_4 A_N 77 % / 196 %, B-D 16-18 % / 26-31 % | tests/test_model_check.py test_the_models_own_delay_holds_per_arc_edge_and_region |
| G54 | model check, inside the weak/moderate boundary's blend band: every arc edge's cell_rise and inv_1, nand2_1 A and B, nand4b_4 B, C and D cell_fall (with the CI sample buf_1 cell_fall too) | mean 10 %, worst 25 % per arc edge and band | default sample: rises 42-44 %, falls 21-28 %; CI sample: rises 45-54 %, falls 11-22 % (one point each; the same runs as G52); nand4b_4 rises 43-45 %, falls 23-24 % | tests/test_model_check.py test_the_models_own_delay_holds_per_arc_edge_and_region |
| G55 | model check, inside the moderate/strong boundary's blend band: every arc edge | mean 10 %, worst 25 % per arc edge and band | default sample: rises 172-253 %, falls 13-71 %; CI sample: rises 161-261 %, falls 12-74 % (one point each; the same runs as G52); nand4b_4 rises 175-219 %, falls 15-42 % | tests/test_model_check.py test_the_models_own_delay_holds_per_arc_edge_and_region |
| G56 | the CI sample (config/ci.toml) holds one of issue 18's cells, nand4b_4, o32ai_2 or a2111oi_1, at points of every region, within the CI's hour on 2 cores | at least one of the three in config/ci.toml | none: with nand4b_4 added, `make lib SAMPLE=config/ci.toml JOBS=2` (this issue's code) took 5 min 33 s for its 2,470 runs of both edges against 32 s for nand2_1's on 3 workers, and its 19,760 lone runs went at about 2 a second, over an hour alone; its 34 devices (10 with fingers joined) times four arcs a deck cost 11x nand2_1's deck a run; a2111oi_1 and o32ai_2 cost more (G14). CI checks the slowest-state machinery on a2111oi_1 by tests/test_states.py and tests/test_bench.py alone | tests/test_runs.py test_the_ci_sample_holds_a_cell_of_issue_18 |
| G57 | left out of the default sample's Liberty (its test runs with config/spine.toml): cold, 0.40..0.45 V x -40..-26.25 C, sky130_fd_sc_hd__nand4b_4's slowest rows: at 0.425..0.45 V C from the 7th written input transition (`from_index_1 = 6`), D from the 6th; at 0.40..0.425 V A_N and B from the 7th, C from the 6th, D from the 4th | max(5 %, 2 ps) per entry | 14 of 1,736 entries over at 0.43 V/-30 C, worst D cell_fall 12.5x its allowance (92.2 us written against 244.5 us); 58 of 1,652 at 0.415 V/-35 C, worst D cell_fall 128.5x (-591.4 us against -79.6 us), B rise_transition 2.0x (`make lib` of the default sample, issue 18's commit, before the cut) | tests/test_figures.py test_left_out_rows_written_whole_would_hold_against_the_bench |
| G58 | CI's wall time on 2 cores, characterisation included (`.ci/run` on a clean clone) | [ci] minutes = 60 (tests/cases/spec.toml) | met once, without margin: 56 min 50 s (.ci/run on a clean clone of 056adf3, pytest in two processes, pinned to cores 2-3 while another clean clone ran on cores 0-1; 946 passed, 44 xfailed); 61 min 24 s for 4a112b9, the same checks with pytest in one process (cores 0-1, the same hour); the row goes when quiet runs meet it with margin | tests/ci_time.py, run by .ci/run after the tests |
| G59 | CI's wall time on 2 cores against issue 14's target | [ci] target_minutes = 45 | the runs of G58 | tests/ci_time.py, run by .ci/run after the tests |
| G63 | the default sample's checked points inside every supply and every temperature interval of its training grid, issue 57 (its test runs with config/spine.toml) | a checked point inside each interval (tests/test_gate_coverage.py) | none inside 0.5..0.55, 0.55..0.6, 0.8..0.9, 1.0..1.1, 1.1..1.2, 1.425..1.5, 1.5..1.575 and 1.725..1.8 V nor -26.25..-12.5 C: the written tables there are not checked by the default sample's gate, and its grid has not been scanned (benchmarks/interval_scan.py); adding points changes the sample, whose committed report (reports/regions.md) must come from a default build, which this round did not run | tests/test_gate_coverage.py (with config/spine.toml) |
| G64 | issue 54's default-sample entries (shared/cases/c-unseen-points) written within their allowance or left out by name (its test runs with config/spine.toml) | max(5 %, 2 ps) per entry | past their allowance outside every left-out box of config/spine.toml, by the issue's batch-ngspice runs: sky130_fd_sc_hd__nand4b_4 D cell_fall at the slowest input, -40 C, 0.455 to 0.47 V (8.5x at 0.46 V, written -0.972 ms against -0.681 ms), and nand2_1 B cell_fall (6, 0) at 0.415 V/-20 C (4.7x); not left out: the default sample's boxes and report come from a default build, which this round did not run | tests/test_unseen_case.py (with config/spine.toml) |
