"""The characterisation sample: which cells, which (V, T) points (Celsius throughout).

The sample TOML is validated whole before any work: a bad value found after hundreds of simulations
costs the runs, a KeyError costs the reader the file and the key.
"""
from __future__ import annotations

import dataclasses
import hashlib
import math
import tomllib
from dataclasses import dataclass
from decimal import Decimal
from pathlib import Path

from hilo_corner.kit import TABLE_KINDS

DEFAULT_SAMPLE = Path(__file__).resolve().parent.parent / "config" / "spine.toml"
ZERO_KELVIN = -273.15  # Celsius

REQUIRED_KEYS = (
    "kit", "process", "library", "cells", "references", "training_vdd", "training_temperature",
    "unseen", "device_temperature", "corners",
)
OPTIONAL_KEYS = ("extracted_cells", "left_out", "checked_nodes", "checked_between", "measure_margins")
LEFT_OUT_KEYS = ("cell", "related_pin", "kind", "vdd", "temperature", "from_index_1", "gap")
LEFT_OUT_OPTIONAL_KEYS = ("measured_at",)
REFERENCE_KEYS = ("vdd", "temperature")
REGIONS = ("weak", "moderate", "strong")
# A corner's files are named <corner>.lib and the like, inside one folder: the name must fit one file name (Linux).
FILE_NAME_LIMIT = 255  # bytes
CORNER_FILE_SUFFIX = ".lib"


class SampleError(ValueError):
    """A sample TOML that cannot be used; the message names the file and the key."""


@dataclass(frozen=True)
class Condition:
    vdd: float  # volts
    temperature: float  # Celsius

    @property
    def name(self) -> str:
        """Corner name, one to one with (V, T): the kit's spelling where the supply has at most two decimals and the
        temperature is whole (tt_025C_1v80, tt_n40C_1v20), else every decimal of each value, the temperature's after
        a 'p' (0.434 V, -30.4 C: tt_n30p4C_0v434). Two corners that differ in either value never share a name, so
        neither their files nor their Liberty library and operating_conditions names can be taken for each other."""
        whole, fraction = _decimal_digits(self.temperature)
        temp = ("n" + whole.zfill(2) if self.temperature < 0 else whole.zfill(3)) + (f"p{fraction}" if fraction else "")
        whole, fraction = _decimal_digits(self.vdd)
        return f"tt_{temp}C_{whole}v{fraction.ljust(2, '0')}"


def _decimal_digits(value: float) -> tuple[str, str]:
    """|value| in positional decimal, (whole digits, fraction digits without trailing zeros), read from the shortest
    text that reads back as the same float: two different floats never give the same digits (rounded, 29.6 C and
    30 C would both read 030C, -0.4 C and -0.3 C both n00C, 0.434 V and 0.43 V both 0v43)."""
    text = format(abs(Decimal(repr(float(value)))), "f")
    whole, _, fraction = text.partition(".")
    return whole, fraction.rstrip("0")


@dataclass(frozen=True)
class LeftOut:
    """Entries of one arc's table (`kind`) that the model cannot carry, left out of what is written and claimed: at
    every corner inside the (V, T) box, the arc's timing group, whose four tables share one grid, stops its written
    index_1 short of position `from_index_1` (rows from there on are not written). `gap` names the GAPS.md row that
    states the measured error."""
    cell: str
    related_pin: str
    kind: str  # a Liberty table: cell_rise, cell_fall, rise_transition or fall_transition
    vdd: tuple[float, float]  # volts, both ends inside
    temperature: tuple[float, float]  # Celsius, both ends inside
    from_index_1: int
    gap: str
    # the point inside the box where the miss was measured (benchmarks/interval_scan.py), where the rows are written
    # anyway and measured again; without it, the unseen points inside the box
    measured_at: Condition | None = None

    def inside(self, corner: Condition) -> bool:
        """The corner lies in the box, its ends included."""
        return self.vdd[0] <= corner.vdd <= self.vdd[1] and self.temperature[0] <= corner.temperature <= self.temperature[1]

    def covers(self, cell: str, related_pin: str, corner: Condition) -> bool:
        return (cell, related_pin) == (self.cell, self.related_pin) and self.inside(corner)


@dataclass(frozen=True)
class Sample:
    kit: str
    process: str  # the model library's section (tt, ss, ff...) every deck loads
    library: str
    cells: tuple[str, ...]
    extracted_cells: tuple[str, ...]
    references: dict[str, Condition]  # region -> where g is 1 for inv_1
    training_vdd: tuple[float, ...]  # the training points are the full grid of these two
    training_temperature: tuple[float, ...]
    unseen: tuple[Condition, ...]
    device_temperatures: tuple[float, ...]
    corners: tuple[Condition, ...]
    left_out: tuple[LeftOut, ...] = ()
    # training nodes where every written entry is checked like the unseen points' (a table there is the measured
    # one, read at the corner's own loads)
    checked_nodes: tuple[Condition, ...] = ()
    # points inside the fitted range, off every training node, where the accuracy gate writes every cell itself and
    # checks every written entry like the unseen points', neither characterised nor written as corners: with the
    # unseen points they put a checked point inside every supply and every temperature interval of the grid
    checked_between: tuple[Condition, ...] = ()
    measure_margins: bool = False  # `make lib` measures the extrapolation margins side by side (verify/margins.py)

    @property
    def fingerprint(self) -> str:
        """A digest of every value the sample holds, not of its comments: a report names the sample it was made from
        by it, so that a report of another sample is told apart. A key added to samples later is left out of the
        digest while at its default (ADDED_LATER), so a sample's digest changes when its values do, not when the
        format gains a key it does not use."""
        return hashlib.sha256(_values(self).encode()).hexdigest()[:16]

    @property
    def training(self) -> tuple[Condition, ...]:
        return tuple(Condition(v, t) for v in self.training_vdd for t in self.training_temperature)

    @property
    def all_conditions(self) -> tuple[Condition, ...]:
        return tuple(dict.fromkeys(self.training + self.unseen + tuple(self.references.values())))

    @property
    def checked_points(self) -> tuple[Condition, ...]:
        """Every point whose written Liberty the bench measures entry by entry: the unseen ones, the nodes, then the
        points between nodes."""
        return self.unseen + self.checked_nodes + self.checked_between

    @property
    def reference(self) -> Condition:
        """The strong-inversion reference: the shipped typical corner, where shipped tables are compared."""
        return self.references["strong"]

    @property
    def function_points(self) -> tuple[Condition, ...]:
        """Where every cell's function is checked by DC runs before any arc: the strong reference and the training
        grid's four corners (a cell of stacked devices can fail to reach a logic level at the lowest, coldest one)."""
        ends = [(v, t) for v in (min(self.training_vdd), max(self.training_vdd))
                for t in (min(self.training_temperature), max(self.training_temperature))]
        return tuple(dict.fromkeys((self.reference, *(Condition(v, t) for v, t in ends))))


def check_supply(vdd: float) -> float:
    if not math.isfinite(vdd) or vdd <= 0:
        raise ValueError(f"a supply must be a finite number of volts above 0, got {vdd!r}")
    return vdd


def check_temperature(temperature: float) -> float:
    if not math.isfinite(temperature) or temperature <= ZERO_KELVIN:
        raise ValueError(f"a temperature must be a finite number of degrees Celsius above {ZERO_KELVIN}, got {temperature!r}")
    return temperature


# Keys samples gained after the fingerprint was first written into reports: left out of it while at their default.
ADDED_LATER = frozenset({"checked_between", "measured_at"})


def _values(value) -> str:
    """repr of a sample's values, a field of ADDED_LATER left out while at its default."""
    if dataclasses.is_dataclass(value) and not isinstance(value, type):
        kept = [
            f"{f.name}={_values(getattr(value, f.name))}"
            for f in dataclasses.fields(value)
            if not (f.name in ADDED_LATER and getattr(value, f.name) == f.default)
        ]
        return f"{type(value).__name__}({', '.join(kept)})"
    if isinstance(value, tuple):
        return "(" + ", ".join(_values(v) for v in value) + ("," if len(value) == 1 else "") + ")"
    if isinstance(value, dict):
        return "{" + ", ".join(f"{k!r}: {_values(v)}" for k, v in value.items()) + "}"
    return repr(value)


def load_sample(path: Path = DEFAULT_SAMPLE) -> Sample:
    """The sample at `path`, every key checked; SampleError names the file and the first bad key."""
    raw = _read_toml(path)
    _check_keys(raw, REQUIRED_KEYS, OPTIONAL_KEYS, f"{path}")
    at = lambda key: f"{path}: {key}"  # noqa: E731
    cells = _names(raw["cells"], at("cells"))
    extracted = _names(raw.get("extracted_cells", []), at("extracted_cells"), allow_empty=True)
    stray = [c for c in extracted if c not in cells]
    if stray:
        raise SampleError(f"{at('extracted_cells')}: {', '.join(stray)} not in cells")
    corners = _conditions(raw["corners"], at("corners"))
    _check_corner_names(corners, at("corners"))
    training_vdd = _axis(raw["training_vdd"], at("training_vdd"), check_supply)
    training_temperature = _axis(raw["training_temperature"], at("training_temperature"), check_temperature)
    nodes = {(v, t) for v in training_vdd for t in training_temperature}
    unseen = _conditions(raw["unseen"], at("unseen"))
    checked_nodes = _conditions(raw.get("checked_nodes", []), at("checked_nodes"))
    for key, points, on_grid in (("unseen", unseen, False), ("checked_nodes", checked_nodes, True)):
        for i, point in enumerate(points):
            if ((point.vdd, point.temperature) in nodes) != on_grid:
                raise SampleError(f"{at(key)}[{i}]: {point.vdd} V, {point.temperature} C is {'not ' if on_grid else ''}a training node")
            if point not in corners:
                raise SampleError(f"{at(key)}[{i}]: {point.vdd} V, {point.temperature} C is not among the corners, so nothing is written there to check")
    checked_between = _conditions(raw.get("checked_between", []), at("checked_between"))
    for i, point in enumerate(checked_between):
        inside = training_vdd[0] <= point.vdd <= training_vdd[-1] and training_temperature[0] <= point.temperature <= training_temperature[-1]
        if (point.vdd, point.temperature) in nodes or not inside:
            raise SampleError(f"{at('checked_between')}[{i}]: {point.vdd} V, {point.temperature} C is {'a training node' if inside else 'outside the training grid'}")
    return Sample(
        kit=_text(raw["kit"], at("kit")),
        process=_text(raw["process"], at("process")),
        library=_text(raw["library"], at("library")),
        cells=cells,
        extracted_cells=extracted,
        references=_references(raw["references"], at("references")),
        training_vdd=training_vdd,
        training_temperature=training_temperature,
        unseen=unseen,
        device_temperatures=_axis(raw["device_temperature"], at("device_temperature"), check_temperature),
        corners=corners,
        left_out=_left_out(raw.get("left_out", []), at("left_out"), cells),
        checked_nodes=checked_nodes,
        checked_between=checked_between,
        measure_margins=_flag(raw.get("measure_margins", False), at("measure_margins")),
    )


def _flag(value, where: str) -> bool:
    if not isinstance(value, bool):
        raise SampleError(f"{where}: expected true or false, got {_kind(value)}")
    return value


def _read_toml(path: Path) -> dict:
    try:
        with open(path, "rb") as handle:
            return tomllib.load(handle)
    except OSError as error:
        raise SampleError(f"{path}: cannot read the sample: {error.strerror or error}") from error
    except tomllib.TOMLDecodeError as error:  # its message carries the line and column
        raise SampleError(f"{path}: not valid TOML: {error}") from error
    except UnicodeDecodeError as error:
        raise SampleError(f"{path}: not valid TOML: not UTF-8 text") from error


def _check_keys(table: dict, required: tuple[str, ...], optional: tuple[str, ...], where: str) -> None:
    missing = [k for k in required if k not in table]
    if missing:
        raise SampleError(f"{where}: missing key {', '.join(missing)}")
    unknown = [k for k in table if k not in required + optional]
    if unknown:
        raise SampleError(f"{where}: unknown key {', '.join(unknown)} (known: {', '.join(required + optional)})")


def _kind(value) -> str:
    return f"{type(value).__name__} {value!r}"


def _text(value, where: str) -> str:
    if not isinstance(value, str) or not value:
        raise SampleError(f"{where}: expected a non-empty string, got {_kind(value)}")
    return value


def _names(value, where: str, allow_empty: bool = False) -> tuple[str, ...]:
    if not isinstance(value, list) or not (value or allow_empty):
        raise SampleError(f"{where}: expected a non-empty list of cell names, got {_kind(value)}")
    names = tuple(_text(v, f"{where}[{i}]") for i, v in enumerate(value))
    twice = sorted({n for n in names if names.count(n) > 1})
    if twice:
        raise SampleError(f"{where}: {', '.join(twice)} given more than once")
    return names


def _number(value, where: str) -> float:
    # TOML booleans are Python ints: refuse them by name rather than read true as 1.0
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise SampleError(f"{where}: expected a number, got {_kind(value)}")
    if not math.isfinite(value):
        raise SampleError(f"{where}: expected a finite number, got {value!r}")
    return float(value)


def _physical(value: float, check, where: str) -> float:
    try:
        return check(value)
    except ValueError as error:
        raise SampleError(f"{where}: {error}") from error


def _axis(value, where: str, check) -> tuple[float, ...]:
    """A training or sweep axis: at least two numbers, strictly ascending, each passing `check`."""
    if not isinstance(value, list):
        raise SampleError(f"{where}: expected a list of numbers, got {_kind(value)}")
    axis = tuple(_physical(_number(v, f"{where}[{i}]"), check, f"{where}[{i}]") for i, v in enumerate(value))
    if len(axis) < 2 or any(b <= a for a, b in zip(axis, axis[1:])):
        raise SampleError(f"{where}: expected at least two numbers, strictly ascending, got {list(axis)}")
    return axis


def _condition(vdd, temperature, where: str) -> Condition:
    return Condition(
        _physical(_number(vdd, f"{where} vdd"), check_supply, f"{where} vdd"),
        _physical(_number(temperature, f"{where} temperature"), check_temperature, f"{where} temperature"),
    )


def _reference(value, where: str) -> Condition:
    if not isinstance(value, dict):
        raise SampleError(f"{where}: expected a table {{ vdd = ..., temperature = ... }}, got {_kind(value)}")
    _check_keys(value, REFERENCE_KEYS, (), where)
    return _condition(value["vdd"], value["temperature"], where)


def _references(value, where: str) -> dict[str, Condition]:
    if not isinstance(value, dict):
        raise SampleError(f"{where}: expected a table with {', '.join(REGIONS)}, got {_kind(value)}")
    _check_keys(value, REGIONS, (), where)
    return {region: _reference(value[region], f"{where}.{region}") for region in REGIONS}


def _conditions(value, where: str) -> tuple[Condition, ...]:
    if not isinstance(value, list):
        raise SampleError(f"{where}: expected a list of [vdd, temperature] pairs, got {_kind(value)}")
    pairs = []
    for i, pair in enumerate(value):
        if not isinstance(pair, list) or len(pair) != 2:
            raise SampleError(f"{where}[{i}]: expected a [vdd, temperature] pair, got {_kind(pair)}")
        pairs.append(_condition(*pair, f"{where}[{i}]"))
    return tuple(pairs)


def _check_corner_names(corners: tuple[Condition, ...], where: str) -> None:
    """Each corner's files are named after it (build/lib/<corner>.lib and the rest): two corners with one name would
    overwrite each other. Names are one to one with (V, T), so this refuses a corner given twice; and a name too
    long for one file name (a value of hundreds of decimals, such as 1e-300 C)."""
    seen: dict[str, Condition] = {}
    for i, corner in enumerate(corners):
        if len((corner.name + CORNER_FILE_SUFFIX).encode()) > FILE_NAME_LIMIT:
            raise SampleError(
                f"{where}[{i}]: [{corner.vdd}, {corner.temperature}] spelt in full is a corner name of {len(corner.name)} "
                f"characters, too long for a file name ({FILE_NAME_LIMIT} bytes with {CORNER_FILE_SUFFIX})"
            )
        other = seen.setdefault(corner.name, corner)
        if other is not corner:
            raise SampleError(
                f"{where}: [{other.vdd}, {other.temperature}] and [{corner.vdd}, {corner.temperature}] share the name {corner.name}"
            )


def _box(value, where: str, check) -> tuple[float, float]:
    if not isinstance(value, list) or len(value) != 2:
        raise SampleError(f"{where}: expected [low, high], got {_kind(value)}")
    low, high = (_physical(_number(v, f"{where}[{i}]"), check, f"{where}[{i}]") for i, v in enumerate(value))
    if high < low:
        raise SampleError(f"{where}: expected low <= high, got {value}")
    return low, high


def _left_out(value, where: str, cells: tuple[str, ...]) -> tuple[LeftOut, ...]:
    if not isinstance(value, list):
        raise SampleError(f"{where}: expected a list of tables, got {_kind(value)}")
    entries = []
    for n, item in enumerate(value):
        at = f"{where}[{n}]"
        if not isinstance(item, dict):
            raise SampleError(f"{at}: expected a table with {', '.join(LEFT_OUT_KEYS)}, got {_kind(item)}")
        _check_keys(item, LEFT_OUT_KEYS, LEFT_OUT_OPTIONAL_KEYS, at)
        cell = _text(item["cell"], f"{at}.cell")
        if cell not in cells:
            raise SampleError(f"{at}.cell: {cell} not in cells")
        kind = _text(item["kind"], f"{at}.kind")
        if kind not in TABLE_KINDS:
            raise SampleError(f"{at}.kind: expected one of {', '.join(TABLE_KINDS)}, got {kind!r}")
        first = item["from_index_1"]
        if isinstance(first, bool) or not isinstance(first, int) or first < 1:
            raise SampleError(f"{at}.from_index_1: expected a position of 1 or more (index_1[0] is always written), got {_kind(first)}")
        gap = _text(item["gap"], f"{at}.gap")
        vdd, temperature = _box(item["vdd"], f"{at}.vdd", check_supply), _box(item["temperature"], f"{at}.temperature", check_temperature)
        measured_at = _conditions([item["measured_at"]], f"{at}.measured_at")[0] if "measured_at" in item else None
        entry = LeftOut(cell, _text(item["related_pin"], f"{at}.related_pin"), kind, vdd, temperature, first, gap, measured_at)
        if measured_at is not None and not entry.inside(measured_at):
            raise SampleError(f"{at}.measured_at: {measured_at.vdd} V, {measured_at.temperature} C is outside the box")
        entries.append(entry)
    return tuple(entries)
