"""Job control kept thin: cache look-up, then as few worker processes as the work needs, each with its own run folder.

A worker loads one circuit once (only the devices the cells use, spice/models.py) and serves every run
of it it is given; a circuit's workers stay up across the passes of one measurement (first runs, then runs again
with longer windows or finer steps), so a pass that re-runs a few entries does not load the models again.
Each result is cached as it arrives, so a run stopped part-way (Ctrl-C, SIGTERM, a kill) keeps every finished one.
"""
from __future__ import annotations

import json
import math
import os
import queue
import resource
import threading
from concurrent.futures import Future, ProcessPoolExecutor
from concurrent.futures.process import BrokenProcessPool
from dataclasses import dataclass
from functools import cached_property
from pathlib import Path

from hilo_corner.files import write_atomic
from hilo_corner.progress import Progress, say
from hilo_corner.spice.decks import Circuit, DeckKeys, Point, render
from hilo_corner.spice.models import loaded_library
from hilo_corner.spice.pool import Interrupted, end_pool, start_pool
from hilo_corner.spice.session import NgspiceSession, SimulationError, library_version

NGSPICE_VERSION = "45"  # checked against the session's own banner in each worker
# Runs that may fail before the rest are abandoned: a fault in every deck need not fail two thousand times.
MAX_FAILURES = 20


@dataclass
class RunStats:
    simulated: int = 0
    cached: int = 0
    failed: int = 0
    repaired: int = 0  # cache entries that did not parse or lacked a measure: deleted and run again

    def add(self, other: RunStats) -> None:
        for name, value in other.__dict__.items():
            setattr(self, name, getattr(self, name) + value)


@dataclass(frozen=True)
class RunSettings:
    build_dir: Path
    spinit: Path
    workers: int

    @property
    def cache_dir(self) -> Path:
        return self.build_dir / "cache"

    @cached_property
    def deck_keys(self) -> DeckKeys:
        # one per run: the library is asked its version once and each included file is read once
        return DeckKeys(self.spinit, library_version())


def cpu_seconds() -> float:
    """CPU time of this process and of every worker it has reaped (a closed CircuitRuns reaps its own)."""
    return sum(
        usage.ru_utime + usage.ru_stime for usage in map(resource.getrusage, (resource.RUSAGE_SELF, resource.RUSAGE_CHILDREN))
    )


def _cache_file(settings: RunSettings, key: str) -> Path:
    return settings.cache_dir / key[:2] / f"{key}.json"


def _entry_problem(values, expected: tuple[str, ...]) -> str | None:
    if not isinstance(values, dict):
        return "is not a table of measures"
    missing = [m for m in expected if m not in values]
    if missing:
        return f"lacks .meas {', '.join(missing[:3])}"
    wrong = [k for k, v in values.items() if not isinstance(v, (int, float)) or not math.isfinite(v)]
    return f"holds no number for {wrong[0]}" if wrong else None


def read_cache_entry(path: Path, expected: tuple[str, ...]) -> dict[str, float] | None:
    """A cached result, or None to run it: an entry that does not parse or lacks a measure is named and deleted."""
    if not path.is_file():
        return None
    try:
        values = json.loads(path.read_text())
        problem = _entry_problem(values, expected)
    except (OSError, UnicodeDecodeError, json.JSONDecodeError) as error:
        problem = f"does not parse ({error})"
    if problem is None:
        return values
    say(f"cache entry {path} {problem}: deleted, its run is repeated")
    path.unlink(missing_ok=True)
    return None


def worker_count(workers: int, circuit: Circuit, runs: int) -> int:
    """A worker per `circuit.runs_per_worker` runs, at most `workers`: each one loads the models once."""
    return max(1, min(workers, math.ceil(runs / circuit.runs_per_worker)))


# Worker-process state: libngspice is process-global, so the session lives as long as the process.
_session: NgspiceSession | None = None


def _start_worker(build_dir: Path, spinit: Path, first_deck: str) -> NgspiceSession:
    global _session
    # libngspice links OpenMP, whose idle threads spin by default: eight spinning workers ran eight
    # times slower than one. Set before the library loads; the thread count itself is set in the session.
    os.environ["OMP_NUM_THREADS"] = "1"
    os.environ["OMP_WAIT_POLICY"] = "passive"
    run_dir = build_dir / "runs" / f"worker-{os.getpid()}"
    run_dir.mkdir(parents=True, exist_ok=True)
    os.chdir(run_dir)
    _session = NgspiceSession(run_dir, spinit)
    version = _session.version()
    if not version.startswith(NGSPICE_VERSION):
        raise SimulationError(f"expected ngspice {NGSPICE_VERSION}, found {version}")
    deck = run_dir / "circuit.sp"
    deck.write_text(first_deck)
    _session.load(deck)
    return _session


def _run_one(job: tuple[Path, Path, str, Point, tuple[str, ...], str]) -> tuple[str, dict[str, float] | None, str | None]:
    """(key, measures, None), or (key, None, why) when the run failed; its deck stays for replay. The job carries
    the point's deck as the parent rendered it for its cache key: the deck run is the deck keyed."""
    build_dir, spinit, text, point, expected, key = job
    # Started here, not in the pool's initializer: a failing initializer breaks the pool, and its error is lost.
    session = _session or _start_worker(build_dir, spinit, text)
    deck = session.run_dir / f"{key[:16]}.sp"
    deck.write_text(text)  # the exact deck, kept for replay with batch ngspice
    try:
        values = session.run(deck, point.params, point.temperature_c, point.analysis, point.options)
        missing = [m for m in expected if m not in values]
        if missing:
            raise SimulationError(f"deck {deck}: .meas {', '.join(missing)} gave no value")
    except SimulationError as error:
        return key, None, str(error)
    deck.unlink()  # passed: the cache holds the result, the deck text is reproducible
    return key, values, None


class CircuitRuns:
    """The runs of one circuit, from the cache or in workers that load it once and serve every call until closed.

    `workers` bounds this circuit's share of the processes; the pool starts with the first call that has runs to do,
    with as many workers as those runs are worth (Circuit.runs_per_worker). Leaving the block on an exception (an
    interrupt too) kills the workers at once; `stop` does so from another thread, and wakes the thread waiting on
    them, which then raises Interrupted, whatever state the stop finds the pool in (starting, taking its first runs,
    serving)."""

    def __init__(self, settings: RunSettings, circuit: Circuit, workers: int | None = None):
        self.settings = settings
        self.circuit = circuit
        self.workers = workers or settings.workers
        self._pool: ProcessPoolExecutor | None = None
        self._lock = threading.Lock()  # the pool is started by the thread that runs and stopped by another
        self._stopped = False
        self._arrivals: queue.SimpleQueue[Future | None] | None = None  # the runs' futures as each ends; None: stop

    def __enter__(self) -> CircuitRuns:
        return self

    def __exit__(self, error_type, *_exc) -> None:
        self._end(at_once=error_type is not None)

    def stop(self) -> None:
        """End the workers now and refuse further runs; safe from any thread, at any time. The thread waiting on the
        runs is told first, so that it never depends on what the pool does with their futures."""
        with self._lock:
            self._stopped = True
            if self._arrivals is not None:
                self._arrivals.put(None)
        self._end(at_once=True)

    def _end(self, at_once: bool) -> None:
        with self._lock:
            pool, self._pool = self._pool, None
        if pool is not None:
            end_pool(pool, at_once)

    def run(self, points: list[Point], stats: RunStats, phase: str = "runs") -> list[dict[str, float]]:
        """Measurements for each point, from the cache where the same deck ran before."""
        library = loaded_library(self.circuit.models)  # the model library file every deck of this call names
        decks = [self._deck(p, library) for p in points]
        keys = [self._key(deck, p) for deck, p in zip(decks, points)]
        results: dict[str, dict[str, float]] = {}
        pending: dict[str, tuple[str, Point]] = {}
        for key, deck, point in zip(keys, decks, points):
            if key in results or key in pending:
                continue
            path = _cache_file(self.settings, key)
            present = path.is_file()
            values = read_cache_entry(path, point.expected(self.circuit))
            if values is None:
                stats.repaired += present
                pending[key] = (deck, point)
            else:
                results[key] = values
        progress = Progress(phase, len(results) + len(pending), cached=len(results))
        try:
            failures = self._simulate(pending, results, progress, phase) if pending else []
        except BaseException:
            progress.close(stopped=True)  # what finished is cached: the line says how far the phase came
            raise
        progress.close()
        stats.cached += len(points) - len(pending)
        stats.simulated += progress.done - progress.failed
        stats.failed += len(failures)
        if failures:
            more = f" (and {len(failures) - 1} more failed runs)" if len(failures) > 1 else ""
            stopped = f"; stopped after {MAX_FAILURES} failures" if len(failures) >= MAX_FAILURES else ""
            raise SimulationError(f"{phase}: {failures[0]}{more}{stopped}")
        return [results[k] for k in keys]

    def _refuse_if_stopped(self) -> None:
        if self._stopped:
            raise Interrupted()

    def _deck(self, point: Point, library: Path) -> str:
        self._refuse_if_stopped()  # rendering a few thousand decks takes seconds: a stop ends it between two
        return render(self.circuit, point, library)

    def _key(self, deck: str, point: Point) -> str:
        return self.settings.deck_keys.key(deck, point.options)

    def _submit(self, todo: list[tuple]) -> queue.SimpleQueue[Future | None]:
        """Where each run's future arrives as it ends, and None if `stop` is called."""
        arrivals: queue.SimpleQueue[Future | None] = queue.SimpleQueue()
        with self._lock:
            self._refuse_if_stopped()
            if self._pool is None:
                self._pool = start_pool(worker_count(self.workers, self.circuit, len(todo)))
            for job in todo:
                self._pool.submit(_run_one, job).add_done_callback(arrivals.put)
            self._arrivals = arrivals
        return arrivals

    def _simulate(self, pending: dict[str, tuple[str, Point]], results: dict, progress: Progress, phase: str) -> list[str]:
        """Run the pending points, caching each result as it arrives; the failures' messages."""
        # the folder and spinit, not the settings: those carry the run's file digests, 19 kB to pickle per task
        todo = [(self.settings.build_dir, self.settings.spinit, deck, point, point.expected(self.circuit), key)
                for key, (deck, point) in pending.items()]
        failures: list[str] = []
        # one run per task: runs take 20 ms or more, so the queue costs little and progress stays smooth
        arrivals = self._submit(todo)
        try:
            for _ in todo:
                future = arrivals.get()
                if future is None:
                    raise Interrupted()
                key, values, failure = future.result()
                progress.advance(failed=failure is not None)
                if failure is not None:
                    failures.append(failure)
                    if len(failures) >= MAX_FAILURES:
                        return failures
                    continue
                write_atomic(_cache_file(self.settings, key), json.dumps(values))
                results[key] = values
        except BrokenProcessPool as error:
            if self._stopped:
                raise Interrupted() from None
            raise SimulationError(
                f"{phase}: a worker process running {self.circuit.template} ended without answering ({error}); "
                f"{progress.done - progress.failed} of its runs finished and are cached"
            ) from error
        # runs still queued on a return or an error end with the pool: every caller leaves its block then, which
        # kills the workers (cancelling them here instead would race the pool's own end of them)
        return failures


class RunGroup:
    """The CircuitRuns of several threads, stopped together by the thread that waits on them (an interrupt reaches the
    main thread alone): once stopped, each open one ends its workers and one opened later refuses to run."""

    def __init__(self):
        self._lock = threading.Lock()
        self._opened: list[CircuitRuns] = []
        self._stopped = False

    def open(self, settings: RunSettings, circuit: Circuit, workers: int | None = None) -> CircuitRuns:
        runs = CircuitRuns(settings, circuit, workers)
        with self._lock:
            self._opened.append(runs)
            if self._stopped:
                runs.stop()
        return runs

    def stop(self) -> None:
        with self._lock:
            self._stopped = True
            opened = list(self._opened)
        for runs in opened:
            runs.stop()


def run_points(
    settings: RunSettings, circuit: Circuit, points: list[Point], stats: RunStats, phase: str = "runs"
) -> list[dict[str, float]]:
    """Measurements for each point of one circuit, in workers of their own."""
    with CircuitRuns(settings, circuit) as runs:
        return runs.run(points, stats, phase)
