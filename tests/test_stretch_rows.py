import re
import shlex
import subprocess
import sys
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
PENDING = ROOT / "signoff" / "pending"
CONFIG = ROOT / "signoff" / "deltarail.toml"
sys.path.insert(0, str(ROOT / "study"))

import kit  # noqa: E402

KEY = "miss:stretch:"


class NotRun(Exception):
    pass


def stretch_rows():
    return [row for row in kit.limits()["spec"] if row.get("stretch")]


def benches():
    with open(CONFIG, "rb") as file:
        return {bench["name"]: bench for bench in tomllib.load(file)["bench"]}


def misses():
    rows = set()
    for line in PENDING.read_text().splitlines():
        words = line.split(None, 1)
        if words and words[0].startswith(KEY):
            rows.add(words[0].removeprefix(KEY))
    return rows


MISSES = misses()


# A listed row fails as expected only on its bound; a bench that cannot run fails outright.
def case(row):
    if row["name"] not in MISSES:
        return pytest.param(row, id=row["name"])
    return pytest.param(row, id=row["name"], marks=pytest.mark.xfail(
        strict=True, raises=AssertionError, reason=f"{KEY}{row['name']} in signoff/pending"))


def figure(bench, name, corner, folder):
    words = shlex.split(bench["command"])
    if words[:1] != ["python3"]:
        raise NotRun(f"{bench['name']}: cannot run {bench['command']!r}")
    folder.mkdir(parents=True, exist_ok=True)
    header = folder / "header.spice"
    header.write_text(kit.header(kit.corners()[corner]))
    netlist = ROOT / "build" / "extracted" / f"{bench['cell']}.spice"
    if not netlist.is_file():
        raise NotRun(f"{netlist} is missing: run `make extract`")
    done = subprocess.run([sys.executable, *words[1:], "--header", str(header), "--netlist", str(netlist),
                           "--dir", str(folder / "run")], cwd=ROOT, capture_output=True, text=True,
                          env=kit.environment(folder / "spiceinit"))
    found = re.findall(rf"(?m)^{re.escape(name)} = (\S+)$", done.stdout)
    if done.returncode != 0 or len(found) != 1:
        raise NotRun(f"{bench['name']} at {corner}: exit {done.returncode}, {name} printed {len(found)} times; "
                     f"{done.stderr.strip()[-300:]}")
    return float(found[0])


def test_every_miss_row_names_a_stretch_row():
    assert MISSES <= {row["name"] for row in stretch_rows()}


@pytest.mark.parametrize("row", [case(row) for row in stretch_rows()])
def test_every_stretch_row_holds_on_the_extracted_cell(row, tmp_path):
    bench_name, name = row["figure"].split(".")
    bench = benches()[bench_name]
    corners = row.get("corners", list(kit.corners()))
    with ThreadPoolExecutor(len(corners)) as pool:
        values = dict(zip(corners, pool.map(lambda corner: figure(bench, name, corner, tmp_path / corner), corners)))
    outside = {corner: value for corner, value in values.items()
               if value > row.get("max", float("inf")) or value < row.get("min", float("-inf"))}
    assert not outside, f"{row['name']}: {outside}"
