import os
import re
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "block"
KIT_LEF = Path(os.environ.get("PDK_ROOT", "/nonexistent")) / "ihp-sg13g2/libs.ref/sg13g2_stdcell/lef/sg13g2_tech.lef"
CELLS = ["hv_inv_x1", "hv_tap", "hv_fill", "ls_lh_cc_x1", "ls_lh_cr_x1"]
sys.path.insert(0, str(ROOT / "block"))
import def_to_gds  # noqa: E402


def run_flow(netlist, top, out, table=ROOT / "tech" / "sg13g2.toml"):
    env = dict(os.environ, BLOCK_NETLIST=str(netlist), BLOCK_TOP=top, BLOCK_LEF=" ".join(str(path.resolve()) for path in lefs()),
               BLOCK_LIB=str(ROOT / "lib" / "deltarail_hv_typ_1p20V_3p30V_25C.lib"), BLOCK_TABLE=str(table), BLOCK_OUT=str(out))
    return subprocess.run(["openroad", "-exit", "-no_init", str(ROOT / "block" / "flow.tcl")],
                          capture_output=True, text=True, cwd=ROOT, env=env)


def lefs():
    """The LEF as the Makefile names it, relative to the folder of the run."""
    paths = [KIT_LEF, ROOT / "lef" / "deltarail_site.lef", *(ROOT / "lef" / f"{cell}.lef" for cell in CELLS)]
    return [Path(os.path.relpath(path)) for path in paths]


@pytest.fixture(scope="module")
def pair(tmp_path_factory):
    """The two-instance block routed by the flow, and its cells' GDS."""
    folder = tmp_path_factory.mktemp("pair")
    binary = Path(os.environ.get("DRCELLS", ROOT / "target/release/drcells"))
    drawn = subprocess.run([str(binary), "gds", *CELLS, "--out", str(folder / "gds")],
                           capture_output=True, text=True, cwd=ROOT)
    assert drawn.returncode == 0, f"drcells gds failed:\n{drawn.stderr}"
    routed = run_flow(CASES / "pair.v", "pair", folder)
    assert routed.returncode == 0, f"the flow failed:\n{routed.stdout[-3000:]}{routed.stderr}"
    return folder


def special_boxes(def_text, net):
    """(layer, x0, y0, x1, y1) of the net's special wires, and ("via", name, x, y) of its vias."""
    entry = re.search(rf"^\s*- {net} .*?;\s*$", def_text[def_text.index("SPECIALNETS"):], re.M | re.S)
    assert entry, f"the DEF has no special net {net}"
    boxes = []
    pattern = r"(Metal\d) (\d+) \+ SHAPE \w+ \( (-?\d+) (-?\d+) \)(?: \( (\S+) (\S+) \))?(?: (Via\w+))?"
    for layer, width, x0, y0, x1, y1, via in re.findall(pattern, entry[0]):
        if via:
            boxes.append(("via", via, int(x0), int(y0)))
            continue
        x0, y0 = int(x0), int(y0)
        x1, y1 = (x0 if x1 == "*" else int(x1)), (y0 if y1 == "*" else int(y1))
        half = int(width) // 2
        along_x = y0 == y1
        boxes.append((layer, min(x0, x1) - (0 if along_x else half), min(y0, y1) - (half if along_x else 0),
                      max(x0, x1) + (0 if along_x else half), max(y0, y1) + (half if along_x else 0)))
    return boxes


def rows(def_text):
    return [(int(y), orient) for y, orient in re.findall(r"^ROW \S+ hvsite \d+ (\d+) (\w+)", def_text, re.M)]


# --- the flow ---

def test_vddl_rail_on_each_rows_track(pair):
    text = (pair / "pair.def").read_text()
    found = rows(text)
    assert {orient for _, orient in found} == {"N", "FS"}, f"the block should hold an R0 and an MX row: {found}"
    rails = sorted(box[2::2] for box in special_boxes(text, "VDDL") if box[0] == "Metal1")
    wanted = sorted((y + 710, y + 970) if orient == "N" else (y + 5040 - 970, y + 5040 - 710) for y, orient in found)
    assert rails == wanted


def test_vddl_reaches_a_pin_over_metal2_and_via1(pair):
    text = (pair / "pair.def").read_text()
    boxes = special_boxes(text, "VDDL")
    rails = [box for box in boxes if box[0] == "Metal1"]
    straps = [box for box in boxes if box[0] == "Metal2"]
    vias = [box for box in boxes if box[0] == "via"]
    assert rails and straps
    for rail in rails:
        landed = [via for via in vias for strap in straps
                  if via[1] == "Via1_XY" and strap[1] <= via[2] <= strap[3] and rail[2] <= via[3] <= rail[4]]
        assert len(landed) >= len(straps), f"the VDDL rail {rail} meets its straps through {landed}"
    pin = re.search(r"^\s*- VDDL \+ NET VDDL .*?\+ USE POWER.*?LAYER (\S+) .*?FIXED \( (\d+) (\d+) \)", text, re.M | re.S)
    assert pin and pin[1] == "Metal2"
    assert any(strap[1] <= int(pin[2]) <= strap[3] and strap[2] <= int(pin[3]) <= strap[4] for strap in straps)


def test_every_row_holds_a_tap(pair):
    text = (pair / "pair.def").read_text()
    tapped = {int(y) for y in re.findall(r"- \S+ hv_tap \+ SOURCE DIST \+ FIXED \( \d+ (\d+) \)", text)}
    assert tapped == {y for y, _ in rows(text)}


def test_rows_are_filled_end_to_end(pair):
    text = (pair / "pair.def").read_text()
    widths = {}
    for path in lefs()[2:]:
        lef = path.read_text()
        widths[re.search(r"^MACRO (\S+)", lef, re.M)[1]] = round(1000 * float(re.search(r"SIZE (\S+) BY", lef)[1]))
    core = re.search(r"^ROW \S+ hvsite (\d+) \d+ \w+ DO (\d+) BY 1 STEP (\d+)", text, re.M)
    row_width = int(core[2]) * int(core[3])
    filled = {}
    for master, y in re.findall(r"^\s*- \S+ (\S+) .*?\+ (?:PLACED|FIXED) \( \d+ (\d+) \)", text, re.M):
        filled[int(y)] = filled.get(int(y), 0) + widths[master]
    assert filled == {y: row_width for y, _ in rows(text)}


def test_a_cell_without_lef_stops_the_flow_with_its_name(tmp_path):
    netlist = tmp_path / "nokit_pair.v"
    netlist.write_text((CASES / "pair.v").read_text().replace("hv_inv_x1 out", "nokit_inv out"))
    result = run_flow(netlist, "pair", tmp_path)
    assert result.returncode != 0
    assert "nokit_inv" in result.stdout + result.stderr
    assert not (tmp_path / "pair.odb").exists()


def test_a_missing_netlist_stops_the_flow(tmp_path):
    result = run_flow(CASES / "absent.v", "pair", tmp_path)
    assert result.returncode != 0
    assert not (tmp_path / "pair.odb").exists()


def test_a_rule_table_without_lu_stops_the_flow(tmp_path):
    table = tmp_path / "table.toml"
    table.write_text(re.sub(r"^LU_a = .*$", "", (ROOT / "tech" / "sg13g2.toml").read_text(), flags=re.M))
    result = run_flow(CASES / "pair.v", "pair", tmp_path, table)
    assert result.returncode != 0
    assert "LU_a" in result.stdout + result.stderr
    assert not (tmp_path / "pair.odb").exists()


# --- the GDS writer ---

def test_gds_places_each_cell_in_its_row(pair):
    import klayout.db as db

    out = pair / "pair.gds"
    top = def_to_gds.convert(pair / "pair.def", lefs(), [pair / "gds" / f"{cell}.gds" for cell in CELLS],
                             ROOT / "tech" / "sg13g2.toml", out)
    layout = db.Layout()
    layout.read(str(out))
    boundary = layout.layer(189, 4)
    text = (pair / "pair.def").read_text()
    bottoms = {y for y, _ in rows(text)}
    placed = list(layout.cell(top).each_inst())
    cells = [inst for inst in placed if not inst.cell.name.startswith("VIA_")]
    assert {inst.cell.name for inst in cells} >= {"ls_lh_cc_x1", "hv_inv_x1", "hv_tap", "hv_fill"}
    for inst in cells:
        box = inst.cell.bbox_per_layer(boundary).transformed(inst.cplx_trans)
        assert box.bottom in bottoms and box.height() == 5040, f"{inst.cell.name} at {inst.trans} lies off its row"


def test_gds_of_a_cell_without_gds_fails_with_its_name(pair, tmp_path):
    gds = [pair / "gds" / f"{cell}.gds" for cell in CELLS if cell != "hv_inv_x1"]
    with pytest.raises(def_to_gds.BlockError, match="hv_inv_x1"):
        def_to_gds.convert(pair / "pair.def", lefs(), gds, ROOT / "tech" / "sg13g2.toml", tmp_path / "pair.gds")


def test_gds_of_a_cell_without_lef_fails_with_its_name(pair, tmp_path):
    gds = [pair / "gds" / f"{cell}.gds" for cell in CELLS]
    lef = [path for path in lefs() if path.name != "hv_inv_x1.lef"]
    with pytest.raises(def_to_gds.BlockError, match="hv_inv_x1"):
        def_to_gds.convert(pair / "pair.def", lef, gds, ROOT / "tech" / "sg13g2.toml", tmp_path / "pair.gds")


def test_gds_of_a_missing_def_fails(pair, tmp_path):
    gds = [pair / "gds" / f"{cell}.gds" for cell in CELLS]
    with pytest.raises(def_to_gds.BlockError, match="absent.def"):
        def_to_gds.convert(tmp_path / "absent.def", lefs(), gds, ROOT / "tech" / "sg13g2.toml", tmp_path / "out.gds")


def test_gds_of_a_garbled_def_fails(pair, tmp_path):
    garbled = tmp_path / "pair.def"
    garbled.write_text((pair / "pair.def").read_text().replace("COMPONENTS", "COMPONENTZ", 1))
    gds = [pair / "gds" / f"{cell}.gds" for cell in CELLS]
    with pytest.raises(def_to_gds.BlockError, match="pair.def"):
        def_to_gds.convert(garbled, lefs(), gds, ROOT / "tech" / "sg13g2.toml", tmp_path / "out.gds")


def test_layer_map_without_a_layer_fails():
    layers = {f"{metal}.{purpose}": [8, 0] for metal in def_to_gds.ROUTING for purpose in ("drawing", "pin", "text")}
    with pytest.raises(def_to_gds.BlockError, match="Via2.drawing"):
        def_to_gds.map_lines(layers | {"Via1.drawing": [19, 0]})
