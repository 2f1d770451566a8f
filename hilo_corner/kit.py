"""Kit discovery: the process kit under $PDK_ROOT and the shipped Liberty header we must match."""
from __future__ import annotations

import os
import re
from dataclasses import dataclass, field
from functools import cache
from pathlib import Path

import numpy as np

# An NLDM timing group's four tables, by Liberty's names, in the order every reader and writer here keeps.
TABLE_KINDS = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")

KNOWN_KITS = ("sky130A",)
STANDARD_CELL_LIBRARY = "sky130_fd_sc_hd"
REFERENCE_CORNER = "tt_025C_1v80"


class KitError(RuntimeError):
    """The requested kit is unknown or incomplete."""


@dataclass(frozen=True)
class ModelCorner:
    """The kit's model library, the process section a deck loads from it (the sample names it) and the device
    subcircuits its decks instantiate (spice/models.py loads those alone)."""
    library: Path
    process: str
    devices: tuple[str, ...]


@dataclass(frozen=True)
class Kit:
    name: str
    root: Path  # $PDK_ROOT/<name>

    @property
    def model_library(self) -> Path:
        return self.root / "libs.tech/combined/sky130.lib.spice"

    def models(self, process: str) -> ModelCorner:
        return ModelCorner(self.model_library, process, netlist_devices(self.cell_netlist()))

    @property
    def spinit(self) -> Path:
        return self.root / "libs.tech/combined/spinit"

    @property
    def magicrc(self) -> Path:
        return self.root / f"libs.tech/magic/{self.name}.magicrc"

    def cell_netlist(self, library: str = STANDARD_CELL_LIBRARY) -> Path:
        return self.root / f"libs.ref/{library}/spice/{library}.spice"

    def lef(self, library: str = STANDARD_CELL_LIBRARY) -> Path:
        return self.root / f"libs.ref/{library}/lef/{library}.lef"

    def cell_area(self, cell: str, library: str = STANDARD_CELL_LIBRARY) -> float:
        """Cell area in square metres from the kit's LEF SIZE (a layout fact, not a timing table)."""
        match = re.search(rf"MACRO {re.escape(cell)}\n(?:.*\n)*?\s*SIZE ([\d.]+) BY ([\d.]+) ;", self.lef(library).read_text())
        if not match:
            raise KitError(f"{cell} has no SIZE in {self.lef(library)}")
        return float(match.group(1)) * float(match.group(2)) * 1e-12

    def liberty(self, corner: str = REFERENCE_CORNER, library: str = STANDARD_CELL_LIBRARY) -> Path:
        return self.root / f"libs.ref/{library}/lib/{library}__{corner}.lib"


@cache
def netlist_devices(netlist: Path) -> tuple[str, ...]:
    """The kit's device subcircuits (sky130_fd_pr__*) a netlist instantiates, sorted: the cells of the standard-cell
    library are built of these, and the device sweeps sweep two of them."""
    return tuple(sorted({name.lower() for name in re.findall(r"\b(sky130_fd_pr__\w+)", netlist.read_text())}))


def pdk_root() -> Path:
    """$PDK_ROOT, the one place it is read: set, not empty and a folder, else a KitError naming it (no default: a
    guessed folder hides a wrong setting)."""
    value = os.environ.get("PDK_ROOT", "")
    if not value:
        raise KitError(f"PDK_ROOT is not set: set it to the folder that holds {', '.join(KNOWN_KITS)}")
    if not Path(value).is_dir():
        raise KitError(f"PDK_ROOT={value} is not a folder: set it to the folder that holds {', '.join(KNOWN_KITS)}")
    return Path(value)


def find_kit(name: str) -> Kit:
    """Locate a kit by name under $PDK_ROOT, with its model library, spinit, cell netlist and typical Liberty."""
    if name not in KNOWN_KITS:
        raise KitError(f"unknown kit '{name}': hilo-corner knows {', '.join(KNOWN_KITS)}")
    root = pdk_root()
    kit = Kit(name=name, root=root / name)
    for needed in (kit.model_library, kit.spinit, kit.cell_netlist(), kit.liberty()):
        if not needed.is_file():
            raise KitError(f"kit '{name}' under PDK_ROOT={root} is incomplete: {needed} is missing")
    return kit


def check_pdk_root() -> tuple[Kit, ...]:
    """Every command's first step (cli.main): PDK_ROOT holds each kit hilo-corner knows with the files find_kit
    checks, or a KitError naming PDK_ROOT stops the command before any work."""
    return tuple(find_kit(name) for name in KNOWN_KITS)


@dataclass(frozen=True)
class TimingTable:
    """One NLDM table as shipped: index_1 input transition (s), index_2 load (F), values (s)."""
    index_1: tuple[float, ...]
    index_2: tuple[float, ...]
    values: tuple[tuple[float, ...], ...]

    def array(self) -> np.ndarray:
        return np.array(self.values)


@dataclass(frozen=True)
class ShippedArc:
    related_pin: str
    output_pin: str
    timing_sense: str
    tables: dict[str, TimingTable]  # keyed by cell_rise, cell_fall, rise_transition, fall_transition


@dataclass(frozen=True)
class ShippedCell:
    name: str
    area: float
    input_capacitance: dict[str, float]  # farads
    functions: dict[str, str]  # output pin -> function
    arcs: tuple[ShippedArc, ...]

    def arc(self, related_pin: str) -> ShippedArc:
        return next(a for a in self.arcs if a.related_pin == related_pin)


@dataclass(frozen=True)
class LibertyHeader:
    """What a written library must share with the shipped one (SI units inside)."""
    library_name: str
    time_unit: float  # seconds per Liberty time unit
    capacitance_unit: float  # farads per Liberty capacitance unit
    voltage_unit: str
    current_unit: str
    leakage_power_unit: str
    pulling_resistance_unit: str
    thresholds: dict[str, float]  # Liberty attribute name -> percent
    slew_derate_from_library: float
    nom_voltage: float
    nom_temperature: float
    default_max_transition: float  # seconds
    cells: dict[str, ShippedCell] = field(default_factory=dict)

    def slew_fraction(self) -> float:
        """Fraction of the swing between the slew thresholds (rise and fall are equal in sky130)."""
        return (self.thresholds["slew_upper_threshold_pct_rise"] - self.thresholds["slew_lower_threshold_pct_rise"]) / 100.0


THRESHOLD_ATTRIBUTES = tuple(
    f"{kind}_pct_{edge}"
    for kind in ("input_threshold", "output_threshold", "slew_lower_threshold", "slew_upper_threshold")
    for edge in ("rise", "fall")
)
UNIT_SCALE = {"ns": 1e-9, "ps": 1e-12, "us": 1e-6, "pf": 1e-12, "ff": 1e-15, "nf": 1e-9}


def unit_seconds(text: str) -> float:
    match = re.fullmatch(r'"?(\d+(?:\.\d*)?)\s*(\w+)"?', text.strip())
    if not match:
        raise KitError(f"cannot read Liberty unit {text!r}")
    return float(match.group(1)) * UNIT_SCALE[match.group(2).lower()]


def group_text(text: str, start: int) -> str:
    """The text of the brace-balanced group whose header begins at start."""
    depth = 0
    for pos in range(text.index("{", start), len(text)):
        depth += {"{": 1, "}": -1}.get(text[pos], 0)
        if depth == 0:
            return text[start : pos + 1]
    raise KitError("unbalanced Liberty group")


def _slice_library(text: str, cells: tuple[str, ...]) -> str:
    """Header plus the requested cells only: parsing the whole 13 MB library takes seconds we need not spend."""
    first_cell = text.index("\n    cell (")
    parts = [text[:first_cell]]
    for cell in cells:
        start = text.find(f'cell ("{cell}")')
        if start < 0:
            raise KitError(f"cell {cell} not in the shipped library")
        parts.append(group_text(text, start))
    return "\n".join(parts) + "\n}\n"


def read_table(group, time_unit: float, cap_unit: float) -> TimingTable:
    return TimingTable(
        index_1=tuple(float(v) * time_unit for v in group.get_array("index_1")[0]),
        index_2=tuple(float(v) * cap_unit for v in group.get_array("index_2")[0]),
        values=tuple(tuple(float(v) * time_unit for v in row) for row in group.get_array("values")),
    )


def unquote(value) -> str:
    return str(value).strip('"')


def _shipped_cell(group, time_unit: float, cap_unit: float) -> ShippedCell:
    caps, functions, arcs = {}, {}, []
    for pin in group.get_groups("pin"):
        name = unquote(pin.args[0])
        direction = unquote(pin["direction"])
        if direction == "input":
            caps[name] = float(pin["capacitance"]) * cap_unit
            continue
        functions[name] = unquote(pin["function"])
        for timing in pin.get_groups("timing"):
            tables = {
                kind: read_table(timing.get_group(kind), time_unit, cap_unit)
                for kind in TABLE_KINDS
            }
            arcs.append(ShippedArc(unquote(timing["related_pin"]), name, unquote(timing["timing_sense"]), tables))
    return ShippedCell(unquote(group.args[0]), float(group["area"]), caps, functions, tuple(arcs))


def library_units(library) -> tuple[float, float]:
    """(seconds per time unit, farads per capacitance unit) of a parsed Liberty library."""
    cap_value, cap_name = library.get_attributes("capacitive_load_unit")[0]
    return unit_seconds(str(library["time_unit"])), float(cap_value) * UNIT_SCALE[unquote(cap_name).lower()]


def read_liberty_header(path: Path, cells: tuple[str, ...]) -> LibertyHeader:
    # imported here, not with the module: the liberty package loads sympy, about a second of every process that
    # imports it, and every ngspice worker imports this module (spice/decks.py) without reading a Liberty file
    from liberty.parser import parse_liberty

    library = parse_liberty(_slice_library(path.read_text(), cells))
    time_unit, cap_unit = library_units(library)
    return LibertyHeader(
        library_name=unquote(library.args[0]),
        time_unit=time_unit,
        capacitance_unit=cap_unit,
        voltage_unit=unquote(library["voltage_unit"]),
        current_unit=unquote(library["current_unit"]),
        leakage_power_unit=unquote(library["leakage_power_unit"]),
        pulling_resistance_unit=unquote(library["pulling_resistance_unit"]),
        thresholds={name: float(library[name]) for name in THRESHOLD_ATTRIBUTES},
        slew_derate_from_library=float(library["slew_derate_from_library"]),
        nom_voltage=float(library["nom_voltage"]),
        nom_temperature=float(library["nom_temperature"]),
        default_max_transition=float(library["default_max_transition"]) * time_unit,
        cells={c.name: c for c in (_shipped_cell(g, time_unit, cap_unit) for g in library.get_groups("cell"))},
    )
