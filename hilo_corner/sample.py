"""The characterisation sample: which cells, which (V, T) points (Celsius throughout).

The sample TOML is validated whole before any work: a bad value found after hundreds of simulations
costs the runs, a KeyError costs the reader the file and the key.
"""
from __future__ import annotations

import math
import tomllib
from dataclasses import dataclass
from pathlib import Path

DEFAULT_SAMPLE = Path(__file__).resolve().parent.parent / "config" / "spine.toml"
ZERO_KELVIN = -273.15  # Celsius

REQUIRED_KEYS = (
    "kit", "process", "library", "cells", "references", "training_vdd", "training_temperature",
    "unseen", "device_temperature", "corners",
)
OPTIONAL_KEYS = ("extracted_cells",)
REFERENCE_KEYS = ("vdd", "temperature")
REGIONS = ("weak", "moderate", "strong")


class SampleError(ValueError):
    """A sample TOML that cannot be used; the message names the file and the key."""


@dataclass(frozen=True)
class Condition:
    vdd: float  # volts
    temperature: float  # Celsius

    @property
    def name(self) -> str:
        """Corner name in the shipped style, e.g. tt_025C_1v80, tt_n40C_1v20."""
        temp = f"n{abs(self.temperature):02.0f}" if self.temperature < 0 else f"{self.temperature:03.0f}"
        volts = f"{self.vdd:.2f}".replace(".", "v")
        return f"tt_{temp}C_{volts}"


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

    @property
    def training(self) -> tuple[Condition, ...]:
        return tuple(Condition(v, t) for v in self.training_vdd for t in self.training_temperature)

    @property
    def all_conditions(self) -> tuple[Condition, ...]:
        return tuple(dict.fromkeys(self.training + self.unseen + tuple(self.references.values())))

    @property
    def reference(self) -> Condition:
        """The strong-inversion reference: the shipped typical corner, where shipped tables are compared."""
        return self.references["strong"]


def check_supply(vdd: float) -> float:
    if not math.isfinite(vdd) or vdd <= 0:
        raise ValueError(f"a supply must be a finite number of volts above 0, got {vdd!r}")
    return vdd


def check_temperature(temperature: float) -> float:
    if not math.isfinite(temperature) or temperature <= ZERO_KELVIN:
        raise ValueError(f"a temperature must be a finite number of degrees Celsius above {ZERO_KELVIN}, got {temperature!r}")
    return temperature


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
    return Sample(
        kit=_text(raw["kit"], at("kit")),
        process=_text(raw["process"], at("process")),
        library=_text(raw["library"], at("library")),
        cells=cells,
        extracted_cells=extracted,
        references=_references(raw["references"], at("references")),
        training_vdd=_axis(raw["training_vdd"], at("training_vdd"), check_supply),
        training_temperature=_axis(raw["training_temperature"], at("training_temperature"), check_temperature),
        unseen=_conditions(raw["unseen"], at("unseen")),
        device_temperatures=_axis(raw["device_temperature"], at("device_temperature"), check_temperature),
        corners=corners,
    )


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
    """Each corner's files are named after it: two corners with one name would overwrite each other."""
    seen: dict[str, Condition] = {}
    for corner in corners:
        other = seen.setdefault(corner.name, corner)
        if other is not corner:
            raise SampleError(
                f"{where}: [{other.vdd}, {other.temperature}] and [{corner.vdd}, {corner.temperature}] share the name {corner.name}"
            )
