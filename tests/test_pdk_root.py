"""PDK_ROOT is never guessed (README, "What the machine needs"): unset, empty, not a folder or without sky130A's files,
every command stops before any work with exit 2 and a message naming PDK_ROOT, and writes nothing. Run on a finished
build folder (the model and one written Liberty of the build under test, copied), where each command would otherwise
do its work."""
from __future__ import annotations

import shlex
import shutil
from pathlib import Path

import pytest
from shared_cases import shared_case
from test_mission import subcommands
from tiny import ROOT
from under_test import BUILD_DIR, SAMPLE_PATH

from hilo_corner.cli import main

INV_LIB = Path("lib/tt_025C_1v80/sky130_fd_sc_hd__inv_1.lib")


@pytest.fixture()
def finished_build(tmp_path) -> Path:
    """What the case's commands read of a finished build folder: its model and one written per-cell Liberty."""
    build = tmp_path / "build"
    for part in (Path("model.json"), INV_LIB):
        (build / part).parent.mkdir(parents=True, exist_ok=True)
        shutil.copy2(BUILD_DIR / part, build / part)
    return build


def files_under(folder: Path) -> dict[str, tuple[int, int]]:
    return {str(p.relative_to(folder)): (p.stat().st_size, p.stat().st_mtime_ns) for p in folder.rglob("*")}


def stops_before_any_work(argv: list[str], build: Path, out: Path, message: str, capsys) -> str:
    """What `hilo-corner --build BUILD --sample SAMPLE <argv>` exits with and prints: exit 2, nothing on stdout and
    the message on stderr, or an AssertionError naming the command; returns stderr."""
    argv = [a.replace("<tmp>", str(out)).replace("<build>", str(build)) for a in argv]
    code = main(["--build", str(build), "--sample", str(SAMPLE_PATH), *argv])
    captured = capsys.readouterr()
    assert (code, captured.out) == (2, ""), argv
    assert message in captured.err, (argv, captured.err)
    return captured.err


def test_the_case_commands_stop_naming_pdk_root_and_write_nothing(finished_build, tmp_path, monkeypatch, capsys):
    out = tmp_path / "out"
    out.mkdir()
    monkeypatch.delenv("PDK_ROOT", raising=False)
    monkeypatch.chdir(ROOT)
    before = files_under(tmp_path)
    commands = shared_case("c-pdk-root-unset")["commands"]
    assert len(commands) == 7
    for command in commands:
        stops_before_any_work(shlex.split(command), finished_build, out, "PDK_ROOT is not set: set it to the folder that holds sky130A", capsys)
    assert files_under(tmp_path) == before  # no -o file, and nothing in the build folder


# One invocation per subcommand of cli.py, on the finished build: a command added without an entry here fails below.
EVERY_COMMAND = {
    "characterise": "characterise --jobs 1",
    "liberty": "liberty --cell sky130_fd_sc_hd__inv_1 --vdd 1.8 --temp 25 -o <tmp>/l.lib",
    "merge": f"merge --vdd 1.8 --temp 25 -o <tmp>/m.lib <build>/{INV_LIB}",
    "verilog": "verilog --vdd 1.8 --temp 25 -o <tmp>/v.v",
    "sdf": "sdf --vdd 1.8 --temp 25 --netlist tests/cases/chain.v --top chain -o <tmp>/s.sdf",
    "map": f"map --design tests/cases/chain.v --liberty <build>/{INV_LIB} --top chain -o <tmp>/m.v",
    "tools": "tools",
    "inversion": "inversion --csv --jobs 1",
    "model": "model --vdd 1.8 --temp 25",
    "margins": "margins --again --jobs 1",
    "report": "report -o <tmp>/r.md",
}

BAD_PDK_ROOT = {  # each way PDK_ROOT can be wrong, and what the message says of it
    "unset": (None, "PDK_ROOT is not set"),
    "empty": ("", "PDK_ROOT is not set"),
    "not a folder": ("<tmp>/no-such-folder", "PDK_ROOT=<tmp>/no-such-folder is not a folder"),
    "without sky130A": ("<tmp>", "kit 'sky130A' under PDK_ROOT=<tmp> is incomplete: <tmp>/sky130A/"),
}


def test_every_command_is_listed():
    assert set(EVERY_COMMAND) == subcommands()


@pytest.mark.parametrize("how", sorted(BAD_PDK_ROOT))
def test_every_command_stops_on_a_bad_pdk_root_and_writes_nothing(how, finished_build, tmp_path, monkeypatch, capsys):
    out = tmp_path / "out"
    out.mkdir()
    value, message = (None if text is None else text.replace("<tmp>", str(out)) for text in BAD_PDK_ROOT[how])
    if value is None:
        monkeypatch.delenv("PDK_ROOT", raising=False)
    else:
        monkeypatch.setenv("PDK_ROOT", value)
    monkeypatch.chdir(ROOT)
    before = files_under(tmp_path)
    for name, command in sorted(EVERY_COMMAND.items()):
        stderr = stops_before_any_work(shlex.split(command), finished_build, out, message, capsys)
        assert "PDK_ROOT" in stderr.splitlines()[1 if name == "tools" else 0], name  # `tools`: under its heading
    assert files_under(tmp_path) == before  # no -o file, and nothing in the build folder
