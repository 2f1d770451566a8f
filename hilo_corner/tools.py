"""The programs the flow calls, checked before any work: each one missing is named with what to install."""
from __future__ import annotations

import shutil
import subprocess
from dataclasses import dataclass

from hilo_corner.kit import KitError, check_pdk_root
from hilo_corner.spice.runner import NGSPICE_VERSION
from hilo_corner.spice.session import LIBRARY, LibraryError, library_version


class ToolError(RuntimeError):
    """A program, library or setting the flow needs is missing; the message says what to install."""


@dataclass(frozen=True)
class Program:
    name: str
    version_command: tuple[str, ...]
    used_for: str
    install: str


PROGRAMS = {
    program.name: program
    for program in (
        Program("magic", ("magic", "--version"), "extracting cell layouts with parasitics",
                "Magic 8.3 (Debian package magic)"),
        Program("yosys", ("yosys", "-V"), "mapping designs onto the written libraries",
                "Yosys (Debian package yosys)"),
        Program("sta", ("sta", "-version"), "reading and timing the written Liberty, SDF and netlists",
                "OpenSTA, built from its sources with the sta executable on PATH"),
        Program("iverilog", ("iverilog", "-V"), "gate-level simulation of the Verilog models in the tests",
                "Icarus Verilog (Debian package iverilog)"),
    )
}


@dataclass(frozen=True)
class Found:
    name: str
    version: str
    where: str


def kits() -> Found:
    try:
        found = check_pdk_root()
    except KitError as error:
        raise ToolError(str(error)) from None
    return Found("PDK_ROOT", " ".join(kit.name for kit in found), str(found[0].root.parent))


def ngspice_library() -> Found:
    try:
        version = library_version()
    except LibraryError as error:
        raise ToolError(f"{error}: install ngspice {NGSPICE_VERSION} built as a shared library (--with-ngshared)") from error
    if not version.startswith(NGSPICE_VERSION):
        raise ToolError(f"{LIBRARY} is ngspice {version}; hilo-corner needs ngspice {NGSPICE_VERSION}")
    return Found(LIBRARY, version, "")


def program(name: str) -> Found:
    tool = PROGRAMS[name]
    where = shutil.which(tool.version_command[0])
    if where is None:
        raise ToolError(f"{name} not found on PATH (needed for {tool.used_for}): install {tool.install}")
    try:
        done = subprocess.run(tool.version_command, capture_output=True, text=True, stdin=subprocess.DEVNULL)
    except OSError as error:
        raise ToolError(f"{name} at {where} does not run ({error}): install {tool.install}") from None
    lines = (done.stdout + done.stderr).strip().splitlines()
    return Found(name, lines[0] if lines else "", where)


def check_tools(programs: tuple[str, ...] = tuple(PROGRAMS), ngspice: bool = True) -> list[Found]:
    """Everything asked for, or one ToolError naming every missing piece."""
    checks = [kits, *([ngspice_library] if ngspice else []), *(lambda n=n: program(n) for n in programs)]
    found, missing = [], []
    for check in checks:
        try:
            found.append(check())
        except ToolError as error:
            missing.append(str(error))
    if missing:
        raise ToolError("missing before any work:\n  " + "\n  ".join(missing))
    return found
