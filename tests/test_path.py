"""Whole path: OpenSTA with the written library against the same chain in ngspice, within 10 %."""
import os

import pytest

from under_test import SAMPLE

from hilo_corner.verify.figures import path_figures

CORNERS = [c.name for c in SAMPLE.corners]


@pytest.fixture(scope="module")
def results(build):
    return {r.corner: r for r in path_figures(build, os.cpu_count() or 1)}


@pytest.mark.parametrize("corner", CORNERS)
def test_path_delay_within_bound(results, corner):
    r = results[corner]
    detail = (
        f"{corner}: rise sta {r.sta_rise * 1e12:.1f} ps / spice {r.spice_rise * 1e12:.1f} ps ({r.error_rise:+.1%}); "
        f"fall sta {r.sta_fall * 1e12:.1f} ps / spice {r.spice_fall * 1e12:.1f} ps ({r.error_fall:+.1%})"
    )
    assert r.passes, detail
