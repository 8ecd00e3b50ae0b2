import re
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "narrow"
OUT = ROOT / "build" / "narrow_test"
CONFIG = "signoff/narrow_test.toml"
MOS_RE = re.compile(r"X\S+ (\S+) (\S+) (\S+) (\S+) (sg13_(?:hv|lv)_[np]mos)\b(.*)")
UNITS = {"u": 1.0, "n": 1e-3}


def length_um(text, name, line):
    match = re.search(rf"\b{name}=([0-9.]+)([un])\b", text)
    assert match, f"no {name} in: {line}"
    return float(match.group(1)) * UNITS[match.group(2)]


def transistors(path):
    """(model, drain, gate, source, body, w, l) of each MOS line, sizes in um."""
    found = []
    for line in path.read_text().splitlines():
        match = MOS_RE.fullmatch(line.strip())
        if match:
            *nets, model, params = match.groups()
            found.append((model, *nets, length_um(params, "w", line), length_um(params, "l", line)))
    return found


def extracted(drcells, cell):
    for view in ("gds", "lef"):
        done = subprocess.run([str(drcells), view, cell, "--cells", str(CASES), "--out", str(OUT)],
                              cwd=ROOT, capture_output=True, text=True)
        assert done.returncode == 0, f"drcells {view} {cell}: {done.stderr}"
    netlist = ROOT / "build" / "extracted" / f"{cell}.spice"
    netlist.unlink(missing_ok=True)
    done = subprocess.run(["signoff", "extract", CONFIG, cell], cwd=ROOT, capture_output=True, text=True)
    assert done.returncode == 0 and netlist.is_file(), f"signoff extract {cell} made no {netlist}: {done.stdout}{done.stderr}"
    return netlist


@pytest.mark.parametrize("cell, width", [("narrow_inv_least", 0.30), ("narrow_inv_mid", 0.65)])
def test_the_narrow_finger_is_extracted_at_the_schematics_width_and_length(drcells_bin, cell, width):
    schematic = [t for t in transistors(CASES / f"{cell}.spice") if t[0] == "sg13_hv_nmos"]
    assert len(schematic) == 1 and schematic[0][5] == width
    drawn = [t for t in transistors(extracted(drcells_bin, cell)) if t[0] == "sg13_hv_nmos"]
    assert len(drawn) == 1, drawn
    (model, *nets, w, l), = drawn
    assert nets == list(schematic[0][1:5])
    assert (w, l) == (pytest.approx(schematic[0][5], abs=1e-6), pytest.approx(schematic[0][6], abs=1e-6))


def test_a_netlist_without_sizes_fails_naming_the_size(tmp_path):
    netlist = tmp_path / "bare.spice"
    netlist.write_text("X1 Y A VSS VSS sg13_hv_nmos l=0.45u\n")
    with pytest.raises(AssertionError, match="no w in"):
        transistors(netlist)
