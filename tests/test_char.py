import math
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "char"
IDEAL = CASES / "ideal_gate.spice"
SHIFTER = "ls_lh_cc_x1"
EXTRACTED = ROOT / "build" / "extracted" / f"{SHIFTER}.spice"
sys.path.insert(0, str(ROOT / "char"))
sys.path.insert(0, str(ROOT / "study"))

import characterise  # noqa: E402
import kit  # noqa: E402
import spice  # noqa: E402
from spice import Failed  # noqa: E402

TYP = "typ_1p20V_3p30V_25C"
FJ = 1e-15
VDDH = float(kit.corners()[TYP]["vdd"])
VDDL = float(kit.corners()[TYP]["params"]["vddl"])

# ideal_gate.spice's defaults
R_UP = 100e3
R_DOWN = 75e3
C_INT = 10e-15
C_PIN = 5e-15
# The leak passes some 4 fJ over a rising window, so that static current taken off by the wrong state
# fails the energy checks.
R_LEAK = 1e6

IDEAL_CELLS = """
[grid]
slews_ns = [0.02, 0.15]
loads_pf = [0.002, 0.004]
capacitance_at = [1, 0]

[[cell]]
name = "ideal_gate"
supplies = ["VDDH", "VDDL"]
inputs = { A = "VDDL" }
outputs = { Y = { function = "A", power = "VDDH" } }
tail_ns = 3.0
"""


# RUNS

@pytest.fixture(scope="module")
def typ(tmp_path_factory):
    folder = tmp_path_factory.mktemp("typ")
    corner = kit.corners()[TYP]
    header = folder / "header.spice"
    header.write_text(kit.header(corner))
    environment = kit.environment(folder / "spiceinit")
    with pytest.MonkeyPatch.context() as patch:
        for name in ("SPICE_USERINIT_DIR", "OPENBLAS_NUM_THREADS"):
            patch.setenv(name, environment[name])
        yield corner, header


def statics(typ, cell, entry, netlist, folder):
    corner, header = typ
    nodes = characterise.ports(netlist, cell)
    (pin, supply), = entry["inputs"].items()
    high = characterise.supply_volts(corner, entry["supplies"])[supply]
    jobs = [(cell, entry, corner, header, netlist, nodes, {pin: level}, Path(folder) / f"static_{int(state)}")
            for state, level in ((False, 0.0), (True, high))]
    with ThreadPoolExecutor(2) as pool:
        return dict(zip((False, True), pool.map(characterise.static, jobs)))


def points(typ, cell, entries, netlist, pairs, folder):
    """One run for each (entry, slew, load); each gets its own folder."""
    corner, header = typ
    nodes = characterise.ports(netlist, cell)
    jobs = [(cell, entry, corner, header, netlist, nodes, slew, load, Path(folder) / f"run{k}")
            for k, (entry, (slew, load)) in enumerate(zip(entries, pairs))]
    with ThreadPoolExecutor(len(jobs)) as pool:
        return list(pool.map(characterise.point, jobs))


def energies(run, static, volts):
    """Edge energy of each supply on each input edge, static current taken off by state, in fJ."""
    found = {}
    for edge, before, after in (("r", False, True), ("f", True, False)):
        for name, value in volts.items():
            measured, _ = run[edge]["charges"][f"v{name.lower()}"]
            found[name, edge] = characterise.edge_energy(measured, value, static[before][name], static[after][name],
                                                         run[edge]["window"], run[edge]["t_half"]) / FJ
    return found


def moved(first, second):
    """The largest change from first to second: a share of the energy, or fJ where it is under 1 fJ."""
    share = max((abs(second[key] - value) / abs(value) for key, value in first.items() if abs(value) >= 1.0), default=0.0)
    tiny = max((abs(second[key] - value) for key, value in first.items() if abs(value) < 1.0), default=0.0)
    return share, tiny


# AN IDEAL GATE BY HAND

@pytest.fixture(scope="module")
def ideal(typ, tmp_path_factory):
    folder = tmp_path_factory.mktemp("ideal")
    (folder / "cells.toml").write_text(IDEAL_CELLS)
    grid, cells = characterise.load_cells(folder / "cells.toml")
    entry = cells["ideal_gate"]
    keys = [(i, j) for i in range(len(grid["slews_ns"])) for j in range(len(grid["loads_pf"]))]
    pairs = [(grid["slews_ns"][i], grid["loads_pf"][j]) for i, j in keys]
    static = statics(typ, "ideal_gate", entry, IDEAL, folder)
    results = dict(zip(keys, points(typ, "ideal_gate", [entry] * len(keys), IDEAL, pairs, folder)))
    figures = characterise.tables("ideal_gate", entry, typ[0], grid, results, static)
    return grid, results, static, figures


def test_ideal_gate_edge_energy_is_the_charge_its_switches_pass(ideal):
    grid, results, static, figures = ideal
    assert figures["volts"] == {"VDDH": VDDH, "VDDL": VDDL}
    load = grid["loads_pf"][1] * 1e-12
    found = energies(results[(0, 1)], static, {"VDDH": VDDH, "VDDL": VDDL})
    assert found["VDDH", "r"] == pytest.approx(load * VDDH ** 2 / FJ, rel=0.02)
    assert found["VDDL", "r"] == pytest.approx(C_INT * VDDL ** 2 / FJ, rel=0.02)
    assert abs(found["VDDH", "f"]) < 0.1 and abs(found["VDDL", "f"]) < 0.1


def test_ideal_gate_internal_energy_tables(ideal):
    grid, _, _, figures = ideal
    energy = figures["energy"]
    for i in range(len(grid["slews_ns"])):
        for j in range(len(grid["loads_pf"])):
            assert abs(energy["rise"]["VDDH"][i][j]) < 0.2e-3
            assert energy["rise"]["VDDL"][i][j] == pytest.approx(C_INT * VDDL ** 2 * 1e12, rel=0.02)
            assert abs(energy["fall"]["VDDH"][i][j]) < 0.1e-3 and abs(energy["fall"]["VDDL"][i][j]) < 0.1e-3


def test_ideal_gate_delay_is_one_pole_from_the_switch(ideal):
    grid, _, _, figures = ideal
    assert figures["sense"] == "positive_unate"
    for i in range(len(grid["slews_ns"])):
        for j, load in enumerate(grid["loads_pf"]):
            tau_ns = load * 1e-12 * math.log(2) * 1e9
            assert figures["delay"]["rise"][i][j] == pytest.approx(R_UP * tau_ns, rel=0.02)
            assert figures["delay"]["fall"][i][j] == pytest.approx(R_DOWN * tau_ns, rel=0.02)


def test_ideal_gate_pin_capacitance_is_its_capacitor(ideal):
    _, _, _, figures = ideal
    assert figures["capacitance"]["rise"] == pytest.approx(C_PIN * 1e12, rel=0.03)
    assert figures["capacitance"]["fall"] == pytest.approx(C_PIN * 1e12, rel=0.03)


def test_ideal_gate_leaks_through_its_resistor_while_a_is_high(ideal):
    _, _, _, figures = ideal
    leakage = figures["leakage"]
    assert leakage[True]["VDDL"] == pytest.approx(VDDL ** 2 / R_LEAK * 1e12, rel=0.01)
    assert leakage[True]["VDDH"] < 1.0
    assert leakage[False]["VDDH"] < 1.0 and leakage[False]["VDDL"] < 1.0
    assert figures["worst_leakage"][0] is True


# THE SHIFTER'S ENERGY WINDOW

@pytest.fixture(scope="module")
def shifter(typ, tmp_path_factory):
    if not EXTRACTED.is_file():
        pytest.fail(f"no extracted netlist {EXTRACTED}: run `make extract CELL={SHIFTER}`")
    grid, cells = characterise.load_cells()
    entry = cells[SHIFTER]
    return grid, entry, statics(typ, SHIFTER, entry, EXTRACTED, tmp_path_factory.mktemp("shifter"))


# A doubled tail does not fit inside the hold before the next edge, so both runs get twice the hold.
def test_doubling_the_tail_moves_the_energy_under_one_percent(typ, shifter, tmp_path, monkeypatch):
    grid, entry, static = shifter
    monkeypatch.setattr(spice, "HOLD_NS", 2 * spice.HOLD_NS)
    middle = (grid["slews_ns"][len(grid["slews_ns"]) // 2], grid["loads_pf"][len(grid["loads_pf"]) // 2])
    longer = dict(entry, tail_ns=2 * entry["tail_ns"])
    first, second = points(typ, SHIFTER, [entry, longer], EXTRACTED, [middle, middle], tmp_path)
    assert second["r"]["window"][1] - first["r"]["window"][1] == pytest.approx(entry["tail_ns"] * 1e-9, rel=1e-3)
    volts = {"VDDH": VDDH, "VDDL": VDDL}
    share, tiny = moved(energies(first, static, volts), energies(second, static, volts))
    assert share < 0.01 and tiny < 0.01


def test_opening_earlier_moves_the_energy_under_one_percent(typ, shifter, tmp_path, monkeypatch):
    grid, entry, static = shifter
    slowest = (max(grid["slews_ns"]), grid["loads_pf"][0])
    usual = spice.OPEN_EARLY_NS
    first, = points(typ, SHIFTER, [entry], EXTRACTED, [slowest], tmp_path / "usual")
    monkeypatch.setattr(spice, "OPEN_EARLY_NS", 3 * usual)
    second, = points(typ, SHIFTER, [entry], EXTRACTED, [slowest], tmp_path / "early")
    assert first["r"]["window"][0] - second["r"]["window"][0] == pytest.approx(2 * usual * 1e-9, rel=1e-3)
    volts = {"VDDH": VDDH, "VDDL": VDDL}
    share, tiny = moved(energies(first, static, volts), energies(second, static, volts))
    assert share < 0.01 and tiny < 0.01


# AGREEMENT OF THE TWO INTEGRALS

@pytest.mark.parametrize("first, second, agrees", [
    (100.0, 99.01, True),
    (100.0, 98.99, False),
    (0.5, 0.509, True),
    (0.5, 0.511, False),
])
def test_agree_at_the_limits_either_way(first, second, agrees):
    assert characterise.agree(first * FJ, second * FJ) is agrees
    assert characterise.agree(second * FJ, first * FJ) is agrees


# WORST STATE

def test_worst_state_is_the_greater_total_in_either_order():
    low = (False, {"VDDH": 3.0, "VDDL": 2.0})
    high = (True, {"VDDH": 1.0, "VDDL": 5.0})
    assert characterise.worst_state([low, high]) == high
    assert characterise.worst_state([high, low]) == high


def test_no_state_has_no_worst():
    with pytest.raises(Failed):
        characterise.worst_state([])


# SENSE

def test_sense_follows_the_function():
    assert characterise.sense("A", "A") == "positive_unate"
    assert characterise.sense("!A", "A") == "negative_unate"


@pytest.mark.parametrize("function", ["A | !A", "A & !A", "B"])
def test_a_function_blind_to_the_pin_or_naming_another_fails(function):
    with pytest.raises(Failed):
        characterise.sense(function, "A")


# FAILURES

LOG = """
No. of Data Rows : 12773
tin_r               =  1.125000e-09
tout_r              =  1.369965e-09
lo_r                =  1.346938e-09
hi_r                =  1.391480e-09
w0_r = 8.000000e-10
w1_r = 4.369965e-09
q_vpin_r            =  -1.22654e-14 from=  8.00000e-10 to=  4.36997e-09
q_vvddh_r           =  -3.75264e-14 from=  8.00000e-10 to=  4.36997e-09
q_vvddl_r           =  3.66258e-16 from=  8.00000e-10 to=  4.36997e-09
tin_f               =  1.337500e-08
tout_f              =  1.374849e-08
lo_f                =  1.376857e-08
hi_f                =  1.371993e-08
w0_f = 1.305000e-08
w1_f = 1.674849e-08
q_vpin_f            =  1.22642e-14 from=  1.30500e-08 to=  1.67485e-08
q_vvddh_f           =  -4.13103e-14 from=  1.30500e-08 to=  1.67485e-08
q_vvddl_f           =  -1.11926e-14 from=  1.30500e-08 to=  1.67485e-08
ngspice-45 done
"""
NAMES = [f"{what}_{edge}" for edge in "rf" for what in ("tin", "tout", "lo", "hi", "w0", "w1")]
NAMES += [f"q_{source}_{edge}" for edge in "rf" for source in ("vpin", "vvddh", "vvddl")]


def test_a_clean_log_is_read():
    found = spice.printed(LOG, NAMES)
    assert found["tout_r"] == 1.369965e-09 and found["w0_f"] == 1.305e-08 and found["q_vvddl_f"] == -1.11926e-14


@pytest.mark.parametrize("log", [
    LOG.replace("tout_r              =  1.369965e-09\n", ""),
    LOG.replace("1.369965e-09\n", "\n"),
    LOG + "q_vvddh_f           =  -4.13103e-14\n",
    LOG.replace("1.346938e-09", "1.34693B-09"),
    LOG.replace("w1_f = 1.674849e-08", "w1_f = nan"),
])
def test_a_missing_doubled_or_garbled_measure_fails(log):
    with pytest.raises(Failed):
        spice.printed(log, NAMES)


VECTORS = " time            v(a)            i(vvddh)\n"


def wrdata(path, rows):
    path.write_text(VECTORS + "".join(f" {row}\n" for row in rows))
    return path


def test_clean_vectors_are_read(tmp_path):
    data = spice.vectors(wrdata(tmp_path / "data.txt", ["0 0 0", "1e-09 0.6 -1e-06", "2e-09 1.2 0"]), 2e-9)
    assert list(data) == ["time", "v(a)", "i(vvddh)"] and data["i(vvddh)"][1] == -1e-06


@pytest.mark.parametrize("rows", [
    ["0 0 0", "1e-09 0.6 garbled", "2e-09 1.2 0"],
    ["0 0 0", "1e-09 0.6", "2e-09 1.2 0"],
    ["0 0 0", "1e-09 0.6 -1e-06", "1.9e-09 1.2 0"],
])
def test_unreadable_or_early_ending_vectors_fail(tmp_path, rows):
    with pytest.raises(Failed):
        spice.vectors(wrdata(tmp_path / "data.txt", rows), 2e-9)


def test_missing_vectors_fail(tmp_path):
    with pytest.raises(Failed, match="no vectors"):
        spice.vectors(tmp_path / "data.txt", 2e-9)


@pytest.mark.parametrize("netlist, model", [
    (".subckt ideal_gate A Y VDDH VDDL VSS\nX0 Y A VSS VSS sg13_hv_nmoz w=1u l=0.45u\n.ends ideal_gate\n",
     "sg13_hv_nmoz"),
    (IDEAL.read_text().replace("VDDH Y A VSS up", "VDDH Y A VSS no_such_switch"), "no_such_switch"),
], ids=["subckt", "switch_model"])
def test_a_missing_model_fails_naming_it(typ, tmp_path, netlist, model):
    corner, header = typ
    (tmp_path / "cell.spice").write_text(netlist)
    volts = characterise.supply_volts(corner, ["VDDH", "VDDL"])
    deck = spice.operating_point("ideal_gate", ["A", "Y", "VDDH", "VDDL", "VSS"], header, tmp_path / "cell.spice",
                                 volts, {"A": 0.0})
    with pytest.raises(Failed, match=model):
        spice.run(deck, tmp_path / "run", "static")


def test_ports_of_a_missing_netlist_fail_naming_the_cell(tmp_path):
    with pytest.raises(Failed, match=SHIFTER):
        characterise.ports(tmp_path / "absent.spice", SHIFTER)


def test_ports_of_a_netlist_without_the_cell_fail_naming_it():
    with pytest.raises(Failed, match=SHIFTER):
        characterise.ports(IDEAL, SHIFTER)


@pytest.mark.parametrize("text", [None, IDEAL_CELLS.replace("[grid]", "[grid"), IDEAL_CELLS.replace("tail_ns = 3.0", "")])
def test_a_missing_or_garbled_cells_table_fails(tmp_path, text):
    path = tmp_path / "cells.toml"
    if text is not None:
        path.write_text(text)
    with pytest.raises(Failed):
        characterise.load_cells(path)


def hand_results(off):
    """One grid point of the ideal gate by hand, with the numeric integral of one supply's edge scaled by off."""
    window = {"r": (0.8e-9, 4.2e-9), "f": (12.9e-9, 16.2e-9)}
    charge = {("vvddh", "r"): 4e-15 * VDDH, ("vvddl", "r"): C_INT * VDDL, ("vvddh", "f"): 2e-15, ("vvddl", "f"): 1e-15}
    results = {}
    for edge, sign, t_half in (("r", 1, 1.05e-9), ("f", -1, 13.15e-9)):
        charges = {"vpin": (sign * C_PIN * VDDL,) * 2}
        for source in ("vvddh", "vvddl"):
            charges[source] = (charge[source, edge], charge[source, edge] * off.get((source, edge), 1.0))
        results[edge] = {"delay": 1e-10, "slew": 2e-10, "t_half": t_half, "window": window[edge], "charges": charges}
    return {(0, 0): results}


HAND_GRID = {"slews_ns": [0.06], "loads_pf": [0.004], "capacitance_at": [0, 0]}
HAND_STATICS = {False: {"VDDH": 0.0, "VDDL": 0.0}, True: {"VDDH": 0.0, "VDDL": 0.0}}
HAND_ENTRY = {"supplies": ["VDDH", "VDDL"], "inputs": {"A": "VDDL"},
              "outputs": {"Y": {"function": "A", "power": "VDDH"}}, "tail_ns": 3.0}


def test_agreeing_integrals_make_tables():
    figures = characterise.tables("ideal_gate", HAND_ENTRY, kit.corners()[TYP], HAND_GRID, hand_results({}), HAND_STATICS)
    assert abs(figures["energy"]["rise"]["VDDH"][0][0]) < 1e-9
    assert figures["energy"]["rise"]["VDDL"][0][0] == pytest.approx(C_INT * VDDL ** 2 * 1e12, rel=1e-9)


@pytest.mark.parametrize("source", ["vvddh", "vvddl"])
@pytest.mark.parametrize("edge", ["r", "f"])
def test_integrals_two_percent_apart_fail(source, edge):
    results = hand_results({(source, edge): 1.02})
    with pytest.raises(Failed, match="numpy"):
        characterise.tables("ideal_gate", HAND_ENTRY, kit.corners()[TYP], HAND_GRID, results, HAND_STATICS)


def test_an_undefined_parameter_fails_naming_it(tmp_path):
    deck = "* a deck whose source names a parameter nobody defines\nV1 a 0 {nokit_supply}\nR1 a 0 1k\n.op\n.end\n"
    with pytest.raises(spice.Failed, match="(?i)undefined parameter"):
        spice.run(deck, tmp_path, "undefined")
