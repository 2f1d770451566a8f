# hilo-corner

Characterises sky130 standard cells from 0.40 to 1.95 V and -40 to 125 C with libngspice, fits the unified
logical-effort model in its three regions (weak, moderate, strong inversion) to our own runs, reports per arc
the supply where delay's temperature dependence flips, and writes Liberty per (V, T) corner,
a Verilog specify model and SDF — each checked against direct ngspice, OpenSTA, Yosys and the kit's
shipped tables.

## Quick start

On a fresh machine of this project's kind (see below), two commands:

    make lib
    make test

`make lib` creates `.venv`, installs the project with every Python package pinned (`constraints.txt`),
checks the tools (`hilo-corner tools`: each missing one is named with what to install, before any work),
characterises the default sample (`config/spine.toml`: 22 supplies x 8 temperatures, 7 input transitions (19 from
1.1 V up, 13 above 1.575 V) x 8 loads per arc; a run of both edges at the lightest and heaviest load of each input transition, then a run of each
edge alone; `reports/regions.md` section 9 gives its runs and CPU time for the commit and sample the report names), measures how far past its grid each side
may be extrapolated (`hilo-corner margins`, where the sample sets `measure_margins`) and writes every model under `build/`.
`make test` does the same if needed and runs the
pytest suite in two processes (pytest-xdist, each given whole test files; `make test TEST_WORKERS=0` runs it in
one). The CI check (`.ci/run`) first installs missing system packages with `.ci/install-system`,
then runs `make test SAMPLE=config/ci.toml BUILD=build-ci` on two of the machine's cores (a smaller grid that still reaches the three
regions and every check, sized for 2 cores within the hour, with little to spare: see below), judges its own wall time (`tests/ci_time.py`) and prints `GAPS.md`.
`make report` regenerates `reports/regions.md` from the build, naming the commit that wrote it and the sample it is of (fingerprint and cells: `tests/test_report_current.py` fails while the committed report is of another sample than `config/spine.toml` as it stands) (with the model check at `tests/cases/model_points.toml`); `make samples` refreshes the two committed
Liberty samples under `samples/` (`<corner>__<cell>.lib`), which a test checks against direct ngspice runs.

### What the machine needs

| what | why | where it comes from |
|---|---|---|
| `PDK_ROOT` set, holding `sky130A` with `sky130_fd_sc_hd` | models, cell netlists, layouts, shipped header | the machine image; never guessed: unset, empty, or missing one of `sky130A`'s model library, `spinit`, `sky130_fd_sc_hd` netlist and typical Liberty, every command stops before any work and says so, naming `PDK_ROOT` |
| ngspice 45 built as a shared library (`libngspice.so.0`) | every simulation (one session per worker) | the image (`/usr/local/lib`); Debian's `libngspice0` is 44 and is refused by name |
| Magic 8.3 | layout extraction with parasitics | the image; no Debian package here |
| OpenSTA (`sta`) | reading and timing the written Liberty, SDF and netlists | the image; Debian's `opensta` is from 2019 |
| Yosys, Icarus Verilog (`iverilog`) | mapping with `abc -liberty`; gate-level simulation in the tests | the image, else Debian's `yosys`, `iverilog` |
| Python >= 3.11 with `venv`, `make` | the tool and its build | the image, else Debian's `python3-venv`, `make` |

`.ci/run` installs from Debian whatever of these is missing and has a Debian package, then runs
`make test`; it needs nothing in `HOME`.

### Running

Every command is `.venv/bin/hilo-corner` (or a `make` target). Runs show progress on stderr per phase (device
sweeps, extraction, arcs, fitting, whole paths): done/total, from cache, failed, rate and time left, a live
line on a terminal and a line every 5 s in a log. One `characterise` runs per build folder at a time
(`build/characterise.lock`; a second one waits and says for whom). The lock is a `flock`, which ends with its
holder however it ends: a lock file naming a process that no longer exists is taken over at once, and its
holder empties it as it ends. Each run's result is cached as it arrives. Ctrl-C (SIGINT to the whole process
group, as a terminal sends it) or SIGTERM to the `hilo-corner` process stops a command at any moment: the
worker processes ignore SIGINT and the main process owns it, kills its workers (in every thread's pool), ends
the progress line of a phase under way with "stopped after", prints `hilo-corner: interrupted by SIGINT` (or
SIGTERM) and exits with 130 (143); a second such signal while it stops is ignored. A worker that dies under a
run (killed, out of memory) is an error naming the phase, never a wait. A run interrupted or killed part-way
resumes with every finished point from the cache; a cache entry that does not read back is named, deleted and
run again; a `model.json` that does not read back is refitted. Every file is written to a temp file beside it
and renamed into place, and make deletes a target whose recipe failed (`.DELETE_ON_ERROR`).

    .venv/bin/hilo-corner tools
    .venv/bin/hilo-corner --build build characterise --jobs 2
    .venv/bin/hilo-corner --build build liberty --cell sky130_fd_sc_hd__inv_1 --vdd 1.7 --temp 100 -o inv_1.lib
    .venv/bin/hilo-corner --build build inversion --csv   # supply where delay(125 C)/delay(-40 C) crosses 1, per arc edge
    .venv/bin/hilo-corner --build build margins           # how far past the grid --extrapolate may write, per side
    .venv/bin/hilo-corner --build build model --vdd 0.5 --temp -20   # the model's own region, 1/g and D per arc edge

The charter's figures (every check's bound, the temperature range) are in `tests/cases/spec.toml`, each
with a comment; `hilo_corner/charter.py` holds them in code and `tests/test_spec.py` keeps the two equal.
The CI check must finish within 60 minutes on 2 cores, characterisation included. With pytest in two processes it
ends within the hour, but with only minutes to spare, so GAPS.md keeps G58 with its measured runs until quiet runs
meet it with margin. `.ci/run` runs on two of the machine's cores and, after the tests, judges its own wall time against
`[ci]` (`tests/ci_time.py`): a figure missed that GAPS.md does not list fails it, and a run on other cores than the
specification's cannot be judged and fails.

## What is written (build/)

| file | what |
|---|---|
| `model.json` | device thresholds, per-arc fits, pin capacitances (SI units), extrapolation margins |
| `lib/<corner>/<cell>.lib` | one Liberty per corner and cell (`hilo-corner liberty`) |
| `lib/<corner>.lib` | the corner's cells merged by make (`hilo-corner merge`) |
| `verilog/<corner>.v` | Verilog cell models with `specify` path delays, each its arc's middle table entry; the file states the corner, supply pins, thresholds and derate in its header and each path's input transition and load on its line |
| `decoder/<corner>.v`, `.sdf` | `tests/cases/decoder2to4.v` mapped by Yosys `abc -liberty`, and its SDF |
| `cache/` | measurements keyed by SHA-256 of the rendered deck with every file it includes (netlists; the model library's section and its includes) by content instead of path, the spinit file, the library's own ngspice version and the solver options: a build folder copied elsewhere keeps its cache |

Corners are named in the kit's style, one name for each (V, T): as the kit spells them where the supply has at
most two decimals and the temperature is whole (`tt_025C_1v80`, `tt_n40C_1v56`), otherwise with every decimal of
each value, the temperature's after a `p` (0.434 V and -30.4 °C: `tt_n30p4C_0v434`; 7.5 °C: `007p5C`). Two
corners that differ in either value get different library, `operating_conditions` and file names, so OpenSTA
reads any two written corners in one run; a sample that lists one corner twice, or one whose name is too long for
a file name, is refused. The process part is always `tt`, whatever the sample's `process`. A corner outside the fitted range (the
sample's training supplies and temperatures) is refused unless `--extrapolate` is given, and past the model's
margin on that side always. The margins are measured side by side (supplies below and above the grid,
temperatures below and above it) by `hilo-corner margins`, which `make lib` runs where the sample says
`measure_margins = true`: the rungs of `[extrapolation]` in `tests/cases/spec.toml` are tried narrowest first, every
entry of every cell written at the side's two far points and measured by the verification bench, and the margin is
the last rung that holds (0 where the narrowest does not). A grid corner past both axes is admitted only where its
own far point holds. A model whose margins were not measured extrapolates nothing. The margins and what was measured
are stored in `model.json`, named in every refusal past them, given in the report's section (h) and in each
extrapolated Liberty's first comment. An extrapolated corner is marked `EXTRAPOLATION` in the Liberty's first
comment and inside its `operating_conditions`, by the suffix `_extrapolated` on the library name (kept by
`merge`), and in the header of the Verilog and the SDF.

Every input is checked before any work: the sample TOML whole (file and key named), each numeric
option (finite; supply above 0 V, temperature above -273.15 °C, `--jobs` 1..cores) and each output
path. A refusal prints `hilo-corner: <message>` and exits 2; outputs are written to a temp file beside
the target and renamed into place, so nothing is left half-written.

## Layout (data flows one way)

| package | role |
|---|---|
| `hilo_corner/charter.py` | the charter's bounds and the pass/fail gates every fit and check uses (`tests/cases/spec.toml` in code) |
| `hilo_corner/kit.py` | finds the kit; reads the shipped Liberty header (units, thresholds, derate, grids) |
| `hilo_corner/tools.py` | the programs and library the flow calls, checked before any work |
| `hilo_corner/files.py`, `progress.py` | atomic writes and the build lock; progress lines on stderr |
| `hilo_corner/spice/` | libngspice session (ctypes), deck rendering and hashing, solver options, cached worker pool (`pool.py`: workers deaf to Ctrl-C, killed when the run stops) |
| `hilo_corner/decks/*.sp.j2` | SPICE deck templates (jinja2) |
| `hilo_corner/measure/` | device threshold and on-current sweeps, arc tables and pin capacitance, the inverter P/N ratio that balances rise and fall per region (`pn_ratio.py`), the cells' functions and arc senses against DC runs of the netlist (`functions.py`) |
| `hilo_corner/extract/` | Magic extraction of the layout with parasitics |
| `hilo_corner/fit/`, `model.py` | unified logical-effort fits (`logical_effort.py`), the tables they carry (`tables.py`), inversion-region boundaries in supply per device and temperature (`regions.py`), the model |
| `hilo_corner/writers/` | Liberty, Verilog, SDF |
| `hilo_corner/verify/`, `tcl/` | lint, OpenSTA and Yosys runners, comparisons, figures, the written Verilog run in ngspice (`verilog_check.py`), the temperature-inversion supply per arc edge (`inversion.py`, `hilo-corner inversion`) and its printed rows' check (`inversion_check.py`), the extrapolation margins per side (`margins.py`, `hilo-corner margins`) |
| `benchmarks/` | `interval_scan.py`: every written entry at the centre of each cell of the training grid against the bench, the left-out boxes a sample needs; `deck_layout.py`: CPU seconds per table entry of the arc runs, one shared deck against a deck per cell, on the sample's arcs or the mission's 75 sensitising states, and how far each moves from a finer step |

## Choices

Each choice with one line of why. The measurements behind them were made by earlier commits' code and are kept,
each with the run and commit its text gave, in `reports/choices.md`, which says they are not remade by today's code.

- **libngspice through plain ctypes**, not InSpice: the few calls we need (`ngSpice_Init`,
  `ngSpice_Command`, the print callback) are thin, and InSpice >= 1.6 does not import on Python 3.11.
  One circuit is loaded per worker process. Arc decks are written in numbers, and each point is reached from
  the last by `alter` of the sources and loads that differ, `option` for temperature and solver options, and
  its `.meas` lines run as `meas` commands after the analysis (`spice/alter.py`): ngspice's `reset`, which
  `alterparam` needs, expands every transistor's model bins again on every run, and the altered runs measure what
  batch ngspice measures on each point's own deck, to every printed digit (tests/test_alter.py). The verification
  bench and the whole-path deck are written the same way; the device sweeps and the P/N ratio, whose transistor
  widths pick model bins, keep `.param` and go through `alterparam` + `reset`; each worker sets `OMP_NUM_THREADS=1`
  and `OMP_WAIT_POLICY=passive` before loading the library (libngspice links OpenMP, whose spinning idle threads
  slow every other worker).
- **Decks load only the devices the cells are built of** (`spice/models.py`): the sample's process section
  of the kit's combined model library, written again with the kit's files named by absolute path, but its file
  of transistor subcircuits (every sky130 device) cut to the subcircuits the kit's cell netlist instantiates, which
  loads many times faster, and the runs measure the same to every digit ngspice prints (tests/test_models.py). The
  cut files are named by their content and written under the system's temporary folder
  (`$TMPDIR/hilo-corner-models`), outside the repository; they are made again whenever a kit file they come from
  changes.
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
  only below 0.7 V, where currents are leakage-sized (higher up they can stop a run with "timestep too small");
  gear and trtol 1 everywhere, because one run holds edges of very different speeds at the lowest supply. They are
  set before each run (a `reset` restores the loaded deck's options).
- **Windows from a predicted output time** (`measure/windows.py`): C·V/I of the inverter's devices from our
  on-current sweep, so a run at 0.4 V costs about what a 1.8 V run costs; every output edge is checked to end
  well inside its window.
- **One deck per cell** (`measure/arcs.py`, `decks/arc_transient.sp.j2`): a deck holds the arcs of one netlist
  subckt (a cell or its extracted layout, at most four sensitising states to a deck). When every arc of the
  sample shared one deck, each run carried every cell's devices and the step of the fastest edge in any of them,
  and a run's cost grew with the arcs in its deck (`benchmarks/deck_layout.py`, reports/deck-layout.md). A deck's
  window is sized for its own cell's loads, and a deck that fails is named after the others have run, so their runs
  stay cached. Few decks run one after another on every worker; from four per worker on, each deck gets one worker
  and the costliest start first, so the models load once per worker and deck.
- **Steps sized to each measured edge** (`measure/arcs.py`): at each (V, T) and input transition the lightest
  and heaviest loads run both input edges at a step of a 400th of their window, to find each edge and to time
  those they can; each edge's delay and transition at the loads between are predicted from those two in
  proportion to load. Every predicted edge, and every edge timed at a step above a fifteenth of its measured
  transition or a hundredth of its |delay| + transition, runs alone, in a window of a hundredth of its ramp, its
  ramp up to the trigger threshold and one and a half times its measured or predicted |delay| + transition after it
  (the rest of a slow ramp is not run: each of its steps costs as much as one of the edge), at such a step; again
  from what it measured, at most twice, until its step holds and its output is over before the run stops. A run
  that stops before its output crosses its last threshold answers with the outputs' end voltages alone and runs
  again three times longer (a load between the anchors can be slower than its prediction). Pin capacitance is the
  mean input charge of the entries that ran both edges. The window is sized for the slower edge from a prediction,
  and `.meas` reads a crossing between time points, so the step is set by the edge, not by the window. How far the
  rule's entries move against a ten-times-finer step, and what the arc runs cost per entry against one deck of every
  arc, are measured by `benchmarks/deck_layout.py --reference` (reports/deck-layout.md, which names its run); where
  either misses the specification's `[arc_runs]` figures it stands in GAPS.md.
- **Tables: the model times a measured ratio, carried in log** (`fit/tables.py`). Each entry's ln(measured/D),
  D the arc edge's three-region logical-effort delay, is kept at every training node and joined by cubic
  splines in V and T; D itself enters between nodes through its node values (its region forms meet with steps
  that would otherwise show in every table), and past the grid's edge D alone extrapolates. Entries that change
  sign carry their delay per second of input transition instead. Corner grids come from the nearest shipped file,
  stretched below 1.28 V (`grids.py`). Written loads are read from the training grid by monotone cubics in load.
  Input transitions are never interpolated: the training index_1 is every index_1 value of every shipped file
  (the kit ships three families: 10 ps..1.5 ns, ..5 ns and ..10 ns), normalised by the very stretch a written
  corner takes (1 at and above 1.28 V, a smooth function of the corner's delay ratio below it), so every written
  input transition is a training one. Tables bend sharply along input transition (a light load's delay is a small
  difference of two large times once the output switches mid-ramp), so reading across such a bend from training
  inputs far apart misses. The lowest-supply files' input transitions are trained at every supply; those that only
  corners from 1.28 V up write are trained from 1.08 V up (`grids.TRAINED_BELOW_SHIPPED`: a sample must hold a
  supply there) to the first training supply at least 0.15 V above the highest supply where corners write each,
  each row of a table joined over its own supplies. Each written Liberty says so in its first comment.
- **Arcs from the function** (`logic.function_arcs`, `measure/arcs.py`): every output and input it depends on,
  with every sensitising state (the other inputs' values under which the output follows it) and their sense, held
  to the shipped file's arc list (structure only); before any arc runs, characterise checks each cell's function on
  every input vector by DC runs of the kit netlist, at the strong reference and at the four corners of the training
  grid, and each arc's sense against those runs, and stops naming the cell, vector and (V, T), or pin and state,
  where they disagree (a2111oi_1 reaches no logic level at 0.4 V, -40 C, so it is not in the default sample). A
  non-unate input is refused by name (one timing group per sense is not built yet).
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
  beside the cut model library. Cells with no fingers run on the kit's own netlist. The independent bench reads
  the kit's netlist and joins fingers with a reader of its own (`verify/kit_netlist.py`), nothing of
  `spice/cells.py`, so a device the characterisation runs wrong shows there as a wrong value.
- **buf_1 is in the sample** because Yosys's `abc -liberty` refuses a library of inv_1 and nand2_1
  alone ("Library with only 2 cell classes cannot be used") and aborts without a buffer.
- **Training supplies close together at the bottom** (`config/spine.toml`): delay moves by a decade per
  60-80 mV there, and the hvt pull-up's weak region spans only a few tenths of a volt at the coldest. Higher up
  they are 75 mV apart: there corners write the slowest shipped inputs (up to 10 ns), whose delays are small
  differences of two large times, which a wider spacing joined past their allowance.
- All named packages (numpy, scipy, lmfit, matplotlib, liberty-parser, jinja2, pytest, pytest-xdist) are served
  by PyPI here.

## What is not met, and what is checked how

`GAPS.md` is the one list of what is not met: a figure the project claims but misses (its test runs as a strict
xfail tied to the row), an entry left out of what is written (below), and every cell and item the mission names
that is not built yet, with what stands in for it today. `tests/cases/mission.toml` lists the mission's cells and
items; `tests/test_mission.py` fails when one is neither built (a probe per item reads the default sample, the
kit's files for its cells, the build and the reports) nor a row, and when a row names one that is built.

Accuracy gates (every written entry at the unseen points, the sample's `checked_nodes` and its `checked_between`
points, at least one in each grid family a written corner may copy, pin capacitance, whole paths, the shipped-table
medians) are plain tests: a miss fails CI. The checked points put one inside every supply interval and every
temperature interval of the training grid, the first and last of each axis included (`tests/test_gate_coverage.py`,
which also plants a table written wrong in each interval in turn, a patch applied to a copy, and requires the gate
to fail by value there). A `checked_between` point is written by the gate itself (every cell, the left-out rows cut)
and is neither characterised nor written as a corner. Each gate's verdict over several items is one function the gate test calls
(`verify/figures.py` `failing_entries` over points, cells, arcs, table kinds and entries, `failing_capacitances`
over points, pins and edges, `ShippedFigure.passes`; `verify/path.py` `failing_paths` over corners, each holding
on its rising and its falling input edge), and `tests/test_verdicts.py` tries the same functions on planted inputs:
one item just past its limit on either side, the rest just inside, must fail, and all just inside must pass; a
point or corner without a result is an error, never a pass. What the model cannot carry is left out of what is written, by name:
a sample's `left_out` entry cuts one arc's timing group inside a (V, T) box (but at a training node inside it,
where the table is the measured one), its index_1 (and the related pin's `max_transition`) stopping short of the
rows that miss; the timing group says so in a comment, the report lists
it, and its GAPS.md row gives the measured error, with a strict xfail that writes the rows anyway and measures
them at the point the entry names (`measured_at`), else at the unseen points inside its box. The CI sample's boxes
come from `benchmarks/interval_scan.py`, which writes every cell with nothing cut at the centre of every cell of the
training grid (each supply interval times each temperature interval) and at given points, benches every entry,
and names each timing group over its allowance with the first row that misses (`reports/interval-scan-ci.md`, the
run the boxes were read from): a box covers each grid cell whose centre, or a scanned point inside it, missed. A
centre stands for its grid cell because a spline errs most between nodes, but no more than the centre and the
listed points was run, so a miss elsewhere inside a grid cell that held at its centre is not excluded. The default
sample's grid has not been scanned: its boxes stand on misses measured at its unseen points, its checked points do
not reach every interval yet, and the misses issue 54's case found on it (`shared/cases/c-unseen-points`) are not
left out yet (GAPS.md G63, G64).

Planted faults are deliberate test bugs kept in the tests, never in the tool, and run on every build
(`tests/test_faults.py`, a fixed list in `tests/fault_patches.py`): the Liberty-file mutations
(`tests/liberty_faults.py`: rise and fall swapped, the timing sense flipped, a capacitance x1000, the time and
capacitance units restated); the mission faults, each a patch under `tests/faults/` whose first lines say what it
breaks, applied to a copy of the package and refitted from the build's measurements (`tests/fault_refit.py`, no
new runs); and the netlist fault, one transistor's length doubled (nand2_1's A-input pull-down at twice the kit's
length where the characterisation prepares the netlist its arcs run on), a patch applied to a copy that
characterises `tests/cases/length-fault.toml` (tiny's grid with nand2_1, from a copy of the tiny build's cache,
so only nand2_1's arcs run, once unpatched as the control and once with the fault) and writes its checked node.
The independent bench must catch each Liberty mutation by value on the arc or pin it hurts, every other arc and
pin holding; a mission fault moves no written entry inside the fitted range (there an entry does not depend on
the region forms), so the model check must catch it by value on the arc edge and region it hurts; the netlist
fault must put every arc of nand2_1 over its allowance against the bench, which reads the kit's netlist on its
own, with inv_1 holding, and without the patch every cell must hold. The verdict faults (the whole-path verdict passing on either input
edge, an unseen point's worst entry taken as its least) must each fail exactly the planted cases they break
(`tests/test_verdict_faults.py`, no build needed).

The written Verilog is checked by value in ngspice (`hilo_corner/verify/verilog_check.py`,
`tests/test_verilog_check.py`), since neither OpenSTA nor Yosys times a specify block. The check reads only the
Verilog file, strictly: the corner, the supply pins' levels, the delay and slew thresholds and the slew derate its
header states, each module's ports and `assign`, and each specify line's pins, polarity, (rise, fall) pair and the
input transition and load the line states. It runs each path at that point with the verification bench's deck and
runner against the kit netlist (side inputs at each state the `assign` gives for the polarity, the slowest judged, as
the characterisation writes it) and holds each number to the run of its own output edge (Verilog's pair is output
rise, output fall) within the unseen-entry allowance, at every unseen corner outside the left-out boxes; one number
outside fails. A line or stated value it cannot read or lacks, or a path the `assign` needs that the file lacks, is an
error. The planted Verilog fault (`tests/faults/`: rise and fall swapped in the writer, applied to a copy and written
from the build's measurements) must fail by value on every path whose rise and fall differ by more than their
allowance, and a factor of 2 on one delay or a flipped polarity on that path alone; issue 47's case
(`shared/cases/c-verilog-specify`) holds the CI corner's pairs to independent batch-ngspice delays.

The model is checked as a model too (`hilo_corner/verify/model_check.py`, `tests/test_model_check.py`): its own
delay D at the nominal entry, from the region forms alone (`hilo-corner model --vdd V --temp T`), against the
bench's run of that entry at the points of `tests/cases/model_points.toml`, per arc edge and region or boundary
band, held to the specification's `[model]` bound; each that holds is a gate, each that misses a row of GAPS.md.

The temperature-inversion rows are checked as printed (`hilo_corner/verify/inversion_check.py`,
`tests/test_inversion_check.py`). `hilo-corner inversion` finds each crossing in the model and confirms it with the
verification bench (its own deck and its own reader of the kit's netlist, nothing of the characterisation's) at the
row's stimulus at -40 and 125 C, one step (25 mV) below and above; the CSV states the stimulus and supplies to the
last digit. The check reads `inversion --csv` back and runs the bench at what each row states, its own edge and
entry, with the charter's temperatures: a crossing must hold the hot delay on the side its `hot_slower_above` says
a step either side of it and its printed ratios within the delays' entry allowances; a "none" row must hold its
model ratio at each end of the range on the same side of 1, within the same allowances (between the ends nothing is
run); every model crossing must be confirmed and every arc edge and entry printed once. A crossing stated two steps
off, a fifth of a step past one step from issue 58's independent crossing, hot and cold exchanged, a ratio doubled,
a row removed, doubled or garbled each fail; the planted fault (`tests/faults/`: each row printed under the other
edge's name) must fail by value on every row of inv_1, and issue 58's case (`shared/cases/c-inversion-edge`) holds
the printed crossings and ratios to independent batch-ngspice sweeps.

The written limits and functions are checked by value too (`verify/limits.py`, `verify/functions.py`): at every
unseen point each output pin is driven at its inputs' `max_transition` into its `max_capacitance`, where the largest
output transition of its arcs and edges must meet `default_max_transition` within the entry allowance and, at
`[max_capacitance] below` of it, every one stay under it; and every function is run on every input vector by DC runs
of the kit netlist. max_capacitance is set by the written input transitions only (a left-out row does not set it).
