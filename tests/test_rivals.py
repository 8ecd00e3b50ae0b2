import math
import re
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "rivals"
sys.path.insert(0, str(ROOT / "study"))
sys.path.insert(0, str(ROOT / "char"))

import kit  # noqa: E402
import rivals  # noqa: E402
from spice import Failed  # noqa: E402

TYP = "typ_1p20V_3p30V_25C"
FAKES = {"sg13g2_LevelUp": CASES / "sg13g2_io.spi", "sg13g2_LevelDown": CASES / "sg13g2_io.spi",
         "sg13g2_inv_1": CASES / "sg13g2_stdcell.spice"}

# The stand-ins' resistors to ground, by kit port, and where each kit port belongs on the bench
OHMS = {"vdd": 1e3, "iovdd": 2e3, "vss": 3e3, "iovss": 4e3, "i": 5e3, "pad": 5e3, "a": 5e3, "o": 7e3, "core": 7e3,
        "y": 7e3, "sub!": 11e3}
INTENDED = {
    "sg13g2_LevelUp": {"vdd": "VDDL", "iovdd": "VDDH", "vss": "VSS", "i": "A", "o": "Y"},
    "sg13g2_LevelDown": {"vdd": "VDDL", "vss": "VSS", "iovdd": "VDDH", "iovss": "VSS", "pad": "A", "core": "Y",
                         "sub!": "VSS"},
    "sg13g2_inv_1": {"y": "Y", "a": "A", "vdd": "VDDL", "vss": "VSS"},
}
VOLTS = {"A": 1.0, "Y": 2.0, "VDDH": 3.0, "VDDL": 4.0, "VSS": 5.0}
SWAPS = {"sg13g2_LevelUp": ("vdd", "iovdd"), "sg13g2_LevelDown": ("pad", "core"), "sg13g2_inv_1": ("A", "Y")}


# WRAPPERS

def currents(entry, ports, folder, flat):
    """The current that each bench port's source delivers into the wrapped stand-in."""
    cell, spec = rivals.kit_cell(entry), rivals.KIT[entry]
    unused = [port for port in rivals.PORTS if port not in ports.values()] if flat else spec.get("open", ())
    name, path, outer = rivals.wrapper(cell, ports, FAKES[cell], folder, spec.get("substrate"), unused, flat,
                                       spec.get("stages", 1))
    lines = [f"* {cell} ports", f'.include "{path}"']
    lines += [f"V{port} {port} 0 {VOLTS[port]}" for port in outer]
    lines += [f"Xdut {' '.join(outer)} {name}", ".control", "op"]
    lines += [f"print i(v{port})" for port in outer]
    lines += ["quit", ".endc", ".end", ""]
    (Path(folder) / "ports.sp").write_text("\n".join(lines))
    done = subprocess.run(["ngspice", "-b", "ports.sp"], cwd=folder, capture_output=True, text=True)
    found = {}
    for port in outer:
        value = re.findall(rf"(?im)^\s*i\(v{port}\)\s*=\s*(\S+)", done.stdout)
        assert len(value) == 1, done.stdout + done.stderr
        found[port] = -float(value[0])
    return found


# An open port draws nothing; the flat wrapper ties sub! to ground, so its stand-in resistor has 0 V across it.
# In a chain, A lands on the first stage only and Y on the last only; the nodes between draw from no port.
def expected(entry, flat):
    cell = rivals.kit_cell(entry)
    stages = rivals.KIT[entry].get("stages", 1)
    outer = rivals.PORTS if flat else {*INTENDED[cell].values(), *rivals.KIT[entry].get("open", ())}
    found = {port: 0.0 for port in rivals.PORTS if port in outer}
    for stage in range(stages):
        for port, bench in INTENDED[cell].items():
            between = (bench == "A" and stage > 0) or (bench == "Y" and stage < stages - 1)
            if not (flat and port == "sub!") and not between:
                found[bench] += VOLTS[bench] / OHMS[port]
    return found


@pytest.mark.parametrize("flat", [False, True])
@pytest.mark.parametrize("entry", list(rivals.KIT))
def test_each_bench_port_lands_on_its_kit_port(entry, flat, tmp_path):
    found = currents(entry, rivals.KIT[entry]["ports"], tmp_path, flat)
    assert found == pytest.approx(expected(entry, flat), rel=1e-4)


@pytest.mark.parametrize("flat", [False, True])
@pytest.mark.parametrize("entry", list(rivals.KIT))
def test_a_swapped_port_is_seen(entry, flat, tmp_path):
    ports = dict(rivals.KIT[entry]["ports"])
    first, second = SWAPS[rivals.kit_cell(entry)]
    ports[first], ports[second] = ports[second], ports[first]
    assert currents(entry, ports, tmp_path, flat) != pytest.approx(expected(entry, flat), rel=1e-4)


# OUTPUT EDGES

def hand_run(energy_numpy=1.0):
    """Two input edges by hand: the rise 0.1 ns, the fall 0.3 ns, VDDL passing 10 fC on the rise."""
    run = {}
    for edge, delay, t_half, charge in (("r", 0.1e-9, 1.05e-9, 10e-15), ("f", 0.3e-9, 13.15e-9, 0.0)):
        run[edge] = {"delay": delay, "t_half": t_half, "window": (t_half - 0.25e-9, t_half + 3e-9),
                     "charges": {"vvddl": (charge, charge * energy_numpy)}}
    return run


def test_an_inverter_rises_on_the_input_fall():
    entry = rivals.KIT["sg13g2_inv_1"]["entry"]
    statics = {False: {"VDDL": 0.0}, True: {"VDDL": 0.0}}
    found = rivals.edges("sg13g2_inv_1", entry, kit.corners()[TYP], hand_run(), statics)
    assert found["fall"]["delay"] == 0.1e-9 and found["rise"]["delay"] == 0.3e-9
    assert found["fall"]["energy"] == {"VDDL": pytest.approx(12e-15)}


def test_integrals_apart_fail():
    entry = rivals.KIT["sg13g2_inv_1"]["entry"]
    statics = {False: {"VDDL": 0.0}, True: {"VDDL": 0.0}}
    with pytest.raises(Failed, match="numpy"):
        rivals.edges("sg13g2_inv_1", entry, kit.corners()[TYP], hand_run(1.02), statics)


# MISSING FILES

def test_a_missing_netlist_fails_naming_it(tmp_path):
    with pytest.raises(Failed, match=r"ls_lh_cc_x1\.spice"):
        rivals.plan("ls_lh_cc_x1", kit.corners()[TYP], tmp_path / "runs", extracted=tmp_path)


def test_a_missing_kit_netlist_fails_naming_it(tmp_path):
    with pytest.raises(Failed, match=re.escape(str(tmp_path / "sg13g2_io.spi"))):
        rivals.wrapper("sg13g2_LevelUp", rivals.KIT["sg13g2_LevelUp"]["ports"], tmp_path / "sg13g2_io.spi", tmp_path)


def test_a_missing_lef_fails_naming_it(tmp_path):
    with pytest.raises(Failed, match=r"ls_lh_cc_x1\.lef"):
        rivals.area("ls_lh_cc_x1", tmp_path)
    with pytest.raises(Failed, match=re.escape(str(tmp_path / "sg13g2_io.lef"))):
        rivals.kit_area(tmp_path / "sg13g2_io.lef", "sg13g2_LevelUp")


def test_a_cell_the_kit_lef_lacks_has_no_area():
    assert rivals.kit_area(CASES / "kit.lef", "sg13g2_LevelUp") == rivals.NOT_IN_LEF
    assert rivals.kit_area(CASES / "kit.lef", "sg13g2_inv_1") == pytest.approx(1.44 * 3.78)


# SWITCHING ENERGY RATIO

def test_r_se_at_typ_is_vddl_over_vddh_squared():
    assert rivals.r_se(kit.corners()[TYP]) == pytest.approx(1.2 ** 2 / 3.3 ** 2)
    assert rivals.r_se(kit.corners()[TYP]) == pytest.approx(0.1322, abs=5e-5)


# OXIDE STRESS

def test_the_inverter_driven_from_vddh_sees_vddh_on_its_thin_gate(tmp_path, monkeypatch):
    for name, value in kit.environment(tmp_path / "spiceinit").items():
        monkeypatch.setenv(name, value)
    corner = kit.corners()[TYP]
    assert corner["vdd"] == 3.3
    *_, oxide = rivals.plan("sg13g2_inv_1_from_vddh", corner, tmp_path / "runs")
    found = rivals.oxide_stress(oxide)
    assert found["thin_oxide_v"][0] == pytest.approx(3.3, abs=3e-3)
    assert found["thin_oxide_v"][1] == "XN0 (sg13_lv_nmos)"
    assert rivals.oxide_cells(found)["thin_oxide_v"] == "3.3000"


def test_an_entry_without_a_thin_device_reads_none(tmp_path):
    oxide = ("sg13g2_inv_1", tmp_path / "header.spice", FAKES["sg13g2_inv_1"], tmp_path, "vddl")
    assert rivals.oxide_cells(rivals.oxide_stress(oxide)) == {"thin_oxide_v": "none", "thin_oxide_peak_v": "none"}


PEAK = (1.2, "X5 (sg13_lv_nmos)", "source", "edges")


@pytest.mark.parametrize("held", [None, (math.nan, "X5 (sg13_lv_nmos)", "source", "both_a1"), ("1.2", "X5", "source"),
                                  1.2])
def test_a_missing_or_garbled_stress_figure_fails(held):
    found = {"thin_oxide_peak_v": PEAK} if held is None else {"thin_oxide_v": held, "thin_oxide_peak_v": PEAK}
    with pytest.raises(Failed, match="thin_oxide_v"):
        rivals.oxide_cells(found)


def test_a_chain_of_two_puts_the_first_output_on_the_second_input():
    ports = {"Y": "Y", "A": "A", "VDD": "VDDL", "VSS": "VSS"}
    assert rivals.chained(ports, 2) == [{"Y": "S1", "A": "A", "VDD": "VDDL", "VSS": "VSS"},
                                        {"Y": "Y", "A": "S1", "VDD": "VDDL", "VSS": "VSS"}]
    assert rivals.chained(ports, 1) == [ports]


def test_a_chain_of_no_stage_fails(tmp_path):
    with pytest.raises(Failed, match="0 stages"):
        rivals.wrapper("sg13g2_inv_1", rivals.KIT["sg13g2_inv_1"]["ports"], FAKES["sg13g2_inv_1"], tmp_path, stages=0)


def test_the_chain_reads_twice_the_kit_cells_area():
    single, double = rivals.area("sg13g2_inv_1"), rivals.area("sg13g2_inv_1_x2_from_vddh")
    assert double == pytest.approx(2 * single)


def test_two_inverters_driven_from_vddh_see_vddh_on_the_first_ones_thin_gate(tmp_path, monkeypatch):
    for name, value in kit.environment(tmp_path / "spiceinit").items():
        monkeypatch.setenv(name, value)
    corner = kit.corners()[TYP]
    *_, oxide = rivals.plan("sg13g2_inv_1_x2_from_vddh", corner, tmp_path / "runs")
    found = rivals.oxide_stress(oxide)
    assert found["thin_oxide_v"][0] == pytest.approx(3.3, abs=3e-3)
    assert found["thin_oxide_v"][1].endswith("_0 (sg13_lv_nmos)")
