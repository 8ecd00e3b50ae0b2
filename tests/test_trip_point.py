import importlib.util
import re
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
BENCH = ROOT / "benches" / "trip_point.py"
CASES = ROOT / "tests" / "cases" / "trip_point"
SCHEMATIC = ROOT / "cells" / "ls_lh_cc_x1.spice"
sys.path.insert(0, str(ROOT / "study"))

import bench_run  # noqa: E402
import kit  # noqa: E402

spec = importlib.util.spec_from_file_location("trip_point", BENCH)
trip_point = importlib.util.module_from_spec(spec)
spec.loader.exec_module(trip_point)
spice = trip_point.spice

TYP = "typ_1p20V_3p30V_25C"
SIDE = 5e-3


def run_bench(tmp_path, cell, netlist, corner=TYP):
    return bench_run.run(BENCH, tmp_path, cell, netlist, corner)


def environment(tmp_path, monkeypatch):
    header = tmp_path / "header.spice"
    header.write_text(kit.header(kit.corners()[TYP]))
    kit.environment(tmp_path / "spiceinit")
    monkeypatch.setenv("SPICE_USERINIT_DIR", str(tmp_path / "spiceinit"))
    return header


def printed(done):
    assert done.returncode == 0, done.stderr
    return {name: float(value) for name, value in re.findall(r"(?m)^(\w+) = (\S+)$", done.stdout)}


# READING THE LOG

LOG = """
swing = 1.200000e+00
half = 1.650000e+00
up_points = 1.201000e+03
up_crossed = 1.000000e+00
trip_up             =  6.595000e-01
down_points = 1.201000e+03
down_crossed = 1.000000e+00
trip_down           =  6.085000e-01
"""
UP_LINE = "trip_up             =  6.595000e-01\n"


def test_a_clean_log_is_read():
    assert trip_point.measured(LOG)[1] == {"up": 0.6595, "down": 0.6085}
    assert trip_point.figures({"up": 0.6595, "down": 0.6085})["hysteresis_mv"] == pytest.approx(51.0)


def test_a_sweep_that_never_crosses_has_no_trip_and_no_hysteresis():
    trips = trip_point.measured(LOG.replace(UP_LINE, "").replace("up_crossed = 1", "up_crossed = 0"))[1]
    assert trips == {"up": None, "down": 0.6085}
    assert trip_point.figures(trips) == {"trip_down_v": 0.6085}


@pytest.mark.parametrize("log", [
    LOG.replace(UP_LINE, ""),
    LOG.replace("up_crossed = 1", "up_crossed = 0"),
    LOG.replace("down_points = 1.201000e+03", "down_points = 6.000000e+02"),
    LOG.replace("swing = 1.200000e+00\n", ""),
    LOG + UP_LINE,
    "",
])
def test_a_missing_or_garbled_log_fails(log):
    with pytest.raises(trip_point.Failed):
        trip_point.measured(log)


# AN IDEAL LATCH

# The switch closes above vt + vh and opens below vt - vh, so the trips are 0.6 V up and 0.4 V down.
def test_an_ideal_latch_trips_where_its_switch_does(tmp_path):
    found = printed(run_bench(tmp_path, "ideal_latch", CASES / "ideal_latch.spice"))
    assert found["trip_up_v"] == pytest.approx(0.6, abs=2e-3)
    assert found["trip_down_v"] == pytest.approx(0.4, abs=2e-3)
    assert found["hysteresis_mv"] == pytest.approx(200, abs=4)


def variant(tmp_path, vt, pull_up):
    netlist = tmp_path / "variant.spice"
    netlist.write_text("\n".join([
        f'.include "{CASES / "ideal_latch.spice"}"',
        ".subckt variant A Y VDDH VDDL VSS",
        f"Xlatch A Y {pull_up} VDDL VSS ideal_latch vt={vt}",
        ".ends variant",
        "",
    ]))
    return netlist


@pytest.mark.parametrize("vt, pull_up, options, trips", [
    (1.5, "VDDH", [], None),
    (1.5, "VDDH", ["--input-supply", "VDDH"], (1.6, 1.4)),
    (0.5, "VDDL", [], None),
    (0.5, "VDDL", ["--output-supply", "VDDL"], (0.6, 0.4)),
])
def test_the_supply_options_set_the_sweep_and_the_half(tmp_path, monkeypatch, capsys, vt, pull_up, options, trips):
    header = environment(tmp_path, monkeypatch)
    code = trip_point.main(["variant", "--header", str(header), "--netlist", str(variant(tmp_path, vt, pull_up)),
                            "--dir", str(tmp_path / "run"), *options])
    found = dict(re.findall(r"(?m)^(\w+) = (\S+)$", capsys.readouterr().out))
    assert code == 0
    if trips is None:
        assert found == {}
    else:
        assert float(found["trip_up_v"]) == pytest.approx(trips[0], abs=2e-3)
        assert float(found["trip_down_v"]) == pytest.approx(trips[1], abs=2e-3)


# NO CROSSING

def test_a_cell_stuck_low_prints_no_trip_and_exits_zero(tmp_path):
    done = run_bench(tmp_path, "stuck_low", ROOT / "tests" / "cases" / "edges" / "stuck_low.spice")
    assert done.returncode == 0, done.stderr
    assert done.stdout == ""
    assert "sweeping up, Y never crosses" in done.stderr and "sweeping down, Y never crosses" in done.stderr


# THE SCHEMATIC

@pytest.fixture(scope="module")
def schematic(tmp_path_factory):
    return printed(run_bench(tmp_path_factory.mktemp("schematic"), "ls_lh_cc_x1", SCHEMATIC))


def test_the_schematic_trips_inside_its_swing_at_typ(schematic):
    assert set(schematic) == {"trip_up_v", "trip_down_v", "hysteresis_mv"}
    assert 0.2 < schematic["trip_down_v"] <= schematic["trip_up_v"] < 1.0
    assert schematic["hysteresis_mv"] == pytest.approx((schematic["trip_up_v"] - schematic["trip_down_v"]) * 1e3,
                                                       abs=0.2)


# A SECOND SIMULATION

# One operating point of the schematic at A, started from the latch's low or high state by nodesets
def y_over_vddh(tmp_path, header, a, high):
    vddh = kit.corners()[TYP]["vdd"]
    start = {"xdut.q": vddh, "xdut.q_n": 0, "y": vddh} if high else {"xdut.q": 0, "xdut.q_n": vddh, "y": 0}
    deck = "\n".join([
        f"* ls_lh_cc_x1 at A = {a:.4f} V from the {'high' if high else 'low'} state",
        *spice.header_lines(header, SCHEMATIC),
        "Vvddh VDDH 0 {vdd}",
        "Vvddl VDDL 0 {vddl}",
        f"Va A 0 {a:.6f}",
        "Xdut A Y VDDH VDDL 0 ls_lh_cc_x1",
        ".nodeset " + " ".join(f"v({node})={value}" for node, value in start.items()),
        ".control", "op", "print v(y)", "quit", ".endc", ".end", "",
    ])
    name = f"op_{'high' if high else 'low'}_{a * 1e4:.0f}"
    return spice.printed(spice.run(deck, tmp_path, name), ["v(y)"])["v(y)"] / vddh


@pytest.mark.parametrize("figure, high", [("trip_up_v", False), ("trip_down_v", True)])
def test_operating_points_either_side_of_a_trip_fall_either_side_of_half(tmp_path, monkeypatch, schematic,
                                                                          figure, high):
    header = environment(tmp_path, monkeypatch)
    below = y_over_vddh(tmp_path, header, schematic[figure] - SIDE, high)
    above = y_over_vddh(tmp_path, header, schematic[figure] + SIDE, high)
    assert below < 0.5 < above


# Inside the window each start state must hold, or the nodesets did nothing
def test_inside_the_hysteresis_the_start_state_holds(tmp_path, monkeypatch, schematic):
    header = environment(tmp_path, monkeypatch)
    middle = (schematic["trip_up_v"] + schematic["trip_down_v"]) / 2
    assert schematic["hysteresis_mv"] > 2 * SIDE * 1e3
    assert y_over_vddh(tmp_path, header, middle, False) < 0.5 < y_over_vddh(tmp_path, header, middle, True)
