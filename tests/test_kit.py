"""Kit discovery, the model corner decks load, and the shipped header we must match."""
import re
import subprocess
import sys

import pytest

from hilo_corner.kit import KitError, ModelCorner, find_kit, group_text, netlist_devices, read_liberty_header
from hilo_corner.measure.devices import threshold_circuit
from hilo_corner.spice.decks import Point, render
from hilo_corner.spice.models import loaded_library
from under_test import SAMPLE

INV = "sky130_fd_sc_hd__inv_1"


def test_unknown_kit_is_refused_by_name_and_nothing_is_written(tmp_path):
    build = tmp_path / "build"
    done = subprocess.run(
        [sys.executable, "-m", "hilo_corner.cli", "--build", str(build), "characterise", "--kit", "nokit"],
        capture_output=True, text=True,
    )
    assert done.returncode == 2
    assert "unknown kit 'nokit': hilo-corner knows sky130A" in done.stderr
    assert not build.exists()


def test_unknown_kit_raises():
    with pytest.raises(KitError, match="nokit"):
        find_kit("nokit")


def test_incomplete_kit_names_pdk_root_and_the_missing_file(tmp_path, monkeypatch):
    (tmp_path / "sky130A").mkdir()
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    root = re.escape(str(tmp_path))
    with pytest.raises(KitError, match=rf"kit 'sky130A' under PDK_ROOT={root} is incomplete: {root}/sky130A/libs.tech/combined/sky130.lib.spice is missing"):
        find_kit("sky130A")


def test_decks_load_the_samples_process_section():
    kit = find_kit("sky130A")
    process = SAMPLE.process
    models = kit.models(process)
    assert models == ModelCorner(kit.root / "libs.tech/combined/sky130.lib.spice", process, netlist_devices(kit.cell_netlist()))
    assert {"sky130_fd_pr__nfet_01v8", "sky130_fd_pr__pfet_01v8_hvt"} <= set(models.devices)
    deck = render(threshold_circuit(models), Point({"vds": 1.8}, 25.0, "dc vgate 0 1.8 0.002", {"gmin": 1e-15}))
    assert f'.lib "{loaded_library(models)}" {process}\n' in deck
    assert re.search(rf"^\.lib\s+{process}\s*$", models.library.read_text(), re.M | re.I)  # the section exists


def _raw_index(text: str, name: str) -> tuple[float, ...]:
    return tuple(float(v) for v in re.search(rf'{name}\s*\(\s*"([^"]+)"', text).group(1).split(","))


def test_shipped_header_units_thresholds_and_grids():
    kit = find_kit("sky130A")
    header = read_liberty_header(kit.liberty(), (INV,))
    assert header.time_unit == 1e-9 and header.capacitance_unit == 1e-12
    assert header.thresholds["input_threshold_pct_rise"] == 50.0
    assert header.thresholds["slew_lower_threshold_pct_fall"] == 20.0
    assert header.thresholds["slew_upper_threshold_pct_rise"] == 80.0
    assert header.slew_fraction() == pytest.approx(0.6, rel=1e-6, abs=0)
    assert header.slew_derate_from_library == 1.0
    # the grid as the file's own text gives it, in SI units: the parser neither drops nor reorders an entry
    text = kit.liberty().read_text()
    cell = group_text(text, text.index(f'cell ("{INV}")'))
    timing = cell[cell.index("cell_rise"):]
    table = header.cells[INV].arc("A").tables["cell_rise"]
    assert table.index_1 == pytest.approx([1e-9 * v for v in _raw_index(timing, "index_1")], rel=1e-12, abs=0)
    assert table.index_2 == pytest.approx([1e-12 * v for v in _raw_index(timing, "index_2")], rel=1e-12, abs=0)
    assert table.array().shape == (len(table.index_1), len(table.index_2))
    assert header.cells[INV].functions == {"Y": "(!A)"}
    assert header.cells[INV].arc("A").timing_sense == "negative_unate"
    assert kit.cell_area(INV) == pytest.approx(1.38e-6 * 2.72e-6, rel=1e-6, abs=0)  # LEF SIZE 1.38 BY 2.72 (microns)


def test_a_cell_the_library_lacks_is_named():
    kit = find_kit("sky130A")
    with pytest.raises(KitError, match="cell sky130_fd_sc_hd__nokit_1 not in the shipped library"):
        read_liberty_header(kit.liberty(), ("sky130_fd_sc_hd__nokit_1",))
