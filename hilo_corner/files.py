"""Files the tool writes: a temp file in the same folder, renamed into place, so nothing is ever half-written."""
from __future__ import annotations

import fcntl
import os
import tempfile
from collections.abc import Iterator
from contextlib import contextmanager
from pathlib import Path

from hilo_corner.progress import say


class OutputError(RuntimeError):
    """An output path that cannot be written; the message names it."""


def check_output_path(path: Path) -> None:
    """Refuse before any work an output that is a folder or lies where nothing can be written."""
    path = Path(path)
    if path.is_dir():
        raise OutputError(f"output {path} is a directory, not a file")
    parent = path.parent
    while not parent.exists():
        parent = parent.parent
    if not parent.is_dir():
        raise OutputError(f"output {path}: {parent} is not a directory")
    if not os.access(parent, os.W_OK | os.X_OK):
        raise OutputError(f"output {path}: {parent} is not writable")


@contextmanager
def atomic_output(path: Path) -> Iterator[Path]:
    """A temp path beside `path` to write (by us or by a tool); renamed onto `path` only if the block succeeds."""
    path = Path(path)
    check_output_path(path)
    try:
        path.parent.mkdir(parents=True, exist_ok=True)
        handle, name = tempfile.mkstemp(prefix=f".{path.name}.", suffix=".tmp", dir=path.parent)
        os.close(handle)
    except OSError as error:
        raise OutputError(f"cannot write {path}: {error.strerror or error}") from error
    temporary = Path(name)
    try:
        yield temporary
        os.chmod(temporary, 0o644)
        os.replace(temporary, path)
    except OSError as error:
        raise OutputError(f"cannot write {path}: {error.strerror or error}") from error
    finally:
        temporary.unlink(missing_ok=True)


def write_atomic(path: Path, data: str | bytes) -> Path:
    """Write text or bytes to `path` through a temp file in its folder; a failed write leaves the old file."""
    with atomic_output(path) as temporary:
        # No fsync: a kill or a full disk fails the write before the rename; readers validate what they read.
        temporary.write_bytes(data.encode() if isinstance(data, str) else data)
    return Path(path)


@contextmanager
def exclusive(lock: Path, what: str) -> Iterator[None]:
    """Hold `lock` alone; a second holder waits, told so. flock ends with its process, even a killed one, so a lock
    file naming a process that is gone is taken at once; the file is emptied when the holder ends."""
    lock.parent.mkdir(parents=True, exist_ok=True)
    with open(lock, "a+") as handle:
        try:
            fcntl.flock(handle, fcntl.LOCK_EX | fcntl.LOCK_NB)
        except BlockingIOError:
            handle.seek(0)
            say(f"{what} is in use by {handle.read().strip() or 'another process'}; waiting for it to finish")
            fcntl.flock(handle, fcntl.LOCK_EX)
        handle.truncate(0)
        handle.write(f"characterise, pid {os.getpid()}")
        handle.flush()
        try:
            yield
        finally:
            handle.truncate(0)  # held by no one (an interrupted run too); a killed run's pid stays, and blocks nothing
