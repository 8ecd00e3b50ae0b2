import importlib.util
import re
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
BENCH = ROOT / "benches" / "vddl_min.py"
sys.path.insert(0, str(ROOT / "study"))

import bench_run  # noqa: E402
import size_shifters  # noqa: E402

spec = importlib.util.spec_from_file_location("vddl_min", BENCH)
vddl_min = importlib.util.module_from_spec(spec)
spec.loader.exec_module(vddl_min)

SF = "sf_1p08V_3p60V_m40C"
RESOLUTION = (vddl_min.TOP - vddl_min.BOTTOM) / 2 ** vddl_min.STEPS


# SEARCH

def threshold(edge, calls):
    def flips(vddl):
        calls.append(vddl)
        return vddl >= edge
    return flips


@pytest.mark.parametrize("edge", [0.401, 0.75, 0.9312, 1.3195])
def test_search_lands_within_one_step_above_the_edge(edge):
    calls = []
    found = vddl_min.search(threshold(edge, calls))
    assert edge <= found <= edge + RESOLUTION
    assert calls[0] == vddl_min.TOP
    assert len(calls) == 1 + vddl_min.STEPS


def test_a_cell_that_flips_only_past_the_top_is_no_flip():
    calls = []
    assert vddl_min.search(threshold(vddl_min.TOP + 0.001, calls)) is None
    assert calls == [vddl_min.TOP]


def test_a_cell_that_flips_everywhere_reports_the_bottom_step():
    found = vddl_min.search(lambda vddl: True)
    assert vddl_min.BOTTOM < found <= vddl_min.BOTTOM + RESOLUTION


# JUDGEMENT OF ONE RUN

GOOD = {"vddh": 3.6, "y_before": 0.0, "y_rise": 3.6, "y_fall": 0.0}


def test_settled_edges_pass():
    assert vddl_min.judge(GOOD)
    assert vddl_min.judge(dict(GOOD, y_before=0.36, y_rise=3.24, y_fall=0.36))


@pytest.mark.parametrize("name, value", [("y_before", 0.3601), ("y_rise", 3.2399), ("y_fall", 0.3601)])
def test_a_sample_just_past_its_limit_fails(name, value):
    assert not vddl_min.judge(dict(GOOD, **{name: value}))


def test_swapped_edges_fail():
    assert not vddl_min.judge(dict(GOOD, y_before=3.6, y_rise=0.0, y_fall=3.6))


LOG = """
vddh                =  3.600000e+00
y_before            =  4.928570e-10
y_rise              =  3.600000e+00
y_fall              =  4.931262e-10
"""


def test_a_clean_log_is_read():
    assert vddl_min.measured(LOG) == {"vddh": 3.6, "y_before": 4.92857e-10, "y_rise": 3.6, "y_fall": 4.931262e-10}


@pytest.mark.parametrize("log", [
    LOG.replace("y_rise              =  3.600000e+00\n", ""),
    LOG.replace("3.600000e+00\ny_before", "garbled\ny_before"),
    LOG + "y_fall              =  1.0\n",
    LOG + "Error: no such vector y\n",
    LOG + "doAnalyses: TRAN:  Timestep too small; time = 4e-08\n",
    "",
])
def test_a_missing_or_garbled_log_fails(log):
    with pytest.raises(vddl_min.Failed):
        vddl_min.measured(log)


# THE COMMAND

def run_bench(tmp_path, cell, netlist, corner=SF):
    return bench_run.run(BENCH, tmp_path, cell, netlist, corner)


def test_a_missing_netlist_fails(tmp_path):
    done = run_bench(tmp_path, "ls_lh_cc_x1", tmp_path / "absent.spice")
    assert done.returncode != 0 and "no netlist file" in done.stderr
    assert "vddl_min =" not in done.stdout


def test_a_netlist_without_the_cell_fails(tmp_path):
    netlist = tmp_path / "other.spice"
    netlist.write_text((ROOT / "cells" / "hv_inv_x1.spice").read_text())
    done = run_bench(tmp_path, "ls_lh_cc_x1", netlist)
    assert done.returncode != 0 and "no .subckt ls_lh_cc_x1" in done.stderr


def test_a_cell_with_other_ports_fails(tmp_path):
    netlist = tmp_path / "ports.spice"
    netlist.write_text((ROOT / "cells" / "ls_lh_cc_x1.spice").read_text().replace("A Y VDDH VDDL VSS", "A Y VDDH VSS"))
    done = run_bench(tmp_path, "ls_lh_cc_x1", netlist)
    assert done.returncode != 0 and "has ports" in done.stderr


def test_a_garbled_netlist_fails(tmp_path):
    netlist = tmp_path / "garbled.spice"
    text = (ROOT / "cells" / "ls_lh_cc_x1.spice").read_text()
    garbled = text.replace("Xm2 Q_N A VSS VSS sg13_hv_nmos", "Xm2 Q_N A VSS VSS sg13_hv_nmoz")
    assert garbled != text
    netlist.write_text(garbled)
    done = run_bench(tmp_path, "ls_lh_cc_x1", netlist)
    assert done.returncode != 0
    assert "vddl_min =" not in done.stdout


def test_a_cell_that_does_not_flip_at_the_top_prints_no_number(tmp_path):
    text = (ROOT / "cells" / "ls_lh_cc_x1.spice").read_text()
    weak = size_shifters.resized(text, {"m2": 0.30})
    netlist = tmp_path / "weak.spice"
    netlist.write_text(weak)
    done = run_bench(tmp_path, "ls_lh_cc_x1", netlist)
    assert done.returncode == 0, done.stderr
    assert done.stdout == "flips_at_top = 0\n"
    assert len(list((tmp_path / "run").glob("*.sp"))) == 1


# Two more runs on either side of the figure: the cell flips 2 mV above it and not 2 mV below, so
# neither the sense of the search nor the edges it samples are swapped.
def test_the_figure_is_the_edge_between_two_more_runs(tmp_path, monkeypatch):
    netlist = ROOT / "cells" / "ls_lh_cc_x1.spice"
    done = run_bench(tmp_path, "ls_lh_cc_x1", netlist)
    assert done.returncode == 0, done.stderr
    printed = dict(re.findall(r"(?m)^(\w+) = (\S+)$", done.stdout))
    assert printed["flips_at_top"] == "1"
    found = float(printed["vddl_min"])
    assert vddl_min.BOTTOM < found < vddl_min.TOP

    header = tmp_path / "header.spice"
    nodes = vddl_min.ports(netlist, "ls_lh_cc_x1")
    check = tmp_path / "check"
    check.mkdir()
    monkeypatch.setenv("SPICE_USERINIT_DIR", str(tmp_path / "spiceinit"))
    above = vddl_min.simulate("ls_lh_cc_x1", nodes, header, netlist, check, found + 0.002, 1)
    below = vddl_min.simulate("ls_lh_cc_x1", nodes, header, netlist, check, found - 0.002, 2)
    assert vddl_min.judge(above)
    assert not vddl_min.judge(below)


def test_a_bench_may_take_fewer_ports_where_it_names_them(tmp_path):
    netlist = tmp_path / "inverter.spice"
    netlist.write_text(".subckt nokit_inv Y A VDDL VSS\n.ends nokit_inv\n")
    assert vddl_min.ports(netlist, "nokit_inv", {"A", "Y", "VDDL", "VSS"}) == ["Y", "A", "VDDL", "0"]
    with pytest.raises(vddl_min.Failed):
        vddl_min.ports(netlist, "nokit_inv")
    with pytest.raises(vddl_min.Failed):
        vddl_min.ports(netlist, "nokit_inv", {"A", "Y", "VDDH", "VSS"})
