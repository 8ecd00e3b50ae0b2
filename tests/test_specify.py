import importlib.util
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
GENERATOR = ROOT / "char" / "specify.py"

spec = importlib.util.spec_from_file_location("specify", GENERATOR)
specify = importlib.util.module_from_spec(spec)
spec.loader.exec_module(specify)

SLEWS = "0.02, 0.05, 0.09"
LOADS = "0.001, 0.008, 0.02"


def table(kind, base):
    rows = [", ".join(f"{base + 0.1 * i + 0.01 * j:g}" for j in range(3)) for i in range(3)]
    body = ", \\\n".join(f'            "{row}"' for row in rows)
    return f"        {kind} (delay_template) {{\n          values ( \\\n{body}\n          );\n        }}\n"


def cell(name, sense, rise, fall, tables=("cell_rise", "cell_fall")):
    parts = {"cell_rise": table("cell_rise", rise), "cell_fall": table("cell_fall", fall)}
    return (f"  cell ({name}) {{\n    pin (A) {{ direction : input; }}\n"
            f'    pin (Y) {{\n      direction : output;\n      timing () {{\n        related_pin : "A";\n'
            f"        timing_sense : {sense};\n" + "".join(parts[t] for t in tables) + "      }\n    }\n  }\n")


def liberty(cells, slews=SLEWS, loads=LOADS):
    return ("/* a comment { with a brace */\nlibrary (nokit_typ) {\n"
            '  time_unit : "1ns";\n  capacitive_load_unit (1, pf);\n'
            "  lu_table_template (delay_template) {\n    variable_1 : input_net_transition;\n"
            f'    variable_2 : total_output_net_capacitance;\n    index_1 ("{slews}");\n    index_2 ("{loads}");\n'
            "  }\n" + "".join(cells) + "}\n")


BUF = cell("buf_x1", "positive_unate", 1.0, 2.0)
INV = cell("inv_x1", "negative_unate", 3.0, 4.0)


def view(name, gate="buf"):
    return (f"// {name}: hand text\n`timescale 1ns / 1ps\n`celldefine\nmodule {name} (A, Y);\n"
            f"  input A;\n  output Y;\n  {gate} (Y, A);\nendmodule\n`endcelldefine\n")


def written(tmp_path, text, views):
    (tmp_path / "typ.lib").write_text(text)
    folder = tmp_path / "cells"
    folder.mkdir(exist_ok=True)
    for name, body in views.items():
        (folder / f"{name}.v").write_text(body)
    assert specify.main(["--lib", str(tmp_path / "typ.lib"), "--views", str(folder)]) == 0
    return {name: (folder / f"{name}.v").read_text() for name in views}


def paths(text):
    return [line.strip() for line in text.splitlines() if "=>" in line]


# COMMITTED VIEWS

def test_the_committed_views_are_what_the_committed_liberty_writes():
    run = subprocess.run([sys.executable, str(GENERATOR), "--check"], capture_output=True, text=True)
    assert run.returncode == 0, run.stderr
    for name in ("hv_inv_x1", "hv_buf_x2", "ls_lh_cc_x1", "ls_lh_cr_x1", "ls_lh_cc_x4", "ls_lh_cm_x1"):
        first = (ROOT / "cells" / f"{name}.v").read_text().splitlines()[0]
        assert first.startswith(f"// {name}: ") and "char/specify.py" in first


def test_check_names_a_stale_view_and_writes_nothing(tmp_path):
    written(tmp_path, liberty([BUF]), {"buf_x1": view("buf_x1")})
    stale = tmp_path / "cells" / "buf_x1.v"
    text = stale.read_text().replace("1.110", "1.111")
    stale.write_text(text)
    run = subprocess.run([sys.executable, str(GENERATOR), "--check", "--lib", str(tmp_path / "typ.lib"),
                          "--views", str(tmp_path / "cells")], capture_output=True, text=True)
    assert run.returncode == 1 and "buf_x1.v" in run.stderr
    assert stale.read_text() == text


# PICKED POINT

@pytest.mark.parametrize("index, target, picked", [
    ([0.02, 0.05, 0.09], 0.06, 1),
    ([0.02, 0.03, 0.07], 0.06, 2),
    ([0.001, 0.008, 0.02], 0.010, 1),
    ([0.001, 0.005, 0.011], 0.010, 2),
    ([0.04, 0.08], 0.06, 0),
])
def test_the_nearest_index_entry_on_either_side(index, target, picked):
    assert specify.nearest(index, target) == picked


@pytest.mark.parametrize("slews, loads, rise", [
    ("0.02, 0.05, 0.09", "0.001, 0.008, 0.02", "1.110"),
    ("0.02, 0.03, 0.07", "0.001, 0.005, 0.011", "1.220"),
    ("0.02, 0.07, 0.2", "0.009, 0.03, 0.06", "1.100"),
])
def test_the_delay_is_the_entry_at_the_nearest_point(tmp_path, slews, loads, rise):
    text = written(tmp_path, liberty([BUF], slews, loads), {"buf_x1": view("buf_x1")})["buf_x1"]
    assert paths(text)[0].startswith(f"(A => Y) = ({rise}, ")


# SENSES

def test_rise_and_fall_are_those_of_the_output_for_either_sense(tmp_path):
    texts = written(tmp_path, liberty([BUF, INV]), {"buf_x1": view("buf_x1"), "inv_x1": view("inv_x1", "not")})
    assert paths(texts["buf_x1"]) == ["(A => Y) = (1.110, 2.110);"]
    assert paths(texts["inv_x1"]) == ["(A => Y) = (3.110, 4.110);"]


# FAILURES

@pytest.mark.parametrize("case, text, body, cause", [
    ("missing liberty", None, view("buf_x1"), "is missing"),
    ("cell not in liberty", liberty([INV]), view("buf_x1"), "no cell buf_x1"),
    ("garbled values", liberty([BUF]).replace("1.11, 1.12", "1.11, 1.x2", 1), view("buf_x1"), "no number"),
    ("short values", liberty([BUF]).replace("1.11, 1.12", "1.11", 1), view("buf_x1"), "are not 3 by 3"),
    ("unclosed group", liberty([BUF]).rstrip()[:-1], view("buf_x1"), "never closed"),
    ("no endmodule", liberty([BUF]), view("buf_x1").replace("endmodule\n", ""), "0 endmodule"),
    ("no cell_fall", liberty([cell("buf_x1", "positive_unate", 1.0, 2.0, ("cell_rise",))]), view("buf_x1"),
     "0 cell_fall tables"),
    ("zero delay", liberty([cell("buf_x1", "positive_unate", -0.11, 2.0)]), view("buf_x1"), "no delay"),
])
def test_a_generator_input_it_cannot_use_fails(tmp_path, case, text, body, cause):
    if text is not None:
        (tmp_path / "typ.lib").write_text(text)
    (tmp_path / "cells").mkdir()
    (tmp_path / "cells" / "buf_x1.v").write_text(body)
    with pytest.raises(SystemExit, match=cause):
        specify.main(["--lib", str(tmp_path / "typ.lib"), "--views", str(tmp_path / "cells")])
    assert (tmp_path / "cells" / "buf_x1.v").read_text() == body


# FUNCTION PART

def test_only_the_block_changes(tmp_path):
    hand = ("// buf_x1: hand text  \n`timescale 1ns / 1ps\n`celldefine\n\nmodule buf_x1 (A, Y);\n"
            "  input A;   // data\n  output Y;\n\tbuf (Y, A);\n")
    tail = "endmodule\n`endcelldefine\n"
    inserted = written(tmp_path, liberty([BUF]), {"buf_x1": hand + tail})["buf_x1"]
    block = inserted[len(hand):-len(tail)].splitlines(keepends=True)
    assert inserted.startswith(hand) and inserted.endswith(tail)
    assert block[0] == "  specify\n" and block[-1] == "  endspecify\n"
    assert paths(inserted) == ["(A => Y) = (1.110, 2.110);"]
    stale = hand + "\tspecify\n    (A => Y) = (9.000, 9.000);\n\tendspecify\n" + tail
    rewritten = written(tmp_path, liberty([BUF]), {"buf_x1": stale})["buf_x1"]
    assert rewritten == hand + "\tspecify\n" + "".join(block[1:-1]) + "\tendspecify\n" + tail


# TIES

def tie_cell(hi='"1"', timing=""):
    return ("  cell (tie_x1) {\n"
            f"    pin (HI) {{\n      direction : output;\n      function : {hi};\n{timing}    }}\n"
            '    pin (LO) {\n      direction : output;\n      function : "0";\n    }\n  }\n')


TIE_VIEW = ("// tie_x1: hand text\n`timescale 1ns / 1ps\n`celldefine\nmodule tie_x1 (HI, LO);\n  output HI;\n"
            "  output LO;\n  assign HI = 1'b1;\n  assign LO = 1'b0;\nendmodule\n`endcelldefine\n")


def test_a_tie_view_is_left_without_a_block(tmp_path):
    texts = written(tmp_path, liberty([BUF, tie_cell()]), {"buf_x1": view("buf_x1"), "tie_x1": TIE_VIEW})
    assert texts["tie_x1"] == TIE_VIEW
    assert paths(texts["buf_x1"]) == ["(A => Y) = (1.110, 2.110);"]


def test_a_stale_block_in_a_tie_view_is_taken_out(tmp_path):
    stale = TIE_VIEW.replace("endmodule\n", "  specify\n    (A => HI) = (1.000, 1.000);\n  endspecify\nendmodule\n")
    assert written(tmp_path, liberty([tie_cell()]), {"tie_x1": stale})["tie_x1"] == TIE_VIEW


@pytest.mark.parametrize("case, lib, cause", [
    ("function of a pin", liberty([tie_cell('"A"')]), "no arc to HI"),
    ("no function", liberty([tie_cell('"1"').replace('      function : "1";\n', "")]), "no arc to HI"),
    ("not in liberty", liberty([BUF]), "no cell tie_x1"),
    ("an arc", liberty([tie_cell(timing='      timing () {\n        related_pin : "A";\n'
                                        "        timing_sense : positive_unate;\n"
                                        + table("cell_rise", 1.0) + table("cell_fall", 2.0) + "      }\n")]),
     "arc A to HI of the Liberty has no such ports"),
])
def test_a_tie_view_its_liberty_does_not_hold_fails(tmp_path, case, lib, cause):
    (tmp_path / "typ.lib").write_text(lib)
    (tmp_path / "cells").mkdir()
    (tmp_path / "cells" / "tie_x1.v").write_text(TIE_VIEW)
    with pytest.raises(SystemExit, match=cause):
        specify.main(["--lib", str(tmp_path / "typ.lib"), "--views", str(tmp_path / "cells")])
    assert (tmp_path / "cells" / "tie_x1.v").read_text() == TIE_VIEW


# SEVERAL INPUTS

def gate_cell(name):
    """A cell of inputs A and B, an arc from each to Y, and an input internal_power with a `when` on A."""
    hidden = ('      internal_power () {\n        when : "!B";\n        related_pg_pin : VDDH;\n'
              '        rise_power (input_energy_template) {\n          values ("0.1, 0.2, 0.3");\n        }\n      }\n')
    arcs = "".join(f'      timing () {{\n        related_pin : "{pin}";\n        timing_sense : negative_unate;\n'
                   + table("cell_rise", rise) + table("cell_fall", fall) + "      }\n"
                   for pin, rise, fall in (("A", 5.0, 6.0), ("B", 7.0, 8.0)))
    return (f"  cell ({name}) {{\n    pin (A) {{\n      direction : input;\n{hidden}    }}\n"
            "    pin (B) { direction : input; }\n"
            f'    pin (Y) {{\n      direction : output;\n      function : "!(A & B)";\n{arcs}    }}\n  }}\n')


GATE_VIEW = ("// nand2_x1: hand text\n`timescale 1ns / 1ps\n`celldefine\nmodule nand2_x1 (A, B, Y);\n  input A;\n"
             "  input B;\n  output Y;\n  nand (Y, A, B);\nendmodule\n`endcelldefine\n")


def test_a_cell_of_two_inputs_gets_a_path_per_arc_and_a_one_input_cell_keeps_its_own(tmp_path):
    (tmp_path / "alone").mkdir()
    alone = written(tmp_path / "alone", liberty([BUF]), {"buf_x1": view("buf_x1")})["buf_x1"]
    texts = written(tmp_path, liberty([BUF, gate_cell("nand2_x1")]), {"buf_x1": view("buf_x1"), "nand2_x1": GATE_VIEW})
    assert paths(texts["nand2_x1"]) == ["(A => Y) = (5.110, 6.110);", "(B => Y) = (7.110, 8.110);"]
    assert texts["buf_x1"] == alone
