#!/usr/bin/env python3
import argparse
import csv
import itertools
import math
import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import kit

REPO = kit.REPO
RUNS = REPO / "build" / "study" / "sizing"
RESULTS = REPO / "study" / "results"
DRCELLS = REPO / "target" / "release" / "drcells"
SPARE_V = 0.020
SPARE_DELAY = 0.10
NO_FLIP = "no flip"
NO_EDGE = "no edge"
TYP = "typ_1p20V_3p30V_25C"

# m2 and m4 stay equal, in the schematic's finger count, so that they share one Activ; the pull-ups,
# and in ls_lh_cr_x1 the series devices, are free on each side of the latch.
PULL_DOWNS = (2.20, 2.40, 2.70, 3.00, 3.30, 3.50, 4.20, 4.80, 5.10)
GRID = {
    "ls_lh_cc_x1": {"m1": (0.30, 0.40, 0.50, 0.60), "m3": (0.30, 0.40)},
    "ls_lh_cr_x1": {"m1": (0.30, 0.45), "m3": (0.30,), "m5": (0.30, 0.45, 0.60, 0.80), "m6": (0.30, 0.45, 0.60)},
}
FREE = ("m2", "m1", "m3", "m5", "m6")

# The thick-oxide input inverter the cells had before, kept as one reference variant a cell; it is
# measured on its schematic, since the generators now draw the thin one only
THICK = {"in_n": ("sg13_hv_nmos", 1.08, 0.45), "in_p": ("sg13_hv_pmos", 0.40, 0.40)}


edges = kit.bench("edges")
vddl_min = kit.bench("vddl_min")
supply_states = kit.bench("supply_states")

# Each locked figure the rule can weigh, by the short name the sweeps keep it under
WEIGHED = {"vddl_min": "vddl_min", "worst_edge_ns": "worst", "vddh_energy_fj": "energy",
           "vddl_off_i_vddh": "vddl_off", "ramp_a1_charge_vddh": "ramp"}


# SCHEMATICS

def devices(text):
    found = {}
    for line in re.sub(r"\n\+", " ", text).splitlines():
        words = line.split()
        if words and words[0][0] in "Xx":
            sizes = dict(word.lower().split("=", 1) for word in words if "=" in word)
            model = [w for w in words[1:] if "=" not in w and w.startswith("sg13_")]
            if len(model) != 1 or not {"w", "l"} <= set(sizes):
                raise SystemExit(f"cannot read the device line {line.strip()!r}")
            found[words[0][1:].lower()] = {"model": model[0], "w": um(sizes["w"]), "l": um(sizes["l"]),
                                          "ng": int(sizes.get("ng", 1))}
    return found


def um(text):
    value = re.fullmatch(r"([0-9.]+)u", text)
    if not value:
        raise SystemExit(f"size {text} is not written in um")
    return float(value[1])


def resized(text, sizes, thick=False):
    """The schematic with each device of `sizes` at that width (m4 follows m2, k2 k1), and with the thick
    input inverter where asked."""
    wanted = dict(sizes)
    if "m2" in wanted:
        wanted["m4"] = wanted["m2"]
    if "k1" in wanted:
        wanted["k2"] = wanted["k1"]
    parts = devices(text)
    missing = set(wanted) - set(parts)
    if missing:
        raise SystemExit(f"the schematic has no device {', '.join(sorted(missing))}")

    def edit(line):
        name = line.split()[0][1:].lower() if line.strip() and line[0] in "Xx" else ""
        if name in wanted:
            line = re.sub(r"\bw=\S+", f"w={wanted[name]:.3f}u", line)
        if thick and name in THICK:
            model, w, l = THICK[name]
            line = re.sub(r"\bsg13_lv_[np]mos\b", model, line)
            line = re.sub(r"\bw=\S+", f"w={w:.2f}u", line)
            line = re.sub(r"\bl=\S+", f"l={l:.2f}u", line)
        return line

    return "\n".join(map(edit, text.splitlines())) + "\n"


def ratios(parts):
    def wl(name):
        return parts[name]["w"] / parts[name]["l"]
    return wl("m2") / wl("m1"), wl("m4") / wl("m3")


# VARIANTS

def variants(cell, base):
    grid = dict(GRID[cell], m2=PULL_DOWNS)
    names = [name for name in FREE if name in grid]
    found = [dict(zip(names, values)) for values in itertools.product(*(grid[name] for name in names))]
    chosen = {name: part["w"] for name, part in devices(base).items() if name in names}
    return found, chosen


def label(sizes, thick=False):
    text = "_".join(f"{name}w{round(sizes[name] * 100):03d}" for name in FREE if name in sizes)
    return text + ("_hv" if thick else "")


def drawn_area(cell, text, folder):
    """The cell's area in um2 as the generator draws this schematic, or None where it cannot."""
    folder.mkdir(parents=True, exist_ok=True)
    (folder / f"{cell}.spice").write_text(text)
    done = subprocess.run([str(DRCELLS), "lef", cell, "--cells", str(folder), "--out", str(folder)],
                          cwd=REPO, capture_output=True, text=True)
    if done.returncode != 0:
        return None
    return lef_area(folder / f"{cell}.lef")


def lef_area(path):
    size = re.search(r"^\s*SIZE\s+(\S+)\s+BY\s+(\S+)\s*;", Path(path).read_text(), re.M)
    if not size:
        raise SystemExit(f"{path}: no SIZE")
    return float(size[1]) * float(size[2])


# MEASURES

def benches(cell, header, netlist, folder):
    """Both benches on one netlist at the corner of its header: VDDL_min, the edges, each supply's
    energy of one cycle."""
    try:
        found = edges.measure(cell, header, netlist, folder / "edges")
        least = vddl_min.vddl_min(cell, header, netlist, folder / "vddl_min")
    except (edges.Failed, vddl_min.Failed) as error:
        raise SystemExit(f"{folder}: {error}")
    return {"vddl_min": NO_FLIP if least is None else least,
            "rise": found.get("rise_ns", NO_EDGE), "fall": found.get("fall_ns", NO_EDGE),
            "worst": found.get("worst_edge_ns", NO_EDGE), "energy": found["vddh_energy_fj"],
            "energy_l": found["vddl_energy_fj"]}


def states(cell, header, netlist, folder):
    """The supply-states bench on one netlist: VDDL-off current, ramp charge and leakage, each the
    worse of its two held outputs or input states."""
    try:
        found = supply_states.measure(cell, header, netlist, folder / "supply_states")
    except supply_states.Failed as error:
        raise SystemExit(f"{folder}: {error}")
    return {"vddl_off": found["vddl_off_i_vddh"], "ramp": found["ramp_a1_charge_vddh"], "leak": found["leak_worst_w"]}


def measure(job):
    cell, name, netlist, corner, folder = job
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "netlist.spice").write_text(netlist)
    (folder / "header.spice").write_text(kit.header(corner))
    return benches(cell, folder / "header.spice", folder / "netlist.spice", folder)


# CHOICE

def gating_rows(cell, limits_rows, corner_names, weighed=("vddl_min", "worst")):
    """(row name, figure, limit, spare, corners, stretch) for the cell's locked rows of the figures
    weighed; VDDL_min keeps SPARE_V, the others SPARE_DELAY of their bound."""
    found = []
    for row in limits_rows.values():
        bench_name, figure = row["figure"].split(".", 1)
        if not bench_name.endswith(f"_{cell}") or WEIGHED.get(figure) not in weighed:
            continue
        spare = (SPARE_V, 0.0) if figure == "vddl_min" else (0.0, SPARE_DELAY)
        found.append((row["name"], WEIGHED[figure], row["max"], spare,
                      tuple(row.get("corners", corner_names)), bool(row.get("stretch", False))))
    if not found:
        raise SystemExit(f"the locked limits hold no row for {cell}")
    return found


def margin(value, limit, spare):
    """How far a figure lies inside its row less the spare, as a share of the limit; no figure is
    the worst margin there is."""
    if not isinstance(value, float):
        return -math.inf
    absolute, relative = spare
    return (limit * (1 - relative) - absolute - value) / limit


def least_margin(figures, rows):
    """figures: {corner: {figure: value}}. The least margin over the gating rows and their corners,
    with the (row, corner) that sets it."""
    worst = (math.inf, None)
    for name, figure, limit, spare, corners, stretch in rows:
        if stretch:
            continue
        for corner in corners:
            if corner not in figures:
                raise SystemExit(f"no figures at {corner}")
            worst = min(worst, (margin(figures[corner][figure], limit, spare), f"{name} at {corner}"),
                        key=lambda pair: pair[0])
    return worst


def choose(candidates):
    """candidates: [(label, area, energy at typ, least margin)]. Among those with no negative margin,
    the least area, then the least energy; where none qualifies, the largest least margin. Ties go to
    the label, so that the choice does not hang on the order."""
    if not candidates:
        raise SystemExit("no drawn variant to choose from")
    meeting = [c for c in candidates if c[3] >= 0]
    if meeting:
        return min(meeting, key=lambda c: (c[1], c[2], c[0])), True
    return max(candidates, key=lambda c: (c[3], c[0])), False


# RESULTS

COLUMNS = ["cell", "variant", "inverter", *(f"{name}_w_um" for name in FREE), "r_left", "r_right",
           "area_um2", "corner", "vddl_min_v", "rise_ns", "fall_ns", "worst_edge_ns", "vddh_energy_fj"]


def shown(value, digits):
    return value if isinstance(value, str) else f"{value:.{digits}f}"


def read_sweep(path):
    return kit.table(path, "study/size_shifters.py", "a sizing table", COLUMNS)


def main(argv=None):
    parser = argparse.ArgumentParser(description="size the up-shifters' schematics by every locked row")
    parser.add_argument("--cells", nargs="+", default=list(GRID))
    parser.add_argument("--jobs", type=int, default=os.cpu_count())
    parser.add_argument("--results", type=Path, default=RESULTS)
    args = parser.parse_args(argv)
    if not DRCELLS.is_file():
        raise SystemExit(f"{DRCELLS} is missing: run `cargo build --release`")

    corners = kit.corners()
    limits_rows = {row["name"]: row for row in kit.limits().get("spec", [])}
    os.environ.update(kit.environment(RUNS / "spiceinit"))

    plan = []
    for cell in args.cells:
        base = (REPO / "cells" / f"{cell}.spice").read_text()
        found, chosen = variants(cell, base)
        for sizes, thick in [(sizes, False) for sizes in found] + [(chosen, True)]:
            name = label(sizes, thick)
            text = resized(base, sizes, thick)
            area = drawn_area(cell, text, RUNS / cell / name / "drawn")
            plan.append((cell, name, sizes, thick, text, area))

    jobs = [(cell, name, text, corner, RUNS / cell / name / corner_name)
            for cell, name, sizes, thick, text, area in plan if area is not None or thick
            for corner_name, corner in corners.items()]
    with ThreadPoolExecutor(max(1, args.jobs)) as pool:
        measured = dict(zip(((job[0], job[1], job[4].name) for job in jobs), pool.map(measure, jobs)))
    print(f"{len(jobs)} measured points; the row cannot draw {sum(1 for p in plan if p[5] is None and not p[3])} variants")

    args.results.mkdir(parents=True, exist_ok=True)
    with open(args.results / "sizing.csv", "w", newline="") as file:
        file.write("# generated by study/size_shifters.py: each schematic variant at each locked corner, "
                   "benches/vddl_min.py and benches/edges.py\n")
        out = csv.writer(file)
        out.writerow(COLUMNS)
        for cell, name, sizes, thick, text, area in plan:
            r_left, r_right = ratios(devices(text))
            head = [cell, name, "hv" if thick else "lv", *(f"{sizes[n]:.2f}" if n in sizes else "" for n in FREE),
                    f"{r_left:.3f}", f"{r_right:.3f}"]
            if area is None and not thick:
                out.writerow(head + ["not drawn", "", "", "", "", "", ""])
                continue
            for corner_name in corners:
                f = measured[(cell, name, corner_name)]
                out.writerow(head + ["not drawn" if area is None else f"{area:.4f}", corner_name,
                                     shown(f["vddl_min"], 4), shown(f["rise"], 4), shown(f["fall"], 4),
                                     shown(f["worst"], 4), f"{f['energy']:.2f}"])

    with open(args.results / "sizing_choice.csv", "w", newline="") as file:
        file.write("# generated by study/size_shifters.py: the variant chosen for each cell from sizing.csv\n")
        out = csv.writer(file)
        out.writerow(["cell", "variant", *(f"{name}_w_um" for name in FREE), "area_um2", "vddh_energy_typ_fj",
                      "least_margin", "set_by", "qualifies"])
        for cell in args.cells:
            rows = gating_rows(cell, limits_rows, tuple(corners))
            candidates, sizes_of = [], {}
            for c, name, sizes, thick, text, area in plan:
                if c != cell or thick or area is None:
                    continue
                figures = {corner: {"vddl_min": measured[(cell, name, corner)]["vddl_min"],
                                    "worst": measured[(cell, name, corner)]["worst"]} for corner in corners}
                least, where = least_margin(figures, rows)
                candidates.append((name, area, measured[(cell, name, TYP)]["energy"], least, where))
                sizes_of[name] = sizes
            best, qualifies = choose([c[:4] for c in candidates])
            where = next(c[4] for c in candidates if c[0] == best[0])
            sizes = sizes_of[best[0]]
            out.writerow([cell, best[0], *(f"{sizes[n]:.2f}" if n in sizes else "" for n in FREE), f"{best[1]:.4f}",
                          f"{best[2]:.2f}", f"{best[3]:.4f}", where, "yes" if qualifies else "no"])
            print(f"{cell}: {best[0]}, area {best[1]:.4f} um2, VDDH energy at typ {best[2]:.2f} fJ, "
                  f"least margin {best[3]:.4f} ({where}), {'qualifies' if qualifies else 'NO variant qualifies'}")
    print(f"wrote {args.results / 'sizing.csv'} and {args.results / 'sizing_choice.csv'}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
