#!/usr/bin/env python3

import sys
from collections import Counter
from decimal import Decimal

import klayout.db as kdb

GDS_HEADER = b"\x00\x06\x00\x02"  # HEADER record: length 6, type 0x00, two-byte integer


class GdsError(Exception):
    pass


def load(path):
    try:
        with open(path, "rb") as f:
            head = f.read(4)
    except OSError as e:
        raise GdsError(f"{path}: cannot read: {e.strerror}")
    if head != GDS_HEADER:
        # klayout.db would also take OASIS, DXF, CIF ...: only GDS is compared here
        raise GdsError(f"{path}: not a GDS file (no HEADER record)")
    layout = kdb.Layout()
    try:
        layout.read(path)
    except RuntimeError as e:
        raise GdsError(f"{path}: unreadable GDS: {e}")
    return layout


def meta(layout, key):
    value = layout.meta_info_value(key)
    return None if value is None else str(value)


def layer_keys(layout):
    return {(info.layer, info.datatype): index
            for index, info in ((i, layout.get_info(i)) for i in layout.layer_indexes())}


def flat_region(layout, cell, index):
    if index is None:
        return kdb.Region()
    return kdb.Region(cell.begin_shapes_rec(index))


def flat_texts(layout, cell):
    texts = Counter()
    for (number, datatype), index in layer_keys(layout).items():
        it = cell.begin_shapes_rec(index)
        it.shape_flags = kdb.Shapes.STexts
        while not it.at_end():
            shape = it.shape()
            position = (it.trans() * shape.text.trans).disp
            texts[(shape.text_string, number, datatype, position.x, position.y)] += 1
            it.next()
    return texts


# (mirror at the x axis first, then rotation in degrees) -> the name used in the shape dump / klayout
ORIENT_NAMES = {(False, 0): "R0", (False, 90): "R90", (False, 180): "R180", (False, 270): "R270",
                (True, 0): "MX", (True, 90): "M45", (True, 180): "MY", (True, 270): "M135"}


def instances(cell):
    """Counter of (child, orientation, x, y, magnification), arrays expanded; x, y in database units."""
    placed = Counter()
    for inst in cell.each_inst():
        for trans in inst.cell_inst.each_cplx_trans():
            angle = round(trans.angle, 9) % 360
            orient = ORIENT_NAMES.get((trans.is_mirror(), angle), f"{'mirror, ' if trans.is_mirror() else ''}"
                                                                   f"angle {angle:g}")
            placed[(inst.cell.name, orient, trans.disp.x, trans.disp.y, trans.mag)] += 1
    return placed


def um(value, dbu):
    """Database units as an exact um string (no float rounding of large coordinates)."""
    return format((Decimal(value) * Decimal(repr(dbu))).normalize(), "f")


def um_box(box, dbu):
    return f"({um(box.left, dbu)}, {um(box.bottom, dbu)}; {um(box.right, dbu)}, {um(box.top, dbu)}) um"


def compare(path_a, path_b):
    a, b = load(path_a), load(path_b)
    diffs = []
    for key in ("dbuu", "dbum", "libname"):
        va, vb = meta(a, key), meta(b, key)
        if va != vb:
            diffs.append(f"header: {key} {va} in A, {vb} in B")
    if abs(a.dbu - b.dbu) > 1e-12:
        diffs.append(f"header: database unit {a.dbu} um in A, {b.dbu} um in B; shapes not compared")
        return diffs

    names_a = {c.name for c in a.each_cell()}
    names_b = {c.name for c in b.each_cell()}
    for name in sorted(names_a - names_b):
        diffs.append(f"cell {name}: only in A")
    for name in sorted(names_b - names_a):
        diffs.append(f"cell {name}: only in B")

    layers_a, layers_b = layer_keys(a), layer_keys(b)
    dbu = a.dbu
    for name in sorted(names_a & names_b):
        cell_a, cell_b = a.cell(name), b.cell(name)
        for key in sorted(set(layers_a) | set(layers_b)):
            region_a = flat_region(a, cell_a, layers_a.get(key))
            region_b = flat_region(b, cell_b, layers_b.get(key))
            for side, extra in (("A", region_a - region_b), ("B", region_b - region_a)):
                for polygon in extra.each():
                    diffs.append(f"cell {name} layer {key[0]}/{key[1]}: XOR box {um_box(polygon.bbox(), dbu)}"
                                 f" only in {side}")
        texts_a, texts_b = flat_texts(a, cell_a), flat_texts(b, cell_b)
        for side, extra in (("A", texts_a - texts_b), ("B", texts_b - texts_a)):
            for (string, number, datatype, x, y), count in sorted(extra.items()):
                diffs.append(f"cell {name} layer {number}/{datatype}: text {string!r} at "
                             f"({um(x, dbu)}, {um(y, dbu)}) um only in {side}" + (f" (x{count})" if count > 1 else ""))
        inst_a, inst_b = instances(cell_a), instances(cell_b)
        for side, extra in (("A", inst_a - inst_b), ("B", inst_b - inst_a)):
            for (child, orient, x, y, mag), count in sorted(extra.items()):
                diffs.append(f"cell {name}: instance of {child} {orient} at ({um(x, dbu)}, {um(y, dbu)}) um"
                             + (f" magnified {mag:g}" if mag != 1 else "")
                             + f" only in {side}" + (f" (x{count})" if count > 1 else ""))
    return diffs


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 2:
        print("usage: xor_gds.py A.gds B.gds", file=sys.stderr)
        return 2
    path_a, path_b = argv
    try:
        diffs = compare(path_a, path_b)
    except GdsError as e:
        print(f"xor_gds: {e}", file=sys.stderr)
        return 2
    if diffs:
        print(f"xor_gds: A = {path_a}, B = {path_b}: {len(diffs)} differences")
        for line in diffs:
            print(line)
        return 1
    print(f"xor_gds: equal: {path_a} {path_b}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
