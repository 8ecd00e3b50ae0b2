import os
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent


@pytest.fixture
def drcells_bin():
    """The drcells binary: $DRCELLS, default target/release/drcells. Missing fails the test."""
    path = Path(os.environ.get("DRCELLS", "target/release/drcells"))
    if not path.is_absolute():
        path = ROOT / path
    if not (path.is_file() and os.access(path, os.X_OK)):
        pytest.fail(f"drcells binary {path} is missing: run `cargo build --release` or set DRCELLS")
    return path
