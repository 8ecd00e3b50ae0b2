import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "study"))

import plot_tradeoff as tradeoff  # noqa: E402
import ratio_sweep as sweep  # noqa: E402

TYP, SF = tradeoff.TYP, tradeoff.SF


def rows(name, m1, edge, ramp, corners=(TYP, SF), output_n="0.500"):
    return [dict.fromkeys(sweep.COLUMNS, "") | {
        "cell": "ls_lh_cc_x1", "variant": name, "ratio_target": "14", "m2_w_um": "4.200", "output_n_w_um": output_n,
        "m1_l_um": f"{m1:.3f}", "m3_l_um": "0.800", "status": "measured", "corner": corner,
        "worst_edge_ns": str(edge), "ramp_a1_charge_vddh_c": str(ramp), "vddh_energy_fj": "350.0"} for corner in corners]


CHOICE = {"cell": "ls_lh_cc_x1", "variant": "b"}


def test_the_line_holds_only_m1s_length_and_sorts_it_in_either_order():
    entries = [rows("b", 0.85, 0.64, 7.1e-12), rows("a", 0.80, 0.61, 7.6e-12), rows("c", 0.80, 0.60, 7.5e-12, output_n="1.080")]
    for order in (entries, entries[::-1]):
        table = [row for entry in order for row in entry]
        assert [p[4] for p in tradeoff.line(table, CHOICE)] == ["a", "b"]


def test_a_variant_without_its_sf_row_or_a_line_of_one_fails():
    with pytest.raises(SystemExit):
        tradeoff.line(rows("b", 0.85, 0.64, 7.1e-12) + rows("a", 0.80, 0.61, 7.6e-12, corners=(TYP,)), CHOICE)
    with pytest.raises(SystemExit):
        tradeoff.line(rows("b", 0.85, 0.64, 7.1e-12), CHOICE)


# Each figure one step either side of its bound
@pytest.mark.parametrize("edge, ramp, met", [(0.6300, 7.00, "delay_typ, ramp"), (0.6301, 7.00, "ramp"),
                                             (0.6300, 7.01, "delay_typ"), (0.6301, 7.01, "neither")])
def test_the_rows_met_just_past_each_bound(edge, ramp, met):
    text = tradeoff.markdown([(0.85, edge, ramp, 350.0, "b")], 0.63, 7.0, "b")
    assert text.splitlines()[-1].endswith(f"| {met} |")
    assert "(chosen)" in text
