import math
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "study"))

import kit  # noqa: E402
import size_shifters as sizing  # noqa: E402

TYP, SLOW, SF = "typ_1p20V_3p30V_25C", "slow_1p08V_3p00V_125C", "sf_1p08V_3p60V_m40C"
CORNERS = (TYP, SLOW, SF)
VDDL_ROW = ("vddl_min_x", "vddl_min", 0.95, (sizing.SPARE_V, 0.0), CORNERS, False)
DELAY_ROW = ("delay_x", "worst", 1.32, (0.0, sizing.SPARE_DELAY), CORNERS, False)
TYP_ROW = ("delay_typ_x", "worst", 0.63, (0.0, sizing.SPARE_DELAY), (TYP,), False)


def figures(vddl=(0.88, 0.87, 0.90), worst=(0.40, 0.70, 0.45)):
    return {corner: {"vddl_min": v, "worst": w} for corner, v, w in zip(CORNERS, vddl, worst)}


# MARGINS

def test_a_vddl_min_just_past_the_spare_has_a_negative_margin():
    assert sizing.margin(0.930, 0.95, (0.020, 0.0)) == pytest.approx(0.0, abs=1e-12)
    assert sizing.margin(0.9301, 0.95, (0.020, 0.0)) < 0


def test_a_delay_just_past_the_spare_has_a_negative_margin():
    assert sizing.margin(1.188, 1.32, (0.0, 0.10)) == pytest.approx(0.0, abs=1e-12)
    assert sizing.margin(1.1881, 1.32, (0.0, 0.10)) < 0


@pytest.mark.parametrize("value", [sizing.NO_FLIP, sizing.NO_EDGE])
def test_no_figure_is_the_worst_margin(value):
    assert sizing.margin(value, 0.95, (0.020, 0.0)) == -math.inf


def test_the_least_margin_is_found_in_either_order():
    rows = [VDDL_ROW, DELAY_ROW, TYP_ROW]
    tight_vddl = figures(vddl=(0.88, 0.87, 0.925))
    assert sizing.least_margin(tight_vddl, rows)[1] == f"vddl_min_x at {SF}"
    assert sizing.least_margin(tight_vddl, list(reversed(rows)))[1] == f"vddl_min_x at {SF}"
    tight_typ = figures(worst=(0.56, 0.70, 0.45))
    assert sizing.least_margin(tight_typ, rows)[1] == f"delay_typ_x at {TYP}"
    assert sizing.least_margin(tight_typ, list(reversed(rows)))[1] == f"delay_typ_x at {TYP}"


def test_a_stretch_row_gates_nothing():
    stretch = TYP_ROW[:5] + (True,)
    late = figures(worst=(0.62, 0.70, 0.45))
    assert sizing.least_margin(late, [VDDL_ROW, DELAY_ROW, TYP_ROW])[0] < 0
    assert sizing.least_margin(late, [VDDL_ROW, DELAY_ROW, stretch])[0] > 0


def test_a_missing_corner_fails():
    partial = figures()
    del partial[SLOW]
    with pytest.raises(SystemExit):
        sizing.least_margin(partial, [VDDL_ROW])


def test_the_locked_rows_of_each_cell():
    names = kit.limits()["spec"]
    rows = {row["name"]: row for row in names}
    cc = {row[0]: row for row in sizing.gating_rows("ls_lh_cc_x1", rows, CORNERS)}
    cr = {row[0]: row for row in sizing.gating_rows("ls_lh_cr_x1", rows, CORNERS)}
    assert set(cc) == {"vddl_min_ls_lh_cc_x1", "delay_ls_lh_cc_x1", "delay_typ_ls_lh_cc_x1"}
    assert cc["delay_typ_ls_lh_cc_x1"][4] == (TYP,) and not cc["delay_typ_ls_lh_cc_x1"][5]
    assert cr["delay_typ_ls_lh_cr_x1"][5] and cr["vddl_min_ls_lh_cr_x1"][2] == 0.90
    with pytest.raises(SystemExit):
        sizing.gating_rows("nokit_shifter", rows, CORNERS)


# CHOICE

def test_the_least_area_then_the_least_energy_in_either_order():
    candidates = [("a", 60.0, 300.0, 0.05), ("b", 55.0, 400.0, 0.01), ("c", 55.0, 350.0, 0.02), ("d", 50.0, 100.0, -0.01)]
    assert sizing.choose(candidates) == (("c", 55.0, 350.0, 0.02), True)
    assert sizing.choose(list(reversed(candidates))) == (("c", 55.0, 350.0, 0.02), True)


def test_with_none_qualifying_the_largest_least_margin_in_either_order():
    candidates = [("a", 50.0, 300.0, -0.20), ("b", 60.0, 400.0, -0.01), ("c", 55.0, 350.0, -math.inf)]
    assert sizing.choose(candidates) == (("b", 60.0, 400.0, -0.01), False)
    assert sizing.choose(list(reversed(candidates))) == (("b", 60.0, 400.0, -0.01), False)


def test_no_candidate_fails():
    with pytest.raises(SystemExit):
        sizing.choose([])


# VARIANTS

def schematic(cell):
    return (ROOT / "cells" / f"{cell}.spice").read_text()


def test_a_variant_moves_only_its_devices_and_m4_follows_m2():
    base = sizing.devices(schematic("ls_lh_cr_x1"))
    text = sizing.resized(schematic("ls_lh_cr_x1"), {"m2": 2.70, "m1": 0.45, "m6": 0.60})
    parts = sizing.devices(text)
    assert (parts["m2"]["w"], parts["m4"]["w"], parts["m1"]["w"], parts["m6"]["w"]) == (2.70, 2.70, 0.45, 0.60)
    assert parts["m2"]["ng"] == base["m2"]["ng"]
    assert {n: p for n, p in parts.items() if n not in ("m2", "m4", "m1", "m6")} == \
        {n: p for n, p in base.items() if n not in ("m2", "m4", "m1", "m6")}
    assert sizing.ratios(parts) == pytest.approx((2.70 / 0.45, 2.70 / base["m3"]["w"]))


def test_the_thick_reference_changes_only_the_input_inverter():
    base = sizing.devices(schematic("ls_lh_cc_x1"))
    thick = sizing.devices(sizing.resized(schematic("ls_lh_cc_x1"), {}, thick=True))
    assert thick["in_n"] == {"model": "sg13_hv_nmos", "w": 1.08, "l": 0.45, "ng": 1}
    assert thick["in_p"] == {"model": "sg13_hv_pmos", "w": 0.40, "l": 0.40, "ng": 1}
    assert {n: p for n, p in thick.items() if not n.startswith("in_")} == \
        {n: p for n, p in base.items() if not n.startswith("in_")}


def test_a_device_the_schematic_lacks_is_refused():
    with pytest.raises(SystemExit):
        sizing.resized(schematic("ls_lh_cc_x1"), {"m5": 0.45})


def test_the_grid_holds_the_schematic_sizes():
    for cell in sizing.GRID:
        found, chosen = sizing.variants(cell, schematic(cell))
        assert chosen in found, cell
        assert len({sizing.label(sizes) for sizes in found}) == len(found)


def test_the_row_draws_a_variant_or_says_it_cannot(drcells_bin, tmp_path, monkeypatch):
    monkeypatch.setattr(sizing, "DRCELLS", drcells_bin)
    text = schematic("ls_lh_cc_x1")
    assert sizing.drawn_area("ls_lh_cc_x1", text, tmp_path / "as_is") > 0
    wide = sizing.resized(text, {"m2": 3.50, "m1": 0.60})
    assert sizing.drawn_area("ls_lh_cc_x1", wide, tmp_path / "wide") is None


# COMMITTED RESULTS

def committed(name):
    lines = (ROOT / "study" / "results" / name).read_text().splitlines()
    assert lines[0].startswith("# generated by study/size_shifters.py")
    import csv
    return list(csv.DictReader(lines[1:]))


@pytest.mark.parametrize("text", ["", "# generated by study/size_shifters.py\ncell,variant\nls_lh_cc_x1,x\n",
                                  "cell,variant\n"])
def test_a_missing_or_garbled_sweep_fails(tmp_path, text):
    path = tmp_path / "sizing.csv"
    path.write_text(text)
    with pytest.raises(SystemExit):
        sizing.read_sweep(path)
    with pytest.raises(FileNotFoundError):
        sizing.read_sweep(tmp_path / "absent.csv")


def test_the_committed_choice_follows_from_the_committed_sweep():
    sweep = sizing.read_sweep(ROOT / "study" / "results" / "sizing.csv")
    rows = {row["name"]: row for row in kit.limits()["spec"]}
    for choice in committed("sizing_choice.csv"):
        cell = choice["cell"]
        candidates = []
        for name in sorted({r["variant"] for r in sweep if r["cell"] == cell and r["inverter"] == "lv"
                            and r["area_um2"] != "not drawn"}):
            points = {r["corner"]: r for r in sweep if r["cell"] == cell and r["variant"] == name}

            def value(text):
                return text if text in (sizing.NO_FLIP, sizing.NO_EDGE) else float(text)
            found = {corner: {"vddl_min": value(p["vddl_min_v"]), "worst": value(p["worst_edge_ns"])}
                     for corner, p in points.items()}
            least, _ = sizing.least_margin(found, sizing.gating_rows(cell, rows, tuple(kit.corners())))
            candidates.append((name, float(points[TYP]["area_um2"]), float(points[TYP]["vddh_energy_fj"]), least))
        best, qualifies = sizing.choose(candidates)
        assert best[0] == choice["variant"], cell
        assert best[3] == pytest.approx(float(choice["least_margin"]), abs=1e-4)
        assert qualifies == (choice["qualifies"] == "yes")
