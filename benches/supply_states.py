#!/usr/bin/env python3
import importlib.util
import re
import sys
from pathlib import Path

import numpy

spec = importlib.util.spec_from_file_location("vddl_min", Path(__file__).resolve().parent / "vddl_min.py")
vddl_min = importlib.util.module_from_spec(spec)
spec.loader.exec_module(vddl_min)

Failed = vddl_min.Failed
ports = vddl_min.ports
spice = vddl_min.spice

# Each state names the output held before and the supply then taken to 0 V
STATES = {
    "both_a0": ("y0", None),
    "both_a1": ("y1", None),
    "vddl_off_y0": ("y0", "vddl"),
    "vddl_off_y1": ("y1", "vddl"),
    "vddh_off_a0": ("y0", "vdd"),
    "vddh_off_a1": ("y1", "vdd"),
}
SUPPORTED = ("both_a0", "both_a1", "vddl_off_y0", "vddl_off_y1")
READINGS = ("i_vddh", "i_vddl", "v_y")
SUPPLIES = ("vdd", "vddl")
PORTS = {"A": "a", "Y": "y", "VDDH": "vddh", "VDDL": "vddl", "0": "vss"}
LEVEL_TOLERANCE = 1e-6
SEED_TOLERANCE = 50e-3

EDGE_START = 5e-9
EDGE = 100e-12
HOLD = 500e-9
OFF_START = EDGE_START + EDGE + HOLD
OFF = 100e-9
HELD_STOP = OFF_START + OFF + HOLD
HELD_STEP = 1e-9

# A hold has settled when no node of the cell moves DRIFT or more over its last SETTLE.
DRIFT = 10e-3
SETTLE = 20e-9

RAMP_START = 50e-9
RAMP = 1e-6
TAIL = 100e-9
RAMP_STOP = RAMP_START + RAMP + TAIL
RAMP_STEP = 1e-10
RAMP_CASES = ("a0", "a1")
STARTS = ("y0", "y1")
CHARGE_SHARE = 0.01
CHARGE_FLOOR = 1e-18


def opening(cell, title, header, netlist):
    return [f"* supply_states {cell}: {title}", *spice.header_lines(header, netlist)]


def nets(copy, nodes):
    return {node: "0" if node == "0" else f"{PORTS[node]}_{copy}" for node in nodes}


def instance(cell, copy, renamed):
    return f"X{copy} {' '.join(renamed.values())} {cell}"


# At ngspice's default trtol of 7 a latch flips inside one largest step, and the two integrals of
# the ramp's charge part by percents; trtol=1 cuts the steps through the flip. Gear integration,
# since the trapezoidal rule at trtol=1 stops some flips with "Timestep too small" on A_N.
def transient(stop, step):
    return [".options trtol=1 method=gear", f".tran {step:g} {stop:g} 0 {step:g}"]


def pwl(points):
    return "PWL(" + " ".join(f"{time:g} {level}" for time, level in points) + ")"


def level(name):
    return "0" if name is None else f"{{{name}}}"


def closing(analysis, name):
    return [".control", analysis, "set filetype=ascii", f"write {name}.raw"]


# READING NGSPICE

def raw(path):
    """Every vector of an ngspice ASCII raw file, by its name in lower case."""
    path = Path(path)
    if not path.is_file():
        raise Failed(f"{path}: ngspice wrote no vectors")
    head, found, body = path.read_text().partition("\nValues:\n")
    count = re.search(r"(?m)^No\. Variables:\s*(\d+)\s*$", head)
    points = re.search(r"(?m)^No\. Points:\s*(\d+)\s*$", head)
    names = re.findall(r"(?m)^\t\d+\t(\S+)\t\S+\s*$", head)
    if not found or not count or not points or "Flags: real" not in head or len(names) != int(count[1]):
        raise Failed(f"{path}: not a real ASCII raw file")
    width = len(names) + 1
    words = body.split()
    if len(words) != int(points[1]) * width or int(points[1]) == 0:
        raise Failed(f"{path}: {len(words)} values, not {int(points[1])} points of {len(names)} vectors")
    try:
        data = numpy.array(words, dtype=float).reshape(-1, width)
    except ValueError as error:
        raise Failed(f"{path}: cannot read a value: {error}") from None
    if not numpy.isfinite(data).all() or (data[:, 0] != numpy.arange(len(data))).any():
        raise Failed(f"{path}: a value is not a finite number, or a point is out of order")
    return {name.lower(): data[:, i + 1] for i, name in enumerate(names)}


def vector(vectors, name, where):
    if name not in vectors:
        raise Failed(f"{where}: ngspice wrote no vector {name}")
    return vectors[name]


def volts(vectors, copy, renamed, where):
    """Every node of one copy of the cell, by the cell's own names in lower case: its ports and the
    nodes inside it, but not those inside the kit's devices."""
    prefix = f"v(x{copy}."
    found = {name[len(prefix):-1]: values for name, values in vectors.items()
             if name.startswith(prefix) and "#" not in name}
    length = len(next(iter(vectors.values())))
    for node, net in renamed.items():
        found[PORTS[node]] = numpy.zeros(length) if net == "0" else vector(vectors, f"v({net})", where)
    return found


def inner(node_volts):
    return {name: values for name, values in node_volts.items() if name not in ("a", "vddh", "vddl", "vss")}


def settled(name, time, node_volts, end):
    start = end - SETTLE
    inside = (time >= start) & (time <= end)
    for node, values in inner(node_volts).items():
        window = numpy.concatenate([numpy.interp([start, end], time, values), values[inside]])
        if window.max() - window.min() >= DRIFT:
            raise Failed(f"{name}: {node} moves {1e3 * (window.max() - window.min()):.3g} mV from "
                         f"{start * 1e9:g} to {end * 1e9:g} ns and has not settled")


# HELD STATES

def waves(state, input_supply):
    """The waveforms of VDDH, VDDL and A: A starts at the other level and moves to the held one, then
    the state's supply falls, with A if A is on it."""
    output, off = STATES[state]
    wave = {}
    for supply in SUPPLIES:
        wave[supply] = [(0, level(supply))]
        if supply == off:
            wave[supply] += [(OFF_START, level(supply)), (OFF_START + OFF, "0")]
    high, low = level(input_supply), "0"
    if output == "y0":
        high, low = low, high
    wave["a"] = [(0, low), (EDGE_START, low), (EDGE_START + EDGE, high)]
    if output == "y1" and input_supply == off:
        wave["a"] += [(OFF_START, high), (OFF_START + OFF, "0")]
    return wave


def held_deck(cell, nodes, header, netlist, input_supply):
    lines = opening(cell, "each state reached from a held output", header, netlist)
    for state in STATES:
        wave, renamed = waves(state, input_supply), nets(state, nodes)
        lines += [f"Vvddh_{state} {renamed['VDDH']} 0 {pwl(wave['vdd'])}",
                  f"Vvddl_{state} {renamed['VDDL']} 0 {pwl(wave['vddl'])}",
                  f"Va_{state} {renamed['A']} 0 {pwl(wave['a'])}",
                  instance(cell, state, renamed)]
    lines += [*transient(HELD_STOP, HELD_STEP), *closing("run", "held"), "quit", ".endc", ".end", ""]
    return "\n".join(lines)


def seeds(copy, node_volts):
    lines = []
    for name, value in inner(node_volts).items():
        probe = f"v(y_{copy})" if name == "y" else f"v(x{copy}.{name})"
        lines.append(f".nodeset {probe}={float(value):.9g}")
    return lines


# The DC point of one state, seeded from the end of its transient. Each state has a deck of its own:
# ngspice solves copies jointly, and where their joint Newton fails, its gmin stepping drops the seed.
def solved_deck(cell, nodes, header, netlist, input_supply, state, seed):
    wave, renamed = waves(state, input_supply), nets(state, nodes)
    return "\n".join([*opening(cell, f"the DC point of {state} from the end of its transient", header, netlist),
                      ".csparam vdd_on={vdd}",
                      ".csparam vddl_on={vddl}",
                      f"Vvddh_{state} {renamed['VDDH']} 0 {wave['vdd'][-1][1]}",
                      f"Vvddl_{state} {renamed['VDDL']} 0 {wave['vddl'][-1][1]}",
                      f"Va_{state} {renamed['A']} 0 {wave['a'][-1][1]}",
                      instance(cell, state, renamed),
                      *seeds(state, seed),
                      *closing("op", state),
                      "print vdd_on vddl_on",
                      "quit", ".endc", ".end", ""])


def honoured(text, where):
    if missed := re.search(r"(?im)^.*nodeset on non-existent node.*$", text):
        raise Failed(f"{where}: ngspice: {missed[0].strip()}")
    if stepped := re.search(r"(?im)^.*starting .*(gmin|source) stepping.*$", text):
        raise Failed(f"{where}: the seeded DC point did not converge, and ngspice's "
                     f"{stepped[1].lower()} stepping drops the seed")


def supplies(text):
    found = spice.printed(text, ["vdd_on", "vddl_on"])
    return {"vdd": found["vdd_on"], "vddl": found["vddl_on"]}


def solution(vectors, nodes, supply, input_supply, state):
    """One state's supply currents and node voltages at its DC point; the sources must stand at the
    state's levels."""
    wave = waves(state, input_supply)
    found = volts(vectors, state, nets(state, nodes), state)
    node_volts = {name: float(values[0]) for name, values in found.items()}
    for source, port in (("vdd", "vddh"), ("vddl", "vddl"), ("a", "a")):
        wanted = wave[source][-1][1]
        wanted = 0.0 if wanted == "0" else supply[wanted.strip("{}")]
        if abs(node_volts[port] - wanted) > LEVEL_TOLERANCE:
            raise Failed(f"{state}: {port.upper()} is {node_volts[port]:g} V, not {wanted:g} V")
    return {"i_vddh": -float(vector(vectors, f"i(vvddh_{state})", state)[0]),
            "i_vddl": -float(vector(vectors, f"i(vvddl_{state})", state)[0]),
            "volts": node_volts}


def states(cell, header, netlist, folder, input_supply="vddl"):
    """VDDH and VDDL, and each state's DC point reached from a held output: the supply currents and
    every node's voltage, by the cell's own node names."""
    nodes = ports(netlist, cell)
    spice.run(held_deck(cell, nodes, header, netlist, input_supply), folder, "held")
    vectors = raw(Path(folder) / "held.raw")
    time = vector(vectors, "time", "held")
    if time[-1] < HELD_STOP * (1 - 1e-6):
        raise Failed(f"held: the run ended at {time[-1]:.4g} s, before {HELD_STOP:.4g} s")
    found = {}
    for state in STATES:
        held = volts(vectors, state, nets(state, nodes), "held")
        for end in (OFF_START, HELD_STOP):
            settled(state, time, held, end)
        seed = {name: values[-1] for name, values in held.items()}
        text = spice.run(solved_deck(cell, nodes, header, netlist, input_supply, state, seed), folder, state)
        honoured(text, state)
        supply = supplies(text)
        found[state] = solution(raw(Path(folder) / f"{state}.raw"), nodes, supply, input_supply, state)
    return supply, found


def leak_worst(found, vddh, vddl):
    return max(vddh * found[f"{state}_i_vddh"] + vddl * found[f"{state}_i_vddl"] for state in ("both_a0", "both_a1"))


# VDDL RAMP

def copies():
    return [(case, start) for case in RAMP_CASES for start in STARTS]


def copy_name(case, start):
    return f"{case}_from_{start}"


def ramp_nets(copy, nodes, case, input_supply):
    renamed = nets(copy, nodes)
    if case == "a1":
        renamed["A"] = renamed["VDDL" if input_supply == "vddl" else "VDDH"]
    return renamed


# One deck a copy, as for the DC points, each seeded from the VDDL-off state it starts in. The ramp
# runs at a tenth of the holds' largest step: at 1 ns a latch that fights its input through the ramp
# reads its charge up to 4 % low, and the two integrals, which read the same samples, cannot see it.
def ramp_deck(cell, nodes, header, netlist, input_supply, case, start, seed, step):
    copy = copy_name(case, start)
    renamed = ramp_nets(copy, nodes, case, input_supply)
    vddl = pwl([(0, "0"), (RAMP_START, "0"), (RAMP_START + RAMP, "{vddl}")])
    lines = [*opening(cell, f"VDDL ramps with VDDH up, {case} from {start}", header, netlist),
             f"Vvddh_{copy} {renamed['VDDH']} 0 {{vdd}}",
             f"Vvddl_{copy} {renamed['VDDL']} 0 {vddl}"]
    if case == "a0":
        lines.append(f"Va_{copy} {renamed['A']} 0 0")
    lines += [instance(cell, copy, renamed), *seeds(copy, seed), *transient(RAMP_STOP, step), *closing("run", copy),
              f"let i_vddh = -i(vvddh_{copy})",
              f"meas tran ramp_{copy}_peak_i_vddh max i_vddh from={RAMP_START:g} to={RAMP_STOP:g}",
              f"meas tran ramp_{copy}_charge_vddh integ i_vddh from={RAMP_START:g} to={RAMP_STOP:g}",
              "quit", ".endc", ".end", ""]
    return "\n".join(lines)


def agree(name, measured, integrated):
    limit = max(CHARGE_SHARE * max(abs(measured), abs(integrated)), CHARGE_FLOOR)
    if not abs(measured - integrated) <= limit:
        raise Failed(f"{name}: ngspice integrates {measured:.4e} C and numpy {integrated:.4e} C, "
                     f"more than {limit:.1e} C apart")


# A node that leakage alone holds stands within ngspice's current tolerance, a few mV either way, so
# a copy that starts within SEED_TOLERANCE of its seed has kept it.
def trace(vectors, renamed, copy, seed):
    """One copy's time, VDDH current and node voltages; it must start where its seed stands where A
    does, and settle."""
    time = vector(vectors, "time", copy)
    if time[-1] < RAMP_STOP * (1 - 1e-6):
        raise Failed(f"ramp_{copy}: the run ended at {time[-1]:.4g} s, before {RAMP_STOP:.4g} s")
    node_volts = volts(vectors, copy, renamed, copy)
    if abs(node_volts["a"][0] - seed["a"]) <= SEED_TOLERANCE:
        for node, values in inner(node_volts).items():
            if abs(values[0] - seed[node]) > SEED_TOLERANCE:
                raise Failed(f"ramp_{copy}: {node} starts at {values[0]:.4g} V, not at its seed {seed[node]:.4g} V")
    settled(f"ramp_{copy}", time, node_volts, RAMP_STOP)
    return {"time": time, "i_vddh": -vector(vectors, f"i(vvddh_{copy})", copy), "volts": node_volts}


def ramps(cell, header, netlist, folder, solved, input_supply="vddl", step=RAMP_STEP):
    """The VDDL ramp from each VDDL-off state, in both cases: what ngspice measured, and each copy's
    traces by (case, start)."""
    nodes = ports(netlist, cell)
    found, traced = {}, {}
    for case, start in copies():
        copy = copy_name(case, start)
        seed = solved[f"vddl_off_{start}"]["volts"]
        text = spice.run(ramp_deck(cell, nodes, header, netlist, input_supply, case, start, seed, step), folder,
                         copy)
        honoured(text, f"ramp_{copy}")
        measured = spice.printed(text, [f"ramp_{copy}_peak_i_vddh", f"ramp_{copy}_charge_vddh"])
        traced[(case, start)] = trace(raw(Path(folder) / f"{copy}.raw"), ramp_nets(copy, nodes, case, input_supply),
                                      copy, seed)
        integrated = spice.integral(traced[(case, start)]["time"], traced[(case, start)]["i_vddh"], RAMP_START,
                                    RAMP_STOP)
        agree(f"ramp_{copy}_charge_vddh", measured[f"ramp_{copy}_charge_vddh"], integrated)
        found |= measured
    return found, traced


# THE COMMAND

def worst(found, pattern, keys):
    return max(found[pattern.format(key)] for key in keys)


def measure(cell, header, netlist, folder, input_supply="vddl"):
    for what, path in (("header", header), ("netlist", netlist)):
        if not Path(path).is_file():
            raise Failed(f"no {what} file {path}")
    supply, solved = states(cell, header, netlist, folder, input_supply)
    found = {}
    for state, values in solved.items():
        found |= {f"{state}_i_vddh": values["i_vddh"], f"{state}_i_vddl": values["i_vddl"],
                  f"{state}_v_y": values["volts"]["y"]}
    found["leak_worst_w"] = leak_worst(found, supply["vdd"], supply["vddl"])
    found["vddl_off_i_vddh"] = worst(found, "vddl_off_{}_i_vddh", STARTS)
    measured, _ = ramps(cell, header, netlist, folder, solved, input_supply)
    found |= measured
    for case in RAMP_CASES:
        for what in ("charge_vddh", "peak_i_vddh"):
            found[f"ramp_{case}_{what}"] = worst(measured, f"ramp_{case}_from_{{}}_{what}", STARTS)
    return found


def arguments(argv):
    return vddl_min.arguments(
        "supply currents and output of a level shifter in each supply state, and the charge that VDDL's "
        "ramp draws from VDDH", argv, input_supply=True)


def main(argv=None):
    args = arguments(argv)

    try:
        found = measure(args.cell, args.header, args.netlist, args.dir, args.input_supply)
    except Failed as error:
        print(f"supply_states: {error}", file=sys.stderr)
        return 2

    # Adding 0.0 turns ngspice's -0 into 0
    for name, value in found.items():
        value += 0.0
        print(f"{name} = {value:.4f}" if name.endswith("_v_y") else f"{name} = {value:.4e}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
