"""Whole path: OpenSTA with the written library against the same chain in ngspice, within 10 %."""
import os

import pytest

from under_test import SAMPLE

from hilo_corner.verify.figures import path_figures

CORNERS = [c.name for c in SAMPLE.corners]
REFERENCE = SAMPLE.reference.name


@pytest.fixture(scope="module")
def results(build):
    return {r.corner: r for r in path_figures(build, os.cpu_count() or 1)}


def _detail(r) -> str:
    return (
        f"{r.corner}: rise sta {r.sta_rise:.4g} s / spice {r.spice_rise:.4g} s ({r.error_rise:+.1%}); "
        f"fall sta {r.sta_fall:.4g} s / spice {r.spice_fall:.4g} s ({r.error_fall:+.1%})"
    )


def test_path_delay_within_bound_at_the_shipped_typical_corner(results):
    r = results[REFERENCE]
    assert r.passes, _detail(r)


def test_path_delay_within_bound_at_every_corner(results):
    failing = [_detail(results[c]) for c in CORNERS if not results[c].passes]
    assert failing == []
