import importlib.util
import json
import math
import os
import re
import subprocess
import tomllib
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "power"
EVERY_CELL = CASES / "every_cell.v"
TYP = "typ_1p20V_3p30V_25C"
CORNERS = (TYP, "slow_1p08V_3p00V_125C", "sf_1p08V_3p60V_m40C")
SHIFTER = "ls_lh_cc_x1"
COLUMNS = ("internal", "switching", "leakage", "total")

spec = importlib.util.spec_from_file_location("specify", ROOT / "char" / "specify.py")
specify = importlib.util.module_from_spec(spec)
spec.loader.exec_module(specify)

# The slew and load are points of the characterisation grid, so table entries are read without interpolation.
PERIOD_NS = 10.0
ACTIVITY = 0.2
SLEW_NS = 0.15
LOAD_PF = 0.010


class PowerFailed(Exception):
    pass


# RUNS

@pytest.fixture
def sta_bin():
    path = Path(os.environ.get("STA", "/usr/local/bin/sta"))
    if not (path.is_file() and os.access(path, os.X_OK)):
        pytest.fail(f"OpenSTA binary {path} is missing: install OpenSTA or set STA")
    return path


def instances(netlist):
    found = {}
    for line in netlist.read_text().splitlines():
        match = re.match(r"\s*(\w+)\s+(\w+)\s*\(", line)
        if match and match.group(1) != "module":
            found[match.group(2)] = match.group(1)
    return found


def report_power(sta, corner, netlist, folder, ties=()):
    """Each instance's power in W by OpenSTA at one corner; anything short of a full report raises PowerFailed."""
    script = folder / f"{corner}_{netlist.stem}.tcl"
    script.write_text(f"read_liberty {{{ROOT / 'lib' / f'deltarail_hv_{corner}.lib'}}}\n"
                      f"read_verilog {{{netlist}}}\n"
                      f"link_design -no_black_boxes {netlist.stem}\n"
                      f"create_clock -name activity -period {PERIOD_NS}\n"
                      f"set_input_transition {SLEW_NS} [all_inputs]\n"
                      f"set_load {LOAD_PF} [all_outputs]\n"
                      f"set_power_activity -input -activity {ACTIVITY} -duty 0.5\n"
                      "report_power -instances [get_cells *] -format json -digits 6\n")
    try:
        run = subprocess.run([str(sta), "-no_init", "-no_splash", "-exit", str(script)],
                             capture_output=True, text=True, timeout=120)
    except subprocess.TimeoutExpired:
        raise PowerFailed(f"{corner}: OpenSTA did not finish in 120 s")
    said = f"{run.stdout}{run.stderr}".strip()
    if run.returncode != 0 or run.stderr.strip():
        raise PowerFailed(f"{corner}: OpenSTA exit {run.returncode}: {said}")

    # Parse stdout whole as JSON: OpenSTA prints its warnings there and still exits 0.
    try:
        rows = {row["name"]: {column: float(row[column]) for column in COLUMNS} for row in json.loads(run.stdout)}
    except (ValueError, TypeError, KeyError):
        raise PowerFailed(f"{corner}: OpenSTA's output is not one power report: {said}")

    expected = set(instances(netlist))
    if set(rows) != expected:
        raise PowerFailed(f"{corner}: report names {sorted(rows)}, netlist {netlist.name} has {sorted(expected)}")
    for name, power in rows.items():
        if name in ties:
            continue
        if not (math.isfinite(power["total"]) and power["total"] > 0):
            raise PowerFailed(f"{corner}: {name} totals {power['total']} W")
    return rows


# TESTS

def test_every_cell_has_power_at_each_corner(sta_bin, tmp_path):
    table = tomllib.loads((ROOT / "char" / "cells.toml").read_text())
    characterised = sorted(entry["name"] for entry in table["cell"] if "no_logic" not in entry)
    assert sorted(instances(EVERY_CELL).values()) == characterised

    # A tie has no arc, and its two devices sit at no drain bias: no internal power, and leakage at the
    # simulator's noise. OpenSTA still bills switching power to the load on its outputs, so that is
    # not judged here
    tie_cells = {entry["name"] for entry in table["cell"] if "tie" in entry}
    ties = {name for name, cell in instances(EVERY_CELL).items() if cell in tie_cells}
    assert ties
    for corner in CORNERS:
        for name, power in report_power(sta_bin, corner, EVERY_CELL, tmp_path, ties).items():
            if name in ties:
                assert power["internal"] == 0 and abs(power["leakage"]) < 1e-15, f"{corner}: {name} has {power}"
            else:
                assert min(power.values()) > 0, f"{corner}: {name} has {power}"


def test_shifter_internal_power_by_hand(sta_bin, tmp_path):
    library = specify.parse((ROOT / "lib" / f"deltarail_hv_{TYP}.lib").read_text())
    template, = (group for group in library.named("power_lut_template") if group.args == ["energy_template"])
    assert template.attributes["variable_1"] == "input_transition_time"
    assert template.attributes["variable_2"] == "total_output_net_capacitance"
    slews = specify.numbers(template.complex["index_1"][0][0], "index_1")
    loads = specify.numbers(template.complex["index_2"][0][0], "index_2")
    assert SLEW_NS in slews and LOAD_PF in loads, "the set slew and load must be grid points"
    row, column = slews.index(SLEW_NS), loads.index(LOAD_PF)
    volts = {args[0]: float(args[1]) for args, _ in library.complex["voltage_map"]}

    # Table entries per supply
    cell, = (group for group in library.named("cell") if group.args == [SHIFTER])
    output, = (pin for pin in cell.named("pin") if pin.attributes.get("direction") == "output")
    energy_pj = {}
    for group in output.named("internal_power"):
        for edge in ("rise_power", "fall_power"):
            values, = group.named(edge)
            grid = [specify.numbers([line], edge) for line in values.complex["values"][0][0]]
            energy_pj[group.attributes["related_pg_pin"], edge] = grid[row][column]
    assert sorted(energy_pj) == [("VDDH", "fall_power"), ("VDDH", "rise_power"),
                                 ("VDDL", "fall_power"), ("VDDL", "rise_power")]

    # HAND CHECK
    # OpenSTA adds the table energies of both supplies as they stand, with no supply voltage applied. The
    # characteriser took the load's C V^2 out of VDDH's rise entry; OpenSTA puts it back as switching
    # power, half of it on each output edge, at the output's related_power_pin voltage.
    edges_per_second = ACTIVITY / (PERIOD_NS * 1e-9)
    rises_per_second = falls_per_second = edges_per_second / 2
    vddh_w = (energy_pj["VDDH", "rise_power"] * rises_per_second
              + energy_pj["VDDH", "fall_power"] * falls_per_second) * 1e-12
    vddl_w = (energy_pj["VDDL", "rise_power"] * rises_per_second
              + energy_pj["VDDL", "fall_power"] * falls_per_second) * 1e-12
    load_w = 0.5 * LOAD_PF * 1e-12 * volts["VDDH"] ** 2 * edges_per_second

    instance, = (name for name, cell_name in instances(EVERY_CELL).items() if cell_name == SHIFTER)
    reported = report_power(sta_bin, TYP, EVERY_CELL, tmp_path)[instance]
    assert reported["internal"] == pytest.approx(vddh_w + vddl_w, rel=0.05)
    assert reported["switching"] == pytest.approx(load_w, rel=0.05)


def test_cell_missing_from_the_library_fails(sta_bin, tmp_path):
    with pytest.raises(PowerFailed, match="hv_absent_x1"):
        report_power(sta_bin, TYP, CASES / "absent_cell.v", tmp_path)
