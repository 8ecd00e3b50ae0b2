import csv
import itertools
import os
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "study"))

import kit  # noqa: E402
import plot_sweep  # noqa: E402
import ratio_sweep as sweep  # noqa: E402
import size_shifters as sizing  # noqa: E402

NO_FLIP = sizing.NO_FLIP
TYP, SLOW, SF = "typ_1p20V_3p30V_25C", "slow_1p08V_3p00V_125C", "sf_1p08V_3p60V_m40C"


# FINGERS

@pytest.mark.parametrize("width, drawn", [
    (1.76, (1, 1.76)), (1.77, None), (2.16, (2, 2.16)), (2.15, None), (3.52, (2, 3.52)), (3.60, (3, 3.60)),
    (5.28, (3, 5.28)), (5.30, None), (1.08, (1, 1.08)), (1.07, None)])
def test_a_width_just_past_each_finger_window_is_not_drawn(width, drawn):
    assert sweep.fingers(width) == drawn


# VARIANTS

def schematic(cell):
    return (ROOT / "cells" / f"{cell}.spice").read_text()


@pytest.mark.parametrize("cell", sweep.CELLS)
def test_the_variants_hold_their_ratio_and_the_schematic(cell):
    found = sweep.variants(cell, schematic(cell))
    names = [name for name, _, _ in found]
    assert len(set(names)) == len(names) and f"{cell}_schematic" in names
    for name, r, sizes in found:
        if sizes is None or name.endswith("_schematic"):
            continue
        text = sweep.schematic(schematic(cell), cell, name, sizes)
        parts = sizing.devices(text)
        assert (parts["m1"]["l"], parts["m3"]["l"]) == (sizes["m1_l"], sizes["m3_l"]), name
        assert sweep.ratio_of(text) * sweep.BASE_LENGTH_UM / parts["m1"]["l"] == pytest.approx(r, rel=0.03), name
        assert parts["m2"]["ng"] == parts["m4"]["ng"] == sizes["ng"]
        assert parts["out_n"]["w"] == pytest.approx(sizes["out_n"]), name
        if "mid_n" in parts:
            assert parts["mid_n"]["w"] == pytest.approx(sizes["mid_n"]), name
        assert f".subckt {name} " in text and f".ends {name}" in text


# The earlier grids keep their names, so that their committed rows stand beside the joint grid's
@pytest.mark.parametrize("cell", sweep.CELLS)
def test_the_joint_grid_spans_the_output_nmos_against_m1s_length(cell):
    joint = {name: sizes for name, _, sizes in sweep.variants(cell, schematic(cell), "joint")}
    everything = {name for name, _, _ in sweep.variants(cell, schematic(cell))}
    assert set(joint) <= everything
    device = "mid_n" if cell == "ls_lh_cc_x4" else "out_n"
    swept = {(sizes[device], sizes["m1_l"]) for name, sizes in joint.items() if sizes and not name.endswith("_schematic")}
    block = sweep.JOINT[cell]["blocks"][0]
    lengths = {(lengths or (sweep.BASE_LENGTH_UM,))[0] for lengths in block["lengths"]}
    assert set(itertools.product(sweep.OUTPUT_N_UM, lengths)) <= swept
    measured = {row["variant"] for row in committed("ratio_sweep.csv") if row["cell"] == cell}
    assert {name for name in everything if "_n" not in name[len(cell):] and "_m" not in name[len(cell):]} & measured


# The kit's least sg13_hv_nmos width, 0.30 um, is drawn and one grid step under it is not; 1.08 um is
# the least one-rectangle finger, and just under it no form fits
@pytest.mark.parametrize("width, drawn", [(0.30, True), (0.295, False), (0.65, True), (1.08, True), (1.075, False)])
def test_an_output_nmos_just_past_each_bound_is_not_drawn(tmp_path, width, drawn):
    cell = "ls_lh_cc_x1"
    sizes = next(sizes for name, _, sizes in sweep.variants(cell, schematic(cell), "joint") if sizes) | {"out_n": width}
    name = sweep.variant_name(cell, 14, 0.30, 0.30, 0.30, output_n=width)
    refusal = sweep.draw(cell, name, sweep.schematic(schematic(cell), cell, name, sizes), tmp_path)
    assert (refusal is None) == drawn, refusal
    if not drawn:
        assert "out_n" in refusal


# PICKING

def table(entries, vddl_off=1e-12, ramp=3e-12):
    """Rows of a sweep table: (variant, target R, area, energy at every corner, VDDL_min per corner,
    worst edge); the VDDL-off current and ramp charge at every corner, or per variant by name."""
    rows = []
    for name, r, area, energy, vddl, edge in entries:
        for corner, v in zip((TYP, SLOW, SF), vddl):
            rows.append(dict.fromkeys(sweep.COLUMNS, "") | {
                "cell": "ls_lh_cc_x1", "variant": name, "ratio_target": str(r), "ratio": str(r), "status": "measured",
                "area_um2": str(area), "corner": corner, "vddl_min_v": str(v), "worst_edge_ns": str(edge),
                "vddh_energy_fj": str(energy),
                "vddl_off_i_vddh_a": str(vddl_off[name] if isinstance(vddl_off, dict) else vddl_off),
                "ramp_a1_charge_vddh_c": str(ramp[name] if isinstance(ramp, dict) else ramp)})
    return rows


def test_the_worst_corner_in_either_order():
    assert sweep.worst([0.83, 0.90, 0.84]) == 0.90
    assert sweep.worst([0.84, 0.90, 0.83]) == 0.90
    assert sweep.worst([0.83, NO_FLIP]) == NO_FLIP and sweep.worst([NO_FLIP, 0.83]) == NO_FLIP


def test_the_least_ratio_in_either_order_and_just_past_the_spare():
    entries = [("a", 6, 50, 300, (0.85, 0.85, 0.9301), 0.4), ("b", 7, 50, 300, (0.85, 0.85, 0.9300), 0.4),
               ("c", 9, 50, 300, (0.85, 0.85, 0.91), 0.4), ("d", 5, 50, 300, (0.85, NO_FLIP, 0.9), 0.4)]
    assert sweep.least_meeting(table(entries), "ls_lh_cc_x1") == 7
    assert sweep.least_meeting(table(entries[::-1]), "ls_lh_cc_x1") == 7
    assert sweep.least_meeting(table(entries[:1]), "ls_lh_cc_x1") is None


def test_the_rule_picks_the_least_energy_among_equal_areas_in_either_order():
    entries = [("a", 9, 53.2, 349.0, (0.85, 0.85, 0.92), 0.5), ("b", 10, 53.2, 348.0, (0.84, 0.84, 0.90), 0.5),
               ("c", 11, 53.2, 347.0, (0.83, 0.83, 0.95), 0.5)]
    for order in (entries, entries[::-1]):
        (name, _, energy, least, _), qualifies, _ = sweep.choose_from(table(order), "ls_lh_cc_x1")
        assert (name, energy, qualifies) == ("b", 348.0, True)


# With 10 % spare: 6.3 pC of ramp charge, 0.9 nA with VDDL off, 351 fJ at typ
@pytest.mark.parametrize("figure, inside, past", [("ramp", 6.299e-12, 6.301e-12), ("vddl_off", 0.899e-9, 0.901e-9)])
def test_a_supply_state_just_past_its_spare_does_not_qualify_in_either_order(figure, inside, past):
    entries = [("a", 11, 53.2, 340.0, (0.85, 0.85, 0.90), 0.5), ("b", 11, 50.0, 340.0, (0.85, 0.85, 0.90), 0.5)]
    for order in (entries, entries[::-1]):
        values = {"a": inside, "b": past}
        (name, _, _, least, where), qualifies, _ = sweep.choose_from(table(order, **{figure: values}), "ls_lh_cc_x1")
        assert (name, qualifies) == ("a", True)
        values = {"a": past, "b": past}
        (name, _, _, least, where), qualifies, _ = sweep.choose_from(table(order, **{figure: values}), "ls_lh_cc_x1")
        assert not qualifies and least < 0 and figure in where


def test_energy_just_past_its_typ_spare_does_not_qualify():
    entries = [("a", 11, 50.0, 351.1, (0.85, 0.85, 0.90), 0.5), ("b", 11, 53.2, 350.9, (0.85, 0.85, 0.90), 0.5)]
    for order in (entries, entries[::-1]):
        (name, _, energy, _, _), qualifies, _ = sweep.choose_from(table(order), "ls_lh_cc_x1")
        assert (name, energy, qualifies) == ("b", 350.9, True)


# Neither variant meets the 390 fJ spare at typ, which sets both least margins; b's is the larger, but
# b's VDDL_min is just over the 0.95 V row at sf, and a meets every row at its bound.
@pytest.mark.parametrize("vddl_b, chosen", [(0.9501, "a"), (0.9499, "b")])
def test_with_no_spare_met_a_variant_that_meets_every_row_goes_first_in_either_order(vddl_b, chosen):
    entries = [("a", 11, 50.0, 389.0, (0.85, 0.85, 0.94), 0.5), ("b", 11, 50.0, 388.0, (0.85, 0.85, vddl_b), 0.5)]
    for order in (entries, entries[::-1]):
        (name, _, _, least, where), qualifies, meets = sweep.choose_from(table(order), "ls_lh_cc_x1")
        assert (name, qualifies, meets) == (chosen, False, True)
        assert "energy_typ" in where
    (name, _, _, _, _), qualifies, meets = sweep.choose_from(table(entries[1:]), "ls_lh_cc_x1")
    assert (name, qualifies, meets) == ("b", False, vddl_b <= 0.95)


def test_a_missing_or_garbled_table_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        sweep.read(tmp_path / "absent.csv")
    garbled = tmp_path / "garbled.csv"
    garbled.write_text("# generated by study/ratio_sweep.py\ncell,variant\nls_lh_cc_x1,x\n")
    with pytest.raises(SystemExit):
        sweep.read(garbled)
    with pytest.raises(SystemExit):
        plot_sweep.line(garbled)


def written(path, rows):
    with open(path, "w", newline="") as file:
        file.write("# generated by study/ratio_sweep.py: test table\n")
        out = csv.DictWriter(file, sweep.COLUMNS)
        out.writeheader()
        out.writerows(rows)


def test_a_sweep_of_one_cell_keeps_the_other_cells_rows(tmp_path):
    path = tmp_path / "ratio_sweep.csv"
    rows = table([("a", 11, 50, 300, (0.85, 0.85, 0.90), 0.4)])
    other = [row | {"cell": "ls_lh_cr_x1", "variant": "b"} for row in rows]
    for order in (rows + other, other + rows):
        written(path, order)
        assert {row["variant"] for row in sweep.kept_rows(path, ["ls_lh_cc_x1"])} == {"b"}
        assert {row["variant"] for row in sweep.kept_rows(path, ["ls_lh_cr_x1"])} == {"a"}
    assert sweep.kept_rows(tmp_path / "absent.csv", list(sweep.CELLS)) == []
    with pytest.raises(FileNotFoundError):
        sweep.kept_rows(tmp_path / "absent.csv", ["ls_lh_cc_x1"])
    path.write_text("# generated by study/ratio_sweep.py\ncell,variant\nls_lh_cr_x1,b\n")
    with pytest.raises(SystemExit):
        sweep.kept_rows(path, ["ls_lh_cc_x1"])


def test_a_joint_sweep_keeps_every_row_it_does_not_plan(tmp_path):
    path = tmp_path / "ratio_sweep.csv"
    rows = table([("a", 11, 50, 300, (0.85, 0.85, 0.90), 0.4), ("a_n050", 11, 50, 300, (0.85, 0.85, 0.90), 0.4)])
    other = [row | {"cell": "ls_lh_cr_x1", "variant": "b"} for row in rows[:3]]
    for order in (rows + other, other + rows):
        written(path, order)
        assert {row["variant"] for row in sweep.kept_rows(path, ["ls_lh_cc_x1"], {"a_n050"})} == {"a", "b"}
        assert {row["variant"] for row in sweep.kept_rows(path, list(sweep.CELLS), {"a"})} == {"a_n050", "b"}
    with pytest.raises(FileNotFoundError):
        sweep.kept_rows(tmp_path / "absent.csv", list(sweep.CELLS), {"a"})


# A narrower output NMOS that brings typ energy under its spare against a wider one that is faster: the
# rule takes the one whose least margin is larger, in either order, whatever the widths' order
@pytest.mark.parametrize("edge_narrow, chosen", [(0.55, "narrow"), (0.62, "wide")])
def test_the_rule_weighs_the_output_nmos_in_either_order(edge_narrow, chosen):
    entries = [("wide", 14, 65.3, 372.0, (0.85, 0.85, 0.90), 0.50), ("narrow", 14, 65.3, 340.0, (0.85, 0.85, 0.90), edge_narrow)]
    for order in (entries, entries[::-1]):
        rows = table(order)
        for row in rows:
            row["output_n_w_um"] = "0.500" if row["variant"] == "narrow" else "1.080"
        (name, _, _, least, where), _, _ = sweep.choose_from(rows, "ls_lh_cc_x1")
        assert name == chosen, (order, where)


# b has the larger least margin, but flips in 23 of 24 mismatch samples at sf; a flips in every one
@pytest.mark.parametrize("flips_b, chosen", [("23", "a"), ("24", "b"), ("", "a")])
def test_a_variant_that_flips_in_every_mismatch_sample_goes_first_in_either_order(flips_b, chosen):
    entries = [("a", 11, 50.0, 345.0, (0.85, 0.85, 0.92), 0.5), ("b", 11, 50.0, 340.0, (0.84, 0.84, 0.90), 0.5)]
    for order in (entries, entries[::-1]):
        rows = table(order)
        for row in rows:
            if row["corner"] == SF:
                row["mismatch_flips"] = "24" if row["variant"] == "a" else flips_b
        (name, _, _, _, _), qualifies, _ = sweep.choose_from(rows, "ls_lh_cc_x1")
        assert (name, qualifies) == (chosen, True)


def test_with_no_variant_sampled_the_rule_stands_as_it_was():
    entries = [("a", 11, 50.0, 345.0, (0.85, 0.85, 0.92), 0.5), ("b", 11, 50.0, 340.0, (0.84, 0.84, 0.90), 0.5)]
    for order in (entries, entries[::-1]):
        (name, _, _, _, _), _, _ = sweep.choose_from(table(order), "ls_lh_cc_x1")
        assert name == "b"


# COMMITTED RESULTS

def committed(name):
    lines = (ROOT / "study" / "results" / name).read_text().splitlines()
    assert lines[0].startswith("# generated by study/")
    return list(csv.DictReader(lines[1:]))


# A second simulation of the chosen ls_lh_cc_x1: its schematic, which holds the choice's sizes, flips
# at sf within 10 mV of the extracted variant's VDDL_min in the committed sweep.
def test_the_chosen_variant_against_its_schematic(tmp_path):
    choice, = (c for c in committed("ratio_choice.csv") if c["cell"] == "ls_lh_cc_x1")
    extracted, = (r for r in committed("ratio_sweep.csv") if r["variant"] == choice["variant"] and r["corner"] == SF)
    header = tmp_path / "header.spice"
    header.write_text(kit.header(kit.corners()[SF]))
    os.environ.update(kit.environment(tmp_path / "spiceinit"))
    plain = sizing.vddl_min.vddl_min("ls_lh_cc_x1", header, ROOT / "cells" / "ls_lh_cc_x1.spice", tmp_path / "run")
    assert plain == pytest.approx(float(extracted["vddl_min_v"]), abs=0.010)


def test_the_committed_choice_follows_from_the_committed_sweep():
    rows = sweep.read(ROOT / "study" / "results" / "ratio_sweep.csv")
    for choice in committed("ratio_choice.csv"):
        (name, _, _, least, _), qualifies, meets = sweep.choose_from(rows, choice["cell"])
        assert name == choice["variant"]
        assert least == pytest.approx(float(choice["least_margin"]), abs=1e-4)
        assert qualifies == (choice["qualifies"] == "yes")
        assert meets == (choice["meets_rows"] == "yes")


def test_each_schematic_holds_the_choice_on_extracted_variants():
    for choice in committed("ratio_choice.csv"):
        parts = sizing.devices(schematic(choice["cell"]))
        assert parts["m2"]["w"] == parts["m4"]["w"] == pytest.approx(float(choice["m2_w_um"])), choice["cell"]
        assert parts["m2"]["ng"] == parts["m4"]["ng"] == int(choice["m2_fingers"])
        assert parts["m1"]["w"] == parts["m3"]["w"] == pytest.approx(float(choice["pull_up_w_um"]))
        if choice["series_w_um"]:
            assert parts["m5"]["w"] == pytest.approx(float(choice["series_w_um"]))
        assert parts["k1"]["w"] == parts["k2"]["w"] == pytest.approx(float(choice["keeper_w_um"]))
        assert parts["out_p"]["w"] == pytest.approx(float(choice["output_p_w_um"]))
        assert parts["m1"]["l"] == pytest.approx(float(choice["m1_l_um"]))
        assert parts["m3"]["l"] == pytest.approx(float(choice["m3_l_um"]))
        assert parts["out_n"]["w"] == pytest.approx(float(choice["output_n_w_um"]))
        if choice["middle_n_w_um"]:
            assert parts["mid_n"]["w"] == pytest.approx(float(choice["middle_n_w_um"]))
