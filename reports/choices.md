# Figures behind the README's choices

Not remade by today's code: each figure below was measured by an earlier commit's code on the sample of its day, with
the run and commit its text names where it names one (where it names none, the commit is one before 72396ea). None is
checked by a test, and none is a claim about today's code; the README states the choices without them. Today's
figures of the same kinds are made by `make report` (reports/regions.md) and `benchmarks/deck_layout.py`
(reports/deck-layout.md), each of which names its run.

The text below, up to the section 'Figures once in code comments', is the README's Choices section as it stood
at 72396ea, kept whole.

- **libngspice through plain ctypes**, not InSpice: the few calls we need (`ngSpice_Init`,
  `ngSpice_Command`, the print callback) are thin, and InSpice >= 1.6 does not import on Python 3.11.
  One circuit is loaded per worker process. Arc decks are written in numbers, and each point is reached from
  the last by `alter` of the sources and loads that differ, `option` for temperature and solver options, and
  its `.meas` lines run as `meas` commands after the analysis (`spice/alter.py`): ngspice's `reset`, which
  `alterparam` needs, expands every transistor's model bins again, 10 ms a run for inv_1 and 23 ms for
  clkbuf_8, and the altered runs measure what batch ngspice measures on each point's own deck, to every
  printed digit (tests/test_alter.py). The verification bench and the whole-path deck are written the same way;
  the device sweeps and the P/N ratio, whose transistor widths pick model bins, keep `.param` and go through
  `alterparam` + `reset`;
  each worker sets `OMP_NUM_THREADS=1` and `OMP_WAIT_POLICY=passive` before loading the library
  (libngspice links OpenMP, whose spinning idle threads made eight workers eight times slower).
- **Decks load only the devices the cells are built of** (`spice/models.py`): the sample's process section
  of the kit's combined model library, written again with the kit's files named by absolute path, but its file
  of transistor subcircuits (42,000 lines, every sky130 device) cut to the subcircuits the kit's cell netlist
  instantiates. ngspice loads that in 0.2-0.3 s against about 4 s for the whole file, and the runs measure
  the same to every digit it prints (tests/test_models.py). The cut files are named by their content and
  written under the system's temporary folder (`$TMPDIR/hilo-corner-models`), outside the repository; they
  are made again whenever a kit file they come from changes.
- **Measurements are `.meas` statements**; a run or a `.meas` that fails raises an error naming the
  deck, which is kept in the worker's run folder for replay with batch ngspice. Nothing is defaulted.
  (The verification bench alone retries a run whose crossing fell outside its window, with a window ten
  times longer, at most three times, then raises naming the deck.)
- **Written Liberty is checked by a bench of its own** (`verify/bench.py`, `decks/verify_arc.sp.j2`): every
  stimulus comes from the file (supply and temperature, pins and pg_pins, related_pin, timing_sense and
  timing_type, the function for the side inputs, thresholds and slew derate, units, each table's index_1 and
  index_2), nothing from the characterisation, so a swapped table, a wrong sense or a unit slip fails by value.
  Each timing group runs at every sensitising state of its sense that the output's function gives, and is judged
  against the slowest of them, each table kind on its own (the largest input capacitance likewise). One run per
  output direction and table entry: the groups of every cell of one state each side by side, a cell with several
  states in runs of its own; each run's window sized from the file's own delay and transition there and its step a
  twentieth of the shortest transition the file states for any of them; the input charge is integrated in-circuit.
- **Solver options follow the supply** (`spice/options.py`): gmin 1e-15 always; abstol 1e-16 and chgtol 1e-20
  only below 0.7 V, where currents are leakage-sized (at 0.95 V, 80 °C they stopped a run with "timestep too
  small"); gear and trtol 1 everywhere, because one run holds edges 50-230x apart in speed at
  0.4 V, -40 °C. They are set before each run (a `reset` restores the loaded deck's options).
- **Windows from a predicted output time** (`measure/windows.py`): C·V/I of the inverter's devices from our
  on-current sweep, so a run at 0.4 V costs about what a 1.8 V run costs; every output edge is checked to end
  well inside its window.
- **One deck per cell** (`measure/arcs.py`, `decks/arc_transient.sp.j2`): a deck holds the arcs of one netlist
  subckt (a cell or its extracted layout, at most four sensitising states to a deck). When every arc of the
  sample shared one deck, each run carried every cell's devices and the step of the fastest edge in any of them:
  per arc, a deck of 5 arcs cost 1.15-1.39x a deck of one, 20 arcs 1.9-2.9x, 80 arcs 7-11x (tran CPU time at 1.8
  and 0.5 V); one deck of the mission's 75 sensitising states cost 1.35 CPU s per table entry at 1.8 V, 25 °C,
  a deck per cell 0.66 (model loads included), while on the sample's 5 arcs the two cost 0.16 and 0.17
  (`benchmarks/deck_layout.py`, reports/deck-layout.md). A deck's window is sized for its own cell's loads,
  and a deck that fails is named after the others have run, so their runs stay cached. Few decks run one
  after another on every worker; from four per worker on, each deck gets one worker and the costliest start
  first, so the models load once per worker and deck.
- **Steps sized to each measured edge** (`measure/arcs.py`): at each (V, T) and input transition the lightest
  and heaviest loads run both input edges at a step of a 400th of their window, to find each edge and to time
  those they can; each edge's delay and transition at the loads between are predicted from those two in
  proportion to load. Every predicted edge, and every edge timed at a step above a fifteenth of its measured
  transition or a hundredth of its |delay| + transition, runs alone, in a window of
  a hundredth of its ramp, its ramp up to the trigger threshold and one and a half times its measured or
  predicted |delay| + transition after it (the rest of a slow ramp is not run: each of its steps costs as much as
  one of the edge), at such a step; again from what it measured, at most twice, until its step holds and its
  output is over before the run stops. A run that stops before its output crosses its last threshold answers
  with the outputs' end voltages alone and runs again three times longer (a load between the anchors can be
  slower than its prediction). With three |delay| + transition after the trigger and a tenth of a ramp's lead-in,
  71 % of a lone run's time points came after the trigger; the shorter window took 0.73 of the time points on
  nand2_1's deck at 0.45, 1.2 and 1.8 V, re-runs counted, but 0.85-0.89 of the transient CPU time (a step along a
  quiet tail costs less than one along the edge). Pin capacitance is the mean input charge of
  the entries that ran both edges. First runs at a 1000th timed more edges themselves but cost more than the lone
  runs they saved (189 CPU s against 161 for one deck each of the CI sample's four cells at five (V, T), every
  load run first, ten steps per transition). The
  window is sized for the slower edge from a prediction, and `.meas` reads a crossing between time points: at the
  old 4000th of the window a 1.5 ns fall at 0.7 V, -26.25 °C had three time points (its transition 11 % long,
  2.1x the entry allowance of a run at a ten-times-finer step), and a slow edge in a fifteen-times-too-long window
  drifted 2.9 % at a 1000th. With the rule above every entry of 5 arcs x 7 points x 5 entries stays within 0.1
  of the allowance of that finer step (worst 0.093; `benchmarks/deck_layout.py --reference`,
  reports/deck-layout.md; 0.096 at e70573a). Against one deck of every arc at a 4000th, the sample's arc runs
  cost 0.482 as much per entry (the median of three paired rounds, each within 0.479-0.500, at f9d7d8c:
  `benchmarks/deck_layout.py --arcs sample --jobs 2 --rounds 3 --reference`); single runs of the same code gave
  0.46-0.58, the machine's other work moving either layout's CPU per entry by up to a third between runs.
- **Tables: the model times a measured ratio, carried in log** (`fit/tables.py`). Each entry's ln(measured/D),
  D the arc edge's three-region logical-effort delay, is kept at every training node and joined by cubic
  splines in V and T; D itself enters between nodes through its node values (its region forms meet with steps
  that would otherwise show in every table), and past the grid's edge D alone extrapolates. Entries that change
  sign carry their delay per second of input transition instead. Corner grids come from the nearest shipped file,
  stretched below 1.28 V (`grids.py`). Written loads are read from the training grid by monotone cubics in load.
  Input transitions are never interpolated: the training index_1 is every index_1 value of every shipped file
  (the kit ships three families: 10 ps..1.5 ns, ..5 ns and ..10 ns; 19 values), normalised by the very stretch a
  written corner takes (1 at and above 1.28 V, a smooth function of the corner's delay ratio below it), so every
  written input transition is a training one. Tables bend sharply along input transition (a light load's delay
  is a small difference of two large times once the output switches mid-ramp): read across such a bend from
  training inputs 2.8x apart, the 1.5 ns entries above 1.28 V missed by up to 2x. The lowest-supply files' seven
  are trained at every supply; the twelve that only corners from 1.28 V up write are trained from 1.08 V up
  (`grids.TRAINED_BELOW_SHIPPED`: a sample must hold a supply there) to the first training supply at least 0.15 V
  above the highest supply where corners write each (ss 1v35/1v40's 10 ns family is written only up to 1.42 V: the
  default sample trains it up to 1.575 V), each row of a table joined over its own supplies. Each written Liberty
  says so in its first comment.
- **Arcs from the function** (`logic.function_arcs`, `measure/arcs.py`): every output and input it depends on,
  with every sensitising state (the other inputs' values under which the output follows it) and their sense, held
  to the shipped file's arc list (structure only); before any arc runs, characterise checks each cell's function on
  every input vector by DC runs of the kit netlist, at the strong reference and at the four corners of the training
  grid, and each arc's sense against those runs, and stops naming the cell, vector and (V, T), or pin and state,
  where they disagree (a2111oi_1 reaches no logic level at 0.4 V, -40 C, so it is not in the default sample). A non-unate input is refused by name (one timing group
  per sense is not built yet).
- **One timing group per related pin, at its slowest state** (`measure/states.py`), as the shipped file has one:
  an arc of several states (a2111oi_1's B1, C1 and D1 have three) is written, entry by entry and each table kind on
  its own, at the largest value of its states, so no state is faster than the file says. At each (V, T) every
  state runs at a few screening entries (the first and last input transition trained there, at the lightest and
  heaviest load, and the nominal entry); the fewest states that hold every kind's slowest value there, each within
  the runs' own step tolerance, run the whole table; pin capacitance is the largest over the states. The
  screening's promise between its entries is checked against every state run in full (`tests/test_states.py`),
  and the bench judges every written group against every state at the unseen points. `reports/regions.md` names
  the state used per arc and region and the spread between states.
- **Parallel fingers joined** (`spice/cells.py`): a cell of drive 4 or 8 is built of parallel fingers (nand4b_4:
  34 devices, four of each), and a run's cost grows with the devices ngspice evaluates. Devices of one model,
  gate, bulk, width and length between the same two nodes are one device with ngspice's instance multiplier `m`,
  the same circuit (tests/test_models.py runs decks both ways); the file is named by its content and written
  beside the cut model library. Cells with no fingers run on the kit's own netlist.
- **buf_1 is in the sample** because Yosys's `abc -liberty` refuses a library of inv_1 and nand2_1
  alone ("Library with only 2 cell classes cannot be used") and aborts without a buffer.
- **Training supplies close together at the bottom** (`config/spine.toml`): delay moves by a decade per
  60-80 mV there, and the hvt pull-up's weak region spans only 0.40..0.55 V at the coldest. From 1.35 V up they are
  75 mV apart: there corners write the slowest shipped inputs (up to 10 ns), whose delays are small differences of
  two large times; joined across 150 mV two of them missed their allowance by up to 1.8x.
- All named packages (numpy, scipy, lmfit, matplotlib, liberty-parser, jinja2, pytest) are served
  by PyPI here.


## Figures once in code comments

These figures stood in code comments, docstrings and sample comments as if they were today's; the comments now say
what and why without them. Each entry names the commit whose code measured it, per `git blame` of the line that
stated it (the line's last change; where lines of one entry come from two commits, both are named), on the sample of
that commit's day. None is remade by today's code and none is checked by a test.

- config/ci.toml (d61d97c): "Supplies 1.1 and 1.65 V keep the temperature-inversion crossings (1.1-1.8 V) within the
  25 mV of their confirming runs."
- config/ci.toml (c8e22ec; its second line 7218a45): "Seven temperatures, closest at the ends, where sub-threshold
  delay moves fastest with T: with -12.5 and 70 C in place of -26.25 and 97.5 C (and seven training loads), 45 entries
  at 0.43 V/-30 C and 33 at 0.48 V/110 C missed their allowance, against 6 and 0. With five (no 42.5 and 70 C)
  0.75 V/30 C and 1.6 V/55 C each missed one entry (1.16 and 1.25 times its allowance), with these seven none does
  (0.68 and 0.84): the arc runs' cost fell to a third (issue 14), and the two temperatures cost 847 of the 2,312 CPU s
  of arc runs."
- config/ci.toml (c2b96db): "1.831 V/7.5 C: strong inversion on tt/ff/ss_n40C_1v76's grid family, where the written
  1.5 ns input missed by up to 2.07x before every written index_1 was a training one (issue 16)."
- config/ci.toml and config/spine.toml (88cf7f2): "nand2_1's B -> Y fall delay at the slowest input around 0.43 V,
  -30 C changes sign over the training grid and is a few 1e-4 of its ramp".
- config/spine.toml (cc1c2f4): "the weak region of the hvt pull-up spans only 0.40..0.55 V at the coldest; 75 mV apart
  from 1.35 V up, where corners write the slowest shipped inputs: a slow input's delay there is a small difference of
  two large times, and joined across 150 mV it missed (buf_1 A cell_rise at 1.5 ns, 1.831 V/7.5 C, 1.01x; nand2_1 A
  cell_fall at 10 ns, 1.4 V/42.5 C, 1.83x), across 75 mV it holds (0.29x, 0.48x)."
- hilo_corner/fit/regions.py (c4bdc11): "the weak-inversion drain factor (1 - exp(-VDS/UT)) adds (1/UT) * exp(-V/UT) /
  (1 - exp(-V/UT)): at 0.10 V and 125 C that is +1.7 /V, 7 % of gm/ID, and a maximum searched from 0.10 V put the
  125 C weak/moderate boundary 0.13 V (nfet) and 0.07 V (pfet) lower. So the maximum is searched only from
  DRAIN_TERM_THERMAL_VOLTAGES * UT up (0.13 V at -40 C, 0.21 V at 125 C), where the term is at most 0.32 % of the
  maximum; subtracting it there moved no boundary by more than 5 mV"; "Cold, a current floor of about 1e-14 A (both
  devices, -40 C) flattens ln I below 0.25 V (nfet) and 0.35 V (pfet); it lowers gm/ID there, never raises it, and
  the maximum lies above it (0.32 V and 0.45 V at -40 C, where the floor is under 1 % of the current; under 1.3 % at
  -10 C)."; "The hvt pfet's gm/ID falls from its maximum to a shoulder before strong inversion (about 20 /V at -40 C
  from 0.75 to 0.90 V, 16 /V at 25 C around 0.75 V)"; "the pfet's weak/moderate boundary is where the first component
  leaves weak inversion (0.55 V at -40 C, where the tied sweep reaches the threshold criterion current only at
  0.96 V)."
- hilo_corner/fit/tables.py (69dd422): "the ratio to the same table's fastest-input entry, carried before, also took in
  that entry's decade-per-60-mV swing and erred 1.2-2 times more at 0.43 V, -30 C."
- hilo_corner/fit/tables.py (c2b96db): "read across a bend between training inputs 0.63 and 1.77 ns its 1.5 ns entries
  missed their allowance by up to 2.07x"; "on the unseen points' written grids this beat not-a-knot splines, which
  overshot between far-apart loads (8.5x the allowance at 1.6 V)."
- hilo_corner/fit/thresholds.py (26d34f1): "For the hvt pull-up the two part by 80 mV at -40 C (1.00 against 0.92 V)
  and 180 mV at 125 C; with the constant-current one the strong form erred up to 52 % on the pull-up's edges of inv_1
  and nand2_1 (18 % mean), with this one 4.5 % (1.6 % mean)."
- hilo_corner/grids.py (c2b96db): "max(1, r), whose kink at the lowest shipped supply interpolated badly across it (up
  to 4x the unseen-point allowance at 1.28 V), is not used."
- hilo_corner/grids.py (7218a45): "Written loads come from 16 shipped grids per cell, so they fall between training
  loads; with seven (3.3 apart for inv_1) the slowest-input, largest-load transition at 1.6 V, 55 C read 1.16x its
  unseen-point allowance from direct runs at the point itself, with eight 0.86x."
- hilo_corner/grids.py (0370320), over TRAINED_BELOW_SHIPPED: "At the top (the 10 ns family to 1.5 V), inv_1's
  cell_fall at the 3.162 ns input and the lightest load read 1.30x its allowance at 1.4 V/42.5 C (151.6 ps against
  142.4 ps): to 1.5 V, where it is 7.9 ps, that entry was positive at every node and carried in log, whose spline
  through a node so near zero swings wide between nodes; to 1.575 V, where it changes sign, it is carried per second
  of its input and holds. At the bottom (the 1.5 ns family from 1.25 V in the CI sample), buf_1's cell_rise at the
  1.5 ns input and the lightest load read 1.02x at 1.831 V/7.5 C (49.4 ps against 52.1 ps), within it from 1.1 V."
- hilo_corner/grids.py (c2b96db), training_slews: "read across a bend between training inputs 0.63 and 1.77 ns the
  1.5 ns entries missed their allowance by up to 2.07x at 1.5..1.9 V."
- hilo_corner/measure/devices.py (d6a9e23): "A sweep takes 50-90 ms against 0.2-0.3 s to load the models".
- hilo_corner/measure/pn_ratio.py (b75d299; from "Below strong inversion" 38c1135): "Measured in a first pass (tt,
  25 C): balanced Wp/Wn 5.29 at 1.8 V (strong), 41.9 at 0.70 V (moderate), 35.7 at 0.40 V (weak); inv_1's own 1.54
  leaves rise/fall at 1.98, 1.90 and 1.85 (reports/regions.md: this build's). Below strong inversion the hvt pfet
  carries 6 to 36 times less current per micrometre than the nfet at the same |VGS| = |VDS| (0.40 and 0.70 V), and
  per micrometre less the wider it is (at 0.40 V a 3.9 um pfet carries 1.7 times the current of a 0.455 um one), so
  widening it buys little: rise/fall falls from about 2 at Wp/Wn 1 to 1.6 at 6 and reaches 1 only past 30."
- hilo_corner/measure/pn_ratio.py (38c1135): "at 0.40 V and 0.70 V (25 C) rise/fall was still 1.6 at Wp/Wn = 6 and
  fell below 1 only between 27 and 60"; "Our runs measured the four loads' charge per edge over VDD at 0.73..1.34 fF
  per um (0.40 V to 1.8 V at 25 C, the most at 1.8 V and Wp/Wn 0.7)".
- hilo_corner/measure/pn_ratio.py (d6a9e23): "A bench run is 0.1-2 s against 0.2-0.3 s to load the models".
- hilo_corner/measure/windows.py (1c3ec6f): "A window sized from a pessimistic bound was 6,500-33,000 times the delay
  at 0.4 V"; "bounding the step by the ramp itself cost up to 2 million steps a run where the load is slow to charge
  and the ramp fast."
- hilo_corner/measure/windows.py (d61d97c; from "0.4 V, -40 C" bbbda5b; from "A longer window" ba449bc): "Over the
  default sample's 7,616 runs the slowest edge needed 3.4 of them (nand2_1 A rise, slowest input, 0.4 V, -40 C: delay
  plus transition within WINDOW_FILL of the window); a deck of inv_1 alone needs 6.7"; "with twenty, a 230 ps fall in
  a 626 ns window (0.75 V, 30 C) came out 8 % long, with six within 1 % of a run with a twentieth of the step."
- hilo_corner/measure/windows.py (e70573a): "a hundredth of a ramp, where a tenth took 7 % of a lone run's time
  points, all at its edge's step. With it (and measure/arcs.py's shorter lone windows) the sample's entries stay
  within 0.096 of their allowance of a step ten times finer, 0.093 before (benchmarks/deck_layout.py --reference)."
- hilo_corner/model.py (bec8a15): "The three region forms meet with steps of up to 3.6x at their boundaries (GAPS.md
  G3)".
- hilo_corner/spice/alter.py (03eebbd): "`reset` ... expands every transistor's model bins: 10 ms a run for inv_1,
  23 ms for clkbuf_8, a tenth to a fifth of an arc run."
- hilo_corner/spice/decks.py (d6a9e23): "a worker spends 0.2-0.3 CPU-seconds loading the models, so a few short runs
  (a 50-90 ms device sweep) go faster in one session than spread over many."
- hilo_corner/spice/models.py (d6a9e23): "ngspice parses all of it whatever a deck instantiates: 4.2 s a load, against
  0.3 s with only the two devices the hd cells are built of, with the same measures to the last digit ngspice prints
  (inv_1 and clkbuf_8, 1.8 V). Every worker loads the models once per deck, and a run of the tests starts a hundred
  workers."
- hilo_corner/spice/options.py (f38adce): "Below this supply, currents near threshold are nA or less (the hvt pull-up:
  0.2 nA at 0.6 V, -40 C) and need abstol 1e-16 / chgtol 1e-20. Above it those tolerances buy nothing (1.725 V, 70 C:
  same delays to 1e-5) and can stop a transient with "timestep too small" on an input source's branch (0.95 V, 80 C,
  a 1.8 ns window)".
- hilo_corner/spice/options.py (3f935d4; from ".meas reads" b428fe8): "One run holds edges 50-230x apart in speed at
  0.4 V, -40 C (the hvt pull-up against the pull-down), and .meas reads between time points: with ngspice's default
  trap and trtol 7 a 17 ms edge in a 149 s window came out 3-10 % off. Gear with trtol 1, in windows of six predicted
  output times, reads a 230 ps fall within 1.3 % of a run with a twentieth of the step (0.75 V, 30 C); reltol 1e-4 on
  top moved it 0.1 % and stopped a run at 1.25 V, 125 C with "timestep too small" at the corner of an input ramp."
- tests/cases/tiny.toml (f38adce; its third line c2b96db): "three weak supplies (under 0.49 V, the pfet's
  weak/moderate boundary at -10 C), four moderate ones (between 0.553 V, the nfet's weak/moderate boundary at -40 C,
  and 0.919 V, its moderate/strong one at -10 C) and two strong ones (above 1.12 V, the pfet's moderate/strong
  boundary at -40 C".
- hilo_corner/measure/arcs.py (d6a9e23): "An arc run takes 0.02-0.5 s against 0.2-0.3 s to load the models"
- hilo_corner/measure/arcs.py (3ac14eb): "a run's device evaluation grows ... 1.15-1.39 times per arc at 5 arcs and 1.9-2.9 at 20 against a deck of one (tran CPU time, 0.5 and 1.8 V)"
- hilo_corner/measure/arcs.py (75d5174): "one deck each of clkbuf_8, nand2_1, inv_1 and buf_1 at five (V, T), all 72 entries (alter, lone windows up to the trigger plus three |delay| + transition; every load run first, ten steps per transition), took 189 CPU s with first runs at a 1000th, 161 at a 400th and 165 at a 250th, every edge then within 0.1 of its allowance of the others"
- hilo_corner/measure/arcs.py (1b3e7dd): "inv_1's fall at 0.7 V, -26.25 C, fastest input and lightest load, 1.52 ns, read 11 % long at 1.1 steps per transition, 1.3 % at 4.3, 0.1 % at 17 ... inv_1's rise there read 2.9 % early at 32 steps, 0.4 % at 130; ten, and forty, steps per transition left it 0.57 and 0.53 of the entry allowance off, a hundred per |delay| + transition 0.095 ... clkbuf_8's fall at 0.4 V, -40 C, slowest input and heaviest load (309 ms delay, 24.8 ms transition) read its transition 0.115 of the allowance long at 10.5 steps per transition, 0.083 at 12.6 and 0.041 at 15.8, against a run at a sixteenth of that step"
- hilo_corner/measure/arcs.py (e70573a): "With three, 71 % of a lone run's steps came after the trigger (nand2_1's deck at 0.45, 1.2 and 1.8 V; 24 % along the ramp up to it): one and a half, with a hundredth of a ramp's lead-in (windows.EDGE_LEAD_IN), took 0.73 of the time points of three and a tenth, re-runs counted (200 against 273 thousand), but 0.85-0.89 of the transient CPU time (paired on one core) ... 1.25 and 1.75 took as many time points as 1.5."
- hilo_corner/verify/bench.py (c9c8466): "at a 4000th of a window sized for the slowest (clkbuf_8 at 0.775 V, -33 C) inv_1's 0.6 ns fall transition read 7.6 % long, where a run of inv_1's file alone read it within 0.2 % of the characterisation's own deck"
- hilo_corner/verify/bench.py (d6a9e23): "A bench run takes 0.1-0.5 s against 0.2-0.3 s to load the models"
- hilo_corner/verify/path.py (d6a9e23): "A chain run takes about a second against 0.2-0.3 s to load the models"
- hilo_corner/spice/runner.py (1bf5d96): "A worker loads one circuit once (0.2-0.3 s with the devices the cells use, spice/models.py)"
- hilo_corner/spice/session.py (756ab8a): "with 1 the results were bit-identical at 0.79x the CPU time"
