import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
LEF_PINS = ROOT / "tests" / "lef_pins.py"
CASES = ROOT / "tests" / "cases" / "lef"
BASE_LEF = (CASES / "inv.lef").read_text()
BASE_DUMP = CASES / "inv.shapes"


def run_check(lef, dump=BASE_DUMP):
    return subprocess.run([sys.executable, str(LEF_PINS), str(lef), str(dump)],
                          capture_output=True, text=True, cwd=ROOT)


# --- 1. the committed LEF of every cell ---------------------------------------------------------

def test_committed_lef_pins_equal_drawn_pins(tmp_path, drcells_bin):
    binary = drcells_bin  # the fixture fails the test when the binary is missing
    listed = subprocess.run([str(binary), "list"], capture_output=True, text=True, cwd=ROOT)
    assert listed.returncode == 0, f"drcells list failed:\n{listed.stderr}"
    cells = [line.strip() for line in listed.stdout.splitlines() if line.strip()]
    assert cells, "drcells list printed no cell"
    dumped = subprocess.run([str(binary), "shapes", "--out", str(tmp_path)], capture_output=True, text=True,
                            cwd=ROOT)
    assert dumped.returncode == 0, f"drcells shapes failed:\n{dumped.stderr}"
    failures = []
    for cell in cells:
        lef, dump = ROOT / "lef" / f"{cell}.lef", tmp_path / f"{cell}.shapes"
        result = run_check(lef, dump)
        if result.returncode:
            failures.append(f"{cell}:\n{result.stdout}{result.stderr}")
    assert not failures, "\n".join(failures)


# --- 2. lef_pins.py -----------------------------------------------------------------------------

def changed_lef(tmp_path, old, new, count=1):
    assert BASE_LEF.count(old) == count, f"test case text {old!r} not found {count} times"
    path = tmp_path / "inv.lef"
    path.write_text(BASE_LEF.replace(old, new))
    return path


def test_equal_passes():
    result = run_check(CASES / "inv.lef")
    assert result.returncode == 0, result.stdout + result.stderr
    assert "equal" in result.stdout


def test_same_numbers_written_otherwise_pass(tmp_path):
    # trailing zeros and swapped corners are the same rectangle
    lef = changed_lef(tmp_path, "RECT 0.59 1.15 0.85 3.78 ;", "RECT 0.850 3.780 0.590 1.150 ;")
    result = run_check(lef)
    assert result.returncode == 0, result.stdout + result.stderr


@pytest.mark.parametrize("moved,shown", [("RECT 0.595 1.15 0.855 3.78 ;", "0.595 1.15 0.855 3.78"),
                                         ("RECT 0.585 1.15 0.845 3.78 ;", "0.585 1.15 0.845 3.78")],
                         ids=["plus-0.005", "minus-0.005"])
def test_pin_rect_moved_by_5nm_fails(tmp_path, moved, shown):
    result = run_check(changed_lef(tmp_path, "RECT 0.59 1.15 0.85 3.78 ;", moved))
    assert result.returncode == 1, result.stdout + result.stderr
    assert "PIN A: drawn RECT Metal1 0.59 1.15 0.85 3.78 missing from the LEF" in result.stdout
    assert f"PIN A: LEF RECT Metal1 {shown} not drawn" in result.stdout


def test_pin_missing_from_lef_fails(tmp_path):
    start = BASE_LEF.index("  PIN A\n")
    end = BASE_LEF.index("  END A\n") + len("  END A\n")
    lef = tmp_path / "inv.lef"
    lef.write_text(BASE_LEF[:start] + BASE_LEF[end:])
    result = run_check(lef)
    assert result.returncode == 1
    assert "PIN A: drawn, missing from the LEF" in result.stdout


def test_pin_only_in_lef_fails(tmp_path):
    extra = ("  PIN B\n    DIRECTION INPUT ;\n    PORT\n      LAYER Metal1 ;\n"
             "        RECT 1 1 1.2 2 ;\n    END\n  END B\n  OBS\n")
    result = run_check(changed_lef(tmp_path, "  OBS\n", extra))
    assert result.returncode == 1
    assert "PIN B: in the LEF, not drawn" in result.stdout


def test_pin_rect_missing_from_lef_fails(tmp_path):
    result = run_check(changed_lef(tmp_path, "        RECT 1.3 3.78 1.8 4.04 ;\n", ""))
    assert result.returncode == 1
    assert "PIN Y: drawn RECT Metal1 1.3 3.78 1.8 4.04 missing from the LEF" in result.stdout


def test_pin_on_other_layer_fails(tmp_path):
    old = "    PORT\n      LAYER Metal1 ;\n        RECT 0.59"
    result = run_check(changed_lef(tmp_path, old, old.replace("Metal1", "Metal2")))
    assert result.returncode == 1
    assert "PIN A: LEF RECT Metal2 0.59 1.15 0.85 3.78 not drawn" in result.stdout


@pytest.mark.parametrize("size", ["SIZE 1.925 BY 5.04 ;", "SIZE 1.915 BY 5.04 ;", "SIZE 1.92 BY 5.045 ;"])
def test_size_differs_fails(tmp_path, size):
    result = run_check(changed_lef(tmp_path, "SIZE 1.92 BY 5.04 ;", size))
    assert result.returncode == 1
    assert "MACRO inv: SIZE" in result.stdout and "1.92 BY 5.04 drawn" in result.stdout


def test_no_size_fails(tmp_path):
    result = run_check(changed_lef(tmp_path, "  SIZE 1.92 BY 5.04 ;\n", ""))
    assert result.returncode == 1 and "MACRO inv: no SIZE" in result.stdout


def test_other_macro_name_fails(tmp_path):
    lef = changed_lef(tmp_path, "MACRO inv\n", "MACRO inv_x2\n")
    lef.write_text(lef.read_text().replace("END inv\n", "END inv_x2\n"))
    result = run_check(lef)
    assert result.returncode == 1 and "MACRO inv: not in the LEF (it has inv_x2)" in result.stdout


def test_instance_orientations_move_pins(tmp_path):
    # tap's VSS pin (0 -220 480 220) under MX at (480, 5040), MY at (1920, 0), R180 at (1920, 5040)
    dump = tmp_path / "row.shapes"
    dump.write_text("cell tap 480 5040\npin VSS Metal1.pin 0 -220 480 220\nend\n"
                    "cell row 1920 5040\ninst tap MX 480 5040\ninst tap MY 1920 0\ninst tap R180 1920 5040\nend\n")
    lef = tmp_path / "row.lef"
    lef.write_text("MACRO row\n  SIZE 1.92 BY 5.04 ;\n  PIN VSS\n    PORT\n      LAYER Metal1 ;\n"
                   "        RECT 0.48 4.82 0.96 5.26 ;\n        RECT 1.44 -0.22 1.92 0.22 ;\n"
                   "        RECT 1.44 4.82 1.92 5.26 ;\n    END\n  END VSS\nEND row\nEND LIBRARY\n")
    result = run_check(lef, dump)
    assert result.returncode == 0, result.stdout + result.stderr


@pytest.mark.parametrize("old,new,words", [
    ("  END A\n", "", "END"),
    ("RECT 0.59 1.15 0.85 3.78 ;", "RECT 0.59 1.15 0.85 ;", "RECT needs 4 numbers"),
    ("RECT 0.59 1.15 0.85 3.78 ;", "RECT 0.59 1.15 0.85 abc ;", "'abc' is not a number"),
    ("RECT 0.59 1.15 0.85 3.78 ;", "RECT 0.59 1.15 0.85 3.78", "END"),
    ("SIZE 1.92 BY 5.04 ;", "SIZE 1.92 5.04 ;", "SIZE is not"),
    ("      LAYER Metal1 ;\n        RECT 0.59", "        RECT 0.59", "RECT before any LAYER"),
    ("END inv\n", "END nand\n", "END nand where END inv closes the MACRO"),
    ("        RECT 0.59 1.15 0.85 3.78 ;", "        POLYGON 0.59 1.15 0.85 1.15 0.85 3.78 ;",
     "POLYGON in PORT of PIN A"),
], ids=["no-pin-end", "rect-3-numbers", "rect-word", "rect-no-semicolon", "size-no-by", "rect-no-layer",
        "wrong-macro-end", "polygon"])
def test_unparseable_lef_fails(tmp_path, old, new, words):
    lef = changed_lef(tmp_path, old, new)
    result = run_check(lef)
    assert result.returncode == 2, result.stdout + result.stderr
    assert f"{lef}:" in result.stderr and words in result.stderr, result.stderr


@pytest.mark.parametrize("text", ["", "VERSION 5.8 ;\nEND LIBRARY\n", "MACRO inv\n  SIZE 1.92 BY 5.04 ;\n"],
                         ids=["empty", "no-macro", "cut-short"])
def test_lef_without_whole_macro_fails(tmp_path, text):
    lef = tmp_path / "inv.lef"
    lef.write_text(text)
    result = run_check(lef)
    assert result.returncode == 2, result.stdout + result.stderr
    assert str(lef) in result.stderr


def test_missing_lef_fails(tmp_path):
    missing = tmp_path / "none.lef"
    result = run_check(missing)
    assert result.returncode == 2 and f"{missing}: cannot read the LEF" in result.stderr


def test_missing_dump_fails(tmp_path):
    missing = tmp_path / "none.shapes"
    result = run_check(CASES / "inv.lef", missing)
    assert result.returncode == 2 and f"{missing}: cannot read the shape dump" in result.stderr


def test_garbled_dump_fails(tmp_path):
    dump = tmp_path / "inv.shapes"
    dump.write_text("cell inv 1920 5040\npin A Metal1.pin 590 1150 850\nend\n")
    result = run_check(CASES / "inv.lef", dump)
    assert result.returncode == 2 and f"{dump}:2: wrong field count" in result.stderr
