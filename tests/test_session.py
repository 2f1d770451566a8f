"""The ngspice session: results cached by deck hash, failures named by their deck."""
import json
import subprocess
import sys
from dataclasses import replace

import pytest

from hilo_corner.kit import find_kit
from hilo_corner.measure.devices import threshold_circuit
from hilo_corner.spice.decks import Point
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
        run_points(settings, broken, [Point({"vds": 1.8}, 25.0, "dc vgate 0 1.8 0.01")], RunStats())
    message = str(caught.value)
    deck = message.split("deck ")[1].split(":")[0]
    assert deck.endswith(".sp") and "vth_nfet" in message
    assert "1.0" in open(deck).read()  # the kept deck is the failing one, for replay
    assert not list((tmp_path / "cache").rglob("*.json"))  # nothing cached, no default value
