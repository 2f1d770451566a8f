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

[shipped_median]
# Median over every entry of |ours / shipped - 1| on the shipped tt_025C_1v80 index grids; the shipped
# tables are the reference only, never an input.
plain = 0.25      # kit netlists, through the written tt_025C_1v80 Liberty
extracted = 0.10  # layout extracted with parasitics (Magic), run directly at tt_025C_1v80

[temperature]
# Celsius, both ends included. A corner outside is refused, or written only with --extrapolate and then
# marked EXTRAPOLATION in its Liberty.
range = [-40.0, 125.0]

[ci]
# The CI check (.ci/run: make test on a fresh clone, characterisation included) finishes within this
# time on this many cores. Not a timed test: the README states it and a test keeps the two equal.
minutes = 60
cores = 2
