import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
PENDING = ROOT / "signoff" / "pending"
sys.path.insert(0, str(ROOT / "study"))

import kit  # noqa: E402

supply_states = kit.bench("supply_states")

CELL = "ls_lh_cc_x1"
ROW = kit.rows()[f"supply_states_{CELL}.ramp_a1_charge_vddh"]
SF = "sf_1p08V_3p60V_m40C"
CHANGE = 0.002
MISS = f"miss:ramp:{CELL}"


def listed():
    return any(line.split(None, 1)[:1] == [MISS] for line in PENDING.read_text().splitlines())


def ramp(folder, corner, netlist, steps):
    """Each copy's charge from VDDH over the VDDL ramp at one corner, at each largest step."""
    folder.mkdir(parents=True)
    header = folder / "header.spice"
    header.write_text(kit.header(kit.corners()[corner]))
    _, solved = supply_states.states(CELL, header, netlist, folder)
    found = {}
    for step in steps:
        measured, _ = supply_states.ramps(CELL, header, netlist, folder / f"step_{step:g}", solved, step=step)
        found[step] = {copy: value for copy, value in measured.items() if copy.endswith("_charge_vddh")}
    return found


@pytest.fixture(scope="module")
def charges(tmp_path_factory):
    netlist = ROOT / "build" / "extracted" / f"{CELL}.spice"
    if not netlist.is_file():
        pytest.fail(f"{netlist} is missing: run `make extract`")
    folder = tmp_path_factory.mktemp("ramp_step")
    corners = ROW.get("corners", list(kit.corners()))
    steps = {corner: [supply_states.RAMP_STEP] for corner in corners}
    steps[SF].append(supply_states.RAMP_STEP / 2)
    environment = kit.environment(folder / "spiceinit")
    with pytest.MonkeyPatch.context() as patch:
        for name in ("SPICE_USERINIT_DIR", "OPENBLAS_NUM_THREADS"):
            patch.setenv(name, environment[name])
        with ThreadPoolExecutor(len(corners)) as pool:
            runs = pool.map(lambda corner: ramp(folder / corner, corner, netlist, steps[corner]), corners)
            return dict(zip(corners, runs))


def test_halving_the_ramp_step_moves_no_charge_by_more_than_its_share(charges):
    coarse, fine = (charges[SF][step] for step in (supply_states.RAMP_STEP, supply_states.RAMP_STEP / 2))
    assert set(coarse) == set(fine) and len(coarse) == 4
    moved = {copy: (coarse[copy], fine[copy]) for copy in coarse
             if abs(coarse[copy] - fine[copy]) > CHANGE * max(abs(coarse[copy]), abs(fine[copy]))}
    assert not moved


@pytest.mark.xfail(listed(), strict=True, raises=AssertionError, reason=f"{MISS} in signoff/pending")
def test_the_ramp_row_holds_at_every_corner(charges):
    worst = {corner: supply_states.worst(found[supply_states.RAMP_STEP], "ramp_a1_from_{}_charge_vddh",
                                         supply_states.STARTS)
             for corner, found in charges.items()}
    over = {corner: value for corner, value in worst.items() if value > ROW["max"]}
    assert not over, f"{ROW['name']}: {over}"
