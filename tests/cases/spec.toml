# The charter's figures: what hilo-corner must meet on sky130A / sky130_fd_sc_hd. SI units (seconds,
# farads, Celsius). hilo_corner/charter.py carries the same numbers and the gates every check uses;
# tests/test_spec.py keeps the two equal both ways, and checks the README against [ci].

[unseen_entry]
# Every entry of every table of the written Liberty at a (V, T) no fit saw, against the same deck run
# directly in ngspice: |written - reference| <= max(relative * |reference|, absolute).
relative = 0.05
absolute = 2e-12  # 2 ps: below 40 ps the absolute part is the larger allowance

[pin_capacitance]
# Each input pin's rise and fall capacitance at the unseen points against direct ngspice:
# |written / reference - 1| <= relative.
relative = 0.05

[path]
# A whole path timed by OpenSTA with our Liberty against the same netlist simulated at transistor level,
# at every corner written: |sta / ngspice - 1| <= relative, for the rising and the falling input.
relative = 0.10
# The transistor-level run's output must end each half within this fraction of the supply of a rail, else the
# run is an error, not a figure.
settled_fraction = 0.05

[shipped_median]
# Median over every entry of |ours / shipped - 1| on the shipped tt_025C_1v80 index grids; the shipped
# tables are the reference only, never an input.
plain = 0.25      # kit netlists, through the written tt_025C_1v80 Liberty
extracted = 0.10  # layout extracted with parasitics (Magic), run directly at tt_025C_1v80

[model]
# The unified logical-effort model's own delay D = tau * g at the nominal entry, from its region forms alone, per arc
# edge and region: |D / reference - 1| on average over the points in that region at most `mean`, at any at most
# `worst`; the reference is the measured delay at the training nodes (the fit) and a direct run of the bench at
# the model-check points (tests/cases/model_points.toml). The thesis's fits average 1.2..8.4 % per region.
mean = 0.10
worst = 0.25

[temperature]
# Celsius, both ends included. A corner outside is refused, or written only with --extrapolate and then
# marked EXTRAPOLATION in its Liberty.
range = [-40.0, 125.0]

[extrapolation]
# How far past the fitted grid (training supplies and temperatures) a corner may be written with --extrapolate,
# side by side: the widest of these rungs, tried narrowest first, at which every entry of every cell at the side's
# two far points is within the unseen-entry allowance of the bench; a side where the narrowest misses has margin 0
# and a corner past it is refused even with --extrapolate.
vdd_rungs = [0.0125, 0.025, 0.05]  # volts
temperature_rungs = [6.25, 12.5]   # Celsius

[function]
# Each output pin's function against the kit netlist by DC vectors: an output within `level_fraction` of the supply
# of a rail reads as that rail's logic value; one further from both is no logic level and fails.
level_fraction = 0.1

[max_capacitance]
# Each output pin's max_capacitance against the bench, driven at its inputs' max_transition: at max_capacitance the
# largest output transition within the unseen-entry allowance of default_max_transition, and at `below` times
# max_capacitance every output transition under default_max_transition.
below = 0.9

[inversion]
# hilo-corner inversion confirms each crossing the model finds by direct runs at most this far either side
# of it, in volts: the users asked for confirmation within one sweep step.
step = 0.025

[sdf]
# Our SDF delays against OpenSTA's own lookup of the same Liberty, instances and boundary:
# |sdf - opensta| <= max(relative * |opensta|, absolute).
relative = 0.02
absolute = 2e-12  # 2 ps

[two_decks]
# The verification bench and the characterisation's own deck, run on one circuit at the same entries, agree
# with an entry score (error over the unseen-entry allowance) below this: far inside the allowance.
score = 0.25

[arc_runs]
# Issue 14, against benchmarks/deck_layout.py's figures (reports/deck-layout.md): a deck per cell costs at most
# this fraction of one shared deck's CPU per table entry on the sample's arcs,
cpu_of_one_deck = 0.5
# and every entry moves by at most this fraction of its unseen-entry allowance against a ten-times-finer step.
fine_step_move = 0.1

[ci]
# The CI check (.ci/run: make test on a fresh clone, characterisation included) finishes within this
# time on this many cores. Not a timed test: the README states it and a test keeps the two equal.
minutes = 60
cores = 2
# Issue 14's figure, not the charter's: the CI sample on those cores within this, leaving room for the next
# cells. tests/test_runs.py holds reports/regions.md's measured wall time to it.
target_minutes = 45
