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

def currents(cell, ports, folder):
    """The current that each bench port's source delivers into the wrapped stand-in."""
    name, path, outer = rivals.wrapper(cell, ports, FAKES[cell], folder, rivals.KIT[cell].get("substrate"))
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


def expected(cell):
    found = {}
    for port, bench in INTENDED[cell].items():
        found[bench] = found.get(bench, 0.0) + VOLTS[bench] / OHMS[port]
    return found


@pytest.mark.parametrize("cell", list(rivals.KIT))
def test_each_bench_port_lands_on_its_kit_port(cell, tmp_path):
    found = currents(cell, rivals.KIT[cell]["ports"], tmp_path)
    assert found == pytest.approx(expected(cell), rel=1e-4)


@pytest.mark.parametrize("cell", list(rivals.KIT))
def test_a_swapped_port_is_seen(cell, tmp_path):
    ports = dict(rivals.KIT[cell]["ports"])
    first, second = SWAPS[cell]
    ports[first], ports[second] = ports[second], ports[first]
    assert currents(cell, ports, tmp_path) != pytest.approx(expected(cell), rel=1e-4)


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
