"""The process section of the kit's model library as our decks load it: only the device subcircuits the cells use.

The kit's combined library defines every sky130 device in one file of 42,000 lines (continuous/models_fet.spice),
and ngspice parses all of it whatever a deck instantiates: a load takes many times longer than one of only the
two devices the hd cells are built of, with the same measures to the last digit ngspice prints (tests/test_models.py).
Every worker loads the models once per deck, and a run of the tests starts many workers.

The section is written again with each file it includes named by its absolute path, but that a file of
subcircuits alone (no includes of its own) is replaced by a copy holding the subcircuits `devices` names and the
ones they instantiate. Both files are named by their content and written outside the repository (the kit's files
are never copied into it), under the system's temporary folder; they are made again from the kit's files whenever
those change, so a deck's cache key (spice/decks.py DeckKeys, by content) follows the kit's own lines.
"""
from __future__ import annotations

import hashlib
import os
import re
import tempfile
from functools import lru_cache
from pathlib import Path

from hilo_corner.kit import ModelCorner

MODEL_FOLDER = Path(tempfile.gettempdir()) / "hilo-corner-models"
_INCLUDE = re.compile(r"""^(?P<lead>\s*\.(?:include|inc)\s+)(?P<file>"[^"\n]*"|'[^'\n]*'|\S+)\s*$""", re.IGNORECASE)
_NESTED = re.compile(r"^\s*\.(include|inc|lib)\s", re.IGNORECASE | re.MULTILINE)
_SUBCKT = re.compile(r"^\s*\.subckt\s+(\S+)", re.IGNORECASE | re.MULTILINE)
_ENDS = re.compile(r"^\s*\.ends\b", re.IGNORECASE)
_WORD = re.compile(r"[\w.]+")

Stamp = tuple[str, int, int]  # path, modification time (ns), size


def loaded_library(models: ModelCorner) -> Path:
    """The library file a deck of `models` loads (its one section named models.process)."""
    library_stamp = _stamp(models.library)
    stamps = (library_stamp, *map(_stamp, _section_includes(models.library, models.process, library_stamp)))
    path = _written_library(models, stamps)
    if not path.is_file():  # the temporary folder was emptied under a running process
        _written_library.cache_clear()
        path = _written_library(models, stamps)
    return path


def _stamp(path: Path) -> Stamp:
    status = path.stat()
    return str(path), status.st_mtime_ns, status.st_size


def library_section(text: bytes, section: str, library: Path) -> bytes:
    """The lines of `.lib SECTION` ... `.endl` in a library file's text."""
    lines = text.splitlines(keepends=True)
    words = [line.lower().split()[:2] for line in lines]
    try:
        start = words.index([b".lib", section.lower().encode()])
        end = next(i for i in range(start + 1, len(lines)) if words[i][:1] == [b".endl"])
    except (ValueError, StopIteration):
        raise ValueError(f"{library} has no complete section '.lib {section}' ... '.endl'") from None
    return b"".join(lines[start : end + 1])


def _section_lines(library: Path, process: str) -> list[str]:
    return library_section(library.read_bytes(), process, library).decode().splitlines()


def _included(library: Path, match: re.Match[str]) -> Path:
    return (library.parent / match["file"].strip("\"'")).resolve()


@lru_cache(maxsize=16)
def _section_includes(library: Path, process: str, _library_stamp: Stamp) -> tuple[Path, ...]:
    """The files the section includes directly (the stamp makes a changed library read again)."""
    matches = (_INCLUDE.match(line) for line in _section_lines(library, process))
    return tuple(_included(library, m) for m in matches if m)


@lru_cache(maxsize=16)
def _written_library(models: ModelCorner, _stamps: tuple[Stamp, ...]) -> Path:
    """The section with absolute includes and its files of subcircuits cut to the devices (the stamps make changed
    files read again)."""
    lines = []
    for line in _section_lines(models.library, models.process):
        match = _INCLUDE.match(line)
        if match:
            included = _included(models.library, match)
            text = included.read_text()
            if _NESTED.search(text) or not _SUBCKT.search(text):
                line = f'{match["lead"]}"{included}"'
            else:
                line = f'{match["lead"]}"{write_named(included.stem, "spice", cut_subcircuits(text, models.devices))}"'
        lines.append(line)
    return write_named(models.library.stem, "lib", "\n".join(lines) + "\n")


def cut_subcircuits(text: str, devices: tuple[str, ...]) -> str:
    """`text` without the subcircuits that neither `devices` names nor a kept subcircuit instantiates; every line
    outside a subcircuit stays (names compared without case, as ngspice does)."""
    blocks: list[tuple[str | None, list[str]]] = [(None, [])]  # (subcircuit name or None, its lines)
    for line in text.splitlines():
        opened = _SUBCKT.match(line)
        if opened:
            blocks.append((opened.group(1).lower(), [line]))
            continue
        blocks[-1][1].append(line)
        if blocks[-1][0] is not None and _ENDS.match(line):
            blocks.append((None, []))
    defined = {name for name, _ in blocks if name is not None}
    kept = {d.lower() for d in devices} & defined
    while True:
        used = {w.lower() for name, body in blocks if name in kept for w in _WORD.findall("\n".join(body[1:]))}
        grown = kept | (used & defined)
        if grown == kept:
            break
        kept = grown
    return "".join(line + "\n" for name, body in blocks if name is None or name in kept for line in body)


def write_named(stem: str, suffix: str, text: str) -> Path:
    """`text` in MODEL_FOLDER under a name of its content, written whole (a temporary file renamed) if not there."""
    path = MODEL_FOLDER / f"{stem}-{hashlib.sha256(text.encode()).hexdigest()[:16]}.{suffix}"
    if not path.is_file():
        MODEL_FOLDER.mkdir(parents=True, exist_ok=True)
        handle, temporary = tempfile.mkstemp(dir=MODEL_FOLDER, prefix=f".{path.name}.")
        with os.fdopen(handle, "w") as stream:
            stream.write(text)
        os.chmod(temporary, 0o644)  # mkstemp makes it private; a copy of public models is not
        os.replace(temporary, path)
    return path
