#!/usr/bin/env python3
import argparse
import os
import re
import resource
import sys
import tomllib
from pathlib import Path

import numpy

REPO = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(REPO / "study"))

import kit  # noqa: E402

supply_states = kit.bench("supply_states")
stress = kit.bench("stress")

Failed = supply_states.Failed
spice = supply_states.spice

LIBRARY = REPO / "char" / "cells.toml"
VERILOG = REPO / "block" / "shifter_bank.v"
NETLISTS = REPO / "build" / "extracted"
BENCH = "sequence_bank"
ROWS = ("bank_iso", "bank_vddl_off", "bank_follows", "bank_stress")

# Each supply port's node and the parameter that sets its level
SUPPLIES = {"VDDH": "vddh", "VDDL": "vddl", "VSS": "0"}
PARAMETERS = {"VDDH": "vdd", "VDDL": "vddl"}
LOAD = 10e-15

# TIMELINE

# Every input edge has GAP before the next event; the outputs must have settled SETTLE after it and
# stay so for the rest of the gap. The hold's two VDDH edges leave it 1 us to settle before the seed.
EDGE = 50e-12
START = 5e-9
GAP = 15e-9
SETTLE = 10e-9
RAMP = 1e-6
HOLD = 2e-6

FIRST_EDGES = (START, START + GAP)
ISO_RISE = START + 2 * GAP
VDDL_FALL = ISO_RISE + GAP
VDDL_OFF = VDDL_FALL + RAMP
HOLD_EDGES = (VDDL_OFF + HOLD / 4, VDDL_OFF + HOLD / 2)
VDDL_RISE = VDDL_OFF + HOLD
VDDL_ON = VDDL_RISE + RAMP
ISO_FALL = VDDL_ON + GAP
LAST_EDGES = (ISO_FALL + GAP, ISO_FALL + 2 * GAP)
STOP = ISO_FALL + 3 * GAP

# The transient's step is at most MAX_STEP, so that the run takes at least STOP / MAX_STEP steps
# whatever the corner; ngspice cuts it further only around edges and flips.
MAX_STEP = 1e-9

PHASES = {"both_up": ISO_RISE, "isolated": VDDL_FALL, "vddl_off": VDDL_RISE, "vddl_up": ISO_FALL, "released": STOP}
ISOLATED = (ISO_RISE + EDGE + SETTLE, ISO_FALL)
FOLLOW_WINDOWS = ((ISO_FALL + SETTLE, LAST_EDGES[0]), (LAST_EDGES[0] + SETTLE, LAST_EDGES[1]),
                  (LAST_EDGES[1] + SETTLE, STOP))
FOLLOW_SHARE = 0.10

# A node has settled at a phase's end when it moves less than DRIFT over the last QUIET of the phase.
DRIFT = 10e-3
QUIET = GAP - SETTLE

# THE LIBRARY

IDENTIFIER = r"[A-Za-z_][A-Za-z0-9_]*"
NODE_COUNT = {"c": 2, "r": 2, "l": 2, "d": 2, "v": 2, "i": 2, "b": 2, "m": 4, "e": 4, "g": 4}


def library(path=LIBRARY):
    """Each cell's inputs with their supplies, outputs with function and supply, supplies and isolation
    enable, by cell name."""
    if not Path(path).is_file():
        raise Failed(f"no library file {path}")
    with open(path, "rb") as file:
        cells = tomllib.load(file)["cell"]
    return {cell["name"]: cell for cell in cells}


def lines_of(path):
    text = re.sub(r"\n\+", " ", Path(path).read_text())
    return text.splitlines()


def subckts(path):
    """Each .subckt of a netlist file as (ports, body lines), by name in lower case."""
    found, current = {}, None
    for line in lines_of(path):
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        keyword = words[0].lower()
        if keyword == ".subckt":
            if len(words) < 2:
                raise Failed(f"{path}: cannot read {line.strip()!r}")
            current = words[1].lower()
            found[current] = ([word for word in words[2:] if "=" not in word], [])
        elif keyword == ".ends":
            current = None
        elif current is not None:
            found[current][1].append(line)
    return found


def inner_nodes(path, cell, ports, body):
    """The nodes of a subckt that are not its ports, in lower case."""
    outside = {port.lower() for port in ports}
    nodes = set()
    for line in body:
        words = [word for word in line.split() if "=" not in word]
        kind = words[0][0].lower()
        if kind == ".":
            continue
        if kind == "x":
            terminals = words[1:-1]
        elif kind in NODE_COUNT and len(words) > NODE_COUNT[kind]:
            terminals = words[1:1 + NODE_COUNT[kind]]
        else:
            raise Failed(f"{path}: cannot read the element {line.strip()!r} of {cell}")
        nodes |= {node.lower() for node in terminals}
    return sorted(nodes - outside - {"0"})


def has_thin_device(body):
    return any(word.lower() in stress.THIN for line in body for word in line.split())


# THE BANK'S VERILOG

def statements(path):
    """Each statement of a Verilog file as (line number, text), comments dropped."""
    text = Path(path).read_text()
    text = re.sub(r"/\*.*?\*/", lambda found: "\n" * found[0].count("\n"), text, flags=re.S)
    text = re.sub(r"//[^\n]*", "", text)
    found, start = [], 0
    for index, char in enumerate(text):
        if char == ";":
            found.append((line_at(text, start), text[start:index]))
            start = index + 1
    found.append((line_at(text, start), text[start:]))
    return [(number, " ".join(body.split())) for number, body in found if body.strip()]


def line_at(text, start):
    leading = len(text[start:]) - len(text[start:].lstrip())
    return text.count("\n", 0, start + leading) + 1


def declared(kind, words, where, nets):
    """The bits of an input, output or wire statement, each as a (name, index or None) pair."""
    found = re.fullmatch(rf"(?:\[\s*(\d+)\s*:\s*(\d+)\s*\])?\s*({IDENTIFIER}(?:\s*,\s*{IDENTIFIER})*)", words)
    if not found:
        raise Failed(f"{where}: cannot read the {kind} declaration")
    names = [name.strip() for name in found[3].split(",")]
    indexes = [None]
    if found[1] is not None:
        high, low = int(found[1]), int(found[2])
        indexes = list(range(min(high, low), max(high, low) + 1))
    for name in names:
        if name in nets:
            raise Failed(f"{where}: {name} is declared twice")
        nets[name] = (kind, indexes)
    return names


def connection(expression, nets, where):
    found = re.fullmatch(rf"({IDENTIFIER})\s*(?:\[\s*(\d+)\s*\])?", expression.strip())
    if not found:
        raise Failed(f"{where}: cannot read the connection {expression.strip()!r}")
    name, index = found[1], None if found[2] is None else int(found[2])
    if name not in nets:
        raise Failed(f"{where}: {name} is not declared")
    indexes = nets[name][1]
    if index is None and indexes != [None]:
        raise Failed(f"{where}: the bus {name} is connected whole to one pin")
    if index is not None and index not in indexes:
        raise Failed(f"{where}: {name}[{index}] is not a bit of {name}")
    return name, index


def read_verilog(path):
    """The one module of a structural netlist: its name, ports, nets with their bits, and each
    instance with its cell, line and connections by pin."""
    path = Path(path)
    if not path.is_file():
        raise Failed(f"no Verilog file {path}")
    module, nets, instances, ended = None, {}, [], False
    for number, text in statements(path):
        where = f"{path}:{number}"
        if ended:
            raise Failed(f"{where}: cannot read {text!r} after endmodule")
        if text == "endmodule":
            ended = True
            continue
        if text.startswith("endmodule"):
            raise Failed(f"{where}: cannot read {text!r}")
        header = re.fullmatch(rf"module\s+({IDENTIFIER})\s*\(\s*({IDENTIFIER}(?:\s*,\s*{IDENTIFIER})*)\s*\)", text)
        if header:
            if module is not None:
                raise Failed(f"{where}: a second module; the bank is one module")
            module = {"name": header[1], "ports": [port.strip() for port in header[2].split(",")]}
            continue
        if module is None:
            raise Failed(f"{where}: cannot read {text!r} before the module")
        kind = re.fullmatch(r"(input|output|wire)\b\s*(.*)", text)
        if kind:
            declared(kind[1], kind[2], where, nets)
            continue
        instance = re.fullmatch(rf"({IDENTIFIER})\s+({IDENTIFIER})\s*\((.*)\)", text)
        if not instance or instance[1] in ("module", "assign", "reg", "inout", "supply0", "supply1"):
            raise Failed(f"{where}: cannot read {text!r}")
        pins = {}
        for part in instance[3].split(","):
            pin = re.fullmatch(rf"\s*\.({IDENTIFIER})\s*\((.*)\)\s*", part)
            if not pin:
                raise Failed(f"{where}: cannot read the connection {part.strip()!r} of {instance[2]}")
            if pin[1] in pins:
                raise Failed(f"{where}: {instance[2]} connects {pin[1]} twice")
            pins[pin[1]] = connection(pin[2], nets, where)
        instances.append({"name": instance[2], "cell": instance[1], "line": where, "pins": pins})
    if module is None or not ended:
        raise Failed(f"{path}: no module ... endmodule")
    for port in module["ports"]:
        if port not in nets or nets[port][0] == "wire":
            raise Failed(f"{path}: the port {port} is not declared as an input or output")
    for name, (kind, _) in nets.items():
        if kind != "wire" and name not in module["ports"]:
            raise Failed(f"{path}: the {kind} {name} is not a port of {module['name']}")
    return {"name": module["name"], "ports": module["ports"], "nets": nets, "instances": instances}


# THE DECK'S NODES

def node_name(bit):
    name, index = bit
    return (name if index is None else f"{name}_{index}").lower()


def bit_name(bit):
    name, index = bit
    return name if index is None else f"{name}[{index}]"


def bank_nodes(bank):
    """Each connected bit's node name; two bits that would share a node, or a bit named as a supply,
    fail."""
    nodes = {}
    bits = {pin for instance in bank["instances"] for pin in instance["pins"].values()}
    bits |= {(name, index) for name in bank["ports"] for index in bank["nets"][name][1]}
    owners = {}
    for bit in sorted(bits, key=lambda bit: (bit[0], -1 if bit[1] is None else bit[1])):
        node = node_name(bit)
        if node in set(SUPPLIES.values()) or node in owners:
            clash = owners.get(node, "a supply")
            raise Failed(f"{bank['name']}: {bit_name(bit)} and {clash} would share the node {node}")
        owners[node] = bit_name(bit)
        nodes[bit] = node
    return nodes


def cell_netlists(bank, cells, folder, netlist=None):
    """For each cell the bank uses: its netlist file, ports and inner nodes. A cell that the library
    lacks, a missing file, or a pin that its subckt lacks fails with its name."""
    folder = Path(folder)
    given = subckts(netlist) if netlist else {}
    used = {}
    for instance in bank["instances"]:
        cell = instance["cell"]
        if cell not in cells:
            raise Failed(f"{instance['line']}: {instance['name']} is a {cell}, a cell that the library "
                         f"({LIBRARY.relative_to(REPO)}) lacks")
        if cell not in used:
            if cell.lower() in given:
                path, found = Path(netlist), given
            else:
                path = folder / f"{cell}.spice"
                if not path.is_file():
                    raise Failed(f"no extracted netlist {path} for {cell}; `make extract` writes it")
                found = subckts(path)
            if cell.lower() not in found:
                raise Failed(f"{path}: no .subckt {cell}")
            ports, body = found[cell.lower()]
            used[cell] = {"path": path, "ports": ports, "inner": inner_nodes(path, cell, ports, body),
                          "thin": stress.thin_devices(path, cell) if has_thin_device(body) else []}
        ports = {port.upper() for port in used[cell]["ports"]}
        for pin in instance["pins"]:
            if pin.upper() in SUPPLIES:
                raise Failed(f"{instance['line']}: {instance['name']} connects its supply port {pin}; "
                             f"the bench feeds every cell's supplies itself")
            if pin.upper() not in ports:
                raise Failed(f"{instance['line']}: {instance['name']} connects {pin}, a port that {cell}'s "
                             f"subckt in {used[cell]['path']} lacks")
        needed = set(cells[cell].get("supplies", [])) | {"VSS"}
        for port in ports - {pin.upper() for pin in instance["pins"]}:
            if port not in SUPPLIES:
                raise Failed(f"{instance['line']}: {instance['name']} leaves {cell}'s port {port} unconnected")
        if missing := sorted(needed - ports):
            raise Failed(f"{used[cell]['path']}: {cell}'s subckt has no supply port {missing[0]}")
    return used


# THE CHANNELS

def drivers(bank, cells):
    found = {}
    for instance in bank["instances"]:
        for pin in cells[instance["cell"]].get("outputs", {}):
            if pin in instance["pins"]:
                bit = instance["pins"][pin]
                if bit in found:
                    raise Failed(f"{instance['line']}: {bit_name(bit)} is driven by both {found[bit][0]['name']} "
                                 f"and {instance['name']}")
                found[bit] = (instance, pin)
    return found


def data_pin(instance, cells):
    cell = cells[instance["cell"]]
    pins = [pin for pin in cell.get("inputs", {}) if pin != cell.get("isolation_enable")]
    if len(pins) != 1:
        raise Failed(f"{instance['line']}: {instance['name']} is a {instance['cell']}, whose "
                     f"{len(pins)} data inputs leave its channel unclear")
    return pins[0]


def trace(bit, bank, cells, driven, inputs):
    """Where a bit's channel starts, back through each cell's data input: ("input", bit) or ("tie",
    level)."""
    seen = set()
    while bit not in inputs:
        if bit in seen:
            raise Failed(f"{bank['name']}: {bit_name(bit)} lies on a loop")
        seen.add(bit)
        if bit not in driven:
            raise Failed(f"{bank['name']}: {bit_name(bit)} has no driver")
        instance, pin = driven[bit]
        cell = cells[instance["cell"]]
        if not cell.get("inputs"):
            return "tie", int(cell["outputs"][pin]["function"])
        pin = data_pin(instance, cells)
        if pin not in instance["pins"]:
            raise Failed(f"{instance['line']}: {instance['name']} leaves {pin} unconnected")
        bit = instance["pins"][pin]
    return "input", bit


def channels(bank, cells):
    """The bank's inputs with their supplies, its ISO input, and each output with the start of its
    channel, its supply and whether it is isolated."""
    inputs = {(name, index): None for name in bank["ports"] if bank["nets"][name][0] == "input"
              for index in bank["nets"][name][1]}
    outputs = [(name, index) for name in bank["ports"] if bank["nets"][name][0] == "output"
               for index in bank["nets"][name][1]]
    driven = drivers(bank, cells)
    for bit in inputs:
        if bit in driven:
            raise Failed(f"{driven[bit][0]['line']}: {driven[bit][0]['name']} drives the input {bit_name(bit)}")
    for instance in bank["instances"]:
        for pin, supply in cells[instance["cell"]].get("inputs", {}).items():
            bit = instance["pins"].get(pin)
            if bit in inputs:
                if inputs[bit] not in (None, supply):
                    raise Failed(f"{instance['line']}: {bit_name(bit)} drives pins of both {inputs[bit]} and {supply}")
                inputs[bit] = supply
    for bit, supply in inputs.items():
        if supply is None:
            raise Failed(f"{bank['name']}: the input {bit_name(bit)} drives no cell input")

    enables = set()
    for instance in bank["instances"]:
        if pin := cells[instance["cell"]].get("isolation_enable"):
            if pin not in instance["pins"]:
                raise Failed(f"{instance['line']}: {instance['name']} leaves {pin} unconnected")
            source = trace(instance["pins"][pin], bank, cells, driven, inputs)
            if source[0] != "input":
                raise Failed(f"{instance['line']}: {instance['name']}'s {pin} is tied")
            enables.add(source[1])
    if len(enables) != 1:
        raise Failed(f"{bank['name']}: the isolation cells' enables come from {len(enables)} inputs, not one ISO")
    iso = enables.pop()
    if inputs[iso] != "VDDH":
        raise Failed(f"{bank['name']}: ISO, {bit_name(iso)}, drives {inputs[iso]} pins, not VDDH ones")

    # An output is isolated when it leaves VDDH from a VDDL input, whatever cells it passes, so that a
    # channel wired around its iso_lo_x1 still counts.
    found = {}
    for bit in outputs:
        source = trace(bit, bank, cells, driven, inputs)
        if source == ("input", iso):
            raise Failed(f"{bank['name']}: the output {bit_name(bit)} carries ISO")
        instance, pin = driven[bit]
        supply = cells[instance["cell"]]["outputs"][pin]["power"]
        found[bit] = {"source": source, "supply": supply,
                      "isolated": supply == "VDDH" and source[0] == "input" and inputs[source[1]] == "VDDL"}
    if not any(output["isolated"] for output in found.values()):
        raise Failed(f"{bank['name']}: no VDDH output comes from a VDDL input")
    up = sum(cells[instance["cell"]].get("level_shifter") == "LH" for instance in bank["instances"])
    if up == 0:
        raise Failed(f"{bank['name']}: no up-shifter")
    return {"inputs": inputs, "iso": iso, "outputs": found, "up_shifters": up}


# THE SEQUENCE

def pair(edges, level):
    first, second = edges
    return [(first, level), (first + EDGE, 1 - level), (second, 1 - level), (second + EDGE, level)]


def waves(plan):
    """Each input's wave as (time, level) points, levels 0 or 1 of its supply, and each supply's. A
    VDDL input's high level rides VDDL's ramps. Each supply's data inputs alternate 1, 0, ... in the
    held pattern; the VDDL inputs come back up on its inverse."""
    found = {"VDDH": [(0, 1)], "VDDL": [(0, 1), (VDDL_FALL, 1), (VDDL_OFF, 0), (VDDL_RISE, 0), (VDDL_ON, 1)]}
    count = {"VDDH": 0, "VDDL": 0}
    for bit, supply in plan["inputs"].items():
        if bit == plan["iso"]:
            found[bit] = [(0, 0), (ISO_RISE, 0), (ISO_RISE + EDGE, 1), (ISO_FALL, 1), (ISO_FALL + EDGE, 0)]
            continue
        held = 1 - count[supply] % 2
        count[supply] += 1
        if supply == "VDDL":
            found[bit] = [(0, held), *pair(FIRST_EDGES, held), (VDDL_FALL, held), (VDDL_OFF, 0), (VDDL_RISE, 0),
                          (VDDL_ON, 1 - held), *pair(LAST_EDGES, 1 - held)]
        else:
            found[bit] = [(0, held), *pair(FIRST_EDGES, held), *pair(HOLD_EDGES, held), *pair(LAST_EDGES, held)]
    return found


def level_at(wave, time):
    times, levels = zip(*wave)
    return float(numpy.interp(time, times, levels))


def volts_text(level, supply):
    if level not in (0, 1):
        raise Failed(f"a level of {level:g} is not 0 or 1")
    return f"{{{PARAMETERS[supply]}}}" if level else "0"


def pwl(wave, supply):
    return "PWL(" + " ".join(f"{time:.12g} {volts_text(level, supply)}" for time, level in wave) + ")"


def sources(plan, nodes, wave_of):
    """One source for each supply and each input; wave_of turns a wave and its supply into the
    source's value."""
    found = waves(plan)
    lines = [f"Vvddh vddh 0 {wave_of(found['VDDH'], 'VDDH')}", f"Vvddl vddl 0 {wave_of(found['VDDL'], 'VDDL')}"]
    for bit, supply in plan["inputs"].items():
        lines.append(f"V{nodes[bit]} {nodes[bit]} 0 {wave_of(found[bit], supply)}")
    return lines


def instance_lines(bank, used, nodes, plan):
    lines = []
    for instance in bank["instances"]:
        pins = {pin.upper(): bit for pin, bit in instance["pins"].items()}
        terminals = [nodes[pins[port.upper()]] if port.upper() in pins else SUPPLIES[port.upper()]
                     for port in used[instance["cell"]]["ports"]]
        lines.append(f"X{instance['name']} {' '.join(terminals)} {instance['cell']}")
    lines += [f"Cload_{nodes[bit]} {nodes[bit]} 0 {LOAD:g}" for bit in plan["outputs"]]
    return lines


def saved(bank, used, nodes):
    """Every node of the bank, by the name ngspice gives its vector: the bits and each instance's inner
    nodes, but not those inside the kit's devices."""
    found = ["v(vddh)", "v(vddl)"] + [f"v({node})" for node in nodes.values()]
    for instance in bank["instances"]:
        found += [f"v(x{instance['name'].lower()}.{node})" for node in used[instance["cell"]]["inner"]]
    return found


def includes(header, used):
    return [f'.include "{Path(header).resolve()}"',
            *dict.fromkeys(f'.include "{Path(cell["path"]).resolve()}"' for cell in used.values())]


def transient_deck(bank, used, nodes, plan, header):
    vectors = saved(bank, used, nodes) + ["i(vvddh)", "i(vvddl)"]
    return "\n".join([
        f"* {BENCH}: {bank['name']} through the power sequence",
        *includes(header, used),
        *sources(plan, nodes, pwl),
        *instance_lines(bank, used, nodes, plan),
        *(".save " + " ".join(vectors[start:start + 20]) for start in range(0, len(vectors), 20)),
        f".tran {MAX_STEP / 10:g} {STOP:.12g} 0 {MAX_STEP:g}",
        ".control", "run", "set filetype=ascii", "write sequence.raw", "quit", ".endc", ".end", ""])


# The DC point of the hold's end: the same bank, each source at its level there, every node seeded
def held_deck(bank, used, nodes, plan, header, seed):
    fixed = {"vddh", "vddl", *(nodes[bit] for bit in plan["inputs"])}
    seeds = [f".nodeset {name}={value:.9g}" for name, value in seed.items() if name[2:-1] not in fixed]
    return "\n".join([
        f"* {BENCH}: {bank['name']} held with VDDL off, seeded from the hold's end",
        *includes(header, used),
        *sources(plan, nodes, lambda wave, supply: volts_text(round(level_at(wave, VDDL_RISE)), supply)),
        *instance_lines(bank, used, nodes, plan),
        *seeds,
        ".control", "op", "set filetype=ascii", "write held.raw", "quit", ".endc", ".end", ""])


# FIGURES

def at(vectors, name, time, where):
    values = supply_states.vector(vectors, name, where)
    return float(numpy.interp(time, vectors["time"], values))


def window(vectors, name, start, end, where):
    """A vector's samples from start to end, both ends interpolated."""
    time = vectors["time"]
    values = supply_states.vector(vectors, name, where)
    inside = (time > start) & (time < end)
    return numpy.concatenate([numpy.interp([start, end], time, values), values[inside]])


def iso_out_frac(vectors, plan, nodes):
    """The isolated output furthest from VSS while ISO is high, over VDDH, signed; and its bit."""
    vddh = at(vectors, "v(vddh)", ISOLATED[0], "iso")
    worst = None
    for bit, output in plan["outputs"].items():
        if output["isolated"]:
            values = window(vectors, f"v({nodes[bit]})", *ISOLATED, "iso")
            value = float(values[numpy.argmax(numpy.abs(values))])
            if worst is None or abs(value) > abs(worst[0]):
                worst = (value, bit)
    return worst[0] / vddh, worst[1]


def follows(vectors, plan, nodes):
    """1 when every output stands within FOLLOW_SHARE of its own supply of its channel's input level in
    each window after ISO falls, else 0; and the first miss."""
    found = waves(plan)
    for start, end in FOLLOW_WINDOWS:
        for bit, output in plan["outputs"].items():
            supply = at(vectors, f"v({SUPPLIES[output['supply']]})", start, "follows")
            kind, source = output["source"]
            wanted = source if kind == "tie" else round(level_at(found[source], start))
            values = window(vectors, f"v({nodes[bit]})", start, end, "follows")
            miss = numpy.abs(values - wanted * supply)
            if miss.max() > FOLLOW_SHARE * supply:
                return 0, (f"{bit_name(bit)} stands {miss.max():.3g} V from {wanted * supply:.3g} V between "
                           f"{start * 1e9:.2f} and {end * 1e9:.2f} ns")
    return 1, None


def flat_devices(bank, used, nodes):
    """Each thin-oxide device of the flattened bank, its terminals by the names of the saved vectors."""
    found = []
    for instance in bank["instances"]:
        pins = {pin.lower(): bit for pin, bit in instance["pins"].items()}
        prefix = f"x{instance['name'].lower()}"
        for name, model, terminals in used[instance["cell"]]["thin"]:
            flat = {}
            for terminal, node in terminals.items():
                if node in pins:
                    flat[terminal] = f"v({nodes[pins[node]]})"
                elif node.upper() in SUPPLIES:
                    flat[terminal] = "0" if node.upper() == "VSS" else f"v({SUPPLIES[node.upper()]})"
                else:
                    flat[terminal] = f"v({prefix}.{node})"
            found.append((f"{prefix}.{name.lower()}", model, flat))
    return found


def phase_volts(vectors, devices, phase, end):
    """Every thin device terminal's voltage at a phase's end; each must have settled."""
    volts = {"0": 0.0}
    for node in sorted({node for _, _, terminals in devices for node in terminals.values()} - {"0"}):
        values = window(vectors, node, end - QUIET, end, phase)
        if values.max() - values.min() >= DRIFT:
            raise Failed(f"{phase}: {node} moves {1e3 * (values.max() - values.min()):.3g} mV over the "
                         f"{QUIET * 1e9:g} ns before {end * 1e9:g} ns and has not settled")
        volts[node] = float(values[1])
    return volts


def thin_oxide(vectors, held, devices):
    """The greatest thin-oxide voltage at each phase's end and at the held DC point: (volts, device,
    terminal, phase)."""
    worst = None
    if not devices:
        raise Failed("the bank has no thin-oxide device")
    states = {f"the end of {phase}": phase_volts(vectors, devices, phase, end) for phase, end in PHASES.items()}
    states["the VDDL-off DC point"] = {"0": 0.0} | {node: float(held[node]) for _, _, terminals in devices
                                                    for node in terminals.values() if node != "0"}
    for phase, volts in states.items():
        value = (*stress.stress(devices, volts, phase), phase)
        if worst is None or value[0] > worst[0]:
            worst = value
    return worst


def ended(vectors):
    time = supply_states.vector(vectors, "time", "the transient")
    if time[-1] < STOP * (1 - 1e-6):
        raise Failed(f"the transient ended at {time[-1]:.4g} s, before its stop at {STOP:.4g} s")


# THE COMMAND

def measure(verilog, netlists, header, folder, netlist=None):
    """The four figures, and a line of where each came from."""
    if not Path(header).is_file():
        raise Failed(f"no header file {header}")
    if netlist and not Path(netlist).is_file():
        raise Failed(f"no netlist file {netlist}")
    cells = library()
    bank = read_verilog(verilog)
    used = cell_netlists(bank, cells, netlists, netlist)
    nodes = bank_nodes(bank)
    plan = channels(bank, cells)

    spice.run(transient_deck(bank, used, nodes, plan, header), folder, "sequence")
    vectors = supply_states.raw(Path(folder) / "sequence.raw")
    ended(vectors)

    names = saved(bank, used, nodes)
    seed = {name: at(vectors, name, VDDL_RISE, "hold") for name in names}
    text = spice.run(held_deck(bank, used, nodes, plan, header, seed), folder, "held")
    supply_states.honoured(text, "held")
    point = supply_states.raw(Path(folder) / "held.raw")
    for name, wanted in (("v(vddl)", 0.0), ("v(vddh)", seed["v(vddh)"])):
        value = float(supply_states.vector(point, name, "held")[0])
        if abs(value - wanted) > supply_states.LEVEL_TOLERANCE:
            raise Failed(f"held: {name} is {value:g} V, not {wanted:g} V")
    held = {name: float(supply_states.vector(point, name, "held")[0]) for name in names}
    i_vddh = -float(supply_states.vector(point, "i(vvddh)", "held")[0])

    iso, iso_bit = iso_out_frac(vectors, plan, nodes)
    follow, miss = follows(vectors, plan, nodes)
    worst = thin_oxide(vectors, held, flat_devices(bank, used, nodes))
    figures = {"iso_out_frac": iso, "vddl_off_na_per_shifter": abs(i_vddh) / plan["up_shifters"] * 1e9,
               "follows": follow, "thin_oxide_v": worst[0]}
    notes = [f"iso_out_frac {iso:.4f} on {bit_name(iso_bit)}",
             f"vddl_off_na_per_shifter: I(VDDH) {i_vddh:.4e} A over {plan['up_shifters']} up-shifters",
             f"follows {follow}" + (f": {miss}" if miss else ""),
             f"thin_oxide_v {worst[0]:.4f} V on {worst[1]}, gate to {worst[2]}, at {worst[3]}"]
    return figures, notes


def cpu_seconds():
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    own = resource.getrusage(resource.RUSAGE_SELF)
    return children.ru_utime + children.ru_stime + own.ru_utime + own.ru_stime


# THE JUDGE

FIGURE_LINE = re.compile(rf"({IDENTIFIER}) = ({spice.NUMBER})")
CPU_LINE = re.compile(rf"(?m)^sequence: ({spice.NUMBER}) s of CPU")
BUDGET_S = 240


def bank_rows(limits):
    """The bank's rows from the locked limits, by name."""
    found = {row["name"]: row for row in kit.limits(limits).get("spec", []) if row.get("name") in ROWS}
    for name in ROWS:
        if name not in found:
            raise Failed(f"{limits}: no row {name}")
        if not found[name]["figure"].startswith(f"{BENCH}."):
            raise Failed(f"{limits}: {name} judges {found[name]['figure']}, not a figure of {BENCH}")
    return found


def figures_of(path):
    """The figures a run printed; an unparsed line fails."""
    path = Path(path)
    if not path.is_file():
        raise Failed(f"no figures {path}")
    found = {}
    for number, line in enumerate(path.read_text().splitlines(), 1):
        matched = FIGURE_LINE.fullmatch(line.strip())
        if not matched:
            raise Failed(f"{path}:{number}: cannot read {line!r}")
        if matched[1] in found:
            raise Failed(f"{path}:{number}: {matched[1]} printed twice")
        found[matched[1]] = float(matched[2])
    return found


def verdict(value, row):
    return row.get("min", -numpy.inf) <= value <= row.get("max", numpy.inf)


def bound(row):
    if "min" in row and "max" in row:
        return f"{row['min']:g} .. {row['max']:g}"
    return f">= {row['min']:g}" if "min" in row else f"<= {row['max']:g}"


def judge(root, limits=kit.LIMITS):
    """Each bank row at each locked corner, from ROOT/CORNER/figures; prints every figure beside its
    bound and returns the count of failures."""
    rows = bank_rows(limits)
    failures, cpu, failed = 0, {}, []
    print(f"{'corner':24} {'row':15} {'figure':26} {'value':>12}   {'bound':16} verdict")
    for corner in kit.corners(limits):
        folder = Path(root) / corner
        try:
            found = figures_of(folder / "figures")
        except Failed as error:
            print(f"{corner:24} {error}")
            found = {}
        log = folder / "log"
        if log.is_file() and (spent := CPU_LINE.search(log.read_text())):
            cpu[corner] = float(spent[1])
        for name, row in rows.items():
            if corner not in row.get("corners", [corner]):
                continue
            figure = row["figure"].split(".", 1)[1]
            gates = not row.get("stretch", False)
            if figure not in found:
                print(f"{corner:24} {name:15} {figure:26} {'missing':>12}   {bound(row):16} FAIL")
                failures += gates
                failed += [f"{name} at {corner}"] if gates else []
                continue
            passed = verdict(found[figure], row)
            print(f"{corner:24} {name:15} {figure:26} {found[figure]:12.5g}   {bound(row):16} "
                  f"{'pass' if passed else 'FAIL'}{'' if gates else ' (stretch)'}")
            failures += gates and not passed
            failed += [f"{name} at {corner}"] if gates and not passed else []
    for corner in kit.corners(limits):
        print(f"cpu {corner:24} " + (f"{cpu[corner]:.1f} s" if corner in cpu else "not recorded"))
    print(f"cpu, every corner: {sum(cpu.values()):.1f} s against a budget of {BUDGET_S} s")
    for what in failed:
        print(f"failed: {what}")
    return failures


# ARGUMENTS

def arguments(argv):
    parser = argparse.ArgumentParser(
        description="the shifter bank through the power sequence: isolated outputs while ISO is high, "
                    "I(VDDH) with VDDL off, the outputs following after ISO falls, and thin-oxide stress; "
                    "or, with --judge, each corner's figures against the bank's locked rows")
    parser.add_argument("--header", default=os.environ.get("SIGNOFF_HEADER"))
    parser.add_argument("--netlist", default=os.environ.get("SIGNOFF_NETLIST"),
                        help="subckts taken before the files under --netlists, for the cells it holds")
    parser.add_argument("--netlists", default=str(NETLISTS), help="one extracted netlist a cell, CELL.spice")
    parser.add_argument("--verilog", default=str(VERILOG))
    parser.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR"))
    parser.add_argument("--corner", help="a locked corner: its header and ngspice setup are written into --dir")
    parser.add_argument("--judge", metavar="ROOT", help="judge ROOT/CORNER/figures of every locked corner")
    parser.add_argument("--limits", default=str(kit.LIMITS))
    args = parser.parse_args(argv)
    if args.judge:
        return args
    if not args.dir:
        parser.error("--dir is needed outside signoff")
    if args.corner and args.header:
        parser.error("--corner writes its own header; give one or the other")
    if not args.corner and not args.header:
        parser.error("--header or --corner is needed outside signoff")
    return args


def prepare(corner, folder, limits):
    corners = kit.corners(limits)
    if corner not in corners:
        raise Failed(f"{corner} is not a locked corner: {', '.join(corners)}")
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    header = folder / "header.spice"
    header.write_text(kit.header(corners[corner]))
    os.environ.update(kit.environment(folder / "spiceinit"))
    return header


def main(argv=None):
    args = arguments(argv)
    if args.judge:
        try:
            failures = judge(args.judge, args.limits)
        except Failed as error:
            print(f"sequence: {error}", file=sys.stderr)
            return 2
        return 1 if failures else 0

    try:
        header = prepare(args.corner, args.dir, args.limits) if args.corner else args.header
        figures, notes = measure(args.verilog, args.netlists, header, args.dir, args.netlist)
    except Failed as error:
        print(f"sequence: {error}", file=sys.stderr)
        return 2

    for note in notes:
        print(f"sequence: {note}", file=sys.stderr)
    print(f"sequence: {cpu_seconds():.1f} s of CPU, this script and its ngspice runs", file=sys.stderr)
    for name, value in figures.items():
        if name == "follows":
            print(f"{name} = {value}")
        else:
            print(f"{name} = {value + 0.0:.4e}" if name.startswith("vddl_off") else f"{name} = {value + 0.0:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
