"""Liberty lint for what OpenSTA accepts silently but a sign-off flow needs."""
from __future__ import annotations

import re
from pathlib import Path

import numpy as np
from liberty.parser import parse_liberty

from hilo_corner.kit import THRESHOLD_ATTRIBUTES, unquote
from hilo_corner.measure.arcs import TABLE_KINDS

UNIT_ATTRIBUTES = ("time_unit", "voltage_unit", "current_unit", "leakage_power_unit", "pulling_resistance_unit")
PG_TYPES = {"primary_power", "primary_ground", "nwell", "pwell"}


def _lint_tables(where: str, timing) -> list[str]:
    problems = []
    for kind in TABLE_KINDS:
        groups = timing.get_groups(kind)
        if len(groups) != 1:
            problems.append(f"{where}: {len(groups)} {kind} tables")
            continue
        table = groups[0]
        if table.get("index_1") is None or table.get("index_2") is None:
            problems.append(f"{where} {kind}: no index_1/index_2 of its own")
            continue
        index_1, index_2 = table.get_array("index_1")[0], table.get_array("index_2")[0]
        values = np.asarray(table.get_array("values"))
        if values.shape != (len(index_1), len(index_2)):
            problems.append(f"{where} {kind}: values {values.shape} do not match indices {len(index_1)}x{len(index_2)}")
        if np.any(np.diff(index_1) <= 0) or np.any(np.diff(index_2) <= 0):
            problems.append(f"{where} {kind}: indices not increasing")
        if not np.all(np.isfinite(values)):
            problems.append(f"{where} {kind}: non-finite values")
        if kind.endswith("transition") and np.any(values <= 0):
            problems.append(f"{where} {kind}: non-positive transition")
    return problems


def _lint_cell(cell, voltages: set[str]) -> list[str]:
    name = unquote(cell.args[0])
    problems = []
    pg_pins = {unquote(p.args[0]): p for p in cell.get_groups("pg_pin")}
    for pg_name, pg in pg_pins.items():
        voltage = pg.get("voltage_name")
        if voltage is None or unquote(voltage) not in voltages:
            problems.append(f"{name} pg_pin {pg_name}: voltage_name missing or not in voltage_map")
        if pg.get("pg_type") is None or unquote(pg["pg_type"]) not in PG_TYPES:
            problems.append(f"{name} pg_pin {pg_name}: pg_type missing or unknown")
    pins = {unquote(p.args[0]): p for p in cell.get_groups("pin")}
    inputs = {n for n, p in pins.items() if unquote(p["direction"]) == "input"}
    for pin_name, pin in pins.items():
        for attribute in ("related_power_pin", "related_ground_pin"):
            if pin.get(attribute) is None or unquote(pin[attribute]) not in pg_pins:
                problems.append(f"{name}/{pin_name}: {attribute} missing or not a pg_pin")
        if pin_name in inputs:
            if pin.get("capacitance") is None or not 0 < float(pin["capacitance"]) < 1:
                problems.append(f"{name}/{pin_name}: capacitance missing or implausible (pF)")
            continue
        function = pin.get("function")
        if function is None:
            problems.append(f"{name}/{pin_name}: output without function")
        else:
            unknown = set(re.findall(r"[A-Za-z_]\w*", unquote(function))) - inputs
            if unknown:
                problems.append(f"{name}/{pin_name}: function uses {sorted(unknown)}, not input pins")
        for timing in pin.get_groups("timing"):
            related = unquote(timing["related_pin"])
            where = f"{name}/{pin_name} from {related}"
            if related not in inputs:
                problems.append(f"{where}: related_pin is not an input")
            for attribute in ("timing_sense", "timing_type"):
                if timing.get(attribute) is None:
                    problems.append(f"{where}: no {attribute}")
            problems += _lint_tables(where, timing)
    return problems


def lint_liberty(path: Path) -> list[str]:
    """Every problem found, as a readable line; an empty list passes."""
    library = parse_liberty(path.read_text())
    problems = [f"missing {a}" for a in (*UNIT_ATTRIBUTES, *THRESHOLD_ATTRIBUTES, "slew_derate_from_library") if library.get(a) is None]
    if not library.get_attributes("capacitive_load_unit"):
        problems.append("missing capacitive_load_unit")
    voltages = {unquote(args[0]) for args in library.get_attributes("voltage_map")}
    if not {"VPWR", "VGND"} <= voltages:
        problems.append(f"voltage_map lacks VPWR/VGND (has {sorted(voltages)})")
    conditions = {unquote(g.args[0]): g for g in library.get_groups("operating_conditions")}
    default = library.get("default_operating_conditions")
    if not conditions or default is None or unquote(default) not in conditions:
        problems.append("default_operating_conditions missing or not an operating_conditions group")
    else:
        corner = conditions[unquote(default)]
        vpwr = dict((unquote(a[0]), float(a[1])) for a in library.get_attributes("voltage_map")).get("VPWR")
        if vpwr is None or abs(float(corner["voltage"]) - vpwr) > 1e-9:
            problems.append("operating voltage differs from voltage_map VPWR")
    for cell in library.get_groups("cell"):
        problems += _lint_cell(cell, voltages)
    return problems
