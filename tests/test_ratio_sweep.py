import csv
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "study"))

import plot_sweep  # noqa: E402
import ratio_sweep as sweep  # noqa: E402
import size_shifters as sizing  # noqa: E402

NO_FLIP = sizing.NO_FLIP


# REALISING R

@pytest.mark.parametrize("r", sweep.RATIOS)
def test_each_ratio_is_realised_within_the_two_finger_window(r):
    m2, w, l = sweep.realise(r)
    assert sweep.NARROW_UM <= m2 <= sweep.WIDE_UM
    assert (m2 / 0.45) / (w / l) == pytest.approx(r, rel=0.02)


def test_the_variant_is_renamed_and_keeps_its_ratio():
    base = (ROOT / "cells" / "ls_lh_cc_x1.spice").read_text()
    text, (m2, w, l) = sweep.schematic(base, "ls_lh_cc_x1", "ls_lh_cc_x1_r06", 6)
    assert ".subckt ls_lh_cc_x1_r06 " in text and ".ends ls_lh_cc_x1_r06" in text
    assert sweep.ratio_of(text) == pytest.approx(6, rel=0.02)
    parts = sizing.devices(text)
    assert parts["m4"]["w"] == parts["m2"]["w"] == m2 and parts["m3"]["w"] == parts["m1"]["w"] == w


# PICKING

def test_the_worst_corner_in_either_order():
    assert sweep.worst([0.83, 0.90, 0.84]) == 0.90
    assert sweep.worst([0.84, 0.90, 0.83][::-1]) == 0.90
    assert sweep.worst([0.83, NO_FLIP]) == NO_FLIP and sweep.worst([NO_FLIP, 0.83]) == NO_FLIP


def test_the_least_ratio_in_either_order_and_just_past_the_spare():
    by_ratio = {6: 0.9301, 7: 0.9300, 9: 0.91, 5: NO_FLIP}
    assert sweep.least_meeting(by_ratio, 0.95) == 7
    assert sweep.least_meeting(dict(reversed(list(by_ratio.items()))), 0.95) == 7
    assert sweep.least_meeting({4: NO_FLIP, 5: 0.96}, 0.95) is None


# COMMITTED RESULTS

def test_a_missing_or_garbled_table_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        plot_sweep.read(tmp_path / "absent.csv")
    garbled = tmp_path / "garbled.csv"
    garbled.write_text("cell,variant\nls_lh_cc_x1,x\n")
    with pytest.raises(SystemExit):
        plot_sweep.read(garbled)


# The R = 10 variant of ls_lh_cc_x1 has the schematic's own sizes: its extracted VDDL_min at sf lies
# within 10 mV of the sizing run's schematic figure, the most that extraction moved either cell.
def test_an_extracted_variant_against_its_schematic_run():
    def rows(name):
        lines = (ROOT / "study" / "results" / name).read_text().splitlines()
        return list(csv.DictReader(lines[1:]))
    extracted = [r for r in rows("ratio_sweep.csv") if r["variant"] == "ls_lh_cc_x1_r10" and r["corner"].startswith("sf_")]
    schematic = [r for r in rows("sizing.csv") if r["variant"] == "m2w300_m1w030_m3w030" and r["corner"].startswith("sf_")]
    assert len(extracted) == len(schematic) == 1
    assert float(extracted[0]["vddl_min_v"]) == pytest.approx(float(schematic[0]["vddl_min_v"]), abs=0.010)


# The sizing rule applied to the sweep's drawn, extracted variants should land on the schematics'
# ratio. It does not yet; the case stays in as the miss it is.
@pytest.mark.xfail(strict=True, reason="listed as miss:study:extracted_choice in signoff/pending")
@pytest.mark.parametrize("cell", sweep.CELLS)
def test_the_rule_on_extracted_variants_takes_the_schematics_ratio(cell):
    import kit
    lines = (ROOT / "study" / "results" / "ratio_sweep.csv").read_text().splitlines()
    table = [r for r in csv.DictReader(lines[1:]) if r["cell"] == cell and r["status"] == "measured"]
    rows = sizing.gating_rows(cell, {row["name"]: row for row in kit.limits()["spec"]}, tuple(kit.corners()))

    def value(text):
        return text if text in (sizing.NO_FLIP, sizing.NO_EDGE) else float(text)
    candidates, ratio = [], {}
    for name in sorted({r["variant"] for r in table}):
        points = {r["corner"]: r for r in table if r["variant"] == name}
        found = {c: {"vddl_min": value(p["vddl_min_v"]), "worst": value(p["worst_edge_ns"])} for c, p in points.items()}
        typ = points["typ_1p20V_3p30V_25C"]
        candidates.append((name, float(typ["area_um2"]), float(typ["vddh_energy_fj"]), sizing.least_margin(found, rows)[0]))
        ratio[name] = float(typ["ratio"])
    chosen, _ = sizing.choose(candidates)
    assert ratio[chosen[0]] == pytest.approx(sweep.ratio_of((ROOT / "cells" / f"{cell}.spice").read_text()), rel=0.05)
