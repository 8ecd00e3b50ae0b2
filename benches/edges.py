#!/usr/bin/env python3
import importlib.util
import re
import subprocess
import sys
from pathlib import Path

spec = importlib.util.spec_from_file_location("vddl_min", Path(__file__).resolve().parent / "vddl_min.py")
vddl_min = importlib.util.module_from_spec(spec)
spec.loader.exec_module(vddl_min)

Failed = vddl_min.Failed
ports = vddl_min.ports
ERRORS = vddl_min.ERRORS
line = vddl_min.line

# A is low 5 ns before its rise so that the power-up state settles; each edge then has 10 ns from the
# input's 50 % point to complete, and the rise's window closes before the fall starts.
RISE_START = 5e-9
RAMP = 50e-12
HIGH = 10e-9
WINDOW = 10e-9
FALL_START = RISE_START + RAMP + HIGH
STOP = FALL_START + RAMP + WINDOW
ENERGY_START = RISE_START - 0.2e-9
STEP = 2e-12
LOAD = 10e-15
SETTLED = 0.1

# Y swings to the supply that A does not. The header names VDDH's parameter vdd, and the measure that
# reads it back is vddh.
OUTPUT = {"vddl": "vdd", "vdd": "vddl"}
LEVEL = {"vdd": "vddh", "vddl": "vddl"}

EDGES = ("rise", "fall")
SAMPLES = ("vddh", "vddl", "y_before_rise", "y_before_fall", "vddh_charge", "vddl_charge")

# ngspice 45 prints a TRIG/TARG measure whose target never crosses as this pair of lines on stderr and
# no value line at all. Only the target's failure is an edge that does not count; a trigger that fails
# means A itself is broken, so its message is left for ERRORS.
TARGET_MISSED = r"^Error: measure\s+{name}\s+trig\(TARG\) : out of interval\n\s*\.meas\s+tran\s+{name}\s.*\bfailed!$"
CAUSE = re.compile(r"^.*(?:\berror\b|undefined parameter|timestep too small).*$", re.I | re.M)


def output_supply(input_supply):
    if input_supply not in OUTPUT:
        raise Failed(f"input supply {input_supply!r} is not one of {', '.join(OUTPUT)}")
    return OUTPUT[input_supply]


def deck(cell, nodes, header, netlist, input_supply="vddl"):
    swing = input_supply
    output = output_supply(input_supply)
    rise_end = RISE_START + RAMP
    fall_end = FALL_START + RAMP
    return "\n".join([
        f"* edges {cell}",
        f'.include "{Path(header).resolve()}"',
        f'.include "{Path(netlist).resolve()}"',
        "Vvddh VDDH 0 {vdd}",
        "Vvddl VDDL 0 {vddl}",
        f"Va A 0 PWL(0 0 {RISE_START:g} 0 {rise_end:g} {{{swing}}} {FALL_START:g} {{{swing}}} {fall_end:g} 0)",
        f"Xdut {' '.join(nodes)} {cell}",
        f"Cload Y 0 {LOAD:g}",
        f".tran {STEP:g} {STOP:g} 0 {STEP:g}",
        ".meas tran vddh find v(VDDH) at=1n",
        ".meas tran vddl find v(VDDL) at=1n",
        f".meas tran y_before_rise find v(Y) at={RISE_START:g}",
        f".meas tran y_before_fall find v(Y) at={FALL_START:g}",
        f".meas tran rise trig v(A) val={{{swing}/2}} rise=1 td={RISE_START:g}"
        f" targ v(Y) val={{{output}/2}} rise=1 td={RISE_START:g}",
        f".meas tran fall trig v(A) val={{{swing}/2}} fall=1 td={FALL_START:g}"
        f" targ v(Y) val={{{output}/2}} fall=1 td={FALL_START:g}",
        f".meas tran vddh_charge integ i(Vvddh) from={ENERGY_START:g} to={STOP:g}",
        f".meas tran vddl_charge integ i(Vvddl) from={ENERGY_START:g} to={STOP:g}",
        ".end",
        "",
    ])


def measured(text):
    missed = set()
    for name in EDGES:
        text, count = re.subn(TARGET_MISSED.format(name=name), "", text, flags=re.I | re.M)
        if count > 1:
            raise Failed(f"ngspice reported the target of {name} missed {count} times")
        if count:
            missed.add(name)
    if bad := ERRORS.search(text):
        raise Failed(f"ngspice: {line(text, bad.end() - 1)}")

    values = vddl_min.spice.printed(text, SAMPLES)
    for name in EDGES:
        if name not in missed:
            values[name] = vddl_min.spice.printed(text, [name])[name]
        elif re.search(rf"(?im)^\s*{name}\s*=", text):
            raise Failed(f"ngspice printed {name} and also reported its target missed")
        else:
            values[name] = None
    return values


def edges(values, output):
    rise, fall = values["rise"], values["fall"]
    if values["y_before_rise"] > SETTLED * output or rise is None or not 0 <= rise <= WINDOW:
        rise = None
    if values["y_before_fall"] < (1 - SETTLED) * output or fall is None or not 0 <= fall <= WINDOW:
        fall = None
    return rise, fall


def worst(rise, fall):
    if rise is None or fall is None:
        return None
    return max(rise, fall)


def figures(values, input_supply="vddl"):
    rise, fall = edges(values, values[LEVEL[output_supply(input_supply)]])
    found = {}
    for name, delay in (("rise_ns", rise), ("fall_ns", fall), ("worst_edge_ns", worst(rise, fall))):
        if delay is not None:
            found[name] = delay * 1e9
    found["vddh_energy_fj"] = 0.0 - values["vddh_charge"] * values["vddh"] * 1e15
    found["vddl_energy_fj"] = 0.0 - values["vddl_charge"] * values["vddl"] * 1e15
    return found


def simulate(cell, nodes, header, netlist, folder, input_supply="vddl"):
    path = Path(folder) / "edges.sp"
    path.write_text(deck(cell, nodes, header, netlist, input_supply))
    done = subprocess.run(["ngspice", "-b", path.name], cwd=folder, capture_output=True, text=True)
    text = done.stdout + done.stderr
    path.with_suffix(".log").write_text(text)
    if done.returncode != 0:
        cause = CAUSE.search(text)
        raise Failed(f"ngspice exit code {done.returncode}{': ' + cause[0].strip() if cause else ''}; "
                     f"see {path.with_suffix('.log')}")
    return measured(text)


def measure(cell, header, netlist, folder, input_supply="vddl"):
    output_supply(input_supply)
    for name, path in (("header", header), ("netlist", netlist)):
        if not Path(path).is_file():
            raise Failed(f"no {name} file {path}")
    nodes = ports(netlist, cell)
    Path(folder).mkdir(parents=True, exist_ok=True)
    return figures(simulate(cell, nodes, header, netlist, folder, input_supply), input_supply)


def arguments(argv):
    return vddl_min.arguments(
        "delay of each edge of a level shifter, Y swinging to the other supply, and each supply's energy of "
        "one cycle", argv, input_supply=True)


def main(argv=None):
    args = arguments(argv)

    try:
        found = measure(args.cell, args.header, args.netlist, args.dir, args.input_supply)
    except Failed as error:
        print(f"edges: {error}", file=sys.stderr)
        return 2

    # An edge that does not count prints no figure, so that a max row on it fails.
    for name, value in found.items():
        print(f"{name} = {value:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
