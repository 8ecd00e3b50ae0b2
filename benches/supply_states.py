#!/usr/bin/env python3
import importlib.util
import sys
from pathlib import Path

spec = importlib.util.spec_from_file_location("vddl_min", Path(__file__).resolve().parent / "vddl_min.py")
vddl_min = importlib.util.module_from_spec(spec)
spec.loader.exec_module(vddl_min)

Failed = vddl_min.Failed
ports = vddl_min.ports
spice = vddl_min.spice

# Each state names its VDDH, VDDL and A as the supply parameter that drives it, or 0 for off
STATES = {
    "both_a0": ("vdd", "vddl", "0"),
    "both_a1": ("vdd", "vddl", "vddl"),
    "vddl_off": ("vdd", "0", "0"),
    "vddh_off_a0": ("0", "vddl", "0"),
    "vddh_off_a1": ("0", "vddl", "vddl"),
}
READINGS = ("i_vddh", "i_vddl", "v_y")
LEVELS = ("v_vddh", "v_vddl", "v_a")
LEVEL_TOLERANCE = 1e-6

SETTLE = 50e-9
RAMP = 1e-6
TAIL = 100e-9
STOP = SETTLE + RAMP + TAIL
MAX_STEP = 1e-9
RAMP_CASES = ("a0", "a1")
CHARGE_SHARE = 0.01
CHARGE_FLOOR = 1e-18


def opening(cell, title, header, netlist):
    return [f"* supply_states {cell}: {title}",
            *spice.header_lines(header, netlist),
            ".csparam vdd_on={vdd}",
            ".csparam vddl_on={vddl}"]


def instance(nodes, cell, name, renamed):
    return f"X{name} {' '.join(renamed.get(node, node) for node in nodes)} {cell}"


# STATIC STATES

# With VDDL off the latch holds either state, and each op starts afresh rather than from the state
# before, so vddl_off reads whichever state ngspice's solution lands in.
def states_deck(cell, nodes, header, netlist):
    lines = opening(cell, "supply states", header, netlist)
    lines += ["Vvddh VDDH 0 {vdd}",
              "Vvddl VDDL 0 {vddl}",
              "Va A 0 0",
              instance(nodes, cell, "dut", {}),
              ".control",
              "print vdd_on vddl_on"]
    for state, levels in STATES.items():
        for source, level in zip(("vvddh", "vvddl", "va"), levels):
            lines.append(f"alter {source} dc={'0' if level == '0' else f'$&{level}_on'}")
        lines += ["op",
                  f"let {state}_i_vddh = -i(vvddh)",
                  f"let {state}_i_vddl = -i(vvddl)",
                  f"let {state}_v_y = v(y)",
                  f"let {state}_v_vddh = v(vddh)",
                  f"let {state}_v_vddl = v(vddl)",
                  f"let {state}_v_a = v(a)",
                  "print " + " ".join(f"{state}_{name}" for name in READINGS + LEVELS)]
    lines += ["quit", ".endc", ".end", ""]
    return "\n".join(lines)


def states(text):
    volts = spice.printed(text, ["vdd_on", "vddl_on"])
    supply = {"vdd": volts["vdd_on"], "vddl": volts["vddl_on"], "0": 0.0}
    found = {}
    for state, levels in STATES.items():
        values = spice.printed(text, [f"{state}_{name}" for name in READINGS + LEVELS])
        for name, level in zip(LEVELS, levels):
            if abs(values[f"{state}_{name}"] - supply[level]) > LEVEL_TOLERANCE:
                raise Failed(f"{state}: {name[2:].upper()} is {values[f'{state}_{name}']:g} V, "
                             f"not {supply[level]:g} V")
        found.update({f"{state}_{name}": values[f"{state}_{name}"] for name in READINGS})
    return found, volts["vdd_on"], volts["vddl_on"]


def leak_worst(found, vddh, vddl):
    return max(vddh * found[f"{state}_i_vddh"] + vddl * found[f"{state}_i_vddl"] for state in ("both_a0", "both_a1"))


# VDDL RAMP

# Two copies, each with supplies of its own: A held at 0, and A on the ramping VDDL.
def ramp_deck(cell, nodes, header, netlist):
    vddl = f"PWL(0 0 {SETTLE:g} 0 {SETTLE + RAMP:g} {{vddl}})"
    lines = opening(cell, "VDDL ramps with VDDH up", header, netlist)
    for case in RAMP_CASES:
        renamed = {"VDDH": f"VDDH_{case}", "VDDL": f"VDDL_{case}", "Y": f"Y_{case}",
                   "A": f"VDDL_{case}" if case == "a1" else f"A_{case}"}
        lines += [f"Vvddh_{case} VDDH_{case} 0 {{vdd}}", f"Vvddl_{case} VDDL_{case} 0 {vddl}"]
        if case == "a0":
            lines.append(f"Va_{case} A_{case} 0 0")
        lines.append(instance(nodes, cell, f"dut_{case}", renamed))
    lines += [f".tran {MAX_STEP:g} {STOP:g} 0 {MAX_STEP:g}",
              ".control",
              "set wr_singlescale",
              "set wr_vecnames",
              "run"]
    for case in RAMP_CASES:
        lines += [f"let i_vddh_{case} = -i(vvddh_{case})",
                  f"meas tran ramp_{case}_peak_i_vddh max i_vddh_{case} from={SETTLE:g} to={STOP:g}",
                  f"meas tran ramp_{case}_charge_vddh integ i_vddh_{case} from={SETTLE:g} to={STOP:g}"]
    lines += ["wrdata ramp.txt " + " ".join(f"i_vddh_{case}" for case in RAMP_CASES),
              "quit", ".endc", ".end", ""]
    return "\n".join(lines)


def agree(name, measured, integrated):
    limit = max(CHARGE_SHARE * max(abs(measured), abs(integrated)), CHARGE_FLOOR)
    if not abs(measured - integrated) <= limit:
        raise Failed(f"{name}: ngspice integrates {measured:.4e} C and numpy {integrated:.4e} C, "
                     f"more than {limit:.1e} C apart")


def ramps(text, vectors):
    names = [f"ramp_{case}_{what}" for case in RAMP_CASES for what in ("peak_i_vddh", "charge_vddh")]
    found = spice.printed(text, names)
    for case in RAMP_CASES:
        integrated = spice.integral(vectors["time"], vectors[f"i_vddh_{case}"], SETTLE, STOP)
        agree(f"ramp_{case}_charge_vddh", found[f"ramp_{case}_charge_vddh"], integrated)
    return found


# THE COMMAND

def measure(cell, header, netlist, folder):
    for name, path in (("header", header), ("netlist", netlist)):
        if not Path(path).is_file():
            raise Failed(f"no {name} file {path}")
    nodes = ports(netlist, cell)
    found, vddh, vddl = states(spice.run(states_deck(cell, nodes, header, netlist), folder, "states"))
    found["leak_worst_w"] = leak_worst(found, vddh, vddl)
    text = spice.run(ramp_deck(cell, nodes, header, netlist), folder, "ramp")
    found.update(ramps(text, spice.vectors(Path(folder) / "ramp.txt", STOP)))
    return found


def main(argv=None):
    args = vddl_min.arguments("supply currents and output of an up-shifter in each supply state", argv)

    try:
        found = measure(args.cell, args.header, args.netlist, args.dir)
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
