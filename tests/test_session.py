"""The ngspice session: results cached by deck hash, failures named by their deck."""
import json
import subprocess
import sys
from dataclasses import replace

import pytest

from hilo_corner.kit import find_kit, read_liberty_header
from hilo_corner.measure.arcs import arc_circuit, arc_points, arc_specs
from hilo_corner.measure.devices import DEVICES, ThresholdFit, threshold_circuit
from hilo_corner.pipeline import short_name
from hilo_corner.sample import Condition, load_sample
from hilo_corner.spice.decks import Point
from hilo_corner.spice.options import solver_options
from hilo_corner.spice.runner import RunSettings, RunStats, run_points
from hilo_corner.spice.session import SimulationError


def test_second_characterise_runs_no_simulation(build_dir):
    """`make lib` already ran once on this build folder; running it again must hit the cache only."""
    done = subprocess.run(
        [sys.executable, "-m", "hilo_corner.cli", "--build", str(build_dir), "characterise", "--jobs", "2"],
        capture_output=True, text=True, check=True,
    )
    counts = json.loads((build_dir / "simulations.json").read_text())
    assert counts["simulated"] == 0 and counts["cached"] > 500, done.stdout
    assert "simulations: 0 run" in done.stdout


def test_failed_measure_is_an_error_naming_the_deck(tmp_path):
    kit = find_kit("sky130A")
    circuit = threshold_circuit(kit)
    # A drain current no device reaches: the .meas cannot find its crossing.
    devices = [{**d, "source_current": 1.0} for d in circuit.context["devices"]]
    broken = replace(circuit, context={**circuit.context, "devices": devices})
    settings = RunSettings(tmp_path, kit.spinit, 1)
    with pytest.raises(SimulationError) as caught:
        run_points(settings, broken, [Point({"vds": 1.8}, 25.0, "dc vgate 0 1.8 0.01", solver_options(1.8))], RunStats())
    message = str(caught.value)
    deck = message.split("deck ")[1].split(":")[0]
    assert deck.endswith(".sp") and "vth_nfet" in message
    assert "1.0" in open(deck).read()  # the kept deck is the failing one, for replay
    assert not list((tmp_path / "cache").rglob("*.json"))  # nothing cached, no default value


def test_strong_inversion_point_that_tight_tolerances_stopped(tmp_path):
    """abstol 1e-16 stopped this run ("timestep too small" on vin_buf_1_a#branch); the supply's options run it."""
    sample = load_sample()
    kit = find_kit(sample.kit)
    header = read_liberty_header(kit.liberty(library=sample.library), sample.cells)
    netlist = kit.cell_netlist(sample.library)
    specs = arc_specs(header, sample.cells, {short_name(c, sample.library): (netlist, c) for c in sample.cells})
    thresholds = {d.label: ThresholdFit(d.label, d.model, vt0, a, (), ()) for d, vt0, a in zip(DEVICES, (0.62, 0.83), (8.3e-4, 2.3e-3))}
    condition = Condition(1.725, 70.0)
    assert solver_options(condition.vdd)["abstol"] == 1e-12
    points = arc_points(specs, condition, header, thresholds)
    slow, light = 4, 0  # 0.28 ns input, 0.5 fF
    point = points[slow * len(specs[0].loads) + light]
    circuit = arc_circuit(kit, header, specs, [netlist])
    values = run_points(RunSettings(tmp_path, kit.spinit, 1), circuit, [point], RunStats())[0]
    # batch ngspice on the same deck with abstol 1e-14 or 1e-12: 136.886 ps
    assert values["cell_fall_buf_1_a"] == pytest.approx(136.9e-12, rel=0.002)
