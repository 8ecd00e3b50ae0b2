import re
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
BENCH = ROOT / "benches" / "stress.py"
CASES = ROOT / "tests" / "cases" / "stress" / "thin.spice"
sys.path.insert(0, str(ROOT / "study"))

import bench_run  # noqa: E402
import kit  # noqa: E402

TYP = "typ_1p20V_3p30V_25C"
STATES = ("both_a0", "both_a1", "vddl_off_y0", "vddl_off_y1", "ramp")
FIGURES = {f"{state}_thin_oxide_v" for state in STATES} | {"thin_oxide_v", "thin_oxide_peak_v"}


def run_bench(tmp_path, cell, netlist=CASES):
    return bench_run.run(BENCH, tmp_path, cell, netlist, TYP)


def printed(done):
    assert done.returncode == 0, done.stderr
    found = {name: float(value) for name, value in re.findall(r"(?m)^(\w+) = (\S+)$", done.stdout)}
    assert set(found) == FIGURES
    return found


def test_a_thin_gate_on_vddh_sees_vddh(tmp_path):
    found = printed(run_bench(tmp_path, "thin_gate_on_vddh"))
    vddh = kit.corners()[TYP]["vdd"]
    assert vddh == 3.3
    assert found["thin_oxide_v"] == found["thin_oxide_peak_v"] == pytest.approx(vddh, abs=1e-3)


@pytest.mark.parametrize("cell, volts", [("thin_at_1v32", 1.32), ("thin_at_1v33", 1.33)])
def test_a_source_at_1v32_and_just_past_it_reads_on_its_side_of_1v32(tmp_path, cell, volts):
    found = printed(run_bench(tmp_path, cell))
    for name in ("thin_oxide_v", "thin_oxide_peak_v"):
        assert found[name] == pytest.approx(volts, abs=1e-3)
        assert (found[name] <= 1.32) == (volts <= 1.32)


# Xhigh's gate sees its voltage while A is high and Xlow's while A is low with VDDL up
@pytest.mark.parametrize("cell, high, low, device", [("thin_pair_a1", 1.30, 1.25, "Xhigh"),
                                                     ("thin_pair_a0", 1.25, 1.30, "Xlow")])
def test_the_greatest_over_devices_and_states_is_picked_either_way(tmp_path, cell, high, low, device):
    done = run_bench(tmp_path, cell)
    found = printed(done)
    assert found["both_a1_thin_oxide_v"] == pytest.approx(high, abs=1e-3)
    assert found["both_a0_thin_oxide_v"] == pytest.approx(low, abs=1e-3)
    for name in ("ramp_thin_oxide_v", "thin_oxide_v", "thin_oxide_peak_v"):
        assert found[name] == pytest.approx(1.30, abs=1e-3)
    assert re.search(rf"(?m)^stress: thin_oxide_v 1\.3000 V on {device} ", done.stderr), done.stderr


def test_a_cell_without_a_thin_device_fails(tmp_path):
    done = run_bench(tmp_path, "thick_only")
    assert done.returncode != 0 and "thick_only has no thin-oxide device" in done.stderr
    assert done.stdout == ""
