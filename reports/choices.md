# Figures behind the README's choices

Not remade by today's code: each figure below was measured by an earlier commit's code on the sample of its day, with
the run and commit its text names where it names one (where it names none, the commit is one before 72396ea). None is
checked by a test, and none is a claim about today's code; the README states the choices without them. Today's
figures of the same kinds are made by `make report` (reports/regions.md) and `benchmarks/deck_layout.py`
(reports/deck-layout.md), each of which names its run.

The text below is the README's Choices section as it stood at 72396ea, kept whole.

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

