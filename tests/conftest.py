"""Shared fixtures: the build folder `make lib` filled (HILO_BUILD, default build) and its figures."""
from __future__ import annotations

import os
from pathlib import Path

import pytest

from hilo_corner.sample import load_sample
from hilo_corner.verify.figures import Build

BUILD_DIR = Path(os.environ.get("HILO_BUILD", "build"))


@pytest.fixture(scope="session")
def build_dir() -> Path:
    return BUILD_DIR


@pytest.fixture(scope="session")
def sample():
    return load_sample()


@pytest.fixture(scope="session")
def build(sample) -> Build:
    return Build(BUILD_DIR, sample)
