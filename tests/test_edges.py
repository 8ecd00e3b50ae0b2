import importlib.util
import math
import re
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
BENCH = ROOT / "benches" / "edges.py"
CASES = ROOT / "tests" / "cases" / "edges"
sys.path.insert(0, str(ROOT / "study"))

import bench_run  # noqa: E402
import kit  # noqa: E402

spec = importlib.util.spec_from_file_location("edges", BENCH)
edges = importlib.util.module_from_spec(spec)
spec.loader.exec_module(edges)

TYP = "typ_1p20V_3p30V_25C"
VDDH = 3.6
HAIR = 1e-4


# JUDGEMENT OF ONE RUN

GOOD = {"vddh": VDDH, "y_before_rise": 0.0, "y_before_fall": VDDH, "rise": 2e-10, "fall": 3e-10}


def test_settled_edges_count():
    assert edges.edges(GOOD, VDDH) == (2e-10, 3e-10)
    assert edges.edges(dict(GOOD, y_before_rise=0.36, y_before_fall=3.24), VDDH) == (2e-10, 3e-10)


def test_y_before_the_rise_just_past_its_limit_voids_the_rise_only():
    assert edges.edges(dict(GOOD, y_before_rise=0.36 + HAIR), VDDH) == (None, 3e-10)


def test_y_before_the_fall_just_past_its_limit_voids_the_fall_only():
    assert edges.edges(dict(GOOD, y_before_fall=3.24 - HAIR), VDDH) == (2e-10, None)


@pytest.mark.parametrize("name", ["rise", "fall"])
def test_a_delay_inside_the_window_counts_and_one_past_it_does_not(name):
    inside = edges.edges(dict(GOOD, **{name: edges.WINDOW}), VDDH)
    past = edges.edges(dict(GOOD, **{name: edges.WINDOW + 1e-12}), VDDH)
    early = edges.edges(dict(GOOD, **{name: -1e-12}), VDDH)
    missed = edges.edges(dict(GOOD, **{name: None}), VDDH)
    assert edges.WINDOW in inside
    assert None in past and None in early and None in missed


# A DOWN-SHIFTER'S LEVELS

VDDL = 1.2
DOWN = {"vddh": VDDH, "vddl": VDDL, "y_before_rise": 0.0, "y_before_fall": VDDL, "rise": 2e-10, "fall": 3e-10,
        "vddh_charge": 0.0, "vddl_charge": -1.2e-14}


def delays(values, input_supply):
    return {name: value for name, value in edges.figures(values, input_supply).items() if name.endswith("_ns")}


def test_a_down_shifter_judges_y_against_vddl():
    assert delays(DOWN, "vdd") == pytest.approx({"rise_ns": 0.2, "fall_ns": 0.3, "worst_edge_ns": 0.3})
    assert delays(dict(DOWN, y_before_rise=0.12, y_before_fall=1.08), "vdd") == pytest.approx(
        {"rise_ns": 0.2, "fall_ns": 0.3, "worst_edge_ns": 0.3})


def test_y_before_a_down_shifters_rise_just_past_its_limit_voids_the_rise_only():
    assert delays(dict(DOWN, y_before_rise=0.12 + HAIR), "vdd") == pytest.approx({"fall_ns": 0.3})
    assert "rise_ns" in delays(dict(DOWN, y_before_rise=0.12 + HAIR), "vddl")


def test_y_before_a_down_shifters_fall_just_past_its_limit_voids_the_fall_only():
    assert delays(dict(DOWN, y_before_fall=1.08 - HAIR), "vdd") == pytest.approx({"rise_ns": 0.2})


def test_y_high_at_vddl_is_no_settled_high_for_an_up_shifter():
    assert delays(DOWN, "vddl") == pytest.approx({"rise_ns": 0.2})


@pytest.mark.parametrize("input_supply", ["vddh", "VDD", "", None])
def test_an_unknown_input_supply_fails(tmp_path, input_supply):
    with pytest.raises(edges.Failed, match="input supply"):
        edges.figures(DOWN, input_supply)
    with pytest.raises(edges.Failed, match="input supply"):
        edges.deck("ideal_shifter", ["A", "Y", "VDDH", "VDDL", "0"], tmp_path / "header.spice",
                   CASES / "ideal_shifter.spice", input_supply)
    with pytest.raises(edges.Failed, match="input supply"):
        edges.measure("ideal_shifter", tmp_path / "header.spice", CASES / "ideal_shifter.spice", tmp_path / "run",
                      input_supply)
    assert not (tmp_path / "run").exists()


# WORST EDGE

def test_worst_is_the_slower_edge_either_way():
    assert edges.worst(2e-10, 3e-10) == 3e-10
    assert edges.worst(3e-10, 2e-10) == 3e-10


def test_a_missing_edge_has_no_worst():
    assert edges.worst(None, 3e-10) is None
    assert edges.worst(2e-10, None) is None


# READING THE LOG

LOG = """
  Measurements for Transient Analysis

vddh                =  3.300000e+00
vddl                =  1.200000e+00
y_before_rise       =  3.522859e-10
y_before_fall       =  3.300000e+00
rise                =  2.311685e-10 targ=  5.256169e-09 trig=  5.025000e-09
fall                =  1.534969e-09 targ=  1.660997e-08 trig=  1.507500e-08
vddh_charge         =   -1.27646e-13 from=  4.80000e-09 to=  2.51000e-08
vddl_charge         =   -1.11667e-14 from=  4.80000e-09 to=  2.51000e-08
"""

# As ngspice 45 prints a target that never crosses: no value line, two lines on stderr
MISSED_RISE = """
Error: measure  rise  trig(TARG) : out of interval
 .meas tran rise trig v(a) val=    6.000000000000000e-01     rise=1 td=5e-09 targ v(y) val=    1.650000000000000e+00     rise=1 td=5e-09 failed!
"""
MISSED_FALL = """
Error: measure  fall  trig(TARG) : out of interval
 .meas tran fall trig v(a) val=    6.000000000000000e-01     fall=1 td=1.505e-08 targ v(y) val=    1.650000000000000e+00     fall=1 td=1.505e-08 failed!
"""
MISSED_TRIGGER = """
Error: measure  rise  trig(TRIG) : out of interval
Error: measure  rise  trig(TRIG) : out of interval
 .meas tran rise trig v(a) val=5 rise=1 td=5e-09 targ v(y) val=    1.650000000000000e+00     rise=1 td=5e-09 failed!
 .meas tran rise trig v(a) val=5 rise=1 td=5e-09 targ v(y) val=    1.650000000000000e+00     rise=1 td=5e-09 failed!
"""
RISE_LINE = "rise                =  2.311685e-10 targ=  5.256169e-09 trig=  5.025000e-09\n"
FALL_LINE = "fall                =  1.534969e-09 targ=  1.660997e-08 trig=  1.507500e-08\n"


def test_a_clean_log_is_read():
    assert edges.measured(LOG) == {"vddh": 3.3, "vddl": 1.2, "y_before_rise": 3.522859e-10, "y_before_fall": 3.3,
                                   "rise": 2.311685e-10, "fall": 1.534969e-09, "vddh_charge": -1.27646e-13,
                                   "vddl_charge": -1.11667e-14}


def test_a_target_that_never_crosses_is_a_missing_edge():
    assert edges.measured(LOG.replace(RISE_LINE, "") + MISSED_RISE)["rise"] is None
    both = edges.measured(LOG.replace(RISE_LINE, "").replace(FALL_LINE, "") + MISSED_RISE + MISSED_FALL)
    assert both["rise"] is None and both["fall"] is None and both["vddh_charge"] == -1.27646e-13


@pytest.mark.parametrize("log", [
    LOG.replace("y_before_fall       =  3.300000e+00\n", ""),
    LOG.replace("vddh_charge         =   -1.27646e-13", "vddh_charge = "),
    LOG.replace(RISE_LINE, ""),
    LOG.replace("2.311685e-10 targ", "garbled targ"),
    LOG + "fall                =  1.0\n",
    LOG + MISSED_RISE,
    LOG.replace(RISE_LINE, "") + MISSED_TRIGGER,
    LOG + "Error: no such vector y\n",
    LOG + "doAnalyses: TRAN:  Timestep too small; time = 4e-08\n",
    "",
])
def test_a_missing_or_garbled_log_fails(log):
    with pytest.raises(edges.Failed):
        edges.measured(log)


# THE COMMAND

def run_bench(tmp_path, cell, netlist, corner=TYP):
    return bench_run.run(BENCH, tmp_path, cell, netlist, corner)


def printed(done):
    assert done.returncode == 0, done.stderr
    return {name: float(value) for name, value in re.findall(r"(?m)^(\w+) = (\S+)$", done.stdout)}


def test_a_missing_netlist_fails(tmp_path):
    done = run_bench(tmp_path, "ls_lh_cc_x1", tmp_path / "absent.spice")
    assert done.returncode != 0 and "no netlist file" in done.stderr
    assert done.stdout == ""


def test_a_netlist_without_the_cell_fails(tmp_path):
    done = run_bench(tmp_path, "ls_lh_cc_x1", CASES / "stuck_low.spice")
    assert done.returncode != 0 and "no .subckt ls_lh_cc_x1" in done.stderr
    assert done.stdout == ""


def test_a_garbled_netlist_fails(tmp_path):
    text = (ROOT / "cells" / "ls_lh_cc_x1.spice").read_text()
    garbled = text.replace("sg13_hv_nmos", "sg13_hv_nmoz")
    assert garbled != text
    netlist = tmp_path / "garbled.spice"
    netlist.write_text(garbled)
    done = run_bench(tmp_path, "ls_lh_cc_x1", netlist)
    assert done.returncode != 0 and "sg13_hv_nmoz" in done.stderr
    assert done.stdout == ""


def test_a_cell_that_never_switches_prints_no_edge(tmp_path):
    done = run_bench(tmp_path, "stuck_low", CASES / "stuck_low.spice")
    assert set(printed(done)) == {"vddh_energy_fj", "vddl_energy_fj"}
    assert "failed!" in (tmp_path / "run" / "edges.log").read_text()


# As signoff calls it
def run_signoff(tmp_path, cell, netlist, *options):
    header = tmp_path / "header.spice"
    header.write_text(kit.header(kit.corners()[TYP]))
    env = dict(kit.environment(tmp_path / "spiceinit"), SIGNOFF_HEADER=str(header), SIGNOFF_NETLIST=str(netlist),
               SIGNOFF_DIR=str(tmp_path / "run"))
    return subprocess.run([sys.executable, str(BENCH), cell, *options], capture_output=True, text=True, env=env)


@pytest.mark.parametrize("options", [
    ["--input-supply"],
    ["--input-supply", "vddx"],
    ["--input-supply", "vddh"],
    ["--input-supply", "VDD"],
    ["--input-supply", ""],
    ["--input-supply=vdd/2"],
])
def test_a_missing_or_garbled_input_supply_fails(tmp_path, options):
    done = run_signoff(tmp_path, "ideal_down_shifter", CASES / "ideal_down_shifter.spice", *options)
    assert done.returncode == 2 and "--input-supply" in done.stderr
    assert done.stdout == ""
    assert not (tmp_path / "run").exists()


# A SECOND CALCULATION

# Y moves as one pole from A's 50 % point through whichever switch closes; the pull-up draws C*VDDH^2.
R1 = 20e3
R2 = 45e3
C = 10e-15


def ideal(tmp_path, up, down):
    netlist = tmp_path / "ideal_case.spice"
    netlist.write_text("\n".join([
        f'.include "{CASES / "ideal_shifter.spice"}"',
        ".subckt ideal_case A Y VDDH VDDL VSS",
        f"Xswitches A Y VDDH VDDL VSS ideal_shifter r1={up:g} r2={down:g}",
        ".ends ideal_case",
        "",
    ]))
    return netlist


def test_an_ideal_shifter_meets_the_closed_form(tmp_path):
    found = printed(run_bench(tmp_path, "ideal_case", ideal(tmp_path, R1, R2)))
    vddh = kit.corners()[TYP]["vdd"]
    assert found["rise_ns"] == pytest.approx(R1 * C * math.log(2) * 1e9, rel=0.02)
    assert found["fall_ns"] == pytest.approx(R2 * C * math.log(2) * 1e9, rel=0.02)
    assert found["worst_edge_ns"] == found["fall_ns"]
    assert found["vddh_energy_fj"] == pytest.approx(C * vddh ** 2 * 1e15, rel=0.03)


# The ideal gate of the characteriser's tests charges 10 fF from VDDL while A is high; with its leak cut
# off, VDDL gives C x VDDL^2 over the cycle and VDDH only its load.
def test_the_vddl_energy_of_an_ideal_gate_meets_the_closed_form(tmp_path):
    netlist = tmp_path / "gate_case.spice"
    netlist.write_text("\n".join([
        f'.include "{ROOT / "tests" / "cases" / "char" / "ideal_gate.spice"}"',
        ".subckt gate_case A Y VDDH VDDL VSS",
        "Xgate A Y VDDH VDDL VSS ideal_gate r_leak=1e15",
        ".ends gate_case",
        "",
    ]))
    found = printed(run_bench(tmp_path, "gate_case", netlist))
    corner = kit.corners()[TYP]
    assert found["vddl_energy_fj"] == pytest.approx(10e-15 * corner["params"]["vddl"] ** 2 * 1e15, rel=0.03)
    assert found["vddh_energy_fj"] == pytest.approx(C * corner["vdd"] ** 2 * 1e15, rel=0.03)


def test_swapped_switches_swap_the_edges(tmp_path, monkeypatch):
    header = tmp_path / "header.spice"
    header.write_text(kit.header(kit.corners()[TYP]))
    kit.environment(tmp_path / "spiceinit")
    monkeypatch.setenv("SPICE_USERINIT_DIR", str(tmp_path / "spiceinit"))
    straight = edges.measure("ideal_case", header, ideal(tmp_path, R1, R2), tmp_path / "straight")
    swapped = edges.measure("ideal_case", header, ideal(tmp_path, R2, R1), tmp_path / "swapped")
    assert swapped["rise_ns"] == pytest.approx(straight["fall_ns"], rel=0.01)
    assert swapped["fall_ns"] == pytest.approx(straight["rise_ns"], rel=0.01)
    assert swapped["worst_edge_ns"] == swapped["rise_ns"]


# The same switches pull Y to VDDL and close at VDDH/2, which A crosses only when it swings to VDDH; the
# pull-up draws C*VDDL^2 from VDDL and VDDH gives nothing.
DOWN_R1 = 30e3
DOWN_R2 = 12e3


def test_an_ideal_down_shifter_meets_the_closed_form(tmp_path):
    found = printed(run_signoff(tmp_path, "ideal_down_shifter", CASES / "ideal_down_shifter.spice",
                                "--input-supply", "vdd"))
    vddl = kit.corners()[TYP]["params"]["vddl"]
    assert found["rise_ns"] == pytest.approx(DOWN_R1 * C * math.log(2) * 1e9, rel=0.02)
    assert found["fall_ns"] == pytest.approx(DOWN_R2 * C * math.log(2) * 1e9, rel=0.02)
    assert found["worst_edge_ns"] == found["rise_ns"]
    assert found["vddl_energy_fj"] == pytest.approx(C * vddl ** 2 * 1e15, rel=0.03)
    assert found["vddh_energy_fj"] == pytest.approx(0, abs=1e-3)


def test_an_ideal_down_shifter_benched_as_an_up_shifter_prints_no_edge(tmp_path):
    found = printed(run_signoff(tmp_path, "ideal_down_shifter", CASES / "ideal_down_shifter.spice"))
    assert set(found) == {"vddh_energy_fj", "vddl_energy_fj"}


# THE DECK

NETLIST = ROOT / "cells" / "ls_lh_cc_x1.spice"


def up_shifter_deck(header, *input_supply):
    return edges.deck("ls_lh_cc_x1", edges.ports(NETLIST, "ls_lh_cc_x1"), header, NETLIST, *input_supply)


@pytest.mark.parametrize("input_supply", [(), ("vddl",)])
def test_the_up_shifter_deck_is_unchanged(tmp_path, input_supply):
    header = tmp_path / "header.spice"
    text = up_shifter_deck(header, *input_supply)
    text = text.replace(str(header.resolve()), "HEADER").replace(str(NETLIST.resolve()), "NETLIST")
    assert text == (CASES / "ls_lh_cc_x1_deck.sp").read_text()


def test_the_down_shifter_deck_differs_in_the_input_wave_and_the_halves_only(tmp_path):
    up = up_shifter_deck(tmp_path / "header.spice").splitlines()
    down = up_shifter_deck(tmp_path / "header.spice", "vdd").splitlines()
    changed = {index: line for index, line in enumerate(down) if line != up[index]}
    assert len(down) == len(up)
    assert changed == {
        5: "Va A 0 PWL(0 0 5e-09 0 5.05e-09 {vdd} 1.505e-08 {vdd} 1.51e-08 0)",
        13: ".meas tran rise trig v(A) val={vdd/2} rise=1 td=5e-09 targ v(Y) val={vddl/2} rise=1 td=5e-09",
        14: ".meas tran fall trig v(A) val={vdd/2} fall=1 td=1.505e-08 targ v(Y) val={vddl/2} fall=1 td=1.505e-08",
    }


# THE SCHEMATIC

def test_the_schematic_switches_both_ways_at_typ(tmp_path):
    found = printed(run_bench(tmp_path, "ls_lh_cc_x1", ROOT / "cells" / "ls_lh_cc_x1.spice"))
    assert 0 < found["rise_ns"] < 10 and 0 < found["fall_ns"] < 10
    assert found["worst_edge_ns"] == max(found["rise_ns"], found["fall_ns"])
    assert found["vddh_energy_fj"] > 0
