import math
import re
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
BENCH = ROOT / "benches" / "mismatch.py"
sys.path.insert(0, str(ROOT / "study"))

import kit  # noqa: E402

mismatch = kit.bench("mismatch")
vddl_min = kit.bench("vddl_min")

SF = "sf_1p08V_3p60V_m40C"
CELL = "ls_lh_cc_x1"
PARAMETERS = ("w", "l", "delvto", "factuo")


def extracted(cell):
    path = ROOT / "build" / "extracted" / f"{cell}.spice"
    if not path.is_file():
        pytest.fail(f"{path} is missing: run `make extract`")
    return path


# JUDGEMENT OF ONE SAMPLE

GOOD = {"vddh": 3.6, "y_before": 0.0, "y_rise": 3.6, "y_fall": 0.0, "y_rise_again": 3.6}
INSIDE = {"y_before": 0.3599, "y_rise": 3.2401, "y_fall": 0.3599, "y_rise_again": 3.2401}
PAST = {"y_before": 0.3601, "y_rise": 3.2399, "y_fall": 0.3601, "y_rise_again": 3.2399}


def test_settled_edges_flip():
    assert mismatch.judge(GOOD)
    assert mismatch.judge(dict(GOOD, **INSIDE))


@pytest.mark.parametrize("name", list(PAST))
def test_a_reading_just_inside_its_rail_flips(name):
    assert mismatch.judge(dict(GOOD, **{name: INSIDE[name]}))


@pytest.mark.parametrize("name", list(PAST))
def test_a_reading_just_past_its_rail_is_no_flip(name):
    assert not mismatch.judge(dict(GOOD, **{name: PAST[name]}))


def test_a_latch_stuck_either_way_is_no_flip():
    assert not mismatch.judge(dict(GOOD, y_fall=3.6))
    assert not mismatch.judge(dict(GOOD, y_rise=0.0, y_rise_again=0.0))


def test_the_readings_sit_ten_nanoseconds_after_each_edge():
    times = [time for _, time, _ in mismatch.CHECKS]
    assert times[0] == mismatch.EDGES[0]
    for edge, time in zip(mismatch.EDGES, times[1:]):
        assert time - (edge + mismatch.RAMP / 2) == pytest.approx(10e-9)
    assert times[1:] == sorted(times[1:]) and times[-1] < mismatch.STOP


def late_cell(tmp_path, settle):
    """A made-up shifter whose Y reaches 90 % of its swing `settle` after A's 50 % point."""
    tau = settle / math.log(10)
    path = tmp_path / f"late_{settle * 1e12:.0f}ps.spice"
    path.write_text("\n".join([
        ".subckt late_shifter A Y VDDH VDDL VSS",
        "Bstep S VSS V = V(A, VSS) > V(VDDL, VSS) / 2 ? V(VDDH, VSS) : 0",
        "Rlate S M 1k",
        f"Clate M VSS {tau / 1e3:g}",
        "Efollow Y VSS M VSS 1",
        ".ends late_shifter",
        ""]))
    return path


@pytest.mark.parametrize("settle, flips", [(9.8e-9, True), (10.2e-9, False)])
def test_a_sample_that_settles_after_ten_nanoseconds_is_no_flip(tmp_path, settle, flips):
    netlist = late_cell(tmp_path, settle)
    found = mismatch.verdicts("late_shifter", SF, netlist, tmp_path / "run", 0.95, seeds=(1,))
    assert found == {1: flips}


# READING THE LOG

LOG = """
vddh                =  3.600000e+00
y_before            =  3.866513e-11
y_rise              =  3.600000e+00
y_fall              =  3.879014e-11
y_rise_again        =  3.600000e+00
"""


def test_a_clean_log_is_read():
    assert mismatch.measured(LOG) == {"vddh": 3.6, "y_before": 3.866513e-11, "y_rise": 3.6, "y_fall": 3.879014e-11,
                                      "y_rise_again": 3.6}


@pytest.mark.parametrize("log", [
    LOG.replace("y_rise_again        =  3.600000e+00\n", ""),
    LOG.replace("=  3.879014e-11", "=  garbled"),
    LOG + "y_fall              =  1.0\n",
    LOG + "Error: measure  y_rise_again  find(AT) : out of interval\n",
    LOG + "doAnalyses: TRAN:  Timestep too small; time = 2.1e-08\n",
    LOG + "Error: unknown subckt: xdut.x0 q_n a vss vss sg13_hv_nmoz\n",
    "",
])
def test_a_missing_or_garbled_log_fails(log):
    with pytest.raises(mismatch.Failed):
        mismatch.measured(log)


# THE HEADER

SIGNOFF_HEADER = """* sf_1p08V_3p60V_m40C
.lib {models}/cornerMOSlv.lib mos_sf
.lib {models}/cornerMOShv.lib mos_sf
.lib {models}/cornerRES.lib res_typ
.lib {models}/cornerCAP.lib cap_typ
.option seed=1
.option seed=4 reltol=1e-4
.temp -40
.param vdd=3.6
.param vddl=1.08
"""


def test_both_process_sections_become_their_mismatch_sections():
    text = SIGNOFF_HEADER.format(models="kit/models")
    found = mismatch.mismatched(text)
    assert found.count("mos_sf_mismatch") == 2
    assert "res_typ\n" in found and "cap_typ\n" in found
    assert "seed" not in found and ".option reltol=1e-4" in found
    assert mismatch.mismatched(found) == found


@pytest.mark.parametrize("drop", ["cornerMOSlv", "cornerMOShv"])
def test_a_header_without_a_mos_library_fails(drop):
    text = "\n".join(line for line in SIGNOFF_HEADER.format(models="kit/models").split("\n") if drop not in line)
    with pytest.raises(mismatch.Failed, match=f"no process section of {drop}"):
        mismatch.mismatched(text)


# SEEDS

def test_the_seeds_are_one_to_twenty_four():
    assert mismatch.SEEDS == tuple(range(1, 25))


def instances(netlist):
    """The first two transistors of the netlist, as ngspice names the kit's device inside each."""
    found = re.findall(r"(?im)^(x\S+)\s.*?\s(sg13_(?:hv|lv)_[np]mos)\b", Path(netlist).read_text())
    assert len(found) >= 2, f"{netlist}: fewer than two transistors"
    return [f"@n.xdut.{name.lower()}.n{model.lower()}" for name, model in found[:2]]


def drawn(deck, folder, netlist, name):
    """Each parameter of the first two transistors that the bench's deck draws, by an operating point."""
    names = [f"{device}[{parameter}]" for device in instances(netlist) for parameter in PARAMETERS]
    text = deck.read_text()
    lines = [text[:text.index(".tran")], ".control", "op", *(f"print {name}" for name in names), "quit", ".endc",
             ".end", ""]
    path = folder / f"{name}.sp"
    path.write_text("\n".join(lines))
    done = subprocess.run(["ngspice", "-b", path.name], cwd=folder, capture_output=True, text=True,
                          env=kit.environment(folder / "spiceinit"))
    assert done.returncode == 0, done.stdout + done.stderr
    return mismatch.spice.printed(done.stdout + done.stderr, names)


def test_two_seeds_draw_other_devices_and_one_seed_the_same_twice(tmp_path):
    netlist = extracted(CELL)
    mismatch.verdicts(CELL, SF, netlist, tmp_path / "run", 0.95, seeds=(1, 2), jobs=2)
    one, two = tmp_path / "run" / "worker_1" / "seed_01.sp", tmp_path / "run" / "worker_2" / "seed_02.sp"
    first = drawn(one, tmp_path, netlist, "first")
    again = drawn(one, tmp_path, netlist, "again")
    other = drawn(two, tmp_path, netlist, "other")
    assert first == again
    assert all(first[name] != other[name] for name in first)

    # Each transistor draws its own sample
    devices = instances(netlist)
    assert all(first[f"{devices[0]}[{p}]"] != first[f"{devices[1]}[{p}]"] for p in ("delvto", "factuo"))


def test_the_same_seed_gives_the_same_deck_and_verdict(tmp_path):
    netlist = extracted("ls_lh_cr_x1")
    runs = [tmp_path / "first", tmp_path / "again"]
    found = [mismatch.verdicts("ls_lh_cr_x1", SF, netlist, run, 0.90, seeds=(5,)) for run in runs]
    assert found[0] == found[1]
    decks = [(run / "worker_1" / "seed_05.sp").read_text().replace(str(run.resolve()), "RUN") for run in runs]
    assert decks[0] == decks[1] and ".option seed=5" in decks[0]
    logs = [mismatch.measured((run / "worker_1" / "seed_05.log").read_text()) for run in runs]
    assert logs[0] == logs[1]


# THE DECK

def test_a_swings_from_ground_to_vddl_and_y_carries_the_load():
    text = mismatch.deck(CELL, ["A", "Y", "VDDH", "VDDL", "0"], "header.spice", "cell.spice", 0.95, 7)
    sources = dict(re.findall(r"(?m)^(V\w+|Cload) (.*)$", text))
    assert sources["Vvddl"] == "VDDL 0 0.950000"
    assert sources["Vvddh"] == "VDDH 0 {vdd}"
    assert sources["Cload"] == "Y 0 1e-14"
    words = re.fullmatch(r"A 0 PWL\((.*)\)", sources["Va"])[1].split()
    times, levels = [float(word) for word in words[0::2]], [float(word) for word in words[1::2]]
    assert levels == [0.0, 0.0, 0.95, 0.95, 0.0, 0.0, 0.95]
    assert times[1::2] == [pytest.approx(edge) for edge in mismatch.EDGES]
    assert [end - start for start, end in zip(times[1::2], times[2::2])] == [pytest.approx(mismatch.RAMP)] * 3


# THE COMMAND

def run_bench(tmp_path, cell, netlist, header=None, jobs=1):
    if header is None:
        header = tmp_path / "header.spice"
        header.write_text(kit.header(kit.corners()[SF]))
    environment = kit.environment(tmp_path / "spiceinit")
    return subprocess.run([sys.executable, str(BENCH), cell, "--header", str(header), "--netlist", str(netlist),
                           "--dir", str(tmp_path / "run"), "--vddl", "0.95", "--jobs", str(jobs)],
                          capture_output=True, text=True, env=environment)


def test_the_command_prints_each_sample_that_does_not_flip(tmp_path):
    done = run_bench(tmp_path, "late_shifter", late_cell(tmp_path, 10.2e-9), jobs=3)
    assert done.returncode == 0, done.stderr
    lines = done.stdout.splitlines()
    assert lines[:2] == ["samples = 24", "flips = 0"]
    assert lines[2:] == [f"no_flip_seed_{seed} = {seed}" for seed in range(1, 25)]


def test_a_missing_netlist_fails(tmp_path):
    done = run_bench(tmp_path, CELL, tmp_path / "absent.spice")
    assert done.returncode != 0 and "no netlist file" in done.stderr
    assert done.stdout == ""


def test_a_missing_header_fails(tmp_path):
    done = run_bench(tmp_path, CELL, extracted(CELL), header=tmp_path / "absent.spice")
    assert done.returncode != 0 and "no header file" in done.stderr
    assert done.stdout == ""


def test_a_header_with_no_mismatch_section_fails(tmp_path):
    header = tmp_path / "typical.spice"
    header.write_text(f".include {tmp_path / 'nokit.lib'}\n.param vdd=3.6\n")
    done = run_bench(tmp_path, CELL, extracted(CELL), header=header)
    assert done.returncode != 0 and "no process section" in done.stderr
    assert done.stdout == ""


def test_a_netlist_without_the_cell_fails(tmp_path):
    done = run_bench(tmp_path, CELL, extracted("hv_inv_x1"))
    assert done.returncode != 0 and f"no .subckt {CELL}" in done.stderr
    assert done.stdout == ""


def test_a_garbled_netlist_fails(tmp_path):
    netlist = tmp_path / "garbled.spice"
    text = extracted(CELL).read_text()
    garbled = text.replace("sg13_hv_nmos", "sg13_hv_nmoz")
    assert garbled != text
    netlist.write_text(garbled)
    done = run_bench(tmp_path, CELL, netlist)
    assert done.returncode != 0 and "sg13_hv_nmoz" in done.stderr
    assert done.stdout == ""


# AGAINST THE VDDL_MIN BENCH

# With mismatch off, the bench must flip 10 mV above the nominal VDDL_min of the vddl_min bench and not
# 10 mV below it. In ls_lh_cc_x1 A's level limits one edge and VDDL the other, so a deck with only one
# of them wrong still passes here; the deck's own test holds both.
def test_without_mismatch_the_verdict_changes_at_the_nominal_vddl_min(tmp_path, monkeypatch):
    netlist = extracted(CELL)
    header = tmp_path / "header.spice"
    header.write_text(kit.header(kit.corners()[SF]))
    environment = kit.environment(tmp_path / "spiceinit")
    for name in ("SPICE_USERINIT_DIR", "OPENBLAS_NUM_THREADS"):
        monkeypatch.setenv(name, environment[name])
    nominal = vddl_min.vddl_min(CELL, header, netlist, tmp_path / "vddl_min")
    assert nominal is not None and vddl_min.BOTTOM < nominal < vddl_min.TOP

    above = mismatch.verdicts(CELL, SF, netlist, tmp_path / "above", nominal + 0.010, seeds=(1,), mismatch=False)
    below = mismatch.verdicts(CELL, SF, netlist, tmp_path / "below", nominal - 0.010, seeds=(1,), mismatch=False)
    assert above == {1: True}
    assert below == {1: False}
    assert "mos_sf_mismatch" not in (tmp_path / "above" / "models.spice").read_text()
