#!/usr/bin/env python3
import argparse
import itertools
import math
import os
import re
import sys
import time
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

HERE = Path(__file__).resolve().parent
REPO = HERE.parent
sys.path.insert(0, str(REPO / "study"))
sys.path.insert(0, str(HERE))

import kit  # noqa: E402
import liberty  # noqa: E402
import spice  # noqa: E402
from spice import Failed  # noqa: E402

CELLS = HERE / "cells.toml"
AGREE_PCT = 1.0
AGREE_FJ = 0.01
TIE_PCT = 1.0
TIE_FUNCTIONS = ("1", "0")
HIDDEN_LOAD = 0


# CELLS AND CORNERS

def load_cells(path=CELLS):
    try:
        with open(path, "rb") as file:
            table = tomllib.load(file)
    except FileNotFoundError:
        raise Failed(f"{path}: missing")
    except tomllib.TOMLDecodeError as error:
        raise Failed(f"{path}: garbled: {error}")
    grid = table.get("grid", {})
    for key in ("slews_ns", "loads_pf", "capacitance_at"):
        if key not in grid:
            raise Failed(f"{path}: [grid] has no {key}")
    for key in ("slews_ns", "loads_pf"):
        grid[key] = index_line(grid[key], f"{path}: [grid] {key}")
    point_inside(grid["capacitance_at"], grid["slews_ns"], grid["loads_pf"], f"{path}: [grid]")
    cells = {}
    for entry in table.get("cell", []):
        name = entry.get("name")
        if not name or "supplies" not in entry:
            raise Failed(f"{path}: a [[cell]] without a name or supplies")
        if "tie" in entry:
            tie_entry(entry, f"{path}: {name}")
        elif "no_logic" not in entry and not ("inputs" in entry and "outputs" in entry and "tail_ns" in entry):
            raise Failed(f"{path}: {name} needs inputs, outputs and tail_ns, a tie reason or a no_logic reason")
        elif "no_logic" not in entry:
            logic_entry(entry, f"{path}: {name}")
        if grid_only := [key for key in ("slews_ns", "capacitance_at") if key in entry]:
            raise Failed(f"{path}: {name}: only [grid] sets {' and '.join(grid_only)}; a cell may set its own loads_pf")
        if "loads_pf" in entry:
            entry["loads_pf"] = index_line(entry["loads_pf"], f"{path}: {name}: loads_pf")
            point_inside(grid["capacitance_at"], grid["slews_ns"], entry["loads_pf"], f"{path}: {name}")
        cells[name] = entry
    try:
        liberty.templates(grid, cells)
    except Failed as error:
        raise Failed(f"{path}: {error}")
    return grid, cells


def tie_entry(entry, where):
    if not isinstance(entry["tie"], str) or not entry["tie"].strip():
        raise Failed(f"{where}: tie is {entry['tie']!r}, not a reason")
    extras = ("inputs", "tail_ns", "loads_pf", "no_logic", "level_shifter", "isolation_enable", "step_ps")
    if extra := [key for key in extras if key in entry]:
        raise Failed(f"{where}: a tie has no {' and no '.join(extra)}")
    outputs = entry.get("outputs")
    if not isinstance(outputs, dict) or not outputs:
        raise Failed(f"{where}: a tie needs one or more outputs")
    for pin, spec in outputs.items():
        if not isinstance(spec, dict):
            raise Failed(f"{where}: tie output {pin} is {spec!r}, not a table of function and power")
        if spec.get("function") not in TIE_FUNCTIONS:
            raise Failed(f"{where}: tie output {pin} has function {spec.get('function')!r}, not \"1\" or \"0\"")
        if spec.get("power") not in entry["supplies"]:
            raise Failed(f"{where}: tie output {pin} has power {spec.get('power')!r}, not one of its supplies")


def logic_entry(entry, where):
    supplies, inputs, outputs = entry["supplies"], entry["inputs"], entry["outputs"]
    if not isinstance(inputs, dict) or not inputs:
        raise Failed(f"{where}: inputs is {inputs!r}, not a table of one or more pins and their supplies")
    for pin, supply in inputs.items():
        if not isinstance(supply, str) or supply not in supplies:
            raise Failed(f"{where}: input {pin} swings to {supply!r}, not one of its supplies")
    if not isinstance(outputs, dict) or len(outputs) != 1:
        raise Failed(f"{where}: outputs is {outputs!r}, not a table of one output")
    (out, spec), = outputs.items()
    if not isinstance(spec, dict) or not isinstance(spec.get("function"), str):
        raise Failed(f"{where}: output {out} is {spec!r}, not a table of a function and a power")
    if not isinstance(spec.get("power"), str) or spec["power"] not in supplies:
        raise Failed(f"{where}: output {out} has power {spec.get('power')!r}, not one of its supplies")
    if out in inputs:
        raise Failed(f"{where}: {out} is both an input and the output")
    for key in ("tail_ns", "step_ps"):
        value = entry.get(key)
        if key in entry and (isinstance(value, bool) or not isinstance(value, (int, float))
                             or not (math.isfinite(value) and value > 0)):
            raise Failed(f"{where}: {key} is {value!r}, not a positive number")
    if "level_shifter" in entry and len(inputs) > 1:
        raise Failed(f"{where}: a level shifter of {len(inputs)} inputs is not written; it takes one")
    enable = entry.get("isolation_enable")
    if enable is not None and (not isinstance(enable, str) or enable not in inputs):
        raise Failed(f"{where}: isolation_enable {enable!r} is not one of its inputs ({', '.join(inputs)})")
    try:
        cases(entry)
    except Failed as error:
        raise Failed(f"{where}: {error}")


def index_line(values, where):
    """A table index as floats: a list of one or more positive numbers, each above the one before."""
    if not isinstance(values, list) or not values:
        raise Failed(f"{where} is {values!r}, not a list of one or more numbers")
    if any(isinstance(value, bool) or not isinstance(value, (int, float)) for value in values):
        raise Failed(f"{where} {values!r} holds a value that is no number")
    if any(not math.isfinite(value) or value <= 0 for value in values):
        raise Failed(f"{where} {values!r} holds a value that is not a positive number")
    if any(second <= first for first, second in zip(values, values[1:])):
        raise Failed(f"{where} {values!r} does not rise strictly")
    return [float(value) for value in values]


def point_inside(at, slews, loads, where):
    fits = (isinstance(at, list) and len(at) == 2 and all(type(index) is int for index in at)
            and 0 <= at[0] < len(slews) and 0 <= at[1] < len(loads))
    if not fits:
        raise Failed(f"{where}: capacitance_at {at!r} is not a slew and a load index inside "
                     f"{len(slews)} slews by {len(loads)} loads")


def supply_volts(corner, supplies):
    volts = {}
    for name in supplies:
        if name == "VDDH":
            volts[name] = float(corner["vdd"])
        elif name == "VDDL":
            volts[name] = float(corner["params"]["vddl"])
        else:
            raise Failed(f"no voltage for supply {name} at {corner['name']}")
    return volts


def ports(netlist, cell):
    path = Path(netlist)
    if not path.is_file():
        raise Failed(f"{cell}: no extracted netlist {path}")
    text = re.sub(r"\n\+", " ", path.read_text())
    found = re.search(rf"(?im)^\s*\.subckt\s+{re.escape(cell)}\s+(.*)$", text)
    if not found:
        raise Failed(f"{path}: no .subckt {cell}")
    return [word for word in found[1].split() if "=" not in word]


# FUNCTIONS

def evaluate(function, values):
    """A Liberty function of the cell's pins, with ! & | and brackets, on a dict of booleans."""
    text = function
    for name in sorted(values, key=len, reverse=True):
        text = re.sub(rf"\b{re.escape(name)}\b", str(bool(values[name])), text)
    text = text.replace("!", " not ").replace("&", " and ").replace("|", " or ")
    if leftover := re.sub(r"\b(True|False|not|and|or)\b|[()\s]", "", text):
        if names := re.findall(r"[A-Za-z_]\w*", leftover):
            raise Failed(f"function {function!r} names {', '.join(names)}, which the cell does not have as an input")
        raise Failed(f"function {function!r} holds {leftover!r}, which is neither a pin nor one of ! & | and brackets")
    try:
        return bool(eval(text, {"__builtins__": {}}))
    except SyntaxError:
        raise Failed(f"function {function!r} is not a well-formed expression of its pins")


def sense(function, pin, side=()):
    """positive_unate or negative_unate of the function in pin, the other inputs held as side says."""
    held = dict(side)
    low, high = evaluate(function, {**held, pin: False}), evaluate(function, {**held, pin: True})
    if low == high:
        raise Failed(f"function {function!r} does not depend on {pin}")
    return "positive_unate" if high else "negative_unate"


def states(entry):
    """Every state of the inputs, each a tuple of levels in input order."""
    return list(itertools.product((False, True), repeat=len(entry["inputs"])))


def cases(entry):
    """Each input's edges in each state of the others, as (pin, side, moves): side the others' levels in
    input order, moves whether the edges move the output. Each input moves it in one state only."""
    (_, spec), = entry["outputs"].items()
    inputs = list(entry["inputs"])
    found = []
    for pin in inputs:
        others = [name for name in inputs if name != pin]
        moving = []
        for levels in itertools.product((False, True), repeat=len(others)):
            side = tuple(zip(others, levels))
            moves = evaluate(spec["function"], {**dict(side), pin: False}) != evaluate(spec["function"],
                                                                                   {**dict(side), pin: True})
            found.append((pin, side, moves))
            if moves:
                moving.append(side)
        if not moving:
            raise Failed(f"function {spec['function']!r} does not depend on {pin}")
        if len(moving) > 1:
            raise Failed(f"function {spec['function']!r} moves with {pin} in {len(moving)} states of the other "
                         f"inputs ({'; '.join(liberty.condition(side) for side in moving)}), and one timing group "
                         f"of {pin} holds one")
    return found


def label(case):
    pin, side, _ = case
    return "_".join([pin, *(f"{name}{int(level)}" for name, level in side)])


def worst_state(states):
    """The state that draws the most static power, whatever order the states come in."""
    if not states:
        raise Failed("no static state was measured")
    return max(states, key=lambda item: (sum(item[1].values()), item[0]))


# ENERGY

def agree(first, second):
    """Whether two integrals of one energy agree within AGREE_PCT or AGREE_FJ, whichever is larger."""
    return abs(first - second) <= max(AGREE_PCT / 100 * max(abs(first), abs(second)), AGREE_FJ * 1e-15)


def edge_energy(charge, volts, static_before, static_after, window, t_half):
    """Energy a supply delivers over an edge's window (charge delivered, C), less its static current:
    the state before the input's 50 % point up to it, the state after it from there on."""
    w0, w1 = window
    return volts * (charge - static_before * (t_half - w0) - static_after * (w1 - t_half))


# ONE POINT

def point(job):
    """One transient of one input's two edges; the job of a one-input cell may leave its case out."""
    cell, entry, corner, header, netlist, nodes, slew, load, folder, *given = job
    case, = given or cases(entry)
    pin, side, moves = case
    volts = supply_volts(corner, entry["supplies"])
    (out, spec), = entry["outputs"].items()
    output = {"name": out, **spec}
    held = {name: volts[entry["inputs"][name]] if level else 0.0 for name, level in side}
    deck, stop = spice.transient(cell, nodes, header, netlist, volts, pin, volts[entry["inputs"][pin]], output, slew,
                                 load, entry["tail_ns"], held, moves, entry.get("step_ps", spice.STEP_PS))
    text = spice.run(deck, folder, "edges")
    sources = ["vpin"] + [f"v{name.lower()}" for name in volts]
    measures = ("tin", "tout", "lo", "hi", "w0", "w1") if moves else ("tin", "w0", "w1")
    names = [f"{what}_{edge}" for edge in "rf" for what in measures]
    names += [f"q_{source}_{edge}" for edge in "rf" for source in sources]
    found = spice.printed(text, names)
    data = spice.vectors(Path(folder) / "data.txt", stop * 1e-9)
    time_s = data["time"]
    result = {}
    for edge in "rf":
        window = (found[f"w0_{edge}"], found[f"w1_{edge}"])
        next_start = spice.timeline(slew)[1 if edge == "r" else 2] * 1e-9
        if window[1] + entry["tail_ns"] * 1e-9 > next_start - spice.OPEN_EARLY_NS * 1e-9:
            raise Failed(f"{folder}: the {edge} window with its tail doubled runs into the next edge")
        if not moves:
            held_still(folder, data, window, output, volts, evaluate(spec["function"], {**dict(side), pin: False}))
        charges = {}
        for source in sources:
            measured = -found[f"q_{source}_{edge}"]
            column = f"i({source})"
            if column not in data:
                raise Failed(f"{folder}: no vector {column}")
            numeric = -spice.integral(time_s, data[column], *window)
            charges[source] = (measured, numeric)
        result[edge] = {"t_half": found[f"tin_{edge}"], "window": window, "charges": charges}
        if moves:
            result[edge].update(delay=found[f"tout_{edge}"] - found[f"tin_{edge}"],
                                slew=abs(found[f"hi_{edge}"] - found[f"lo_{edge}"]))
    return result


def held_still(folder, data, window, output, volts, level):
    """Fail where the output leaves the half of its swing that the function holds it in."""
    column = f"v({output['name'].lower()})"
    if column not in data:
        raise Failed(f"{folder}: no vector {column}")
    inside = (data["time"] >= window[0]) & (data["time"] <= window[1])
    values, half = data[column][inside], volts[output["power"]] / 2
    if (values.min() <= half) if level else (values.max() >= half):
        raise Failed(f"{folder}: {output['name']} reaches {values.min() if level else values.max():.4g} V over an edge "
                     f"that its function says leaves it {'high' if level else 'low'}")


def static(job):
    """DC current of each supply; a tie's outputs are read too and must sit at their rails."""
    cell, entry, corner, header, netlist, nodes, levels, folder = job
    volts = supply_volts(corner, entry["supplies"])
    deck = spice.operating_point(cell, nodes, header, netlist, volts, levels)
    outputs = list(entry["outputs"]) if "tie" in entry else []
    if outputs:
        # spice.operating_point prints the supply currents only, so the output levels go in before its quit.
        if deck.count("\nquit\n") != 1:
            raise Failed(f"{cell}: the operating point deck has no single quit to print the outputs before")
        probes = "".join(f"print v({pin.lower()})\n" for pin in outputs)
        deck = deck.replace("\nquit\n", f"\n{probes}quit\n")
    text = spice.run(deck, folder, "static")
    found = spice.printed(text, [f"i(v{name.lower()})" for name in volts] + [f"v({pin.lower()})" for pin in outputs])
    if outputs:
        tied(cell, entry, corner, volts, {pin: found[f"v({pin.lower()})"] for pin in outputs})
    return {name: -found[f"i(v{name.lower()})"] for name in volts}


def tied(cell, entry, corner, volts, levels):
    """Fail naming the first tie output that is off its rail by more than TIE_PCT of its supply."""
    for pin, spec in entry["outputs"].items():
        supply = volts[spec["power"]]
        # VSS is 0 V, so a 0 output's TIE_PCT is taken of its power supply too.
        rail = supply if spec["function"] == "1" else 0.0
        if abs(levels[pin] - rail) > TIE_PCT / 100 * supply:
            raise Failed(f"{cell} at {corner['name']}: tie output {pin} sits at {levels[pin]:.6g} V, more than "
                         f"{TIE_PCT:g} % of {spec['power']} ({supply:.6g} V) off {rail:.6g} V")


# ONE CELL AT ONE CORNER

def edge_energies(where, volts, run, before, after):
    """Each supply's energy over one edge's window less static current, by ngspice and by numpy, in J."""
    found = {}
    for name, value in volts.items():
        measured, numeric = run["charges"][f"v{name.lower()}"]
        e_measured = edge_energy(measured, value, before[name], after[name], run["window"], run["t_half"])
        e_numeric = edge_energy(numeric, value, before[name], after[name], run["window"], run["t_half"])
        if not agree(e_measured, e_numeric):
            raise Failed(f"{where}: {name} energy is {e_measured:.6g} J by ngspice and {e_numeric:.6g} J by numpy")
        found[name] = (e_measured, e_numeric)
    return found


def tables(cell, entry, corner, grid, results, statics):
    """Liberty figures of a cell at a corner from its runs: for each input, the delays, slews and E_int per
    supply and output edge of its arc, its pin capacitance, and the energy per supply of each of its edges
    that move no output; leakage per state and supply. results holds each case's runs by slew and load
    index, statics each state's supply currents."""
    volts = supply_volts(corner, entry["supplies"])
    inputs = list(entry["inputs"])
    (_, spec), = entry["outputs"].items()
    vout = volts[spec["power"]]
    loads = liberty.loads_of(grid, entry)
    shape = (len(grid["slews_ns"]), len(loads))
    figures = {"arcs": {}, "hidden": {}, "capacitance": {}}
    for case in cases(entry):
        pin, side, moves = case
        runs = results[case]
        held = dict(side)
        state_of = {edge: tuple((edge == "r") if name == pin else held[name] for name in inputs) for edge in "rf"}
        before = {"r": statics[state_of["f"]], "f": statics[state_of["r"]]}
        after = {"r": statics[state_of["r"]], "f": statics[state_of["f"]]}
        under = f"{pin} under {liberty.condition(side)}" if side else pin
        if not moves:
            hidden = {"side": side, "energy": {edge: {name: [] for name in volts} for edge in ("rise", "fall")}}
            for i, slew_ns in enumerate(grid["slews_ns"]):
                for edge, rises in (("r", "rise"), ("f", "fall")):
                    where = f"{cell} at {corner['name']}: the {edge} edge of {under} at slew {slew_ns} ns"
                    found = edge_energies(where, volts, runs[(i, HIDDEN_LOAD)][edge], before[edge], after[edge])
                    for name, (measured, _) in found.items():
                        hidden["energy"][rises][name].append(measured * 1e12)
            figures["hidden"].setdefault(pin, []).append(hidden)
            continue

        unate = sense(spec["function"], pin, side)
        out_edge = {"r": "rise" if unate == "positive_unate" else "fall", "f": "fall" if unate == "positive_unate" else "rise"}
        arc = {"side": side, "sense": unate, "delay": {}, "slew": {}, "energy": {}}
        for edge in "rf":
            rises = out_edge[edge]
            delay = [[0.0] * shape[1] for _ in range(shape[0])]
            slew = [[0.0] * shape[1] for _ in range(shape[0])]
            energy = {name: [[0.0] * shape[1] for _ in range(shape[0])] for name in volts}
            for i, slew_ns in enumerate(grid["slews_ns"]):
                for j, load in enumerate(loads):
                    run = runs[(i, j)][edge]
                    delay[i][j] = run["delay"] * 1e9
                    slew[i][j] = run["slew"] * 1e9
                    where = f"{cell} at {corner['name']}: the {edge} edge of {under} at slew {slew_ns} ns"
                    found = edge_energies(f"{where}, load {load} pF", volts, run, before[edge], after[edge])
                    for name, (e_measured, _) in found.items():
                        load_energy = load * 1e-12 * vout ** 2 if (rises == "rise" and name == spec["power"]) else 0.0
                        energy[name][i][j] = (e_measured - load_energy) * 1e12
            arc["delay"][rises] = delay
            arc["slew"][rises] = slew
            arc["energy"][rises] = energy
        figures["arcs"][pin] = arc

        i, j = grid["capacitance_at"]
        swing = volts[entry["inputs"][pin]]
        figures["capacitance"][pin] = {"rise": runs[(i, j)]["r"]["charges"]["vpin"][0] / swing * 1e12,
                                       "fall": -runs[(i, j)]["f"]["charges"]["vpin"][0] / swing * 1e12}

    figures["leakage"] = {state: {name: current * volts[name] * 1e12 for name, current in statics[state].items()}
                          for state in states(entry)}
    figures["worst_leakage"] = worst_state(list(figures["leakage"].items()))
    figures["volts"] = volts
    return figures


def tie_figures(corner, entry, currents):
    """Leakage of a tie per supply, in pW."""
    volts = supply_volts(corner, entry["supplies"])
    return {"leakage": {name: currents[name] * volts[name] * 1e12 for name in volts}, "volts": volts}


def characterise(cells, grid, corner, header, extracted, runs, jobs):
    """Liberty figures of every cell with logic at one corner; the run count."""
    points, statics_jobs = [], []
    for name, entry in cells.items():
        if "no_logic" in entry:
            continue
        netlist = Path(extracted) / f"{name}.spice"
        nodes = ports(netlist, name)
        folder = Path(runs) / corner["name"] / name
        if "tie" in entry:
            if missing := [pin for pin in (*entry["outputs"], *entry["supplies"], "VSS") if pin not in nodes]:
                raise Failed(f"{netlist}: .subckt {name} has no port {', '.join(missing)}")
            statics_jobs.append(((name, "tie"), (name, entry, corner, header, netlist, nodes, {}, folder / "static")))
            continue
        pins = (*entry["inputs"], *entry["outputs"], *entry["supplies"], "VSS")
        if missing := [pin for pin in pins if pin not in nodes]:
            raise Failed(f"{netlist}: .subckt {name} has no port {', '.join(missing)}")
        volts = supply_volts(corner, entry["supplies"])
        for state in states(entry):
            levels = {pin: volts[supply] if level else 0.0
                      for (pin, supply), level in zip(entry["inputs"].items(), state)}
            statics_jobs.append(((name, state), (name, entry, corner, header, netlist, nodes, levels,
                                                 folder / f"static_{''.join(str(int(level)) for level in state)}")))
        loads = liberty.loads_of(grid, entry)
        for case in cases(entry):
            pin, side, moves = case
            # An edge that moves no output runs at the least load only: its table has no load axis.
            load_indexes = range(len(loads)) if moves else [HIDDEN_LOAD]
            place = folder / label(case) if side else folder
            for i, slew in enumerate(grid["slews_ns"]):
                for j in load_indexes:
                    points.append(((name, case, i, j), (name, entry, corner, header, netlist, nodes, slew, loads[j],
                                                        place / f"s{i}_l{j}", case)))
    with ThreadPoolExecutor(max(1, jobs)) as pool:
        static_found = dict(zip((key for key, _ in statics_jobs), pool.map(static, (job for _, job in statics_jobs))))
        point_found = dict(zip((key for key, _ in points), pool.map(point, (job for _, job in points))))
    figures = {}
    for name, entry in cells.items():
        if "no_logic" in entry:
            continue
        if "tie" in entry:
            figures[name] = tie_figures(corner, entry, static_found[(name, "tie")])
            continue
        statics = {state: static_found[(name, state)] for state in states(entry)}
        results = {}
        for (cell, case, i, j), found in point_found.items():
            if cell == name:
                results.setdefault(case, {})[(i, j)] = found
        figures[name] = tables(name, entry, corner, grid, results, statics)
    return figures, len(points) + len(statics_jobs)


# AREAS

def areas(lef_dir, names):
    found = {}
    for name in names:
        path = Path(lef_dir) / f"{name}.lef"
        if not path.is_file():
            raise Failed(f"{name}: no LEF {path} for its area")
        size = re.search(r"^\s*SIZE\s+(\S+)\s+BY\s+(\S+)\s*;", path.read_text(), re.M)
        if not size:
            raise Failed(f"{path}: no SIZE")
        found[name] = round(float(size[1]) * float(size[2]), 6)
    return found


def main(argv=None):
    parser = argparse.ArgumentParser(description="characterise the library's cells and write Liberty at each locked corner")
    parser.add_argument("--cells", type=Path, default=CELLS)
    parser.add_argument("--extracted", type=Path, default=REPO / "build" / "extracted")
    parser.add_argument("--lef", type=Path, default=REPO / "lef")
    parser.add_argument("--runs", type=Path, default=REPO / "build" / "char")
    parser.add_argument("--out", type=Path, default=REPO / "build" / "lib")
    parser.add_argument("--corners", nargs="*")
    parser.add_argument("--jobs", type=int, default=os.cpu_count())
    args = parser.parse_args(argv)

    started = time.time()
    try:
        grid, cells = load_cells(args.cells)
        corners = kit.corners()
        chosen = args.corners or list(corners)
        unknown = [name for name in chosen if name not in corners]
        if unknown:
            raise Failed(f"no locked corner {', '.join(unknown)}")
        area = areas(args.lef, cells)
        os.environ.update(kit.environment(args.runs / "spiceinit"))
        args.out.mkdir(parents=True, exist_ok=True)
        total = 0
        for name in chosen:
            corner = corners[name]
            folder = args.runs / name
            folder.mkdir(parents=True, exist_ok=True)
            header = folder / "header.spice"
            header.write_text(kit.header(corner))
            figures, count = characterise(cells, grid, corner, header, args.extracted, args.runs, args.jobs)
            total += count
            path = args.out / f"deltarail_hv_{name}.lib"
            path.write_text(liberty.library(name, corner, grid, cells, figures, area))
            print(f"characterise: {path}, {count} runs")
    except Failed as error:
        print(f"characterise: {error}", file=sys.stderr)
        return 2
    print(f"characterise: {total} runs over {len(chosen)} corners in {time.time() - started:.0f} s")
    return 0


if __name__ == "__main__":
    sys.exit(main())
