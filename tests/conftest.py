"""Shared fixtures: the build folder `make lib` filled (HILO_BUILD, default build) and its figures."""
from __future__ import annotations

from pathlib import Path

import pytest
from under_test import BUILD_DIR, SAMPLE

from hilo_corner.verify.figures import Build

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
