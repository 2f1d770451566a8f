"""The cache key: every file a deck reads by content, no path; decks that do not move with a fit's last bit."""
import re
import shutil
from dataclasses import replace
from decimal import ROUND_CEILING, ROUND_FLOOR
from pathlib import Path

import pytest

from hilo_corner.extract.magic import _rewrite, extract_with_parasitics, kit_ports
from hilo_corner.grids import read_shipped_corners
from hilo_corner.kit import Kit, find_kit, pdk_root, read_liberty_header
from hilo_corner.measure.arcs import arc_circuit, arc_points, arc_windows, arc_specs, input_ramp
from hilo_corner.measure.devices import OnCurrents, measure_on_currents, threshold_circuit
from hilo_corner.measure.windows import round_significant
from hilo_corner.sample import Condition
from hilo_corner.spice.decks import Circuit, DeckKeys, Point, render
from hilo_corner.spice.runner import RunSettings, RunStats, run_points
from hilo_corner.spice.session import LibraryError, library_version
from under_test import SAMPLE

LIBRARY = "sky130_fd_sc_hd"
INV = "sky130_fd_sc_hd__inv_1"
NFET_WIDTH = f".subckt {INV} A VGND VNB VPB VPWR Y\nX0 VGND A Y VNB sky130_fd_pr__nfet_01v8 w=650000u"
PROCESS = SAMPLE.process


@pytest.fixture(scope="module")
def kit() -> Kit:
    return find_kit("sky130A")


@pytest.fixture(scope="module")
def header(kit):
    return read_liberty_header(kit.liberty(library=LIBRARY), (INV,))


@pytest.fixture(scope="module")
def corners(kit):
    return read_shipped_corners(kit, LIBRARY, (INV,))


@pytest.fixture(scope="module")
def version() -> str:
    return library_version()


@pytest.fixture(scope="module")
def on_currents(kit, build_dir) -> OnCurrents:
    """Our device sweeps (window sizing only; the measured values come from the runs), cached in the build folder."""
    settings = RunSettings(build_dir.resolve(), kit.spinit, 2)
    return measure_on_currents(kit.models(PROCESS), SAMPLE.device_temperatures, settings, RunStats())


def inv_bench(kit: Kit, header, corners, on_currents, netlist: Path) -> tuple[Circuit, list[Point]]:
    """inv_1's arc bench on `netlist`, with two of its 56 points at 1.8 V, 25 C (fast and slow input)."""
    specs = arc_specs(header, (INV,), {"inv_1": (netlist, INV)}, corners, SAMPLE.training_vdd)
    condition = Condition(1.8, 25.0)
    points = arc_points(specs, condition, arc_windows(specs, condition, header, on_currents, 1.0))
    return arc_circuit(kit.models(PROCESS), header, specs), [points[0], points[len(points) // 2]]


def copy_kit(kit: Kit, root: Path) -> Kit:
    """The kit's model tree and cell netlist copied under `root`; the device files it reaches are linked, read only."""
    copy = Kit(kit.name, root / kit.name)
    shutil.copytree(kit.root / "libs.tech/combined", copy.root / "libs.tech/combined")
    (copy.root / "libs.ref").mkdir()
    (copy.root / "libs.ref/sky130_fd_pr").symlink_to(kit.root / "libs.ref/sky130_fd_pr")
    copy.cell_netlist(LIBRARY).parent.mkdir(parents=True)
    shutil.copyfile(kit.cell_netlist(LIBRARY), copy.cell_netlist(LIBRARY))
    return copy


def keys_of(keys: DeckKeys, circuit: Circuit, points: list[Point]) -> list[str]:
    return [keys.key(render(circuit, p), p.options) for p in points]


def widen_nfet(netlist: Path) -> None:
    text = netlist.read_text()
    assert text.count(NFET_WIDTH) == 1
    netlist.write_text(text.replace(NFET_WIDTH, NFET_WIDTH.replace("650000u", "1.3e+06u")))


def test_library_version_is_asked_of_the_library(version):
    assert version == "45"
    with pytest.raises(LibraryError, match="libngspice-missing.so.0"):
        library_version("libngspice-missing.so.0")


def test_widened_transistor_changes_only_the_decks_that_include_it(kit, header, corners, on_currents, version, tmp_path):
    netlist = tmp_path / "cells" / f"{LIBRARY}.spice"
    netlist.parent.mkdir()
    shutil.copyfile(kit.cell_netlist(LIBRARY), netlist)
    copied, points = inv_bench(kit, header, corners, on_currents, netlist)
    shipped, _ = inv_bench(kit, header, corners, on_currents, kit.cell_netlist(LIBRARY))
    devices = threshold_circuit(kit.models(PROCESS))
    device_point = Point({"vds": 1.8}, 25.0, "dc vgate 0 1.8 0.002", points[0].options)

    before = DeckKeys(kit.spinit, version)
    keys = [keys_of(before, c, points) for c in (copied, shipped)] + [keys_of(before, devices, [device_point])]
    assert keys[0] == keys[1]  # same bytes, other path
    widen_nfet(netlist)
    after = DeckKeys(kit.spinit, version)  # a new run: the previous run's digests are not reused
    changed = keys_of(after, copied, points)
    assert len(changed) == len(keys[0]) == len(points)
    assert all(a != b for a, b in zip(changed, keys[0]))
    assert keys_of(after, shipped, points) == keys[1]
    assert keys_of(after, devices, [device_point]) == keys[2]


def test_widened_transistor_reruns_and_moves_the_delay(kit, header, corners, on_currents, tmp_path):
    netlist = tmp_path / "cells" / f"{LIBRARY}.spice"
    netlist.parent.mkdir()
    shutil.copyfile(kit.cell_netlist(LIBRARY), netlist)
    circuit, points = inv_bench(kit, header, corners, on_currents, netlist)
    first = RunStats()
    original = run_points(RunSettings(tmp_path / "build", kit.spinit, 1), circuit, points, first)
    assert (first.simulated, first.cached) == (2, 0)

    widen_nfet(netlist)
    second = RunStats()
    widened = run_points(RunSettings(tmp_path / "build", kit.spinit, 1), circuit, points, second)
    assert (second.simulated, second.cached) == (2, 0)
    for before, after in zip(original, widened):
        # twice the pull-down width: the output falls a quarter to a third faster at these two points
        assert after["cell_fall_inv_1_a"] < 0.9 * before["cell_fall_inv_1_a"]


def test_copied_build_and_kit_hit_the_cache(kit, header, corners, on_currents, tmp_path):
    circuit, points = inv_bench(kit, header, corners, on_currents, kit.cell_netlist(LIBRARY))
    first = RunStats()
    values = run_points(RunSettings(tmp_path / "build", kit.spinit, 1), circuit, points, first)
    assert first.simulated == 2

    moved = copy_kit(kit, tmp_path / "pdk")
    shutil.copytree(tmp_path / "build", tmp_path / "moved" / "build")
    shutil.rmtree(tmp_path / "build")
    moved_circuit, moved_points = inv_bench(moved, header, corners, on_currents, moved.cell_netlist(LIBRARY))
    assert render(moved_circuit, moved_points[0]) != render(circuit, points[0])  # the paths differ
    again = RunStats()
    assert run_points(RunSettings(tmp_path / "moved" / "build", moved.spinit, 1), moved_circuit, moved_points, again) == values
    assert (again.simulated, again.cached) == (0, 2)


def test_model_library_key_follows_its_section_only(kit, version, tmp_path):
    moved = copy_kit(kit, tmp_path)
    circuit = threshold_circuit(moved.models(PROCESS))
    point = Point({"vds": 1.8}, 25.0, "dc vgate 0 1.8 0.002", {"gmin": 1e-15})
    combined = moved.root / "libs.tech/combined"
    # another process section of the same library, with its own corner folder
    sections = re.findall(r"^\.lib\s+(\w+)\s*$", moved.model_library.read_text(), re.M)
    other = next(s for s in sections if s != PROCESS and (combined / "corners" / s / "nonfet.spice").is_file())

    def key() -> str:
        return DeckKeys(moved.spinit, version).key(render(circuit, point), point.options)

    def edit(path: Path, before: str, after: str) -> None:
        text = path.read_text()
        assert before in text
        path.write_text(text.replace(before, after, 1))

    shipped = DeckKeys(kit.spinit, version).key(render(threshold_circuit(kit.models(PROCESS)), point), point.options)
    assert key() == shipped
    # only the other section pulls these in: its own lines and a file two includes deep (corners/<other>.spice's)
    edit(moved.model_library, f".endl {other}", f"* changed\n.endl {other}")
    edit(combined / f"corners/{other}/nonfet.spice", "* SKY130 Spice File.", "* changed")
    assert key() == shipped
    edit(moved.model_library, f".endl {PROCESS}", f"* changed\n.endl {PROCESS}")
    own_lines = key()
    assert own_lines != shipped
    edit(combined / f"corners/{PROCESS}/nonfet.spice", "* SKY130 Spice File.", "* changed")
    assert key() != own_lines
    # a deck of the other section reads the files changed above: its key moved too
    assert DeckKeys(moved.spinit, version).key(render(threshold_circuit(moved.models(other)), point), point.options) != \
        DeckKeys(kit.spinit, version).key(render(threshold_circuit(kit.models(other)), point), point.options)


def test_spinit_and_solver_options_enter_the_key(kit, version, tmp_path):
    circuit = threshold_circuit(kit.models(PROCESS))
    point = Point({"vds": 1.8}, 25.0, "dc vgate 0 1.8 0.002", {"gmin": 1e-15})
    key = DeckKeys(kit.spinit, version).key(render(circuit, point), point.options)
    spinit = tmp_path / "spinit"
    spinit.write_text(kit.spinit.read_text() + "set num_threads=1\n")
    assert DeckKeys(spinit, version).key(render(circuit, point), point.options) != key
    assert DeckKeys(kit.spinit, version).key(render(circuit, point), {"gmin": 1e-12}) != key
    assert DeckKeys(kit.spinit, "44").key(render(circuit, point), point.options) != key


def test_relative_include_in_a_deck_is_refused(kit, version):
    with pytest.raises(ValueError, match="relative path cells.spice"):
        DeckKeys(kit.spinit, version).key('.include "cells.spice"\n.end\n', {})


def last_bit(on_currents: OnCurrents) -> OnCurrents:
    """The same sweeps with the last digits of every current moved, more than another numpy build would."""
    nudge = {"nfet": 1 + 3e-13, "pfet": 1 - 2e-13}
    current = {k: tuple(tuple(i * nudge[k] for i in row) for row in rows) for k, rows in on_currents.current.items()}
    return replace(on_currents, current=current)


@pytest.mark.parametrize("condition, stretch", [(Condition(1.8, 25.0), 1.0), (Condition(0.455, -37.0), 21.7)])
def test_fit_last_bit_leaves_decks_unchanged(kit, header, corners, on_currents, condition, stretch):
    """The on-currents size the windows: their last bits must not reach a deck (the stretch is held equal here)."""
    specs = arc_specs(header, (INV,), {"inv_1": (kit.cell_netlist(LIBRARY), INV)}, corners, SAMPLE.training_vdd)
    circuit = arc_circuit(kit.models(PROCESS), header, specs)
    points = arc_points(specs, condition, arc_windows(specs, condition, header, on_currents, stretch))
    shifted = arc_points(specs, condition, arc_windows(specs, condition, header, last_bit(on_currents), stretch))
    # the predicted output times did move ...
    assert on_currents.switching_time(condition.vdd, condition.temperature, 1e-14) != \
        last_bit(on_currents).switching_time(condition.vdd, condition.temperature, 1e-14)
    # ... and no deck did
    assert [render(circuit, p) for p in points] == [render(circuit, p) for p in shifted]
    slews = specs[0].input_transitions
    loads = specs[0].loads
    assert len(points) == len(slews) * len(loads)
    for k, point in enumerate(points):
        assert point.params["t_ramp"] == input_ramp(slews[k // len(loads)] * stretch, header)  # the grid's ramp, exact
        assert point.params["cl_inv_1_a"] == loads[k % len(loads)]
        assert point.params["vdd"] == condition.vdd and point.temperature_c == condition.temperature
        step, stop = map(float, point.analysis.split()[1:])
        assert stop == point.params["t_stop"]
        for value in (point.params["t_edge1"], point.params["t_edge2"], stop, step):
            assert value == float(f"{value:.3g}")


def test_rounding_keeps_windows_at_least_as_long():
    assert round_significant(1.2301e-9, ROUND_CEILING) == 1.24e-9
    assert round_significant(1.2301e-9, ROUND_FLOOR) == 1.23e-9
    assert round_significant(9.991e-10, ROUND_CEILING) == 1e-9
    assert round_significant(2.5e-12, ROUND_CEILING) == 2.5e-12  # exactly representable: kept
    for value in (1.23e-9, 3.0749999e-13, 7.000000001e-11, 4.4444e-10):
        assert round_significant(value, ROUND_CEILING) >= value >= round_significant(value, ROUND_FLOOR)


def test_two_extractions_are_byte_identical(tmp_path):
    root = pdk_root()
    first = extract_with_parasitics(root, "sky130A", INV, LIBRARY, tmp_path / "first")
    second = extract_with_parasitics(root, "sky130A", INV, LIBRARY, tmp_path / "second")
    assert first.netlist.read_bytes() == second.netlist.read_bytes()
    assert (first.device_count, first.parasitic_cap_count) == (2, 15)
    # Magic's cap order varies from run to run: any order of its raw lines gives the same netlist
    raw = (tmp_path / "first" / f"{INV}.magic.spice").read_text().splitlines()
    caps = [line for line in raw if line.startswith("C")]
    shuffled = [line for line in raw if not line.startswith("C")]
    end = shuffled.index(".ends")
    shuffled[end:end] = reversed(caps)
    kit_spice = root / "sky130A/libs.ref" / LIBRARY / "spice" / f"{LIBRARY}.spice"
    text, devices, caps_counted = _rewrite("\n".join(shuffled) + "\n", INV, kit_ports(kit_spice, INV))
    assert text == first.netlist.read_text()
    assert (devices, caps_counted) == (2, 15)
