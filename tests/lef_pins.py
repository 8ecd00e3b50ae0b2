#!/usr/bin/env python3

import importlib.util
import os
import re
import sys
from decimal import Decimal, InvalidOperation

HERE = os.path.dirname(os.path.abspath(__file__))
SHAPES_TO_GDS = os.path.join(HERE, os.pardir, "tech", "shapes_to_gds.py")


def _load_dump_reader():
    # one parser for the dump format: the fallback GDS writer's
    spec = importlib.util.spec_from_file_location("shapes_to_gds", SHAPES_TO_GDS)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


shapes_to_gds = _load_dump_reader()


class LefError(Exception):
    pass


def _tokens(text):
    """LEF tokens with line numbers; '#' starts a comment, ';' is a token of its own."""
    out = []
    for number, line in enumerate(text.splitlines(), start=1):
        line = line.split("#", 1)[0]
        for token in re.findall(r'"[^"]*"|;|[^\s;]+', line):
            out.append((token, number))
    return out


class _Reader:
    def __init__(self, path, tokens):
        self.path, self.tokens, self.pos = path, tokens, 0

    def fail(self, message, line=None):
        if line is None:
            line = self.tokens[min(self.pos, len(self.tokens) - 1)][1] if self.tokens else 0
        raise LefError(f"{self.path}:{line}: {message}")

    def at_end(self):
        return self.pos >= len(self.tokens)

    def next(self, what):
        if self.at_end():
            self.fail(f"file ends where {what} was expected")
        token = self.tokens[self.pos]
        self.pos += 1
        return token

    def expect(self, word, what):
        token, line = self.next(what)
        if token != word:
            self.fail(f"{word!r} expected {what}, found {token!r}", line)

    def statement(self, first):
        """The tokens of a statement up to its ';'."""
        words = [first]
        while True:
            token, _ = self.next(f"';' closing {first}")
            if token == ";":
                return words
            words.append(token)

    def number(self, token, line, what):
        try:
            value = Decimal(token)
        except InvalidOperation:
            self.fail(f"{what} {token!r} is not a number", line)
        if not value.is_finite():
            self.fail(f"{what} {token!r} is not a number", line)
        return value

    def skip_block(self, name):
        """Skip to `END name` (UNITS, SITE, PROPERTYDEFINITIONS ...)."""
        while True:
            token, _ = self.next(f"END {name}")
            if token == "END":
                end_name, _ = self.next(f"END {name}")
                if end_name == name:
                    return


def parse_lef(path):
    """{macro name: {"size": (w, h) or None, "pins": {name: {(layer, (x0, y0, x1, y1))}}}} in um."""
    try:
        with open(path, encoding="utf-8") as f:
            text = f.read()
    except OSError as e:
        raise LefError(f"{path}: cannot read the LEF: {e.strerror}")
    except UnicodeDecodeError:
        raise LefError(f"{path}: not a text file")
    r = _Reader(path, _tokens(text))
    macros = {}
    while not r.at_end():
        token, line = r.next("a LEF statement")
        if token == "MACRO":
            name, _ = r.next("the MACRO name")
            if name in macros:
                r.fail(f"MACRO {name} twice", line)
            macros[name] = _parse_macro(r, name)
        elif token == "END":
            word, _ = r.next("END LIBRARY")
            if word != "LIBRARY":
                r.fail(f"END {word} outside a block", line)
            if not r.at_end():
                r.fail("statements after END LIBRARY")
        elif token in ("UNITS", "PROPERTYDEFINITIONS"):
            r.skip_block(token)
        elif token == "SITE":
            name, _ = r.next("the SITE name")
            r.skip_block(name)
        else:
            r.statement(token)
    if not macros:
        raise LefError(f"{path}: no MACRO")
    return macros


def _parse_macro(r, name):
    macro = {"size": None, "pins": {}}
    while True:
        token, line = r.next(f"END {name}")
        if token == "END":
            end_name, end_line = r.next(f"END {name}")
            if end_name != name:
                r.fail(f"END {end_name} where END {name} closes the MACRO", end_line)
            return macro
        if token == "SIZE":
            words = r.statement(token)
            if len(words) != 4 or words[2] != "BY":
                r.fail(f"SIZE is not 'SIZE W BY H ;': {' '.join(words)}", line)
            macro["size"] = (r.number(words[1], line, "SIZE width"), r.number(words[3], line, "SIZE height"))
        elif token == "PIN":
            pin, _ = r.next("the PIN name")
            if pin in macro["pins"]:
                r.fail(f"PIN {pin} twice in MACRO {name}", line)
            macro["pins"][pin] = _parse_pin(r, pin)
        elif token == "OBS":
            _parse_geometry(r, "OBS", "END")
        else:
            r.statement(token)


def _parse_pin(r, pin):
    shapes = set()
    while True:
        token, line = r.next(f"END {pin}")
        if token == "END":
            end_name, end_line = r.next(f"END {pin}")
            if end_name != pin:
                r.fail(f"END {end_name} where END {pin} closes the PIN", end_line)
            return shapes
        if token == "PORT":
            shapes |= _parse_geometry(r, f"PORT of PIN {pin}", "END")
        else:
            r.statement(token)


def _parse_geometry(r, what, closing):
    """LAYER / RECT statements up to a bare END (PORT, OBS)."""
    shapes = set()
    layer = None
    while True:
        token, line = r.next(f"END of {what}")
        if token == closing:
            return shapes
        words = r.statement(token)
        if token == "LAYER":
            if len(words) < 2:
                r.fail(f"LAYER without a name in {what}", line)
            layer = words[1]
        elif token == "RECT":
            if layer is None:
                r.fail(f"RECT before any LAYER in {what}", line)
            coords = words[1:]
            if len(coords) == 6 and coords[0] == "MASK":
                coords = coords[2:]
            if len(coords) != 4:
                r.fail(f"RECT needs 4 numbers in {what}: {' '.join(words)}", line)
            x0, y0, x1, y1 = (r.number(c, line, "RECT coordinate") for c in coords)
            shapes.add((layer, (min(x0, x1), min(y0, y1), max(x0, x1), max(y0, y1))))
        elif token in ("POLYGON", "PATH", "VIA"):
            # the dump's pins are rectangles; anything else could not be compared
            r.fail(f"{token} in {what} is not compared by this check", line)
        # WIDTH, SPACING, DESIGNRULEWIDTH, CLASS ...: no bearing on pin shapes


ORIENT = {"R0": (1, 1), "MX": (1, -1), "MY": (-1, 1), "R180": (-1, -1)}


def drawn_pins(cells):
    """{net: {(LEF layer, (x0, y0, x1, y1) in um)}} of the top cell, flattened as a placer sees it."""
    by_name = {c.name: c for c in cells}
    pins = {}

    def walk(cell, sx, sy, dx, dy):
        for net, layer, x0, y0, x1, y1 in cell.pins:
            xa, xb = sorted((sx * x0 + dx, sx * x1 + dx))
            ya, yb = sorted((sy * y0 + dy, sy * y1 + dy))
            rect = tuple(Decimal(v) / 1000 for v in (xa, ya, xb, yb))
            pins.setdefault(net, set()).add((layer.split(".", 1)[0], rect))
        for child, orient, x, y in cell.insts:
            ox, oy = ORIENT[orient]
            # child point p -> orient(p) + (x, y), then this cell's transform
            walk(by_name[child], sx * ox, sy * oy, sx * x + dx, sy * y + dy)

    walk(cells[-1], 1, 1, 0, 0)
    return pins


def fmt_rect(layer, rect):
    return f"{layer} {' '.join(format(v.normalize(), 'f') for v in rect)}"


def compare(lef_path, dump_path):
    try:
        cells = shapes_to_gds.read_dump(dump_path)
    except shapes_to_gds.DumpError as e:
        raise LefError(str(e))
    top = cells[-1]
    macros = parse_lef(lef_path)
    if top.name not in macros:
        return [f"MACRO {top.name}: not in the LEF (it has {', '.join(sorted(macros))})"]
    macro = macros[top.name]
    diffs = []
    size = (Decimal(top.width) / 1000, Decimal(top.height) / 1000)
    if macro["size"] is None:
        diffs.append(f"MACRO {top.name}: no SIZE")
    elif macro["size"] != size:
        w, h = macro["size"]
        diffs.append(f"MACRO {top.name}: SIZE {w} BY {h} in the LEF, {size[0]} BY {size[1]} drawn")
    drawn = drawn_pins(cells)
    lef = macro["pins"]
    for pin in sorted(set(drawn) - set(lef)):
        diffs.append(f"PIN {pin}: drawn, missing from the LEF")
    for pin in sorted(set(lef) - set(drawn)):
        diffs.append(f"PIN {pin}: in the LEF, not drawn")
    for pin in sorted(set(lef) & set(drawn)):
        for layer, rect in sorted(drawn[pin] - lef[pin]):
            diffs.append(f"PIN {pin}: drawn RECT {fmt_rect(layer, rect)} missing from the LEF")
        for layer, rect in sorted(lef[pin] - drawn[pin]):
            diffs.append(f"PIN {pin}: LEF RECT {fmt_rect(layer, rect)} not drawn")
    return diffs


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 2:
        print("usage: lef_pins.py CELL.lef CELL.shapes", file=sys.stderr)
        return 2
    lef_path, dump_path = argv
    try:
        diffs = compare(lef_path, dump_path)
    except LefError as e:
        print(f"lef_pins: {e}", file=sys.stderr)
        return 2
    if diffs:
        print(f"lef_pins: {lef_path} against {dump_path}: {len(diffs)} differences")
        for line in diffs:
            print(line)
        return 1
    print(f"lef_pins: equal: {lef_path} {dump_path}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
