#!/usr/bin/env python3

import argparse
import decimal
import json
import math
import os
import re
import sys
import tomllib
import xml.etree.ElementTree as ET
from pathlib import Path

KIT_LYP = "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"
KIT_RULES_JSON = "ihp-sg13g2/libs.tech/klayout/tech/drc/rule_decks/sg13g2_tech_default.json"
KIT_DEVICES_JSON = "ihp-sg13g2/libs.tech/klayout/python/sg13g2_pycell_lib/sg13g2_tech.json"
DEFAULT_TABLE = Path(__file__).resolve().parent / "sg13g2.toml"

KIT_NO_VALUE = "No value"  # the kit's own marker for a rule without a value (LBE_h)
SECTIONS = ("template", "layers", "devices", "rules")

# Each MOS model and the prefix of its PCell's parameters in the kit's technology parameters
KIT_MOS = (("sg13_lv_nmos", "nmos"), ("sg13_lv_pmos", "pmos"), ("sg13_hv_nmos", "nmosHV"), ("sg13_hv_pmos", "pmosHV"))
DEVICE_LIMITS = (("w_min", "minW"), ("l_min", "minL"))
MICRONS_RE = re.compile(r"(\d+(?:\.\d+)?)u")

HEADER = (
    "# Written in part by tech/import_kit.py (`make rules`): [layers] from the kit's layer properties\n"
    "# (sg13g2.lyp), [devices] from its PCells' technology parameters (sg13g2_tech.json) and [rules] from\n"
    "# its default rule values (sg13g2_tech_default.json), all rewritten on every run; [template] is the\n"
    "# project's own and is kept as written. The one rule table of deltarail (Architecture, section 5.1);\n"
    "# edit [template] only.\n"
)

GDS_MAX = 32767  # GDS layer and datatype are signed 16-bit; the geometry core reads them as i16
SOURCE_RE = re.compile(r"(\d+)/(\d+)")
BARE_KEY_RE = re.compile(r"[A-Za-z0-9_-]+")
# A table header line: [name] or [[name]], with an optional comment.
HEADER_RE = re.compile(r"\[\[?\s*([^\[\]#]+?)\s*\]\]?\s*(#.*)?")


class JsonObject(list):
    """A JSON object as its (key, value) pairs, in the file's order."""


class KitError(Exception):
    """A problem with an input; the message names the file, entry or rule."""


def toml_string(text):
    out = []
    for ch in text:
        if ch in '"\\':
            out.append("\\" + ch)
        elif ord(ch) < 0x20 or ord(ch) == 0x7F:
            out.append(f"\\u{ord(ch):04X}")
        else:
            out.append(ch)
    return '"' + "".join(out) + '"'


def toml_key(name):
    return name if BARE_KEY_RE.fullmatch(name) else toml_string(name)


def toml_number(value):
    """Ints stay ints; floats in positional notation that reads back equal (0.005, not 5e-03)."""
    if isinstance(value, int):
        return str(value)
    text = format(decimal.Decimal(repr(value)), "f")
    if "." not in text:
        text += ".0"  # keep it a TOML float
    if float(text) != value:
        raise AssertionError(f"float {value!r} written as {text}")
    return text


def read_layers(lyp_path):
    """[(name, layer, datatype)] in the order of the layer properties file."""
    if not lyp_path.is_file():
        raise KitError(f"layer properties file not found: {lyp_path}")
    try:
        root = ET.parse(lyp_path).getroot()
    except ET.ParseError as err:
        raise KitError(f"garbled layer properties file {lyp_path}: {err}") from None
    if root.tag != "layer-properties":
        raise KitError(f"{lyp_path}: root element is <{root.tag}>, not <layer-properties>")
    layers = []
    seen = {}
    for index, prop in enumerate(root.iter("properties"), start=1):
        name = (prop.findtext("name") or "").strip()
        if not name:
            raise KitError(f"{lyp_path}: layer entry {index} has no <name>")
        source = (prop.findtext("source") or "").strip()
        match = SOURCE_RE.fullmatch(source)
        if not match:
            raise KitError(f"{lyp_path}: layer entry {index} '{name}' has source '{source}', not N/M")
        layer, datatype = int(match.group(1)), int(match.group(2))
        if layer > GDS_MAX or datatype > GDS_MAX:
            raise KitError(f"{lyp_path}: layer entry {index} '{name}' has source '{source}', "
                           f"beyond the GDS limit {GDS_MAX}")
        if name in seen:
            raise KitError(f"{lyp_path}: duplicate layer name '{name}' (entries {seen[name]} and {index})")
        seen[name] = index
        layers.append((name, layer, datatype))
    if not layers:
        raise KitError(f"{lyp_path}: no layer entries")
    return layers


def read_rules(json_path):
    """[(rule, value)] in the order of the JSON file; value None where the kit gives "No value"."""
    if not json_path.is_file():
        raise KitError(f"rule values file not found: {json_path}")

    def object_pairs(pairs):
        # keep the file's order and stop on a key given twice (json would keep the last silently)
        seen = set()
        for key, _ in pairs:
            if key in seen:
                raise KitError(f"{json_path}: duplicate key '{key}'")
            seen.add(key)
        return JsonObject(pairs)

    try:
        with open(json_path, "rb") as f:
            data = json.load(f, object_pairs_hook=object_pairs)
    except (json.JSONDecodeError, UnicodeDecodeError) as err:
        raise KitError(f"garbled rule values file {json_path}: {err}") from None
    top = dict(data) if isinstance(data, JsonObject) else {}
    if "drc_rules" not in top:
        raise KitError(f'{json_path}: no "drc_rules" object')
    pairs = top["drc_rules"]
    if not isinstance(pairs, JsonObject):
        raise KitError(f'{json_path}: "drc_rules" is not an object')
    if not pairs:
        raise KitError(f'{json_path}: "drc_rules" is empty')
    rules = []
    for rule, value in pairs:
        if value == KIT_NO_VALUE:
            rules.append((rule, None))
            continue
        if isinstance(value, bool) or not isinstance(value, (int, float)):
            shown = "an object" if isinstance(value, JsonObject) else json.dumps(value)
            raise KitError(f"{json_path}: rule {rule} has non-numeric value {shown}")
        if isinstance(value, float) and not math.isfinite(value):
            raise KitError(f"{json_path}: rule {rule} has non-finite value {value}")
        rules.append((rule, value))
    return rules


def read_devices(json_path):
    """[(key, value in um)]: the least width and length of each MOS model, in KIT_MOS order."""
    if not json_path.is_file():
        raise KitError(f"technology parameters file not found: {json_path}")
    try:
        with open(json_path, "rb") as f:
            data = json.load(f)
    except (json.JSONDecodeError, UnicodeDecodeError) as err:
        raise KitError(f"garbled technology parameters file {json_path}: {err}") from None
    params = data.get("techParams") if isinstance(data, dict) else None
    if not isinstance(params, dict):
        raise KitError(f'{json_path}: no "techParams" object')
    devices = []
    for model, prefix in KIT_MOS:
        for suffix, kit_suffix in DEVICE_LIMITS:
            name = f"{prefix}_{kit_suffix}"
            if name not in params:
                raise KitError(f"{json_path}: no {name} for {model}")
            value = params[name]
            match = MICRONS_RE.fullmatch(value) if isinstance(value, str) else None
            if not match or decimal.Decimal(match.group(1)) <= 0:
                raise KitError(f"{json_path}: {name} for {model} is {json.dumps(value)}, not a length such as \"0.30u\"")
            devices.append((f"{model}_{suffix}", float(match.group(1))))
    return devices


def read_table(table_path):
    """(text, parsed) of the table on disk; stops if it is missing, garbled or lacks [template]."""
    if not table_path.is_file():
        raise KitError(f"rule table not found: {table_path}")
    try:
        text = table_path.read_bytes().decode("utf-8")  # bytes as they are, no newline translation
        parsed = tomllib.loads(text)
    except (UnicodeDecodeError, tomllib.TOMLDecodeError) as err:
        raise KitError(f"garbled rule table {table_path}: {err}") from None
    unknown = [name for name in parsed if name not in SECTIONS]
    if unknown:
        # a regeneration would drop them; stop instead
        raise KitError(f"{table_path}: section or key '{unknown[0]}' is not one of "
                       f"[template], [layers], [devices], [rules]")
    if "template" not in parsed:
        raise KitError(f"{table_path}: no [template] section")
    return text, parsed


def template_block(text, table_path):
    """The lines of [template] as written: from its header to the next other table header."""
    lines = text.splitlines(keepends=True)
    start = None
    for i, line in enumerate(lines):
        m = HEADER_RE.fullmatch(line.strip())
        if not m:
            continue
        name = m.group(1)
        if start is None:
            if name == "template":
                start = i
        elif name != "template" and not name.startswith("template."):
            return "".join(lines[start:i]).rstrip("\n") + "\n"
    if start is None:
        raise KitError(f"{table_path}: no [template] header line")
    return "".join(lines[start:]).rstrip("\n") + "\n"


def render(template, layers, devices, rules):
    out = [HEADER, "\n", template, "\n"]
    out.append("[layers]\n")
    out.append("# Kit layer name = [GDS layer, datatype], in the order of the kit's layer properties.\n")
    for name, layer, datatype in layers:
        out.append(f"{toml_string(name)} = [{layer}, {datatype}]\n")
    out.append("\n[devices]\n")
    out.append("# Least width and length of each MOS model in um, as the kit's PCells take them.\n")
    for key, value in devices:
        out.append(f"{key} = {toml_number(value)}\n")
    out.append("\n[rules]\n")
    out.append("# Kit rule name = value as the kit's default rule values give it (lengths in um).\n")
    for rule, value in rules:
        if value is None:
            out.append(f'# {rule}: the kit gives "{KIT_NO_VALUE}"; left out\n')
        else:
            out.append(f"{toml_key(rule)} = {toml_number(value)}\n")
    return "".join(out)


def section_of_line(lines, index):
    section = "header"
    for line in lines[: index + 1]:
        m = HEADER_RE.fullmatch(line.strip())
        if m:
            section = f"[{m.group(1)}]"
    return section


def first_difference(on_disk, expected):
    """(section, line number, on-disk line, expected line) of the first differing line, or None."""
    disk_lines = on_disk.splitlines()
    new_lines = expected.splitlines()
    for i in range(max(len(disk_lines), len(new_lines))):
        old = disk_lines[i] if i < len(disk_lines) else "<end of file>"
        new = new_lines[i] if i < len(new_lines) else "<end of file>"
        if old != new:
            # name the section in the expected text, so a missing header line still names it
            section = section_of_line(new_lines, min(i, len(new_lines) - 1))
            return section, i + 1, old, new
    if on_disk != expected:  # only line endings or the final newline differ
        return "the line endings", 1, repr(on_disk[-2:]), repr(expected[-2:])
    return None


def check_readback(text, template, layers, devices, rules, label):
    """The rendered text must read back as the same values; guards the writer itself."""
    parsed = tomllib.loads(text)
    if parsed.get("template") != template:
        raise KitError(f"{label}: [template] does not read back as written; "
                       "is a header line inside it?")
    want_layers = {name: [layer, datatype] for name, layer, datatype in layers}
    if parsed.get("layers") != want_layers:
        raise KitError(f"{label}: [layers] does not read back equal to the kit's")
    if parsed.get("devices") != dict(devices):
        raise KitError(f"{label}: [devices] does not read back equal to the kit's")
    want_rules = {rule: value for rule, value in rules if value is not None}
    got_rules = parsed.get("rules")
    if got_rules != want_rules or any(type(got_rules[k]) is not type(v) for k, v in want_rules.items()):
        raise KitError(f"{label}: [rules] does not read back equal to the kit's")


def parse_args(argv):
    p = argparse.ArgumentParser(description="Write [layers], [devices] and [rules] of tech/sg13g2.toml from the kit.")
    p.add_argument("--lyp", type=Path, help="layer properties (default $PDK_ROOT/" + KIT_LYP + ")")
    p.add_argument("--devices-json", type=Path,
                   help="PCells' technology parameters (default $PDK_ROOT/" + KIT_DEVICES_JSON + ")")
    p.add_argument("--rules-json", type=Path, help="default rule values (default $PDK_ROOT/" + KIT_RULES_JSON + ")")
    p.add_argument("--table", type=Path, default=DEFAULT_TABLE, help="rule table (default tech/sg13g2.toml)")
    p.add_argument("--check", action="store_true", help="write nothing; fail if the table differs")
    p.add_argument("--require", metavar="NAME[,NAME...]", action="append", default=[],
                   help="fail naming each rule the table lacks")
    return p.parse_args(argv)


def kit_path(given, relative, option):
    if given is not None:
        return given
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise KitError(f"PDK_ROOT is not set and no {option} given ($PDK_ROOT/{relative})")
    return Path(root) / relative


def run(args):
    required = []
    for item in args.require:
        for name in item.split(","):
            if not name.strip():
                raise KitError(f"empty rule name in --require '{item}'")
            required.append(name.strip())

    lyp = kit_path(args.lyp, KIT_LYP, "--lyp")
    rules_json = kit_path(args.rules_json, KIT_RULES_JSON, "--rules-json")
    devices_json = kit_path(args.devices_json, KIT_DEVICES_JSON, "--devices-json")
    layers = read_layers(lyp)
    devices = read_devices(devices_json)
    rules = read_rules(rules_json)
    on_disk, parsed = read_table(args.table)
    expected = render(template_block(on_disk, args.table), layers, devices, rules)
    check_readback(expected, parsed["template"], layers, devices, rules, str(args.table))

    problems = []
    if args.check:
        diff = first_difference(on_disk, expected)
        if diff:
            section, line, old, new = diff
            problems.append(f"{args.table} differs from the kit in {section} at line {line}: "
                            f"on disk '{old}', expected '{new}'; run `make rules`")
        else:
            print(f"{args.table}: {len(layers)} layers, {len(devices)} device limits, "
                  f"{sum(v is not None for _, v in rules)} rules, as the kit gives them")
        table_rules = parsed.get("rules", {})
    else:
        if on_disk != expected:
            tmp = args.table.with_name(args.table.name + ".new")
            tmp.write_bytes(expected.encode("utf-8"))
            os.replace(tmp, args.table)
            state = "wrote"
        else:
            state = "unchanged"
        print(f"{state} {args.table}: {len(layers)} layers, {len(devices)} device limits, "
              f"{sum(v is not None for _, v in rules)} rules")
        table_rules = tomllib.loads(args.table.read_bytes().decode("utf-8"))["rules"]

    no_value = {rule for rule, value in rules if value is None}
    for name in required:
        if name not in table_rules:
            why = f' (the kit gives "{KIT_NO_VALUE}")' if name in no_value else ""
            problems.append(f"{args.table}: [rules] lacks required rule {name}{why}")
    return problems


def main(argv=None):
    args = parse_args(argv)
    try:
        problems = run(args)
    except KitError as err:
        problems = [str(err)]
    for problem in problems:
        print(f"import_kit: error: {problem}", file=sys.stderr)
    return 1 if problems else 0


if __name__ == "__main__":
    sys.exit(main())
