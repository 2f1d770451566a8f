"""Solver options per run, chosen from the supply: sky130 leakage needs tight tolerances only where it matters."""
from __future__ import annotations

# Default gmin (1e-12 S) swamps sky130 leakage below ~0.6 V at -40 C; 1e-15 is harmless at any supply.
GMIN = 1e-15
# Below this supply, currents near threshold are nA or less (the hvt pull-up, cold) and need abstol 1e-16 /
# chgtol 1e-20. Above it those tolerances buy nothing (the delays come out the same) and can stop a transient with
# "timestep too small" on an input source's branch, so ngspice's own defaults are used.
LEAKAGE_LIMITED_SUPPLY = 0.7  # volts
TIGHT = {"abstol": 1e-16, "chgtol": 1e-20}
DEFAULT = {"abstol": 1e-12, "chgtol": 1e-14}
# One run holds edges far apart in speed at 0.4 V, -40 C (the hvt pull-up against the pull-down), and .meas
# reads between time points: the default trap integration (trtol 7) read a slow edge's crossing several percent
# off; gear with trtol 1, in windows of six predicted output times, reads it as a run with a twentieth of the step
# does. reltol 1e-4 on top barely moved it and stopped a hot run with "timestep too small" at the corner of an
# input ramp.
TRUNCATION = {"method": "gear", "trtol": 1}


def solver_options(vdd: float) -> dict[str, float | str]:
    return {"gmin": GMIN, **(TIGHT if vdd < LEAKAGE_LIMITED_SUPPLY else DEFAULT), **TRUNCATION}


def option_text(options: dict[str, float | str]) -> str:
    """name=value pairs as ngspice reads them: numbers exact (repr), words bare."""
    return " ".join(f"{name}={value if isinstance(value, str) else repr(value)}" for name, value in options.items())
