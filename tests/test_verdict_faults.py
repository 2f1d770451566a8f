"""The verdict cases bite: each verdict fault under tests/faults/ (tests/fault_patches.py VERDICT_FAULTS), applied to a
copy of the package, fails exactly the planted cases of tests/test_verdicts.py and issue 48's case
(tests/test_verdict_terms.py) it breaks; an unpatched copy passes them all. Nothing is built or simulated."""
from __future__ import annotations

import os
import subprocess
import sys
from pathlib import Path

import pytest
from fault_patches import FAULTS, VERDICT_FAULTS, package_copy, patched_copy
from gaps import require
from under_test import SAMPLE_PATH

TESTS = Path(__file__).resolve().parent
VERDICT_TESTS = ("test_verdicts.py", "test_verdict_terms.py")


def failed_verdict_tests(package: Path, folder: Path) -> tuple[set[str], str]:
    """The failed tests of VERDICT_TESTS (file::name, parameters dropped) run with the package at `package` first on
    the path, from `folder` so that the repository's own package is not on it, and the run's output; a run of another
    package, or one that did not run, cannot judge."""
    env = {**os.environ, "PYTHONPATH": str(package), "HILO_SAMPLE": str(SAMPLE_PATH.resolve())}
    used = subprocess.run([sys.executable, "-c", "import hilo_corner; print(hilo_corner.__file__)"], cwd=folder, env=env,
                          capture_output=True, text=True)
    require(used.stdout.strip() == str(package / "hilo_corner" / "__init__.py"), f"another package ran: {used.stdout} {used.stderr}")
    done = subprocess.run([sys.executable, "-m", "pytest", "-q", "-p", "no:cacheprovider", "-rf", *(str(TESTS / n) for n in VERDICT_TESTS)],
                          cwd=folder, env=env, capture_output=True, text=True)
    require(done.returncode in (0, 1), f"the verdict tests did not run: {done.stdout[-2000:]}{done.stderr[-2000:]}")
    failed = {line.split(" ")[1].split("[")[0].split("/")[-1] for line in done.stdout.splitlines() if line.startswith("FAILED ")}
    return failed, done.stdout


def test_an_unpatched_copy_passes_the_verdict_tests(tmp_path):
    failed, output = failed_verdict_tests(package_copy(tmp_path / "copy"), tmp_path)
    assert failed == set(), output[-3000:]


@pytest.mark.parametrize("name", sorted(VERDICT_FAULTS))
def test_each_verdict_fault_fails_the_cases_it_breaks_and_no_other(name, tmp_path):
    failed, output = failed_verdict_tests(patched_copy(FAULTS / name, tmp_path / "copy"), tmp_path)
    assert failed == set(VERDICT_FAULTS[name]), output[-3000:]
