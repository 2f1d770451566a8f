"""Progress on stderr while runs go: a live line on a terminal, a line every few seconds in a log."""
from __future__ import annotations

import sys
import time
from dataclasses import dataclass, field
from typing import TextIO

# Display only: no limit of the work is set in seconds.
TERMINAL_INTERVAL = 0.2  # seconds between redraws of the live line
LOG_INTERVAL = 5.0  # seconds between lines when stderr is a file or a CI log


def duration(seconds: float) -> str:
    seconds = int(round(seconds))
    if seconds >= 3600:
        return f"{seconds // 3600}h{seconds % 3600 // 60:02d}m"
    return f"{seconds // 60}m{seconds % 60:02d}s" if seconds >= 60 else f"{seconds}s"


def say(message: str, stream: TextIO | None = None) -> None:
    """One line on stderr, prefixed like every message of the tool."""
    print(f"hilo-corner: {message}", file=stream or sys.stderr, flush=True)


@dataclass
class Progress:
    """Counts of one phase: `total` runs, of which `cached` came from the cache before any ran."""
    phase: str
    total: int
    cached: int = 0
    stream: TextIO = field(default_factory=lambda: sys.stderr)
    done: int = 0  # simulated in this phase, passed or failed
    failed: int = 0
    _started: float = field(default_factory=time.monotonic)
    _shown: float = 0.0
    _first_done: float | None = None  # the rate counts from here: a worker's model load is no run

    def __post_init__(self):
        self._live = self.stream.isatty()
        self._shown = self._started
        if self.total > self.cached:
            self.show(force=True)

    def advance(self, failed: bool = False) -> None:
        self.done += 1
        if self._first_done is None:
            self._first_done = time.monotonic()
        self.failed += failed
        if self.cached + self.done < self.total:  # the last run's line is close()'s, with the phase's time
            self.show()

    def _counts(self) -> str:
        return f"{self.phase}: {self.cached + self.done}/{self.total} ({self.cached} from cache, {self.failed} failed)"

    def line(self) -> str:
        to_run = self.total - self.cached
        text = self._counts()
        if self.done > 1 and self._first_done is not None:
            rate = (self.done - 1) / max(time.monotonic() - self._first_done, 1e-9)
            text += f", {rate:.3g} runs/s, about {duration((to_run - self.done) / rate)} left"
        return text

    def show(self, force: bool = False) -> None:
        now = time.monotonic()
        if not force and now - self._shown < (TERMINAL_INTERVAL if self._live else LOG_INTERVAL):
            return
        self._shown = now
        if self._live:
            self.stream.write(f"\r\033[K{self.line()}")
        else:
            self.stream.write(f"{self.line()}\n")
        self.stream.flush()

    def close(self, stopped: bool = False) -> None:
        """The phase's last line, always shown, then a new line on a terminal; `stopped` when it ends unfinished."""
        elapsed = time.monotonic() - self._started
        final = f"{self._counts()}, stopped after {duration(elapsed)}" if stopped else f"{self._counts()} in {duration(elapsed)}"
        self.stream.write(f"\r\033[K{final}\n" if self._live else f"{final}\n")
        self.stream.flush()
