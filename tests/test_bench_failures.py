import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "study"))

import bench_run  # noqa: E402

SCHEMATIC = ROOT / "cells" / "ls_lh_cc_x1.spice"
BENCHES = ["trip_point.py", "supply_states.py", "stress.py"]
TYP = "typ_1p20V_3p30V_25C"


def run(bench, tmp_path, netlist):
    return bench_run.run(ROOT / "benches" / bench, tmp_path, "ls_lh_cc_x1", netlist, TYP)


# Each bench fails on a netlist it cannot use, and prints no figure

@pytest.mark.parametrize("bench", BENCHES)
def test_a_missing_netlist_fails(bench, tmp_path):
    done = run(bench, tmp_path, tmp_path / "absent.spice")
    assert done.returncode != 0 and "no netlist file" in done.stderr
    assert done.stdout == ""


@pytest.mark.parametrize("bench", BENCHES)
def test_a_netlist_without_the_cell_fails(bench, tmp_path):
    done = run(bench, tmp_path, ROOT / "tests" / "cases" / "edges" / "stuck_low.spice")
    assert done.returncode != 0 and "no .subckt ls_lh_cc_x1" in done.stderr
    assert done.stdout == ""


@pytest.mark.parametrize("bench", BENCHES)
def test_a_garbled_netlist_fails(bench, tmp_path):
    netlist = tmp_path / "garbled.spice"
    netlist.write_text(SCHEMATIC.read_text().replace("sg13_hv_nmos", "sg13_hv_nmoz"))
    done = run(bench, tmp_path, netlist)
    assert done.returncode != 0 and "sg13_hv_nmoz" in done.stderr
    assert done.stdout == ""
