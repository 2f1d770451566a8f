"""Points reached by alter instead of reset (spice/alter.py): the commands on made-up decks, a deck alter cannot
reach refused by name, and real arc decks run one after another in one session against batch ngspice on each
point's own deck."""
from __future__ import annotations

import re
import subprocess

import pytest

from hilo_corner.grids import read_shipped_corners
from hilo_corner.kit import find_kit, read_liberty_header
from hilo_corner.measure.arcs import arc_circuit, arc_decks, arc_specs, edge_point, two_edge_point
from hilo_corner.measure.windows import edge_window, two_edge_window
from hilo_corner.pipeline import short_name
from hilo_corner.sample import Condition
from hilo_corner.spice.alter import NotAlterable, alterable, point_commands, without_measures
from hilo_corner.spice.decks import render
from hilo_corner.spice.session import NgspiceSession, SimulationError

DECK = """* point: T=25.0 C
.lib "/models.lib" tt
.option gmin=1e-15 method=gear
.option temp=25.0
vpwr vpwr 0 1.8
vin in 0 pwl(0 0.0 1e-11 0.0 1.1e-10 1.8 2e-09 1.8 2.1e-09 0)
x_a in 0 0 vpwr vpwr out cell
c_a out 0 1e-15
.meas tran delay trig v(in) val=0.9 rise=1 targ v(out) val=0.9 fall=1
.tran 1e-12 4e-09
.end
"""


def test_only_changed_sources_and_values_are_altered_and_every_measure_runs():
    other = (DECK.replace("T=25.0", "T=125.0").replace("temp=25.0", "temp=125.0").replace("vpwr 0 1.8", "vpwr 0 1.2")
             .replace("1.1e-10 1.8 2e-09 1.8", "1.1e-10 1.2 2e-09 1.2").replace("val=0.9", "val=0.6").replace("4e-09", "8e-09"))
    alters, measures = point_commands(DECK, other)
    assert alters == ["alter vpwr dc = 1.2", "alter @vin[pwl] = [ 0 0.0 1e-11 0.0 1.1e-10 1.2 2e-09 1.2 2.1e-09 0 ]"]
    assert measures == ["meas tran delay trig v(in) val=0.6 rise=1 targ v(out) val=0.6 fall=1"]
    # a load only: one alter; the same point: none, its measures still run
    assert point_commands(DECK, DECK.replace("c_a out 0 1e-15", "c_a out 0 2e-15"))[0] == ["alter c_a = 2e-15"]
    assert point_commands(DECK, DECK) == ([], ["meas tran delay trig v(in) val=0.9 rise=1 targ v(out) val=0.9 fall=1"])
    assert ".meas" not in without_measures(DECK) and without_measures(DECK).count("\n") == DECK.count("\n") - 1
    assert alterable(DECK) and not alterable(DECK.replace("vpwr vpwr 0 1.8", ".param vdd=1.8\nvpwr vpwr 0 {vdd}"))


@pytest.mark.parametrize("change", [
    ("x_a in 0 0 vpwr vpwr out cell", "x_a in 0 0 vpwr vpwr out other_cell"),  # another instance
    ('.lib "/models.lib" tt', '.lib "/models.lib" ss'),  # another process
    (".option gmin=1e-15 method=gear", ".option gmin=1e-15 method=gear reltol=1e-4"),  # an option a run would keep
    ("c_a out 0 1e-15", "c_a out 0 1e-15\nc_b out 0 1e-15"),  # another element
])
def test_a_deck_alter_cannot_reach_is_refused_by_line(change):
    with pytest.raises(NotAlterable) as caught:
        point_commands(DECK, DECK.replace(*change))
    assert re.search(r"line \d+|lines against", str(caught.value))


@pytest.fixture(scope="module")
def nand_deck(sample):
    kit = find_kit(sample.kit)
    cells = ("sky130_fd_sc_hd__nand2_1",)
    header = read_liberty_header(kit.liberty(library=sample.library), cells)
    shipped = read_shipped_corners(kit, sample.library, cells)
    netlist = kit.cell_netlist(sample.library)
    specs = arc_specs(header, cells, {short_name(c, sample.library): (netlist, c) for c in cells}, shipped, sample.training_vdd)
    return kit, arc_circuit(kit.models(sample.process), header, arc_decks(specs)[0]), arc_decks(specs)[0]


def test_points_reached_by_alter_measure_as_batch_ngspice_on_their_own_decks(nand_deck, tmp_path, monkeypatch):
    """nand2_1's deck (two arcs) through supply, temperature, load, ramp and window changes and a lone falling
    edge, in one session in that order: every measure equal to batch ngspice's to the digits it prints."""
    kit, circuit, specs = nand_deck
    points = [two_edge_point(specs, Condition(1.8, 25.0), 0, two_edge_window(1e-10, 5e-11, 6, 1000)),
              two_edge_point(specs, Condition(1.8, 125.0), 7, two_edge_window(1e-10, 1e-9, 6, 1000)),
              two_edge_point(specs, Condition(0.6, -40.0), 3, two_edge_window(2e-9, 3e-5, 6, 1000)),
              edge_point(specs, Condition(1.2, 60.0), 9, edge_window(False, 3e-10, 0.5, 3e-9, 3e-12))]
    monkeypatch.chdir(tmp_path)  # ngspice reads .spiceinit from the working folder
    session = NgspiceSession(tmp_path, kit.spinit)
    (tmp_path / "circuit.sp").write_text(render(circuit, points[0]))
    session.load(tmp_path / "circuit.sp")
    for n, point in enumerate(points):
        deck = tmp_path / f"point{n}.sp"
        deck.write_text(render(circuit, point))
        got = session.run(deck, point.params, point.temperature_c, point.analysis, point.options)
        printed = subprocess.run(["ngspice", "-b", deck.name], cwd=tmp_path, capture_output=True, text=True).stdout
        batch = {m[1]: float(m[2]) for m in re.finditer(r"^(\w+)\s*=\s*([-+0-9.eE]+)", printed, re.MULTILINE)}
        # what the run must give, and every table measure it gave (a lone falling edge: its rise measures, since its
        # output was over; its charges, read at the very start of its edge, are not used)
        compared = (*point.expected(circuit), *(m for m in got if m.startswith(("cell_", "rise_", "fall_"))))
        assert all(m in got for m in compared), (n, sorted(got))
        assert {m: got[m] for m in compared} == {m: batch[m] for m in compared}, n
    assert all(f"{m}_{s.label}" in got for s in specs for m in ("cell_rise", "rise_transition")), sorted(got)


def test_a_point_of_another_circuit_is_an_error_naming_its_deck(nand_deck, tmp_path, monkeypatch):
    kit, circuit, specs = nand_deck
    point = two_edge_point(specs, Condition(1.8, 25.0), 0, two_edge_window(1e-10, 5e-11, 6, 1000))
    monkeypatch.chdir(tmp_path)
    session = NgspiceSession(tmp_path, kit.spinit)
    (tmp_path / "circuit.sp").write_text(render(circuit, point))
    session.load(tmp_path / "circuit.sp")
    other = tmp_path / "other.sp"
    other.write_text(render(circuit, point).replace("sky130_fd_sc_hd__nand2_1\n", "sky130_fd_sc_hd__nand2_2\n", 1))
    with pytest.raises(SimulationError, match=r"deck .*other\.sp cannot be reached from the loaded .*circuit\.sp: line \d+"):
        session.run(other, point.params, point.temperature_c, point.analysis, point.options)
