import re
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
PENDING = ROOT / "signoff" / "pending"
sys.path.insert(0, str(ROOT / "study"))

import kit  # noqa: E402

mismatch = kit.bench("mismatch")

SF = "sf_1p08V_3p60V_m40C"
CELLS = ("ls_lh_cc_x1", "ls_lh_cr_x1", "ls_lh_cc_x4", "ls_lh_cm_x1")
JOBS = 3
KEY = "miss:mismatch:"
REASON = re.compile(r"flips in (\d+) of (\d+) mismatch samples at sf at VDDL = (\S+) V, its vddl_min row's bound; "
                    r"seeds (\d+) to (\d+)\b")


def misses():
    rows = {}
    for line in PENDING.read_text().splitlines():
        words = line.split(None, 1)
        if words and words[0].startswith(KEY):
            rows[words[0].removeprefix(KEY)] = words[1] if len(words) > 1 else ""
    return rows


MISSES = misses()


# A cell with a miss row fails as expected only on the count of flips; a row that no longer holds,
# a count that differs from it, or a sample that cannot be judged fails outright.
def case(cell):
    if cell not in MISSES:
        return cell
    return pytest.param(cell, marks=pytest.mark.xfail(strict=True, raises=AssertionError,
                                                      reason=f"{KEY}{cell} in signoff/pending"))


def bound(cell):
    rows = {row["name"]: row for row in kit.limits()["spec"]}
    return rows[f"vddl_min_{cell}"]["max"]


def test_every_miss_row_names_an_up_shifter():
    assert set(MISSES) <= set(CELLS)


@pytest.mark.parametrize("cell", [case(cell) for cell in CELLS])
def test_every_mismatch_sample_flips_at_the_vddl_min_bound(cell, tmp_path):
    netlist = ROOT / "build" / "extracted" / f"{cell}.spice"
    if not netlist.is_file():
        pytest.fail(f"{netlist} is missing: run `make extract`")
    vddl = bound(cell)
    found = mismatch.verdicts(cell, SF, netlist, tmp_path, vddl, mismatch.SEEDS, JOBS)
    count = sum(found.values())
    missed = [seed for seed, flips in found.items() if not flips]

    if cell in MISSES:
        written = REASON.search(MISSES[cell])
        if not written:
            pytest.fail(f"{KEY}{cell}: the reason does not read 'flips in N of 24 mismatch samples at sf at "
                        f"VDDL = X V, its vddl_min row's bound; seeds 1 to 24'")
        told = (int(written[1]), int(written[2]), float(written[3]), int(written[4]), int(written[5]))
        measured = (count, len(mismatch.SEEDS), vddl, mismatch.SEEDS[0], mismatch.SEEDS[-1])
        if told != measured:
            pytest.fail(f"{KEY}{cell} says {written[0]!r}, but it flips in {count} of {len(mismatch.SEEDS)} "
                        f"at VDDL = {vddl} V")

    assert count == len(mismatch.SEEDS), (
        f"{cell} flips in {count} of {len(mismatch.SEEDS)} mismatch samples at sf at VDDL = {vddl} V; "
        f"seeds {', '.join(map(str, missed))} do not")
