"""One libngspice session: load one circuit once, then vary parameters and temperature per point."""
from __future__ import annotations

import ctypes
import re
import shutil
from concurrent.futures.process import BrokenProcessPool
from pathlib import Path

from hilo_corner.spice.alter import NotAlterable, alterable, point_commands, without_measures
from hilo_corner.spice.options import option_text
from hilo_corner.spice.pool import worker_pool

LIBRARY = "libngspice.so.0"
THREADS_PER_RUN = 1
MEASURE_LINE = re.compile(r"^(\w+)\s*=\s*([-+0-9.eE]+)")
# ngspice reports trouble on stderr in several wordings; any of them voids the run.
FAILURE_MARKS = ("error", "failed", "aborted", "too small", "singular", "no convergence")
# A .meas (or a meas command) that finds no crossing reports "<its line> failed!", a meas command also "out of
# interval": the simulation itself is sound. The run answers without that measure; the runner names each missing
# one its circuit expects, and the verification bench retries a window too short for the crossings it measures.
MEASURE_FAILED = re.compile(r"^(stderr\s*\.meas|stdout\s*meas)\b.*failed!\s*$", re.IGNORECASE)
# ngspice 45 sums its steps in floating point and can arrive a few ulps short of a transient's final time, then
# fail the vanishing last step ("Timestep too small; time = <the final time>, timestep = 1.7e-24"): 2 runs in
# 8,000, with any integration method. The same run ending this fraction later finishes, its measures unmoved.
SHORT_END = re.compile(r"timestep too small; time = ([-+0-9.eE]+)", re.IGNORECASE)
END_NUDGE = 1e-6


class SimulationError(RuntimeError):
    """An ngspice run or one of its .meas statements failed; the message names the deck."""


class LibraryError(RuntimeError):
    """libngspice cannot be loaded or does not say which version it is; the message names the library."""


_PrintCallback = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_char_p, ctypes.c_int, ctypes.c_void_p)


def _open_library(library: str, callback: _PrintCallback) -> ctypes.CDLL:
    try:
        lib = ctypes.CDLL(library)
    except OSError as error:
        raise LibraryError(f"cannot load {library}: {error}") from error
    lib.ngSpice_Init(callback, None, None, None, None, None, None)
    return lib


def _version(lines: list[str]) -> str:
    banner = " ".join(lines)
    match = re.search(r"ngspice-(\S+)", banner)
    return match.group(1) if match else banner.strip()


def _child_version(library: str) -> str:
    lines: list[str] = []

    def collect(text: bytes, _ident: int, _user: ctypes.c_void_p) -> int:
        lines.append(text.decode(errors="replace"))
        return 0

    callback = _PrintCallback(collect)  # referenced until the command has printed
    _open_library(library, callback).ngSpice_Command(b"version -s")
    if not lines:
        raise LibraryError(f"{library} printed nothing for 'version -s'")
    return _version(lines)


def library_version(library: str = LIBRARY) -> str:
    """The version libngspice reports of itself, asked in a short-lived child process: the library's state is
    process-global and loading it here would pin it (and its OpenMP threads) to the caller. Memoise per run."""
    with worker_pool(1) as child:
        try:
            return child.submit(_child_version, library).result()
        except BrokenProcessPool as error:
            raise LibraryError(f"the process asking {library} for its version died before answering") from error


class NgspiceSession:
    """Thin ctypes binding: libngspice keeps global state, so one session per process."""

    def __init__(self, run_dir: Path, spinit: Path):
        self.run_dir = run_dir
        run_dir.mkdir(parents=True, exist_ok=True)
        # ngspice reads .spiceinit from the working directory at init; the caller has chdir'd here.
        shutil.copyfile(spinit, run_dir / ".spiceinit")
        self._lines: list[str] = []
        self._callback = _PrintCallback(self._collect)  # keep a reference: ctypes does not
        self._lib = _open_library(LIBRARY, self._callback)
        self.loaded_deck: Path | None = None
        # the deck whose point the loaded circuit now holds, where points are reached by alter (spice/alter.py)
        self._current_text = ""
        # One thread per run: circuit setup calls omp_set_num_threads(num_threads), whose default of 2
        # overrides OMP_NUM_THREADS; with 1 the results are the same for less CPU time.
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
        return _version(self.command("version -s"))

    def load(self, deck: Path) -> None:
        """Load a circuit once. A deck written in numbers is loaded without its measures, which each run gives as
        commands from its own deck; a deck of params, whole, for alterparam and reset."""
        text = deck.read_text()
        self._current_text = text if alterable(text) else ""
        source = deck
        if self._current_text:
            source = deck.with_name(f"{deck.stem}-without-measures.sp")
            source.write_text(without_measures(text))
        lines = self.command(f"source {source}")
        self.loaded_deck = deck
        self._raise_on_failure(lines, deck, "loading")

    def run(
        self, deck: Path, params: dict[str, float], temperature_c: float, analysis: str, options: dict[str, float | str]
    ) -> dict[str, float]:
        """Run one point of the loaded circuit; `deck` is the concrete deck written for this point."""
        measures = self._reach(deck, params)
        lines = self._analyse(analysis, temperature_c, options)
        if _failed_at_end(lines, analysis):
            self.command("destroy all")
            lines = self._analyse(_nudged(analysis), temperature_c, options)
        try:
            self._raise_on_failure(lines, deck, analysis)
            for measure in measures:
                lines += self.command(measure)
            return self._measurements(lines, deck)
        finally:
            self.command("destroy all")  # each kept plot costs megabytes

    def _reach(self, deck: Path, params: dict[str, float]) -> list[str]:
        """Make the loaded circuit `deck`'s point; the measure commands its run then needs (none for a deck of
        params, whose own .meas run with it)."""
        if not self._current_text:
            for name, value in params.items():
                self.command(f"alterparam {name}={value!r}")
            self.command("reset")  # reset restores the loaded deck's options and drops temp: _analyse sets both
            return []
        text = deck.read_text()
        try:
            alters, measures = point_commands(self._current_text, text)
        except NotAlterable as error:
            raise SimulationError(f"deck {deck} cannot be reached from the loaded {self.loaded_deck}: {error}") from None
        for line in alters:
            self.command(line)
        self._current_text = text
        return measures

    def _analyse(self, analysis: str, temperature_c: float, options: dict[str, float | str]) -> list[str]:
        self.command(f"option {option_text({**options, 'temp': temperature_c})}")
        return self.command(analysis)

    @staticmethod
    def _raise_on_failure(lines: list[str], deck: Path, what: str) -> None:
        bad = [
            l for l in lines
            if l.startswith("stderr") and any(m in l.lower() for m in FAILURE_MARKS) and not MEASURE_FAILED.match(l)
        ]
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
            failed = [l[7:] for l in lines if MEASURE_FAILED.match(l)]
            raise SimulationError(f"deck {deck}: no .meas gave a value" + (": " + " | ".join(failed[:4]) if failed else ""))
        return values


def _failed_at_end(lines: list[str], analysis: str) -> bool:
    """A transient that failed its last step at its own final time (SHORT_END)."""
    words = analysis.split()
    if words[0] != "tran":
        return False
    for line in lines:
        match = SHORT_END.search(line)
        if match and line.startswith("stderr") and float(match.group(1)) == float(words[2]):
            return True
    return False


def _nudged(analysis: str) -> str:
    """The transient ending END_NUDGE later."""
    words = analysis.split()
    words[2] = repr(float(words[2]) * (1 + END_NUDGE))
    return " ".join(words)
