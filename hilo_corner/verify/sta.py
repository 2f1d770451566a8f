"""Run OpenSTA on a script and keep what it said: sta exits 0 even after Warning and Error lines."""
from __future__ import annotations

import os
import subprocess
from dataclasses import dataclass
from pathlib import Path

# Tcl scripts live in the source tree (editable install); one place for every caller.
TCL_DIR = Path(__file__).resolve().parent.parent.parent / "tcl"
READ_CHECK = TCL_DIR / "read_check.tcl"


@dataclass(frozen=True)
class StaResult:
    warnings: list[str]
    errors: list[str]
    output: str

    def edges(self) -> dict[tuple[str, str], tuple[float, float]]:
        """(from pin, to pin) -> (rise, fall) seconds, from read_check.tcl's HILO_EDGE lines."""
        found = {}
        for line in self.output.splitlines():
            if line.startswith("HILO_EDGE "):
                _, source, sink, _sense, rise, fall = line.split()
                found[(source, sink)] = (float(rise) * 1e-9, float(fall) * 1e-9)
        return found


def run_sta(script: Path, env: dict[str, str], sta: str = "sta") -> StaResult:
    """env is added to the current environment; both streams are searched, as sta uses either."""
    done = subprocess.run(
        [sta, "-no_init", "-exit", str(script)],
        env={**os.environ, **env}, capture_output=True, text=True,
    )
    output = done.stdout + done.stderr
    lines = output.splitlines()
    errors = [line for line in lines if "Error" in line]
    if done.returncode != 0 and not errors:
        errors.append(f"sta exited with {done.returncode}")
    return StaResult([line for line in lines if "Warning" in line], errors, output)


def read_check(
    liberty: list[Path], netlist: Path | None = None, top: str | None = None, sdf: Path | None = None,
    input_transition: float | None = None, output_load: float | None = None,
) -> StaResult:
    """tcl/read_check.tcl with its environment filled in; transition in seconds, load in farads."""
    env = {"HILO_LIBERTY": " ".join(str(p) for p in liberty)}
    if netlist is not None:
        env |= {"HILO_VERILOG": str(netlist), "HILO_TOP": top or ""}
    if sdf is not None:
        env["HILO_SDF"] = str(sdf)
    if input_transition is not None:
        env["HILO_INPUT_TRANSITION"] = repr(input_transition * 1e9)
    if output_load is not None:
        env["HILO_OUTPUT_LOAD"] = repr(output_load * 1e12)
    return run_sta(READ_CHECK, env)
