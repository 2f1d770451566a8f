"""Ctrl-C at any moment of a characterise (shared case c-ctrl-c): SIGINT to the whole process group, as a terminal
sends it, or SIGTERM to the hilo-corner process alone, at each moment a worker pool starts or serves. The run and its
workers end within the case's bound, exit non-zero saying so, leave no lock that holds, and the next run starts at
once and resumes from the cache.

A hang is a failure: every wait here ends at a generous time limit or when the watched run ends."""
from __future__ import annotations

import fcntl
import multiprocessing
import os
import queue
import re
import shutil
import signal
import subprocess
import threading
import time
from concurrent.futures import ThreadPoolExecutor
from concurrent.futures.process import BrokenProcessPool
from dataclasses import dataclass, field
from pathlib import Path

import pytest
from shared_cases import shared_case

from hilo_corner.cli import _stopping_on_signals
from hilo_corner.files import exclusive
from hilo_corner.kit import find_kit
from hilo_corner.measure.devices import DRAIN_BIAS, threshold_circuit
from hilo_corner.pipeline import BuildPaths
from hilo_corner.spice.decks import Point
from hilo_corner.spice.options import solver_options
from hilo_corner.spice.pool import Interrupted, end_pool, start_pool
from hilo_corner.spice.runner import RunSettings, RunStats, run_points
from hilo_corner.spice.session import SimulationError
from tiny import ROOT, characterise_tiny, tiny_build, tiny_runs, tiny_sample

CASE = shared_case("c-ctrl-c")
GONE_WITHIN_S = CASE["expected"]["process_group_gone_within_s"]
# Generous: the tiny sample reaches its last moment in about a minute on 2 workers; a run that never gets there
# (or hangs) fails the test at this limit rather than holding up the suite.
MOMENT_LIMIT_S = 900
# Far more than the 34 short sweeps of the lost-worker test take on one worker.
RUNS_LIMIT_S = 120
SUMMARY = re.compile(r"simulations: (\d+) run, (\d+) from cache")
# progress.py's closing line of a phase that ran to its end: "<phase>: N/N (k from cache, f failed) in 12s"
PHASE_DONE = re.compile(r"^(?P<phase>.+): (?P<done>\d+)/(?P<total>\d+) \(\d+ from cache, \d+ failed\) in \S+$")
# The case's moments, as progress lines: the one right after which the hang was seen, the first report of the lone
# edges' runs under way, and the device sweeps' first line (their pool starts as it is printed).
AFTER_LONGER_WINDOWS = re.compile(r"longer windows: (\d+)/\1 \(")
DURING_FINER_STEPS = re.compile(r"edges at finer steps: [1-9]\d*/\d+ \(.*runs/s")
DURING_DEVICE_SWEEPS = re.compile(r"^device sweeps: 0/\d+ ")
FIRST_PASS_DONE = re.compile(r"^arcs, .*\(deck 1 of 1\): (\d+)/\1 .* in ")
# The fourth: the lone edges' first line, before any of their runs (their pool starts, or takes its first of them,
# as it is printed).
FINER_STEPS_START = re.compile(r"edges at finer steps: 0/\d+ \(0 from cache, 0 failed\)$")
# A seeded run's longer windows, each from the cache or run by this process (then its pool serves from here on).
LONGER_WINDOWS = re.compile(r"longer windows: (?P<total>\d+)/(?P=total) \((?P<cached>\d+) from cache")
# The case's signals, as sent here: the number, and whether to the whole process group.
SIGNALS = {"SIGINT to the whole process group": (signal.SIGINT, True),
           "SIGTERM to the hilo-corner process alone": (signal.SIGTERM, False)}
# Runs of the longer windows a seed leaves out, so that a try's pool starts there and serves the lone edges' first
# runs from its live workers (the issue's own run did so), rather than starting as their first line is printed.
LEFT_TO_RUN = 2


def test_the_case_names_the_moments_tested_here():
    assert CASE["moments"] == [
        "just after a line 'longer windows: N/N' is printed", "during 'edges at finer steps'", "during device sweeps",
        "the instant the line 'edges at finer steps: 0/N' is printed (signal sent as soon as the line is read)",
    ]
    assert list(SIGNALS) == CASE["signals"] and CASE["tries_per_moment"] == 10
    assert CASE["expected"]["exit_status"] == "non-zero" and GONE_WITHIN_S == 10
    assert "--jobs 2" in CASE["command"] and "tests/cases/tiny.toml" in CASE["command"]


def group_members(group: int) -> list[int]:
    """Live (not zombie) processes of a process group, from /proc: the container's pid 1 may reap no orphans."""
    members = []
    for stat in Path("/proc").glob("[0-9]*/stat"):
        try:
            text = stat.read_text()
        except OSError:
            continue
        state, _parent, pgrp = text.rsplit(")", 1)[1].split()[:3]
        if int(pgrp) == group and state != "Z":
            members.append(int(stat.parent.name))
    return members


def pid_alive(pid: int) -> bool:
    try:
        state = Path(f"/proc/{pid}/stat").read_text().rsplit(")", 1)[1].split()[0]
    except OSError:
        return False
    return state != "Z"


@dataclass
class Watched:
    """A characterise of tiny in a process group of its own, its stderr read line by line as it comes."""
    build: Path
    process: subprocess.Popen = field(init=False)
    lines: list[str] = field(default_factory=list)

    def __post_init__(self):
        self._new: queue.Queue[str | None] = queue.Queue()
        self.process = subprocess.Popen(characterise_tiny(self.build), cwd=ROOT, stdout=subprocess.PIPE,
                                        stderr=subprocess.PIPE, text=True, start_new_session=True)
        threading.Thread(target=self._read, daemon=True).start()

    def _read(self) -> None:
        for line in self.process.stderr:
            self._new.put(line.rstrip("\n"))
        self._new.put(None)

    @property
    def stderr(self) -> str:
        return "\n".join(self.lines)

    def until(self, pattern: re.Pattern) -> str:
        """The first new line matching `pattern`; a failure if the run ends, or gets no further, before it."""
        deadline = time.monotonic() + MOMENT_LIMIT_S
        while True:
            try:
                line = self._new.get(timeout=max(deadline - time.monotonic(), 0))
            except queue.Empty:
                raise AssertionError(f"no line matching {pattern.pattern!r} within {MOMENT_LIMIT_S} s:\n{self.stderr}") from None
            if line is None:
                raise AssertionError(f"the run ended before a line matching {pattern.pattern!r}:\n{self.stderr}")
            self.lines.append(line)
            if pattern.search(line):
                return line

    def finish(self, within: float) -> int:
        """Its exit status, once it and every process of its group are gone; a failure past `within` seconds."""
        deadline = time.monotonic() + within
        try:
            status = self.process.wait(timeout=within)
        except subprocess.TimeoutExpired:
            status = None
        while group_members(self.process.pid) and time.monotonic() < deadline:
            time.sleep(0.05)
        left = group_members(self.process.pid)
        if status is None or left:
            os.killpg(self.process.pid, signal.SIGKILL)  # no stray runs for the rest of the suite
            self.process.wait()
        while (line := self._new.get(timeout=MOMENT_LIMIT_S)) is not None:
            self.lines.append(line)
        assert status is not None and not left, (
            f"{'the run' if status is None else 'processes ' + str(left)} still there {within} s on:\n{self.stderr}")
        return status


def cache_entries(build: Path) -> int:
    return sum(1 for _ in (build / "cache").rglob("*.json"))


def finished_phase_runs(stderr: str) -> int:
    """The runs of every phase a run's progress closed as ended (from the cache or run): each is in the cache."""
    return sum(int(m["total"]) for m in map(PHASE_DONE.match, stderr.splitlines()) if m)


def assert_lock_free(build: Path) -> None:
    """No lock left, or one naming no process or one that is gone; and nobody holds it."""
    lock = BuildPaths(build).lock
    if not lock.exists():
        return
    named = re.search(r"pid (\d+)", lock.read_text())
    assert named is None or not pid_alive(int(named[1])), f"{lock} names a live process: {lock.read_text()}"
    with open(lock) as handle:
        fcntl.flock(handle, fcntl.LOCK_EX | fcntl.LOCK_NB)  # BlockingIOError if still held


def signal_run(run: Watched, number: int, group: bool) -> None:
    (os.killpg if group else os.kill)(run.process.pid, number)


def interrupt_at(build: Path, moment: re.Pattern, number: int = signal.SIGINT, group: bool = True) -> Watched:
    """A characterise of tiny signalled (its whole group, as Ctrl-C does) right after its first line matching
    `moment`; asserted to have stopped as the case expects."""
    run = Watched(build)
    run.until(moment)
    signal_run(run, number, group)
    status = run.finish(GONE_WITHIN_S)
    assert status == 128 + number, run.stderr  # non-zero: the shell's code for a signal
    assert f"hilo-corner: interrupted by {signal.Signals(number).name}" in run.stderr
    assert_lock_free(build)
    # every phase that ended before the signal is in the cache, whole (the next run repairs nothing)
    assert cache_entries(build) >= finished_phase_runs(run.stderr), run.stderr
    return run


def assert_starts_at_once(run: Watched) -> None:
    """Its first line is the device sweeps' (they come after the lock): it did not wait for the folder."""
    first = run.until(re.compile(r"."))
    assert first.startswith("device sweeps: "), run.stderr


def summary(run: Watched) -> tuple[int, int]:
    match = SUMMARY.search(run.process.stdout.read())
    assert match, run.stderr
    return int(match[1]), int(match[2])


@dataclass(frozen=True)
class FirstPass:
    """A characterise of tiny from an empty cache, interrupted right after its longer windows' last run."""
    build: Path
    cache: Path  # a copy of its cache then: every run before the lone edges, none of theirs
    last_runs: tuple[Path, ...]  # the last LEFT_TO_RUN entries it cached (of its longer windows), relative to cache


@pytest.fixture(scope="module")
def first_pass(tmp_path_factory) -> FirstPass:
    root = tmp_path_factory.mktemp("first-pass")
    run = interrupt_at(root / "build", AFTER_LONGER_WINDOWS)
    assert "edges at finer steps" not in run.stderr  # the signal came before the lone edges' first line
    shutil.copytree(root / "build" / "cache", root / "cache")
    written = sorted((root / "cache").rglob("*.json"), key=lambda entry: entry.stat().st_mtime_ns)
    return FirstPass(root / "build", root / "cache", tuple(entry.relative_to(root / "cache") for entry in written[-LEFT_TO_RUN:]))


def test_ctrl_c_as_a_pool_starts_and_while_it_serves_stops_and_resumes(first_pass):
    """From an empty cache, interrupted right after the longer windows' last run (where the hang was first seen);
    again while the lone edges run; then the same command runs to the end with every finished run from the cache
    (the rest of the work from the shared tiny build's cache: what an interrupted run left is kept and read back)."""
    build = first_pass.build
    cached = cache_entries(build)

    again = Watched(build)
    assert_starts_at_once(again)
    first_pass = re.search(r"^arcs, .*\(deck 1 of 1\): (\d+)/\1 \((\d+) from cache", again.until(FIRST_PASS_DONE))
    assert first_pass[1] == first_pass[2], again.stderr  # resumed: none of the first pass run again
    again.until(DURING_FINER_STEPS)
    os.killpg(again.process.pid, signal.SIGINT)
    assert again.finish(GONE_WITHIN_S) == 128 + signal.SIGINT, again.stderr
    assert "interrupted by SIGINT" in again.stderr
    assert_lock_free(build)
    assert cache_entries(build) > cached  # the lone edges that finished before the signal

    left = {entry.relative_to(build / "cache") for entry in (build / "cache").rglob("*.json")}
    for entry in (tiny_build() / "cache").rglob("*.json"):
        if entry.relative_to(tiny_build() / "cache") not in left:
            (build / "cache" / entry.relative_to(tiny_build() / "cache")).parent.mkdir(exist_ok=True)
            shutil.copy2(entry, build / "cache" / entry.relative_to(tiny_build() / "cache"))
    last = Watched(build)
    assert_starts_at_once(last)
    assert last.finish(MOMENT_LIMIT_S) == 0, last.stderr
    assert summary(last) == (0, tiny_runs())
    assert "cache entry" not in last.stderr  # every entry the interrupted runs left reads back whole


def seeded(build: Path, first_pass: FirstPass, serving: bool) -> None:
    """A fresh build folder with the first pass's cache: whole (no run before the lone edges), or without its last
    runs (run again by a pool that then serves the lone edges)."""
    shutil.copytree(first_pass.cache, build / "cache")
    for entry in first_pass.last_runs if serving else ():
        (build / "cache" / entry).unlink()


@pytest.mark.parametrize("sent", CASE["signals"])
def test_a_signal_the_instant_the_lone_edges_start_stops_every_try(first_pass, tmp_path, sent):
    """The case's fourth moment, tries_per_moment times: each try a fresh build folder seeded with the first pass's
    cache, so that the line comes within seconds; every other one without the longer windows' last runs, so that its
    pool starts there and is serving as the line is printed (else it starts as the line is printed). Each try ends
    within the case's bound with the signal's status and frees the lock; then the same command starts at once."""
    number, group = SIGNALS[sent]

    def attempt(n: int) -> str | None:
        build, serving = tmp_path / f"try-{n}", n % 2 == 1
        seeded(build, first_pass, serving)
        try:
            run = interrupt_at(build, FINER_STEPS_START, number, group)
        except AssertionError as failed:
            return f"try {n} ({'pool serving' if serving else 'pool starting'}): {failed}"
        longer = LONGER_WINDOWS.search(run.stderr)
        assert longer and (int(longer["cached"]) < int(longer["total"])) == serving, run.stderr
        return None

    with ThreadPoolExecutor(2) as tries:  # two at a time: a run to the moment is mostly one busy thread
        failed = [outcome for outcome in tries.map(attempt, range(CASE["tries_per_moment"])) if outcome]
    assert not failed, f"{len(failed)} of {CASE['tries_per_moment']} tries:\n" + "\n".join(failed)

    again = Watched(tmp_path / f"try-{CASE['tries_per_moment'] - 1}")
    first = again.until(re.compile(r"."))
    assert re.match(r"device sweeps: (\d+)/\1 \(\1 from cache", first), again.stderr  # no wait, from the cache
    signal_run(again, number, group)
    assert again.finish(GONE_WITHIN_S) == 128 + number, again.stderr
    assert_lock_free(again.build)


def test_ctrl_c_during_device_sweeps_stops_and_the_next_run_starts_at_once(tmp_path):
    build = tmp_path / "build"
    interrupt_at(build, DURING_DEVICE_SWEEPS)
    # the rest of the work from the shared tiny build's cache: this run need only start at once and end whole
    shutil.copytree(tiny_build() / "cache", build / "cache", dirs_exist_ok=True)
    last = Watched(build)
    assert_starts_at_once(last)
    assert last.finish(MOMENT_LIMIT_S) == 0, last.stderr
    assert summary(last) == (0, tiny_runs())


def test_sigterm_to_the_run_alone_stops_its_workers_too(tmp_path):
    interrupt_at(tmp_path / "build", DURING_DEVICE_SWEEPS, signal.SIGTERM, group=False)


def test_a_lock_naming_a_process_that_is_gone_is_taken_at_once(tmp_path, capsys):
    gone = subprocess.Popen(["true"])
    gone.wait()
    lock = tmp_path / "characterise.lock"
    lock.write_text(f"characterise, pid {gone.pid}")
    with exclusive(lock, "build folder here"):
        assert lock.read_text() == f"characterise, pid {os.getpid()}"
    assert "waiting" not in capsys.readouterr().err
    assert lock.read_text() == ""  # emptied by its holder as it ends: it names no one


def test_a_worker_that_dies_is_an_error_naming_it_not_a_wait(tmp_path):
    """A worker killed while its runs are queued: the runs fail at once with an error, the finished ones cached."""
    kit = find_kit(tiny_sample().kit)
    settings = RunSettings(tmp_path, kit.spinit, 1)
    assert settings.deck_keys  # asks libngspice its version in a child of its own, before any worker starts
    circuit = threshold_circuit(kit.models(tiny_sample().process))
    points = [Point({"vds": DRAIN_BIAS}, float(t), "dc vgate 0 1.8 0.002", solver_options(DRAIN_BIAS)) for t in range(-40, 126, 5)]
    outcome: queue.Queue[BaseException | None] = queue.Queue()

    def run() -> None:
        try:
            run_points(settings, circuit, points, RunStats(), "device sweeps")
            outcome.put(None)
        except BaseException as error:  # noqa: BLE001 - handed to the test's thread
            outcome.put(error)

    # a daemon thread: should the runs wait for ever on the lost worker, the test fails and the suite goes on
    threading.Thread(target=run, daemon=True).start()
    for _ in range(6000):  # polls 50 ms apart: until the first run is cached, so the worker is serving
        if cache_entries(tmp_path) or not outcome.empty():
            break
        time.sleep(0.05)
    workers = multiprocessing.active_children()
    assert len(workers) == 1 and outcome.empty()
    workers[0].kill()
    try:
        error = outcome.get(timeout=RUNS_LIMIT_S)
    except queue.Empty:
        raise AssertionError(f"the runs still waited {RUNS_LIMIT_S} s after their worker was killed") from None
    assert isinstance(error, SimulationError), error
    assert re.search(r"device sweeps: a worker process running .* ended without answering", str(error)), error
    assert 1 <= cache_entries(tmp_path) < len(points)


def test_a_signal_another_thread_takes_stops_the_main_thread_at_once():
    """The kernel hands a signal sent to the process to any thread that does not block it (one starting a pool's
    workers, say), and Python runs its handler in the main thread alone: here a thread takes SIGTERM itself while the
    main thread sleeps in a wait that nothing else ends. The wait ends with Interrupted, not at its limit."""
    started = time.monotonic()
    with pytest.raises(Interrupted) as stop, _stopping_on_signals():
        # a thread of its own, once the main thread is asleep (a thread it starts wakes it as it starts)
        threading.Timer(0.5, lambda: signal.pthread_kill(threading.get_ident(), signal.SIGTERM)).start()
        threading.Event().wait(GONE_WITHIN_S)
    assert stop.value.signal_number == signal.SIGTERM
    assert time.monotonic() - started < GONE_WITHIN_S


def test_a_pool_ended_at_once_breaks_every_run_it_had():
    """Its worker killed once the pool has handed out a run, more runs queued: each run's future ends as broken, so
    whoever waits on any of them is told (a future cancelled by the pool's shutdown is never reported to a waiter on
    several)."""
    pool = start_pool(1)
    runs = [pool.submit(time.sleep, MOMENT_LIMIT_S)] + [pool.submit(time.sleep, 0) for _ in range(20)]
    for _ in range(6000):  # polls 50 ms apart: until the pool has handed out its first run
        if runs[0].running():
            break
        time.sleep(0.05)
    end_pool(pool, at_once=True)
    assert [type(run.exception(timeout=0)) for run in runs] == [BrokenProcessPool] * len(runs)
