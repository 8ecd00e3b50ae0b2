#!/usr/bin/env python3

import argparse
import os
import re
import sys
import tomllib
from dataclasses import dataclass, field

GRID_NM = 5
ORIENTS = ("R0", "MX", "MY", "R180")
LIBRARY_NAME = "deltarail"
INTEGER = re.compile(r"-?[0-9]+")  # int() alone would take "1_000" and "+5"


class DumpError(Exception):
    """A fault in the dump or the layer table; the message names the file and, where known, the line."""


@dataclass
class Cell:
    name: str
    width: int
    height: int
    line: int
    rects: list = field(default_factory=list)  # (layer, x0, y0, x1, y1)
    polys: list = field(default_factory=list)  # (layer, [(x, y), ...])
    pins: list = field(default_factory=list)  # (net, layer, x0, y0, x1, y1)
    texts: list = field(default_factory=list)  # (layer, x, y, string)
    insts: list = field(default_factory=list)  # (cell, orient, x, y)


def read_layer_table(tech_path):
    """[layers] of the rule table as {"Metal1.pin": (8, 2), ...}."""
    try:
        with open(tech_path, "rb") as f:
            table = tomllib.load(f)
    except OSError as e:
        raise DumpError(f"{tech_path}: cannot read the rule table: {e.strerror}")
    except tomllib.TOMLDecodeError as e:
        raise DumpError(f"{tech_path}: garbled rule table: {e}")
    layers = table.get("layers")
    if not isinstance(layers, dict) or not layers:
        raise DumpError(f"{tech_path}: no [layers] table (written by tech/import_kit.py)")
    out = {}
    for name, value in layers.items():
        if (not isinstance(value, list) or len(value) != 2
                or not all(isinstance(v, int) and not isinstance(v, bool) and v >= 0 for v in value)):
            raise DumpError(f"{tech_path}: [layers] entry {name!r} is not [LAYER, DATATYPE]: {value!r}")
        out[name] = (value[0], value[1])
    return out


def _coord(token, where, what):
    if not INTEGER.fullmatch(token):
        raise DumpError(f"{where}: {what} {token!r} is not an integer (nm)")
    value = int(token)
    if value % GRID_NM:
        raise DumpError(f"{where}: {what} {value} is off the {GRID_NM} nm grid")
    return value


def _layer(token, where, layers):
    if "." not in token or token.startswith(".") or token.endswith("."):
        raise DumpError(f"{where}: layer {token!r} is not LAYER.PURPOSE")
    if layers is not None and token not in layers:
        raise DumpError(f"{where}: layer {token!r} is not in [layers] of the rule table")
    return token


def _rect(tokens, where, layer_token, layers):
    layer = _layer(layer_token, where, layers)
    x0, y0, x1, y1 = (_coord(t, where, "coordinate") for t in tokens)
    if x0 >= x1 or y0 >= y1:
        raise DumpError(f"{where}: rectangle {x0} {y0} {x1} {y1} is empty or not X0 < X1, Y0 < Y1")
    return layer, x0, y0, x1, y1


def _poly(tokens, where, layers):
    layer = _layer(tokens[0], where, layers)
    coords = [_coord(t, where, "coordinate") for t in tokens[1:]]
    if len(coords) % 2:
        raise DumpError(f"{where}: wrong field count: poly needs x y pairs, got {len(coords)} numbers")
    points = list(zip(coords[0::2], coords[1::2]))
    if len(points) < 4:
        raise DumpError(f"{where}: polygon has {len(points)} points, a rectilinear polygon needs at least 4")
    for i, (xa, ya) in enumerate(points):
        xb, yb = points[(i + 1) % len(points)]
        if (xa, ya) == (xb, yb):
            raise DumpError(f"{where}: polygon repeats point {xa} {ya} (zero-length edge)")
        if xa != xb and ya != yb:
            raise DumpError(f"{where}: polygon is not rectilinear: edge {xa} {ya} -> {xb} {yb}")
    return layer, points


# keyword -> number of fields on the line, keyword included (poly is checked on its own)
FIELD_COUNTS = {"cell": 4, "rect": 6, "pin": 7, "text": 5, "inst": 5, "end": 1}


def read_dump(path, layers=None):
    """Parse a shape dump into a list of Cell, the top (last) cell last.

    layers: the [layers] table; when given, every layer name must be in it. Keep it
    optional: tests/lef_pins.py calls this without one.
    """
    try:
        with open(path, encoding="utf-8") as f:
            lines = f.read().splitlines()
    except OSError as e:
        raise DumpError(f"{path}: cannot read the shape dump: {e.strerror}")
    except UnicodeDecodeError:
        raise DumpError(f"{path}: not a text file")

    cells = {}
    order = []
    current = None
    for number, raw in enumerate(lines, start=1):
        where = f"{path}:{number}"
        text = raw.strip()
        if not text or text.startswith("#"):
            continue
        tokens = text.split()
        key = tokens[0]
        if key != "poly":
            if key not in FIELD_COUNTS:
                raise DumpError(f"{where}: unknown keyword {key!r}")
            if len(tokens) != FIELD_COUNTS[key]:
                raise DumpError(f"{where}: wrong field count: {key} needs {FIELD_COUNTS[key]} fields, "
                                f"got {len(tokens)}")
        if key == "cell":
            if current is not None:
                raise DumpError(f"{where}: cell {tokens[1]!r} starts before cell {current.name!r} "
                                f"(line {current.line}) has its end")
            name = tokens[1]
            if name in cells:
                raise DumpError(f"{where}: cell {name!r} defined twice (first at line {cells[name].line})")
            width = _coord(tokens[2], where, "width")
            height = _coord(tokens[3], where, "height")
            if width <= 0 or height <= 0:
                raise DumpError(f"{where}: cell {name!r} size {width} x {height} is not positive")
            current = Cell(name, width, height, number)
            continue
        if current is None:
            raise DumpError(f"{where}: {key!r} outside a cell")
        if key == "end":
            cells[current.name] = current
            order.append(current)
            current = None
        elif key == "rect":
            current.rects.append(_rect(tokens[2:], where, tokens[1], layers))
        elif key == "pin":
            current.pins.append((tokens[1],) + _rect(tokens[3:], where, tokens[2], layers))
        elif key == "poly":
            if len(tokens) < 2:
                raise DumpError(f"{where}: wrong field count: poly needs a layer and x y pairs")
            current.polys.append(_poly(tokens[1:], where, layers))
        elif key == "text":
            layer = _layer(tokens[1], where, layers)
            x = _coord(tokens[2], where, "coordinate")
            y = _coord(tokens[3], where, "coordinate")
            current.texts.append((layer, x, y, tokens[4]))
        elif key == "inst":
            child, orient = tokens[1], tokens[2]
            if child not in cells:
                raise DumpError(f"{where}: instance of cell {child!r}, which is not defined earlier in the file")
            if orient not in ORIENTS:
                raise DumpError(f"{where}: orientation {orient!r} is not one of {', '.join(ORIENTS)}")
            x = _coord(tokens[3], where, "coordinate")
            y = _coord(tokens[4], where, "coordinate")
            current.insts.append((child, orient, x, y))
    if current is not None:
        raise DumpError(f"{path}:{current.line}: cell {current.name!r} has no end")
    if not order:
        raise DumpError(f"{path}: no cell in the shape dump")
    return order


def write_gds(cells, layers, out_path):
    import klayout.db as kdb

    # MX flips y (klayout M0), MY flips x (klayout M90)
    orient_trans = {"R0": kdb.Trans.R0, "MX": kdb.Trans.M0, "MY": kdb.Trans.M90, "R180": kdb.Trans.R180}
    layout = kdb.Layout()
    layout.dbu = 0.001  # 1 nm
    layer_index = {}

    def index(name):
        if name not in layer_index:
            number, datatype = layers[name]
            layer_index[name] = layout.layer(number, datatype)
        return layer_index[name]

    made = {}
    for cell in cells:
        kcell = layout.create_cell(cell.name)
        made[cell.name] = kcell
        for layer, x0, y0, x1, y1 in cell.rects:
            kcell.shapes(index(layer)).insert(kdb.Box(x0, y0, x1, y1))
        for _net, layer, x0, y0, x1, y1 in cell.pins:
            kcell.shapes(index(layer)).insert(kdb.Box(x0, y0, x1, y1))
        for layer, points in cell.polys:
            kcell.shapes(index(layer)).insert(kdb.Polygon([kdb.Point(x, y) for x, y in points]))
        for layer, x, y, string in cell.texts:
            kcell.shapes(index(layer)).insert(kdb.Text(string, kdb.Trans(kdb.Vector(x, y))))
        for child, orient, x, y in cell.insts:
            trans = kdb.Trans(orient_trans[orient], kdb.Vector(x, y))
            kcell.insert(kdb.CellInstArray(made[child].cell_index(), trans))

    options = kdb.SaveLayoutOptions()
    options.format = "GDS2"
    options.gds2_libname = LIBRARY_NAME
    options.gds2_write_timestamps = False  # same dump, same bytes
    out_dir = os.path.dirname(out_path)
    if out_dir:
        os.makedirs(out_dir, exist_ok=True)
    layout.write(out_path, options)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Write GDS from a drcells shape dump (klayout.db).")
    parser.add_argument("dump", help="shape dump written by `drcells shapes`")
    parser.add_argument("--tech", required=True, help="rule table with [layers], e.g. tech/sg13g2.toml")
    parser.add_argument("--out", required=True, help="GDS file to write")
    args = parser.parse_args(argv)
    try:
        layers = read_layer_table(args.tech)
        cells = read_dump(args.dump, layers)
        write_gds(cells, layers, args.out)
    except DumpError as e:
        print(f"shapes_to_gds: {e}", file=sys.stderr)
        return 1
    except (OSError, RuntimeError) as e:  # klayout raises RuntimeError on a write failure
        print(f"shapes_to_gds: {args.out}: cannot write GDS: {e}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
