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
# fault: every state run in full against the arc written from them (tests/test_states.py); the Verilog fault: the
# Verilog check in ngspice (tests/test_verilog_check.py); the netlist faults: the independent bench on the written
# file (tests/test_faults.py); the inversion fault: the printed inversion rows' check (tests/test_inversion_check.py).
MISSION_FAULTS = {
    "vt-slope-sign-flipped.patch": ("inv_1_a", "cell_rise", "strong"),
    "strong-form-below-its-boundary.patch": ("inv_1_a", "cell_fall", "weak"),
}
LIMIT_FAULTS = ("max-capacitance-largest-crossing.patch",)
# the states fault: every state of an arc run in full against the joined arc (tests/test_states.py)
STATE_FAULT = "slowest-state-taken-as-fastest.patch"
# the verdict faults: the planted verdict and worst-value cases and issue 48's case (tests/test_verdict_faults.py), each
# with the tests it must fail
VERDICT_FAULTS = {
    "path-verdict-either-edge.patch": (
        "test_verdicts.py::test_a_path_with_one_edge_just_past_the_bound_fails_and_the_other_edge_cannot_save_it",
        "test_verdicts.py::test_one_corner_just_past_on_one_edge_among_passing_ones_fails_the_path_verdict",
        "test_verdict_terms.py::test_each_planted_path_gets_the_cases_verdict",
        "test_verdict_terms.py::test_each_planted_set_of_corners_gets_the_cases_verdict",
    ),
    "worst-entry-taken-as-least.patch": (
        "test_verdicts.py::test_the_worst_entry_is_the_largest_over_its_allowance_in_either_order",
        "test_verdict_terms.py::test_the_worst_entry_is_the_cases_in_both_orders",
    ),
}
# the Verilog fault: the written Verilog's specify pairs run in ngspice (tests/test_verilog_check.py)
VERILOG_FAULT = "verilog-rise-fall-swapped.patch"
# the netlist faults: one device of one cell run other than the kit has it, where the characterisation prepares a
# cell's netlist; judged by the independent bench, which reads the kit's netlist on its own, on that cell's arcs after
# a characterise of tests/cases/length-fault.toml (tests/test_faults.py). Patch -> the cell it hurts.
NETLIST_FAULTS = {"nand2-pull-down-length-doubled.patch": "sky130_fd_sc_hd__nand2_1"}
# the inversion fault, issue 58's break: each printed inversion row under the other edge's name, judged by the printed
# rows' check against the bench (tests/test_inversion_check.py)
INVERSION_FAULT = "inversion-edge-names-swapped.patch"
# the band fault: tables of corners inside one supply or temperature interval written from its upper node; the
# accuracy gate must fail by value at a checked point inside each interval (tests/test_gate_coverage.py)
BAND_FAULT = "band-written-from-its-upper-end.patch"
# every patch under tests/faults/, each judged by what its list above names
EVERY_FAULT = (*MISSION_FAULTS, BAND_FAULT, *LIMIT_FAULTS, STATE_FAULT, *VERDICT_FAULTS, VERILOG_FAULT, *NETLIST_FAULTS, INVERSION_FAULT)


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
