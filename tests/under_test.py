"""The build and sample the suite checks: HILO_BUILD (default build) made from HILO_SAMPLE (default the
default sample); `make test` sets both, .ci/run passes the CI sample."""
from __future__ import annotations

import os
from pathlib import Path

from hilo_corner.sample import DEFAULT_SAMPLE, load_sample

BUILD_DIR = Path(os.environ.get("HILO_BUILD", "build"))
SAMPLE_PATH = Path(os.environ.get("HILO_SAMPLE", DEFAULT_SAMPLE))
SAMPLE = load_sample(SAMPLE_PATH)
