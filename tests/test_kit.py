"""Kit discovery and the shipped header we must match."""
import subprocess
import sys

import pytest

from hilo_corner.kit import KitError, find_kit, read_liberty_header


def test_unknown_kit_is_refused_by_name_and_nothing_is_written(tmp_path):
    build = tmp_path / "build"
    done = subprocess.run(
        [sys.executable, "-m", "hilo_corner.cli", "--build", str(build), "characterise", "--kit", "nokit"],
        capture_output=True, text=True,
    )
    assert done.returncode == 2
    assert "unknown kit 'nokit'" in done.stderr
    assert not build.exists()


def test_unknown_kit_raises():
    with pytest.raises(KitError, match="nokit"):
        find_kit("nokit")


def test_shipped_header_units_thresholds_and_grids():
    kit = find_kit("sky130A")
    header = read_liberty_header(kit.liberty(), ("sky130_fd_sc_hd__inv_1",))
    assert header.time_unit == 1e-9 and header.capacitance_unit == 1e-12
    assert header.thresholds["input_threshold_pct_rise"] == 50.0
    assert header.thresholds["slew_lower_threshold_pct_fall"] == 20.0
    assert header.thresholds["slew_upper_threshold_pct_rise"] == 80.0
    assert header.slew_derate_from_library == 1.0
    table = header.cells["sky130_fd_sc_hd__inv_1"].arc("A").tables["cell_rise"]
    assert table.index_1[0] == pytest.approx(10e-12) and table.index_1[-1] == pytest.approx(1.5e-9)
    assert table.index_2[0] == pytest.approx(0.5e-15) and len(table.index_2) == 7
    assert kit.cell_area("sky130_fd_sc_hd__inv_1") == pytest.approx(3.7536e-12)
