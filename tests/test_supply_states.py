import importlib.util
import re
import subprocess
import sys
from pathlib import Path

import numpy
import pytest

ROOT = Path(__file__).resolve().parent.parent
BENCH = ROOT / "benches" / "supply_states.py"
CASES = ROOT / "tests" / "cases" / "supply_states"
sys.path.insert(0, str(ROOT / "study"))

import bench_run  # noqa: E402
import kit  # noqa: E402

spec = importlib.util.spec_from_file_location("supply_states", BENCH)
supply_states = importlib.util.module_from_spec(spec)
spec.loader.exec_module(supply_states)

TYP = "typ_1p20V_3p30V_25C"
SF = "sf_1p08V_3p60V_m40C"
VDDH = kit.corners()[TYP]["vdd"]
STATIC = {f"{state}_{name}" for state in supply_states.STATES for name in supply_states.READINGS}
RAMPS = {f"ramp_{case}_{start}{what}" for case in ("a0", "a1") for start in ("", "from_y0_", "from_y1_")
         for what in ("peak_i_vddh", "charge_vddh")}
FIGURES = STATIC | RAMPS | {"leak_worst_w", "vddl_off_i_vddh"}


def run_bench(tmp_path, cell, netlist, corner=TYP):
    return bench_run.run(BENCH, tmp_path, cell, netlist, corner)


def printed(done):
    assert done.returncode == 0, done.stderr
    return {name: float(value) for name, value in re.findall(r"(?m)^(\w+) = (\S+)$", done.stdout)}


def failed(done, words):
    assert done.returncode != 0 and words in done.stderr, done.stderr
    assert done.stdout == ""


def ideal(tmp_path, case, **values):
    netlist = tmp_path / "ideal_case.spice"
    netlist.write_text("\n".join([
        f'.include "{CASES / f"{case}.spice"}"',
        ".subckt ideal_case A Y VDDH VDDL VSS",
        f"Xideal A Y VDDH VDDL VSS {case} " + " ".join(f"{name}={value:g}" for name, value in values.items()),
        ".ends ideal_case",
        "",
    ]))
    return netlist


# CHARGE AGREEMENT

@pytest.mark.parametrize("measured, integrated", [(1e-12, 1.0099e-12), (0.0, 0.99e-18), (-1e-12, -1.0099e-12)])
def test_charges_just_inside_the_limit_agree_either_way(measured, integrated):
    supply_states.agree("q", measured, integrated)
    supply_states.agree("q", integrated, measured)


@pytest.mark.parametrize("measured, integrated", [(1e-12, 1.0103e-12), (0.0, 1.01e-18), (1e-12, -1e-12)])
def test_charges_just_past_the_limit_fail_either_way(measured, integrated):
    with pytest.raises(supply_states.Failed):
        supply_states.agree("q", measured, integrated)
    with pytest.raises(supply_states.Failed):
        supply_states.agree("q", integrated, measured)


# READING NGSPICE

NODES = ["A", "Y", "VDDH", "VDDL", "0"]
SUPPLY = {"vdd": 3.3, "vddl": 1.2}


def point(state, **changed):
    values = {f"v(a_{state})": 0.0, f"v(y_{state})": 3.3, f"v(vddh_{state})": 3.3, f"v(vddl_{state})": 1.2,
              f"v(x{state}.q)": 3.3, f"i(vvddh_{state})": -1e-12, f"i(vvddl_{state})": -2e-12} | changed
    return {name: numpy.array([value]) for name, value in values.items()}


def raw_text(values):
    head = ["Title: * case", "Plotname: Operating Point", "Flags: real", "No. Variables: 2", "No. Points: 1",
            "Variables:", "\t0\tv(a)\tvoltage", "\t1\tv(y)\tvoltage", "Values:"]
    return "\n".join(head + [f" 0\t{values[0]}", f"\t{values[1]}", ""])


def test_a_clean_point_is_read():
    found = supply_states.solution(point("both_a0"), NODES, SUPPLY, "vddl", "both_a0")
    assert found["i_vddh"] == 1e-12 and found["volts"]["q"] == 3.3 and found["volts"]["vss"] == 0


@pytest.mark.parametrize("vectors", [point("both_a1"), point("both_a0", **{"v(a_both_a0)": 1.2})])
def test_a_missing_state_or_one_whose_levels_were_not_applied_fails(vectors):
    with pytest.raises(supply_states.Failed):
        supply_states.solution(vectors, NODES, SUPPLY, "vddl", "both_a0")


def test_a_garbled_line_and_a_missing_file_fail(tmp_path):
    path = tmp_path / "case.raw"
    path.write_text(raw_text(["0.0", "3.3e+00"]))
    assert supply_states.raw(path)["v(y)"][0] == 3.3
    path.write_text(raw_text(["0.0", "3.3e+0x"]))
    with pytest.raises(supply_states.Failed):
        supply_states.raw(path)
    with pytest.raises(supply_states.Failed):
        supply_states.raw(tmp_path / "absent.raw")


@pytest.mark.parametrize("line", ["Warning : Nodeset on non-existent node - xboth_a0.q, ignored",
                                  "Note: Starting dynamic gmin stepping", "Note: Starting source stepping"])
def test_a_seed_that_ngspice_drops_fails(line):
    with pytest.raises(supply_states.Failed):
        supply_states.honoured(f"Circuit: * case\n{line}\nvdd_on = 3.3\n", "both_a0")


# AN IDEAL LATCH

# Each held state draws VDDH over its resistor; the ramp that flips the latch charges one capacitor,
# set from Y low with A on VDDL and cleared from Y high with A low. The resistors draw under 1 % of
# that charge over the ramp.
@pytest.mark.parametrize("r_y0, r_y1, c_y0, c_y1", [(1e10, 1e11, 100e-15, 50e-15), (1e11, 1e10, 50e-15, 100e-15)])
def test_the_worse_held_state_is_picked_either_way(tmp_path, r_y0, r_y1, c_y0, c_y1):
    netlist = ideal(tmp_path, "ideal_latch", r_y0=r_y0, r_y1=r_y1, c_y0=c_y0, c_y1=c_y1, r_flip=500e3)
    found = printed(run_bench(tmp_path, "ideal_case", netlist))
    assert set(found) == FIGURES
    for start, r in (("y0", r_y0), ("y1", r_y1)):
        assert found[f"vddl_off_{start}_i_vddh"] == pytest.approx(VDDH / r, rel=0.01)
    assert found["vddl_off_i_vddh"] == pytest.approx(VDDH / min(r_y0, r_y1), rel=0.01)
    assert found["leak_worst_w"] == pytest.approx(VDDH ** 2 / min(r_y0, r_y1), rel=0.01)
    for case, flips, stays, c in (("a1", "y0", "y1", c_y1), ("a0", "y1", "y0", c_y0)):
        assert found[f"ramp_{case}_from_{flips}_charge_vddh"] == pytest.approx(c * VDDH, rel=0.01)
        assert 0 < found[f"ramp_{case}_from_{stays}_charge_vddh"] < 0.01 * c * VDDH
        assert found[f"ramp_{case}_charge_vddh"] == found[f"ramp_{case}_from_{flips}_charge_vddh"]
        assert found[f"ramp_{case}_peak_i_vddh"] == found[f"ramp_{case}_from_{flips}_peak_i_vddh"]


# Only the ramp switch draws from VDDH: once VDDL passes half, 10 fF charges to VDDH through 10 Mohm.
# The bench has compared ngspice's integral with its own before it prints.
def test_the_ramp_charges_an_ideal_capacitor_from_vddh(tmp_path):
    found = printed(run_bench(tmp_path, "ideal_case", ideal(tmp_path, "ideal_supplies", c_ramp=10e-15, r_ramp=10e6)))
    for case in ("a0", "a1"):
        assert found[f"ramp_{case}_charge_vddh"] == pytest.approx(10e-15 * VDDH, rel=0.03)
        assert 0.9 * VDDH / 10e6 < found[f"ramp_{case}_peak_i_vddh"] <= 1.01 * VDDH / 10e6


def test_a_hold_that_ends_unsettled_fails(tmp_path):
    failed(run_bench(tmp_path, "unsettled", CASES / "unsettled.spice"), "has not settled")


def test_a_missing_netlist_fails(tmp_path):
    failed(run_bench(tmp_path, "ideal_case", tmp_path / "absent.spice"), "no netlist file")


# THE LATCH WITHOUT KEEPERS

# From Y high with VDDL off, Q_N floats; at sf it leaks up until the output stage conducts. From Y low
# Q floats instead and nothing conducts, so the two starts part only where the seed held each latch.
def test_the_latch_without_keepers_draws_from_vddh_with_vddl_off_at_sf(tmp_path):
    found = printed(run_bench(tmp_path, "latch_no_keepers", CASES / "latch_no_keepers.spice", SF))
    assert set(found) == FIGURES
    assert found["vddl_off_y0_i_vddh"] < 1e-9
    assert found["vddl_off_i_vddh"] == found["vddl_off_y1_i_vddh"] >= 10e-6


# A contention-reduced latch at R = 14.7 whose flip on the ramp from Y low at sf stopped the
# trapezoidal rule with "Timestep too small" on A_N
def test_a_sharp_flip_on_the_ramp_completes(tmp_path):
    found = printed(run_bench(tmp_path, "cr_step_case", CASES / "cr_step_case.spice", SF))
    assert found["ramp_a1_from_y0_charge_vddh"] > 1e-12
    assert found["vddl_off_i_vddh"] < 1e-9


# THE CURRENT MIRROR

# ls_lh_cm_x1 conducts by design with A low. Its static current at the DC point seeded from the held
# state and the current that the held transient settles to are two simulations of one state.
def test_the_mirror_current_at_its_dc_point_matches_the_held_transient(tmp_path):
    done = run_bench(tmp_path, "ls_lh_cm_x1", ROOT / "cells" / "ls_lh_cm_x1.spice")
    found = printed(done)
    vectors = supply_states.raw(tmp_path / "run" / "held.raw")
    tail = -supply_states.vector(vectors, "i(vvddh_both_a0)", "held")[-1]
    assert found["both_a0_i_vddh"] > 10e-6
    assert found["both_a0_i_vddh"] == pytest.approx(tail, rel=0.01)
    assert found["both_a1_i_vddh"] < 1e-3 * found["both_a0_i_vddh"]


# A DOWN-SHIFTER'S INPUT

def run_with(tmp_path, cell, netlist, *options, corner=TYP):
    header = tmp_path / "header.spice"
    header.write_text(kit.header(kit.corners()[corner]))
    env = kit.environment(tmp_path / "spiceinit")
    return subprocess.run([sys.executable, str(BENCH), cell, "--header", str(header), "--netlist", str(netlist),
                           "--dir", str(tmp_path / "run"), *options], capture_output=True, text=True, env=env)


# Y copies A, so Y in the held-high state reads the level that A was taken to, and VDDH's leak through
# r_a1 with VDDL's through r_vddl add up in the worst state either way.
@pytest.mark.parametrize("options, supply", [([], "vddl"), (["--input-supply", "vddl"], "vddl"),
                                             (["--input-supply", "vdd"], "vdd")])
def test_a_held_high_input_stands_at_the_named_supply(tmp_path, options, supply):
    netlist = ideal(tmp_path, "ideal_supplies", r_a1=1e10, r_vddl=1e11)
    found = printed(run_with(tmp_path, "ideal_case", netlist, *options))
    corner = kit.corners()[TYP]
    vddl = corner["params"]["vddl"]
    level = {"vdd": VDDH, "vddl": vddl}[supply]
    assert found["both_a1_v_y"] == pytest.approx(level, abs=1e-3)
    assert found["both_a0_v_y"] == pytest.approx(0, abs=1e-3)
    assert found["leak_worst_w"] == pytest.approx(VDDH ** 2 / 1e10 + vddl ** 2 / 1e11, rel=0.01)


@pytest.mark.parametrize("options", [["--input-supply"], ["--input-supply", "vddh"], ["--input-supply", "VDD"],
                                     ["--input-supply", ""], ["--input-supply=vdd/2"]])
def test_a_missing_or_garbled_input_supply_fails(tmp_path, options):
    done = run_with(tmp_path, "ideal_case", ideal(tmp_path, "ideal_supplies"), *options)
    assert done.returncode == 2 and "--input-supply" in done.stderr
    assert done.stdout == ""
    assert not (tmp_path / "run").exists()
