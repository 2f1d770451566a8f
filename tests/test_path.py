"""Whole path: OpenSTA with the written library against the same chain in ngspice, within 10 %."""
import os

import pytest

from under_test import SAMPLE

from hilo_corner.verify.figures import path_figures
from hilo_corner.verify.path import failing_paths

CORNERS = [c.name for c in SAMPLE.corners]
REFERENCE = SAMPLE.reference.name


@pytest.fixture(scope="module")
def results(build):
    return path_figures(build, os.cpu_count() or 1)


# The verdict the planted cases of tests/test_verdicts.py and the case (tests/test_verdict_terms.py) try.
def test_path_delay_within_bound_at_the_shipped_typical_corner(results):
    assert failing_paths(results, [REFERENCE]) == []


def test_path_delay_within_bound_at_every_corner(results):
    assert len(results) == len(CORNERS)
    assert failing_paths(results, CORNERS) == []
