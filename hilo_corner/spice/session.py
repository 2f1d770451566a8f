"""One libngspice session: load one circuit once, then vary parameters and temperature per point."""
from __future__ import annotations

import ctypes
import multiprocessing
import re
import shutil
from pathlib import Path

MEASURE_LINE = re.compile(r"^(\w+)\s*=\s*([-+0-9.eE]+)")
# ngspice reports trouble on stderr in several wordings; any of them voids the run.
FAILURE_MARKS = ("error", "failed", "aborted", "too small", "singular", "no convergence")


THREADS_PER_RUN = 1
LIBRARY_NAME = "libngspice.so.0"


class SimulationError(RuntimeError):
    """An ngspice run or one of its .meas statements failed; the message names the deck."""


_PrintCallback = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_char_p, ctypes.c_int, ctypes.c_void_p)


def _load_library(library: str) -> ctypes.CDLL:
    try:
        return ctypes.CDLL(library)
    except OSError as error:
        raise SimulationError(f"cannot load {library} ({error})") from None


def _version_here(library: str) -> str:
    return NgspiceSession(Path.cwd(), library=library).version()


def library_version(library: str = LIBRARY_NAME) -> str:
    """ngspice's version as its shared library reports it, asked in a child: the library's state is process-wide."""
    with multiprocessing.get_context("spawn").Pool(1) as pool:
        return pool.apply(_version_here, (library,))


class NgspiceSession:
    """Thin ctypes binding: libngspice keeps global state, so one session per process."""

    def __init__(self, run_dir: Path, spinit: Path | None = None, library: str = LIBRARY_NAME):
        self.run_dir = run_dir
        if spinit is not None:
            run_dir.mkdir(parents=True, exist_ok=True)
            # ngspice reads .spiceinit from the working directory at init; the caller has chdir'd here.
            shutil.copyfile(spinit, run_dir / ".spiceinit")
        self._lines: list[str] = []
        self._lib = _load_library(library)
        self._callback = _PrintCallback(self._collect)  # keep a reference: ctypes does not
        self._lib.ngSpice_Init(self._callback, None, None, None, None, None, None)
        self.loaded_deck: Path | None = None
        # One thread per run: circuit setup calls omp_set_num_threads(num_threads), whose default of 2
        # overrides OMP_NUM_THREADS; with 1 the results were bit-identical at 0.79x the CPU time.
        self.command(f"set num_threads={THREADS_PER_RUN}")

    def _collect(self, text: bytes, _ident: int, _user: ctypes.c_void_p) -> int:
        self._lines.append(text.decode(errors="replace"))
        return 0

    def command(self, line: str) -> list[str]:
        self._lines = []
        status = self._lib.ngSpice_Command(line.encode())
        if status != 0:
            raise SimulationError(f"ngspice refused '{line}' (status {status}); deck {self.loaded_deck}")
        return self._lines

    def threads(self) -> int:
        """ngspice's own thread setting, as its circuit setup will apply it."""
        return int(" ".join(self.command("echo $num_threads")).split()[-1])

    def version(self) -> str:
        banner = " ".join(self.command("version -s"))
        match = re.search(r"ngspice-(\S+)", banner)
        return match.group(1) if match else banner.strip()

    def load(self, deck: Path) -> None:
        lines = self.command(f"source {deck}")
        self.loaded_deck = deck
        self._raise_on_failure(lines, deck, "loading")

    def run(
        self, deck: Path, params: dict[str, float], temperature_c: float, analysis: str, options: dict[str, float]
    ) -> dict[str, float]:
        """Run one point of the loaded circuit; `deck` is the concrete deck written for this point."""
        for name, value in params.items():
            self.command(f"alterparam {name}={value!r}")
        self.command("reset")
        # reset restores the loaded deck's options and drops temp: set both after it
        for name, value in {**options, "temp": temperature_c}.items():
            self.command(f"option {name}={value!r}")
        lines = self.command(analysis)
        try:
            self._raise_on_failure(lines, deck, analysis)
            return self._measurements(lines, deck)
        finally:
            self.command("destroy all")  # each kept plot costs megabytes

    @staticmethod
    def _raise_on_failure(lines: list[str], deck: Path, what: str) -> None:
        bad = [l for l in lines if l.startswith("stderr") and any(m in l.lower() for m in FAILURE_MARKS)]
        if bad:
            raise SimulationError(f"{what} failed for deck {deck}: " + " | ".join(b[7:] for b in bad[:4]))

    @staticmethod
    def _measurements(lines: list[str], deck: Path) -> dict[str, float]:
        values = {}
        for line in lines:
            if line.startswith("stdout "):
                match = MEASURE_LINE.match(line[7:].strip())
                if match:
                    values[match.group(1)] = float(match.group(2))
        if not values:
            raise SimulationError(f"deck {deck} produced no .meas results")
        return values
