import re
import shutil
import subprocess
import sys
from pathlib import Path

import numpy
import pytest

ROOT = Path(__file__).resolve().parent.parent
BENCH = ROOT / "block" / "sequence.py"
CASES = ROOT / "tests" / "cases" / "sequence"
EXTRACTED = ROOT / "build" / "extracted"
sys.path.insert(0, str(ROOT / "block"))
sys.path.insert(0, str(ROOT / "study"))

import kit  # noqa: E402
import sequence  # noqa: E402

supply_states = sequence.supply_states

TYP = "typ_1p20V_3p30V_25C"
VDDH = kit.corners()[TYP]["vdd"]
FIGURES = {"iso_out_frac", "vddl_off_na_per_shifter", "follows", "thin_oxide_v"}
ROWS = {row["name"]: row for row in kit.limits().get("spec", []) if row["name"] in sequence.ROWS}
HAIR = 1e-4


def run_bench(folder, *options, corner=TYP):
    return subprocess.run([sys.executable, str(BENCH), "--corner", corner, "--dir", str(folder), *options],
                          capture_output=True, text=True, cwd=ROOT)


def printed(done):
    assert done.returncode == 0, done.stderr
    found = {name: float(value) for name, value in re.findall(r"(?m)^(\w+) = (\S+)$", done.stdout)}
    assert set(found) == FIGURES
    return found


def failed(done, *words):
    assert done.returncode != 0, done.stdout
    for word in words:
        assert word in done.stderr, done.stderr
    assert done.stdout == ""


@pytest.fixture(scope="module")
def bank(tmp_path_factory):
    """The bank of block/shifter_bank.v through the sequence at typ: its run folder and figures."""
    folder = tmp_path_factory.mktemp("bank")
    return folder, printed(run_bench(folder))


# THE VDDL-OFF FIGURE

# Each up-shifter holds the output it had at the hold's end; supply_states.py reaches that state for
# the cell alone, from a held output with VDDL taken to 0 V, and solves its DC point. The bank's
# current also holds the leakage of its VDDH cells, hence the factor of 2.
def test_the_vddl_off_figure_agrees_with_each_up_shifters_own_held_state(bank, tmp_path, monkeypatch):
    folder, found = bank
    monkeypatch.setenv("SPICE_USERINIT_DIR", str(folder / "spiceinit"))
    vectors = supply_states.raw(folder / "sequence.raw")
    netlist = sequence.read_verilog(sequence.VERILOG)
    nodes = sequence.bank_nodes(netlist)
    cells = sequence.library()
    states, held, wanted = {}, [], 0.0
    for instance in netlist["instances"]:
        cell = instance["cell"]
        if cells[cell].get("level_shifter") != "LH":
            continue
        if cell not in states:
            _, states[cell] = supply_states.states(cell, folder / "header.spice", EXTRACTED / f"{cell}.spice",
                                                   tmp_path / cell)
        y = sequence.at(vectors, f"v({nodes[instance['pins']['Y']]})", sequence.VDDL_RISE, "hold")
        held.append("y1" if y > VDDH / 2 else "y0")
        wanted += states[cell][f"vddl_off_{held[-1]}"]["i_vddh"]
    assert sorted(set(held)) == ["y0", "y1"] and len(held) == 8
    current = found["vddl_off_na_per_shifter"] * 1e-9 * len(held)
    assert wanted / 2 <= current <= 2 * wanted, f"the bank draws {current:.4g} A, its up-shifters {wanted:.4g} A"


# FOLLOWS

@pytest.mark.parametrize("case, wanted", [("small_bank", 1), ("small_bank_inverted", 0)])
def test_follows_reads_whether_the_output_carries_its_input(tmp_path, case, wanted):
    done = run_bench(tmp_path, "--verilog", str(CASES / f"{case}.v"))
    assert printed(done)["follows"] == wanted
    if not wanted:
        assert re.search(r"(?m)^sequence: follows 0: y stands ", done.stderr), done.stderr


# THE ISO FIGURE

def isolated_vectors(levels):
    """Two isolated outputs at their levels while ISO is high and at VDDH outside it, and an output
    that is not isolated at VDDH throughout."""
    start, end = sequence.ISOLATED
    time = numpy.array([0.0, start - 1e-9, start, (start + end) / 2, end, end + 1e-9, sequence.STOP])
    vectors = {"time": time, "v(vddh)": numpy.full(len(time), VDDH), "v(z)": numpy.full(len(time), VDDH)}
    for index, level in enumerate(levels):
        vectors[f"v(y_{index})"] = numpy.array([VDDH, VDDH, level, level, level, VDDH, VDDH])
    return vectors


@pytest.mark.parametrize("levels, worst", [((0.30, 0.10), 0), ((0.10, 0.30), 1), ((-0.30, 0.10), 0),
                                           ((0.10, -0.30), 1)])
def test_the_iso_figure_picks_the_highest_isolated_output_in_either_order(levels, worst):
    plan = {"outputs": {("y", 0): {"isolated": True}, ("y", 1): {"isolated": True}, ("z", None): {"isolated": False}}}
    nodes = {("y", 0): "y_0", ("y", 1): "y_1", ("z", None): "z"}
    value, bit = sequence.iso_out_frac(isolated_vectors(levels), plan, nodes)
    assert value == pytest.approx(levels[worst] / VDDH)
    assert bit == ("y", worst)


# THE JUDGE

GOOD = {"iso_out_frac": 0.0, "vddl_off_na_per_shifter": 0.001, "follows": 1, "thin_oxide_v": 1.2}


def judged(root, dropped=(), **changed):
    for corner in kit.corners():
        folder = root / corner
        folder.mkdir(parents=True)
        figures = {name: value for name, value in (GOOD | changed).items() if name not in dropped}
        (folder / "figures").write_text("".join(f"{name} = {value}\n" for name, value in figures.items()))
    return judge(root)


def judge(root):
    return subprocess.run([sys.executable, str(BENCH), "--judge", str(root)], capture_output=True, text=True, cwd=ROOT)


def verdicts(done, name):
    return re.findall(rf"(?m)^\S+\s+{name}\s+\S+\s+\S+\s+.*\s(pass|FAIL)$", done.stdout)


def test_the_bank_rows_hold_the_bounds_these_cases_cross():
    assert {(name, side) for name, row in ROWS.items() for side in ("min", "max") if side in row} == {
        ("bank_iso", "min"), ("bank_iso", "max"), ("bank_vddl_off", "max"), ("bank_follows", "min"),
        ("bank_stress", "max")}


@pytest.mark.parametrize("name, side", [(name, side) for name, row in sorted(ROWS.items()) for side in ("min", "max")
                                        if side in row])
def test_a_figure_at_its_bound_passes_and_just_past_it_fails(tmp_path, name, side):
    row = ROWS[name]
    figure = row["figure"].split(".", 1)[1]
    at = judged(tmp_path / "at", **{figure: row[side]})
    assert at.returncode == 0, at.stdout + at.stderr
    assert verdicts(at, name) == ["pass"] * len(kit.corners())
    past = judged(tmp_path / "past", **{figure: row[side] + (HAIR if side == "max" else -HAIR)})
    assert past.returncode == 1, past.stdout + past.stderr
    assert verdicts(past, name) == ["FAIL"] * len(kit.corners())
    assert re.findall(r"(?m)^failed: (\S+) at (\S+)$", past.stdout) == [(name, corner) for corner in kit.corners()]
    assert "failed:" not in at.stdout


def test_a_missing_figure_fails_the_judge(tmp_path):
    done = judged(tmp_path, dropped=["follows"])
    assert done.returncode == 1 and re.search(r"bank_follows\s+follows\s+missing", done.stdout), done.stdout


def test_a_corner_without_figures_fails_the_judge(tmp_path):
    judged(tmp_path)
    shutil.rmtree(tmp_path / "sf_1p08V_3p60V_m40C")
    done = judge(tmp_path)
    assert done.returncode == 1, done.stdout
    assert re.search(r"(?m)^sf_1p08V_3p60V_m40C\s+bank_iso\s+iso_out_frac\s+missing", done.stdout), done.stdout


def test_a_garbled_figure_line_fails_the_judge(tmp_path):
    judged(tmp_path)
    figures = tmp_path / TYP / "figures"
    figures.write_text(figures.read_text().replace("thin_oxide_v = 1.2", "thin_oxide_v = 1.2 V"))
    done = judge(tmp_path)
    assert done.returncode == 1 and "cannot read 'thin_oxide_v = 1.2 V'" in done.stdout, done.stdout


# FAILURES

def test_a_missing_cell_netlist_fails(tmp_path):
    netlists = tmp_path / "extracted"
    netlists.mkdir()
    for path in EXTRACTED.glob("*.spice"):
        if path.name != "iso_lo_x1.spice":
            shutil.copy(path, netlists)
    failed(run_bench(tmp_path / "run", "--netlists", str(netlists)), "no extracted netlist", "iso_lo_x1")


def test_a_cell_that_the_library_lacks_fails_with_its_line(tmp_path):
    failed(run_bench(tmp_path, "--verilog", str(CASES / "nokit_bank.v")), "nokit_bank.v:12:", "nokit_buf",
           "the library")


def test_a_garbled_verilog_line_fails_with_its_line(tmp_path):
    failed(run_bench(tmp_path, "--verilog", str(CASES / "garbled_bank.v")), "garbled_bank.v:10:", "cannot read")


def test_a_port_that_the_subckt_lacks_fails_with_its_name(tmp_path):
    verilog = tmp_path / "port_bank.v"
    verilog.write_text((CASES / "small_bank.v").read_text().replace(".Y(y)", ".Y(y), .B(a)"))
    failed(run_bench(tmp_path / "run", "--verilog", str(verilog)), "port_bank.v:12:", "connects B",
           "hv_buf_x2's subckt")


# The case's own control block runs before the bench's and halts the run at 100 ns; ngspice then
# writes what it has without an error.
def test_a_transient_that_stops_early_fails(tmp_path):
    netlist = tmp_path / "hv_buf_x2.spice"
    netlist.write_text((EXTRACTED / "hv_buf_x2.spice").read_text() + ".control\nstop when time > 100n\n.endc\n")
    failed(run_bench(tmp_path / "run", "--verilog", str(CASES / "small_bank.v"), "--netlist", str(netlist)),
           "the transient ended at", "before its stop")
