"""Corner names are one to one with (V, T): the kit's own names as the kit spells them, every other corner with
every decimal, so that two written corners never share a Liberty library or operating_conditions name and OpenSTA
reads any two in one run (issue 51, shared/cases/c-corner-names).

The naming tests need no build. The case's test writes inv_1 with `hilo-corner liberty` from the build under test
(HILO_BUILD) and reads each pair in one OpenSTA run; a missing sta or build fails it.
"""
from __future__ import annotations

import math
import random
import re
import subprocess
import sys
from decimal import Decimal
from pathlib import Path

import pytest
from shared_cases import shared_case
from under_test import BUILD_DIR, SAMPLE_PATH

from hilo_corner.kit import find_kit
from hilo_corner.sample import Condition, SampleError, _check_corner_names
from hilo_corner.verify.sta import READ_CHECK, StaResult, read_check, run_sta

CASE = "c-corner-names"
INV = "sky130_fd_sc_hd__inv_1"
LIBRARY = "sky130_fd_sc_hd"
# A shipped corner file's name: process, temperature (n for minus, whole degrees), supply (two decimals).
KIT_FILE = re.compile(r"^sky130_fd_sc_hd__(?P<process>tt|ss|ff)_(?P<temperature>n?\d+C)_(?P<vdd>\d+v\d\d)(_ccsnoise)?\.lib$")
# The name as the README states it, read back to exact decimals.
WRITTEN_NAME = re.compile(r"^tt_(?P<sign>n?)(?P<t_whole>\d+)(?:p(?P<t_fraction>\d*[1-9]))?C_(?P<v_whole>\d+)v(?P<v_fraction>\d+)$")


def kit_values(temperature: str, vdd: str) -> tuple[float, float]:
    """(V, T) from a kit name's parts written out by hand: 'n40C', '1v56' -> 1.56 V, -40 C."""
    whole, fraction = vdd.split("v")
    degrees = temperature.removesuffix("C")
    return float(f"{whole}.{fraction}"), -float(degrees[1:]) if degrees.startswith("n") else float(degrees)


def read_name(name: str) -> tuple[Decimal, Decimal]:
    """The exact (V, T) a written name spells, or AssertionError: what makes the name one to one."""
    found = WRITTEN_NAME.match(name)
    assert found, name
    fraction = found["t_fraction"] or "0"
    temperature = Decimal(f"{found['t_whole']}.{fraction}") * (-1 if found["sign"] else 1)
    return Decimal(f"{found['v_whole']}.{found['v_fraction']}"), temperature


def test_every_shipped_corner_keeps_the_kit_name():
    folder = find_kit("sky130A").liberty(library=LIBRARY).parent
    names = sorted(p.name for p in folder.glob(f"{LIBRARY}__*.lib"))
    shipped = [KIT_FILE.match(n) for n in names]
    assert None not in shipped, names  # every file of the folder is a corner file read here
    processes = {m["process"] for m in shipped}
    assert processes == {"tt", "ss", "ff"} and len(shipped) >= 16, names
    for match in shipped:
        vdd, temperature = kit_values(match["temperature"], match["vdd"])
        assert Condition(vdd, temperature).name == f"tt_{match['temperature']}_{match['vdd']}", match.string


@pytest.mark.parametrize("vdd, temperature, name", [
    (1.8, 25.0, "tt_025C_1v80"), (1.2, -40.0, "tt_n40C_1v20"), (1.95, 100.0, "tt_100C_1v95"),
    (0.43, -30.0, "tt_n30C_0v43"), (0.465, -5.0, "tt_n05C_0v465"), (0.4, 0.0, "tt_000C_0v40"), (0.4, -0.0, "tt_000C_0v40"),
    (0.434, -30.0, "tt_n30C_0v434"), (0.75, 30.4, "tt_030p4C_0v75"), (0.434, -30.4, "tt_n30p4C_0v434"),
    (1.831, 7.5, "tt_007p5C_1v831"), (0.673, -34.7, "tt_n34p7C_0v673"), (0.4, 29.6, "tt_029p6C_0v40"),
    (0.4, -0.4, "tt_n00p4C_0v40"), (1.0, 125.0, "tt_125C_1v00"), (10.5, 1000.25, "tt_1000p25C_10v50"),
    (0.4, 1e-9, "tt_000p000000001C_0v40"), (0.1 + 0.2, 25.0, "tt_025C_0v30000000000000004"), (0.3, 25.0, "tt_025C_0v30"),
])
def test_names_written_out_by_hand(vdd, temperature, name):
    assert Condition(vdd, temperature).name == name


# Near pairs on both sides of where the old names rounded (2 decimals of volts, whole degrees).
NEAR_PAIRS = [
    ((0.43, -30.0), (0.434, -30.0)), ((0.4349, 25.0), (0.435, 25.0)), ((0.405, 60.0), (0.41, 60.0)),
    ((0.41, 60.0), (0.415, 60.0)), ((0.405, 60.0), (0.415, 60.0)), ((0.4, 25.0), (math.nextafter(0.4, 1.0), 25.0)), ((0.4, 25.0), (0.4, math.nextafter(25.0, 0.0))),
    ((0.75, 29.6), (0.75, 30.0)), ((0.75, -0.4), (0.75, 0.0)), ((0.75, 30.0), (0.75, 30.4)), ((0.75, -30.4), (0.75, -30.0)),
    ((0.75, 0.4), (0.75, -0.4)), ((0.75, 29.5), (0.75, 30.5)), ((1.8, 25.0), (1.801, 25.2)), ((1.8, 25.0), (1.8, 25.000001)),
    ((0.3, 25.0), (0.1 + 0.2, 25.0)), ((0.44, 25.0), (0.4, 25.0)),
]


@pytest.mark.parametrize("first, second", NEAR_PAIRS + [(b, a) for a, b in NEAR_PAIRS])
def test_near_corners_get_different_names_and_a_sample_may_list_both(first, second):
    one, other = Condition(*first), Condition(*second)
    assert one != other and one.name != other.name
    _check_corner_names((one, other), "corners")  # not refused: their files do not overwrite each other


@pytest.mark.parametrize("order", [0, 1])
def test_the_same_corner_twice_is_refused_in_either_order(order):
    corners = [Condition(0.43, -30.0), Condition(0.75, 30.4), Condition(0.43, -30)]
    if order:
        corners.reverse()
    with pytest.raises(SampleError, match=r"share the name tt_n30C_0v43"):
        _check_corner_names(tuple(corners), "corners")


def test_every_name_reads_back_to_its_own_values():
    """A fixed-seed spread of supplies and temperatures, from microvolts to hundreds of volts, and both signs of
    degrees: each name parses back to exactly its float, so no two floats can share one."""
    draw = random.Random(51)
    values = [(draw.uniform(0.0, 2.0) * 10 ** draw.randint(-6, 2), draw.uniform(-273.0, 500.0) * 10 ** draw.randint(-6, 0))
              for _ in range(4000)]
    values += [(round(v, places), round(t, places)) for v, t in values[:1000] for places in (1, 2, 3)]
    values = [(v, t) for v, t in values if v > 0]
    names = {}
    for vdd, temperature in values:
        name = Condition(vdd, temperature).name
        read_vdd, read_temperature = read_name(name)
        assert (float(read_vdd), float(read_temperature)) == (vdd, temperature), name
        assert names.setdefault(name, (vdd, temperature)) == (vdd, temperature), name
    assert len(names) == len(set(values))


# ---- the case, on the build under test


def write_inv(corner: Condition, output: Path) -> str:
    """inv_1's Liberty at the corner by the command line, as the issue ran it; its text."""
    done = subprocess.run(
        [sys.executable, "-m", "hilo_corner.cli", "--build", str(BUILD_DIR), "--sample", str(SAMPLE_PATH), "liberty",
         "--cell", INV, "--vdd", repr(corner.vdd), "--temp", repr(corner.temperature), "-o", str(output)],
        capture_output=True, text=True,
    )
    assert done.returncode == 0, done.stderr
    return output.read_text()


def header_names(text: str) -> tuple[str, str]:
    """(library name, operating_conditions name) a written file declares."""
    library = re.search(r'^library \("([^"]+)"\)', text, re.M)
    conditions = re.findall(r'operating_conditions \("([^"]+)"\)', text)
    assert library and len(conditions) == 1, text[:400]
    return library[1], conditions[0]


def read_together_problems(result: StaResult) -> list[str]:
    """The Warning and Error lines of one OpenSTA run (its exit code ignores warnings)."""
    return result.warnings + result.errors


def case_pairs() -> list[tuple[Condition, Condition]]:
    pairs = shared_case(CASE)["pairs"]
    assert pairs, CASE
    return [(Condition(*first), Condition(*second)) for first, second in pairs]


def test_case_pairs_get_different_names_and_read_together_in_opensta(tmp_path):
    for n, (first, second) in enumerate(case_pairs()):
        files = [tmp_path / f"pair{n}_{i}.lib" for i in (0, 1)]
        names = [header_names(write_inv(corner, path)) for corner, path in zip((first, second), files)]
        assert names[0][0] != names[1][0] and names[0][1] != names[1][1], (first, second, names)
        assert names[0] == (f"hilo_{LIBRARY}__{first.name}", first.name), names
        assert names[1] == (f"hilo_{LIBRARY}__{second.name}", second.name), names
        for order in (files, files[::-1]):
            result = read_check(order)
            assert read_together_problems(result) == [], (first, second, result.output)


def test_case_kit_names_are_written_unchanged(tmp_path):
    kit_names = shared_case(CASE)["kit_names_unchanged"]
    assert kit_names, CASE
    files = []
    for where, name in kit_names.items():
        vdd, temperature = re.fullmatch(r"([\d.]+) V, (-?[\d.]+) C", where).groups()
        corner = Condition(float(vdd), float(temperature))
        assert corner.name == name
        files.append(tmp_path / f"{name}.lib")
        assert header_names(write_inv(corner, files[-1])) == (f"hilo_{LIBRARY}__{name}", name)
    assert read_together_problems(read_check(files)) == []


def test_the_same_corner_twice_is_caught_by_the_check(tmp_path):
    """Garbled input: one corner written twice gives one name, and the check finds OpenSTA's warning on it."""
    corner = case_pairs()[0][0]
    files = [tmp_path / f"same_{i}.lib" for i in (0, 1)]
    names = [header_names(write_inv(corner, path)) for path in files]
    assert names[0] == names[1]
    problems = read_together_problems(read_check(files))
    assert len(problems) == 1 and "already exists" in problems[0] and f"library hilo_{LIBRARY}__{corner.name}" in problems[0], problems


def test_a_missing_sta_fails_rather_than_passes(tmp_path):
    with pytest.raises(FileNotFoundError):
        run_sta(READ_CHECK, {"HILO_LIBERTY": str(tmp_path / "none.lib")}, sta=str(tmp_path / "no-sta-here"))
