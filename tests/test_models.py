"""The kit's model library as decks load it (spice/models.py): the device subcircuits the cells use, cut from the
kit's files by name, written again when those change, and measuring what the kit's whole library measures; and the
kit's cell netlist as arc decks load it (spice/cells.py), parallel fingers joined, measuring what the kit's own
netlist measures."""
from __future__ import annotations

import re
import shutil
import subprocess
from pathlib import Path

import pytest

from hilo_corner.grids import read_shipped_corners
from hilo_corner.kit import ModelCorner, find_kit, read_liberty_header
from hilo_corner.measure.arcs import arc_circuit, arc_decks, arc_specs, edge_point, subckt_devices, subckt_ports, two_edge_point
from hilo_corner.measure.windows import edge_window, two_edge_window
from hilo_corner.pipeline import short_name
from hilo_corner.sample import Condition
from hilo_corner.spice.decks import render
from hilo_corner.spice.cells import joined_netlist, joined_parallel
from hilo_corner.spice.models import cut_subcircuits, loaded_library
from hilo_corner.spice.session import NgspiceSession

MODELS = """* a made-up model file
.param shared=1
.subckt Dev_A d g s b
x1 d g s b dev_base
.ends dev_a
.subckt dev_base d g s b
m1 d g s b nmos_base
.model nmos_base nmos level=1
.ends
.subckt dev_b d g s b
m1 d g s b pmos_b
.model pmos_b pmos level=1
.ends dev_b
.model loose nmos level=1
"""


def test_only_the_named_subcircuits_and_those_they_instantiate_are_kept():
    cut = cut_subcircuits(MODELS, ("dev_a",))
    # dev_a (named in another case) and dev_base, which it instantiates; every line outside a subcircuit
    assert cut == MODELS.replace(".subckt dev_b d g s b\nm1 d g s b pmos_b\n.model pmos_b pmos level=1\n.ends dev_b\n", "")
    assert cut_subcircuits(MODELS, ("dev_b",)).count(".subckt") == 1 and "dev_base" not in cut_subcircuits(MODELS, ("dev_b",))
    assert cut_subcircuits(MODELS, ()) == "* a made-up model file\n.param shared=1\n.model loose nmos level=1\n"
    assert cut_subcircuits(MODELS, ("dev_a", "dev_b")) == MODELS


def test_the_loaded_section_names_the_kits_files_and_cuts_the_devices_file():
    kit = find_kit("sky130A")
    models = kit.models("tt")
    text = loaded_library(models).read_text()
    assert re.match(r"\.lib tt\n", text) and text.rstrip().endswith(".endl tt") and text.count(".lib ") == 1
    included = re.findall(r'^\.include "([^"]+)"$', text, re.M)
    combined = kit.root / "libs.tech/combined"
    assert f"{combined}/continuous/parameters_fet_tt.spice" in included and f"{combined}/corners/tt.spice" in included
    fets = next(path for path in included if "/models_fet-" in path)
    defined = re.findall(r"^\.subckt\s+(\S+)", open(fets).read(), re.M | re.I)
    assert sorted(d.lower() for d in defined) == ["sky130_fd_pr__nfet_01v8", "sky130_fd_pr__pfet_01v8_hvt"]


def test_a_changed_kit_file_is_read_again(tmp_path):
    kit = find_kit("sky130A")
    combined = tmp_path / "combined"
    shutil.copytree(kit.root / "libs.tech/combined", combined)
    models = ModelCorner(combined / "sky130.lib.spice", "tt", kit.models("tt").devices)
    before = loaded_library(models)
    assert loaded_library(models) == before
    fets = combined / "continuous/models_fet.spice"
    fets.write_text(fets.read_text().replace(".subckt  sky130_fd_pr__nfet_01v8 ", "* changed\n.subckt  sky130_fd_pr__nfet_01v8 ", 1))
    after = loaded_library(models)
    assert after != before and "* changed" in open(re.search(r'"([^"]+models_fet-[^"]+)"', after.read_text())[1]).read()


def batch_measures(folder: Path, name: str, deck: str) -> dict[str, str]:
    """The measures batch ngspice prints for `deck`, written to `folder`/`name`, as printed."""
    (folder / name).write_text(deck)
    printed = subprocess.run(["ngspice", "-b", name], cwd=folder, capture_output=True, text=True).stdout
    return {m[1]: m[2] for m in re.finditer(r"^(\w+)\s*=\s*([-+0-9.eE]+)", printed, re.MULTILINE)}


@pytest.mark.parametrize("condition, rising", [(Condition(1.8, 25.0), None), (Condition(0.45, -40.0), None), (Condition(1.2, 60.0), False)])
def test_a_deck_measures_with_the_cut_library_what_it_measures_with_the_kits_own(condition, rising, tmp_path, monkeypatch):
    """nand2_1's deck, both edges at 1.8 V and at 0.45 V/-40 C, one falling edge alone at 1.2 V, each in batch
    ngspice with the cut library and with the kit's: every measure the same to the digits ngspice prints."""
    kit = find_kit("sky130A")
    cells = ("sky130_fd_sc_hd__nand2_1",)
    library = "sky130_fd_sc_hd"
    header = read_liberty_header(kit.liberty(library=library), cells)
    shipped = read_shipped_corners(kit, library, cells)
    specs = arc_specs(header, cells, {short_name(cells[0], library): (kit.cell_netlist(library), cells[0])}, shipped, (0.4, 1.2, 1.8))
    deck_specs = arc_decks(specs)[0]
    models = kit.models("tt")
    if rising is None:
        point = two_edge_point(deck_specs, condition, 9, two_edge_window(2e-10, 1e-9 if condition.vdd > 1 else 1e-5, 6, 1000))
    else:
        point = edge_point(deck_specs, condition, 9, edge_window(rising, 3e-10, 0.5, 3e-9, 3e-12))
    monkeypatch.chdir(tmp_path)
    NgspiceSession(tmp_path, kit.spinit)  # writes .spiceinit, which batch ngspice reads from the working folder
    cut = render(arc_circuit(models, header, deck_specs), point)
    whole = cut.replace(f'.lib "{loaded_library(models)}" tt', f'.lib "{models.library}" tt')
    assert whole != cut
    measured = [batch_measures(tmp_path, name, text) for name, text in (("cut.sp", cut), ("whole.sp", whole))]
    assert len(measured[0]) >= 4 and measured[0] == measured[1]


JOINED_CELLS = ("sky130_fd_sc_hd__nand4b_4", "sky130_fd_sc_hd__clkbuf_8")


def test_parallel_fingers_join_into_one_device_each_and_nothing_else_changes():
    kit = find_kit("sky130A")
    joined = joined_netlist(kit.cell_netlist(), (*JOINED_CELLS, "sky130_fd_sc_hd__a2111oi_1"))
    assert [subckt_devices(joined, c) for c in (*JOINED_CELLS, "sky130_fd_sc_hd__a2111oi_1")] == [10, 4, 10]
    assert [subckt_devices(kit.cell_netlist(), c) for c in JOINED_CELLS] == [34, 20]
    for cell in JOINED_CELLS:
        assert subckt_ports(joined, cell) == subckt_ports(kit.cell_netlist(), cell)
    lines = joined_parallel([".subckt c A Y VGND", "X1 Y A VGND VGND nmos w=1 l=0.15", "X2 VGND A Y VGND nmos l=0.15 w=1",
                             "X3 Y A VGND VGND nmos w=2 l=0.15", "X4 Y A VGND VGND nmos w=1 l=0.15 m=2", ".ends"])
    # X2 is X1 turned round; X3 differs in width; X4 has a multiplier of its own
    assert lines == [".subckt c A Y VGND", "X1 Y A VGND VGND nmos w=1 l=0.15 m=2", "X3 Y A VGND VGND nmos w=2 l=0.15",
                     "X4 Y A VGND VGND nmos w=1 l=0.15 m=2", ".ends"]


@pytest.mark.parametrize("cell, condition", [(JOINED_CELLS[0], Condition(1.8, 25.0)), (JOINED_CELLS[0], Condition(0.45, -40.0)), (JOINED_CELLS[1], Condition(0.7, 25.0))])
def test_a_deck_measures_with_the_joined_netlist_what_it_measures_with_the_kits_own(cell, condition, tmp_path, monkeypatch):
    """A deck of every arc of the cell, both edges, in batch ngspice on the kit's netlist and on the joined one: every
    time within 1e-4 of the other, a 500th of an entry's allowance, every charge within a thousandth of a
    femtocoulomb (the meter reads femtocoulombs as volts; an input's charge is several), every end voltage within
    0.1 mV (the joined circuit is the same; ngspice's steps fall a little differently)."""
    kit = find_kit("sky130A")
    library = "sky130_fd_sc_hd"
    header = read_liberty_header(kit.liberty(library=library), (cell,))
    shipped = read_shipped_corners(kit, library, (cell,))
    specs = arc_specs(header, (cell,), {short_name(cell, library): (kit.cell_netlist(library), cell)}, shipped, (0.4, 1.2, 1.8))
    deck_specs = arc_decks(specs)[0]
    point = two_edge_point(deck_specs, condition, 9, two_edge_window(2e-10, 1e-9 if condition.vdd > 1 else 1e-6, 30, 1000))
    monkeypatch.chdir(tmp_path)
    NgspiceSession(tmp_path, kit.spinit)
    whole = render(arc_circuit(kit.models("tt"), header, deck_specs), point)
    joined = whole.replace(f'"{kit.cell_netlist(library)}"', f'"{joined_netlist(kit.cell_netlist(library), (cell,))}"')
    assert whole != joined
    measured = [{k: float(v) for k, v in batch_measures(tmp_path, name, text).items()} for name, text in (("joined.sp", joined), ("whole.sp", whole))]
    assert len(measured[0]) >= 4 * len(deck_specs) and set(measured[0]) == set(measured[1])
    for name, value in measured[1].items():
        floor = 1e-3 if name.startswith("charge") else 1e-4 if name.startswith("out_end") else 1e-21
        assert measured[0][name] == pytest.approx(value, rel=1e-4, abs=floor), name
