"""The characterisation sample: which cells, which (V, T) points (Celsius throughout)."""
from __future__ import annotations

import tomllib
from dataclasses import dataclass
from pathlib import Path

DEFAULT_SAMPLE = Path(__file__).resolve().parent.parent / "config" / "spine.toml"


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
    library: str
    cells: tuple[str, ...]
    extracted_cells: tuple[str, ...]
    reference: Condition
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
        return tuple(dict.fromkeys(self.training + self.unseen + (self.reference,)))


def load_sample(path: Path = DEFAULT_SAMPLE) -> Sample:
    raw = tomllib.loads(path.read_text())
    pairs = lambda rows: tuple(Condition(float(v), float(t)) for v, t in rows)  # noqa: E731
    return Sample(
        kit=raw["kit"],
        library=raw["library"],
        cells=tuple(raw["cells"]),
        extracted_cells=tuple(raw.get("extracted_cells", ())),
        reference=Condition(raw["reference"]["vdd"], raw["reference"]["temperature"]),
        training_vdd=tuple(float(v) for v in raw["training_vdd"]),
        training_temperature=tuple(float(t) for t in raw["training_temperature"]),
        unseen=pairs(raw["unseen"]),
        device_temperatures=tuple(raw["device_temperature"]),
        corners=pairs(raw["corners"]),
    )
