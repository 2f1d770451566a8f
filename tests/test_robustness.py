"""Runs you can trust: poisoned cache entries, killed and concurrent runs, truncated models, threads, tools, full disks."""
from __future__ import annotations

import io
import json
import os
import re
import resource
import shutil
import signal
import subprocess
import sys
import time
from pathlib import Path

import pytest

from hilo_corner.kit import find_kit
from hilo_corner.measure.devices import DEVICES, DRAIN_BIAS, threshold_circuit
from hilo_corner.progress import Progress
from hilo_corner.spice.decks import Point, render
from hilo_corner.spice.options import solver_options
from hilo_corner.spice.runner import RunSettings, RunStats, run_points, worker_count
from hilo_corner.spice.session import LibraryError, SimulationError, library_version
from hilo_corner.tools import PROGRAMS
from tiny import (
    ROOT, characterise_tiny, cli, concurrent_characterise, function_vectors, tiny_build, tiny_first_pass, tiny_made_from_nothing,
    tiny_runs, tiny_sample,
)

TINY_SAMPLE = tiny_sample()
PROCESS = TINY_SAMPLE.process
# tiny.toml: a threshold and an on-current sweep per device temperature, and 56 entries at each (V, T) node
# of its grid (every reference is a node).
TINY_RUNS = tiny_runs()
TINY_ARC_RUNS = tiny_first_pass(TINY_SAMPLE) - 2 * len(TINY_SAMPLE.device_temperatures) - function_vectors(TINY_SAMPLE)  # the arcs' first pass
# A corner inside tiny's fitted range, for the writers.
CORNER = TINY_SAMPLE.corners[0]
SUMMARY = re.compile(r"simulations: (\d+) run, (\d+) from cache")
DURATION = r"(?:\d+h)?(?:\d+m)?\d+s"  # progress.duration


def counts(stdout: str) -> tuple[int, int]:
    match = SUMMARY.search(stdout)
    assert match, stdout
    return int(match.group(1)), int(match.group(2))


def cache_entries(build: Path) -> list[Path]:
    return sorted((build / "cache").rglob("*.json"))


def device_points(temperatures) -> list[Point]:
    return [Point({"vds": DRAIN_BIAS}, t, "dc vgate 0 1.8 0.002", solver_options(DRAIN_BIAS)) for t in temperatures]


POISONS = {
    "empty": "",
    "truncated": '{"vth_nfet": 0.5',
    "garbled": "\x00\x17 not json at all",
    "no measures": "{}",
    "a measure short": '{"vth_nfet": 0.6}',
}


def test_poisoned_cache_entries_are_named_deleted_and_run_again(tmp_path, capsys):
    kit = find_kit("sky130A")
    settings = RunSettings(tmp_path, kit.spinit, 8)
    circuit = threshold_circuit(kit.models(PROCESS))
    points = device_points([-40.0, 0.0, 25.0, 85.0, 125.0])
    first = run_points(settings, circuit, points, RunStats())
    # five short sweeps are not worth five model loads: one session ran them all
    assert worker_count(settings.workers, circuit, len(points)) == 1
    assert len(list((tmp_path / "runs").iterdir())) == 1
    entries = cache_entries(tmp_path)
    assert len(entries) == 5
    for entry, text in zip(entries, POISONS.values()):
        entry.write_text(text)
    capsys.readouterr()
    stats = RunStats()
    again = run_points(settings, circuit, points, stats)
    said = capsys.readouterr().err
    assert again == first
    assert (stats.repaired, stats.simulated, stats.cached) == (5, 5, 0)
    for entry in entries:
        assert f"cache entry {entry}" in said
        assert set(json.loads(entry.read_text())) >= {f"vth_{d.label}" for d in DEVICES}


def test_a_failed_run_is_counted_and_named(tmp_path):
    kit = find_kit("sky130A")
    circuit = threshold_circuit(kit.models(PROCESS))
    broken = circuit.__class__(**{**circuit.__dict__, "expected_measures": ("vth_nokit",)})
    stats = RunStats()
    with pytest.raises(SimulationError, match=r"device sweeps: deck .*\.sp: \.meas vth_nokit gave no value \(and 1 more"):
        run_points(RunSettings(tmp_path, kit.spinit, 1), broken, device_points([25.0, 85.0]), stats, "device sweeps")
    assert (stats.failed, stats.simulated) == (2, 0)
    assert not cache_entries(tmp_path)


def test_one_thread_per_ngspice_run(tmp_path):
    """ngspice's own setting and the threads the process holds after a run: one each."""
    kit = find_kit("sky130A")
    deck = tmp_path / "deck.sp"
    deck.write_text(render(threshold_circuit(kit.models(PROCESS)), device_points([25.0])[0]))
    script = f"""
import os
from pathlib import Path
from hilo_corner.spice.session import NgspiceSession
session = NgspiceSession(Path({str(tmp_path)!r}), Path({str(kit.spinit)!r}))
session.load(Path({str(deck)!r}))
values = session.run(Path({str(deck)!r}), {{"vds": 1.8}}, 25.0, "dc vgate 0 1.8 0.002", {{}})
print(session.threads(), len(os.listdir("/proc/self/task")), sorted(values))
"""
    done = subprocess.run([sys.executable, "-B", "-c", script], cwd=tmp_path, capture_output=True, text=True, check=True)
    setting, threads, measures = done.stdout.split(maxsplit=2)
    assert (setting, threads) == ("1", "1"), done.stdout
    assert "vth_nfet" in measures


def test_missing_ngspice_library_is_named():
    with pytest.raises(LibraryError, match="cannot load libnokit_ngspice.so.0"):
        library_version("libnokit_ngspice.so.0")


@pytest.fixture(scope="module")
def concurrent(tmp_path_factory):
    """Two characterise runs started together on one new build folder of the tiny sample, while its lock is held
    (tests/tiny.py concurrent_characterise): one runs every point, the other waits and finds them all in the cache.
    The tiny build's own pair where this test process made it from no folder; else a pair on a new folder here."""
    made = tiny_made_from_nothing()
    if made is not None:
        return tiny_build(), made
    build = tmp_path_factory.mktemp("concurrent") / "build"
    return build, concurrent_characterise(build)


def test_two_concurrent_runs_simulate_each_point_once(concurrent):
    build, outputs = concurrent
    simulated = [counts(out)[0] for out, _ in outputs]
    assert sum(simulated) == TINY_RUNS and 0 in simulated
    assert any(f"build folder {build} is in use by characterise, pid" in err for _, err in outputs)
    assert len(cache_entries(build)) == TINY_RUNS


def test_progress_names_phases_counts_rate_and_time_left(concurrent):
    _, outputs = concurrent
    err = next(err for out, err in outputs if counts(out)[0])
    sweeps = len(TINY_SAMPLE.device_temperatures)
    for phase in ("device sweeps", "device on-currents"):
        assert re.search(rf"^{phase}: {sweeps}/{sweeps} \(0 from cache, 0 failed\) in {DURATION}$", err, re.M), err
    arcs, deck = TINY_ARC_RUNS, re.escape(f"arcs, {TINY_SAMPLE.cells[0]} (deck 1 of 1)")
    assert re.search(rf"^{deck}: {arcs}/{arcs} \(0 from cache, 0 failed\) in {DURATION}$", err, re.M), err
    # then the edges predicted or timed too coarsely by the first runs, alone, each phase counted to its end, with
    # its rate and time left while it runs (the first pass of tiny is over within the first report)
    lone = re.findall(rf"^{deck}, edges at finer steps: (\d+)/(\d+) \(0 from cache, 0 failed\) in {DURATION}$", err, re.M)
    assert lone and all(done == total for done, total in lone), err
    live = re.findall(rf"^{deck}(?:, edges at finer steps)?: (\d+)/(\d+) \(0 from cache, 0 failed\), [\d.]+ runs/s, about {DURATION} left$", err, re.M)
    assert live and all(0 < int(done) < int(total) for done, total in live), err
    assert "hilo-corner: fitting: 1 cells, 1 arcs" in err


def test_progress_line_counts():
    stream = io.StringIO()
    progress = Progress("arcs", total=10, cached=4, stream=stream)
    for failed in (False, True, False):
        progress.advance(failed=failed)
    assert progress.line().startswith("arcs: 7/10 (4 from cache, 1 failed), ")
    assert re.search(r"runs/s, about \d+s left$", progress.line())
    progress.close()
    assert stream.getvalue().splitlines()[0] == "arcs: 4/10 (4 from cache, 0 failed)"
    assert re.fullmatch(r"arcs: 7/10 \(4 from cache, 1 failed\) in \d+s", stream.getvalue().splitlines()[-1])


def test_the_last_run_of_a_phase_shows_only_its_closing_line(monkeypatch):
    """A run that ends its phase after the log interval prints no live line at the total (about 0 s left):
    the phase's last line is the closing one, with its time."""
    now = time.monotonic()
    clock = (now + 10 * k for k in range(1, 100))  # every reading of the clock 10 s after the last, past LOG_INTERVAL
    monkeypatch.setattr("hilo_corner.progress.time.monotonic", lambda: next(clock))
    stream = io.StringIO()
    progress = Progress("arcs", total=3, stream=stream)
    for _ in range(3):
        progress.advance()
    progress.close()
    lines = stream.getvalue().splitlines()
    assert [line.split(" (")[0] for line in lines] == ["arcs: 0/3", "arcs: 1/3", "arcs: 2/3", "arcs: 3/3"]
    assert re.fullmatch(rf"arcs: 3/3 \(0 from cache, 0 failed\) in {DURATION}", lines[-1])


def test_a_copied_build_folder_hits_its_cache_and_its_truncated_model_is_refitted_to_the_same_bytes(concurrent, tmp_path):
    """One characterise of a copy of the build folder elsewhere, its model cut in half: every run from the copy's
    cache (the cache is keyed by content, not by path), and the model refitted from them to the bytes it had."""
    build, _ = concurrent
    copy = tmp_path / "elsewhere"
    shutil.copytree(build, copy, ignore=shutil.ignore_patterns("runs"))
    whole = (copy / "model.json").read_bytes()
    (copy / "model.json").write_bytes(whole[: len(whole) // 2])
    done = subprocess.run(characterise_tiny(copy), cwd=ROOT, capture_output=True, text=True, check=True)
    assert f"{copy / 'model.json'} does not read back" in done.stderr and "refitting" in done.stderr
    assert counts(done.stdout) == (0, TINY_RUNS)
    assert (copy / "model.json").read_bytes() == whole


def test_a_truncated_model_is_named_by_the_writers(concurrent, tmp_path):
    build, _ = concurrent
    copy = tmp_path / "build"
    copy.mkdir()
    (copy / "model.json").write_bytes((build / "model.json").read_bytes()[:100])
    out = tmp_path / "inv.lib"
    done = subprocess.run(
        cli("--build", str(copy), "liberty", "--cell", "sky130_fd_sc_hd__inv_1", "--vdd", str(CORNER.vdd), "--temp", str(CORNER.temperature), "-o", str(out)),
        cwd=ROOT, capture_output=True, text=True,
    )
    assert done.returncode == 2 and f"{copy / 'model.json'} does not read back" in done.stderr
    assert not out.exists()


def _file_size_limit(size: int):
    def limit():
        signal.signal(signal.SIGXFSZ, signal.SIG_IGN)  # the write then fails with EFBIG, as on a full disk
        resource.setrlimit(resource.RLIMIT_FSIZE, (size, size))
    return limit


def test_a_full_disk_leaves_no_half_written_liberty(concurrent, tmp_path):
    build, _ = concurrent
    out = tmp_path / "lib" / "inv.lib"
    args = cli("--build", str(build), "liberty", "--cell", "sky130_fd_sc_hd__inv_1", "--vdd", str(CORNER.vdd), "--temp", str(CORNER.temperature), "-o", str(out))
    done = subprocess.run(args, cwd=ROOT, capture_output=True, text=True, preexec_fn=_file_size_limit(4096))
    assert done.returncode == 2 and f"cannot write {out}: File too large" in done.stderr, done.stderr
    assert list(out.parent.iterdir()) == []
    subprocess.run(args, cwd=ROOT, check=True)  # the same command with room to write: whole and in place
    assert out.read_text().rstrip().endswith("}") and out.stat().st_size > 4096


def test_make_deletes_a_target_whose_recipe_failed():
    assert re.search(r"^\.DELETE_ON_ERROR:", (ROOT / "Makefile").read_text(), re.M)


# The killed run's cache to start from: the concurrent runs' (every run of tiny, made from nothing in this test
# process), but every LEFT_OUT-th entry in name order (names are content hashes, so the runs left to do fall in every
# pass alike), more than the kill waits for.
LEFT_OUT = 10


def cache_but_every_nth(source: Path, target: Path, n: int) -> int:
    """`source`'s cache entries copied into `target`'s cache, but every `n`-th in name order; how many were copied."""
    kept = [entry for k, entry in enumerate(cache_entries(source)) if k % n]
    for entry in kept:
        copy = target / entry.relative_to(source)
        copy.parent.mkdir(parents=True, exist_ok=True)
        shutil.copyfile(entry, copy)
    return len(kept)


def test_a_killed_run_resumes_without_rerunning_finished_points(concurrent, tmp_path):
    """A characterise of tiny killed with its workers once it has cached 40 runs of its own, then run again: the
    second run simulates only what neither cached, and every entry the killed run left reads back whole. The killed
    run starts from the concurrent runs' cache less every tenth entry (cache_but_every_nth), so the runs it makes and
    is killed among are a tenth of tiny's, not all of them, and each one left is one a run from nothing makes."""
    build = tmp_path / "build"
    copied = cache_but_every_nth(concurrent[0], build, LEFT_OUT)
    assert copied + 40 < TINY_RUNS
    run = subprocess.Popen(characterise_tiny(build), cwd=ROOT, stdout=subprocess.DEVNULL, stderr=subprocess.DEVNULL,
                           start_new_session=True)
    for _ in range(6000):  # polls, 50 ms apart: until part of the runs left is cached
        if len(cache_entries(build)) >= copied + 40 or run.poll() is not None:
            break
        time.sleep(0.05)
    os.killpg(run.pid, signal.SIGKILL)  # the parent and its workers, mid-run
    run.wait()
    finished = len(cache_entries(build))
    assert copied + 3 < finished < TINY_RUNS
    done = subprocess.run(characterise_tiny(build), cwd=ROOT, capture_output=True, text=True, check=True)
    assert counts(done.stdout) == (TINY_RUNS - finished, finished)
    assert "cache entry" not in done.stderr  # every entry the killed run left reads back whole


@pytest.fixture()
def bin_without(tmp_path):
    """A PATH folder with every program the tools check knows but one."""
    def make(missing: str) -> str:
        folder = tmp_path / f"bin-{missing}"
        folder.mkdir()
        for name in PROGRAMS:
            if name != missing:
                (folder / name).symlink_to(shutil.which(name))
        return f"{folder}:{Path(sys.executable).parent}"
    return make


@pytest.mark.parametrize("missing", sorted(PROGRAMS))
def test_a_missing_program_is_named_with_what_to_install(bin_without, missing):
    done = subprocess.run(cli("tools"), cwd=ROOT, env={**os.environ, "PATH": bin_without(missing)}, capture_output=True, text=True)
    assert done.returncode == 2
    assert f"{missing} not found on PATH" in done.stderr and f"install {PROGRAMS[missing].install}" in done.stderr
    assert done.stderr.count("not found on PATH") == 1


def test_characterise_checks_magic_before_any_work(bin_without, tmp_path):
    build = tmp_path / "build"
    done = subprocess.run(
        cli("--build", str(build), "characterise"), cwd=ROOT, env={**os.environ, "PATH": bin_without("magic")},
        capture_output=True, text=True,
    )
    assert done.returncode == 2 and "magic not found on PATH" in done.stderr
    assert not build.exists()

