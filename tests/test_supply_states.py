import importlib.util
import re
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
BENCH = ROOT / "benches" / "supply_states.py"
CASES = ROOT / "tests" / "cases" / "supply_states"
SCHEMATIC = ROOT / "cells" / "ls_lh_cc_x1.spice"
sys.path.insert(0, str(ROOT / "study"))

import bench_run  # noqa: E402
import kit  # noqa: E402

spec = importlib.util.spec_from_file_location("supply_states", BENCH)
supply_states = importlib.util.module_from_spec(spec)
spec.loader.exec_module(supply_states)

TYP = "typ_1p20V_3p30V_25C"
VDDH = kit.corners()[TYP]["vdd"]
VDDL = kit.corners()[TYP]["params"]["vddl"]
STATIC = {f"{state}_{name}" for state in supply_states.STATES for name in supply_states.READINGS}
RAMPS = {f"ramp_{case}_{what}" for case in ("a0", "a1") for what in ("peak_i_vddh", "charge_vddh")}
FIGURES = STATIC | RAMPS | {"leak_worst_w"}


def run_bench(tmp_path, cell, netlist, corner=TYP):
    return bench_run.run(BENCH, tmp_path, cell, netlist, corner)


def printed(done):
    assert done.returncode == 0, done.stderr
    return {name: float(value) for name, value in re.findall(r"(?m)^(\w+) = (\S+)$", done.stdout)}


def ideal(tmp_path, **values):
    netlist = tmp_path / "ideal_case.spice"
    netlist.write_text("\n".join([
        f'.include "{CASES / "ideal_supplies.spice"}"',
        ".subckt ideal_case A Y VDDH VDDL VSS",
        "Xideal A Y VDDH VDDL VSS ideal_supplies " + " ".join(f"{name}={value:g}" for name, value in values.items()),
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


# READING THE LOG

def log(**changed):
    lines = ["vdd_on = 3.3", "vddl_on = 1.2"]
    for state, levels in supply_states.STATES.items():
        volts = dict(zip(supply_states.LEVELS, levels))
        values = {"i_vddh": 1e-12, "i_vddl": 2e-12, "v_y": 0.0}
        values |= {name: {"vdd": 3.3, "vddl": 1.2, "0": 0.0}[level] for name, level in volts.items()}
        values |= {name[len(state) + 1:]: value for name, value in changed.items() if name.startswith(state + "_")}
        lines += [f"{state}_{name} = {value:e}" for name, value in values.items()]
    return "\n".join(lines) + "\n"


def test_a_clean_log_is_read():
    found, vddh, vddl = supply_states.states(log())
    assert (vddh, vddl) == (3.3, 1.2) and set(found) == STATIC


@pytest.mark.parametrize("changed", [{"both_a1_v_a": 0.0}, {"vddl_off_v_vddl": 1.2}, {"vddh_off_a0_v_vddh": 3.3}])
def test_a_state_whose_levels_were_not_applied_fails(changed):
    with pytest.raises(supply_states.Failed):
        supply_states.states(log(**changed))


def test_a_log_without_a_state_fails():
    with pytest.raises(supply_states.Failed):
        supply_states.states(re.sub(r"(?m)^vddl_off_i_vddh = .*\n", "", log()))


# AN IDEAL CELL

# Each state's current is its supply over the resistors that it sees; a 1 % share covers the switches'
# off resistance and the bleed.
def expected(r_a0, r_a1, r_vddl=1e9):
    return {
        "both_a0": (VDDH / r_a0, VDDL / r_vddl, 0.0),
        "both_a1": (VDDH / r_a1, VDDL / r_vddl, VDDL),
        "vddl_off": (VDDH / r_a0, 0.0, 0.0),
        "vddh_off_a0": (0.0, VDDL / r_vddl, 0.0),
        "vddh_off_a1": (0.0, VDDL / r_vddl, VDDL),
    }


@pytest.mark.parametrize("r_a0, r_a1", [(10e6, 1e6), (1e6, 10e6)])
def test_an_ideal_cell_draws_v_over_r_and_the_worst_state_is_picked_by_value(tmp_path, r_a0, r_a1):
    found = printed(run_bench(tmp_path, "ideal_case", ideal(tmp_path, r_a0=r_a0, r_a1=r_a1)))
    assert set(found) == FIGURES
    for state, values in expected(r_a0, r_a1).items():
        for name, value in zip(supply_states.READINGS, values):
            assert found[f"{state}_{name}"] == pytest.approx(value, rel=0.01, abs=1e-14), f"{state}_{name}"
    assert found["leak_worst_w"] == pytest.approx(VDDH ** 2 / min(r_a0, r_a1) + VDDL ** 2 / 1e9, rel=0.01)


# Only the ramp switch draws from VDDH: once VDDL passes half, 10 fF charges to VDDH through 10 Mohm.
# The switch steps the current inside one 1 ns step, where ngspice's integ and the trapezoid part by
# about a tenth of the jump times the step; 100 ns for the charge keeps that share near 0.1 %.
def test_the_ramp_charges_an_ideal_capacitor_from_vddh(tmp_path):
    found = printed(run_bench(tmp_path, "ideal_case", ideal(tmp_path, c_ramp=10e-15, r_ramp=10e6)))
    for case in ("a0", "a1"):
        assert found[f"ramp_{case}_charge_vddh"] == pytest.approx(10e-15 * VDDH, rel=0.03)
        assert 0.9 * VDDH / 10e6 < found[f"ramp_{case}_peak_i_vddh"] <= 1.01 * VDDH / 10e6


# With 3 ns for the charge the two integrals part by some 4 %, so the bench must stop.
def test_a_current_step_that_the_samples_miss_fails_the_charge_check(tmp_path):
    done = run_bench(tmp_path, "ideal_case", ideal(tmp_path, c_ramp=10e-15, r_ramp=0.3e6))
    assert done.returncode != 0 and "ngspice integrates" in done.stderr
    assert done.stdout == ""


# THE SCHEMATIC

def test_the_schematic_prints_every_figure_at_typ(tmp_path):
    found = printed(run_bench(tmp_path, "ls_lh_cc_x1", SCHEMATIC))
    assert set(found) == FIGURES
    for state in ("both_a0", "both_a1", "vddl_off"):
        assert 0 <= found[f"{state}_i_vddh"] < 1e-9
    assert 0 < found["both_a0_i_vddl"] < 1e-9 and 0 < found["both_a1_i_vddl"] < 1e-9
    assert found["both_a0_v_y"] < 0.1 * VDDH < 0.9 * VDDH < found["both_a1_v_y"]
    assert 0 < found["leak_worst_w"] < 1e-8
    for case in ("a0", "a1"):
        assert 0 < found[f"ramp_{case}_peak_i_vddh"] < 1e-3
        assert 0 < found[f"ramp_{case}_charge_vddh"] < 1e-10
