"""Deck templates (jinja2 .sp.j2 under hilo_corner/decks) rendered into concrete, hashable decks."""
from __future__ import annotations

import hashlib
import re
from dataclasses import dataclass, field
from functools import cache
from pathlib import Path

import jinja2

from hilo_corner.kit import ModelCorner
from hilo_corner.spice.models import library_section, loaded_library
from hilo_corner.spice.options import option_text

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
    expected_measures: tuple[str, ...]
    models: ModelCorner
    # Fewest pending runs worth a worker of its own: a worker first spends CPU time loading the models,
    # so a few short runs (device sweeps) go faster in one session than spread over many.
    runs_per_worker: int = 1


@dataclass(frozen=True)
class Point:
    """What varies between runs of one loaded circuit."""
    params: dict = field(hash=False)
    temperature_c: float
    analysis: str  # the ngspice analysis command, e.g. "tran 1e-12 5e-09"
    options: dict = field(default_factory=dict, hash=False)  # solver options, re-applied after each reset
    # The measures this run must give, where it times only some of its circuit's edges; else the circuit's own.
    measures: tuple[str, ...] = ()

    def expected(self, circuit: Circuit) -> tuple[str, ...]:
        return self.measures or circuit.expected_measures


def render(circuit: Circuit, point: Point, model_library: Path | None = None) -> str:
    """The deck of `point`. `model_library`: loaded_library's file for the circuit's models, passed by a caller
    that renders many decks at once (each asking stats every file the library includes)."""
    return _environment().get_template(circuit.template).render(
        **circuit.context,
        params=point.params,
        temperature_c=point.temperature_c,
        analysis=point.analysis,
        options=option_text(point.options),
        model_library=model_library or loaded_library(circuit.models),
        process=circuit.models.process,
    )


# `.include FILE`, `.inc FILE` and `.lib FILE SECTION`, the file quoted or bare; a `.lib SECTION` alone
# opens a section of a library file and names no file.
_REFERENCE = re.compile(
    rb"""^(?P<lead>[ \t]*\.(?P<keyword>include|inc|lib)[ \t]+)(?P<file>"[^"\n]*"|'[^'\n]*'|[^\s"']+)"""
    rb"""(?P<section>[ \t]+[^\s*]+)?""",
    re.IGNORECASE | re.MULTILINE,
)


@dataclass
class DeckKeys:
    """Cache keys of one run's decks. Every file a deck reads enters the key by its content, never by its path,
    so a build folder copied elsewhere keeps its cache; thousands of decks share the same includes, so each
    file is digested once per run (a file changed during the run is not seen)."""
    spinit: Path  # copied into each run folder as .spiceinit
    ngspice_version: str
    _digests: dict[tuple[Path, str], str] = field(default_factory=dict, init=False, repr=False, compare=False)

    def key(self, text: str, options: dict[str, float]) -> str:
        """SHA-256 of the deck with its files' digests in place of their paths, the spinit file, the simulator
        and the solver options it runs with."""
        digest = hashlib.sha256(self._substituted(text.encode(), None))
        for part in (self.file_digest(self.spinit), self.ngspice_version, repr(sorted(options.items()))):
            digest.update(b"\0" + part.encode())
        return digest.hexdigest()

    def file_digest(self, path: Path, section: str = "") -> str:
        """Digest of a file with the files it includes; of a library file, of `section` and its files only."""
        if (path, section) not in self._digests:
            text = path.read_bytes()
            if section:
                text = library_section(text, section, path)
            self._digests[path, section] = hashlib.sha256(self._substituted(text, path.parent)).hexdigest()
        return self._digests[path, section]

    def _substituted(self, text: bytes, folder: Path | None) -> bytes:
        """`text` with every file it names replaced by that file's digest; relative names are found from
        `folder`, the including file's, as ngspice does (a deck itself must name absolute paths)."""
        def replace(match: re.Match[bytes]) -> bytes:
            is_library = match["keyword"].lower() == b"lib"
            if is_library and not match["section"]:
                return match[0]
            name = Path(match["file"].strip(b"\"'").decode())
            if not name.is_absolute():
                if folder is None:
                    raise ValueError(f"deck names the relative path {name}; its runs start in another folder")
                name = folder / name
            section = match["section"].strip().decode() if is_library else ""
            return match["lead"] + b"sha256:" + self.file_digest(name, section).encode() + (match["section"] or b"")

        return _REFERENCE.sub(replace, text)
