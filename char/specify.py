import argparse
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
LIBERTY = ROOT / "lib" / "deltarail_hv_typ_1p20V_3p30V_25C.lib"
VIEWS = ROOT / "cells"

# The table entry nearest this point gives each delay.
SLEW_NS = 0.06
LOAD_PF = 0.010

SENSES = ("positive_unate", "negative_unate")
TIES = ("1", "0")
AXES = {"input_net_transition": "slew", "total_output_net_capacitance": "load"}
TOKEN = re.compile(r'\s+|"(?:[^"\\]|\\.)*"|[(){}:;,]|[^\s"(){}:;,]+', re.S)


class Group:
    def __init__(self, kind, args, line):
        self.kind, self.args, self.line = kind, args, line
        self.attributes, self.complex, self.groups = {}, {}, []

    def named(self, kind):
        return [group for group in self.groups if group.kind == kind]


def fail(message):
    raise SystemExit(f"specify.py: {message}")


# LIBERTY

def tokens(text, source):
    text = re.sub(r"/\*.*?\*/", lambda m: "\n" * m.group().count("\n"), text, flags=re.S)
    text = re.sub(r"\\\r?\n", " \n", text)
    found, line, at = [], 1, 0
    while at < len(text):
        match = TOKEN.match(text, at)
        if not match:
            fail(f"{source}:{line}: unreadable text {text[at:at + 20]!r}")
        word = match.group()
        if not word.isspace():
            found.append((word, line))
        line += word.count("\n")
        at = match.end()
    return found


def unquoted(word):
    return word[1:-1] if len(word) >= 2 and word[0] == word[-1] == '"' else word


def parse(text, source="Liberty"):
    stream = tokens(text, source)
    top = Group("", [], 0)
    stack = [top]
    at = 0

    def take(expected=None):
        nonlocal at
        if at >= len(stream):
            fail(f"{source}: ends inside group {stack[-1].kind} ({', '.join(stack[-1].args)})")
        word, line = stream[at]
        if expected is not None and word != expected:
            fail(f"{source}:{line}: expected {expected!r}, found {word!r}")
        at += 1
        return word, line

    while at < len(stream):
        word, line = take()
        if word == "}":
            if len(stack) == 1:
                fail(f"{source}:{line}: '}}' closes no group")
            stack.pop()
            continue
        if word in "(){}:;,":
            fail(f"{source}:{line}: expected a name, found {word!r}")
        following, _ = take()
        if following == ":":
            value = []
            while True:
                piece, _ = take()
                if piece == ";":
                    break
                if piece in "(){}:,":
                    fail(f"{source}:{line}: {word} has no ';'")
                value.append(unquoted(piece))
            stack[-1].attributes[word] = " ".join(value)
        elif following == "(":
            args = []
            while True:
                piece, _ = take()
                if piece == ")":
                    break
                if piece in "(){}:;":
                    fail(f"{source}:{line}: {word} has an unclosed '('")
                if piece != ",":
                    args.append(unquoted(piece))
            after, _ = take()
            if after == "{":
                group = Group(word, args, line)
                stack[-1].groups.append(group)
                stack.append(group)
            elif after == ";":
                stack[-1].complex.setdefault(word, []).append((args, line))
            else:
                fail(f"{source}:{line}: {word} (...) is followed by {after!r}")
        else:
            fail(f"{source}:{line}: {word} is followed by {following!r}")
    if len(stack) > 1:
        fail(f"{source}: group {stack[-1].kind} from line {stack[-1].line} is never closed")
    libraries = top.named("library")
    if len(libraries) != 1:
        fail(f"{source}: {len(libraries)} library groups, expected one")
    return libraries[0]


def numbers(strings, what):
    values = []
    for string in strings:
        for piece in string.split(","):
            try:
                values.append(float(piece))
            except ValueError:
                fail(f"{what}: {piece.strip()!r} is no number")
    return values


def nearest(index, target):
    # On a tie the smaller entry is taken; the lines rise, so that is the first within rounding.
    distances = [abs(value - target) for value in index]
    return next(k for k, distance in enumerate(distances) if distance <= min(distances) + 1e-12)


def entry(library, source, cell, timing, kind):
    tables = timing.named(kind)
    where = f"{source}: cell {cell}, arc {timing.attributes.get('related_pin', '?')} (line {timing.line})"
    if len(tables) != 1:
        fail(f"{where}: {len(tables)} {kind} tables, expected one")
    table = tables[0]
    where = f"{where}, {kind} (line {table.line})"
    templates = [t for t in library.named("lu_table_template") if t.args == table.args]
    if len(templates) != 1:
        fail(f"{where}: template {', '.join(table.args)} is not defined once")
    template = templates[0]
    axes = [AXES.get(template.attributes.get(f"variable_{n}")) for n in (1, 2)]
    if sorted(axes, key=str) != ["load", "slew"]:
        fail(f"{where}: template {template.args[0]} is not input slew by output load")
    index = []
    for n in (1, 2):
        given = table.complex.get(f"index_{n}") or template.complex.get(f"index_{n}")
        if not given or len(given) != 1:
            fail(f"{where}: no single index_{n}")
        line = numbers(given[0][0], f"{where}, index_{n}")
        if not line or any(b <= a for a, b in zip(line, line[1:])):
            fail(f"{where}: index_{n} {line} is not rising")
        index.append(line)
    rows = table.complex.get("values")
    if not rows or len(rows) != 1:
        fail(f"{where}: no single values")
    grid = [numbers([string], f"{where}, values") for string in rows[0][0]]
    if len(grid) != len(index[0]) or any(len(row) != len(index[1]) for row in grid):
        fail(f"{where}: values are not {len(index[0])} by {len(index[1])}")
    target = {"slew": SLEW_NS, "load": LOAD_PF}
    first, second = (nearest(line, target[axis]) for line, axis in zip(index, axes))
    return grid[first][second]


def units(library, source):
    if library.attributes.get("time_unit") != "1ns":
        fail(f"{source}: time_unit is {library.attributes.get('time_unit')}, expected 1ns")
    load = library.complex.get("capacitive_load_unit")
    if not load or [a.lower() for a in load[0][0]] != ["1", "pf"]:
        fail(f"{source}: capacitive_load_unit is not (1, pf)")


# VIEWS

def ports(text, view):
    module = re.search(r"^\s*module\s+(\w+)", text, re.M)
    if not module:
        fail(f"{view}: no module")
    declared = {}
    for direction, names in re.findall(r"^\s*(input|output|inout)\b([^;]*);", text, re.M):
        for name in re.split(r"[\s,]+", re.sub(r"\[[^\]]*\]", " ", names).strip()):
            if name and name not in ("wire", "reg"):
                declared[name] = direction
    return module.group(1), declared


def arcs(library, source, cell, declared, view):
    found = [c for c in library.named("cell") if c.args == [cell]]
    if len(found) != 1:
        fail(f"{source}: no cell {cell}, which {view} gives logic")
    lines, seen = [], set()
    for pin in found[0].named("pin"):
        for timing in pin.named("timing"):
            output = pin.args[0]
            sense = timing.attributes.get("timing_sense")
            timing_type = timing.attributes.get("timing_type", "combinational")
            where = f"{source}: cell {cell}, pin {output}, timing at line {timing.line}"
            if timing_type != "combinational":
                fail(f"{where}: timing_type {timing_type} is not written")
            if sense not in SENSES:
                fail(f"{where}: timing_sense {sense} is not written")
            if "when" in timing.attributes:
                fail(f"{where}: a state-dependent arc is not written")
            rise = entry(library, source, cell, timing, "cell_rise")
            fall = entry(library, source, cell, timing, "cell_fall")
            for value, kind in ((rise, "cell_rise"), (fall, "cell_fall")):
                if round(value, 3) <= 0:
                    fail(f"{where}: {kind} {value} ns at the picked point is no delay")
            related = timing.attributes.get("related_pin", "").split()
            if not related:
                fail(f"{where}: no related_pin")
            for start in related:
                if declared.get(start) != "input" or declared.get(output) != "output":
                    fail(f"{view}: arc {start} to {output} of the Liberty has no such ports")
                if (start, output) in seen:
                    fail(f"{where}: a second arc {start} to {output}")
                seen.add((start, output))
                lines.append(f"    ({start} => {output}) = ({rise:.3f}, {fall:.3f});")
    outputs = {name for name, direction in declared.items() if direction == "output"}
    functions = {pin.args[0]: pin.attributes.get("function") for pin in found[0].named("pin")}
    untimed = sorted(outputs - {output for _, output in seen})
    if unheld := [output for output in untimed if functions.get(output) not in TIES]:
        fail(f"{source}: cell {cell} has no arc to {', '.join(unheld)}")
    return lines


def rewritten(text, lines, view):
    rows = text.splitlines(keepends=True)
    marks = {word: [k for k, row in enumerate(rows) if row.strip() == word]
             for word in ("specify", "endspecify", "endmodule")}
    if len(marks["endmodule"]) != 1:
        fail(f"{view}: {len(marks['endmodule'])} endmodule lines, expected one")
    end = marks["endmodule"][0]
    newline = "\r\n" if rows[end].endswith("\r\n") else "\n"
    body = [line + newline for line in lines]
    if not marks["specify"] and not marks["endspecify"]:
        if not lines:
            return text
        block = ["  specify" + newline] + body + ["  endspecify" + newline]
        return "".join(rows[:end] + block + rows[end:])
    if len(marks["specify"]) != 1 or len(marks["endspecify"]) != 1:
        fail(f"{view}: expected one specify and one endspecify line")
    start, stop = marks["specify"][0], marks["endspecify"][0]
    if not start < stop < end:
        fail(f"{view}: specify, endspecify and endmodule are out of order")
    if not lines:
        return "".join(rows[:start] + rows[stop + 1:])
    return "".join(rows[:start + 1] + body + rows[stop:])


def view_texts(liberty, views):
    if not liberty.is_file():
        fail(f"Liberty {liberty} is missing")
    library = parse(liberty.read_text(), str(liberty))
    units(library, liberty)
    paths = sorted(views.glob("*.v"))
    if not paths:
        fail(f"no views cells/CELL.v in {views}")
    texts = {}
    for path in paths:
        text = path.read_bytes().decode()
        cell, declared = ports(text, path)
        if cell != path.stem:
            fail(f"{path}: module {cell} is not named as its file")
        if "output" not in declared.values():
            continue
        label = f"    // {library.args[0]}, the entry nearest {SLEW_NS:g} ns input slew and {LOAD_PF:g} pF load"
        # A view whose outputs are all ties has no arc and keeps no specify block.
        lines = arcs(library, liberty, cell, declared, path)
        lines = [label] + lines if lines else []
        texts[path] = (text, rewritten(text, lines, path))
    return texts


def main(argv=None):
    parser = argparse.ArgumentParser(description="Write the specify block of each Verilog view from one Liberty.")
    parser.add_argument("--lib", type=Path, default=LIBERTY)
    parser.add_argument("--views", type=Path, default=VIEWS)
    parser.add_argument("--check", action="store_true", help="write nothing; fail naming each view that differs")
    args = parser.parse_args(argv)
    texts = view_texts(args.lib, args.views)
    stale = [path for path, (old, new) in texts.items() if old != new]
    if args.check:
        for path in stale:
            print(f"{path}: specify block differs from {args.lib}", file=sys.stderr)
        return 1 if stale else 0
    for path in stale:
        path.write_bytes(texts[path][1].encode())
        print(f"wrote {path}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
