#!/usr/bin/env python3
import argparse
import importlib.util
import re
import subprocess
import sys
import threading
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

REPO = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(REPO / "char"))
sys.path.insert(0, str(REPO / "study"))

import kit  # noqa: E402
import spice  # noqa: E402

spec = importlib.util.spec_from_file_location("vddl_min", Path(__file__).resolve().parent / "vddl_min.py")
vddl_min = importlib.util.module_from_spec(spec)
spec.loader.exec_module(vddl_min)

Failed = spice.Failed
ports = vddl_min.ports

SEEDS = tuple(range(1, 25))

# A rises, falls and rises again from VDDL. Y is read as A first rises, so that a sample whose latch
# comes up the wrong way fails there; each edge then has 10 ns from its 50 % point to settle, and the
# next starts 0.1 ns after that reading. The step is ten times vddl_min's, since only Y at the
# readings counts: 5 ps gave the same verdicts on every sample of the case.
START = 2e-9
RAMP = 50e-12
WINDOW = 10e-9
GAP = 0.1e-9
PERIOD = RAMP + WINDOW + GAP
EDGES = (START, START + PERIOD, START + 2 * PERIOD)
STOP = EDGES[-1] + RAMP / 2 + WINDOW + GAP
STEP = 100e-12
LOAD = 10e-15
SETTLED = 0.1

# Each check: the measure, the time it reads Y at, and whether Y is then high
CHECKS = (("y_before", EDGES[0], False),
          ("y_rise", EDGES[0] + RAMP / 2 + WINDOW, True),
          ("y_fall", EDGES[1] + RAMP / 2 + WINDOW, False),
          ("y_rise_again", EDGES[2] + RAMP / 2 + WINDOW, True))
MEASURES = ("vddh",) + tuple(name for name, _, _ in CHECKS)

MOS_LIBRARY = re.compile(r"(?im)^(\.lib\s+[\"']?\S*cornerMOS(lv|hv)\.lib[\"']?\s+mos_[a-z]+)(_mismatch)?[ \t]*$")
SEED_OPTION = re.compile(r"(?i)\s+seed\s*=\s*\S+")


def mismatched(text):
    """The header with both MOS libraries' process sections swapped for their mismatch sections, and
    no seed of its own."""
    found = {match[2].lower() for match in MOS_LIBRARY.finditer(text)}
    if found != {"lv", "hv"}:
        missing = " and ".join(f"cornerMOS{name}.lib" for name in ("lv", "hv") if name not in found)
        raise Failed(f"the header loads no process section of {missing}")
    return unseeded(MOS_LIBRARY.sub(lambda match: match[1] + "_mismatch", text))


# ngspice draws agauss as it reads the netlist, so the seed is an option of the deck, and the first
# seed option it reads wins: a seed in the header would fix every sample, so it is dropped.
def unseeded(text):
    lines = []
    for line in text.split("\n"):
        if re.match(r"(?i)\s*\.options?\b", line):
            line = SEED_OPTION.sub("", line)
            if not line.split()[1:]:
                continue
        lines.append(line)
    return "\n".join(lines)


def deck(cell, nodes, header, netlist, vddl, seed):
    level = f"{vddl:.6f}"
    wave = ["0 0"]
    for number, start in enumerate(EDGES):
        before, after = ("0", level) if number % 2 == 0 else (level, "0")
        wave += [f"{start:g} {before}", f"{start + RAMP:g} {after}"]
    lines = [f"* mismatch {cell} seed {seed} at VDDL = {level} V",
             f'.include "{Path(header).resolve()}"',
             f'.include "{Path(netlist).resolve()}"',
             f".option seed={seed}",
             "Vvddh VDDH 0 {vdd}",
             f"Vvddl VDDL 0 {level}",
             f"Va A 0 PWL({' '.join(wave)})",
             f"Xdut {' '.join(nodes)} {cell}",
             f"Cload Y 0 {LOAD:g}",
             f".tran {STEP:g} {STOP:g} 0 {STEP:g}",
             f".meas tran vddh find v(VDDH) at={CHECKS[-1][1]:g}"]
    lines += [f".meas tran {name} find v(Y) at={time:g}" for name, time, _ in CHECKS]
    return "\n".join(lines + [".end", ""])


def judge(values):
    vddh = values["vddh"]
    return all(values[name] >= (1 - SETTLED) * vddh if high else values[name] <= SETTLED * vddh
               for name, _, high in CHECKS)


def measured(text):
    if bad := spice.ERRORS.search(text):
        raise Failed(f"ngspice: {bad[0].strip()}")
    return spice.printed(text, MEASURES)


def simulate(cell, nodes, header, netlist, folder, vddl, seed, environment=None):
    path = Path(folder) / f"seed_{seed:02d}.sp"
    path.write_text(deck(cell, nodes, header, netlist, vddl, seed))
    done = subprocess.run(["ngspice", "-b", path.name], cwd=folder, capture_output=True, text=True, env=environment)
    text = done.stdout + done.stderr
    path.with_suffix(".log").write_text(text)
    try:
        if done.returncode != 0 and not spice.ERRORS.search(text):
            raise Failed(f"ngspice exit code {done.returncode}")
        return measured(text)
    except Failed as error:
        raise Failed(f"seed {seed}: {error}; see {path.with_suffix('.log')}") from None


def judged(cell, header, netlist, folder, vddl, seeds=SEEDS, jobs=1, mismatch=True, environment=None):
    """Whether the cell flips in each seed's sample, from the header as signoff writes it."""
    for name, path in (("header", header), ("netlist", netlist)):
        if not Path(path).is_file():
            raise Failed(f"no {name} file {path}")
    seeds = tuple(seeds)
    if not seeds:
        raise Failed("no seeds")
    nodes = ports(netlist, cell)
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    models = folder / "models.spice"
    text = Path(header).read_text()
    models.write_text(mismatched(text) if mismatch else unseeded(text))

    # One folder a worker, each running its share of the seeds in turn until any sample fails
    workers = max(1, min(jobs, len(seeds)))
    shares = [(folder / f"worker_{number + 1}", seeds[number::workers]) for number in range(workers)]
    failed = threading.Event()

    def run(share):
        place, mine = share
        place.mkdir(exist_ok=True)
        found = {}
        for seed in mine:
            if failed.is_set():
                break
            try:
                found[seed] = simulate(cell, nodes, models, netlist, place, vddl, seed, environment)
            except Failed:
                failed.set()
                raise
        return found

    values = {}
    with ThreadPoolExecutor(workers) as pool:
        for found in pool.map(run, shares):
            values.update(found)
    return {seed: judge(values[seed]) for seed in seeds}


def verdicts(cell, corner, netlist, folder, vddl, seeds=SEEDS, jobs=1, mismatch=True):
    """Whether the cell flips in each seed's sample at a corner of the limits file."""
    corners = kit.corners()
    if corner not in corners:
        raise Failed(f"no corner {corner} in {kit.LIMITS.name}")
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    header = folder / "header.spice"
    header.write_text(kit.header(corners[corner]))
    environment = kit.environment(folder / "spiceinit")
    return judged(cell, header, netlist, folder, vddl, seeds, jobs, mismatch, environment)


def arguments(argv):
    parser = argparse.ArgumentParser(add_help=False)
    parser.add_argument("--vddl", type=float, required=True)
    parser.add_argument("--jobs", type=int, default=1)
    known, rest = parser.parse_known_args(argv)
    args = vddl_min.arguments(
        "whether an up-shifter flips both ways in each of its seeded mismatch samples at one VDDL; "
        "--vddl V (needed), --jobs N (1)", rest)
    args.vddl, args.jobs = known.vddl, known.jobs
    return args


def main(argv=None):
    args = arguments(argv)
    try:
        found = judged(args.cell, args.header, args.netlist, args.dir, args.vddl, SEEDS, args.jobs)
    except Failed as error:
        print(f"mismatch: {error}", file=sys.stderr)
        return 2

    print(f"samples = {len(found)}")
    print(f"flips = {sum(found.values())}")
    for seed, flips in found.items():
        if not flips:
            print(f"no_flip_seed_{seed} = {seed}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
