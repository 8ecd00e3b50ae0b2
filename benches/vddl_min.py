#!/usr/bin/env python3
import argparse
import os
import re
import subprocess
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "char"))

import spice  # noqa: E402

BOTTOM = 0.40
TOP = 1.32
STEPS = 10

# A is low 20 ns before its rise, so that the power-up state settles first; each edge then has 20 ns
# from the input's 50 % point to complete.
RISE_START = 20e-9
RAMP = 100e-12
WINDOW = 20e-9
FALL_START = RISE_START + RAMP + WINDOW + 5e-9
STOP = FALL_START + RAMP + WINDOW + 1e-9
STEP = 10e-12
LOAD = 10e-15

NODES = {"A": "A", "Y": "Y", "VDDH": "VDDH", "VDDL": "VDDL", "VSS": "0"}
MEASURES = ("vddh", "y_before", "y_rise", "y_fall")
ERRORS = re.compile(r"^\s*(error|fatal)\b|timestep too small|simulation\(s\) aborted|unable to open|no such command",
                    re.I | re.M)


Failed = spice.Failed


def search(flips, bottom=BOTTOM, top=TOP, steps=STEPS):
    if not flips(top):
        return None
    low, high = bottom, top
    for _ in range(steps):
        middle = (low + high) / 2
        if flips(middle):
            high = middle
        else:
            low = middle
    return high


def judge(values):
    vddh = values["vddh"]
    return (values["y_before"] <= 0.1 * vddh
            and values["y_rise"] >= 0.9 * vddh
            and values["y_fall"] <= 0.1 * vddh)


def ports(netlist, cell, needed=None):
    """The deck's nodes in the order of the cell's ports: all five, or at least `needed` of them."""
    text = re.sub(r"\n\+", " ", Path(netlist).read_text())
    found = re.search(rf"(?im)^\s*\.subckt\s+{re.escape(cell)}\s+(.*)$", text)
    if not found:
        raise Failed(f"{netlist}: no .subckt {cell}")
    names = [word for word in found[1].split() if "=" not in word]
    have = {name.upper() for name in names}
    wanted = set(NODES) if needed is None else set(needed)
    if any(name.upper() not in NODES for name in names) or not wanted <= have:
        raise Failed(f"{netlist}: {cell} has ports {' '.join(names)}, not {' '.join(sorted(wanted))}")
    return [NODES[name.upper()] for name in names]


def deck(cell, nodes, header, netlist, vddl):
    rise_end = RISE_START + RAMP
    fall_end = FALL_START + RAMP
    return "\n".join([
        f"* vddl_min {cell} at VDDL = {vddl:.6f} V",
        f'.include "{Path(header).resolve()}"',
        f'.include "{Path(netlist).resolve()}"',
        "Vvddh VDDH 0 {vdd}",
        f"Vvddl VDDL 0 {vddl:.6f}",
        f"Va A 0 PWL(0 0 {RISE_START:g} 0 {rise_end:g} {vddl:.6f} {FALL_START:g} {vddl:.6f} {fall_end:g} 0)",
        f"Xdut {' '.join(nodes)} {cell}",
        f"Cload Y 0 {LOAD:g}",
        f".tran {STEP:g} {STOP:g}",
        ".meas tran vddh find v(VDDH) at=1n",
        f".meas tran y_before find v(Y) at={RISE_START:g}",
        f".meas tran y_rise find v(Y) at={RISE_START + RAMP / 2 + WINDOW:g}",
        f".meas tran y_fall find v(Y) at={FALL_START + RAMP / 2 + WINDOW:g}",
        ".end",
        "",
    ])


def line(text, at):
    return text[text.rfind("\n", 0, at) + 1:].split("\n", 1)[0].strip()


def measured(text):
    if bad := ERRORS.search(text):
        raise Failed(f"ngspice: {line(text, bad.end() - 1)}")
    return spice.printed(text, MEASURES)


def simulate(cell, nodes, header, netlist, folder, vddl, count):
    path = Path(folder) / f"vddl_min_{count:02d}.sp"
    path.write_text(deck(cell, nodes, header, netlist, vddl))
    done = subprocess.run(["ngspice", "-b", path.name], cwd=folder, capture_output=True, text=True)
    text = done.stdout + done.stderr
    path.with_suffix(".log").write_text(text)
    if done.returncode != 0:
        raise Failed(f"ngspice exit code {done.returncode} at VDDL = {vddl:.6f} V; see {path.with_suffix('.log')}")
    return measured(text)


def vddl_min(cell, header, netlist, folder):
    nodes = ports(netlist, cell)
    Path(folder).mkdir(parents=True, exist_ok=True)
    runs = []

    def flips(vddl):
        runs.append(vddl)
        return judge(simulate(cell, nodes, header, netlist, folder, vddl, len(runs)))

    return search(flips)


# The cell, and signoff's header, netlist and run folder, or the same given by hand; a bench that can
# take A on either supply also reads --input-supply
def arguments(description, argv, input_supply=False):
    parser = argparse.ArgumentParser(description=description)
    parser.add_argument("cell")
    if input_supply:
        parser.add_argument("--input-supply", choices=("vddl", "vdd"), default="vddl",
                            help="the supply that A swings to (vddl)")
    parser.add_argument("--header", default=os.environ.get("SIGNOFF_HEADER"))
    parser.add_argument("--netlist", default=os.environ.get("SIGNOFF_NETLIST"))
    parser.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR"))
    args = parser.parse_args(argv)
    for name in ("header", "netlist", "dir"):
        if not getattr(args, name):
            parser.error(f"--{name} is needed outside signoff")
    return args


def main(argv=None):
    args = arguments("least VDDL at which an up-shifter flips both ways", argv)
    for name in ("header", "netlist"):
        if not Path(getattr(args, name)).is_file():
            print(f"vddl_min: no {name} file {getattr(args, name)}", file=sys.stderr)
            return 2

    try:
        found = vddl_min(args.cell, args.header, args.netlist, args.dir)
    except Failed as error:
        print(f"vddl_min: {error}", file=sys.stderr)
        return 2

    # A cell that does not flip at the top prints no vddl_min at all, so that a max-only row fails.
    print(f"flips_at_top = {int(found is not None)}")
    if found is not None:
        print(f"vddl_min = {found:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
