"""Solver options per run, chosen from the supply: sky130 leakage needs tight tolerances only where it matters."""
from __future__ import annotations

# Default gmin (1e-12 S) swamps sky130 leakage below ~0.6 V at -40 C; 1e-15 is harmless at any supply.
GMIN = 1e-15
# Below this supply, currents near threshold are nA or less (the hvt pull-up: 0.2 nA at 0.6 V, -40 C) and
# need abstol 1e-16 / chgtol 1e-20. Above it those tolerances buy nothing (1.725 V, 70 C: same delays to 1e-5)
# and can stop a transient with "timestep too small" on an input source's branch (0.95 V, 80 C, a 1.8 ns
# window), so ngspice's own defaults are used.
LEAKAGE_LIMITED_SUPPLY = 0.7  # volts
TIGHT = {"abstol": 1e-16, "chgtol": 1e-20}
DEFAULT = {"abstol": 1e-12, "chgtol": 1e-14}
# One run holds edges 50-230x apart in speed at 0.4 V, -40 C (the hvt pull-up against the pull-down), and
# .meas reads between time points: with ngspice's default trap and trtol 7 a 17 ms edge in a 149 s window came
# out 3-10 % off. Gear with trtol 1, in windows of six predicted output times, reads a 230 ps fall within 1.3 %
# of a run with a twentieth of the step (0.75 V, 30 C); reltol 1e-4 on top moved it 0.1 % and stopped a run at
# 1.25 V, 125 C with "timestep too small" at the corner of an input ramp.
TRUNCATION = {"method": "gear", "trtol": 1}


def solver_options(vdd: float) -> dict[str, float | str]:
    return {"gmin": GMIN, **(TIGHT if vdd < LEAKAGE_LIMITED_SUPPLY else DEFAULT), **TRUNCATION}


def option_text(options: dict[str, float | str]) -> str:
    """name=value pairs as ngspice reads them: numbers exact (repr), words bare."""
    return " ".join(f"{name}={value if isinstance(value, str) else repr(value)}" for name, value in options.items())
