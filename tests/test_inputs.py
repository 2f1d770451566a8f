"""A clear error for every bad input: named, exit code 2, no traceback, nothing (half-)written.

Config and option cases need no build; the extrapolation and writer-guard cases read the model of the tiny
sample (tests/tiny.py characterises it once, under HILO_BUILD), never written to, and write into tmp_path.
"""
from __future__ import annotations

import dataclasses
import json
import math
import os
import re
import subprocess
import sys
import tomllib
from pathlib import Path

import numpy as np
import pytest

from hilo_corner.fit.tables import TableFit, TrainingGrid
from hilo_corner.kit import find_kit, read_liberty_header
from hilo_corner.model import (
    ArcModel,
    EdgeModel,
    ExtrapolationMargins,
    LibraryModel,
    OutOfRangeError,
    PinCapacitance,
)
from hilo_corner.sample import DEFAULT_SAMPLE, REGIONS, Condition, LeftOut, SampleError, load_sample
from hilo_corner.verify.sta import read_check
from hilo_corner.writers import EXTRAPOLATION_NOTE, UnwritableValueError
from hilo_corner.writers.liberty import render_liberty
from tiny import tiny_build, tiny_sample

INV = "sky130_fd_sc_hd__inv_1"
NAND = "sky130_fd_sc_hd__nand2_1"
LIBRARY = "sky130_fd_sc_hd"
TINY = tiny_sample()
# The tiny model's fitted range and how far --extrapolate may go past it.
V_LOW, V_HIGH = TINY.training_vdd[0], TINY.training_vdd[-1]
T_LOW, T_HIGH = TINY.training_temperature[0], TINY.training_temperature[-1]
# A corner 0.03 V above the fitted supplies at its warmest temperature: outside the fit, inside the margin.
OUTSIDE = Condition(round(V_HIGH + 0.03, 3), T_HIGH)
EXTRAPOLATED = ("--vdd", str(OUTSIDE.vdd), "--temp", str(OUTSIDE.temperature))
CORNER = TINY.corners[0]  # inside the fit
# A netlist as Yosys writes it, of the one cell the tiny model holds: n1 drives two inputs, y the boundary load.
INV_CHAIN = """module inv_chain(a, y);
  input a;
  output y;
  wire n1;
  wire n2;
  wire side;
  sky130_fd_sc_hd__inv_1 u1 (.A(a), .Y(n1));
  sky130_fd_sc_hd__inv_1 u2 (.A(n1), .Y(n2));
  sky130_fd_sc_hd__inv_1 u2s (.A(n1), .Y(side));
  sky130_fd_sc_hd__inv_1 u3 (.A(n2), .Y(y));
endmodule
"""


@pytest.fixture(scope="module")
def build() -> Path:
    return tiny_build()


@pytest.fixture()
def inv_chain(tmp_path) -> Path:
    path = tmp_path / "inv_chain.v"
    path.write_text(INV_CHAIN)
    return path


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


def default_line(key: str) -> int:
    """The line of `key = ...` in the default sample (tomllib names it in a parse error)."""
    return next(n for n, line in enumerate(DEFAULT_SAMPLE.read_text().splitlines(), 1) if line.startswith(f"{key} ="))


def references(**regions: str) -> str:
    """The default sample's references table with some regions' tables replaced (or dropped, given None)."""
    raw = tomllib.loads(DEFAULT_SAMPLE.read_text())["references"]
    tables = {r: f"{{ vdd = {raw[r]['vdd']}, temperature = {raw[r]['temperature']} }}" for r in raw}
    tables.update(regions)
    return "{ " + ", ".join(f"{r} = {t}" for r, t in tables.items() if t is not None) + " }"


BAD_SAMPLES = {
    "malformed": (sample_text(replace={"training_vdd": "[1.5,, 1.95]"}), "not valid TOML", f"(at line {default_line('training_vdd')}, column"),
    "missing key": (sample_text(drop="corners"), "missing key corners"),
    "missing process": (sample_text(drop="process"), "missing key process"),
    "unknown key": (sample_text(add='colour = "red"'), "unknown key colour"),
    "one reference as before": (sample_text(drop="references", add="reference = { vdd = 1.8, temperature = 25.0 }"), "missing key references"),
    "string for list": (sample_text(replace={"training_vdd": '"1.5, 1.95"'}), "training_vdd: expected a list of numbers, got str"),
    "string in list": (sample_text(replace={"training_temperature": '[-40.0, "hot"]'}), "training_temperature[1]: expected a number, got str"),
    "boolean for number": (sample_text(replace={"training_vdd": "[true, 1.95]"}), "training_vdd[0]: expected a number, got bool"),
    "not ascending": (sample_text(replace={"training_vdd": "[1.5, 1.95, 1.8]"}), "training_vdd: expected at least two numbers, strictly ascending"),
    "repeated": (sample_text(replace={"training_temperature": "[25.0, 25.0]"}), "training_temperature: expected at least two numbers, strictly ascending"),
    "only one": (sample_text(replace={"training_vdd": "[1.8]"}), "training_vdd: expected at least two numbers, strictly ascending"),
    "device sweep descending": (sample_text(replace={"device_temperature": "[125.0, -40.0]"}), "device_temperature: expected at least two"),
    "infinite": (sample_text(replace={"training_vdd": "[1.5, inf]"}), "training_vdd[1]: expected a finite number, got inf"),
    "nan": (sample_text(replace={"references": references(moderate="{ vdd = nan, temperature = 25.0 }")}), "references.moderate vdd: expected a finite number, got nan"),
    "zero supply": (sample_text(replace={"unseen": "[[0.0, 25.0]]"}), "unseen[0] vdd: a supply must be a finite number of volts above 0"),
    "negative supply": (sample_text(replace={"training_vdd": "[-1.8, 1.8]"}), "training_vdd[0]: a supply must be"),
    "below absolute zero": (sample_text(replace={"corners": "[[1.8, -300.0]]"}), "corners[0] temperature: a temperature must be a finite number of degrees Celsius above -273.15"),
    "at absolute zero": (sample_text(replace={"training_temperature": "[-273.15, 25.0]"}), "training_temperature[0]: a temperature must be"),
    "single number pair": (sample_text(replace={"unseen": "[[1.6]]"}), "unseen[0]: expected a [vdd, temperature] pair"),
    "flat corners": (sample_text(replace={"corners": "[1.8, 25.0]"}), "corners[0]: expected a [vdd, temperature] pair, got float 1.8"),
    "table for list": (sample_text(replace={"unseen": "{ vdd = 1.6 }"}), "unseen: expected a list of [vdd, temperature] pairs, got dict"),
    "list for references": (sample_text(replace={"references": "[1.8, 25.0]"}), "references: expected a table with weak, moderate, strong, got list"),
    "region missing": (sample_text(replace={"references": references(weak=None)}), "references: missing key weak"),
    "region unknown": (sample_text(replace={"references": references(deep="{ vdd = 0.3, temperature = 25.0 }")}), "references: unknown key deep (known: weak, moderate, strong)"),
    "reference not a table": (sample_text(replace={"references": references(strong="1.8")}), "references.strong: expected a table { vdd = ..., temperature = ... }, got float 1.8"),
    "reference key missing": (sample_text(replace={"references": references(strong="{ vdd = 1.8 }")}), "references.strong: missing key temperature"),
    "reference key unknown": (sample_text(replace={"references": references(weak="{ vdd = 0.45, temperature = -40.0, process = 1 }")}), "references.weak: unknown key process (known: vdd, temperature)"),
    "reference below absolute zero": (sample_text(replace={"references": references(weak="{ vdd = 0.45, temperature = -300.0 }")}), "references.weak temperature: a temperature must be"),
    "process not text": (sample_text(replace={"process": "1"}), "process: expected a non-empty string, got int 1"),
    "process empty": (sample_text(replace={"process": '""'}), "process: expected a non-empty string, got str ''"),
    "no cells": (sample_text(replace={"cells": "[]"}), "cells: expected a non-empty list of cell names"),
    "cell twice": (sample_text(replace={"cells": f'["{INV}", "{INV}", "sky130_fd_sc_hd__buf_1"]'}), f"cells: {INV} given more than once"),
    "extracted not sampled": (sample_text(replace={"extracted_cells": f'["{NAND}x"]'}), f"extracted_cells: {NAND}x not in cells"),
    "kit not text": (sample_text(replace={"kit": "130"}), "kit: expected a non-empty string, got int 130"),
    # names are one to one with (V, T): only the same corner twice (here once as integers) shares one
    "corner given twice": (sample_text(replace={"corners": "[[1.8, 25.0], [0.43, -30.0], [1.8, 25]]"}), "corners: [1.8, 25.0] and [1.8, 25.0] share the name tt_025C_1v80"),
    "corner name too long for a file": (sample_text(replace={"corners": "[[1.8, 25.0], [1.8, 1e-300]]"}), "corners[1]: [1.8, 1e-300] spelt in full is a corner name of 313 characters, too long for a file name (255 bytes with .lib)"),
    "unseen on a training node": (sample_text(replace={"unseen": "[[1.8, 15.0]]"}), "unseen[0]: 1.8 V, 15.0 C is a training node"),
    "checked node off the grid": (sample_text(replace={"checked_nodes": "[[1.7, 0.0]]"}), "checked_nodes[0]: 1.7 V, 0.0 C is not a training node"),
    "unseen point not written": (sample_text(replace={"corners": "[[1.8, 25.0], [1.8, 15.0]]"}), "unseen[0]: 0.43 V, -30.0 C is not among the corners, so nothing is written there to check"),
    "measure_margins not a flag": (sample_text(replace={"measure_margins": '"yes"'}), 'measure_margins: expected true or false, got str'),
    "left_out not a list": (sample_text(replace={"left_out": '"nand2_1 B"'}), 'left_out: expected a list of tables, got str'),
    "left_out not a table": (sample_text(replace={"left_out": '[6]'}), 'left_out[0]: expected a table with cell, related_pin, kind, vdd, temperature, from_index_1, gap, got int 6'),
    "left_out cell not sampled": (sample_text(replace={"left_out": '[{ cell = "sky130_fd_sc_hd__nand2_2", related_pin = "B", kind = "cell_fall", vdd = [0.425, 0.45], temperature = [-40.0, -26.25], from_index_1 = 6, gap = "G2" }]'}), 'left_out[0].cell: sky130_fd_sc_hd__nand2_2 not in cells'),
    "left_out kind unknown": (sample_text(replace={"left_out": '[{ cell = "sky130_fd_sc_hd__nand2_1", related_pin = "B", kind = "cell_late", vdd = [0.425, 0.45], temperature = [-40.0, -26.25], from_index_1 = 6, gap = "G2" }]'}), "left_out[0].kind: expected one of cell_rise, cell_fall, rise_transition, fall_transition, got 'cell_late'"),
    "left_out first row": (sample_text(replace={"left_out": '[{ cell = "sky130_fd_sc_hd__nand2_1", related_pin = "B", kind = "cell_fall", vdd = [0.425, 0.45], temperature = [-40.0, -26.25], from_index_1 = 0, gap = "G2" }]'}), 'left_out[0].from_index_1: expected a position of 1 or more (index_1[0] is always written), got int 0'),
    "left_out row not a number": (sample_text(replace={"left_out": '[{ cell = "sky130_fd_sc_hd__nand2_1", related_pin = "B", kind = "cell_fall", vdd = [0.425, 0.45], temperature = [-40.0, -26.25], from_index_1 = 6.0, gap = "G2" }]'}), 'left_out[0].from_index_1: expected a position of 1 or more (index_1[0] is always written), got float 6.0'),
    "left_out box reversed": (sample_text(replace={"left_out": '[{ cell = "sky130_fd_sc_hd__nand2_1", related_pin = "B", kind = "cell_fall", vdd = [0.45, 0.425], temperature = [-40.0, -26.25], from_index_1 = 6, gap = "G2" }]'}), 'left_out[0].vdd: expected low <= high, got [0.45, 0.425]'),
    "left_out box one end": (sample_text(replace={"left_out": '[{ cell = "sky130_fd_sc_hd__nand2_1", related_pin = "B", kind = "cell_fall", vdd = [0.425, 0.45], temperature = [-40.0], from_index_1 = 6, gap = "G2" }]'}), 'left_out[0].temperature: expected [low, high], got list [-40.0]'),
    "left_out box below absolute zero": (sample_text(replace={"left_out": '[{ cell = "sky130_fd_sc_hd__nand2_1", related_pin = "B", kind = "cell_fall", vdd = [0.425, 0.45], temperature = [-300.0, -26.25], from_index_1 = 6, gap = "G2" }]'}), 'left_out[0].temperature[0]: a temperature must be'),
    "checked between on a node": (sample_text(add="checked_between = [[1.8, 15.0]]"), "checked_between[0]: 1.8 V, 15.0 C is a training node"),
    "checked between off the grid": (sample_text(add="checked_between = [[2.1, 25.0]]"), "checked_between[0]: 2.1 V, 25.0 C is outside the training grid"),
    "left_out measured outside its box": (sample_text(replace={"left_out": '[{ cell = "sky130_fd_sc_hd__nand2_1", related_pin = "B", kind = "cell_fall", vdd = [0.425, 0.45], temperature = [-40.0, -26.25], from_index_1 = 6, gap = "G2", measured_at = [0.5, -30.0] }]'}), "left_out[0].measured_at: 0.5 V, -30.0 C is outside the box"),
    "left_out gap missing": (sample_text(replace={"left_out": '[{ cell = "sky130_fd_sc_hd__nand2_1", related_pin = "B", kind = "cell_fall", vdd = [0.425, 0.45], temperature = [-40.0, -26.25], from_index_1 = 6}]'}), 'left_out[0]: missing key gap'),
}


@pytest.mark.parametrize("case", list(BAD_SAMPLES))
def test_bad_sample_is_refused_before_any_run(case, tmp_path):
    text, *named = BAD_SAMPLES[case]
    sample, build = tmp_path / "sample.toml", tmp_path / "build"
    sample.write_text(text)
    done = hilo("--build", str(build), "--sample", str(sample), "characterise", "--jobs", "1")
    assert_refused(done, f"hilo-corner: {sample}: ", *named)
    assert not build.exists()  # nothing simulated, nothing cached


def test_training_supplies_that_do_not_bracket_where_an_input_transition_is_written_are_refused_before_any_run(tmp_path):
    """Every supply up to 1.35 V: the 10 ns family that ss 1v35/1v40 write up to 1.42 V has no training supply
    above it (grids.trained_supplies)."""
    sample, build = tmp_path / "sample.toml", tmp_path / "build"
    low = "[0.4, 0.425, 0.45, 0.475, 0.5, 0.55, 0.6, 0.7, 0.8, 0.9, 1.0, 1.1, 1.2, 1.35]"
    sample.write_text(sample_text(replace={"training_vdd": low, "checked_nodes": "[]"}))
    done = hilo("--build", str(build), "--sample", str(sample), "characterise", "--jobs", "1")
    assert_refused(done, "hilo-corner: the sample's training_vdd 0.4..1.35 V stops below 1.42 V, up to which written "
                   "corners use input transition 3.162e-11 s: add a supply at or above 1.42 V")
    assert not build.exists()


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
    raw = tomllib.loads(DEFAULT_SAMPLE.read_text())
    assert sample.process == raw["process"] and sample.kit == raw["kit"]
    assert sample.training_vdd == tuple(raw["training_vdd"]) and sample.training_temperature == tuple(raw["training_temperature"])
    assert len(sample.training) == len(raw["training_vdd"]) * len(raw["training_temperature"])
    assert list(sample.references) == list(REGIONS)
    for region in REGIONS:
        assert sample.references[region] == Condition(raw["references"][region]["vdd"], raw["references"][region]["temperature"])
    assert sample.reference == sample.references["strong"]
    # every reference is measured, once, whether or not it is a training node
    assert all(sum(c == r for c in sample.all_conditions) == 1 for r in sample.references.values())


def test_tiny_sample_loads():
    assert TINY.cells == (INV,) and TINY.unseen == ()
    assert TINY.training_vdd[0] < TINY.references["moderate"].vdd < TINY.references["strong"].vdd
    assert set(TINY.references.values()) <= set(TINY.training)  # every reference is a grid node
    assert len(TINY.all_conditions) == len(TINY.training)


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


# --- 3. extrapolation: only within the model's own margins past its fitted range --------------

# Margins planted in a model for the tests of what --extrapolate writes: the widths once fixed for every side (a
# model's own are measured side by side, and none is wider than this so far).
PLANTED = ExtrapolationMargins(
    vdd_below=0.05, vdd_above=0.05, temperature_below=12.5, temperature_above=12.5,
    corners=("vdd_below+temperature_below", "vdd_below+temperature_above", "vdd_above+temperature_below", "vdd_above+temperature_above"),
    measured_by="planted by tests/test_inputs.py",
)


def toy_model(vdd: tuple[float, ...], temperature: tuple[float, ...], margins: ExtrapolationMargins = PLANTED) -> LibraryModel:
    """A model with a grid and nothing fitted: enough for its range checks."""
    references = {r: Condition(vdd[0], temperature[0]) for r in REGIONS}
    return LibraryModel(
        kit="sky130A", process=TINY.process, references=references, thresholds={}, constant_current_thresholds={}, on_currents=None,
        boundaries=None, shipped=(), grid=TrainingGrid(vdd, temperature), margins=margins,
    )


def test_extrapolation_limits_follow_the_models_grid():
    model = toy_model((1.0, 1.2), (0.0, 50.0))
    assert model.vdd_range == (1.0, 1.2) and model.temperature_range == (0.0, 50.0)
    assert model.extrapolation_limits == ((0.95, 1.25), (-12.5, 62.5))
    assert model.check_range(Condition(1.1, 25.0), extrapolate=False) is False
    assert model.check_range(Condition(1.2, 0.0), extrapolate=False) is False  # the grid's own edges are fitted
    assert model.check_range(Condition(1.2 + PLANTED.vdd_above, 25.0), extrapolate=True) is True
    assert model.check_range(Condition(1.1, -PLANTED.temperature_below), extrapolate=True) is True
    with pytest.raises(OutOfRangeError, match=r"1.21 V, 25.0 C is outside the fit \(1.0..1.2 V, 0.0..50.0 C\); pass --extrapolate"):
        model.check_range(Condition(1.21, 25.0), extrapolate=False)
    with pytest.raises(OutOfRangeError, match=r"at most 0.95..1.25 V, -12.5..62.5 C, even with --extrapolate"):
        model.check_range(Condition(1.26, 25.0), extrapolate=True)
    with pytest.raises(OutOfRangeError, match="even with --extrapolate"):
        model.check_range(Condition(1.1, 63.0), extrapolate=True)


# Per side of the toy model's grid (1.0..1.2 V, 0..50 C): a corner just past that side alone.
JUST_PAST = {
    "vdd_below": Condition(0.999, 25.0), "vdd_above": Condition(1.201, 25.0),
    "temperature_below": Condition(1.1, -0.1), "temperature_above": Condition(1.1, 50.1),
}


@pytest.mark.parametrize("side, inside, past", [
    ("vdd_below", Condition(0.99, 25.0), Condition(0.98, 25.0)),
    ("vdd_above", Condition(1.21, 25.0), Condition(1.22, 25.0)),
    ("temperature_below", Condition(1.1, -5.0), Condition(1.1, -6.0)),
    ("temperature_above", Condition(1.1, 55.0), Condition(1.1, 56.0)),
])
def test_each_side_has_its_own_margin(side, inside, past):
    """One side's margin set (0.01 V or 5 C), every other side none: a corner just inside that side's margin is
    admitted as an extrapolation, one just past it is refused, and so is a corner just past any other side."""
    margins = dataclasses.replace(ExtrapolationMargins(measured_by="planted"), **{side: 0.01 if "vdd" in side else 5.0})
    model = toy_model((1.0, 1.2), (0.0, 50.0), margins)
    assert model.check_range(inside, extrapolate=True) is True
    assert model.check_range(JUST_PAST[side], extrapolate=True) is True
    with pytest.raises(OutOfRangeError, match=rf"even with --extrapolate \({side} margin [0-9.]+ [VC]; the model's margins: planted\)"):
        model.check_range(past, extrapolate=True)
    for other, corner in JUST_PAST.items():
        if other != side:
            with pytest.raises(OutOfRangeError, match="even with --extrapolate"):
                model.check_range(corner, extrapolate=True)


@pytest.mark.parametrize("admitted", PLANTED.corners)
def test_a_grid_corner_past_both_axes_is_written_only_where_admitted(admitted):
    """Every side with a margin, one grid corner admitted: a point just past both axes there is an extrapolation,
    at each other grid corner it is refused naming the corner."""
    model = toy_model((1.0, 1.2), (0.0, 50.0), dataclasses.replace(PLANTED, corners=(admitted,)))
    for corner in PLANTED.corners:
        v_side, t_side = corner.split("+")
        point = Condition(0.99 if v_side == "vdd_below" else 1.21, -1.0 if t_side == "temperature_below" else 51.0)
        if corner == admitted:
            assert model.check_range(point, extrapolate=True) is True
        else:
            with pytest.raises(OutOfRangeError, match=rf"past two sides at once \({re.escape(corner)}\), a grid corner not admitted"):
                model.check_range(point, extrapolate=True)


def test_a_model_whose_margins_were_not_measured_extrapolates_nothing(build, tmp_path):
    """The tiny build's own model: no side measured, so a corner just past its grid is refused even with
    --extrapolate, and the refusal says why; its own grid's edges are written."""
    model = LibraryModel.load(build / "model.json")
    assert model.margins == ExtrapolationMargins()
    output = tmp_path / "inv_1.lib"
    done = hilo("--build", str(build), "liberty", "--cell", INV, *EXTRAPOLATED, "--extrapolate", "-o", str(output))
    assert_refused(done, "even with --extrapolate (vdd_above margin 0 V; the model's margins: not measured: every side refused)")
    assert_nothing_written(output)


@pytest.mark.parametrize("damage", ["removed", "garbled"])
def test_a_model_whose_margins_do_not_read_back_is_refused(build, tmp_path, damage):
    change = (lambda raw: raw.pop("margins")) if damage == "removed" else (lambda raw: raw["margins"].pop("vdd_above"))
    damaged = damaged_build(build, tmp_path / "build", change)
    output = tmp_path / "inv_1.lib"
    done = hilo("--build", str(damaged), "liberty", "--cell", INV, "--vdd", str(CORNER.vdd), "--temp", str(CORNER.temperature), "-o", str(output))
    assert_refused(done, f"hilo-corner: {damaged / 'model.json'} does not read back (KeyError: ")
    assert_nothing_written(output)


def test_the_printed_extrapolation_limits_are_admitted_exactly():
    """0.4 - 0.05 V is 0.35000000000000003 in floating point: the limit the refusal prints is admitted, and a
    microvolt or microdegree past it is not."""
    model = toy_model((0.4, 1.95), (-40.0, 125.0))
    assert model.extrapolation_limits == ((0.35, 2.0), (-52.5, 137.5))
    for vdd, temperature in ((0.35, -52.5), (2.0, 137.5), (0.35, 137.5), (2.0, -52.5)):
        assert model.check_range(Condition(vdd, temperature), extrapolate=True) is True
    for vdd, temperature in ((0.349999, 25.0), (2.000001, 25.0), (1.0, -52.500001), (1.0, 137.500001)):
        with pytest.raises(OutOfRangeError, match=r"at most 0.35..2 V, -52.5..137.5 C, even with --extrapolate"):
            model.check_range(Condition(vdd, temperature), extrapolate=True)


class _Form:
    """A region form that gives one delay wherever it is asked."""
    def __init__(self, delay: float):
        self.value = delay

    def delay(self, vdd, temperature, vt):
        return self.value


class _Boundaries:
    def boundaries(self, device, temperature):
        return (0.5, 0.9)


@pytest.mark.parametrize("vdd, region, value", [(0.38, "weak", -2e-9), (0.7, "moderate", 0.0), (1.2, "strong", -1e-12)])
def test_a_region_form_at_or_below_zero_is_refused_by_arc_region_and_corner(vdd, region, value):
    """Past the grid a fitted form can cross zero (inv_1's at 0.40 V, -52.5 C once stopped the writer with "math
    domain error"): the corner is refused naming the arc, the region and the corner."""
    forms = {r: _Form(value if r == region else 1e-9) for r in REGIONS}
    edge = EdgeModel("nfet", forms)
    arc = ArcModel("inv_1_a", INV, "A", "Y", "negative_unate", (1e-11,), (1e-15,), edge, edge, {})
    model = dataclasses.replace(toy_model((0.4, 1.95), (-40.0, 125.0)), thresholds={"nfet": None}, boundaries=_Boundaries())
    with pytest.raises(OutOfRangeError, match=rf"^{INV} A -> Y cell_fall: the {region} form's delay is {value:.3g} s at {vdd} V, -52.5 C, not above zero; its tables cannot be carried there$"):
        model.delay(arc, "cell_fall", Condition(vdd, -52.5))
    assert model.delay(dataclasses.replace(arc, fall=EdgeModel("nfet", {r: _Form(1e-9) for r in REGIONS})), "cell_fall", Condition(vdd, -52.5)) == pytest.approx(1e-9, rel=1e-6, abs=0)


@pytest.fixture(scope="module")
def margined(build, tmp_path_factory) -> Path:
    """A build folder holding the tiny model with PLANTED margins, for what --extrapolate writes."""
    folder = tmp_path_factory.mktemp("margined")
    raw = json.loads((build / "model.json").read_text())
    raw["margins"] = dataclasses.asdict(PLANTED)
    (folder / "model.json").write_text(json.dumps(raw))
    return folder


LIMITS = (
    f"at most {V_LOW - PLANTED.vdd_below:.4g}..{V_HIGH + PLANTED.vdd_above:.4g} V, "
    f"{T_LOW - PLANTED.temperature_below:.4g}..{T_HIGH + PLANTED.temperature_above:.4g} C"
)
# Each just past one margin, or far past: nothing is written, whatever --extrapolate says.
FAR = [
    ("5", str(T_HIGH)), ("1e9", str(T_HIGH)),
    (f"{V_HIGH + PLANTED.vdd_above + 0.01:.3f}", str(T_HIGH)),
    (f"{V_LOW - PLANTED.vdd_below - 0.01:.3f}", str(T_LOW)),
    (str(V_HIGH), str(T_LOW - PLANTED.temperature_below - 0.5)),
    (str(V_HIGH), str(T_HIGH + PLANTED.temperature_above + 0.5)),
    (str(V_HIGH), "1e9"), (str(V_HIGH), "-200"),
]


@pytest.mark.parametrize("vdd, temp", FAR)
def test_far_corner_is_refused_even_with_extrapolate(margined, vdd, temp, tmp_path):
    output = tmp_path / "inv_1.lib"
    done = hilo("--build", str(margined), "liberty", "--cell", INV, f"--vdd={vdd}", f"--temp={temp}", "--extrapolate", "-o", str(output))
    assert_refused(done, "even with --extrapolate", LIMITS)
    assert_nothing_written(output)


def test_temperature_below_absolute_zero_is_refused_before_the_range(build, tmp_path):
    output = tmp_path / "inv_1.lib"
    done = hilo("--build", str(build), "liberty", "--cell", INV, f"--vdd={V_HIGH}", "--temp=-300", "--extrapolate", "-o", str(output))
    assert_refused(done, "argument --temp: a temperature must be")
    assert_nothing_written(output)


def test_corner_outside_the_fit_needs_extrapolate(margined, tmp_path):
    output = tmp_path / "inv_1.lib"
    done = hilo("--build", str(margined), "liberty", "--cell", INV, *EXTRAPOLATED, "-o", str(output))
    assert_refused(
        done, f"{OUTSIDE.vdd} V, {OUTSIDE.temperature} C is outside the fit ({V_LOW}..{V_HIGH} V, {T_LOW}..{T_HIGH} C); pass --extrapolate",
    )
    assert_nothing_written(output)


def operating_conditions(text: str) -> str:
    return re.search(r'operating_conditions \("[^"]+"\) \{.*?\n    \}', text, re.S).group(0)


@pytest.fixture(scope="module")
def extrapolated_liberty(margined, tmp_path_factory) -> dict[str, Path]:
    """inv_1's per-cell file just outside the fit with --extrapolate, and the merge of it."""
    folder = tmp_path_factory.mktemp("extrapolated")
    files = {INV: folder / f"{INV}.lib", "merged": folder / "merged.lib"}
    done = hilo("--build", str(margined), "liberty", "--cell", INV, *EXTRAPOLATED, "--extrapolate", "-o", str(files[INV]))
    assert done.returncode == 0, done.stderr
    done = hilo("merge", *EXTRAPOLATED, "-o", str(files["merged"]), str(files[INV]))
    assert done.returncode == 0, done.stderr
    return files


@pytest.mark.parametrize("which", [INV, "merged"])
def test_extrapolated_liberty_is_marked_in_name_and_operating_conditions(which, extrapolated_liberty):
    text = extrapolated_liberty[which].read_text()
    assert text.splitlines()[0].endswith(f"{EXTRAPOLATION_NOTE}. */")
    assert f"Written past the fit within the model's {PLANTED.summary()}." in text.splitlines()[0]
    assert re.search(r'library \("([^"]+)"\)', text).group(1) == f"hilo_{LIBRARY}__{OUTSIDE.name}_extrapolated"
    conditions = operating_conditions(text)
    assert f"/* {EXTRAPOLATION_NOTE}. */" in conditions
    assert re.search(rf"voltage : {OUTSIDE.vdd};", conditions) and re.search(rf"temperature : {OUTSIDE.temperature};", conditions)
    assert re.search(r"\b(nan|inf)\b", text, re.I) is None


@pytest.mark.parametrize("which", [INV, "merged"])
def test_extrapolated_liberty_reads_clean_in_opensta(which, extrapolated_liberty):
    result = read_check([extrapolated_liberty[which]])
    assert result.warnings == [] and result.errors == [], result.output


@pytest.mark.parametrize("vdd, temp", [(V_LOW, T_LOW), (V_HIGH, T_HIGH)])
def test_liberty_on_the_edge_of_the_fit_carries_no_mark(build, vdd, temp, tmp_path):
    output = tmp_path / "inv_1.lib"
    done = hilo("--build", str(build), "liberty", "--cell", INV, "--vdd", str(vdd), "--temp", str(temp), "--extrapolate", "-o", str(output))
    assert done.returncode == 0, done.stderr
    text = output.read_text()
    assert re.search(r'library \("([^"]+)"\)', text).group(1) == f"hilo_{LIBRARY}__{Condition(vdd, temp).name}"
    assert "EXTRAPOLATION" not in text


def test_merge_refuses_extrapolated_and_fitted_files_together(extrapolated_liberty, tmp_path):
    fitted, output = tmp_path / "other.lib", tmp_path / "merged.lib"
    # an unmarked copy of a marked file, of another cell: one file's mark must not be dropped, nor lent to the other
    text = extrapolated_liberty[INV].read_text()
    text = text.replace("_extrapolated", "").replace(f"        /* {EXTRAPOLATION_NOTE}. */\n", "")
    fitted.write_text(text.replace(f'cell ("{INV}")', f'cell ("{INV}_other")'))
    done = hilo("merge", *EXTRAPOLATED, "-o", str(output), str(extrapolated_liberty[INV]), str(fitted))
    assert_refused(done, f"per-cell Liberty files of {OUTSIDE.name} disagree in their headers")
    assert_nothing_written(output)


def test_extrapolated_verilog_is_marked(margined, tmp_path):
    output = tmp_path / "cells.v"
    done = hilo("--build", str(margined), "verilog", *EXTRAPOLATED, "--extrapolate", "-o", str(output))
    assert done.returncode == 0, done.stderr
    header = output.read_text().split("`timescale")[0].splitlines()
    assert f"// {EXTRAPOLATION_NOTE}." in header
    assert f"// hilo-corner: cell timing models at {OUTSIDE.vdd} V, {OUTSIDE.temperature} C (corner {OUTSIDE.name})." in header


def test_extrapolated_sdf_is_marked_and_reads_clean_in_opensta(margined, extrapolated_liberty, inv_chain, tmp_path):
    sdf = tmp_path / "inv_chain.sdf"
    done = hilo("--build", str(margined), "sdf", "--netlist", str(inv_chain), "--top", "inv_chain", *EXTRAPOLATED, "--extrapolate", "-o", str(sdf))
    assert done.returncode == 0, done.stderr
    text = sdf.read_text()
    header = text.split("(CELL")[0].splitlines()
    assert f"  // {EXTRAPOLATION_NOTE}." in header
    assert f"  (VOLTAGE {OUTSIDE.vdd:g}::{OUTSIDE.vdd:g})" in header
    assert text.count("(IOPATH A Y ") == 4
    result = read_check([extrapolated_liberty["merged"]], inv_chain, "inv_chain", sdf)
    assert result.warnings == [] and result.errors == [], result.output
    assert len(result.edges()) == 4


def test_sdf_outside_the_fit_needs_extrapolate(margined, inv_chain, tmp_path):
    sdf = tmp_path / "inv_chain.sdf"
    done = hilo("--build", str(margined), "sdf", "--netlist", str(inv_chain), "--top", "inv_chain", *EXTRAPOLATED, "-o", str(sdf))
    assert_refused(done, "pass --extrapolate")
    assert_nothing_written(sdf)


# --- writer guard: nothing a timer cannot use is written ---------------------------------------

@pytest.fixture(scope="module")
def model(build) -> LibraryModel:
    return LibraryModel.load(build / "model.json")


@pytest.fixture(scope="module")
def header():
    return read_liberty_header(find_kit("sky130A").liberty(library=LIBRARY), ())


def nodes(model: LibraryModel, value: float) -> tuple:
    """`value` at every training node, [vdd][temperature]."""
    return tuple(tuple(value for _ in model.grid.temperature) for _ in model.grid.vdd)


def with_pin(model: LibraryModel, cell: str, pin: str, capacitance: PinCapacitance) -> LibraryModel:
    cell_model = model.cells[cell]
    pins = {**cell_model.pins, pin: capacitance}
    return dataclasses.replace(model, cells={**model.cells, cell: dataclasses.replace(cell_model, pins=pins)})


def with_arc(model: LibraryModel, cell: str, change) -> LibraryModel:
    cell_model = model.cells[cell]
    arc = change(cell_model.arcs[0])
    return dataclasses.replace(model, cells={**model.cells, cell: dataclasses.replace(cell_model, arcs=(arc, *cell_model.arcs[1:]))})


def negated(table: TableFit) -> TableFit:
    """A table whose every entry is negative: each carried plain (per second of input transition), negated."""
    logarithmic = np.array(table.logarithmic)[:, :, None, None]
    residual = np.array(table.residual)
    ratio = np.where(logarithmic, np.exp(residual), residual)
    flat = np.zeros_like(logarithmic[:, :, 0, 0])
    return TableFit(tuple(map(tuple, flat.tolist())), tuple(map(tuple, (-ratio).tolist())), table.supply_span)


def test_the_guards_see_a_sound_model_as_sound(model, header):
    """The cases below break one thing each: the model itself writes."""
    text = render_liberty(model, header, LIBRARY, [INV], CORNER, False)
    assert f'cell ("{INV}")' in text and "fall_transition" in text


def test_non_finite_table_is_not_written(model, header):
    def nan_tau(arc):
        fits = {region: dataclasses.replace(fit, tau=math.nan) for region, fit in arc.rise.fits.items()}
        return dataclasses.replace(arc, rise=dataclasses.replace(arc.rise, fits=fits))

    broken = with_arc(model, INV, nan_tau)
    # every rise table is nan: the first one read is cell_rise, the arc's tables being read before the pins'
    with pytest.raises(UnwritableValueError, match=rf"{INV} pin Y \(related pin A\) cell_rise at {CORNER.name}: non-finite value nan at entry \(0, 0\)"):
        render_liberty(broken, header, LIBRARY, [INV], CORNER, False)


def test_negative_transition_is_not_written(model, header):
    broken = with_arc(model, INV, lambda arc: dataclasses.replace(arc, tables={**arc.tables, "fall_transition": negated(arc.tables["fall_transition"])}))
    assert np.all(broken.table(broken.cells[INV].arcs[0], "fall_transition", CORNER, *broken.written_indices(broken.cells[INV].arcs[0], CORNER)) < 0)
    with pytest.raises(UnwritableValueError, match=rf"{INV} pin Y \(related pin A\) fall_transition at {CORNER.name}: non-positive transition -[\d.e+-]+ s at entry \(0, 0\)"):
        render_liberty(broken, header, LIBRARY, [INV], CORNER, False)


@pytest.mark.parametrize("rise", [-2e-15, 0.0, math.inf])
def test_bad_capacitance_is_not_written(model, header, rise):
    broken = with_pin(model, INV, "A", PinCapacitance(nodes(model, rise), nodes(model, 2e-15), 1.0))
    with pytest.raises(UnwritableValueError, match=rf"{INV} pin A rise_capacitance at {CORNER.name}: .* F is not a positive finite capacitance"):
        render_liberty(broken, header, LIBRARY, [INV], CORNER, False)


def cubic_in_vdd(scale: float):
    """A capacitance cubic in supply and quadratic in temperature, every node a different value: the grid's splines
    (cubic along supply, of degree up to 2 along the tiny grid's three temperatures) reproduce it exactly anywhere,
    and linear or nearest-node weights do not."""
    return lambda vdd, temperature: scale * (1.0 + 0.1 * vdd + 0.2 * vdd**3 + 3e-3 * temperature + 1e-4 * temperature**2)


def test_capacitance_is_joined_from_the_nodes_by_the_grids_splines(model):
    """Off the grid in both axes: in the first and the last supply interval, the first and the last temperature
    interval; rise and fall apart."""
    rise_of, fall_of = cubic_in_vdd(1.5e-15), cubic_in_vdd(2e-15)
    grid = model.grid
    node_values = lambda f: tuple(tuple(f(v, t) for t in grid.temperature) for v in grid.vdd)  # noqa: E731
    joined = with_pin(model, INV, "A", PinCapacitance(node_values(rise_of), node_values(fall_of), 1.0))
    points = [
        Condition(0.5 * (grid.vdd[0] + grid.vdd[1]) + 0.003, 0.5 * (grid.temperature[0] + grid.temperature[1]) - 1.0),
        Condition(0.5 * (grid.vdd[-2] + grid.vdd[-1]) + 0.07, 0.5 * (grid.temperature[-2] + grid.temperature[-1]) + 2.0),
        Condition(grid.vdd[-1] - 0.01, grid.temperature[0] + 0.5),
    ]
    for point in points:
        assert point.vdd not in grid.vdd and point.temperature not in grid.temperature
        rise, fall = joined.capacitance(INV, "A", point)
        assert rise == pytest.approx(rise_of(point.vdd, point.temperature), rel=1e-9, abs=0), point
        assert fall == pytest.approx(fall_of(point.vdd, point.temperature), rel=1e-9, abs=0), point


def damaged_build(build: Path, folder: Path, damage) -> Path:
    """A build folder holding a copy of the tiny model.json, changed by `damage(raw)`."""
    folder.mkdir()
    raw = json.loads((build / "model.json").read_text())
    damage(raw)
    (folder / "model.json").write_text(json.dumps(raw))
    return folder


def test_cli_leaves_no_file_when_a_value_is_unwritable(build, inv_chain, tmp_path):
    pins = lambda raw: raw["cells"][INV]["pins"]["A"]  # noqa: E731
    damaged = damaged_build(build, tmp_path / "build", lambda raw: pins(raw).update(rise=[[-1e-15] * len(row) for row in pins(raw)["rise"]]))
    for command, output in (("liberty", tmp_path / "inv_1.lib"), ("sdf", tmp_path / "inv_chain.sdf")):
        extra = ["--cell", INV] if command == "liberty" else ["--netlist", str(inv_chain), "--top", "inv_chain"]
        done = hilo("--build", str(damaged), command, *extra, "--vdd", str(CORNER.vdd), "--temp", str(CORNER.temperature), "-o", str(output))
        assert_refused(done, f"hilo-corner: {INV} pin A rise_capacitance at {CORNER.name}: ")
        said = re.search(r"rise_capacitance at \S+: (\S+) F is not a positive finite capacitance", done.stderr)
        assert said and float(said.group(1)) == pytest.approx(-1e-15, rel=1e-12, abs=0), done.stderr
        assert_nothing_written(output)
    assert sorted(p.name for p in damaged.iterdir()) == ["model.json"]


def test_verilog_with_a_non_finite_model_is_refused(build, tmp_path):
    def damage(raw):
        for fit in raw["cells"][INV]["arcs"][0]["rise"]["fits"].values():
            fit["tau"] = math.nan

    damaged = damaged_build(build, tmp_path / "build", damage)
    output = tmp_path / "cells.v"
    done = hilo("--build", str(damaged), "verilog", "--vdd", str(CORNER.vdd), "--temp", str(CORNER.temperature), "-o", str(output))
    assert_refused(done, f"cell_rise at {CORNER.name}: non-finite value nan")
    assert_nothing_written(output)


def test_a_model_with_a_field_missing_is_named(build, tmp_path):
    damaged = damaged_build(build, tmp_path / "build", lambda raw: raw.pop("boundaries"))
    output = tmp_path / "cells.v"
    done = hilo("--build", str(damaged), "verilog", "--vdd", str(CORNER.vdd), "--temp", str(CORNER.temperature), "-o", str(output))
    assert_refused(done, f"hilo-corner: {damaged / 'model.json'} does not read back (KeyError: 'boundaries')")
    assert_nothing_written(output)


# --- left out: a timing group the model cannot carry stops short, by name ----------------------------------

BETWEEN = Condition(1.5, -17.5)  # inside tiny's grid, between its nodes: where a cut applies

def left_out_at(corner: Condition, first: int, gap: str = "G2", margin: float = 0.0) -> LeftOut:
    """inv_1's A timing group cut from row `first` inside a box around `corner` (shrunk past it by `margin`)."""
    return LeftOut(INV, "A", "cell_fall", (corner.vdd - 0.01 + margin, corner.vdd + 0.01), (corner.temperature - 1.0, corner.temperature + 1.0), first, gap)


def timing_group(text: str) -> str:
    start = text.index("timing ()")
    return text[start : text.index("\n            }", start)]


def index_1_values(group: str, kind: str) -> list[float]:
    found = re.search(rf'{kind} \("del_1_\d_7"\) {{\s*index_1 \("([^"]*)"\)', group)
    return [float(v) for v in found.group(1).split(",")]


def test_a_left_out_group_stops_short_in_every_table_and_says_why(model, header):
    whole = render_liberty(model, header, LIBRARY, [INV], BETWEEN, False)
    cut = render_liberty(model, header, LIBRARY, [INV], BETWEEN, False, (left_out_at(BETWEEN, 4, "G77"),))
    full_index = index_1_values(timing_group(whole), "cell_rise")
    assert len(full_index) == 7
    for kind in ("cell_rise", "cell_fall", "rise_transition", "fall_transition"):
        assert index_1_values(timing_group(cut), kind) == full_index[:4], kind
        rows = re.search(rf'{kind} \("del_1_4_7"\) {{.*?values \((.*?)\);', timing_group(cut), re.DOTALL).group(1)
        assert rows.count('"') == 2 * 4, kind
    assert "left out, the model cannot carry cell_fall there (GAPS.md G77" in timing_group(cut)
    # its tables name a template of their own size, declared with the full grid's (yosys-abc asserts on a mismatch)
    assert 'lu_table_template ("del_1_4_7")' in cut and 'lu_table_template ("del_1_7_7")' in cut
    assert 'lu_table_template ("del_1_4_7")' not in whole
    assert "left out" not in whole
    # the related pin's max_transition stops at the last input transition written
    assert re.search(r"\n\s+max_transition : ([-+0-9.e]+);", cut).group(1) == f"{full_index[3]:.7g}"
    assert float(re.search(r"\n\s+max_transition : ([-+0-9.e]+);", whole).group(1)) == pytest.approx(full_index[-1], rel=1e-6, abs=0)


def test_a_corner_just_outside_the_box_or_a_cut_past_the_last_row_writes_the_whole_group(model, header):
    whole = render_liberty(model, header, LIBRARY, [INV], BETWEEN, False)
    for left_out in (left_out_at(BETWEEN, 4, margin=0.0101), left_out_at(BETWEEN, 7)):
        text = render_liberty(model, header, LIBRARY, [INV], BETWEEN, False, (left_out,))
        assert text[text.index("    cell ("):] == whole[whole.index("    cell ("):]
    # on the box's edge it cuts
    assert "left out" in render_liberty(model, header, LIBRARY, [INV], BETWEEN, False, (left_out_at(BETWEEN, 4, margin=0.01),))


@pytest.mark.parametrize("order", [(5, 3), (3, 5)])
def test_of_two_cuts_the_earlier_row_is_written_in_either_order(model, header, order):
    cut = render_liberty(model, header, LIBRARY, [INV], BETWEEN, False, tuple(left_out_at(BETWEEN, first) for first in order))
    assert len(index_1_values(timing_group(cut), "cell_fall")) == 3


def test_at_a_training_node_inside_a_box_nothing_is_cut(model, header):
    """A box leaves out what the model carries between nodes; at a node the table is the measured one."""
    assert CORNER in TINY.training
    whole = render_liberty(model, header, LIBRARY, [INV], CORNER, False)
    text = render_liberty(model, header, LIBRARY, [INV], CORNER, False, (left_out_at(CORNER, 4),))
    assert text[text.index("    cell ("):] == whole[whole.index("    cell ("):]
