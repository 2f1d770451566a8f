"""A clear error for every bad input: named, exit code 2, no traceback, nothing (half-)written.

Config and option cases need no build; the extrapolation and writer-guard cases read the HILO_BUILD
model (never written to) and write into tmp_path.
"""
from __future__ import annotations

import dataclasses
import json
import math
import os
import re
import subprocess
import sys
from pathlib import Path

import pytest

from hilo_corner.fit.tables import TrainingGrid
from hilo_corner.kit import find_kit, read_liberty_header
from hilo_corner.model import (
    EXTRAPOLATION_MARGIN_TEMPERATURE,
    EXTRAPOLATION_MARGIN_VDD,
    LibraryModel,
    OutOfRangeError,
    PinCapacitance,
)
from hilo_corner.sample import DEFAULT_SAMPLE, Condition, SampleError, load_sample
from hilo_corner.verify.sta import read_check
from hilo_corner.writers import EXTRAPOLATION_NOTE, UnwritableValueError
from hilo_corner.writers.liberty import render_liberty

BUILD = Path(os.environ.get("HILO_BUILD", "build"))
CASES = Path(__file__).resolve().parent / "cases"
INV = "sky130_fd_sc_hd__inv_1"
NAND = "sky130_fd_sc_hd__nand2_1"
LIBRARY = "sky130_fd_sc_hd"
# 1.47 V lies 0.03 V below the fitted supplies: outside the fit, inside the extrapolation margin.
EXTRAPOLATED = ("--vdd", "1.47", "--temp", "25")


def hilo(*args: str) -> subprocess.CompletedProcess:
    return subprocess.run([sys.executable, "-m", "hilo_corner.cli", *args], capture_output=True, text=True)


def assert_refused(done: subprocess.CompletedProcess, *named: str) -> None:
    assert done.returncode == 2, done.stderr
    assert "Traceback" not in done.stderr, done.stderr
    for text in named:
        assert text in done.stderr, done.stderr


def assert_nothing_written(output: Path) -> None:
    assert not output.exists()
    if output.parent.is_dir():
        assert [p.name for p in output.parent.iterdir() if p.name.startswith(f".{output.name}.")] == []


# --- 1. the sample TOML, validated whole before any work ---------------------------------------

def sample_text(replace: dict[str, str] | None = None, drop: str | None = None, add: str = "") -> str:
    """The default sample with whole `key = ...` lines replaced or dropped."""
    lines = []
    for line in DEFAULT_SAMPLE.read_text().splitlines():
        key = line.split("=", 1)[0].strip() if "=" in line and not line.startswith("#") else None
        if drop is not None and key == drop:
            continue
        lines.append(f"{key} = {replace[key]}" if replace and key in replace else line)
    return "\n".join(lines + [add]) + "\n"


BAD_SAMPLES = {
    "malformed": (sample_text(replace={"training_vdd": "[1.5,, 1.95]"}), "not valid TOML", "(at line 13, column"),
    "missing key": (sample_text(drop="corners"), "missing key corners"),
    "unknown key": (sample_text(add='colour = "red"'), "unknown key colour"),
    "string for list": (sample_text(replace={"training_vdd": '"1.5, 1.95"'}), "training_vdd: expected a list of numbers, got str"),
    "string in list": (sample_text(replace={"training_temperature": '[-40.0, "hot"]'}), "training_temperature[1]: expected a number, got str"),
    "boolean for number": (sample_text(replace={"training_vdd": "[true, 1.95]"}), "training_vdd[0]: expected a number, got bool"),
    "not ascending": (sample_text(replace={"training_vdd": "[1.5, 1.95, 1.8]"}), "training_vdd: expected at least two numbers, strictly ascending"),
    "repeated": (sample_text(replace={"training_temperature": "[25.0, 25.0]"}), "training_temperature: expected at least two numbers, strictly ascending"),
    "only one": (sample_text(replace={"training_vdd": "[1.8]"}), "training_vdd: expected at least two numbers, strictly ascending"),
    "device sweep descending": (sample_text(replace={"device_temperature": "[125.0, -40.0]"}), "device_temperature: expected at least two"),
    "infinite": (sample_text(replace={"training_vdd": "[1.5, inf]"}), "training_vdd[1]: expected a finite number, got inf"),
    "nan": (sample_text(replace={"reference": "{ vdd = nan, temperature = 25.0 }"}), "reference vdd: expected a finite number, got nan"),
    "zero supply": (sample_text(replace={"unseen": "[[0.0, 25.0]]"}), "unseen[0] vdd: a supply must be a finite number of volts above 0"),
    "negative supply": (sample_text(replace={"training_vdd": "[-1.8, 1.8]"}), "training_vdd[0]: a supply must be"),
    "below absolute zero": (sample_text(replace={"corners": "[[1.8, -300.0]]"}), "corners[0] temperature: a temperature must be a finite number of degrees Celsius above -273.15"),
    "at absolute zero": (sample_text(replace={"training_temperature": "[-273.15, 25.0]"}), "training_temperature[0]: a temperature must be"),
    "single number pair": (sample_text(replace={"unseen": "[[1.6]]"}), "unseen[0]: expected a [vdd, temperature] pair"),
    "flat corners": (sample_text(replace={"corners": "[1.8, 25.0]"}), "corners[0]: expected a [vdd, temperature] pair, got float 1.8"),
    "table for list": (sample_text(replace={"unseen": "{ vdd = 1.6 }"}), "unseen: expected a list of [vdd, temperature] pairs, got dict"),
    "reference key missing": (sample_text(replace={"reference": "{ vdd = 1.8 }"}), "reference: missing key temperature"),
    "reference key unknown": (sample_text(replace={"reference": "{ vdd = 1.8, temperature = 25.0, process = 1 }"}), "reference: unknown key process"),
    "no cells": (sample_text(replace={"cells": "[]"}), "cells: expected a non-empty list of cell names"),
    "cell twice": (sample_text(replace={"cells": f'["{INV}", "{INV}", "sky130_fd_sc_hd__buf_1"]'}), f"cells: {INV} given more than once"),
    "extracted not sampled": (sample_text(replace={"extracted_cells": f'["{NAND}x"]'}), f"extracted_cells: {NAND}x not in cells"),
    "kit not text": (sample_text(replace={"kit": "130"}), "kit: expected a non-empty string, got int 130"),
    "corner names collide": (sample_text(replace={"corners": "[[1.8, 25.0], [1.801, 25.2]]"}), "share the name tt_025C_1v80"),
}


@pytest.mark.parametrize("case", list(BAD_SAMPLES))
def test_bad_sample_is_refused_before_any_run(case, tmp_path):
    text, *named = BAD_SAMPLES[case]
    sample, build = tmp_path / "sample.toml", tmp_path / "build"
    sample.write_text(text)
    done = hilo("--build", str(build), "--sample", str(sample), "characterise", "--jobs", "1")
    assert_refused(done, f"hilo-corner: {sample}: ", *named)
    assert not build.exists()  # nothing simulated, nothing cached


def test_bad_sample_raises_sample_error(tmp_path):
    sample = tmp_path / "sample.toml"
    sample.write_text(sample_text(drop="training_vdd"))
    with pytest.raises(SampleError, match=re.escape(f"{sample}: missing key training_vdd")):
        load_sample(sample)


def test_missing_sample_is_named(tmp_path):
    build = tmp_path / "build"
    done = hilo("--build", str(build), "--sample", str(tmp_path / "nosuch.toml"), "characterise")
    assert_refused(done, f"hilo-corner: {tmp_path / 'nosuch.toml'}: cannot read the sample: No such file or directory")
    assert not build.exists()


def test_default_sample_still_loads():
    sample = load_sample()
    assert sample.training_vdd[0] == 1.5 and sample.training_vdd[-1] == 1.95 and len(sample.training) == 49


# --- 2. options: finite numbers, physical corners, a sane worker count, writable outputs ------

BAD_OPTIONS = {
    "vdd nan": (["liberty", "--cell", INV, "--vdd", "nan", "--temp", "25"], "argument --vdd: expected a finite number, got 'nan'"),
    "vdd inf": (["liberty", "--cell", INV, "--vdd", "inf", "--temp", "25"], "argument --vdd: expected a finite number, got 'inf'"),
    "vdd text": (["verilog", "--vdd", "abc", "--temp", "25"], "argument --vdd: expected a number, got 'abc'"),
    "vdd zero": (["liberty", "--cell", INV, "--vdd", "0", "--temp", "25", "--extrapolate"], "argument --vdd: a supply must be a finite number of volts above 0"),
    "vdd negative": (["verilog", "--vdd", "-1.8", "--temp", "25", "--extrapolate"], "argument --vdd: a supply must be"),
    "temp below absolute zero": (["liberty", "--cell", INV, "--vdd", "1.8", "--temp", "-300", "--extrapolate"], "argument --temp: a temperature must be a finite number of degrees Celsius above -273.15"),
    "temp -inf": (["sdf", "--netlist", "x.v", "--top", "t", "--vdd", "1.8", "--temp=-inf"], "argument --temp: expected a finite number, got '-inf'"),
    "merge temp nan": (["merge", "--vdd", "1.8", "--temp", "nan", "a.lib"], "argument --temp: expected a finite number"),
    "input transition nan": (["sdf", "--netlist", "x.v", "--top", "t", "--vdd", "1.8", "--temp", "25", "--input-transition", "nan"], "argument --input-transition: expected a finite number"),
    "input transition zero": (["sdf", "--netlist", "x.v", "--top", "t", "--vdd", "1.8", "--temp", "25", "--input-transition", "0"], "argument --input-transition: expected a number above 0"),
    "output load negative": (["sdf", "--netlist", "x.v", "--top", "t", "--vdd", "1.8", "--temp", "25", "--output-load", "-1"], "argument --output-load: expected a number of at least 0"),
    "output load inf": (["sdf", "--netlist", "x.v", "--top", "t", "--vdd", "1.8", "--temp", "25", "--output-load", "inf"], "argument --output-load: expected a finite number"),
}


@pytest.mark.parametrize("case", list(BAD_OPTIONS))
def test_bad_number_is_refused_naming_the_option(case, tmp_path):
    args, named = BAD_OPTIONS[case]
    output, build = tmp_path / "out" / "result", tmp_path / "build"
    done = hilo("--build", str(build), *args, "-o", str(output))
    assert_refused(done, named)
    assert_nothing_written(output)
    assert not build.exists()


CORES = len(os.sched_getaffinity(0))


@pytest.mark.parametrize("jobs, named", [
    ("0", f"expected 1..{CORES} worker processes (the cores this run may use), got 0"),
    ("-3", f"expected 1..{CORES} worker processes (the cores this run may use), got -3"),
    ("1000", f"expected 1..{CORES} worker processes (the cores this run may use), got 1000"),
    ("two", "expected a whole number of worker processes, got 'two'"),
])
def test_bad_job_count_is_refused_naming_jobs(jobs, named, tmp_path):
    build = tmp_path / "build"
    done = hilo("--build", str(build), "characterise", "--jobs", jobs)
    assert_refused(done, f"argument --jobs: {named}")
    assert not build.exists()


def test_output_that_is_a_folder_is_refused_before_any_work(tmp_path):
    build = tmp_path / "build"  # absent: the output is checked before the model is looked for
    done = hilo("--build", str(build), "liberty", "--cell", INV, "--vdd", "1.8", "--temp", "25", "-o", str(tmp_path))
    assert_refused(done, f"hilo-corner: output {tmp_path} is a directory, not a file")
    assert not build.exists()


def test_output_in_a_read_only_folder_is_refused(tmp_path):
    # /proc/sys is mounted read-only: no one may create a file there, root included (a chmod would not stop root)
    folder = Path("/proc/sys")
    output = folder / "cells.v"
    done = hilo("--build", str(tmp_path / "build"), "verilog", "--vdd", "1.8", "--temp", "25", "-o", str(output))
    assert_refused(done, f"hilo-corner: output {output}: {folder} is not writable")
    assert not output.exists()
    assert not (tmp_path / "build").exists()


def test_output_under_a_file_is_refused(tmp_path):
    blocker = tmp_path / "plain"
    blocker.write_text("a file, not a folder\n")
    output = blocker / "sub" / "cells.v"
    done = hilo("--build", str(tmp_path / "build"), "verilog", "--vdd", "1.8", "--temp", "25", "-o", str(output))
    assert_refused(done, f"hilo-corner: output {output}: {blocker} is not a directory")
    assert blocker.read_text() == "a file, not a folder\n"


def test_missing_merge_input_is_named_without_traceback(tmp_path):
    output, missing = tmp_path / "merged.lib", tmp_path / "missing.lib"
    done = hilo("merge", "--vdd", "1.8", "--temp", "25", "-o", str(output), str(missing))
    assert_refused(done, f"hilo-corner: {missing}: No such file or directory")
    assert_nothing_written(output)


def test_merge_input_that_is_not_our_liberty_is_named(tmp_path):
    output, stranger = tmp_path / "merged.lib", tmp_path / "stranger.lib"
    stranger.write_text("library (x) { }\n")
    done = hilo("merge", "--vdd", "1.8", "--temp", "25", "-o", str(output), str(stranger))
    assert_refused(done, f"hilo-corner: {stranger} is not a per-cell Liberty file of corner tt_025C_1v80")
    assert_nothing_written(output)


def test_missing_model_is_named(tmp_path):
    output, build = tmp_path / "cells.v", tmp_path / "build"
    done = hilo("--build", str(build), "verilog", "--vdd", "1.8", "--temp", "25", "-o", str(output))
    assert_refused(done, f"hilo-corner: no model at {build / 'model.json'}: run `hilo-corner --build {build} characterise` first")
    assert_nothing_written(output)
    assert not build.exists()


# --- 3. extrapolation: only within a margin of the model's own fitted range -------------------

def toy_model(vdd: tuple[float, ...], temperature: tuple[float, ...]) -> LibraryModel:
    return LibraryModel(kit="sky130A", reference=Condition(vdd[0], temperature[0]), tau=1e-11, thresholds={}, grid=TrainingGrid(vdd, temperature))


def test_extrapolation_limits_follow_the_models_grid():
    model = toy_model((1.0, 1.2), (0.0, 50.0))
    assert model.vdd_range == (1.0, 1.2) and model.temperature_range == (0.0, 50.0)
    assert model.check_range(Condition(1.1, 25.0), extrapolate=False) is False
    assert model.check_range(Condition(1.2 + EXTRAPOLATION_MARGIN_VDD, 25.0), extrapolate=True) is True
    assert model.check_range(Condition(1.1, -EXTRAPOLATION_MARGIN_TEMPERATURE), extrapolate=True) is True
    with pytest.raises(OutOfRangeError, match=r"1.21 V, 25.0 C is outside the fit \(1.0..1.2 V, 0.0..50.0 C\); pass --extrapolate"):
        model.check_range(Condition(1.21, 25.0), extrapolate=False)
    with pytest.raises(OutOfRangeError, match=r"at most 0.95..1.25 V, -12.5..62.5 C, even with --extrapolate"):
        model.check_range(Condition(1.26, 25.0), extrapolate=True)
    with pytest.raises(OutOfRangeError, match="even with --extrapolate"):
        model.check_range(Condition(1.1, 63.0), extrapolate=True)


@pytest.mark.parametrize("vdd, temp", [("5", "25"), ("1.8", "-300"), ("1.8", "1e9"), ("1.8", "-200"), ("1.44", "25"), ("2.01", "25"), ("1.8", "-53"), ("1.8", "138")])
def test_far_corner_is_refused_even_with_extrapolate(vdd, temp, tmp_path):
    output = tmp_path / "inv_1.lib"
    done = hilo("--build", str(BUILD), "liberty", "--cell", INV, f"--vdd={vdd}", f"--temp={temp}", "--extrapolate", "-o", str(output))
    if float(temp) <= -273.15:
        assert_refused(done, "argument --temp: a temperature must be")
    else:
        assert_refused(done, "even with --extrapolate", "at most 1.45..2 V, -52.5..137.5 C")
    assert_nothing_written(output)


def test_corner_outside_the_fit_needs_extrapolate(tmp_path):
    output = tmp_path / "inv_1.lib"
    done = hilo("--build", str(BUILD), "liberty", "--cell", INV, *EXTRAPOLATED, "-o", str(output))
    assert_refused(done, "1.47 V, 25.0 C is outside the fit (1.5..1.95 V, -40.0..125.0 C); pass --extrapolate")
    assert_nothing_written(output)


def operating_conditions(text: str) -> str:
    return re.search(r'operating_conditions \("[^"]+"\) \{.*?\n    \}', text, re.S).group(0)


@pytest.fixture(scope="module")
def extrapolated_liberty(tmp_path_factory) -> dict[str, Path]:
    """Per-cell files at 1.47 V, 25 C with --extrapolate, and their merge."""
    folder = tmp_path_factory.mktemp("extrapolated")
    files = {}
    for cell in (INV, NAND, "sky130_fd_sc_hd__buf_1"):
        files[cell] = folder / f"{cell}.lib"
        done = hilo("--build", str(BUILD), "liberty", "--cell", cell, *EXTRAPOLATED, "--extrapolate", "-o", str(files[cell]))
        assert done.returncode == 0, done.stderr
    files["merged"] = folder / "merged.lib"
    done = hilo("merge", *EXTRAPOLATED, "-o", str(files["merged"]), *(str(files[c]) for c in (INV, NAND, "sky130_fd_sc_hd__buf_1")))
    assert done.returncode == 0, done.stderr
    return files


@pytest.mark.parametrize("which", [INV, "merged"])
def test_extrapolated_liberty_is_marked_in_name_and_operating_conditions(which, extrapolated_liberty):
    text = extrapolated_liberty[which].read_text()
    assert text.splitlines()[0].endswith(f"{EXTRAPOLATION_NOTE}. */")
    assert re.search(r'library \("([^"]+)"\)', text).group(1) == f"hilo_{LIBRARY}__tt_025C_1v47_extrapolated"
    assert f"/* {EXTRAPOLATION_NOTE}. */" in operating_conditions(text)
    assert re.search(r"\b(nan|inf)\b", text, re.I) is None


@pytest.mark.parametrize("which", [INV, "merged"])
def test_extrapolated_liberty_reads_clean_in_opensta(which, extrapolated_liberty):
    result = read_check([extrapolated_liberty[which]])
    assert result.warnings == [] and result.errors == [], result.output


def test_liberty_inside_the_fit_carries_no_mark(tmp_path):
    output = tmp_path / "inv_1.lib"
    done = hilo("--build", str(BUILD), "liberty", "--cell", INV, "--vdd", "1.5", "--temp", "-40", "--extrapolate", "-o", str(output))
    assert done.returncode == 0, done.stderr
    text = output.read_text()
    assert re.search(r'library \("([^"]+)"\)', text).group(1) == f"hilo_{LIBRARY}__tt_n40C_1v50"
    assert "EXTRAPOLATION" not in text


def test_merge_refuses_extrapolated_and_fitted_files_together(extrapolated_liberty, tmp_path):
    fitted, output = tmp_path / "nand2_1.lib", tmp_path / "merged.lib"
    # an unmarked copy of a marked file: one file's mark must not be dropped, nor lent to the other
    fitted.write_text(extrapolated_liberty[NAND].read_text().replace("_extrapolated", "").replace(f"        /* {EXTRAPOLATION_NOTE}. */\n", ""))
    done = hilo("merge", *EXTRAPOLATED, "-o", str(output), str(extrapolated_liberty[INV]), str(fitted))
    assert_refused(done, "per-cell Liberty files of tt_025C_1v47 disagree in their headers")
    assert_nothing_written(output)


def test_extrapolated_verilog_is_marked(tmp_path):
    output = tmp_path / "cells.v"
    done = hilo("--build", str(BUILD), "verilog", *EXTRAPOLATED, "--extrapolate", "-o", str(output))
    assert done.returncode == 0, done.stderr
    header = output.read_text().split("`timescale")[0].splitlines()
    assert f"// {EXTRAPOLATION_NOTE}." in header


def test_extrapolated_sdf_is_marked_and_reads_clean_in_opensta(extrapolated_liberty, tmp_path):
    netlist, sdf = tmp_path / "decoder.v", tmp_path / "decoder.sdf"
    done = hilo("map", "--design", str(CASES / "decoder2to4.v"), "--liberty", str(extrapolated_liberty["merged"]), "--top", "decoder2to4", "-o", str(netlist))
    assert done.returncode == 0, done.stderr
    done = hilo("--build", str(BUILD), "sdf", "--netlist", str(netlist), "--top", "decoder2to4", *EXTRAPOLATED, "--extrapolate", "-o", str(sdf))
    assert done.returncode == 0, done.stderr
    header = sdf.read_text().split("(CELL")[0].splitlines()
    assert f"  // {EXTRAPOLATION_NOTE}." in header
    assert "  (VOLTAGE 1.47::1.47)" in header
    result = read_check([extrapolated_liberty["merged"]], netlist, "decoder2to4", sdf)
    assert result.warnings == [] and result.errors == [], result.output


def test_sdf_outside_the_fit_needs_extrapolate(tmp_path):
    sdf = tmp_path / "decoder.sdf"
    done = hilo("--build", str(BUILD), "sdf", "--netlist", str(CASES / "decoder2to4.v"), "--top", "decoder2to4", *EXTRAPOLATED, "-o", str(sdf))
    assert_refused(done, "pass --extrapolate")
    assert_nothing_written(sdf)


# --- writer guard: nothing a timer cannot use is written ---------------------------------------

@pytest.fixture(scope="module")
def model() -> LibraryModel:
    return LibraryModel.load(BUILD / "model.json")


@pytest.fixture(scope="module")
def header():
    return read_liberty_header(find_kit("sky130A").liberty(library=LIBRARY), ())


def with_pin(model: LibraryModel, cell: str, pin: str, capacitance: PinCapacitance) -> LibraryModel:
    cell_model = model.cells[cell]
    pins = {**cell_model.pins, pin: capacitance}
    return dataclasses.replace(model, cells={**model.cells, cell: dataclasses.replace(cell_model, pins=pins)})


def with_table_scale(model: LibraryModel, cell: str, kind: str, factor: float) -> LibraryModel:
    cell_model = model.cells[cell]
    arc = cell_model.arcs[0]
    table = arc.tables[kind]
    scaled = dataclasses.replace(
        table,
        scale=tuple(tuple(factor * s for s in row) for row in table.scale),
        residual=tuple(tuple(tuple(tuple(factor * r for r in t) for t in v) for v in row) for row in table.residual),
    )
    arc = dataclasses.replace(arc, tables={**arc.tables, kind: scaled})
    return dataclasses.replace(model, cells={**model.cells, cell: dataclasses.replace(cell_model, arcs=(arc, *cell_model.arcs[1:]))})


def test_non_finite_table_is_not_written(model, header):
    broken = dataclasses.replace(model, tau=math.nan)
    with pytest.raises(UnwritableValueError, match=rf"{INV} pin Y \(related pin A\) cell_rise at tt_025C_1v80: non-finite value nan"):
        render_liberty(broken, header, LIBRARY, [INV], Condition(1.8, 25.0), False)


def test_negative_transition_is_not_written(model, header):
    broken = with_table_scale(model, NAND, "fall_transition", -1.0)
    with pytest.raises(UnwritableValueError, match=rf"{NAND} pin Y \(related pin A\) fall_transition at tt_025C_1v80: non-positive transition"):
        render_liberty(broken, header, LIBRARY, [NAND], Condition(1.8, 25.0), False)


@pytest.mark.parametrize("rise", [-2e-15, 0.0, math.inf])
def test_bad_capacitance_is_not_written(model, header, rise):
    broken = with_pin(model, INV, "A", PinCapacitance((rise, 0.0, 0.0), (2e-15, 0.0, 0.0), 0.0))
    with pytest.raises(UnwritableValueError, match=rf"{INV} pin A rise_capacitance at tt_025C_1v80: .* F is not a positive finite capacitance"):
        render_liberty(broken, header, LIBRARY, [INV], Condition(1.8, 25.0), False)


def damaged_build(folder: Path, damage) -> Path:
    """A build folder holding a copy of the HILO_BUILD model.json, changed by `damage(raw)`."""
    folder.mkdir()
    raw = json.loads((BUILD / "model.json").read_text())
    damage(raw)
    (folder / "model.json").write_text(json.dumps(raw))
    return folder


def test_cli_leaves_no_file_when_a_value_is_unwritable(tmp_path):
    build = damaged_build(tmp_path / "build", lambda raw: raw["cells"][INV]["pins"]["A"].update(rise=[-1e-15, 0.0, 0.0]))
    for command, output in (("liberty", tmp_path / "inv_1.lib"), ("sdf", tmp_path / "decoder.sdf")):
        extra = ["--cell", INV] if command == "liberty" else ["--netlist", str(CASES / "chain.v"), "--top", "chain"]
        done = hilo("--build", str(build), command, *extra, "--vdd", "1.8", "--temp", "25", "-o", str(output))
        assert_refused(done, f"hilo-corner: {INV} pin A rise_capacitance at tt_025C_1v80: -1e-15 F is not a positive finite capacitance")
        assert_nothing_written(output)
    assert sorted(p.name for p in build.iterdir()) == ["model.json"]


def test_verilog_with_a_non_finite_model_is_refused(tmp_path):
    build = damaged_build(tmp_path / "build", lambda raw: raw.update(tau=math.nan))
    output = tmp_path / "cells.v"
    done = hilo("--build", str(build), "verilog", "--vdd", "1.8", "--temp", "25", "-o", str(output))
    assert_refused(done, "cell_rise at tt_025C_1v80: non-finite value nan")
    assert_nothing_written(output)
