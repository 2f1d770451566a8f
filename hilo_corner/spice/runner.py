"""Job control kept thin: cache look-up, then one worker process per core, each with its own run folder."""
from __future__ import annotations

import json
import multiprocessing
import os
from dataclasses import dataclass
from functools import cached_property
from pathlib import Path

from hilo_corner.spice.decks import Circuit, DeckKeys, Point, render
from hilo_corner.spice.session import NgspiceSession, SimulationError, library_version

NGSPICE_VERSION = "45"  # checked against the session's own banner in each worker


@dataclass
class RunStats:
    simulated: int = 0
    cached: int = 0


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


def _cache_file(settings: RunSettings, key: str) -> Path:
    return settings.cache_dir / key[:2] / f"{key}.json"


# Worker-process state: libngspice is process-global, so the session lives as long as the process.
_session: NgspiceSession | None = None


def _start_worker(settings: RunSettings, circuit: Circuit, first: Point) -> NgspiceSession:
    global _session
    # One thread per ngspice run. libngspice links OpenMP, whose idle threads spin by default:
    # eight spinning workers ran eight times slower than one. Set before the library loads.
    os.environ["OMP_NUM_THREADS"] = "1"
    os.environ["OMP_WAIT_POLICY"] = "passive"
    run_dir = settings.build_dir / "runs" / f"worker-{os.getpid()}"
    run_dir.mkdir(parents=True, exist_ok=True)
    os.chdir(run_dir)
    _session = NgspiceSession(run_dir, settings.spinit)
    version = _session.version()
    if not version.startswith(NGSPICE_VERSION):
        raise SimulationError(f"expected ngspice {NGSPICE_VERSION}, found {version}")
    deck = run_dir / "circuit.sp"
    deck.write_text(render(circuit, first))
    _session.load(deck)
    return _session


def _run_one(job: tuple[RunSettings, Circuit, Point, str]) -> tuple[str, dict[str, float]]:
    settings, circuit, point, key = job
    # Started here, not in a Pool initializer: a failing initializer makes Pool respawn forever.
    session = _session or _start_worker(settings, circuit, point)
    deck = session.run_dir / f"{key[:16]}.sp"
    deck.write_text(render(circuit, point))  # the exact deck, kept for replay with batch ngspice
    values = session.run(deck, point.params, point.temperature_c, point.analysis, point.options)
    missing = [m for m in circuit.expected_measures if m not in values]
    if missing:
        raise SimulationError(f"deck {deck}: .meas {', '.join(missing)} gave no value")
    deck.unlink()  # passed: the cache holds the result, the deck text is reproducible
    return key, values


def run_points(settings: RunSettings, circuit: Circuit, points: list[Point], stats: RunStats) -> list[dict[str, float]]:
    """Measurements for each point, from the cache where the same deck ran before."""
    keys = [settings.deck_keys.key(render(circuit, p), p.options) for p in points]
    results: dict[str, dict[str, float]] = {}
    pending: dict[str, Point] = {}
    for key, point in zip(keys, points):
        cached = _cache_file(settings, key)
        if cached.is_file():
            results[key] = json.loads(cached.read_text())
        else:
            pending[key] = point
    stats.cached += len(points) - len(pending)
    todo = [(settings, circuit, point, key) for key, point in pending.items()]
    if todo:
        workers = max(1, min(settings.workers, len(todo)))
        context = multiprocessing.get_context("spawn")
        with context.Pool(workers) as pool:
            chunk = max(1, len(todo) // (workers * 4))
            for key, values in pool.imap_unordered(_run_one, todo, chunksize=chunk):
                path = _cache_file(settings, key)
                path.parent.mkdir(parents=True, exist_ok=True)
                path.write_text(json.dumps(values))
                results[key] = values
        stats.simulated += len(todo)
    return [results[k] for k in keys]
