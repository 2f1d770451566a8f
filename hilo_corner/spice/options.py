"""Solver options per run, chosen from the supply: sky130 leakage needs tight tolerances only where it matters."""
from __future__ import annotations

# Default gmin (1e-12 S) swamps sky130 leakage below ~0.6 V at -40 C; 1e-15 is harmless at any supply.
GMIN = 1e-15
# Below this supply, currents near threshold are nA or less and need abstol 1e-16 / chgtol 1e-20.
# Above it those tolerances buy nothing (1.725 V, 70 C: same delays to 1e-5) and can stop a transient
# with "timestep too small" on an input source's branch, so ngspice's own defaults are used.
LEAKAGE_LIMITED_SUPPLY = 1.0  # volts
TIGHT = {"abstol": 1e-16, "chgtol": 1e-20}
DEFAULT = {"abstol": 1e-12, "chgtol": 1e-14}


def solver_options(vdd: float) -> dict[str, float]:
    return {"gmin": GMIN, **(TIGHT if vdd < LEAKAGE_LIMITED_SUPPLY else DEFAULT)}
