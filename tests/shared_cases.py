"""The issues' cases: each lives in shared/cases/<name>/case.toml beside the repository (its inputs and known
answers, written by whoever filed the issue). A test that runs a case reads it here; a case that is not there fails
the test by name, since a check that cannot run is never a pass."""
from __future__ import annotations

import os
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
# CI lays shared/ beside the clone; HILO_SHARED names another place.
SHARED = Path(os.environ.get("HILO_SHARED", ROOT.parent / "shared"))


class MissingCase(RuntimeError):
    """An issue's case is not where CI lays it: the test that runs it cannot judge and fails."""


def shared_case(name: str) -> dict:
    """The parsed case.toml of shared/cases/<name>, or MissingCase naming the file."""
    path = SHARED / "cases" / name / "case.toml"
    if not path.is_file():
        raise MissingCase(f"{path}: the issue's case is not there (set HILO_SHARED to the folder holding cases/)")
    return tomllib.loads(path.read_text())
