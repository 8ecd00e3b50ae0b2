#!/usr/bin/env python3
import argparse
import importlib.util
import re
import sys
from pathlib import Path

spec = importlib.util.spec_from_file_location("vddl_min", Path(__file__).resolve().parent / "vddl_min.py")
vddl_min = importlib.util.module_from_spec(spec)
spec.loader.exec_module(vddl_min)

Failed = vddl_min.Failed
ports = vddl_min.ports
spice = vddl_min.spice

SUPPLIES = {"VDDL": "vddl", "VDDH": "vdd"}
STEP = 1e-3
DIRECTIONS = ("up", "down")


def deck(cell, nodes, header, netlist, input_supply="VDDL", output_supply="VDDH"):
    lines = [f"* trip_point {cell}: A swept over {input_supply}, Y against half of {output_supply}",
             *spice.header_lines(header, netlist),
             f".csparam swing={{{SUPPLIES[input_supply]}}}",
             f".csparam half={{{SUPPLIES[output_supply]}/2}}",
             "Vvddh VDDH 0 {vdd}",
             "Vvddl VDDL 0 {vddl}",
             "Va A 0 0",
             f"Xdut {' '.join(nodes)} {cell}",
             ".control",
             "print swing half"]

    # Each point of a sweep starts from the one before, so the down sweep starts from A high and keeps
    # whatever state a latch holds until it lets go. The measure runs only on a sweep that crosses, so
    # that a failed measure is always an error.
    for direction, sweep in (("up", f"0 $&swing {STEP:g}"), ("down", f"$&swing 0 -{STEP:g}")):
        lines += [f"dc va {sweep}",
                  f"let {direction}_points = length(v(y))",
                  f"let {direction}_crossed = (vecmax(v(y)) gt half) and (vecmin(v(y)) lt half)",
                  f"print {direction}_points {direction}_crossed",
                  f"if {direction}_crossed",
                  f"meas dc trip_{direction} when v(y)=$&half cross=1",
                  "end"]
    lines += ["quit", ".endc", ".end", ""]
    return "\n".join(lines)


def measured(text):
    names = ["swing", "half"] + [f"{direction}_{what}" for direction in DIRECTIONS for what in ("points", "crossed")]
    values = spice.printed(text, names)
    points = round(values["swing"] / STEP) + 1
    trips = {}
    for direction in DIRECTIONS:
        if abs(values[f"{direction}_points"] - points) > 1:
            raise Failed(f"the {direction} sweep has {values[f'{direction}_points']:g} points, not {points}")
        crossed = values[f"{direction}_crossed"]
        if crossed not in (0, 1):
            raise Failed(f"ngspice printed {direction}_crossed = {crossed:g}")
        name = f"trip_{direction}"
        if crossed:
            trips[direction] = spice.printed(text, [name])[name]
        elif re.search(rf"(?im)^\s*{name}\s*=", text):
            raise Failed(f"ngspice measured {name} on a sweep that never crosses")
        else:
            trips[direction] = None
    return values, trips


def figures(trips):
    found = {f"trip_{direction}_v": trips[direction] for direction in DIRECTIONS if trips[direction] is not None}
    if len(found) == 2:
        found["hysteresis_mv"] = (trips["up"] - trips["down"]) * 1e3
    return found


def measure(cell, header, netlist, folder, input_supply="VDDL", output_supply="VDDH"):
    for name, path in (("header", header), ("netlist", netlist)):
        if not Path(path).is_file():
            raise Failed(f"no {name} file {path}")
    # A cell on one supply, such as an inverter on VDDL, has no port for the other
    nodes = ports(netlist, cell, {"A", "Y", "VSS", input_supply, output_supply})
    text = spice.run(deck(cell, nodes, header, netlist, input_supply, output_supply), folder, "trip_point")
    return measured(text)


def main(argv=None):
    parser = argparse.ArgumentParser(add_help=False)
    parser.add_argument("--input-supply", choices=SUPPLIES, default="VDDL")
    parser.add_argument("--output-supply", choices=SUPPLIES, default="VDDH")
    supplies, rest = parser.parse_known_args(sys.argv[1:] if argv is None else argv)
    args = vddl_min.arguments("input voltage at which Y crosses half its supply, sweeping up and down", rest)

    try:
        values, trips = measure(args.cell, args.header, args.netlist, args.dir, supplies.input_supply,
                                supplies.output_supply)
    except Failed as error:
        print(f"trip_point: {error}", file=sys.stderr)
        return 2

    # A sweep that never crosses prints no figure, so that a row on it fails.
    for direction in DIRECTIONS:
        if trips[direction] is None:
            print(f"trip_point: sweeping {direction}, Y never crosses {values['half']:.4f} V", file=sys.stderr)
    for name, value in figures(trips).items():
        print(f"{name} = {value:.4f}" if name.endswith("_v") else f"{name} = {value:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
