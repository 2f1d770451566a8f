"""The charter (tests/cases/spec.toml) against the code: the same bounds, gates that flip exactly at them,
and the build's Liberty files true to the kit's header and to the temperature range."""
from __future__ import annotations

import ast
import os
import re
import tomllib
from dataclasses import replace
from pathlib import Path

import pytest
from liberty.parser import parse_liberty

from hilo_corner import charter
from under_test import SAMPLE

from hilo_corner.charter import (
    capacitance_passes,
    entry_allowance,
    entry_passes,
    path_passes,
    shipped_median_passes,
    temperature_in_range,
)
from hilo_corner.kit import THRESHOLD_ATTRIBUTES, find_kit, read_liberty_header
from hilo_corner.model import OutOfRangeError
from hilo_corner.sample import Condition
from hilo_corner.verify.compare import EntryError, entry_errors
from hilo_corner.verify.figures import PointFigure
from hilo_corner.verify.written import WrittenLibrary, read_written

ROOT = Path(__file__).resolve().parent.parent
SPEC = tomllib.loads((ROOT / "tests" / "cases" / "spec.toml").read_text())
# spec figure -> the charter constant that carries it in code
CODE_FIGURES = {
    "unseen_entry.relative": "ENTRY_RELATIVE",
    "unseen_entry.absolute": "ENTRY_ABSOLUTE",
    "pin_capacitance.relative": "CAPACITANCE_RELATIVE",
    "path.relative": "PATH_RELATIVE",
    "shipped_median.plain": "SHIPPED_MEDIAN_PLAIN",
    "shipped_median.extracted": "SHIPPED_MEDIAN_EXTRACTED",
    "temperature.range": "TEMPERATURE_RANGE",
    "extrapolation.vdd_rungs": "EXTRAPOLATION_VDD_RUNGS",
    "extrapolation.temperature_rungs": "EXTRAPOLATION_TEMPERATURE_RUNGS",
    "path.settled_fraction": "PATH_SETTLED_FRACTION",
    "model.mean": "MODEL_MEAN",
    "max_capacitance.below": "MAX_CAPACITANCE_BELOW",
    "function.level_fraction": "LOGIC_LEVEL_FRACTION",
    "model.worst": "MODEL_WORST",
    "inversion.step": "INVERSION_STEP",
    "sdf.relative": "SDF_RELATIVE",
    "sdf.absolute": "SDF_ABSOLUTE",
    "two_decks.score": "TWO_DECKS_SCORE",
    "arc_runs.cpu_of_one_deck": "ARC_CPU_OF_ONE_DECK",
    "arc_runs.fine_step_move": "FINE_STEP_MOVE",
}
# No code uses these; the README states them.
README_FIGURES = ("ci.minutes", "ci.cores")
# No code uses these either; the named test reads each from this file.
TEST_FIGURES = {"ci.minutes": "tests/ci_time.py", "ci.cores": "tests/ci_time.py", "ci.target_minutes": "tests/ci_time.py"}
# Module-level names that would be a limit kept outside the charter, and where they are looked for.
LIMIT_NAME = re.compile(r"BOUND|FLOOR|TOLERANCE|RANGE|MEDIAN|RELATIVE|ABSOLUTE|STEP|MARGIN|FRACTION|MINUTES|HALF")
SCANNED = (("hilo_corner", "**/*.py"), ("tests", "*.py"), ("benchmarks", "*.py"))
CHARTER = Path("hilo_corner", "charter.py")
# Names LIMIT_NAME matches outside the charter that are no check's limit: settings, data and names.
NOT_A_LIMIT = {
    "hilo_corner/fit/logical_effort.py: BLEND_HALF_WIDTH": "the model's blend between adjacent regions, in volts",
    "hilo_corner/grids.py: JOIN_MARGIN": "how far above its written supplies an input transition is trained",
    "hilo_corner/measure/arcs.py: EDGE_STEPS": "the run step: time points per measured transition",
    "hilo_corner/measure/arcs.py: DELAY_STEPS": "the run step: time points per measured |delay| + transition",
    "hilo_corner/measure/arcs.py: LONE_STEP_MARGIN": "the run step: a lone edge's extra steps over EDGE_STEPS",
    "hilo_corner/measure/windows.py: STEP_LIMIT_PER_EDGE": "ngspice's largest step against the ramp and output time",
    "hilo_corner/verify/bench.py: STEPS_PER_TRANSITION": "the bench's run step",
    "hilo_corner/verify/inversion.py: SCAN_STEP": "the supply grid the model's crossings are looked for on",
    "tests/test_grids.py: FLOOR": "made-up data: the lowest shipped supply of the test's corners",
    "tests/test_signoff_sta.py: BOUNDARY": "the boundary conditions (input transition, load) SDF and OpenSTA share",
    "tests/test_steps.py: FINE_STEP_MISSES": "entries that miss FINE_STEP_MOVE, each with its GAPS.md row",
    "tests/test_faults.py: CASE_CHANGE_TOLERANCE": "how near the bench's change by the length fault comes to issue 49's own figures, from another testbench: a sign and a size, no bound of the charter",
    "tests/test_interrupt.py: DURING_FINER_STEPS": "a pattern: the progress line at which issue 50's case sends its signal",
    "tests/test_interrupt.py: FINER_STEPS_START": "a pattern: the progress line at which issue 55's case sends its signal",
    "tests/test_inversion_check.py: CASE_RATIO_RELATIVE": "issue 58's case's own figure (its ratio at 1.95 V within 1 % of its independent sweeps' ratio), no bound of the charter",
}


def spec_figure(key: str):
    section, name = key.split(".")
    return SPEC[section][name]


def test_every_spec_figure_is_carried_by_code_or_stated_in_the_readme():
    in_spec = {f"{section}.{name}" for section, figures in SPEC.items() for name in figures}
    assert in_spec == set(CODE_FIGURES) | set(README_FIGURES) | set(TEST_FIGURES)


@pytest.mark.parametrize("key", TEST_FIGURES)
def test_a_figure_no_code_uses_is_read_by_its_test(key):
    section, name = key.split(".")
    assert f'SPEC["{section}"]["{name}"]' in (ROOT / TEST_FIGURES[key]).read_text()


def test_every_charter_constant_is_a_spec_figure():
    constants = {name for name in vars(charter) if name.isupper()}
    assert constants == set(CODE_FIGURES.values())


@pytest.mark.parametrize("key", CODE_FIGURES)
def test_code_bound_equals_the_spec(key):
    value = getattr(charter, CODE_FIGURES[key])
    expected = spec_figure(key)
    assert (list(value) if isinstance(value, tuple) else value) == expected


def assigned_names(target: ast.expr) -> set[str]:
    """The names an assignment target binds: a name, or those unpacked from a tuple or list."""
    if isinstance(target, ast.Name):
        return {target.id}
    if isinstance(target, ast.Starred):
        return assigned_names(target.value)
    if isinstance(target, (ast.Tuple, ast.List)):
        return set().union(*map(assigned_names, target.elts))
    return set()


def module_level_names(path: Path) -> set[str]:
    names = set()
    for node in ast.parse(path.read_text()).body:
        targets = node.targets if isinstance(node, ast.Assign) else [node.target] if isinstance(node, ast.AnnAssign) else []
        names |= set().union(*map(assigned_names, targets))
    return names


def limit_names(root: Path, scanned=SCANNED) -> set[str]:
    """Each module-level name LIMIT_NAME matches in the (folder, glob) pairs under root, as "path: NAME", but
    the charter's own."""
    return {
        f"{path.relative_to(root).as_posix()}: {name}"
        for folder, pattern in scanned
        for path in (root / folder).glob(pattern)
        if path.relative_to(root) != CHARTER
        for name in module_level_names(path)
        if LIMIT_NAME.search(name)
    }


def test_no_bound_is_defined_outside_the_charter():
    assert limit_names(ROOT) == set(NOT_A_LIMIT)


def test_the_scan_finds_a_planted_limit(tmp_path):
    planted = {
        "hilo_corner/charter.py": "FOO_MARGIN = 0.1\n",
        "hilo_corner/verify/deep.py": "FOO_MARGIN = 0.1\nfoo_margin = 0.1\n",
        "tests/test_planted.py": "A, (BAR_STEP, b) = 1, (2, 3)\nBAZ_FRACTION: float = 0.5\n",
        "benchmarks/planted.py": "RUN_MINUTES = 45\n",
    }
    for name, text in planted.items():
        (tmp_path / name).parent.mkdir(parents=True, exist_ok=True)
        (tmp_path / name).write_text(text)
    assert limit_names(tmp_path) == {
        "hilo_corner/verify/deep.py: FOO_MARGIN",
        "tests/test_planted.py: BAR_STEP",
        "tests/test_planted.py: BAZ_FRACTION",
        "benchmarks/planted.py: RUN_MINUTES",
    }


def test_readme_states_the_ci_budget():
    minutes, cores = (spec_figure(k) for k in README_FIGURES)
    assert f"within {minutes} minutes on {cores} cores" in " ".join((ROOT / "README.md").read_text().split())


# Each gate just inside (passes) and just outside (fails) its limit, on each side. Times in seconds.
@pytest.mark.parametrize(
    "written, reference, passes",
    [
        # relative part: 5 % of 100 ps is 5 ps
        pytest.param(104.999e-12, 100e-12, True, id="relative-above-inside"),
        pytest.param(105.001e-12, 100e-12, False, id="relative-above-outside"),
        pytest.param(95.001e-12, 100e-12, True, id="relative-below-inside"),
        pytest.param(94.999e-12, 100e-12, False, id="relative-below-outside"),
        # a negative delay (slow input, the output moves first) is allowed 5 % of its size
        pytest.param(-104.999e-12, -100e-12, True, id="negative-reference-inside"),
        pytest.param(-105.001e-12, -100e-12, False, id="negative-reference-outside"),
        # absolute part: 5 % of 10 ps is 0.5 ps, the floor allows 2 ps
        pytest.param(11.999e-12, 10e-12, True, id="absolute-above-inside"),
        pytest.param(12.001e-12, 10e-12, False, id="absolute-above-outside"),
        pytest.param(8.001e-12, 10e-12, True, id="absolute-below-inside"),
        pytest.param(7.999e-12, 10e-12, False, id="absolute-below-outside"),
        pytest.param(1.999e-12, 0.0, True, id="zero-reference-inside"),
        pytest.param(-2.001e-12, 0.0, False, id="zero-reference-outside"),
        # crossover at 40 ps, where both parts allow 2 ps
        pytest.param(41.999e-12, 40e-12, True, id="crossover-above-inside"),
        pytest.param(42.001e-12, 40e-12, False, id="crossover-above-outside"),
        pytest.param(38.001e-12, 40e-12, True, id="crossover-below-inside"),
        pytest.param(37.999e-12, 40e-12, False, id="crossover-below-outside"),
        # either side of it the larger part rules: 2.5 ps at 50 ps (not 2), 2 ps at 30 ps (not 1.5)
        pytest.param(52.499e-12, 50e-12, True, id="past-crossover-relative-rules-inside"),
        pytest.param(52.501e-12, 50e-12, False, id="past-crossover-relative-rules-outside"),
        pytest.param(31.999e-12, 30e-12, True, id="before-crossover-absolute-rules-inside"),
        pytest.param(32.001e-12, 30e-12, False, id="before-crossover-absolute-rules-outside"),
    ],
)
def test_entry_gate(written, reference, passes):
    assert entry_passes(written, reference) == passes


@pytest.mark.parametrize(
    "written, reference, passes",
    [
        pytest.param(2.0999e-15, 2e-15, True, id="above-inside"),
        pytest.param(2.1001e-15, 2e-15, False, id="above-outside"),
        pytest.param(1.9001e-15, 2e-15, True, id="below-inside"),
        pytest.param(1.8999e-15, 2e-15, False, id="below-outside"),
    ],
)
def test_capacitance_gate(written, reference, passes):
    assert capacitance_passes(written, reference) == passes


@pytest.mark.parametrize(
    "timed, simulated, passes",
    [
        pytest.param(329.99e-12, 300e-12, True, id="above-inside"),
        pytest.param(330.01e-12, 300e-12, False, id="above-outside"),
        pytest.param(270.01e-12, 300e-12, True, id="below-inside"),
        pytest.param(269.99e-12, 300e-12, False, id="below-outside"),
    ],
)
def test_path_gate(timed, simulated, passes):
    assert path_passes(timed, simulated) == passes


@pytest.mark.parametrize(
    "median, extracted, passes",
    [
        pytest.param(0.2499, False, True, id="plain-inside"),
        pytest.param(0.2501, False, False, id="plain-outside"),
        pytest.param(0.0999, True, True, id="extracted-inside"),
        pytest.param(0.1001, True, False, id="extracted-outside"),
        pytest.param(0.1001, False, True, id="plain-is-not-held-to-the-extracted-bound"),
    ],
)
def test_shipped_median_gate(median, extracted, passes):
    assert shipped_median_passes(median, extracted) == passes


@pytest.mark.parametrize(
    "temperature, inside",
    [
        pytest.param(-40.0, True, id="cold-end"),
        pytest.param(-39.99, True, id="cold-inside"),
        pytest.param(-40.01, False, id="cold-outside"),
        pytest.param(125.0, True, id="hot-end"),
        pytest.param(124.99, True, id="hot-inside"),
        pytest.param(125.01, False, id="hot-outside"),
    ],
)
def test_temperature_range_gate(temperature, inside):
    assert temperature_in_range(temperature) == inside


@pytest.mark.parametrize("temperature", [-40.01, -40.0, 125.0, 125.01])
def test_model_refuses_exactly_the_temperatures_outside_the_range(build, temperature):
    corner = Condition(build.sample.reference.vdd, temperature)
    if temperature_in_range(temperature):
        assert build.model.check_range(corner, extrapolate=False) is False
    else:
        with pytest.raises(OutOfRangeError):
            build.model.check_range(corner, extrapolate=False)


def written_files(build) -> list[Path]:
    return sorted((build.paths.root / "lib").rglob("*.lib"))


def test_every_written_corner_has_the_kits_thresholds_and_slew_derate(build):
    sample = build.sample
    header = read_liberty_header(find_kit(sample.kit).liberty(library=sample.library), ())
    expected = {**header.thresholds, "slew_derate_from_library": header.slew_derate_from_library}
    files = written_files(build)
    assert len(files) == len(sample.corners) * (1 + len(sample.cells))
    written = {}
    for path in files:
        library = parse_liberty(path.read_text())
        written[str(path)] = {name: float(library[name]) for name in (*THRESHOLD_ATTRIBUTES, "slew_derate_from_library")}
    assert written == {str(path): expected for path in files}


@pytest.mark.parametrize("corner", SAMPLE.corners, ids=lambda c: c.name)
def test_written_corner_is_inside_the_temperature_range_or_marked(build, corner):
    lib = build.paths.root / "lib"
    files = [lib / f"{corner.name}.lib", *sorted((lib / corner.name).glob("*.lib"))]
    assert len(files) == 1 + len(build.sample.cells)
    for path in files:
        assert temperature_in_range(corner.temperature) or "EXTRAPOLATION" in path.read_text(), path


def with_entry(written: WrittenLibrary, entry: EntryError, value: float) -> WrittenLibrary:
    """The written library with one table entry set to value (seconds)."""
    key = (entry.cell, entry.related_pin)
    arc = written.arcs[key]
    rows = [list(row) for row in arc.tables[entry.kind].values]
    rows[entry.index[0]][entry.index[1]] = value
    table = replace(arc.tables[entry.kind], values=tuple(tuple(row) for row in rows))
    return replace(written, arcs={**written.arcs, key: replace(arc, tables={**arc.tables, entry.kind: table})})


def test_a_real_entry_moved_across_its_bound_flips_the_unseen_check(build):
    """The worst entry at the first unseen corner, moved on the side it already errs to just inside its
    allowance and then just outside: the unseen-point check passes it, then fails it, and no other entry's
    verdict moves (others may fail already while GAPS.md G2 holds)."""
    corner = build.sample.unseen[0]
    path = build.merged_liberty(corner)
    written = read_written(path)
    measured = build.bench(path, len(os.sched_getaffinity(0)))
    entry = PointFigure(corner, "", entry_errors(written, measured), []).worst
    side = 1.0 if entry.written >= entry.reference else -1.0
    allowance = float(entry_allowance(entry.reference))

    def failing(factor: float) -> list[tuple]:
        moved = with_entry(written, entry, entry.reference + side * factor * allowance)
        figure = PointFigure(corner, "", entry_errors(moved, measured), [])
        return {(e.cell, e.related_pin, e.kind, e.index) for e in figure.failing}

    moved = (entry.cell, entry.related_pin, entry.kind, entry.index)
    others = failing(0.0) - {moved}
    assert failing(0.999) == others
    assert failing(1.001) == others | {moved}


def approx_calls_without_abs(source: str) -> list[int]:
    """Lines of pytest.approx calls that leave its absolute tolerance at the default: 1e-12 swallows any difference
    in seconds or farads (a 1.5 fF capacitance read 20 % off passes it), so every call states abs."""
    return [
        node.lineno for node in ast.walk(ast.parse(source))
        if isinstance(node, ast.Call) and isinstance(node.func, ast.Attribute) and node.func.attr == "approx"
        and not any(k.arg == "abs" for k in node.keywords)
    ]


def test_every_approx_in_the_tests_states_its_absolute_tolerance():
    found = {str(p.relative_to(ROOT)): approx_calls_without_abs(p.read_text()) for p in sorted((ROOT / "tests").glob("*.py"))}
    assert {path: lines for path, lines in found.items() if lines} == {}
    assert approx_calls_without_abs("assert 1.8e-15 == pytest.approx(1.5e-15, rel=1e-9)\n") == [1]
    assert approx_calls_without_abs("assert 1.8e-15 == pytest.approx(1.5e-15, rel=1e-9, abs=0)\n") == []
