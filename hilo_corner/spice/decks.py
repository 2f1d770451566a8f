"""Deck templates (jinja2 .sp.j2 under hilo_corner/decks) rendered into concrete, hashable decks."""
from __future__ import annotations

import hashlib
from dataclasses import dataclass, field
from functools import cache
from pathlib import Path

import jinja2

TEMPLATE_DIR = Path(__file__).resolve().parent.parent / "decks"


@cache
def _environment() -> jinja2.Environment:
    return jinja2.Environment(
        loader=jinja2.FileSystemLoader(TEMPLATE_DIR), undefined=jinja2.StrictUndefined, keep_trailing_newline=True
    )


@dataclass(frozen=True)
class Circuit:
    """A template plus everything fixed while a session runs (netlists, instances, measurements)."""
    template: str
    context: dict = field(hash=False)
    expected_measures: tuple[str, ...] = ()
    model_library: Path = Path()
    # Fewest pending runs worth a worker of its own: a worker spends 5-7 CPU-seconds loading the models,
    # so short runs (a 50-90 ms device sweep) go faster in one session than spread over many.
    runs_per_worker: int = 1


@dataclass(frozen=True)
class Point:
    """What varies between runs of one loaded circuit."""
    params: dict = field(hash=False)
    temperature_c: float
    analysis: str  # the ngspice analysis command, e.g. "tran 1e-12 5e-09"
    options: dict = field(default_factory=dict, hash=False)  # solver options, re-applied after each reset


def render(circuit: Circuit, point: Point) -> str:
    return _environment().get_template(circuit.template).render(
        **circuit.context,
        params=point.params,
        temperature_c=point.temperature_c,
        analysis=point.analysis,
        options=" ".join(f"{name}={value!r}" for name, value in point.options.items()),
        model_library=circuit.model_library,
    )


@cache
def _file_digest(path: Path) -> str:
    return hashlib.sha256(path.read_bytes()).hexdigest()


def deck_key(text: str, model_library: Path, ngspice_version: str) -> str:
    """Cache key: the rendered deck, the model file it loads and the simulator that runs it."""
    digest = hashlib.sha256()
    for part in (text, _file_digest(model_library), ngspice_version):
        digest.update(part.encode())
        digest.update(b"\0")
    return digest.hexdigest()
