import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "study"))

import kit  # noqa: E402


def run(bench, tmp_path, cell, netlist, corner):
    header = tmp_path / "header.spice"
    header.write_text(kit.header(kit.corners()[corner]))
    env = kit.environment(tmp_path / "spiceinit")
    return subprocess.run([sys.executable, str(bench), cell, "--header", str(header), "--netlist", str(netlist),
                           "--dir", str(tmp_path / "run")], capture_output=True, text=True, env=env)
