from pathlib import Path

from hilo_corner.extract.magic import extract_with_parasitics, kit_ports
from hilo_corner.kit import pdk_root

PDK_ROOT = pdk_root()
LIB = "sky130_fd_sc_hd"
CELL = "sky130_fd_sc_hd__inv_1"


def test_inv_1_extraction(tmp_path: Path) -> None:
    cell = extract_with_parasitics(PDK_ROOT, "sky130A", CELL, LIB, tmp_path)
    assert cell.name == CELL

    kit = PDK_ROOT / "sky130A/libs.ref" / LIB / "spice" / f"{LIB}.spice"
    assert kit_ports(kit, CELL) == ["A", "VGND", "VNB", "VPB", "VPWR", "Y"]
    lines = cell.netlist.read_text().splitlines()
    header = next(l for l in lines if l.startswith(".subckt"))
    assert header.split()[1:] == [f"{CELL}__extracted", *kit_ports(kit, CELL)]
    # the counts are the netlist's own: the inverter's two devices, and its coupling caps in femtofarads
    start = lines.index(header)
    body = lines[start + 1 : lines.index(".ends", start)]
    devices = [l.split() for l in body if l[:1] in "XxMm"]
    caps = [l.split() for l in body if l[:1] in "Cc"]
    assert cell.device_count == len(devices) == 2
    assert sorted(d[5] for d in devices) == ["sky130_fd_pr__nfet_01v8", "sky130_fd_pr__pfet_01v8_hvt"]
    assert cell.parasitic_cap_count == len(caps) >= 1
    assert all(c[3].endswith("f") and float(c[3][:-1]) > 0 for c in caps)
    # nothing written into the kit (Magic defaults .ext output next to the .mag)
    assert not list((PDK_ROOT / "sky130A/libs.ref" / LIB / "mag").glob("*.ext"))
