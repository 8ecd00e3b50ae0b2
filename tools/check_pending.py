#!/usr/bin/env python3

import argparse
import sys
import tomllib
from pathlib import Path

# The library's cells, in order
SECTION_3_CELLS = (
    "hv_inv_x1",
    "hv_tap",
    "hv_fill",
    "ls_lh_cc_x1",
    "ls_lh_cr_x1",
    "ls_lh_cc_x4",
    "ls_lh_cm_x1",
    "ls_hl_x1",
    "iso_lo_x1",
    "hv_buf_x2",
    "hv_tie",
)

OPEN_CELL = "open:cell:"

REPO = Path(__file__).resolve().parent.parent


class Garbled(Exception):
    """An input the check cannot read; the message names the file (and line)."""


def load_config_cells(path):
    """Return the set of cell names the configuration lists."""
    try:
        with open(path, "rb") as f:
            config = tomllib.load(f)
    except FileNotFoundError:
        raise Garbled(f"{path}: configuration file missing")
    except OSError as e:
        raise Garbled(f"{path}: cannot read configuration: {e.strerror or e}")
    except (tomllib.TOMLDecodeError, UnicodeDecodeError) as e:
        raise Garbled(f"{path}: garbled TOML: {e}")

    library = config.get("library")
    if not isinstance(library, dict):
        raise Garbled(f"{path}: no [library] table")
    listed = library.get("cells")
    if not isinstance(listed, list):
        raise Garbled(f"{path}: [library].cells is missing or not a list")
    cells = set()
    for name in listed:
        if not isinstance(name, str) or not name:
            raise Garbled(f"{path}: [library].cells holds {name!r}, not a cell name")
        cells.add(name)

    tables = config.get("cell", [])
    if not isinstance(tables, list):
        raise Garbled(f"{path}: `cell` is not an array of [[cell]] tables")
    for i, table in enumerate(tables, 1):
        if not isinstance(table, dict):
            raise Garbled(f"{path}: `cell` entry {i} is not a [[cell]] table")
        name = table.get("name")
        if not isinstance(name, str) or not name:
            raise Garbled(f"{path}: [[cell]] table {i} has no name")
        cells.add(name)
    return cells


def load_pending(path):
    """Return the rows of the pending file as (line number, key, reason)."""
    try:
        text = Path(path).read_text(encoding="utf-8")
    except FileNotFoundError:
        raise Garbled(f"{path}: pending file missing")
    except UnicodeDecodeError as e:
        raise Garbled(f"{path}: not UTF-8 text: {e}")
    except OSError as e:
        raise Garbled(f"{path}: cannot read pending file: {e.strerror or e}")

    rows = []
    for lineno, line in enumerate(text.splitlines(), 1):
        stripped = line.strip()
        if not stripped or stripped.startswith("#"):
            continue
        parts = stripped.split(None, 1)
        if len(parts) < 2:
            raise Garbled(f"{path}:{lineno}: row `{parts[0]}` has no reason")
        key, reason = parts
        if key == OPEN_CELL:
            raise Garbled(f"{path}:{lineno}: row `{key}` names no cell")
        rows.append((lineno, key, reason))
    return rows


def find_problems(rows, listed, config_path, pending_path):
    """Return one line per problem, in pending-file order then library order."""
    problems = []
    first_line = {}
    open_cells = set()
    for lineno, key, _reason in rows:
        where = f"{pending_path}:{lineno}"
        if key in first_line:
            problems.append(f"{where}: key {key} stands twice (first at line {first_line[key]})")
        else:
            first_line[key] = lineno
        if key.startswith(OPEN_CELL):
            name = key[len(OPEN_CELL):]
            open_cells.add(name)
            if name not in SECTION_3_CELLS:
                problems.append(f"{where}: {key} names {name}, not a cell of Architecture, section 3")
            if name in listed:
                problems.append(f"{where}: {key} but {config_path} lists {name}")
    for name in SECTION_3_CELLS:
        if name not in listed and name not in open_cells:
            problems.append(
                f"{name}: cell of Architecture, section 3 neither listed in {config_path} "
                f"nor named by an {OPEN_CELL} row in {pending_path}"
            )
    return problems


def main(argv=None):
    parser = argparse.ArgumentParser(description="Check signoff/pending against the sign-off configuration.")
    parser.add_argument("--config", default=str(REPO / "signoff" / "deltarail.toml"))
    parser.add_argument("--pending", default=str(REPO / "signoff" / "pending"))
    args = parser.parse_args(argv)

    # Read both files before giving up, so one run names every unreadable input.
    errors = []
    listed = rows = None
    try:
        listed = load_config_cells(args.config)
    except Garbled as e:
        errors.append(str(e))
    try:
        rows = load_pending(args.pending)
    except Garbled as e:
        errors.append(str(e))
    if errors:
        for line in errors:
            print(line, file=sys.stderr)
        return 2

    problems = find_problems(rows, listed, args.config, args.pending)
    if problems:
        for line in problems:
            print(line)
        return 1

    n_open = sum(1 for _lineno, key, _reason in rows if key.startswith(OPEN_CELL))
    print(f"pending: {len(rows)} rows, {len(listed)} cells listed, {n_open} open")
    return 0


if __name__ == "__main__":
    sys.exit(main())
