import os
from pathlib import Path

import pytest

from hilo_corner.extract.magic import extract_with_parasitics, kit_ports

PDK_ROOT = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
LIB = "sky130_fd_sc_hd"
CELL = "sky130_fd_sc_hd__inv_1"


def test_inv_1_extraction(tmp_path: Path) -> None:
    cell = extract_with_parasitics(PDK_ROOT, "sky130A", CELL, LIB, tmp_path)
    assert cell.name == CELL
    assert cell.device_count == 2
    assert cell.parasitic_cap_count >= 1

    kit = PDK_ROOT / "sky130A/libs.ref" / LIB / "spice" / f"{LIB}.spice"
    assert kit_ports(kit, CELL) == ["A", "VGND", "VNB", "VPB", "VPWR", "Y"]
    header = next(l for l in cell.netlist.read_text().splitlines() if l.startswith(".subckt"))
    assert header.split()[1:] == [f"{CELL}__extracted", *kit_ports(kit, CELL)]
    # nothing written into the kit (Magic defaults .ext output next to the .mag)
    assert not list((PDK_ROOT / "sky130A/libs.ref" / LIB / "mag").glob("*.ext"))
