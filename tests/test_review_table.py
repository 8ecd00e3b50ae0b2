import re
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
TABLE = ROOT / "doc" / "design_review.rst"

# Kept by hand, since CI has no copy of the review
PLAN_IDS = [f"DR-{number}" for number in range(1, 37)]

EXTENSIONS = (".py", ".rs", ".md", ".rst", ".toml", ".spice")

SCALE = "Severity: **high**, a cell fails; **medium**, a figure is wrong; **low**, a document."


def rows(text):
    found = []
    for line in text.splitlines():
        if line.startswith("   * - "):
            found.append([line[7:].strip()])
        elif line.startswith("     - ") and found:
            found[-1].append(line[7:].strip())
        elif line.startswith("       ") and line.strip() and found:
            found[-1][-1] += " " + line.strip()
    return found[1:]


def named_files(cell):
    for token in cell.split():
        token = token.lstrip("(`").rstrip(".,;:)`")
        if "/" in token or token.endswith(EXTENSIONS):
            yield token


def in_repository(name, files):
    return name in files or any(path.startswith(name.rstrip("/") + "/") for path in files)


def problems(path, ids, files):
    text = path.read_text()
    scale = re.findall(r"\*\*(\w+)\*\*", text.split(".. list-table::")[0])
    table = rows(text)
    listed = [row[0] for row in table]
    found = [] if scale else ["no severity scale stands above the table"]

    # IDS
    found += [f"{name} is missing" for name in ids if name not in listed]
    found += [f"{name} stands {listed.count(name)} times" for name in dict.fromkeys(listed) if listed.count(name) > 1]
    found += [f"{name} is not a finding of the review" for name in dict.fromkeys(listed) if name not in ids]
    known = [name for name in dict.fromkeys(listed) if name in ids]
    for before, after in zip(known, known[1:]):
        if ids.index(after) < ids.index(before):
            found.append(f"{after} stands out of order, after {before}")

    # ROWS
    for row in table:
        if len(row) != 5:
            found.append(f"{row[0]} has {len(row)} columns, not 5")
            continue
        if row[2] not in scale:
            found.append(f"{row[0]} has severity '{row[2]}', not one of {', '.join(scale)}")
        for name in named_files(row[4]):
            if not in_repository(name, files):
                found.append(f"{row[0]} names {name}, which is not in the repository")
    return found


def repository_files():
    listing = subprocess.run(["git", "ls-files"], cwd=ROOT, capture_output=True, text=True, check=True)
    return set(listing.stdout.splitlines())


def small_table(tmp_path, entries):
    lines = [SCALE, "", ".. list-table::", "   :header-rows: 1", ""]
    lines += ["   * - id", "     - failing case", "     - severity", "     - fix, or why none", "     - covered by"]
    for name, severity, covered in entries:
        lines += [f"   * - {name}", "     - A case.", f"     - {severity}", "     - A fix."]
        lines += ["     - " + "\n       ".join(covered.split("\n"))]
    path = tmp_path / "design_review.rst"
    path.write_text("\n".join(lines) + "\n")
    return path


SMALL_IDS = ["DR-1", "DR-2", "DR-3"]
SMALL_FILES = {"tests/test_block.py", "benches/edges.py", "signoff/deltarail.toml"}
GOOD = [
    ("DR-1", "high", "tests/test_block.py; signoff/deltarail.toml (routed)"),
    ("DR-2", "medium", "benches/edges.py;\ntests/test_block.py"),
    ("DR-3", "low", "none yet: not built (open:study:greedy)"),
]


def test_the_design_review_table_holds_every_finding():
    assert problems(TABLE, PLAN_IDS, repository_files()) == []


def test_a_good_table_passes(tmp_path):
    assert problems(small_table(tmp_path, GOOD), SMALL_IDS, SMALL_FILES) == []


def test_a_missing_id_fails_naming_it(tmp_path):
    path = small_table(tmp_path, [GOOD[0], GOOD[2]])
    assert problems(path, SMALL_IDS, SMALL_FILES) == ["DR-2 is missing"]


def test_a_doubled_id_fails_naming_it(tmp_path):
    path = small_table(tmp_path, [GOOD[0], GOOD[1], GOOD[1], GOOD[2]])
    assert problems(path, SMALL_IDS, SMALL_FILES) == ["DR-2 stands 2 times"]


def test_an_id_out_of_order_fails_naming_it(tmp_path):
    path = small_table(tmp_path, [GOOD[1], GOOD[0], GOOD[2]])
    assert problems(path, SMALL_IDS, SMALL_FILES) == ["DR-1 stands out of order, after DR-2"]


def test_a_bad_severity_fails_naming_it(tmp_path):
    path = small_table(tmp_path, [GOOD[0], ("DR-2", "severe", "benches/edges.py"), GOOD[2]])
    assert problems(path, SMALL_IDS, SMALL_FILES) == ["DR-2 has severity 'severe', not one of high, medium, low"]


def test_a_named_file_that_does_not_exist_fails_naming_it(tmp_path):
    path = small_table(tmp_path, [GOOD[0], GOOD[1], ("DR-3", "low", "tests/test_review.py (all)")])
    assert problems(path, SMALL_IDS, SMALL_FILES) == ["DR-3 names tests/test_review.py, which is not in the repository"]
