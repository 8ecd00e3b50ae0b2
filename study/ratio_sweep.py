#!/usr/bin/env python3
import argparse
import csv
import itertools
import json
import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import kit
import size_shifters as sizing

mismatch = kit.bench("mismatch")

REPO = kit.REPO
RUNS = REPO / "build" / "study" / "ratio"
RESULTS = REPO / "study" / "results"
CONFIG = REPO / "signoff" / "study.toml"
# The keepers hold the latch's low node, so a flip needs m2 to beat m1 outright: the cells at R = 11
# and 9 with keepers miss their VDDL_min rows at sf, so the sweep starts at R = 10; wider pull-ups
# only draw more charge on the ramp
RATIOS = tuple(range(10, 17))
CELLS = ("ls_lh_cc_x1", "ls_lh_cr_x1", "ls_lh_cc_x4")
PAPER_RATIO = 5
TYP = "typ_1p20V_3p30V_25C"

# Around each cell's chosen sizes: the pull-ups m1 = m3, and in ls_lh_cr_x1 the series m5 (m6 as chosen)
PULL_UPS_UM = (0.30,)
SERIES_UM = (0.30, 0.45, 0.60)
KEEPERS_UM = (0.30, 0.50)
OUTPUT_P_UM = (0.94, 0.40, 0.30)
# Longer pull-ups in ls_lh_cc_x1, (m1, m3) in um: m1's current sets the ramp charge and m1 alone pulls Q_N
# up on the falling edge, so the ramp row and the typ delay row pull m1's length apart; a longer m3 gives
# VDDL_min spare. Only near the top of R, where VDDL_min leaves room for them
BASE_LENGTH_UM = 0.45
LENGTHS_UM = {"ls_lh_cc_x1": ((0.75, 0.80), (0.80, 0.65), (0.80, 0.80), (0.85, 0.80), (0.90, 0.80))}
LONG_RATIOS = (14, 15, 16)
LONG_KEEPERS_UM = (0.30,)
LONG_OUTPUT_P_UM = (0.40, 0.30)
# ls_lh_cc_x4's own variants: its output stage as drawn, and m1 alone longer, since its slow edge is
# the rise, after m3 pulls Q up
OWN_GRID = {"ls_lh_cc_x4": {"ratios": (12, 13, 14, 15, 16),
                            "lengths": (None, (0.70, 0.45), (0.85, 0.45), (1.00, 0.45), (0.85, 0.65))}}
# The output NMOS, jointly with m1's length: a narrower one loads Q_N less and cuts the output stage's
# crowbar current while Q_N rises, but pulls Y down more slowly. ls_lh_cc_x4's latch sees its small
# inverter, so there the small NMOS is swept, and its four-finger NMOS at two widths. Widths are whole
# devices. Each block is a product of its ratios, (m1, m3) lengths and NMOS widths; a schematic probe
# of ls_lh_cc_x1 put the ramp row's knee against typ delay at R = 16 to 17 with m3 at 0.45 um. The
# last block of ls_lh_cc_x1 steps m1 by 10 nm at the chosen R and NMOS, where the ramp and energy rows
# leave a window of a few tens of nm
OUTPUT_N_UM = (0.30, 0.50, 0.65, 0.80, 1.08)
JOINT = {
    "ls_lh_cc_x1": {"output_p": 0.30, "series": None, "blocks": (
        {"ratios": (16, 17), "lengths": ((0.70, 0.45), (0.75, 0.45), (0.80, 0.45), (0.85, 0.45), (0.90, 0.45)),
         "output_n": OUTPUT_N_UM, "middle_n": (None,)},
        {"ratios": (16, 17), "lengths": ((0.80, 0.55), (0.85, 0.55)), "output_n": (0.50, 0.65), "middle_n": (None,)},
        {"ratios": (14,), "lengths": ((0.85, 0.80),), "output_n": OUTPUT_N_UM, "middle_n": (None,)},
        {"ratios": (17,), "lengths": ((0.76, 0.45), (0.77, 0.45), (0.78, 0.45)), "output_n": (0.65,),
         "middle_n": (None,)})},
    "ls_lh_cr_x1": {"output_p": 0.30, "series": 0.30, "blocks": (
        {"ratios": (11, 12, 13, 14), "lengths": (None,), "output_n": OUTPUT_N_UM, "middle_n": (None,)},
        {"ratios": (12, 13), "lengths": ((0.60, 0.45), (0.75, 0.45), (0.90, 0.45)), "output_n": (0.50, 0.65),
         "middle_n": (None,)})},
    "ls_lh_cc_x4": {"output_p": 3.76, "series": None, "blocks": (
        {"ratios": (15, 16, 17), "lengths": ((0.70, 0.45), (0.85, 0.45)), "output_n": (4.32,), "middle_n": OUTPUT_N_UM},
        {"ratios": (16, 17), "lengths": ((0.85, 0.45),), "output_n": (3.20,), "middle_n": (0.50, 0.80)})},
}
GRIDS = ("all", "joint")
# Each variant flips, or not, in every seeded mismatch sample at its vddl_min row's bound at sf
MISMATCH_PROCESS = "sf"
# (output NMOS, small NMOS) as every variant before the joint grid drew them
EARLIER_N_UM = {"ls_lh_cc_x1": (1.08, None), "ls_lh_cr_x1": (1.08, None), "ls_lh_cc_x4": (4.32, 1.08)}
WEIGHED = ("vddl_min", "worst", "energy", "vddl_off", "ramp")
FINGER_UM = (1.08, 1.76)
MOST_FINGERS = 3


def fingers(width):
    """(count, width): the fewest fingers, up to three, in which the row draws m2 near this width,
    each finger rounded to the 5 nm grid; None where no count fits."""
    for count in range(1, MOST_FINGERS + 1):
        finger = round(width / count / 0.005) * 0.005
        if FINGER_UM[0] - 1e-9 <= finger <= FINGER_UM[1] + 1e-9:
            return count, round(finger * count, 3)
    return None


def variant_name(cell, r, pull_up, keeper, output_p, series=None, lengths=None, output_n=None, middle_n=None):
    name = f"{cell}_r{r:02d}_p{round(pull_up * 100):03d}_k{round(keeper * 100):03d}_o{round(output_p * 100):03d}"
    name += f"_s{round(series * 100):03d}" if series is not None else ""
    name += f"_l{round(lengths[0] * 100):03d}x{round(lengths[1] * 100):03d}" if lengths else ""
    name += f"_n{round(output_n * 100):03d}" if output_n is not None else ""
    return name + (f"_m{round(middle_n * 100):03d}" if middle_n is not None else "")


def joint(cell):
    """(R, pull-up, keeper, output PMOS, series, lengths, output NMOS, small NMOS) of the cell's joint grid
    over its output NMOS and m1's length."""
    grid = JOINT[cell]
    return [(r, PULL_UPS_UM[0], LONG_KEEPERS_UM[0], grid["output_p"], grid["series"], lengths, output_n, middle_n)
            for block in grid["blocks"]
            for lengths, output_n, middle_n in itertools.product(block["lengths"], block["output_n"], block["middle_n"])
            for r in block["ratios"]]


def variants(cell, base, grid_name="all"):
    """(name, R, sizes) for every R and the widths around the chosen ones; sizes are None where no
    finger count fits m2. R is m2's W/L over a pull-up of BASE_LENGTH_UM: a longer pull-up keeps m2 and
    weakens itself by its length. The earlier grids draw the output NMOS, and ls_lh_cc_x4's small NMOS,
    at the widths they had then: 1.08 um a finger."""
    parts = sizing.devices(base)
    series = SERIES_UM if "m5" in parts else (None,)
    grid = []
    if grid_name == "all" and cell in OWN_GRID:
        own_grid = OWN_GRID[cell]
        grid = [(r, pull_up, keeper, parts["out_p"]["w"], None, lengths, None, None)
                for lengths, pull_up, keeper in itertools.product(own_grid["lengths"], PULL_UPS_UM, LONG_KEEPERS_UM)
                for r in own_grid["ratios"]]
    elif grid_name == "all":
        grid = [(r, pull_up, keeper, output_p, width, None, None, None)
                for pull_up, keeper, output_p, width in itertools.product(PULL_UPS_UM, KEEPERS_UM, OUTPUT_P_UM, series)
                for r in RATIOS]
        grid += [(r, pull_up, keeper, output_p, width, lengths, None, None)
                 for lengths, pull_up, keeper, output_p, width in itertools.product(
                     LENGTHS_UM.get(cell, ()), PULL_UPS_UM, LONG_KEEPERS_UM, LONG_OUTPUT_P_UM, series)
                 for r in LONG_RATIOS]
    grid += joint(cell)
    found, seen = [], set()
    for r, pull_up, keeper, output_p, width, lengths, output_n, middle_n in grid:
        drawn = fingers(pull_up * r * parts["m2"]["l"] / BASE_LENGTH_UM)
        sizes = None if drawn is None else {"m2": drawn[1], "m1": pull_up, "m3": pull_up, "k1": keeper,
                                            "out_p": output_p, "ng": drawn[0],
                                            "m1_l": (lengths or (BASE_LENGTH_UM,))[0],
                                            "m3_l": (lengths or (None, BASE_LENGTH_UM))[1],
                                            "out_n": EARLIER_N_UM[cell][0] if output_n is None else output_n}
        if sizes and width is not None:
            sizes["m5"] = width
        if sizes and "mid_n" in parts:
            sizes["mid_n"] = EARLIER_N_UM[cell][1] if middle_n is None else middle_n
        name = variant_name(cell, r, pull_up, keeper, output_p, width, lengths, *named_n(cell, output_n, middle_n))
        if name not in seen:
            seen.add(name)
            found.append((name, r, sizes))
    own = {"m2": parts["m2"]["w"], "m1": parts["m1"]["w"], "m3": parts["m3"]["w"], "k1": parts["k1"]["w"],
           "out_p": parts["out_p"]["w"], "ng": parts["m2"]["ng"], "m1_l": parts["m1"]["l"], "m3_l": parts["m3"]["l"],
           "out_n": parts["out_n"]["w"]}
    for device in ("m5", "mid_n"):
        if device in parts:
            own[device] = parts[device]["w"]
    found.append((f"{cell}_schematic", round(ratio_of(base) * BASE_LENGTH_UM / parts["m1"]["l"]), own))
    return found


def named_n(cell, output_n, middle_n):
    """The NMOS widths a variant's name carries: none where they are the earlier grids' own, so that
    those variants keep their names."""
    earlier = EARLIER_N_UM[cell]
    return (None if output_n in (None, earlier[0]) else output_n,
            None if middle_n in (None, earlier[1]) else middle_n)


def schematic(base, cell, name, sizes):
    text = sizing.resized(base, {k: v for k, v in sizes.items() if k not in ("ng", "m1_l", "m3_l")})
    for device in ("m2", "m4"):
        text = re.sub(rf"(?m)^(X{device}\s.*\bng=)\S+", rf"\g<1>{sizes['ng']}", text)
    for device in ("m1", "m3"):
        text = re.sub(rf"(?m)^(X{device}\s.*\bl=)\S+", rf"\g<1>{sizes[device + '_l']:.3f}u", text)
    return re.sub(rf"\b{cell}\b", name, text)


def ratio_of(text):
    parts = sizing.devices(text)
    return (parts["m2"]["w"] / parts["m2"]["l"]) / (parts["m1"]["w"] / parts["m1"]["l"])


def config(names):
    lines = ["# generated by study/ratio_sweep.py: the ratio sweep's variants, drawn under build/study/ratio/",
             'kind = "cells"', 'kit = "ihp-sg13g2"', "", "[library]",
             "cells = [" + ", ".join(f'"{n}"' for n in names) + ', "hv_tap"]',
             'layout = "build/study/ratio/gds/{cell}.gds"', 'schematic = "build/study/ratio/cells/{cell}.spice"',
             'lef = ["build/study/ratio/lef/{cell}.lef", "lef/deltarail_site.lef"]', 'tap = "hv_tap"', "",
             "[[cell]]", 'name = "hv_tap"', 'layout = "build/gds/hv_tap.gds"', 'schematic = "cells/hv_tap.spice"',
             'lef = ["lef/hv_tap.lef", "lef/deltarail_site.lef"]', ""]
    return "\n".join(lines)


def draw(cell, name, text, runs=RUNS):
    source = runs / "source" / name
    source.mkdir(parents=True, exist_ok=True)
    (source / f"{cell}.spice").write_text(re.sub(rf"\b{name}\b", cell, text))
    for view, folder in (("gds", "gds"), ("lef", "lef")):
        done = subprocess.run([str(sizing.DRCELLS), view, cell, "--cells", str(source), "--as", name,
                               "--out", str(runs / folder)], cwd=REPO, capture_output=True, text=True)
        if done.returncode != 0:
            return done.stderr.strip()
    (runs / "cells").mkdir(parents=True, exist_ok=True)
    (runs / "cells" / f"{name}.spice").write_text(text)
    return None


def checked(names):
    """Each variant's failing drc, lvs or pex items, from one signoff run over all of them."""
    subprocess.run(["signoff", "run", str(CONFIG.relative_to(REPO)), "--only", "drc,lvs,pex"], cwd=REPO,
                   capture_output=True, text=True)
    report = REPO / "build" / "signoff" / "study" / "report.json"
    if not report.is_file():
        raise SystemExit(f"signoff wrote no {report}")
    checks = json.loads(report.read_text())["checks"]
    failing = {name: [] for name in names}
    for check in ("drc", "lvs", "pex"):
        if check not in checks:
            raise SystemExit(f"{report}: no {check} check")
        for item in checks[check]["items"]:
            owner = item["name"].split("/")[0]
            if owner in failing and item["status"] != "pass":
                failing[owner].append(f"{check}:{item['name']}")
    return failing


def measure(job):
    name, corner_name, corner = job
    folder = RUNS / "points" / name / corner_name
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "header.spice").write_text(kit.header(corner))
    netlist = REPO / "build" / "extracted" / f"{name}.spice"
    if not netlist.is_file():
        raise SystemExit(f"{name}: signoff extract wrote no {netlist}")
    try:
        found = sizing.benches(name, folder / "header.spice", netlist, folder)
        found |= sizing.states(name, folder / "header.spice", netlist, folder)
        if corner["process"] == MISMATCH_PROCESS:
            cell = next(cell for cell in CELLS if name.startswith(cell))
            bound = {row["name"]: row for row in kit.limits()["spec"]}[f"vddl_min_{cell}"]["max"]
            verdicts = mismatch.verdicts(name, corner_name, netlist, folder / "mismatch", bound)
            found["flips"] = sum(verdicts.values())
        return found
    except (SystemExit, mismatch.Failed) as error:
        return {"failed": str(error)}


COLUMNS = ["cell", "variant", "ratio_target", "ratio", "m2_w_um", "pull_up_w_um", "series_w_um", "keeper_w_um",
           "output_p_w_um", "output_n_w_um", "middle_n_w_um", "m1_l_um", "m3_l_um", "m2_fingers", "status", "area_um2", "corner", "vddl_min_v", "rise_ns", "fall_ns", "worst_edge_ns",
           "vddh_energy_fj", "vddl_energy_fj", "vddl_off_i_vddh_a", "ramp_a1_charge_vddh_c", "leak_worst_w", "mismatch_flips"]


def read(path):
    return kit.table(path, "study/ratio_sweep.py", "the ratio sweep's table", COLUMNS)


def kept_rows(path, swept, planned=None):
    """The rows of the table at path of every cell not swept again and, where only some variants are
    planned, of every variant not planned; the table must be readable unless every cell is swept whole."""
    if planned is None and set(swept) == set(CELLS):
        return []
    return [row for row in read(path) if row["cell"] not in swept or (planned is not None and row["variant"] not in planned)]


def figures(table, cell):
    """{variant: {corner: row}} of the measured variants of a cell."""
    found = {}
    for row in table:
        if row["cell"] == cell and row["status"] == "measured":
            found.setdefault(row["variant"], {})[row["corner"]] = row
    return found


def value(text):
    return text if text in (sizing.NO_FLIP, sizing.NO_EDGE) else float(text)


def worst(values):
    """The highest VDDL_min over the corners; no flip at any corner is the worst there is."""
    if any(value == sizing.NO_FLIP for value in values):
        return sizing.NO_FLIP
    return max(values)


def least_meeting(table, cell):
    """The least target R of any measured variant whose worst VDDL_min meets the cell's row with the
    spare, or None."""
    limit = {row["name"]: row for row in kit.limits()["spec"]}[f"vddl_min_{cell}"]["max"]
    meeting = []
    for name, points in figures(table, cell).items():
        highest = worst([value(p["vddl_min_v"]) for p in points.values()])
        if highest != sizing.NO_FLIP and highest <= limit - sizing.SPARE_V + 1e-12:
            meeting.append(int(next(iter(points.values()))["ratio_target"]))
    return min(meeting) if meeting else None


def robust_under_mismatch(points):
    """Whether a variant flipped in every seeded mismatch sample; a variant not sampled has not."""
    flips = [p["mismatch_flips"] for p in points.values() if p.get("mismatch_flips")]
    return len(flips) == 1 and int(flips[0]) == len(mismatch.SEEDS)


def choose_from(table, cell):
    """The sizing rule over the cell's measured variants: ((name, area, energy, least margin, set by),
    qualifies, meets every row). Only variants that flip in every mismatch sample are weighed where any
    does. Where no variant meets every spare, the largest least margin is taken among the variants that
    meet every row at its bound, and among all only where none does: a margin set by one unreachable
    spare must not buy a variant that fails another row."""
    rows = sizing.gating_rows(cell, {row["name"]: row for row in kit.limits()["spec"]}, tuple(kit.corners()), WEIGHED)
    bounds = [(name, figure, limit, (0.0, 0.0), corners, stretch) for name, figure, limit, _, corners, stretch in rows]
    measured = figures(table, cell)
    robust = {name for name, points in measured.items() if robust_under_mismatch(points)}
    candidates, where, meets = [], {}, {}
    for name, points in measured.items():
        if robust and name not in robust:
            continue
        found = {corner: {"vddl_min": value(p["vddl_min_v"]), "worst": value(p["worst_edge_ns"]),
                          "energy": float(p["vddh_energy_fj"]), "vddl_off": float(p["vddl_off_i_vddh_a"]),
                          "ramp": float(p["ramp_a1_charge_vddh_c"])} for corner, p in points.items()}
        least, where[name] = sizing.least_margin(found, rows)
        meets[name] = sizing.least_margin(found, bounds)[0] >= 0
        typ = points[TYP]
        candidates.append((name, float(typ["area_um2"]), float(typ["vddh_energy_fj"]), least))
    best, qualifies = sizing.choose(candidates)
    if not qualifies and any(meets[c[0]] for c in candidates):
        best = max((c for c in candidates if meets[c[0]]), key=lambda c: (c[3], c[0]))
    return (*best, where[best[0]]), qualifies, meets[best[0]]


def write_choice():
    table = read(RESULTS / "ratio_sweep.csv")
    with open(RESULTS / "ratio_choice.csv", "w", newline="") as file:
        file.write("# generated by study/ratio_sweep.py: the variant chosen for each cell from ratio_sweep.csv\n")
        out = csv.writer(file)
        out.writerow(["cell", "variant", "ratio", "m2_w_um", "m2_fingers", "pull_up_w_um", "series_w_um", "keeper_w_um",
                      "output_p_w_um", "output_n_w_um", "middle_n_w_um", "m1_l_um", "m3_l_um", "area_um2", "vddh_energy_typ_fj", "least_margin", "set_by", "qualifies",
                      "meets_rows", "mismatch_flips", "least_ratio"])
        for cell in CELLS:
            (name, area, energy, least, where), qualifies, meets = choose_from(table, cell)
            row = next(r for r in table if r["variant"] == name)
            least_r = least_meeting(table, cell)
            out.writerow([cell, name, row["ratio"], row["m2_w_um"], row["m2_fingers"], row["pull_up_w_um"], row["series_w_um"],
                          row["keeper_w_um"], row["output_p_w_um"], row["output_n_w_um"], row["middle_n_w_um"], row["m1_l_um"], row["m3_l_um"], f"{area:.4f}", f"{energy:.2f}", f"{least:.4f}", where, "yes" if qualifies else "no",
                          "yes" if meets else "no", next((r["mismatch_flips"] for r in table if r["variant"] == name and r["mismatch_flips"]), "not sampled"),
                          least_r or "none"])
            print(f"{cell}: {name}, least margin {least:.4f} ({where}); the least R meeting the VDDL_min row with "
                  f"{sizing.SPARE_V * 1000:.0f} mV to spare is {least_r}")


def main(argv=None):
    parser = argparse.ArgumentParser(description="VDDL_min, edges and energy of drawn, extracted variants against R")
    parser.add_argument("--ratios", nargs="+", type=int, help="only these target R; every R of the grid by default")
    parser.add_argument("--jobs", type=int, default=os.cpu_count())
    parser.add_argument("--cells", nargs="+", choices=CELLS, default=list(CELLS),
                        help="cells to sweep; the other cells keep their rows of the committed table")
    parser.add_argument("--grid", choices=GRIDS, default="all",
                        help="joint: only the output NMOS against m1's length; every other row of the table is kept")
    parser.add_argument("--choose", action="store_true", help="only choose again from the committed table")
    args = parser.parse_args(argv)
    if args.choose:
        write_choice()
        return 0
    if not sizing.DRCELLS.is_file():
        raise SystemExit(f"{sizing.DRCELLS} is missing: run `cargo build --release`")

    for folder in ("gds", "lef", "cells"):
        (RUNS / folder).mkdir(parents=True, exist_ok=True)
    wanted = [(cell, base, name, r, sizes) for cell in args.cells
              for base in [(REPO / "cells" / f"{cell}.spice").read_text()]
              for name, r, sizes in variants(cell, base, args.grid)
              if not args.ratios or r in args.ratios or name.endswith("_schematic")]
    kept = kept_rows(RESULTS / "ratio_sweep.csv", args.cells, None if args.grid == "all" else {w[2] for w in wanted})
    plan, refused = [], {}
    for cell, base, name, r, sizes in wanted:
        if sizes is None:
            refused[name] = "not drawn: no finger count of 1.08 to 1.76 um fits m2"
            plan.append((cell, r, name, None, float(r)))
            continue
        text = schematic(base, cell, name, sizes)
        refusal = draw(cell, name, text)
        if refusal:
            refused[name] = f"not drawn: {refusal}"
        plan.append((cell, r, name, sizes, ratio_of(text)))
    drawn = [p[2] for p in plan if p[2] not in refused]
    CONFIG.write_text(config(drawn))
    failing = checked(drawn)
    for name, items in failing.items():
        if items:
            refused[name] = "fails " + ", ".join(items)
    good = [name for name in drawn if name not in refused]
    done = subprocess.run(["signoff", "extract", str(CONFIG.relative_to(REPO)), *good], cwd=REPO,
                          capture_output=True, text=True)
    if done.returncode != 0:
        raise SystemExit(f"signoff extract: {done.stderr.strip() or done.stdout.strip()}")

    corners = kit.corners()
    os.environ.update(kit.environment(RUNS / "spiceinit"))
    jobs = [(name, corner_name, corner) for name in good for corner_name, corner in corners.items()]
    with ThreadPoolExecutor(max(1, args.jobs)) as pool:
        found = dict(zip(((j[0], j[1]) for j in jobs), pool.map(measure, jobs)))
    print(f"ratio sweep: {len(plan)} variants, {len(good)} signed off and measured, {len(jobs)} measured points")
    for (name, corner_name), f in found.items():
        if "failed" in f:
            refused.setdefault(name, f"bench failed at {corner_name}: {f['failed']}".replace(f"{REPO}/", ""))

    areas = {name: sizing.lef_area(RUNS / "lef" / f"{name}.lef") for name in good}
    RESULTS.mkdir(parents=True, exist_ok=True)
    lines = [(row["cell"], [row[column] for column in COLUMNS]) for row in kept]
    for cell, r, name, sizes, exact in plan:
        sizes = sizes or {}
        head = [cell, name, r, f"{exact:.3f}",
                *(f"{sizes[k]:.3f}" if k in sizes else "" for k in ("m2", "m1", "m5", "k1", "out_p", "out_n", "mid_n", "m1_l", "m3_l")),
                sizes.get("ng", "")]
        if name in refused:
            lines.append((cell, head + [refused[name]] + [""] * (len(COLUMNS) - len(head) - 1)))
            continue
        for corner_name in corners:
            f = found[(name, corner_name)]
            lines.append((cell, head + ["measured", f"{areas[name]:.4f}", corner_name, sizing.shown(f["vddl_min"], 4),
                                        sizing.shown(f["rise"], 4), sizing.shown(f["fall"], 4), sizing.shown(f["worst"], 4),
                                        f"{f['energy']:.2f}", f"{f['energy_l']:.2f}", f"{f['vddl_off']:.4e}",
                                        f"{f['ramp']:.4e}", f"{f['leak']:.4e}", f.get("flips", "")]))
    with open(RESULTS / "ratio_sweep.csv", "w", newline="") as file:
        file.write("# generated by study/ratio_sweep.py: drawn, extracted variants against R, benches/vddl_min.py, "
                   "benches/edges.py and benches/supply_states.py\n")
        out = csv.writer(file)
        out.writerow(COLUMNS)
        for _, line in sorted(lines, key=lambda entry: CELLS.index(entry[0])):
            out.writerow(line)

    write_choice()
    print(f"wrote {RESULTS / 'ratio_sweep.csv'}, {RESULTS / 'ratio_choice.csv'} and {CONFIG.relative_to(REPO)}")
    return 0

if __name__ == "__main__":
    sys.exit(main())
