"""The build and sample the suite checks: HILO_BUILD (default build) made from HILO_SAMPLE (default the
default sample); `make test` sets both, .ci/run passes the CI sample."""
from __future__ import annotations

import os
from pathlib import Path

from hilo_corner.sample import DEFAULT_SAMPLE, Condition, Sample, load_sample

BUILD_DIR = Path(os.environ.get("HILO_BUILD", "build"))
SAMPLE_PATH = Path(os.environ.get("HILO_SAMPLE", DEFAULT_SAMPLE))
SAMPLE = load_sample(SAMPLE_PATH)
# Every cell a sample under config/ holds, with its related pins: what the suite counts arcs by.
SAMPLE_ARCS = {
    "sky130_fd_sc_hd__inv_1": ("A",), "sky130_fd_sc_hd__nand2_1": ("A", "B"), "sky130_fd_sc_hd__buf_1": ("A",),
    "sky130_fd_sc_hd__clkbuf_8": ("A",), "sky130_fd_sc_hd__nand4b_4": ("A_N", "B", "C", "D"),
    "sky130_fd_sc_hd__a2111oi_1": ("A1", "A2", "B1", "C1", "D1"),
}


def inside_a_cut(sample: Sample, corner: Condition) -> bool:
    """The corner lies in a left-out box of the sample: some timing group is cut there."""
    return any(cut.inside(corner) for cut in sample.left_out)


def outside_every_cut(sample: Sample) -> Condition:
    """The first unseen point outside every left-out box: there every arc writes its whole tables."""
    return next(c for c in sample.unseen if not inside_a_cut(sample, c))
