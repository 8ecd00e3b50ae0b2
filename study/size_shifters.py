#!/usr/bin/env python3
import argparse
import csv
import math
import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import kit

REPO = kit.REPO
BENCH = REPO / "benches" / "vddl_min.py"
RUNS = REPO / "build" / "study" / "sizing"
RESULTS = REPO / "study" / "results"
CELLS = ("ls_lh_cc_x1", "ls_lh_cr_x1")
RATIOS = tuple(range(4, 13))
SPARE = 0.020
# An NMOS finger of the row takes its source contact below the VDDL band and its drain contact above
# it, so it is at least 1.08 um wide; NW.d1 under the VDDH NWell band stops it at 1.76 um.
FINGER_UM = (1.08, 1.76)
NO_FLIP = "no flip"


def devices(text):
    found = {}
    for line in re.sub(r"\n\+", " ", text).splitlines():
        words = line.split()
        if words and words[0][0] in "Xx":
            sizes = dict(word.lower().split("=", 1) for word in words if "=" in word)
            found[words[0][1:].lower()] = {"model": next(w for w in words[1:] if "=" not in w and w.startswith("sg13_")),
                                          "w": um(sizes["w"]), "l": um(sizes["l"]), "ng": int(sizes.get("ng", 1))}
    return found


def um(text):
    value = re.fullmatch(r"([0-9.]+)u", text)
    if not value:
        raise SystemExit(f"size {text} is not written in um")
    return float(value[1])


def ratio(text):
    parts = devices(text)
    try:
        left = (parts["m2"]["w"] / parts["m2"]["l"]) / (parts["m1"]["w"] / parts["m1"]["l"])
        right = (parts["m4"]["w"] / parts["m4"]["l"]) / (parts["m3"]["w"] / parts["m3"]["l"])
    except KeyError as missing:
        raise SystemExit(f"the schematic has no device {missing}")
    if not math.isclose(left, right, rel_tol=1e-9):
        raise SystemExit(f"m2/m1 is {left:.4g} and m4/m3 is {right:.4g}")
    return left


def fingers(width_um):
    return math.ceil(round(width_um / FINGER_UM[1], 6))


# Whether the row can draw a device of this width in this many equal fingers on the 5 nm grid.
def drawable(width_um, count):
    finger = width_um / count
    on_grid = math.isclose(finger * 200, round(finger * 200), abs_tol=1e-6)
    return FINGER_UM[0] - 1e-9 <= finger <= FINGER_UM[1] + 1e-9 and on_grid


def variant(text, r, inverter="hv"):
    parts = devices(text)
    width = round(r * parts["m1"]["w"] / parts["m1"]["l"] * parts["m2"]["l"], 3)
    count = fingers(width)

    def resize(line):
        name = line.split()[0][1:].lower() if line.strip() and line[0] in "Xx" else ""
        if name in ("m2", "m4"):
            line = re.sub(r"\bw=\S+", f"w={width:.3f}u", line)
            line = re.sub(r"\bng=\S+", f"ng={count}", line)
        if name.startswith("in_") and inverter == "lv":
            line = line.replace("sg13_hv_", "sg13_lv_")
            line = re.sub(r"\bl=\S+", "l=0.13u", line)
        return line

    return "\n".join(map(resize, text.splitlines())) + "\n", width, count


# A cell that does not flip at some corner has no worst value: it fails every row.
def worst(values):
    if any(value == NO_FLIP for value in values):
        return NO_FLIP
    return max(values)


def meets(value, row_max, spare=SPARE):
    return value != NO_FLIP and value <= row_max - spare + 1e-12


def choose(by_ratio, row_max, spare=SPARE):
    """by_ratio: {R: (worst VDDL_min, m2 fingers, drawable)}. The least drawable R that meets the row
    with spare sets the finger count; the largest drawable R that meets at that count is taken, as its
    wider fingers cost no area."""
    meeting = sorted(r for r, (value, _, fits) in by_ratio.items() if fits and meets(value, row_max, spare))
    if not meeting:
        return None, None
    least = meeting[0]
    chosen = max(r for r in meeting if by_ratio[r][1] == by_ratio[least][1])
    return least, chosen


def run_one(job):
    cell, inverter, r, netlist_text, corner, folder = job
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "netlist.spice").write_text(netlist_text)
    (folder / "header.spice").write_text(kit.header(corner))
    env = kit.environment(folder / "spiceinit")
    done = subprocess.run([sys.executable, str(BENCH), cell, "--header", "header.spice", "--netlist", "netlist.spice",
                           "--dir", "points"], cwd=folder, env=env, capture_output=True, text=True)
    if done.returncode != 0:
        raise SystemExit(f"{folder}: {done.stderr.strip() or done.stdout.strip()}")
    printed = dict(re.findall(r"(?m)^(\w+) = (\S+)$", done.stdout))
    if printed.get("flips_at_top") == "0" and "vddl_min" not in printed:
        return NO_FLIP
    if printed.get("flips_at_top") != "1" or "vddl_min" not in printed:
        raise SystemExit(f"{folder}: the bench printed {done.stdout.strip()!r}")
    return float(printed["vddl_min"])


def main(argv=None):
    parser = argparse.ArgumentParser(description="VDDL_min of the up-shifters' schematics against R, at every locked corner")
    parser.add_argument("--cells", nargs="+", default=list(CELLS))
    parser.add_argument("--ratios", nargs="+", type=int, default=list(RATIOS))
    parser.add_argument("--jobs", type=int, default=os.cpu_count())
    parser.add_argument("--results", type=Path, default=RESULTS)
    args = parser.parse_args(argv)

    corners = kit.corners()
    rows = kit.rows()
    jobs, keys, drawn = [], [], {}
    for cell in args.cells:
        text = (REPO / "cells" / f"{cell}.spice").read_text()
        drawn[cell] = ratio(text)
        plan = [("hv", r) for r in args.ratios] + [("lv", round(drawn[cell]))]
        for inverter, r in plan:
            netlist, width, count = variant(text, r, inverter)
            for name, corner in corners.items():
                folder = RUNS / f"{cell}_r{r:02d}_{inverter}" / name
                jobs.append((cell, inverter, r, netlist, corner, folder))
                keys.append((cell, inverter, r, width, count, name))

    with ThreadPoolExecutor(max(1, args.jobs)) as pool:
        found = list(pool.map(run_one, jobs))

    args.results.mkdir(parents=True, exist_ok=True)
    sweep = args.results / "sizing.csv"
    with open(sweep, "w", newline="") as file:
        file.write("# generated by study/size_shifters.py: VDDL_min of each schematic variant (V), benches/vddl_min.py\n")
        out = csv.writer(file)
        out.writerow(["cell", "inverter", "ratio", "m2_w_um", "m2_fingers", "drawable", "corner", "vddl_min_v"])
        for (cell, inverter, r, width, count, name), value in zip(keys, found):
            out.writerow([cell, inverter, r, f"{width:.3f}", count, "yes" if drawable(width, count) else "no", name,
                          value if value == NO_FLIP else f"{value:.4f}"])

    choice = args.results / "sizing_choice.csv"
    with open(choice, "w", newline="") as file:
        file.write("# generated by study/size_shifters.py: the ratio chosen for each cell from sizing.csv\n")
        out = csv.writer(file)
        out.writerow(["cell", "row_max_v", "spare_v", "least_ratio", "chosen_ratio", "worst_vddl_min_v", "schematic_ratio"])
        for cell in args.cells:
            by_ratio = {}
            for (owner, inverter, r, width, count, _), value in zip(keys, found):
                if owner == cell and inverter == "hv":
                    by_ratio.setdefault(r, ([], count, drawable(width, count)))[0].append(value)
            by_ratio = {r: (worst(values), count, fits) for r, (values, count, fits) in by_ratio.items()}
            row = rows[f"vddl_min_{cell}.vddl_min"]
            least, chosen = choose(by_ratio, row["max"])
            shown = by_ratio[chosen][0] if chosen else NO_FLIP
            out.writerow([cell, row["max"], SPARE, least or "none", chosen or "none",
                          shown if shown == NO_FLIP else f"{shown:.4f}", f"{drawn[cell]:.4g}"])
            print(f"{cell}: least R {least}, chosen R {chosen}, worst VDDL_min {shown}, schematic R {drawn[cell]:.4g}")
    print(f"wrote {sweep.relative_to(REPO)} and {choice.relative_to(REPO)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
