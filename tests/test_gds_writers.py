import subprocess
import sys
from pathlib import Path

import klayout.db as kdb
import pytest

ROOT = Path(__file__).resolve().parent.parent
SHAPES_TO_GDS = ROOT / "tech" / "shapes_to_gds.py"
XOR_GDS = ROOT / "tests" / "xor_gds.py"
TECH = ROOT / "tech" / "sg13g2.toml"
CASES = ROOT / "tests" / "cases" / "shapes"
LAYERS = CASES / "layers.toml"


def run_py(*args):
    return subprocess.run([sys.executable, *map(str, args)], capture_output=True, text=True, cwd=ROOT)


def drcells(binary, *args):
    result = subprocess.run([str(binary), *map(str, args)], capture_output=True, text=True, cwd=ROOT)
    assert result.returncode == 0, f"drcells {' '.join(map(str, args))} failed:\n{result.stderr}"
    return result.stdout


def listed_cells(binary):
    names = [line.strip() for line in drcells(binary, "list").splitlines() if line.strip()]
    assert names, "drcells list printed no cell"
    bad = [n for n in names if len(n.split()) != 1]
    assert not bad, f"drcells list: lines that are not one cell name: {bad}"
    return names


# --- 1. the two writers -------------------------------------------------------------------------

def test_both_writers_give_equal_gds_for_every_cell(tmp_path, drcells_bin):
    binary = drcells_bin  # the fixture fails the test when the binary is missing
    cells = listed_cells(binary)
    rust_dir, dump_dir, kl_dir = tmp_path / "gds21", tmp_path / "shapes", tmp_path / "klayout"
    drcells(binary, "gds", "--out", rust_dir)
    drcells(binary, "shapes", "--out", dump_dir)
    failures = []
    for cell in cells:
        rust_gds, dump, kl_gds = rust_dir / f"{cell}.gds", dump_dir / f"{cell}.shapes", kl_dir / f"{cell}.gds"
        missing = [p.name for p in (rust_gds, dump) if not p.is_file()]
        if missing:
            failures.append(f"{cell}: drcells wrote no {', '.join(missing)}")
            continue
        written = run_py(SHAPES_TO_GDS, dump, "--tech", TECH, "--out", kl_gds)
        if written.returncode:
            failures.append(f"{cell}: shapes_to_gds failed:\n{written.stderr}")
            continue
        xor = run_py(XOR_GDS, rust_gds, kl_gds)
        if xor.returncode:
            failures.append(f"{cell}: gds21 and klayout.db GDS differ:\n{xor.stdout}{xor.stderr}")
    assert not failures, "\n".join(failures)


# --- 2. xor_gds.py ------------------------------------------------------------------------------

def write_test_gds(path, move_box_nm=0, drop_text=False, box_datatype=0, extra_cell=False,
                   inst_x=0, libname="deltarail", split_box=False):
    """Cell top: a Metal1 box, a text, an instance of sub (an Activ box)."""
    layout = kdb.Layout()
    layout.dbu = 0.001
    sub = layout.create_cell("sub")
    sub.shapes(layout.layer(1, 0)).insert(kdb.Box(120, 120, 360, 600))
    top = layout.create_cell("top")
    metal1 = top.shapes(layout.layer(8, box_datatype))
    if split_box:  # the same area as two abutting boxes
        metal1.insert(kdb.Box(590 + move_box_nm, 1150, 700 + move_box_nm, 3780))
        metal1.insert(kdb.Box(700 + move_box_nm, 1150, 850 + move_box_nm, 3780))
    else:
        metal1.insert(kdb.Box(590 + move_box_nm, 1150, 850 + move_box_nm, 3780))
    if not drop_text:
        top.shapes(layout.layer(8, 25)).insert(kdb.Text("A", kdb.Trans(kdb.Vector(720, 2050))))
    top.insert(kdb.CellInstArray(sub.cell_index(), kdb.Trans(kdb.Trans.M0, kdb.Vector(inst_x, 5040))))
    if extra_cell:
        layout.create_cell("spare").shapes(layout.layer(8, 0)).insert(kdb.Box(0, 0, 100, 100))
    options = kdb.SaveLayoutOptions()
    options.format = "GDS2"
    options.gds2_libname = libname
    layout.write(str(path), options)
    return path


def xor_both_orders(tmp_path, **change):
    base = write_test_gds(tmp_path / "base.gds")
    changed = write_test_gds(tmp_path / "changed.gds", **change)
    return run_py(XOR_GDS, base, changed), run_py(XOR_GDS, changed, base)


def test_xor_equal_files_pass(tmp_path):
    result = run_py(XOR_GDS, write_test_gds(tmp_path / "a.gds"), write_test_gds(tmp_path / "b.gds"))
    assert result.returncode == 0, result.stdout + result.stderr
    assert "equal" in result.stdout


def test_xor_compares_area_not_records(tmp_path):
    result = run_py(XOR_GDS, write_test_gds(tmp_path / "a.gds"), write_test_gds(tmp_path / "b.gds", split_box=True))
    assert result.returncode == 0, result.stdout + result.stderr


@pytest.mark.parametrize("move", [5, -5])
def test_xor_box_moved_by_one_grid_step_fails(tmp_path, move):
    for result in xor_both_orders(tmp_path, move_box_nm=move):
        assert result.returncode == 1, result.stdout + result.stderr
        assert "cell top layer 8/0: XOR box" in result.stdout
        assert "only in A" in result.stdout and "only in B" in result.stdout


def test_xor_missing_text_fails(tmp_path):
    forward, backward = xor_both_orders(tmp_path, drop_text=True)
    for result, side in ((forward, "A"), (backward, "B")):
        assert result.returncode == 1, result.stdout + result.stderr
        assert f"cell top layer 8/25: text 'A' at (0.72, 2.05) um only in {side}" in result.stdout


def test_xor_changed_datatype_fails(tmp_path):
    for result in xor_both_orders(tmp_path, box_datatype=2):
        assert result.returncode == 1, result.stdout + result.stderr
        assert "cell top layer 8/0: XOR box (0.59, 1.15; 0.85, 3.78) um" in result.stdout
        assert "cell top layer 8/2: XOR box (0.59, 1.15; 0.85, 3.78) um" in result.stdout


def test_xor_moved_instance_fails(tmp_path):
    forward, backward = xor_both_orders(tmp_path, inst_x=5)
    for result, base_side, moved_side in ((forward, "A", "B"), (backward, "B", "A")):
        assert result.returncode == 1, result.stdout + result.stderr
        assert f"cell top: instance of sub MX at (0, 5.04) um only in {base_side}" in result.stdout
        assert f"cell top: instance of sub MX at (0.005, 5.04) um only in {moved_side}" in result.stdout
        assert "cell top layer 1/0: XOR box" in result.stdout


def test_xor_extra_cell_fails(tmp_path):
    forward, backward = xor_both_orders(tmp_path, extra_cell=True)
    assert forward.returncode == 1 and "cell spare: only in B" in forward.stdout
    assert backward.returncode == 1 and "cell spare: only in A" in backward.stdout


def test_xor_library_name_differs_fails(tmp_path):
    for result in xor_both_orders(tmp_path, libname="nokit"):
        assert result.returncode == 1, result.stdout + result.stderr
        assert "header: libname" in result.stdout


@pytest.mark.parametrize("missing_first", [True, False])
def test_xor_missing_file_fails(tmp_path, missing_first):
    present = write_test_gds(tmp_path / "a.gds")
    missing = tmp_path / "none.gds"
    args = (missing, present) if missing_first else (present, missing)
    result = run_py(XOR_GDS, *args)
    assert result.returncode == 2
    assert f"{missing}: cannot read" in result.stderr


def test_xor_garbled_files_fail(tmp_path):
    good = write_test_gds(tmp_path / "a.gds")
    text = tmp_path / "text.gds"
    text.write_text("not a stream\n")
    empty = tmp_path / "empty.gds"
    empty.write_bytes(b"")
    truncated = tmp_path / "truncated.gds"
    truncated.write_bytes(good.read_bytes()[: len(good.read_bytes()) // 2])
    for bad in (text, empty, truncated):
        for args in ((good, bad), (bad, good)):
            result = run_py(XOR_GDS, *args)
            assert result.returncode == 2, f"{bad.name}: {result.stdout}{result.stderr}"
            assert str(bad) in result.stderr


def test_xor_wrong_argument_count_fails(tmp_path):
    result = run_py(XOR_GDS, write_test_gds(tmp_path / "a.gds"))
    assert result.returncode == 2 and "usage" in result.stderr


# --- 3. shapes_to_gds.py ------------------------------------------------------------------------

def flat_region(layout, cell_name, layer, datatype):
    return kdb.Region(layout.cell(cell_name).begin_shapes_rec(layout.layer(layer, datatype)))


def test_shapes_to_gds_writes_every_line_kind(tmp_path):
    out = tmp_path / "two_cells.gds"
    result = run_py(SHAPES_TO_GDS, CASES / "two_cells.shapes", "--tech", LAYERS, "--out", out)
    assert result.returncode == 0, result.stderr
    layout = kdb.Layout()
    layout.read(str(out))
    assert layout.dbu == pytest.approx(0.001)
    assert str(layout.meta_info_value("libname")) == "deltarail"
    assert float(str(layout.meta_info_value("dbum"))) == pytest.approx(1e-9)
    assert sorted(c.name for c in layout.each_cell()) == ["inv", "tap"]
    assert [c.name for c in layout.top_cells()] == ["inv"]

    # tap's Activ under R0 (0,0), MX (480,5040), MY (1920,0), R180 (1920,5040), plus inv's own
    expected_activ = kdb.Region()
    for box in [(380, 300, 1510, 1380), (120, 120, 360, 600), (600, 4440, 840, 4920),
                (1560, 120, 1800, 600), (1560, 4440, 1800, 4920)]:
        expected_activ.insert(kdb.Box(*box))
    assert (flat_region(layout, "inv", 1, 0) ^ expected_activ).is_empty()

    pins = kdb.Region()
    for box in [(590, 1150, 850, 3780), (1300, 1150, 1560, 3780),  # A, Y
                (0, -220, 480, 220), (480, 4820, 960, 5260), (1440, -220, 1920, 220), (1440, 4820, 1920, 5260)]:
        pins.insert(kdb.Box(*box))  # inv's pins and tap's VSS under the four instances
    assert (flat_region(layout, "inv", 8, 2) ^ pins).is_empty()

    metal1 = kdb.Region(kdb.Polygon([kdb.Point(x, y) for x, y in
                                     [(590, 1150), (850, 1150), (850, 3000), (1300, 3000), (1300, 3780), (590, 3780)]]))
    assert (flat_region(layout, "inv", 8, 0) ^ metal1).is_empty()

    texts = layout.cell("inv").shapes(layout.layer(8, 25))
    assert sorted((s.text_string, s.text.x, s.text.y) for s in texts.each()) == [("A", 720, 2050), ("Y", 1430, 2050)]


def test_shapes_to_gds_same_dump_same_bytes(tmp_path):
    outs = [tmp_path / "one.gds", tmp_path / "two.gds"]
    for out in outs:
        assert run_py(SHAPES_TO_GDS, CASES / "two_cells.shapes", "--tech", LAYERS, "--out", out).returncode == 0
    assert outs[0].read_bytes() == outs[1].read_bytes()


def dump_with(body, header="cell c 1920 5040"):
    """A dump whose cell c holds BODY (lines); the first body line is line 3."""
    return "# test dump\n" + header + "\n" + "".join(line + "\n" for line in body) + "end\n"


# (id, dump text, failing line or None, words the message holds)
BAD_DUMPS = [
    ("unknown-keyword", dump_with(["box Metal1.drawing 0 0 10 10"]), 3, "unknown keyword 'box'"),
    ("rect-5-fields", dump_with(["rect Metal1.drawing 0 0 10"]), 3, "wrong field count"),
    ("rect-7-fields", dump_with(["rect Metal1.drawing 0 0 10 10 10"]), 3, "wrong field count"),
    ("pin-6-fields", dump_with(["pin Metal1.pin 0 0 10 10"]), 3, "wrong field count"),
    ("text-6-fields", dump_with(["text Metal1.text 0 0 A B"]), 3, "wrong field count"),
    ("inst-4-fields", "cell t 480 5040\nend\n" + dump_with(["inst t R0 0"]), 5, "wrong field count"),
    ("end-2-fields", "cell c 1920 5040\nend c\n", 2, "wrong field count"),
    ("cell-3-fields", "cell c 1920\nend\n", 1, "wrong field count"),
    ("poly-odd-numbers", dump_with(["poly Metal1.drawing 0 0 10 0 10 10 0 10 0"]), 3, "wrong field count"),
    ("poly-no-points", dump_with(["poly"]), 3, "wrong field count"),
    ("decimal-coordinate", dump_with(["rect Metal1.drawing 0 0 10.0 10"]), 3, "'10.0' is not an integer"),
    ("word-coordinate", dump_with(["rect Metal1.drawing 0 0 ten 10"]), 3, "'ten' is not an integer"),
    ("underscore-coordinate", dump_with(["rect Metal1.drawing 0 0 1_000 10"]), 3, "'1_000' is not an integer"),
    ("plus-coordinate", dump_with(["text Metal1.text +5 0 A"]), 3, "'+5' is not an integer"),
    ("off-grid-plus-1", dump_with(["rect Metal1.drawing 0 0 11 10"]), 3, "11 is off the 5 nm grid"),
    ("off-grid-minus-1", dump_with(["rect Metal1.drawing 0 0 9 10"]), 3, "9 is off the 5 nm grid"),
    ("off-grid-negative", dump_with(["rect Metal1.drawing -6 0 10 10"]), 3, "-6 is off the 5 nm grid"),
    ("off-grid-width", "cell c 1921 5040\nend\n", 1, "1921 is off the 5 nm grid"),
    ("off-grid-text", dump_with(["text Metal1.text 722 2050 A"]), 3, "722 is off the 5 nm grid"),
    ("off-grid-inst", "cell t 480 5040\nend\n" + dump_with(["inst t R0 0 3"]), 5, "3 is off the 5 nm grid"),
    ("unknown-layer", dump_with(["rect Metal9.drawing 0 0 10 10"]), 3, "'Metal9.drawing' is not in [layers]"),
    ("unknown-purpose", dump_with(["pin A Metal1.label 0 0 10 10"]), 3, "'Metal1.label' is not in [layers]"),
    ("layer-without-purpose", dump_with(["rect Metal1 0 0 10 10"]), 3, "'Metal1' is not LAYER.PURPOSE"),
    ("poly-diagonal-edge", dump_with(["poly Metal1.drawing 0 0 10 0 10 10 5 15"]), 3, "not rectilinear"),
    ("poly-diagonal-closing", dump_with(["poly Metal1.drawing 0 0 10 0 10 10 5 10"]), 3, "not rectilinear"),
    ("poly-3-points", dump_with(["poly Metal1.drawing 0 0 10 0 10 10"]), 3, "has 3 points"),
    ("poly-repeated-point", dump_with(["poly Metal1.drawing 0 0 10 0 10 10 0 10 0 0"]), 3, "zero-length edge"),
    ("empty-rect", dump_with(["rect Metal1.drawing 0 0 0 10"]), 3, "empty"),
    ("inverted-rect", dump_with(["rect Metal1.drawing 10 0 0 10"]), 3, "empty"),
    ("undefined-cell", dump_with(["inst nothere R0 0 0"]), 3, "'nothere', which is not defined"),
    ("cell-defined-later", dump_with(["inst t R0 0 0"]) + "cell t 480 5040\nend\n", 3, "'t', which is not defined"),
    ("bad-orient", "cell t 480 5040\nend\n" + dump_with(["inst t R90 0 0"]), 5, "orientation 'R90'"),
    ("no-cell", "# drcells shapes: nothing\n\n", None, "no cell"),
    ("empty-file", "", None, "no cell"),
    ("no-end-at-eof", "cell c 1920 5040\nrect Metal1.drawing 0 0 10 10\n", 1, "cell 'c' has no end"),
    ("cell-inside-cell", "cell c 1920 5040\ncell d 480 5040\nend\nend\n", 2, "before cell 'c' (line 1) has its end"),
    ("shape-outside-cell", "cell c 1920 5040\nend\nrect Metal1.drawing 0 0 10 10\n", 3, "outside a cell"),
    ("end-outside-cell", "end\n", 1, "outside a cell"),
    ("cell-twice", "cell c 1920 5040\nend\ncell c 1920 5040\nend\n", 3, "defined twice"),
    ("zero-width", "cell c 0 5040\nend\n", 1, "not positive"),
]


@pytest.mark.parametrize("text,line,words", [c[1:] for c in BAD_DUMPS], ids=[c[0] for c in BAD_DUMPS])
def test_shapes_to_gds_bad_dump_fails(tmp_path, text, line, words):
    dump = tmp_path / "bad.shapes"
    dump.write_text(text)
    out = tmp_path / "bad.gds"
    result = run_py(SHAPES_TO_GDS, dump, "--tech", LAYERS, "--out", out)
    assert result.returncode == 1, result.stdout + result.stderr
    where = f"{dump}:{line}:" if line else f"{dump}:"
    assert where in result.stderr and words in result.stderr, result.stderr
    assert not out.exists()


# the other side of each limit above: these are accepted
GOOD_DUMPS = [
    ("on-grid-10", dump_with(["rect Metal1.drawing 0 0 10 10"])),
    ("on-grid-negative", dump_with(["rect Metal1.drawing -5 -5 5 5"])),
    ("poly-4-points", dump_with(["poly Metal1.drawing 0 0 10 0 10 10 0 10"])),
    ("blank-and-comment-lines", "\n# c\n" + dump_with(["", "# inside", "rect Metal1.drawing 0 0 10 10"])),
    ("empty-cell", "cell c 480 5040\nend\n"),
]


@pytest.mark.parametrize("text", [c[1] for c in GOOD_DUMPS], ids=[c[0] for c in GOOD_DUMPS])
def test_shapes_to_gds_accepts(tmp_path, text):
    dump = tmp_path / "good.shapes"
    dump.write_text(text)
    result = run_py(SHAPES_TO_GDS, dump, "--tech", LAYERS, "--out", tmp_path / "good.gds")
    assert result.returncode == 0, result.stderr


def test_shapes_to_gds_missing_dump_fails(tmp_path):
    missing = tmp_path / "none.shapes"
    result = run_py(SHAPES_TO_GDS, missing, "--tech", LAYERS, "--out", tmp_path / "x.gds")
    assert result.returncode == 1
    assert f"{missing}: cannot read the shape dump" in result.stderr


@pytest.mark.parametrize("table,words", [
    (None, "cannot read the rule table"),
    ("[template]\nm1_pitch = 0.42\n", "no [layers] table"),
    ("[layers\n", "garbled rule table"),
    ('[layers]\n"Metal1.drawing" = [8]\n', "'Metal1.drawing' is not [LAYER, DATATYPE]"),
    ('[layers]\n"Metal1.drawing" = "8/0"\n', "'Metal1.drawing' is not [LAYER, DATATYPE]"),
], ids=["missing", "no-layers", "garbled", "one-number", "string"])
def test_shapes_to_gds_bad_layer_table_fails(tmp_path, table, words):
    tech = tmp_path / "tech.toml"
    if table is not None:
        tech.write_text(table)
    result = run_py(SHAPES_TO_GDS, CASES / "two_cells.shapes", "--tech", tech, "--out", tmp_path / "x.gds")
    assert result.returncode == 1
    assert str(tech) in result.stderr and words in result.stderr, result.stderr
