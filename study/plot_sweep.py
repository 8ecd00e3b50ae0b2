#!/usr/bin/env python3
import argparse
import sys
from pathlib import Path

import kit
import ratio_sweep
import size_shifters as sizing

REPO = kit.REPO


# The line through R at 0.30 um pull-ups and keepers, hv_inv_x1's output PMOS and 0.45 um series devices
def line(path):
    rows = ratio_sweep.read(path)
    return [r for r in rows if r["status"] == "measured" and r["pull_up_w_um"] == "0.300"
            and r["keeper_w_um"] == "0.300" and r["output_p_w_um"] == "0.940"
            and r["series_w_um"] in ("", "0.450") and not r["variant"].endswith("_schematic")]


def main(argv=None):
    parser = argparse.ArgumentParser(description="VDDL_min and worst edge against R, from the ratio sweep's table")
    parser.add_argument("--table", type=Path, default=REPO / "study" / "results" / "ratio_sweep.csv")
    parser.add_argument("--out", type=Path, default=REPO / "build" / "study" / "ratio_sweep.png")
    args = parser.parse_args(argv)

    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    rows = line(args.table)
    if not rows:
        raise SystemExit(f"{args.table}: no measured variant on the line")
    limits = {row["name"]: row for row in kit.limits()["spec"]}
    cells = sorted({row["cell"] for row in rows})
    figure, axes = plt.subplots(2, len(cells), figsize=(6 * len(cells), 8), squeeze=False)
    for column, cell in enumerate(cells):
        for corner in kit.corners():
            points = sorted((float(r["ratio"]), r) for r in rows if r["cell"] == cell and r["corner"] == corner)
            flips = [(x, float(r["vddl_min_v"])) for x, r in points if r["vddl_min_v"] != sizing.NO_FLIP]
            edges = [(x, float(r["worst_edge_ns"])) for x, r in points if r["worst_edge_ns"] != sizing.NO_EDGE]
            axes[0][column].plot(*zip(*flips), marker="o", label=corner)
            axes[1][column].plot(*zip(*edges), marker="o", label=corner)
        axes[0][column].axhline(limits[f"vddl_min_{cell}"]["max"], color="black", linestyle="--", label="row")
        axes[1][column].axhline(limits[f"delay_{cell}"]["max"], color="black", linestyle="--", label="row, every corner")
        axes[1][column].axhline(limits[f"delay_typ_{cell}"]["max"], color="grey", linestyle=":", label="row, typ")
        for row in (0, 1):
            axes[row][column].axvline(5, color="red", linestyle=":", label="the paper's R = 5")
            axes[row][column].set_xlabel("R")
            axes[row][column].legend(fontsize=7)
        axes[0][column].set_title(f"{cell}: VDDL_min (V)")
        axes[1][column].set_title(f"{cell}: worst edge (ns)")
    args.out.parent.mkdir(parents=True, exist_ok=True)
    figure.tight_layout()
    figure.savefig(args.out, dpi=90)
    print(f"plot_sweep: {args.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
