import re
import subprocess
import sys
from pathlib import Path

import pytest

REPO = Path(__file__).resolve().parent.parent
TOOL = REPO / "tools" / "check_pending.py"

# The library's cells, kept here by hand rather than imported from the tool, so that a
# change to the tool's list shows up as a failing test.
SECTION_3 = [
    "hv_inv_x1", "hv_tap", "hv_fill",
    "ls_lh_cc_x1", "ls_lh_cr_x1", "ls_lh_cc_x4", "ls_lh_cm_x1",
    "ls_hl_x1", "iso_lo_x1", "hv_buf_x2", "hv_tie",
]


def toml_config(library_cells, cell_tables=()):
    lines = ['kind = "cells"', "", "[library]"]
    lines.append("cells = [" + ", ".join(f'"{c}"' for c in library_cells) + "]")
    for name in cell_tables:
        lines += ["", "[[cell]]", f'name = "{name}"', 'pins = ["A", "Y"]']
    return "\n".join(lines) + "\n"


def pending_rows(open_cells, extra=()):
    lines = ["# what is not met", ""]
    lines += [f"open:cell:{c}   not drawn yet" for c in open_cells]
    lines += list(extra)
    return "\n".join(lines) + "\n"


# A consistent pair: six cells listed (four in [library].cells, two as [[cell]]),
# the other five open.
LISTED_LIB = ["hv_inv_x1", "hv_tap", "hv_fill", "ls_lh_cc_x1"]
LISTED_TABLES = ["ls_lh_cr_x1", "hv_tie"]
OPEN = ["ls_lh_cc_x4", "ls_lh_cm_x1", "ls_hl_x1", "iso_lo_x1", "hv_buf_x2"]
EXTRA = [
    "deltarail:logic:*   no Liberty yet",
    "\tdeltarail:drc:ls_lh_cc_x1\tseen once, cause open",
    "   # an indented comment",
    "miss:test_x   fails, stays in",
]


def run(*args, cwd=None):
    return subprocess.run(
        [sys.executable, str(TOOL), *args],
        capture_output=True, text=True, cwd=cwd,
    )


def check(tmp_path, config_text, pending_text):
    config = tmp_path / "deltarail.toml"
    pending = tmp_path / "pending"
    if config_text is not None:
        config.write_text(config_text)
    if pending_text is not None:
        pending.write_text(pending_text)
    return run("--config", str(config), "--pending", str(pending)), config, pending


def good_config():
    return toml_config(LISTED_LIB, LISTED_TABLES)


def test_consistent_pair_passes(tmp_path):
    r, _, _ = check(tmp_path, good_config(), pending_rows(OPEN, EXTRA))
    assert r.returncode == 0, r.stdout + r.stderr
    assert r.stdout == "pending: 8 rows, 6 cells listed, 5 open\n"
    assert r.stderr == ""


def test_all_listed_none_open_passes(tmp_path):
    r, _, _ = check(tmp_path, toml_config(SECTION_3), "# nothing pending\n")
    assert r.returncode == 0, r.stdout + r.stderr
    assert r.stdout == "pending: 0 rows, 11 cells listed, 0 open\n"


def test_cell_in_both_library_list_and_table_counts_once(tmp_path):
    r, _, _ = check(tmp_path, toml_config(SECTION_3, ["hv_tap"]), "")
    assert r.returncode == 0, r.stdout + r.stderr
    assert r.stdout == "pending: 0 rows, 11 cells listed, 0 open\n"


def test_one_char_reason_is_a_row(tmp_path):
    r, _, _ = check(tmp_path, good_config(), pending_rows(OPEN, ["miss:test_y x"]))
    assert r.returncode == 0, r.stdout + r.stderr
    assert r.stdout == "pending: 6 rows, 6 cells listed, 5 open\n"


@pytest.mark.parametrize("cell", ["hv_fill", "ls_lh_cr_x1"], ids=["library.cells", "cell_table"])
def test_open_row_for_listed_cell_fails(tmp_path, cell):
    r, config, pending = check(tmp_path, good_config(), pending_rows(OPEN + [cell]))
    assert r.returncode == 1
    lines = r.stdout.splitlines()
    assert len(lines) == 1, r.stdout
    assert f"open:cell:{cell}" in lines[0] and f"lists {cell}" in lines[0]
    assert f"{pending}:8:" in lines[0]


def test_section3_cell_missing_from_both_fails(tmp_path):
    # Exactly one cell short of the consistent pair.
    r, _, _ = check(tmp_path, good_config(), pending_rows(OPEN[:-1]))
    assert r.returncode == 1
    lines = r.stdout.splitlines()
    assert len(lines) == 1, r.stdout
    assert lines[0].startswith(f"{OPEN[-1]}:")
    assert "neither listed" in lines[0]


def test_two_missing_cells_give_two_lines(tmp_path):
    r, _, _ = check(tmp_path, toml_config(LISTED_LIB), pending_rows(OPEN))
    assert r.returncode == 1
    lines = r.stdout.splitlines()
    assert [l.split(":")[0] for l in lines] == ["ls_lh_cr_x1", "hv_tie"]


@pytest.mark.parametrize("name", ["ls_hl_x2", "nand2_x1"])
def test_open_row_for_non_section3_cell_fails(tmp_path, name):
    r, _, pending = check(tmp_path, good_config(), pending_rows(OPEN + [name]))
    assert r.returncode == 1
    lines = r.stdout.splitlines()
    assert len(lines) == 1, r.stdout
    assert f"{pending}:8:" in lines[0] and name in lines[0] and "section 3" in lines[0]


def test_typo_hides_nothing(tmp_path):
    # ls_hl_x1 open under a misspelt name: both the typo and the missing cell are named.
    opened = [c for c in OPEN if c != "ls_hl_x1"] + ["ls_hl_xl"]
    r, _, _ = check(tmp_path, good_config(), pending_rows(opened))
    assert r.returncode == 1
    lines = r.stdout.splitlines()
    assert len(lines) == 2, r.stdout
    assert "ls_hl_xl" in lines[0] and "section 3" in lines[0]
    assert lines[1].startswith("ls_hl_x1:")


@pytest.mark.parametrize("key", ["open:cell:ls_hl_x1", "deltarail:logic:*", "miss:test_x"])
def test_duplicate_key_fails(tmp_path, key):
    extra = ["deltarail:logic:*   no Liberty yet", "miss:test_x   fails",
             f"{key}   said again"]
    r, _, pending = check(tmp_path, good_config(), pending_rows(OPEN, extra))
    assert r.returncode == 1
    lines = r.stdout.splitlines()
    assert len(lines) == 1, r.stdout
    assert f"{pending}:10:" in lines[0] and key in lines[0] and "twice" in lines[0]


def test_missing_config_fails(tmp_path):
    r, config, _ = check(tmp_path, None, pending_rows(OPEN))
    assert r.returncode == 2
    assert str(config) in r.stderr and "missing" in r.stderr
    assert r.stdout == ""


def test_missing_pending_fails(tmp_path):
    r, _, pending = check(tmp_path, good_config(), None)
    assert r.returncode == 2
    assert str(pending) in r.stderr and "missing" in r.stderr
    assert r.stdout == ""


def test_both_missing_names_both(tmp_path):
    r, config, pending = check(tmp_path, None, None)
    assert r.returncode == 2
    assert str(config) in r.stderr and str(pending) in r.stderr


def test_garbled_toml_fails(tmp_path):
    r, config, _ = check(tmp_path, '[library]\ncells = ["hv_tap"\n', pending_rows(OPEN))
    assert r.returncode == 2
    assert str(config) in r.stderr and "garbled TOML" in r.stderr


@pytest.mark.parametrize("text, what", [
    ('kind = "cells"\n', "[library]"),
    ('[library]\nname = "deltarail"\n', "[library].cells"),
    ('[library]\ncells = "hv_tap"\n', "[library].cells"),
    ('[library]\ncells = ["hv_tap", 3]\n', "[library].cells"),
    ('[library]\ncells = []\n[[cell]]\npins = ["A"]\n', "[[cell]] table 1"),
    ('[library]\ncells = []\n[[cell]]\nname = ""\n', "[[cell]] table 1"),
])
def test_config_without_cells_fails(tmp_path, text, what):
    r, config, _ = check(tmp_path, text, pending_rows(OPEN))
    assert r.returncode == 2
    assert str(config) in r.stderr and what in r.stderr


@pytest.mark.parametrize("row", ["miss:test_x", "miss:test_x   ", "miss:test_x\t"])
def test_row_without_reason_fails(tmp_path, row):
    r, _, pending = check(tmp_path, good_config(), pending_rows(OPEN, [row]))
    assert r.returncode == 2
    assert f"{pending}:8:" in r.stderr and "no reason" in r.stderr
    assert r.stdout == ""


def test_open_cell_row_without_name_fails(tmp_path):
    r, _, pending = check(tmp_path, good_config(),
                          pending_rows(OPEN, ["open:cell:   not drawn yet"]))
    assert r.returncode == 2
    assert f"{pending}:8:" in r.stderr and "names no cell" in r.stderr


def test_pending_not_utf8_fails(tmp_path):
    config = tmp_path / "deltarail.toml"
    pending = tmp_path / "pending"
    config.write_text(good_config())
    pending.write_bytes(b"miss:test_x  caf\xe9\n")
    r = run("--config", str(config), "--pending", str(pending))
    assert r.returncode == 2
    assert str(pending) in r.stderr


def test_repository_files_pass():
    # Runs on the repository's own files with the tool's defaults, from another
    # directory. Missing files fail here; they are not skipped.
    for rel in ("signoff/deltarail.toml", "signoff/pending"):
        assert (REPO / rel).is_file(), f"{rel} is missing"
    r = run(cwd=REPO / "tests")
    assert r.returncode == 0, r.stdout + r.stderr
    assert re.fullmatch(r"pending: \d+ rows, \d+ cells listed, \d+ open\n", r.stdout)
    assert r.stderr == ""
