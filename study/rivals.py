#!/usr/bin/env python3
import argparse
import csv
import math
import os
import re
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import kit

REPO = kit.REPO
sys.path.insert(0, str(REPO / "char"))

import characterise  # noqa: E402


trip_point = kit.bench("trip_point")
stress = kit.bench("stress")
from spice import Failed  # noqa: E402

RUNS = REPO / "build" / "study" / "rivals"
RESULTS = REPO / "study" / "results" / "rivals.csv"
EXTRACTED = REPO / "build" / "extracted"
LEF = REPO / "lef"
SLEW_NS = 0.06
LOAD_PF = 0.010
TAIL_NS = 3.0
NOT_IN_LEF = "not in the kit's LEF"
NO_THIN = "none"
PORTS = ("A", "Y", "VDDH", "VDDL", "VSS")
OXIDE = ("thin_oxide_v", "thin_oxide_peak_v")
INPUT_SUPPLIES = {"VDDL": "vddl", "VDDH": "vdd"}

# ENTRIES

OURS = ("ls_lh_cc_x1", "ls_lh_cr_x1", "ls_lh_cc_x4", "ls_lh_cm_x1", "ls_hl_x1")
NOT_BUILT = ()

# Each kit entry: its library, its ports onto the bench's, and the bench entry; an entry that is not
# named after its cell names the cell and its label in the table. vss and iovss of the LevelDown both
# go to VSS, since the bench has one ground. A bench port that the cell lacks but the bench drives is
# open in the wrapper. An entry of several stages chains that many copies of its cell, each copy's
# output on the next one's input.
KIT = {
    "sg13g2_LevelUp": {
        "library": "sg13g2_io",
        "ports": {"vdd": "VDDL", "iovdd": "VDDH", "vss": "VSS", "i": "A", "o": "Y"},
        "entry": {"supplies": ["VDDH", "VDDL"], "inputs": {"A": "VDDL"},
                  "outputs": {"Y": {"function": "A", "power": "VDDH"}}, "tail_ns": TAIL_NS},
    },
    "sg13g2_LevelDown": {
        "library": "sg13g2_io",
        "ports": {"vdd": "VDDL", "vss": "VSS", "iovdd": "VDDH", "iovss": "VSS", "pad": "A", "core": "Y"},
        "entry": {"supplies": ["VDDH", "VDDL"], "inputs": {"A": "VDDH"},
                  "outputs": {"Y": {"function": "A", "power": "VDDL"}}, "tail_ns": TAIL_NS},
        "models": ("resistor", "diode"),
        "substrate": "sub!",
    },
    "sg13g2_inv_1": {
        "library": "sg13g2_stdcell",
        "ports": {"Y": "Y", "A": "A", "VDD": "VDDL", "VSS": "VSS"},
        "entry": {"supplies": ["VDDL"], "inputs": {"A": "VDDL"},
                  "outputs": {"Y": {"function": "!A", "power": "VDDL"}}, "tail_ns": TAIL_NS},
    },
    "sg13g2_inv_1_from_vddh": {
        "cell": "sg13g2_inv_1",
        "label": "sg13g2_inv_1 (A from VDDH)",
        "library": "sg13g2_stdcell",
        "ports": {"Y": "Y", "A": "A", "VDD": "VDDL", "VSS": "VSS"},
        "open": ("VDDH",),
        "entry": {"supplies": ["VDDH", "VDDL"], "inputs": {"A": "VDDH"},
                  "outputs": {"Y": {"function": "!A", "power": "VDDL"}}, "tail_ns": TAIL_NS},
    },    "sg13g2_inv_1_x2_from_vddh": {
        "cell": "sg13g2_inv_1",
        "label": "two sg13g2_inv_1 (A from VDDH)",
        "library": "sg13g2_stdcell",
        "ports": {"Y": "Y", "A": "A", "VDD": "VDDL", "VSS": "VSS"},
        "open": ("VDDH",),
        "stages": 2,
        "entry": {"supplies": ["VDDH", "VDDL"], "inputs": {"A": "VDDH"},
                  "outputs": {"Y": {"function": "A", "power": "VDDL"}}, "tail_ns": TAIL_NS},
    },
}

# The kit has no sf section for its resistors and diodes; sf takes the slow ones, as slow does.
SECTIONS = {
    "resistor": ("cornerRES.lib", {"tt": "res_typ", "ss": "res_wcs", "sf": "res_wcs"}),
    "diode": ("cornerDIO.lib", {"tt": "dio_tt", "ss": "dio_ss", "sf": "dio_ss"}),
}


def kit_cell(name):
    return KIT[name].get("cell", name)


def label(name):
    return KIT.get(name, {}).get("label", name)


def kit_netlist(library):
    name = "sg13g2_io.spi" if library == "sg13g2_io" else f"{library}.spice"
    return kit.kit().parent.parent / "libs.ref" / library / "spice" / name


def kit_lef(library):
    return kit.kit().parent.parent / "libs.ref" / library / "lef" / f"{library}.lef"


def libraries(cell, corner):
    """(file, section) of each model library beyond the MOS ones that the cell needs at this corner."""
    found = []
    for kind in KIT.get(cell, {}).get("models", ()):
        file, by_process = SECTIONS[kind]
        if corner["process"] not in by_process:
            raise Failed(f"{cell}: no {kind} section chosen for process {corner['process']}")
        path = kit.kit() / "models" / file
        if not path.is_file():
            raise Failed(f"{cell}: no {kind} model library {path}")
        found.append((file, by_process[corner["process"]]))
    return found


# WRAPPERS

def placed(cell, ports, netlist, copy=None):
    """The lines of the kit cell's subckt with its ports renamed to the bench's; with a copy name, its
    devices and inner nodes, but not ground or a global node, take that name as a suffix."""
    text = re.sub(r"\n\+", " ", Path(netlist).read_text())
    body = re.search(rf"(?ims)^\s*\.subckt\s+{re.escape(cell)}\s.*?$(.*?)^\s*\.ends\b", text)
    if not body:
        raise Failed(f"{netlist}: no .subckt {cell}")
    renamed = {port.lower(): bench for port, bench in ports.items()}
    taken = {port.lower() for port in PORTS}
    lines = []
    for line in body[1].splitlines():
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        kind = words[0][0].lower()
        if kind == "x":
            end = next((index for index, word in enumerate(words) if "=" in word), len(words)) - 1
        elif kind in "rcld":
            end = 3
        else:
            raise Failed(f"{netlist}: {cell}: cannot place the line {line.strip()!r} in a wrapper")
        for index in range(1, end):
            node = words[index].lower()
            if node in renamed:
                words[index] = renamed[node]
            elif node in taken:
                raise Failed(f"{netlist}: {cell} has an inner node {words[index]} named as a bench port")
            elif copy is not None and node != "0" and not node.endswith("!"):
                words[index] = f"{words[index]}_{copy}"
        if copy is not None:
            words[0] = f"{words[0]}_{copy}"
        lines.append(" ".join(words))
    return lines


def chained(ports, stages):
    """Each stage's ports, the bench's A on the first stage's input and Y on the last one's output, and
    node S1, S2, ... between stages."""
    found = []
    for stage in range(stages):
        renamed = dict(ports)
        for port, bench in ports.items():
            if bench == "A" and stage > 0:
                renamed[port] = f"S{stage}"
            elif bench == "Y" and stage < stages - 1:
                renamed[port] = f"S{stage + 1}"
        found.append(renamed)
    return found


def wrapper(cell, ports, netlist, folder, substrate=None, open_ports=(), flat=False, stages=1):
    """A subckt on the bench's ports that holds the kit cell, read from the kit's own file at run time:
    an instance of it, or flat, its own lines; several stages in a chain."""
    netlist = Path(netlist)
    if not netlist.is_file():
        raise Failed(f"{cell}: no kit netlist {netlist}")
    order = characterise.ports(netlist, cell)
    if sorted(order) != sorted(ports):
        raise Failed(f"{netlist}: {cell} has ports {' '.join(order)}, the wrapper maps {' '.join(ports)}")
    outer = [port for port in PORTS if port in ports.values() or port in open_ports]
    path = Path(folder) / f"{cell}_bench.spice"
    path.parent.mkdir(parents=True, exist_ok=True)
    # The substrate node (the LevelDown's sub!, its resistor's body) is made global and tied to VSS. The
    # kit's netlist means the substrate, but ngspice keeps it inside its subckt, floating, and the
    # operating point does not converge.
    lines = [f".global {substrate}"] if substrate else []
    # The flat wrapper is the stress bench's, which puts several copies of the cell in one deck, each
    # with VSS on ground. A tie in each copy would put sources in parallel on the global node and the
    # matrix is singular, so the flat wrapper ties it once, to ground.
    lines += [f"Vsubstrate {substrate} 0 0"] if substrate and flat else []
    lines += [f'.include "{netlist.resolve()}"', f".subckt {cell}_bench {' '.join(outer)}"]
    lines += [f"Vsubstrate {substrate} VSS 0"] if substrate and not flat else []
    if stages < 1:
        raise Failed(f"{cell}: {stages} stages")
    for stage, renamed in enumerate(chained(ports, stages)):
        copy = None if stages == 1 else str(stage)
        if flat:
            lines += placed(cell, renamed, netlist, copy)
        else:
            lines += [f"Xkit{copy or ''} {' '.join(renamed[port] for port in order)} {cell}"]
    lines += [f".ends {cell}_bench", ""]
    path.write_text("\n".join(lines))
    return f"{cell}_bench", path, outer


# AREAS

def kit_area(lef, cell):
    lef = Path(lef)
    if not lef.is_file():
        raise Failed(f"{cell}: no kit LEF {lef}")
    block = re.search(rf"^\s*MACRO\s+{re.escape(cell)}\s*$(.*?)^\s*END\s+{re.escape(cell)}\s*$", lef.read_text(),
                      re.M | re.S)
    if not block:
        return NOT_IN_LEF
    size = re.search(r"^\s*SIZE\s+(\S+)\s+BY\s+(\S+)\s*;", block[1], re.M)
    if not size:
        raise Failed(f"{lef}: {cell} has no SIZE")
    return round(float(size[1]) * float(size[2]), 6)


# FIGURES

def r_se(corner):
    volts = characterise.supply_volts(corner, ["VDDH", "VDDL"])
    return volts["VDDL"] ** 2 / volts["VDDH"] ** 2


def edges(cell, entry, corner, run, statics):
    """Delay and each supply's energy by output edge; each energy integrated by ngspice and by numpy,
    which must agree."""
    volts = characterise.supply_volts(corner, entry["supplies"])
    (pin, _), = entry["inputs"].items()
    (_, spec), = entry["outputs"].items()
    follows = characterise.sense(spec["function"], pin) == "positive_unate"
    found = {}
    for edge, before, after in (("r", False, True), ("f", True, False)):
        result = run[edge]
        energy = {}
        for name, value in volts.items():
            measured, numeric = (characterise.edge_energy(charge, value, statics[before][name], statics[after][name],
                                                          result["window"], result["t_half"])
                                 for charge in result["charges"][f"v{name.lower()}"])
            if not characterise.agree(measured, numeric):
                raise Failed(f"{cell} at {corner['name']}: {name} energy of the input's {edge} edge is "
                             f"{measured:.6g} J by ngspice and {numeric:.6g} J by numpy")
            energy[name] = measured
        found["rise" if (edge == "r") == follows else "fall"] = {"delay": result["delay"], "energy": energy}
    return found


# ONE ENTRY AT ONE CORNER

def plan(cell, corner, runs, extracted=EXTRACTED):
    """The bench of one entry at one corner: its static, transient and stress jobs."""
    folder = Path(runs) / corner["name"] / cell
    folder.mkdir(parents=True, exist_ok=True)
    if cell in KIT:
        spec = KIT[cell]
        entry = spec["entry"]
        source = kit_netlist(spec["library"])
        name, netlist, nodes = wrapper(kit_cell(cell), spec["ports"], source, folder, spec.get("substrate"),
                                       spec.get("open", ()), stages=spec.get("stages", 1))
        # The stress bench looks for thin devices among the lines of the subckt it is given, not inside
        # the subckts those lines name, so its wrapper holds the kit cell's own lines. It drives all five
        # ports.
        unused = [port for port in PORTS if port not in spec["ports"].values()]
        oxide_name, oxide_netlist, _ = wrapper(kit_cell(cell), spec["ports"], source, folder / "stress",
                                               spec.get("substrate"), unused, flat=True, stages=spec.get("stages", 1))
    else:
        entry = characterise.load_cells()[1][cell]
        name, netlist = cell, Path(extracted) / f"{cell}.spice"
        nodes = characterise.ports(netlist, cell)
        oxide_name, oxide_netlist = name, netlist
    header = folder / "header.spice"
    header.write_text(kit.header(corner, libraries(cell, corner)))
    (pin, supply), = entry["inputs"].items()
    high = characterise.supply_volts(corner, entry["supplies"])[supply]
    statics = [(name, entry, corner, header, netlist, nodes, {pin: level}, folder / f"static_{int(state)}")
               for state, level in ((False, 0.0), (True, high))]
    transient = (name, entry, corner, header, netlist, nodes, SLEW_NS, LOAD_PF, folder / "edges")
    oxide = (oxide_name, header, oxide_netlist, folder / "stress", INPUT_SUPPLIES[supply])
    return entry, statics, transient, oxide


def trip(cell, entry, transient):
    """Both trip points of one entry: A swept over its own supply, Y against half of its own."""
    name, header, netlist, folder = transient[0], transient[3], transient[4], transient[8]
    (_, supply), = entry["inputs"].items()
    (_, output), = entry["outputs"].items()
    _, trips = trip_point.measure(name, header, netlist, folder.parent / "trip", supply, output["power"])
    return trips


# OXIDE STRESS

def thin(netlist, name):
    """Whether the subckt holds a device of the stress bench's thin-oxide models."""
    text = re.sub(r"\n\+", " ", Path(netlist).read_text())
    body = re.search(rf"(?ims)^\s*\.subckt\s+{re.escape(name)}\s.*?$(.*?)^\s*\.ends\b", text)
    if not body:
        raise Failed(f"{netlist}: no .subckt {name}")
    return any(word.lower() in stress.THIN for line in body[1].splitlines() if not line.lstrip().startswith("*")
               for word in line.split())


def oxide_stress(job):
    """The stress bench's figures for one entry, or None where it has no thin-oxide device."""
    name, header, netlist, folder, input_supply = job
    if not thin(netlist, name):
        return None
    return stress.measure(name, header, netlist, folder, input_supply)


def oxide_cells(found):
    """The stress columns: each figure in volts, or NO_THIN for an entry without a thin-oxide device."""
    if found is None:
        return dict.fromkeys(OXIDE, NO_THIN)
    cells = {}
    for figure in OXIDE:
        if figure not in found:
            raise Failed(f"the stress bench gave no {figure}")
        value = found[figure]
        volts = value[0] if isinstance(value, tuple) and len(value) == 4 else None
        if isinstance(volts, bool) or not isinstance(volts, (int, float)) or not math.isfinite(volts) or volts < 0:
            raise Failed(f"the stress bench gave {figure} as {value!r}, not (volts, device, terminal, state)")
        cells[figure] = f"{volts:.4f}"
    return cells


def sections(cell, corner):
    return ", ".join([f"mos_{corner['process']}"] + [section for _, section in libraries(cell, corner)])


# TABLE

COLUMNS = ["entry", "source", "status", "corner", "vddh_v", "vddl_v", "models", "rise_ns", "fall_ns",
           "e_l_rise_fj", "e_h_rise_fj", "e_l_fall_fj", "e_h_fall_fj",
           "leak_a0_vddh_pa", "leak_a0_vddl_pa", "leak_a1_vddh_pa", "leak_a1_vddl_pa",
           "trip_up_v", "trip_down_v", "thin_oxide_v", "thin_oxide_peak_v", "area_um2", "r_se", "e_l_over_e_h",
           "cause"]


def blank(cell, corner, status):
    volts = characterise.supply_volts(corner, ["VDDH", "VDDL"])
    cells = dict.fromkeys(COLUMNS, "")
    cells.update({"entry": label(cell), "source": "kit" if cell in KIT else "ours", "status": status,
                  "corner": corner["name"], "vddh_v": f"{volts['VDDH']:g}", "vddl_v": f"{volts['VDDL']:g}",
                  "r_se": f"{r_se(corner):.4f}"})
    return cells


def row(cell, corner, entry, runs, area_um2):
    """One entry at one corner from its runs (futures); a failed run leaves its figures empty and its cause
    in the row."""
    low, high, transient, trips, oxide = runs
    cells = blank(cell, corner, "measured")
    cells.update({"models": sections(cell, corner),
                  "area_um2": area_um2 if isinstance(area_um2, str) else f"{area_um2:.4f}"})
    causes = []
    try:
        cells.update(oxide_cells(oxide.result()))
    except Failed as error:
        cells.update(dict.fromkeys(OXIDE, "failed"))
        causes.append(f"stress: {error}")

    # An open port's source feeds nothing in the cell
    drawn = [name for name in ("VDDH", "VDDL") if name not in KIT.get(cell, {}).get("open", ())]
    try:
        statics = {False: low.result(), True: high.result()}
        for state in (False, True):
            for name in drawn:
                current = statics[state].get(name)
                cells[f"leak_a{int(state)}_{name.lower()}_pa"] = "" if current is None else f"{current * 1e12:.2f}"
        for direction, value in trips.result().items():
            cells[f"trip_{direction}_v"] = "no crossing" if value is None else f"{value:.4f}"
        found = edges(cell, entry, corner, transient.result(), statics)
    except Failed as error:
        causes.insert(0, str(error))
        found = None
    if causes:
        # The table names files inside the project only
        return dict(cells, status="failed", cause="; ".join(causes).replace(f"{REPO}/", ""))

    for edge in ("rise", "fall"):
        cells[f"{edge}_ns"] = f"{found[edge]['delay'] * 1e9:.4f}"
        for name in drawn:
            energy = found[edge]["energy"].get(name)
            cells[f"e_{name[-1].lower()}_{edge}_fj"] = "" if energy is None else f"{energy * 1e15:.2f}"
    if entry["supplies"] == ["VDDH", "VDDL"] and entry["inputs"]["A"] == "VDDL":
        vddl_energy = sum(found[edge]["energy"]["VDDL"] for edge in ("rise", "fall"))
        vddh_energy = sum(found[edge]["energy"]["VDDH"] for edge in ("rise", "fall"))
        cells["e_l_over_e_h"] = f"{vddl_energy / vddh_energy:.4f}"
    return cells


def not_built(cell, corner):
    if (REPO / "cells" / f"{cell}.spice").is_file():
        raise Failed(f"{cell} has a schematic now: give it a bench entry")
    return blank(cell, corner, "not built")


def area(cell, lef=LEF):
    if cell in KIT:
        found = kit_area(kit_lef(KIT[cell]["library"]), kit_cell(cell))
        return found if isinstance(found, str) else round(found * KIT[cell].get("stages", 1), 6)
    return characterise.areas(lef, [cell])[cell]


def write(rows, path=RESULTS):
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    with open(path, "w", newline="") as file:
        file.write("# generated by study/rivals.py: the level shifters against the kit's LevelUp, LevelDown and inv_1 on "
                   "one bench, 10 fF on Y and a 60 ps input slew; thin-oxide stress from benches/stress.py\n")
        out = csv.DictWriter(file, COLUMNS)
        out.writeheader()
        out.writerows(rows)


def main(argv=None):
    parser = argparse.ArgumentParser(description="the level shifters against the kit's level shifters and inverter")
    parser.add_argument("--runs", type=Path, default=RUNS)
    parser.add_argument("--out", type=Path, default=RESULTS)
    parser.add_argument("--jobs", type=int, default=os.cpu_count())
    args = parser.parse_args(argv)

    started = time.time()
    try:
        corners = kit.corners()
        entries = OURS + tuple(KIT)
        areas = {cell: area(cell) for cell in entries}
        os.environ.update(kit.environment(args.runs / "spiceinit"))
        plans = {(cell, name): plan(cell, corner, args.runs) for name, corner in corners.items() for cell in entries}
        count = 5 * len(plans)
        with ThreadPoolExecutor(max(1, args.jobs)) as pool:
            runs = {(cell, name): (pool.submit(characterise.static, statics[0]), pool.submit(characterise.static, statics[1]),
                          pool.submit(characterise.point, transient), pool.submit(trip, cell, entry, transient),
                          pool.submit(oxide_stress, oxide))
                    for (cell, name), (entry, statics, transient, oxide) in plans.items()}
            rows = [row(cell, corners[name], plans[cell, name][0], runs[cell, name], areas[cell])
                    for cell, name in plans]
        rows += [not_built(cell, corner) for corner in corners.values() for cell in NOT_BUILT]
        write(rows, args.out)
    except Failed as error:
        print(f"rivals: {error}", file=sys.stderr)
        return 2
    print(f"rivals: {args.out}, {len(rows)} rows, {count} runs on {args.jobs} workers in {time.time() - started:.0f} s")
    failed = [cells for cells in rows if cells["status"] == "failed"]
    for cells in failed:
        print(f"rivals: {cells['entry']} at {cells['corner']} failed: {cells['cause']}", file=sys.stderr)
    return 2 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
