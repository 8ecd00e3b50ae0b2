import math
import re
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
import liberty  # noqa: E402
import specify  # noqa: E402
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
        return dict(zip(((False,), (True,)), pool.map(characterise.static, jobs)))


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
    for edge, before, after in (("r", (False,), (True,)), ("f", (True,), (False,))):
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
    case, = characterise.cases(entry)
    figures = characterise.tables("ideal_gate", entry, typ[0], grid, {case: results}, static)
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
    energy = figures["arcs"]["A"]["energy"]
    for i in range(len(grid["slews_ns"])):
        for j in range(len(grid["loads_pf"])):
            assert abs(energy["rise"]["VDDH"][i][j]) < 0.2e-3
            assert energy["rise"]["VDDL"][i][j] == pytest.approx(C_INT * VDDL ** 2 * 1e12, rel=0.02)
            assert abs(energy["fall"]["VDDH"][i][j]) < 0.1e-3 and abs(energy["fall"]["VDDL"][i][j]) < 0.1e-3


def test_ideal_gate_delay_is_one_pole_from_the_switch(ideal):
    grid, _, _, figures = ideal
    arc = figures["arcs"]["A"]
    assert arc["sense"] == "positive_unate"
    for i in range(len(grid["slews_ns"])):
        for j, load in enumerate(grid["loads_pf"]):
            tau_ns = load * 1e-12 * math.log(2) * 1e9
            assert arc["delay"]["rise"][i][j] == pytest.approx(R_UP * tau_ns, rel=0.02)
            assert arc["delay"]["fall"][i][j] == pytest.approx(R_DOWN * tau_ns, rel=0.02)


def test_ideal_gate_pin_capacitance_is_its_capacitor(ideal):
    _, _, _, figures = ideal
    assert figures["capacitance"]["A"]["rise"] == pytest.approx(C_PIN * 1e12, rel=0.03)
    assert figures["capacitance"]["A"]["fall"] == pytest.approx(C_PIN * 1e12, rel=0.03)


def test_ideal_gate_leaks_through_its_resistor_while_a_is_high(ideal):
    _, _, _, figures = ideal
    leakage = figures["leakage"]
    assert leakage[True,]["VDDL"] == pytest.approx(VDDL ** 2 / R_LEAK * 1e12, rel=0.01)
    assert leakage[True,]["VDDH"] < 1.0
    assert leakage[False,]["VDDH"] < 1.0 and leakage[False,]["VDDL"] < 1.0
    assert figures["worst_leakage"][0] == (True,)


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
    return {("A", (), True): {(0, 0): results}}


HAND_GRID = {"slews_ns": [0.06], "loads_pf": [0.004], "capacitance_at": [0, 0]}
HAND_STATICS = {(False,): {"VDDH": 0.0, "VDDL": 0.0}, (True,): {"VDDH": 0.0, "VDDL": 0.0}}
HAND_ENTRY = {"supplies": ["VDDH", "VDDL"], "inputs": {"A": "VDDL"},
              "outputs": {"Y": {"function": "A", "power": "VDDH"}}, "tail_ns": 3.0}


def test_agreeing_integrals_make_tables():
    figures = characterise.tables("ideal_gate", HAND_ENTRY, kit.corners()[TYP], HAND_GRID, hand_results({}), HAND_STATICS)
    energy = figures["arcs"]["A"]["energy"]
    assert abs(energy["rise"]["VDDH"][0][0]) < 1e-9
    assert energy["rise"]["VDDL"][0][0] == pytest.approx(C_INT * VDDL ** 2 * 1e12, rel=1e-9)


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


# LOAD INDEXES

GRID_CELLS = CASES / "grid_cells.toml"
OWN_LOADS = {"last": CASES / "own_loads_last.toml", "first": CASES / "own_loads_first.toml"}
X4 = "ls_lh_cc_x4"
X4_LOADS = [0.004, 0.016, 0.040, 0.100, 0.240]
GRID_LOADS = [0.001, 0.004, 0.010, 0.025, 0.060]
# liberty.library reads only the temperature and the two supplies of a corner.
CORNER = {"name": TYP, "temp": 25, "vdd": 3.3, "params": {"vddl": 1.2}}


def made_figures(grid, cells):
    """Figures of every cell with logic over its own loads, each entry telling its cell, pin, state, slew and
    load apart."""
    figures = {}
    for name, entry in cells.items():
        if "no_logic" in entry:
            continue
        if "tie" in entry:
            figures[name] = {"leakage": {supply: 1.5 + s for s, supply in enumerate(entry["supplies"])}}
            continue
        (_, spec), = entry["outputs"].items()
        seed = 1 + sum(map(ord, name)) % 11
        slews, loads = range(len(grid["slews_ns"])), range(len(liberty.loads_of(grid, entry)))

        def made(scale):
            return [[scale * seed * (1 + i) * (3 + 7 * j) / 17 for j in loads] for i in slews]

        leakage = {state: {supply: (seed + 5 * int("".join(str(int(level)) for level in state), 2)) / (3 + s)
                           for s, supply in enumerate(entry["supplies"])}
                   for state in characterise.states(entry)}
        found = {"arcs": {}, "hidden": {}, "capacitance": {}, "leakage": leakage,
                 "worst_leakage": characterise.worst_state(list(leakage.items()))}
        for pin, side, moves in characterise.cases(entry):
            order = 1 + list(entry["inputs"]).index(pin)
            if not moves:
                found["hidden"].setdefault(pin, []).append({"side": side, "energy": {
                    edge: {supply: [scale * seed * order * (1 + i) / (2 + s) for i in slews]
                           for s, supply in enumerate(entry["supplies"])}
                    for edge, scale in (("rise", 0.0005), ("fall", 0.0001))}})
                continue
            found["arcs"][pin] = {
                "side": side,
                "sense": characterise.sense(spec["function"], pin, side),
                "delay": {"rise": made(0.011 * order), "fall": made(0.013 * order)},
                "slew": {"rise": made(0.007 * order), "fall": made(0.005 * order)},
                "energy": {edge: {supply: made(scale * order / (2 + s)) for s, supply in enumerate(entry["supplies"])}
                           for edge, scale in (("rise", 0.0003), ("fall", -0.00002))}}
            found["capacitance"][pin] = {"rise": 0.005 * seed * order / 3, "fall": 0.005 * seed * order / 7}
        figures[name] = found
    return figures


def written(path):
    grid, cells = characterise.load_cells(path)
    figures = made_figures(grid, cells)
    areas = {name: 1.25 * (1 + sum(map(ord, name)) % 7) for name in cells}
    return grid, cells, figures, liberty.library(TYP, CORNER, grid, cells, figures, areas)


def blocks(text):
    """The header and each cell's text of a written library."""
    header, *cells = text.split("\n  cell (")
    return header, {block.split(")", 1)[0]: block for block in cells}


def templates(library, kind):
    found = {}
    for group in library.named(kind):
        assert group.args[0] not in found, f"{kind} {group.args[0]} is declared twice"
        found[group.args[0]] = [specify.numbers(group.complex[f"index_{n}"][0][0], f"index_{n}") for n in (1, 2)]
    return found


def table_names(library, cell):
    group, = (group for group in library.named("cell") if group.args == [cell])
    output, = (pin for pin in group.named("pin") if pin.attributes.get("direction") == "output")
    timing, = output.named("timing")
    delays = {table.args[0] for kind in ("cell_rise", "cell_fall", "rise_transition", "fall_transition")
              for table in timing.named(kind)}
    energies = {table.args[0] for power in output.named("internal_power") for kind in ("rise_power", "fall_power")
                for table in power.named(kind)}
    return delays, energies, float(output.attributes["max_capacitance"])


def test_cells_on_the_grid_write_the_text_they_wrote_before_own_loads():
    *_, text = written(GRID_CELLS)
    assert text == (CASES / "grid_cells.lib").read_text()


@pytest.mark.parametrize("order", OWN_LOADS)
def test_a_cell_with_its_own_loads_gets_its_own_templates(order):
    grid, _, _, text = written(OWN_LOADS[order])
    library = specify.parse(text)
    slews = grid["slews_ns"]
    assert templates(library, "lu_table_template") == {"delay_template": [slews, GRID_LOADS],
                                                       "delay_template_240ff": [slews, X4_LOADS]}
    assert templates(library, "power_lut_template") == {"energy_template": [slews, GRID_LOADS],
                                                        "energy_template_240ff": [slews, X4_LOADS]}
    assert table_names(library, X4) == ({"delay_template_240ff"}, {"energy_template_240ff"}, 0.24)
    for name in ("hv_inv_x1", "ls_lh_cc_x1"):
        assert table_names(library, name) == ({"delay_template"}, {"energy_template"}, 0.06)


def test_the_order_of_cells_changes_no_cell_text():
    last, first = (blocks(written(OWN_LOADS[order])[3]) for order in ("last", "first"))
    assert last[0] == first[0]
    assert last[1] == first[1]


def test_cells_on_the_grid_write_the_same_text_beside_a_cell_with_its_own_loads():
    _, grid_only = blocks((CASES / "grid_cells.lib").read_text())
    header, mixed = blocks(written(OWN_LOADS["last"])[3])
    for name in ("hv_inv_x1", "ls_lh_cc_x1"):
        assert mixed[name] == grid_only[name]
    assert header.startswith(blocks((CASES / "grid_cells.lib").read_text())[0])


def test_a_cell_without_loads_keeps_the_grid_loads():
    grid, cells = characterise.load_cells(OWN_LOADS["last"])
    assert "loads_pf" not in cells["ls_lh_cc_x1"]
    assert liberty.loads_of(grid, cells["ls_lh_cc_x1"]) == GRID_LOADS
    assert liberty.loads_of(grid, cells[X4]) == X4_LOADS


def test_cells_sharing_a_load_index_share_its_templates():
    grid, cells = characterise.load_cells(OWN_LOADS["last"])
    cells["ls_lh_cr_x4"] = dict(cells[X4])
    cells["hv_inv_x1"] = dict(cells["hv_inv_x1"], loads_pf=list(GRID_LOADS))
    assert liberty.templates(grid, cells) == {"": GRID_LOADS, "_240ff": X4_LOADS}
    text = liberty.library(TYP, CORNER, grid, cells, made_figures(grid, cells), dict.fromkeys(cells, 1.0))
    library = specify.parse(text)
    assert list(templates(library, "lu_table_template")) == ["delay_template", "delay_template_240ff"]
    assert table_names(library, "ls_lh_cr_x4")[:2] == ({"delay_template_240ff"}, {"energy_template_240ff"})
    assert table_names(library, "hv_inv_x1")[:2] == ({"delay_template"}, {"energy_template"})


# The x4 index has 0.004 and 0.016 pF at the same distance from 0.01 pF; specify.py takes the smaller.
@pytest.mark.parametrize("cell, column", [(X4, 0), ("ls_lh_cc_x1", 2)])
def test_specify_reads_each_cell_at_the_nearest_point_of_its_own_index(cell, column):
    grid, _, figures, text = written(OWN_LOADS["first"])
    library = specify.parse(text)
    group, = (group for group in library.named("cell") if group.args == [cell])
    output, = (pin for pin in group.named("pin") if pin.attributes.get("direction") == "output")
    timing, = output.named("timing")
    row = grid["slews_ns"].index(0.06)
    for kind, edge in (("cell_rise", "rise"), ("cell_fall", "fall")):
        picked = specify.entry(library, "own_loads_first", cell, timing, kind)
        assert picked == pytest.approx(figures[cell]["arcs"]["A"]["delay"][edge][row][column], rel=1e-5)


def test_tables_that_do_not_fit_the_cells_loads_fail():
    grid, cells = characterise.load_cells(OWN_LOADS["last"])
    figures = made_figures(grid, cells)
    cells[X4] = dict(cells[X4], loads_pf=X4_LOADS[:4])
    with pytest.raises(Failed, match=rf"{X4}: a table is not 5 slews by 4 loads"):
        liberty.library(TYP, CORNER, grid, cells, figures, dict.fromkeys(cells, 1.0))


def test_a_cell_with_logic_and_no_figures_fails_naming_it():
    grid, cells = characterise.load_cells(OWN_LOADS["last"])
    figures = made_figures(grid, cells)
    del figures[X4]
    with pytest.raises(Failed, match=rf"{X4}: no figures"):
        liberty.library(TYP, CORNER, grid, cells, figures, dict.fromkeys(cells, 1.0))


X4_LINE = "loads_pf = [0.004, 0.016, 0.040, 0.100, 0.240]"


@pytest.mark.parametrize("line", [
    "loads_pf = [0.004, 0.016, 0.100, 0.040, 0.240]",
    "loads_pf = [0.004, 0.016, 0.016, 0.100, 0.240]",
    "loads_pf = [0.240, 0.100, 0.040, 0.016, 0.004]",
    "loads_pf = []",
    'loads_pf = ["0.004", "0.016", "0.040", "0.100", "0.240"]',
    "loads_pf = [0.004, 0.016, 0.040, true, 0.240]",
    'loads_pf = "0.004, 0.016, 0.040, 0.100, 0.240"',
    "loads_pf = 0.240",
    "loads_pf = [0.0, 0.016, 0.040, 0.100, 0.240]",
    "loads_pf = [-0.004, 0.016, 0.040, 0.100, 0.240]",
    "loads_pf = [0.004, 0.016, 0.040, 0.100, inf]",
    "loads_pf = [nan, 0.016, 0.040, 0.100, 0.240]",
    "loads_pf = [[0.004], [0.016]]",
    X4_LINE + "\nslews_ns = [0.02, 0.06, 0.15, 0.40, 1.00]",
    X4_LINE + "\ncapacitance_at = [2, 0]",
], ids=["decreasing_pair", "repeated", "falling", "empty", "strings", "boolean", "one_string", "bare_number",
        "zero", "negative", "infinite", "not_a_number", "nested", "own_slews", "own_capacitance_point"])
def test_a_bad_load_index_fails_naming_the_file_and_cell(tmp_path, line):
    path = tmp_path / "cells.toml"
    path.write_text(OWN_LOADS["last"].read_text().replace(X4_LINE, line))
    with pytest.raises(Failed, match=rf"^{re.escape(str(path))}: {X4}: "):
        characterise.load_cells(path)


def test_a_capacitance_point_past_the_cells_loads_fails_naming_it(tmp_path):
    path = tmp_path / "cells.toml"
    text = OWN_LOADS["last"].read_text().replace("capacitance_at = [2, 0]", "capacitance_at = [2, 1]")
    path.write_text(text.replace(X4_LINE, "loads_pf = [0.004]"))
    with pytest.raises(Failed, match=rf"^{re.escape(str(path))}: {X4}: capacitance_at"):
        characterise.load_cells(path)
    path.write_text(text.replace(X4_LINE, "loads_pf = [0.004, 0.016]"))
    assert characterise.load_cells(path)[1][X4]["loads_pf"] == [0.004, 0.016]


@pytest.mark.parametrize("old, new", [
    ("loads_pf = [0.001, 0.004, 0.010, 0.025, 0.060]", "loads_pf = [0.001, 0.010, 0.004, 0.025, 0.060]"),
    ("slews_ns = [0.02, 0.06, 0.15, 0.40, 1.00]", "slews_ns = [0.02, 0.06, 0.15, 0.40, -1.00]"),
    ("capacitance_at = [2, 0]", "capacitance_at = [5, 0]"),
    ("capacitance_at = [2, 0]", "capacitance_at = [2.0, 0]"),
], ids=["loads", "slews", "capacitance_point", "capacitance_point_float"])
def test_a_bad_grid_fails_naming_it(tmp_path, old, new):
    path = tmp_path / "cells.toml"
    path.write_text(OWN_LOADS["last"].read_text().replace(old, new))
    with pytest.raises(Failed, match=rf"^{re.escape(str(path))}: \[grid\]"):
        characterise.load_cells(path)


def test_two_load_indexes_that_would_share_template_names_fail_naming_both(tmp_path):
    path = tmp_path / "cells.toml"
    text = OWN_LOADS["last"].read_text()
    path.write_text(text.replace('tail_ns = 2.0', 'tail_ns = 2.0\nloads_pf = [0.008, 0.016, 0.040, 0.100, 0.240]'))
    with pytest.raises(Failed, match=rf"^{re.escape(str(path))}: hv_inv_x1 and {X4} .* 0.24 pF"):
        characterise.load_cells(path)


# CHARACTERISING OVER OWN LOADS

def test_each_cell_runs_over_its_own_loads(typ, tmp_path, monkeypatch):
    corner, header = typ
    grid, cells = characterise.load_cells(OWN_LOADS["first"])
    cells = {name: entry for name, entry in cells.items() if name in (X4, "ls_lh_cc_x1")}
    for name in cells:
        (tmp_path / f"{name}.spice").write_text(f".subckt {name} A Y VDDH VDDL VSS\n.ends {name}\n")
    loads = {}

    def point(job):
        name, *_, load, folder, _ = job
        loads.setdefault(name, []).append(load)
        results = hand_results({})["A", (), True][(0, 0)]
        if folder.name == "s2_l0":
            results = {edge: dict(run, charges=dict(run["charges"], vpin=(2 * run["charges"]["vpin"][0],) * 2))
                       for edge, run in results.items()}
        return results

    monkeypatch.setattr(characterise, "point", point)
    monkeypatch.setattr(characterise, "static", lambda job: dict(HAND_STATICS[False,]))
    figures, count = characterise.characterise(cells, grid, corner, header, tmp_path, tmp_path / "runs", 1)
    slews = len(grid["slews_ns"])
    assert loads == {X4: X4_LOADS * slews, "ls_lh_cc_x1": GRID_LOADS * slews}
    assert count == 2 * (slews * 5 + 2)
    for name in cells:
        assert [len(line) for line in figures[name]["arcs"]["A"]["delay"]["rise"]] == [5] * slews
        assert figures[name]["capacitance"]["A"]["rise"] == pytest.approx(2 * C_PIN * 1e12)


def test_the_ideal_gate_runs_at_its_own_load(typ, tmp_path):
    corner, header = typ
    grid, cells = characterise.load_cells(CASES / "ideal_own_loads.toml")
    figures, count = characterise.characterise(cells, grid, corner, header, CASES, tmp_path, 1)
    assert count == 3
    tau_ns = 0.008e-12 * math.log(2) * 1e9
    delay = figures["ideal_gate"]["arcs"]["A"]["delay"]
    assert delay["rise"] == [[pytest.approx(R_UP * tau_ns, rel=0.02)]]
    assert delay["fall"] == [[pytest.approx(R_DOWN * tau_ns, rel=0.02)]]


# TIES

TIE_CELLS = CASES / "tie_cells.toml"
IDEAL_TIE = CASES / "ideal_tie.spice"
# ideal_tie.spice's defaults
R_TIE = 1e3
R_TIE_LEAK = 1e6
TIE_LINE = 'outputs = { HI = { function = "1", power = "VDDH" }, LO = { function = "0", power = "VDDH" } }'
IDEAL_TIE_CELLS = """
[grid]
slews_ns = [0.06]
loads_pf = [0.002]
capacitance_at = [0, 0]

[[cell]]
name = "ideal_tie"
supplies = ["VDDH"]
outputs = { HI = { function = "1", power = "VDDH" }, LO = { function = "0", power = "VDDH" } }
tie = "an ideal tie"
"""


def test_a_tie_entry_loads():
    _, cells = characterise.load_cells(TIE_CELLS)
    assert cells["hv_tie"]["outputs"] == {"HI": {"function": "1", "power": "VDDH"},
                                          "LO": {"function": "0", "power": "VDDH"}}
    assert "inputs" not in cells["hv_tie"] and "tail_ns" not in cells["hv_tie"]


@pytest.mark.parametrize("old, new, cause", [
    (TIE_LINE, TIE_LINE + '\ninputs = { A = "VDDH" }', "a tie has no inputs"),
    (TIE_LINE, TIE_LINE + "\ntail_ns = 2.0", "a tie has no tail_ns"),
    (TIE_LINE, TIE_LINE + "\nloads_pf = [0.004]", "a tie has no loads_pf"),
    (TIE_LINE, TIE_LINE + '\nno_logic = "a filler"', "a tie has no no_logic"),
    ('function = "1"', 'function = "A"', "HI has function 'A'"),
    ('function = "0"', 'function = "!1"', "LO has function '!1'"),
    ('function = "1"', "function = 1", "HI has function 1"),
    ('function = "1"', 'function = ""', "HI has function ''"),
    ('{ function = "0", power = "VDDH" }', '"0"', "LO is '0', not a table"),
    ('HI = { function = "1", power = "VDDH" }', 'HI = { function = "1", power = "VDDL" }', "HI has power 'VDDL'"),
    (TIE_LINE, "outputs = {}", "needs one or more outputs"),
    (TIE_LINE + "\n", "", "needs one or more outputs"),
    ('tie = "the HI and LO ties, no input"', 'tie = ""', "not a reason"),
    ('tie = "the HI and LO ties, no input"', "tie = true", "not a reason"),
], ids=["inputs", "tail", "loads", "no_logic", "pin_function", "inverted_constant", "number_function",
        "empty_function", "bare_function", "foreign_power", "empty_outputs", "no_outputs", "empty_reason",
        "boolean_reason"])
def test_a_malformed_tie_entry_fails_naming_the_file_and_cell(tmp_path, old, new, cause):
    path = tmp_path / "cells.toml"
    text = TIE_CELLS.read_text()
    assert text.count(old) == 1
    path.write_text(text.replace(old, new))
    with pytest.raises(Failed, match=rf"^{re.escape(str(path))}: hv_tie: .*{re.escape(cause)}"):
        characterise.load_cells(path)


@pytest.fixture(scope="module")
def ideal_tie(typ, tmp_path_factory):
    folder = tmp_path_factory.mktemp("ideal_tie")
    (folder / "cells.toml").write_text(IDEAL_TIE_CELLS)
    grid, cells = characterise.load_cells(folder / "cells.toml")
    corner, header = typ
    figures, count = characterise.characterise(cells, grid, corner, header, CASES, folder, 1)
    log = (folder / corner["name"] / "ideal_tie" / "static" / "static.log").read_text()
    return figures["ideal_tie"], count, spice.printed(log, ["v(hi)", "v(lo)"])


def test_ideal_tie_is_one_operating_point(ideal_tie):
    _, count, _ = ideal_tie
    assert count == 1


def test_ideal_tie_leaks_through_its_resistor(ideal_tie):
    figures, _, _ = ideal_tie
    assert figures["leakage"] == {"VDDH": pytest.approx(VDDH ** 2 / R_TIE_LEAK * 1e12, rel=1e-6)}


def test_ideal_tie_outputs_sit_on_their_rails(ideal_tie):
    _, _, levels = ideal_tie
    assert levels["v(hi)"] == pytest.approx(VDDH, abs=1e-6)
    assert levels["v(lo)"] == pytest.approx(0.0, abs=1e-6)


def test_a_tie_whose_hi_sits_at_half_vddh_fails_naming_hi(typ, tmp_path):
    corner, header = typ
    (tmp_path / "ideal_tie.spice").write_text(IDEAL_TIE.read_text().replace("r_sag=1e15", f"r_sag={R_TIE:g}"))
    (tmp_path / "cells.toml").write_text(IDEAL_TIE_CELLS)
    grid, cells = characterise.load_cells(tmp_path / "cells.toml")
    with pytest.raises(Failed, match=r"ideal_tie at .*: tie output HI sits at 1\.65 V"):
        characterise.characterise(cells, grid, corner, header, tmp_path, tmp_path / "runs", 1)


@pytest.mark.parametrize("hi, lo, off", [
    (0.991, 0.009, None),
    (0.989, 0.0, "HI"),
    (1.011, 0.0, "HI"),
    (1.0, 0.011, "LO"),
    (1.0, -0.011, "LO"),
])
def test_tie_levels_at_the_one_percent_limits(hi, lo, off):
    _, cells = characterise.load_cells(TIE_CELLS)
    volts = {"VDDH": VDDH}
    levels = {"HI": hi * VDDH, "LO": lo * VDDH}
    if off is None:
        characterise.tied("hv_tie", cells["hv_tie"], CORNER, volts, levels)
        return
    with pytest.raises(Failed, match=rf"hv_tie at {TYP}: tie output {off} sits"):
        characterise.tied("hv_tie", cells["hv_tie"], CORNER, volts, levels)


def test_a_tie_netlist_without_an_output_fails_naming_it(typ, tmp_path):
    corner, header = typ
    (tmp_path / "ideal_tie.spice").write_text(".subckt ideal_tie HI VDDH VSS\n.ends ideal_tie\n")
    (tmp_path / "cells.toml").write_text(IDEAL_TIE_CELLS)
    grid, cells = characterise.load_cells(tmp_path / "cells.toml")
    with pytest.raises(Failed, match="ideal_tie has no port LO"):
        characterise.characterise(cells, grid, corner, header, tmp_path, tmp_path / "runs", 1)


def tie_group(text):
    library = specify.parse(text)
    group, = (group for group in library.named("cell") if group.args == ["hv_tie"])
    return group


def test_a_tie_has_no_timing_and_leaks_per_supply():
    *_, text = written(TIE_CELLS)
    group = tie_group(text)
    assert group.attributes["cell_leakage_power"] == "1.5"
    leakage, = group.named("leakage_power")
    assert leakage.attributes == {"value": "1.5", "related_pg_pin": "VDDH"}
    pins = {pin.args[0]: pin for pin in group.named("pin")}
    assert list(pins) == ["HI", "LO"]
    for name, function in (("HI", "1"), ("LO", "0")):
        assert pins[name].attributes == {"direction": "output", "function": function,
                                         "related_power_pin": "VDDH", "related_ground_pin": "VSS"}
        assert pins[name].groups == []
    _, blocks_of = blocks(text)
    assert "timing" not in blocks_of["hv_tie"] and "internal_power" not in blocks_of["hv_tie"]


def test_a_tie_on_two_supplies_sums_its_leakage():
    grid, cells = characterise.load_cells(TIE_CELLS)
    cells = {"hv_tie": dict(cells["hv_tie"], supplies=["VDDH", "VDDL"])}
    text = liberty.library(TYP, CORNER, grid, cells, made_figures(grid, cells), {"hv_tie": 1.0})
    group = tie_group(text)
    assert group.attributes["cell_leakage_power"] == "4"
    assert [(g.attributes["related_pg_pin"], g.attributes["value"]) for g in group.named("leakage_power")] == [
        ("VDDH", "1.5"), ("VDDL", "2.5")]


def test_a_tie_without_the_leakage_of_a_supply_fails_naming_it():
    grid, cells = characterise.load_cells(TIE_CELLS)
    figures = made_figures(grid, cells)
    figures["hv_tie"] = {"leakage": {}}
    with pytest.raises(Failed, match="hv_tie: no leakage of VDDH"):
        liberty.library(TYP, CORNER, grid, cells, figures, dict.fromkeys(cells, 1.0))


def test_a_tie_leaves_every_other_cells_text_as_it_was():
    *_, text = written(TIE_CELLS)
    _, found = blocks(text)
    tie_text = "\n  cell (" + found["hv_tie"]
    assert text.count(tie_text) == 1
    assert text.replace(tie_text, "") == (CASES / "grid_cells.lib").read_text()


def test_specify_leaves_the_view_of_a_written_tie_without_a_block(tmp_path):
    *_, text = written(TIE_CELLS)
    (tmp_path / "typ.lib").write_text(text)
    (tmp_path / "cells").mkdir()
    view = (ROOT / "cells" / "hv_tie.v").read_text()
    (tmp_path / "cells" / "hv_tie.v").write_text(view)
    assert specify.main(["--lib", str(tmp_path / "typ.lib"), "--views", str(tmp_path / "cells")]) == 0
    assert (tmp_path / "cells" / "hv_tie.v").read_text() == view
    assert "specify" not in [line.strip() for line in view.splitlines()]


# TWO INPUTS BY HAND

IDEAL_ISO = CASES / "ideal_iso.spice"
# ideal_iso.spice's defaults
R_ISO_UP = 60e3 + 40e3
R_ISO_DOWN = {"A": 75e3, "ISO": 150e3}
C_OWN = {"A": 10e-15, "ISO": 4e-15}
C_ISO_PIN = {"A": 5e-15, "ISO": 3e-15}
IDEAL_ISO_CELLS = """
[grid]
slews_ns = [0.02, 0.15]
loads_pf = [0.002, 0.004]
capacitance_at = [1, 0]

[[cell]]
name = "ideal_iso"
supplies = ["VDDH", "VDDL"]
inputs = { A = "VDDH", ISO = "VDDH" }
outputs = { Y = { function = "A & !ISO", power = "VDDH" } }
isolation_enable = "ISO"
tail_ns = 3.0
"""


@pytest.fixture(scope="module")
def ideal_iso(typ, tmp_path_factory):
    folder = tmp_path_factory.mktemp("ideal_iso")
    (folder / "cells.toml").write_text(IDEAL_ISO_CELLS)
    grid, cells = characterise.load_cells(folder / "cells.toml")
    corner, header = typ
    figures, count = characterise.characterise(cells, grid, corner, header, CASES, folder, 3)
    return grid, cells, figures["ideal_iso"], count


def test_ideal_iso_runs_each_arc_over_the_grid_and_each_held_edge_over_the_slews(ideal_iso):
    _, _, _, count = ideal_iso
    assert count == 2 * 2 * 2 + 2 * 2 + 4


def test_ideal_iso_arcs_are_one_pole_from_their_switches(ideal_iso):
    grid, _, figures, _ = ideal_iso
    arcs = figures["arcs"]
    assert {pin: (arc["side"], arc["sense"]) for pin, arc in arcs.items()} == {
        "A": ((("ISO", False),), "positive_unate"), "ISO": ((("A", True),), "negative_unate")}
    for pin, arc in arcs.items():
        for i in range(len(grid["slews_ns"])):
            for j, load in enumerate(grid["loads_pf"]):
                tau_ns = load * 1e-12 * math.log(2) * 1e9
                assert arc["delay"]["rise"][i][j] == pytest.approx(R_ISO_UP * tau_ns, rel=0.02)
                assert arc["delay"]["fall"][i][j] == pytest.approx(R_ISO_DOWN[pin] * tau_ns, rel=0.02)


# A's capacitor charges from VDDL and ISO's from VDDH, on the input's rise, in every state.
def test_ideal_iso_edge_energy_is_the_charge_of_the_inputs_own_capacitor(ideal_iso):
    grid, _, figures, _ = ideal_iso
    own = {"A": ("VDDL", C_OWN["A"] * VDDL ** 2 * 1e12), "ISO": ("VDDH", C_OWN["ISO"] * VDDH ** 2 * 1e12)}
    held = {pin: hidden for pin, (hidden,) in figures["hidden"].items()}
    assert {pin: hidden["side"] for pin, hidden in held.items()} == {"A": (("ISO", True),), "ISO": (("A", False),)}
    for pin, (supply, energy_pj) in own.items():
        other = "VDDH" if supply == "VDDL" else "VDDL"
        arc = figures["arcs"][pin]
        input_rise = "rise" if arc["sense"] == "positive_unate" else "fall"
        input_fall = "fall" if input_rise == "rise" else "rise"
        for i in range(len(grid["slews_ns"])):
            assert held[pin]["energy"]["rise"][supply][i] == pytest.approx(energy_pj, rel=0.02)
            assert abs(held[pin]["energy"]["rise"][other][i]) < 0.2e-3
            assert abs(held[pin]["energy"]["fall"][supply][i]) < 0.2e-3
            assert abs(held[pin]["energy"]["fall"][other][i]) < 0.2e-3
            for j in range(len(grid["loads_pf"])):
                assert arc["energy"][input_rise][supply][i][j] == pytest.approx(energy_pj, rel=0.02)
                assert abs(arc["energy"][input_rise][other][i][j]) < 0.2e-3
                assert abs(arc["energy"][input_fall][supply][i][j]) < 0.2e-3
                assert abs(arc["energy"][input_fall][other][i][j]) < 0.2e-3


def test_ideal_iso_pin_capacitance_is_each_inputs_capacitor(ideal_iso):
    _, _, figures, _ = ideal_iso
    for pin, capacitance in C_ISO_PIN.items():
        assert figures["capacitance"][pin]["rise"] == pytest.approx(capacitance * 1e12, rel=0.03)
        assert figures["capacitance"][pin]["fall"] == pytest.approx(capacitance * 1e12, rel=0.03)


def test_ideal_iso_leaks_while_both_inputs_are_high(ideal_iso):
    _, _, figures, _ = ideal_iso
    leakage = figures["leakage"]
    assert list(leakage) == [(False, False), (False, True), (True, False), (True, True)]
    assert leakage[True, True]["VDDH"] == pytest.approx(VDDH ** 2 / R_LEAK * 1e12, rel=0.01)
    for state, supplies in leakage.items():
        for supply, value in supplies.items():
            if (state, supply) != ((True, True), "VDDH"):
                assert abs(value) < 1.0
    assert figures["worst_leakage"][0] == (True, True)


def test_ideal_iso_liberty_reads_back(ideal_iso):
    grid, cells, figures, _ = ideal_iso
    text = liberty.library(TYP, CORNER, grid, cells, {"ideal_iso": figures}, {"ideal_iso": 1.0})
    group, = specify.parse(text).named("cell")
    pins = {pin.args[0]: pin for pin in group.named("pin")}
    for pin, supply, when in (("A", "VDDL", "ISO"), ("ISO", "VDDH", "!A")):
        powers = {power.attributes["related_pg_pin"]: power for power in pins[pin].named("internal_power")}
        assert sorted(powers) == ["VDDH", "VDDL"] and all(p.attributes["when"] == when for p in powers.values())
        rise, = powers[supply].named("rise_power")
        values = specify.numbers(rise.complex["values"][0][0], "rise_power")
        assert values == [pytest.approx(C_OWN[pin] * figures["volts"][supply] ** 2 * 1e12, rel=0.02)] * 2


# THE ISOLATION CELL'S SCHEMATIC

ISO_CELL = "iso_lo_x1"
ISO_SCHEMATIC = ROOT / "cells" / f"{ISO_CELL}.spice"
ISO_SLEW_NS = 0.15
CHECK_STEP_PS = 0.2


def check_deck(header, run, slew, load, window, edge):
    """VDDH's charge over one edge's window from a deck of the check's own, at its own step."""
    rise, fall, stop = spice.timeline(slew)
    ramp = spice.ramp_ns(slew)
    start, end = window
    lines = ["* iso_lo_x1: A rises and falls under ISO = 1, the check's own deck", f'.include "{header}"',
             f'.include "{ISO_SCHEMATIC}"', f"Vvddh VDDH 0 {VDDH:g}", f"Viso ISO 0 {VDDH:g}",
             f"Va A 0 PWL(0 0 {rise}n 0 {rise + ramp}n {VDDH:g} {fall}n {VDDH:g} {fall + ramp}n 0)",
             f"Xdut A ISO Y VDDH 0 {ISO_CELL}", f"Cload Y 0 {load}p",
             f".tran {CHECK_STEP_PS / 10:g}p {stop}n 0 {CHECK_STEP_PS:g}p",
             ".control", "run", f"meas tran q integ i(vvddh) from={start:.9e} to={end:.9e}", "quit", ".endc",
             ".end", ""]
    return -spice.printed(spice.run("\n".join(lines), run / f"check_{edge}", "check"), ["q"])["q"]


def test_iso_held_edges_energy_agrees_with_a_second_deck(typ, tmp_path):
    corner, header = typ
    grid, cells = characterise.load_cells()
    entry = cells[ISO_CELL]
    nodes = characterise.ports(ISO_SCHEMATIC, ISO_CELL)
    case = ("A", (("ISO", True),), False)
    assert case in characterise.cases(entry)
    assert CHECK_STEP_PS != entry["step_ps"]
    load = liberty.loads_of(grid, entry)[characterise.HIDDEN_LOAD]
    jobs = [(ISO_CELL, entry, corner, header, ISO_SCHEMATIC, nodes, {"A": level, "ISO": VDDH},
             tmp_path / f"static_{k}") for k, level in enumerate((0.0, VDDH))]
    with ThreadPoolExecutor(3) as pool:
        low, high = pool.map(characterise.static, jobs)
        run = pool.submit(characterise.point, (ISO_CELL, entry, corner, header, ISO_SCHEMATIC, nodes, ISO_SLEW_NS,
                                               load, tmp_path / "edges", case)).result()
    for edge, before, after in (("r", low, high), ("f", high, low)):
        found = run[edge]
        assert "delay" not in found
        energy = characterise.edge_energy(found["charges"]["vvddh"][0], VDDH, before["VDDH"], after["VDDH"],
                                          found["window"], found["t_half"])
        assert found["window"][1] - found["t_half"] == pytest.approx(entry["tail_ns"] * 1e-9, rel=1e-6)
        charge = check_deck(Path(header).resolve(), tmp_path, ISO_SLEW_NS, load, found["window"], edge)
        check = characterise.edge_energy(charge, VDDH, before["VDDH"], after["VDDH"], found["window"], found["t_half"])
        assert energy > 1 * FJ
        assert energy == pytest.approx(check, rel=0.02)


# Y rises slowest into the largest load, through both PMOS. A doubled tail does not fit inside the hold
# before the next edge, so both runs get twice the hold.
def test_doubling_the_isolation_cells_tail_moves_its_energy_under_one_percent(typ, tmp_path, monkeypatch):
    corner, header = typ
    monkeypatch.setattr(spice, "HOLD_NS", 2 * spice.HOLD_NS)
    grid, cells = characterise.load_cells()
    entry = cells[ISO_CELL]
    nodes = characterise.ports(ISO_SCHEMATIC, ISO_CELL)
    case = ("A", (("ISO", False),), True)
    point = (grid["slews_ns"][len(grid["slews_ns"]) // 2], liberty.loads_of(grid, entry)[-1])
    longer = dict(entry, tail_ns=2 * entry["tail_ns"])
    statics = [(ISO_CELL, entry, corner, header, ISO_SCHEMATIC, nodes, {"A": level, "ISO": 0.0},
                tmp_path / f"static_{k}") for k, level in enumerate((0.0, VDDH))]
    runs = [(ISO_CELL, tail, corner, header, ISO_SCHEMATIC, nodes, *point, tmp_path / f"tail_{k}", case)
            for k, tail in enumerate((entry, longer))]
    with ThreadPoolExecutor(3) as pool:
        low, high = pool.map(characterise.static, statics)
        first, second = pool.map(characterise.point, runs)
    found = []
    for run in (first, second):
        found.append({edge: characterise.edge_energy(run[edge]["charges"]["vvddh"][0], VDDH, before["VDDH"],
                                                     after["VDDH"], run[edge]["window"], run[edge]["t_half"]) / FJ
                      for edge, before, after in (("r", low, high), ("f", high, low))})
    assert second["r"]["window"][1] - first["r"]["window"][1] == pytest.approx(entry["tail_ns"] * 1e-9, rel=1e-3)
    share, tiny = moved(*found)
    assert share < 0.01 and tiny < 0.01


# ENTRIES OF SEVERAL INPUTS

ISO_ENTRY = '''
[[cell]]
name = "iso_lo_x1"
supplies = ["VDDH"]
inputs = { A = "VDDH", ISO = "VDDH" }
outputs = { Y = { function = "A & !ISO", power = "VDDH" } }
isolation_enable = "ISO"
tail_ns = 2.0
'''


def iso_cells(tmp_path, old=None, new=None):
    entry = ISO_ENTRY if old is None else ISO_ENTRY.replace(old, new)
    assert old is None or entry != ISO_ENTRY
    path = tmp_path / "cells.toml"
    text = GRID_CELLS.read_text()
    tap = '[[cell]]\nname = "hv_tap"'
    assert text.count(tap) == 1
    path.write_text(text.replace(tap, entry.lstrip() + "\n" + tap))
    return path


def test_an_isolation_entry_loads_with_an_arc_and_a_held_edge_per_input(tmp_path):
    _, cells = characterise.load_cells(iso_cells(tmp_path))
    assert characterise.cases(cells["iso_lo_x1"]) == [
        ("A", (("ISO", False),), True), ("A", (("ISO", True),), False),
        ("ISO", (("A", False),), False), ("ISO", (("A", True),), True)]


@pytest.mark.parametrize("old, new, cause", [
    ('function = "A & !ISO"', 'function = "A & !ISO | !A & ISO"', "moves with A in 2 states of the other inputs"),
    ('function = "A & !ISO"', 'function = "A & !EN"', "names EN"),
    ('function = "A & !ISO"', 'function = "A & !A & ISO"', "does not depend on A"),
    ('function = "A & !ISO"', 'function = "A & ^ISO"', "neither a pin nor"),
    ('function = "A & !ISO"', 'function = "A & & ISO"', "not a well-formed expression"),
    ('isolation_enable = "ISO"', 'isolation_enable = "Y"', "isolation_enable 'Y' is not one of its inputs"),
    ('isolation_enable = "ISO"', 'isolation_enable = "EN"', "isolation_enable 'EN' is not one of its inputs"),
    ('isolation_enable = "ISO"', 'isolation_enable = ["ISO"]', "is not one of its inputs"),
    ('inputs = { A = "VDDH", ISO = "VDDH" }', 'inputs = { A = "VDDH", ISO = "VDDL" }', "ISO swings to 'VDDL'"),
    ('inputs = { A = "VDDH", ISO = "VDDH" }', 'inputs = "A ISO"', "not a table of one or more pins"),
    ('inputs = { A = "VDDH", ISO = "VDDH" }', "inputs = {}", "not a table of one or more pins"),
    ('outputs = { Y = { function = "A & !ISO", power = "VDDH" } }',
     'outputs = { Y = { function = "A & !ISO", power = "VDDH" }, Z = { function = "A", power = "VDDH" } }',
     "not a table of one output"),
    ('{ function = "A & !ISO", power = "VDDH" }', '"A & !ISO"', "not a table of a function and a power"),
    ('power = "VDDH" }', 'power = "VDDL" }', "power 'VDDL'"),
    ("tail_ns = 2.0", "tail_ns = -2.0", "tail_ns is -2.0"),
    ("tail_ns = 2.0", 'tail_ns = "2"', "tail_ns is '2'"),
    ("tail_ns = 2.0", 'tail_ns = 2.0\nlevel_shifter = "LH"', "a level shifter of 2 inputs"),
], ids=["two_states", "foreign_pin", "blind", "operator", "garbled_function", "enable_is_output", "enable_absent",
        "enable_list", "foreign_supply", "inputs_string", "inputs_empty", "two_outputs", "bare_function",
        "foreign_power", "negative_tail", "string_tail", "shifter"])
def test_a_wrong_entry_of_several_inputs_fails_naming_the_file_and_cell(tmp_path, old, new, cause):
    path = iso_cells(tmp_path, old, new)
    with pytest.raises(Failed, match=rf"^{re.escape(str(path))}: iso_lo_x1: .*{re.escape(cause)}"):
        characterise.load_cells(path)


def test_a_garbled_entry_of_several_inputs_fails_naming_the_file(tmp_path):
    path = iso_cells(tmp_path, 'inputs = { A = "VDDH", ISO = "VDDH" }', 'inputs = { A = "VDDH", ISO = "VDDH" ')
    with pytest.raises(Failed, match=rf"^{re.escape(str(path))}: garbled"):
        characterise.load_cells(path)


def test_an_input_missing_from_the_netlist_fails_naming_it(typ, tmp_path):
    corner, header = typ
    (tmp_path / "cells.toml").write_text(IDEAL_ISO_CELLS)
    grid, cells = characterise.load_cells(tmp_path / "cells.toml")
    netlist = IDEAL_ISO.read_text().replace("subckt ideal_iso A ISO Y", "subckt ideal_iso A Y")
    (tmp_path / "ideal_iso.spice").write_text(netlist)
    with pytest.raises(Failed, match="ideal_iso has no port ISO"):
        characterise.characterise(cells, grid, corner, header, tmp_path, tmp_path / "runs", 1)


# A wrong function sends A's edges under ISO = 1 through a held run although they move Y.
def test_a_held_edge_that_moves_the_output_fails(typ, tmp_path):
    corner, header = typ
    (tmp_path / "cells.toml").write_text(IDEAL_ISO_CELLS.replace('"A & !ISO"', '"A & ISO"'))
    grid, cells = characterise.load_cells(tmp_path / "cells.toml")
    entry = cells["ideal_iso"]
    nodes = characterise.ports(IDEAL_ISO, "ideal_iso")
    case = ("A", (("ISO", False),), False)
    job = ("ideal_iso", entry, corner, header, IDEAL_ISO, nodes, 0.02, 0.002, tmp_path / "run", case)
    with pytest.raises(Failed, match="Y reaches .* V over an edge that its function says leaves it low"):
        characterise.point(job)


# LIBERTY OF SEVERAL INPUTS

def iso_group(text):
    group, = (group for group in specify.parse(text).named("cell") if group.args == ["iso_lo_x1"])
    return group


def test_the_isolation_cell_is_marked_and_each_pin_has_its_supplies(tmp_path):
    *_, text = written(iso_cells(tmp_path))
    group = iso_group(text)
    assert group.attributes["is_isolation_cell"] == "true"
    pins = {pin.args[0]: pin for pin in group.named("pin")}
    assert list(pins) == ["A", "ISO", "Y"]
    for name, pin in pins.items():
        assert pin.attributes["related_power_pin"] == "VDDH" and pin.attributes["related_ground_pin"] == "VSS"
        assert ("isolation_cell_enable_pin" in pin.attributes) == (name == "ISO")
    assert pins["ISO"].attributes["isolation_cell_enable_pin"] == "true"


def test_the_isolation_cell_has_one_timing_group_and_internal_power_per_input(tmp_path):
    *_, text = written(iso_cells(tmp_path))
    output = {pin.args[0]: pin for pin in iso_group(text).named("pin")}["Y"]
    assert [(t.attributes["related_pin"], t.attributes["timing_sense"], "when" in t.attributes)
            for t in output.named("timing")] == [("A", "positive_unate", False), ("ISO", "negative_unate", False)]
    assert [(p.attributes["related_pin"], p.attributes["related_pg_pin"]) for p in output.named("internal_power")] == [
        ("A", "VDDH"), ("ISO", "VDDH")]


def test_held_edges_go_to_the_input_pins_own_internal_power(tmp_path):
    grid, _, figures, text = written(iso_cells(tmp_path))
    library = specify.parse(text)
    template, = (t for t in library.named("power_lut_template") if t.args == ["input_energy_template"])
    assert template.attributes == {"variable_1": "input_transition_time"}
    assert specify.numbers(template.complex["index_1"][0][0], "index_1") == grid["slews_ns"]
    assert "index_2" not in template.complex
    pins = {pin.args[0]: pin for pin in iso_group(text).named("pin")}
    for pin, when in (("A", "ISO"), ("ISO", "!A")):
        power, = pins[pin].named("internal_power")
        assert power.attributes == {"when": when, "related_pg_pin": "VDDH"}
        hidden, = figures["iso_lo_x1"]["hidden"][pin]
        for edge in ("rise", "fall"):
            table, = power.named(f"{edge}_power")
            assert table.args == ["input_energy_template"]
            values = specify.numbers(table.complex["values"][0][0], edge)
            assert values == [pytest.approx(value, rel=1e-5) for value in hidden["energy"][edge]["VDDH"]]


def test_the_isolation_cell_leaks_per_state_of_every_input(tmp_path):
    *_, figures, text = written(iso_cells(tmp_path))
    group = iso_group(text)
    found = [(p.attributes["when"], p.attributes["related_pg_pin"]) for p in group.named("leakage_power")]
    assert found == [("!A & !ISO", "VDDH"), ("!A & ISO", "VDDH"), ("A & !ISO", "VDDH"), ("A & ISO", "VDDH")]
    worst, leakage = figures["iso_lo_x1"]["worst_leakage"]
    assert worst == (True, True)
    assert float(group.attributes["cell_leakage_power"]) == pytest.approx(leakage["VDDH"], rel=1e-5)


def test_an_isolation_cell_leaves_every_other_cells_text_as_it_was(tmp_path):
    *_, text = written(iso_cells(tmp_path))
    header, found = blocks(text)
    iso_text = "\n  cell (" + found["iso_lo_x1"]
    template = ('  power_lut_template (input_energy_template) {\n    variable_1 : input_transition_time;\n'
                '    index_1 ("0.02, 0.06, 0.15, 0.4, 1");\n  }\n')
    assert text.count(iso_text) == 1 and text.count(template) == 1
    assert text.replace(iso_text, "").replace(template, "") == (CASES / "grid_cells.lib").read_text()


def test_a_library_without_held_edges_has_no_input_energy_template():
    *_, text = written(GRID_CELLS)
    assert "input_energy_template" not in text


def test_specify_writes_a_path_per_arc_of_the_isolation_cell(tmp_path):
    *_, figures, text = written(iso_cells(tmp_path))
    (tmp_path / "typ.lib").write_text(text)
    (tmp_path / "cells").mkdir()
    view = ("// iso_lo_x1: hand text\n`timescale 1ns / 1ps\n`celldefine\nmodule iso_lo_x1 (A, ISO, Y);\n  input A;\n"
            "  input ISO;\n  output Y;\n  assign Y = A & ~ISO;\nendmodule\n`endcelldefine\n")
    (tmp_path / "cells" / "iso_lo_x1.v").write_text(view)
    assert specify.main(["--lib", str(tmp_path / "typ.lib"), "--views", str(tmp_path / "cells")]) == 0
    written_view = (tmp_path / "cells" / "iso_lo_x1.v").read_text()
    row, column = (0.06, 0.010)
    arcs = figures["iso_lo_x1"]["arcs"]
    grid = characterise.load_cells(GRID_CELLS)[0]
    i, j = grid["slews_ns"].index(row), grid["loads_pf"].index(column)
    assert [line.strip() for line in written_view.splitlines() if "=>" in line] == [
        f"({pin} => Y) = ({arcs[pin]['delay']['rise'][i][j]:.3f}, {arcs[pin]['delay']['fall'][i][j]:.3f});"
        for pin in ("A", "ISO")]
