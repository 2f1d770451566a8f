"""The ngspice session: results cached by deck hash, failures named by their deck."""
import json
import re
import shutil
import subprocess
from dataclasses import replace

import pytest

from hilo_corner.grids import read_shipped_corners, slew_stretch
from hilo_corner.kit import find_kit, read_liberty_header
from hilo_corner.measure.arcs import arc_circuit, arc_decks, arc_points, arc_windows, arc_specs
from hilo_corner.measure.devices import measure_on_currents, threshold_circuit
from hilo_corner.pipeline import short_name
from hilo_corner.sample import Condition
from hilo_corner.spice.decks import Point, render
from hilo_corner.spice.options import LEAKAGE_LIMITED_SUPPLY, solver_options
from hilo_corner.spice.runner import RunSettings, RunStats, run_points
from hilo_corner.spice.session import SimulationError, _failed_at_end, _nudged
from tiny import ROOT, characterise_tiny, tiny_build, tiny_runs
from under_test import SAMPLE


def test_second_characterise_runs_no_simulation():
    """The tiny sample characterised once already; characterising it again must hit the cache only."""
    build = tiny_build()
    done = subprocess.run(characterise_tiny(build), cwd=ROOT, capture_output=True, text=True, check=True)
    runs = tiny_runs()
    counts = json.loads((build / "simulations.json").read_text())
    assert {k: counts[k] for k in ("simulated", "cached", "failed", "repaired", "arc_runs")} == {
        "simulated": 0, "cached": runs, "failed": 0, "repaired": 0, "arc_runs": 0,
    }, done.stderr
    assert f"simulations: 0 run, {runs} from cache" in done.stdout


def test_failed_measure_is_an_error_naming_the_deck(tmp_path):
    kit = find_kit("sky130A")
    circuit = threshold_circuit(kit.models(SAMPLE.process))
    # A drain current no device reaches: the .meas cannot find its crossing.
    devices = [{**d, "source_current": 1.0} for d in circuit.context["devices"]]
    broken = replace(circuit, context={**circuit.context, "devices": devices})
    settings = RunSettings(tmp_path, kit.spinit, 1)
    with pytest.raises(SimulationError) as caught:
        run_points(settings, broken, [Point({"vds": 1.8}, 25.0, "dc vgate 0 1.8 0.01", solver_options(1.8))], RunStats())
    message = str(caught.value)
    deck = message.split("deck ")[1].split(":")[0]
    assert deck.endswith(".sp") and "vth_nfet" in message
    assert "when i(vd_nfet)=1.0" in open(deck).read()  # the kept deck is the failing one, for replay
    assert not list((tmp_path / "cache").rglob("*.json"))  # nothing cached, no default value


def test_strong_inversion_point_runs_with_the_supplys_options(build_dir, sample, tmp_path):
    """abstol 1e-16 once stopped a 1.725 V, 70 C run of this bench ("timestep too small" on vin_buf_1_a#branch);
    above LEAKAGE_LIMITED_SUPPLY the supply's options keep ngspice's own tolerances, with the truncation control
    of every run."""
    kit = find_kit(sample.kit)
    models = kit.models(sample.process)
    header = read_liberty_header(kit.liberty(library=sample.library), sample.cells)
    shipped = read_shipped_corners(kit, sample.library, sample.cells)
    netlist = kit.cell_netlist(sample.library)
    # buf_1's own deck, as characterise runs it
    specs = next(d for d in arc_decks(arc_specs(header, sample.cells, {short_name(c, sample.library): (netlist, c) for c in sample.cells}, shipped, sample.training_vdd))
                 if d[0].cell == "sky130_fd_sc_hd__buf_1")
    # the device sweeps size the windows; they share the build folder's cache with the other tests
    on_currents = measure_on_currents(models, sample.device_temperatures, RunSettings(build_dir.resolve(), kit.spinit, 2), RunStats())
    condition = Condition(1.725, 70.0)
    assert condition.vdd > LEAKAGE_LIMITED_SUPPLY
    assert solver_options(condition.vdd) == {
        "gmin": 1e-15, "abstol": 1e-12, "chgtol": 1e-14, "method": "gear", "trtol": 1,
    }
    stretch = slew_stretch(on_currents, shipped, condition)
    assert stretch == 1.0  # inside the shipped supplies the training grid is the shipped files' index_1 itself
    points = arc_points(specs, condition, arc_windows(specs, condition, header, on_currents, stretch))
    # the 0.224 ns input (the fourth of ss_n40C_1v28's), 0.5 fF
    slow, light = next(k for k, s in enumerate(specs[0].input_transitions) if s == pytest.approx(0.2236e-9, rel=0.01, abs=0)), 0
    point = points[slow * len(specs[0].loads) + light]
    assert specs[0].input_transitions[slow] == pytest.approx(0.2236e-9, rel=0.01, abs=0) and specs[0].loads[light] == 0.5e-15
    assert point.options == solver_options(condition.vdd)
    circuit = arc_circuit(models, header, specs)
    stats = RunStats()
    tight = replace(point, options={**point.options, "abstol": 1e-14, "chgtol": 1e-16})
    values, tighter = run_points(RunSettings(build_dir.resolve(), kit.spinit, 1), circuit, [point, tight], stats)
    assert stats.failed == 0
    # batch ngspice on buf_1's deck as characterise runs it (its coarse first run), with the kit's spinit
    (tmp_path / "point.sp").write_text(render(circuit, point))
    shutil.copy(kit.spinit, tmp_path / ".spiceinit")
    printed = subprocess.run(["ngspice", "-b", "point.sp"], cwd=tmp_path, capture_output=True, text=True).stdout
    batch = {m[1]: float(m[2]) for m in re.finditer(r"^(\w+)\s*=\s*([-+0-9.eE]+)", printed, re.MULTILINE)}
    assert values["cell_fall_buf_1_a"] == pytest.approx(batch["cell_fall_buf_1_a"], rel=0.002, abs=0)
    assert tighter["cell_fall_buf_1_a"] == pytest.approx(values["cell_fall_buf_1_a"], rel=0.001, abs=0)


def test_a_transient_failed_at_its_own_final_time_is_run_again_a_hair_longer():
    """ngspice 45 arrived a few ulps short of 8.01e-8 s (1.1 V, -40 C, 2 runs in 8,000) and failed the last step."""
    at_end = "stderr doAnalyses: TRAN:  Timestep too small; time = 8.01e-08, timestep = 2.5e-23: trouble with node \"x\""
    assert _failed_at_end([at_end], "tran 2e-11 8.01e-08")
    assert _nudged("tran 2e-11 8.01e-08") == f"tran 2e-11 {8.01e-08 * (1 + 1e-6)!r}"
    # anywhere else, or outside a transient, a step too small stays the run's failure
    assert not _failed_at_end([at_end.replace("8.01e-08,", "4.2e-08,")], "tran 2e-11 8.01e-08")
    assert not _failed_at_end([at_end.replace("stderr", "stdout")], "tran 2e-11 8.01e-08")
    assert not _failed_at_end([at_end], "dc vgate 0 1.8 0.01")
