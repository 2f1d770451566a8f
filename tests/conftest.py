"""Shared fixtures: the build folder `make lib` filled (HILO_BUILD, default build) and its figures."""
from __future__ import annotations

import os
from pathlib import Path

import pytest
from model_points import MODEL_POINTS
from under_test import BUILD_DIR, SAMPLE

from hilo_corner.sample import Condition
from hilo_corner.verify.figures import Build
from hilo_corner.verify.model_check import direct_delays

pytest_plugins = ["pytester"]


@pytest.fixture(scope="session")
def build_dir() -> Path:
    return BUILD_DIR


@pytest.fixture(scope="session")
def sample():
    return SAMPLE


@pytest.fixture(scope="session")
def build(sample) -> Build:
    return Build(BUILD_DIR, sample)


@pytest.fixture(scope="session")
def model_check_delays(build) -> dict[tuple[Condition, str, str], float]:
    """The bench's delays at the model-check points (tests/model_points.py), run once per test process: the model
    check (tests/test_model_check.py) and the mission faults judged on it (tests/test_faults.py) read the same runs."""
    return direct_delays(build, MODEL_POINTS, len(os.sched_getaffinity(0)))
