"""Deliberate test bugs kept as patches under tests/faults/, each applied to a copy of the package (never to the
package itself): the copy, or an error naming the patch when it does not apply as it stands."""
from __future__ import annotations

import shutil
import subprocess
from pathlib import Path

TESTS = Path(__file__).resolve().parent
PACKAGE = TESTS.parent / "hilo_corner"
FAULTS = TESTS / "faults"


# The fixed list: every patch under tests/faults/ and what judges it. The mission faults: the model check's arc edge
# and region (tests/test_faults.py); the limits fault: the written limits' check (tests/test_limits.py); the states
# fault: every state run in full against the arc written from them (tests/test_states.py); the netlist faults: the
# independent bench on the written file (tests/test_faults.py).
MISSION_FAULTS = {
    "vt-slope-sign-flipped.patch": ("inv_1_a", "cell_rise", "strong"),
    "strong-form-below-its-boundary.patch": ("inv_1_a", "cell_fall", "weak"),
}
LIMIT_FAULTS = ("max-capacitance-largest-crossing.patch",)
# the states fault: every state of an arc run in full against the joined arc (tests/test_states.py)
STATE_FAULT = "slowest-state-taken-as-fastest.patch"
# the netlist faults: one device of one cell run other than the kit has it, where the characterisation prepares a
# cell's netlist; judged by the independent bench, which reads the kit's netlist on its own, on that cell's arcs after
# a characterise of tests/cases/length-fault.toml (tests/test_faults.py). Patch -> the cell it hurts.
NETLIST_FAULTS = {"nand2-pull-down-length-doubled.patch": "sky130_fd_sc_hd__nand2_1"}


class FaultPatchError(RuntimeError):
    """A fault patch that does not apply to the package as it is; the message names the patch."""


def package_copy(folder: Path) -> Path:
    """A copy of the package in `folder`, the folder to put first on PYTHONPATH."""
    shutil.copytree(PACKAGE, folder / "hilo_corner", ignore=shutil.ignore_patterns("__pycache__"))
    return folder


def patched_copy(patch: Path, folder: Path) -> Path:
    """A copy of the package with `patch` applied exactly (no fuzz); the folder to put first on PYTHONPATH."""
    package_copy(folder)
    done = subprocess.run(["patch", "-p1", "--batch", "--forward", "--fuzz=0", "-d", str(folder), "-i", str(patch)], capture_output=True, text=True)
    if done.returncode != 0:
        raise FaultPatchError(f"{patch} does not apply to {PACKAGE}: {done.stdout.strip()} {done.stderr.strip()}")
    return folder
