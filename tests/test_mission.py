"""Everything the mission names (tests/cases/mission.toml) is built or stands in GAPS.md, never both: a cell is
built when the default sample characterises it, an item when its probe below finds it in the default sample, the
kit's files for the sample's cells, the build under test or the reports. A row stays only while its item is not
built; the row of a built item fails here, and so does an unbuilt item without a row."""
from __future__ import annotations

import re
import sys
import tomllib
from pathlib import Path

import pytest
from fault_patches import FAULTS, NETLIST_FAULTS
from gaps import gap_rows
from under_test import BUILD_DIR

from hilo_corner.cli import build_parser
from hilo_corner.grids import shipped_corner_files
from hilo_corner.kit import find_kit, group_text, read_liberty_header
from hilo_corner.sample import DEFAULT_SAMPLE, load_sample

ROOT = Path(__file__).resolve().parent.parent
MISSION = ROOT / "tests" / "cases" / "mission.toml"
REGIONS = ROOT / "reports" / "regions.md"
TRIPLET = re.compile(r"\(([-+0-9.eE]+):([-+0-9.eE]+):([-+0-9.eE]+)\)")


def mission() -> dict:
    return tomllib.loads(MISSION.read_text())


def default_sample():
    return load_sample(DEFAULT_SAMPLE)


def shipped_cell_texts() -> dict[str, str]:
    """Each default-sample cell's group in the kit's shipped typical file: what arc kinds the cell has."""
    sample = default_sample()
    text = find_kit(sample.kit).liberty(library=sample.library).read_text()
    return {cell: group_text(text, text.index(f'cell ("{cell}")')) for cell in sample.cells}


def non_unate() -> bool:
    sample = default_sample()
    header = read_liberty_header(find_kit(sample.kit).liberty(library=sample.library), sample.cells)
    senses: dict[tuple[str, str, str], set[str]] = {}
    for cell in header.cells.values():
        for arc in cell.arcs:
            senses.setdefault((cell.name, arc.output_pin, arc.related_pin), set()).add(arc.timing_sense)
    return any(len(s) > 1 or "non_unate" in s for s in senses.values())


def multi_output() -> bool:
    sample = default_sample()
    header = read_liberty_header(find_kit(sample.kit).liberty(library=sample.library), sample.cells)
    return any(len(cell.functions) > 1 for cell in header.cells.values())


def three_state() -> bool:
    return any("three_state_enable" in text and "three_state_disable" in text for text in shipped_cell_texts().values())


def processes() -> bool:
    return {"ss", "ff"} <= set(default_sample().process.split())


def section_f() -> str:
    text = REGIONS.read_text()
    start = text.index("## (f)")
    end = text.find("\n## ", start + 1)
    return text[start : end if end > 0 else len(text)]


def shipped_corners() -> bool:
    """Every shipped corner file of the library is named in the report's comparison with shipped tables."""
    sample = default_sample()
    names = {p.stem.split("__")[1] for p in shipped_corner_files(find_kit(sample.kit), sample.library)}
    return all(name in section_f() for name in names)


def extracted() -> bool:
    sample = default_sample()
    return set(sample.cells) <= set(sample.extracted_cells)


def chain8() -> bool:
    return (ROOT / "tests" / "cases" / "chain8.v").is_file()


def subcommands() -> set[str]:
    parser = build_parser()
    return {name for action in parser._subparsers._group_actions for name in action.choices}


def datasheet() -> bool:
    return "datasheet" in subcommands()


def sdf_triplets() -> bool:
    files = sorted((BUILD_DIR / "decoder").glob("*.sdf"))
    if not files:
        raise FileNotFoundError(f"{BUILD_DIR / 'decoder'}: no SDF written by the build")
    return all(
        "INTERCONNECT" in f.read_text() and any(low != high for low, _, high in TRIPLET.findall(f.read_text())) for f in files
    )


def verilog_power_pins() -> bool:
    files = sorted((BUILD_DIR / "verilog").glob("*.v"))
    if not files:
        raise FileNotFoundError(f"{BUILD_DIR / 'verilog'}: no Verilog written by the build")
    return all(re.search(r"USE_POWER_PINS", f.read_text()) and re.search(r"\bbufif[01]\b", f.read_text()) for f in files)


def length_fault() -> bool:
    """A netlist fault of the fixed list that doubles a transistor's length, run by tests/test_faults.py."""
    doubled = [n for n in NETLIST_FAULTS if "length" in n and re.search(r"^\+.*\bl=300000u", (FAULTS / n).read_text(), re.M)]
    return bool(doubled) and "def test_a_netlist_fault_is_caught_by_value_on_its_cells_arcs" in (ROOT / "tests" / "test_faults.py").read_text()


def htree() -> bool:
    return "htree" in subcommands()


def sequential() -> bool:
    return any(re.search(r"\b(ff|latch)\s*\(", text) for text in shipped_cell_texts().values())


def hdll() -> bool:
    return any(load_sample(p).library == "sky130_fd_sc_hdll" for p in sorted((ROOT / "config").glob("*.toml")))


PROBES = {
    probe.__name__: probe
    for probe in (non_unate, multi_output, three_state, processes, shipped_corners, extracted, chain8, datasheet,
                  sdf_triplets, verilog_power_pins, length_fault, htree, sequential, hdll)
}


def gaps_rows() -> dict[str, str]:
    return gap_rows()


def rows_naming(token: str) -> list[str]:
    return [row_id for row_id, text in gaps_rows().items() if token in text]


def cell_token(cell: str) -> str:
    return f"mission cell {cell}"


def item_token(probe: str) -> str:
    return f"mission item `{probe}`"


@pytest.mark.parametrize("cell", mission()["cells"])
def test_a_mission_cell_is_characterised_or_a_row_of_gaps(cell):
    built = cell in default_sample().cells
    rows = rows_naming(cell_token(cell))
    assert len(rows) == (0 if built else 1), (cell, built, rows)


@pytest.mark.parametrize("item", mission()["items"], ids=lambda item: item["probe"])
def test_a_mission_item_is_built_or_a_row_of_gaps(item):
    built = PROBES[item["probe"]]()
    rows = rows_naming(item_token(item["probe"]))
    assert len(rows) == (0 if built else 1), (item["what"], built, rows)


def test_every_item_has_its_probe_and_every_probe_its_item():
    assert sorted(i["probe"] for i in mission()["items"]) == sorted(PROBES)
    assert len(mission()["cells"]) == 11


def test_every_mission_row_of_gaps_names_a_mission_cell_or_item():
    tokens = [cell_token(c) for c in mission()["cells"]] + [item_token(i["probe"]) for i in mission()["items"]]
    for row_id, text in gaps_rows().items():
        if "mission cell" in text or "mission item" in text:
            assert sum(token in text for token in tokens) == 1, (row_id, text[:120])


def test_a_row_and_a_build_disagreeing_either_way_fail(monkeypatch):
    """The verdict of the two tests above, on planted rows: a built item with a row fails, an unbuilt one without a
    row fails, and each passes the other way."""
    item = {"probe": "chain8", "what": "the chain"}
    planted = {"G90": f" the chain | not built | {item_token('chain8')} |"}
    for built, rows, passes in ((False, planted, True), (True, planted, False), (False, {}, False), (True, {}, True)):
        monkeypatch.setitem(PROBES, "chain8", lambda built=built: built)
        monkeypatch.setattr(sys.modules[__name__], "gaps_rows", lambda rows=rows: rows)
        if passes:
            test_a_mission_item_is_built_or_a_row_of_gaps(item)
        else:
            with pytest.raises(AssertionError):
                test_a_mission_item_is_built_or_a_row_of_gaps(item)
