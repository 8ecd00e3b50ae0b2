#!/usr/bin/env python3
import importlib.util
import re
import sys
from pathlib import Path

import numpy


def load(name):
    spec = importlib.util.spec_from_file_location(name, Path(__file__).resolve().parent / f"{name}.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


supply_states = load("supply_states")
edges = load("edges")

Failed = supply_states.Failed
spice = supply_states.spice

THIN = ("sg13_lv_nmos", "sg13_lv_pmos")
TERMINALS = ("d", "g", "s", "b")
NAMES = {"d": "drain", "s": "source", "b": "body"}


def thin_devices(netlist, cell):
    """Each thin-oxide device of the cell as (name, model, {terminal: node}), nodes in lower case."""
    text = re.sub(r"\n\+", " ", Path(netlist).read_text())
    body = re.search(rf"(?ims)^\s*\.subckt\s+{re.escape(cell)}\b.*?$(.*?)^\s*\.ends\b", text)
    if not body:
        raise Failed(f"{netlist}: no .subckt {cell}")
    devices = []
    for line in body[1].splitlines():
        words = line.split()
        models = [index for index, word in enumerate(words) if word.lower() in THIN]
        if not words or words[0][0] not in "xX" or not models:
            continue
        if models[0] != 5:
            raise Failed(f"{netlist}: {words[0]} has {models[0] - 1} terminals, not d g s b")
        devices.append((words[0], words[5].lower(), dict(zip(TERMINALS, (word.lower() for word in words[1:5])))))
    if not devices:
        raise Failed(f"{netlist}: {cell} has no thin-oxide device ({' or '.join(THIN)})")
    return devices


def stress(devices, node_volts, where):
    """The greatest voltage from gate to drain, source or body of any device, with the device and
    terminal that set it: (volts, device, terminal)."""
    worst = None
    for name, model, terminals in devices:
        missing = [node for node in terminals.values() if node not in node_volts]
        if missing:
            raise Failed(f"{where}: no voltage for {name}'s node {missing[0]}")
        gate = numpy.asarray(node_volts[terminals["g"]], dtype=float)
        for terminal in ("d", "s", "b"):
            value = float(numpy.max(numpy.abs(gate - numpy.asarray(node_volts[terminals[terminal]], dtype=float))))
            if worst is None or value > worst[0]:
                worst = (value, f"{name} ({model})", NAMES[terminal])
    return worst


# EDGES

def edges_deck(cell, nodes, header, netlist, input_supply, devices):
    renamed = supply_states.nets("edges", nodes)
    high = f"{{{input_supply}}}"
    rise_end = edges.RISE_START + edges.RAMP
    fall_end = edges.FALL_START + edges.RAMP
    terminals = {node for _, _, device in devices for node in device.values()}
    inside = sorted(terminals - set(supply_states.PORTS.values()))
    saved = [f"v({net})" for net in renamed.values() if net != "0"] + [f"v(xedges.{node})" for node in inside]
    return "\n".join([
        f"* stress {cell}: the input edges of the edges bench",
        *spice.header_lines(header, netlist),
        f"Vvddh {renamed['VDDH']} 0 {{vdd}}",
        f"Vvddl {renamed['VDDL']} 0 {{vddl}}",
        f"Va {renamed['A']} 0 PWL(0 0 {edges.RISE_START:g} 0 {rise_end:g} {high} {edges.FALL_START:g} {high} "
        f"{fall_end:g} 0)",
        supply_states.instance(cell, "edges", renamed),
        f"Cload {renamed['Y']} 0 {edges.LOAD:g}",
        ".save " + " ".join(saved),
        f".tran {edges.STEP:g} {edges.STOP:g} 0 {edges.STEP:g}",
        *supply_states.closing("run", "edges"),
        "quit", ".endc", ".end", ""])


def edge_volts(cell, header, netlist, folder, input_supply, devices):
    nodes = supply_states.ports(netlist, cell)
    spice.run(edges_deck(cell, nodes, header, netlist, input_supply, devices), folder, "edges")
    vectors = supply_states.raw(Path(folder) / "edges.raw")
    time = supply_states.vector(vectors, "time", "edges")
    if time[-1] < edges.STOP * (1 - 1e-6):
        raise Failed(f"edges: the run ended at {time[-1]:.4g} s, before {edges.STOP:.4g} s")
    return supply_states.volts(vectors, "edges", supply_states.nets("edges", nodes), "edges")


# THE COMMAND

def first(worst):
    return worst[0]


def measure(cell, header, netlist, folder, input_supply="vddl"):
    """The figures, and for each the device, terminal and state that set it."""
    for what, path in (("header", header), ("netlist", netlist)):
        if not Path(path).is_file():
            raise Failed(f"no {what} file {path}")
    devices = thin_devices(netlist, cell)
    _, solved = supply_states.states(cell, header, netlist, folder, input_supply)
    worst = {}
    for state in supply_states.SUPPORTED:
        worst[f"{state}_thin_oxide_v"] = (*stress(devices, solved[state]["volts"], state), state)
    _, traced = supply_states.ramps(cell, header, netlist, folder, solved, input_supply)
    worst["ramp_thin_oxide_v"] = max(((*stress(devices, trace["volts"], f"ramp_{case}_from_{start}"),
                                       f"ramp_{case}_from_{start}") for (case, start), trace in traced.items()),
                                     key=first)
    worst["thin_oxide_v"] = max(worst.values(), key=first)
    worst["thin_oxide_peak_v"] = (*stress(devices, edge_volts(cell, header, netlist, folder, input_supply, devices),
                                          "edges"), "edges")
    return worst


def arguments(argv):
    return supply_states.vddl_min.arguments(
        "greatest voltage across a thin-oxide gate in the supported supply states, along VDDL's ramp and "
        "on the input edges", argv, input_supply=True)


def main(argv=None):
    args = arguments(argv)

    try:
        worst = measure(args.cell, args.header, args.netlist, args.dir, args.input_supply)
    except Failed as error:
        print(f"stress: {error}", file=sys.stderr)
        return 2

    for name, (value, device, terminal, state) in worst.items():
        print(f"{name} = {value:.4f}")
        print(f"stress: {name} {value:.4f} V on {device}, gate to {terminal}, in {state}", file=sys.stderr)
    return 0


if __name__ == "__main__":
    sys.exit(main())
