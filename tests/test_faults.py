import subprocess
import tomllib
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CONFIG = ROOT / "signoff" / "deltarail.toml"


def patches():
    with open(CONFIG, "rb") as file:
        return sorted({fault["patch"] for fault in tomllib.load(file)["fault"] if "patch" in fault})


# Each planted fault must still apply to the tree it was written against, and say what it is.
@pytest.mark.parametrize("patch", patches())
def test_each_fault_applies_and_says_it_is_a_test_bug(patch):
    path = ROOT / patch
    assert path.read_text().splitlines()[0].startswith("Deliberate test bug")
    done = subprocess.run(["patch", "-p1", "--dry-run", "--silent", "-i", str(path)], cwd=ROOT, capture_output=True, text=True)
    assert done.returncode == 0, done.stdout + done.stderr


def test_a_patch_that_no_longer_applies_is_seen(tmp_path):
    stale = tmp_path / "stale.patch"
    stale.write_text("Deliberate test bug: a hunk against text the tree no longer has.\n\n"
                     "--- a/cells/ls_lh_cc_x1.spice\n+++ b/cells/ls_lh_cc_x1.spice\n"
                     "@@ -1,1 +1,1 @@\n-* nokit: a line that is not there\n+* nokit: another\n")
    done = subprocess.run(["patch", "-p1", "--dry-run", "--silent", "-i", str(stale)], cwd=ROOT, capture_output=True, text=True)
    assert done.returncode != 0
