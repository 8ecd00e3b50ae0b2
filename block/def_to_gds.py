import argparse
import re
import sys
import tempfile
import tomllib
from pathlib import Path

import klayout.db as db

ROUTING = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1", "TopMetal2"]
CUTS = ["Via1", "Via2", "Via3", "Via4", "TopVia1", "TopVia2"]


class BlockError(Exception):
    pass


def map_lines(layers):
    """The DEF reader's layer map: wires, vias and pins on drawing, pins also on pin, pin names on text."""
    def number(name):
        if name not in layers:
            raise BlockError(f"the rule table has no layer {name}")
        return "{} {}".format(*layers[name])

    lines = []
    for metal in ROUTING:
        lines.append(f"{metal} NET,SPNET,VIA,PIN,FILL {number(metal + '.drawing')}")
        lines.append(f"{metal} PIN {number(metal + '.pin')}")
        lines.append(f"NAME {metal}/PIN {number(metal + '.text')}")
    for cut in CUTS:
        lines.append(f"{cut} NET,SPNET,VIA {number(cut + '.drawing')}")
    lines.append(f"DIEAREA ALL {number('prBoundary.boundary')}")
    return lines


def lef_macros(lef_files):
    return {name for path in lef_files for name in re.findall(r"^\s*MACRO\s+(\S+)", Path(path).read_text(), re.M)}


def read_cells(gds_files):
    cells = db.Layout()
    for path in gds_files:
        cells.read(str(path))
    return cells


def convert(def_file, lef_files, gds_files, table, out):
    for path in [def_file, table, *lef_files, *gds_files]:
        if not Path(path).is_file():
            raise BlockError(f"{path} is missing")
    layers = tomllib.loads(Path(table).read_text())["layers"]
    cells = read_cells(gds_files)

    with tempfile.TemporaryDirectory() as folder:
        map_file = Path(folder) / "block.map"
        map_file.write_text("\n".join(map_lines(layers)) + "\n")
        options = db.LoadLayoutOptions()
        config = options.lefdef_config
        config.map_file = str(map_file)
        # The reader looks for a relative LEF path beside the DEF, so every path is made absolute.
        config.lef_files = [str(Path(path).resolve()) for path in lef_files]
        config.read_lef_with_def = False
        # A macro takes its layout from the cells' GDS and falls back to its LEF abstract where the GDS
        # lacks it; the checks below refuse that fallback.
        config.macro_layouts = [cells]
        config.macro_resolution_mode = 0
        block = db.Layout()
        try:
            block.read(str(def_file), options)
        except RuntimeError as error:
            raise BlockError(f"{def_file} was not read: {error}") from None

    top = block.top_cell()
    placed = {inst.cell.name for inst in top.each_inst() if not inst.cell.name.startswith("VIA_")}
    drawn = {cells.cell(index).name for index in range(cells.cells())}
    if missing := sorted(placed - drawn):
        raise BlockError(f"the block places cells that no GDS holds: {', '.join(missing)}")
    # Without its LEF a macro is placed by a guessed outline, which puts a flipped row's cells a row low.
    if missing := sorted(placed - lef_macros(lef_files)):
        raise BlockError(f"the block places cells that no LEF holds: {', '.join(missing)}")
    block.write(str(out))
    return top.name


def main():
    parser = argparse.ArgumentParser(description="GDS of a routed block from its DEF and the cells' own GDS")
    parser.add_argument("def_file")
    parser.add_argument("--lef", nargs="+", required=True)
    parser.add_argument("--gds", nargs="+", required=True)
    parser.add_argument("--table", required=True)
    parser.add_argument("--out", required=True)
    args = parser.parse_args()
    try:
        top = convert(args.def_file, args.lef, args.gds, args.table, args.out)
    except BlockError as problem:
        sys.exit(f"def_to_gds: {problem}")
    print(f"def_to_gds: {top} written to {args.out}")


if __name__ == "__main__":
    main()
