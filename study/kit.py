import importlib.util
import os
import tomllib
from pathlib import Path

REPO = Path(__file__).resolve().parent.parent
LIMITS = REPO / "signoff" / "deltarail.limits.toml"


def kit():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise SystemExit("PDK_ROOT must name the folder of the process kits")
    folder = Path(root) / "ihp-sg13g2" / "libs.tech" / "ngspice"
    if not folder.is_dir():
        raise SystemExit(f"no ngspice models under {folder}")
    return folder


def bench(name):
    """One of benches/ loaded as a module, since the benches are scripts and not a package."""
    spec = importlib.util.spec_from_file_location(name, REPO / "benches" / f"{name}.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def limits(path=LIMITS):
    with open(path, "rb") as file:
        return tomllib.load(file)


def corners(path=LIMITS):
    return {corner["name"]: corner for corner in limits(path)["corner"]}


def rows(path=LIMITS):
    return {row["figure"]: row for row in limits(path).get("spec", [])}


# The same model sections, temperature and parameters that signoff gives a bench at this corner; only
# the MOS libraries, since the shifters hold nothing else. A kit cell with other devices names its
# libraries as (file, section) pairs.
def header(corner, libraries=()):
    models = kit() / "models"
    lines = [f".lib {models}/cornerMOSlv.lib mos_{corner['process']}",
             f".lib {models}/cornerMOShv.lib mos_{corner['process']}"]
    lines += [f".lib {models}/{file} {section}" for file, section in libraries]
    lines += [f".temp {corner['temp']}", f".param vdd={corner['vdd']}"]
    lines += [f".param {name}={value}" for name, value in corner.get("params", {}).items()]
    return "\n".join(lines) + "\n"


def environment(folder):
    osdi = kit() / "osdi"
    lines = ["set num_threads=1", "set ng_nomodcheck"]
    lines += [f"osdi {path}" for path in sorted(osdi.glob("*.osdi"))]
    Path(folder).mkdir(parents=True, exist_ok=True)
    (Path(folder) / ".spiceinit").write_text("\n".join(lines) + "\n")
    return dict(os.environ, SPICE_USERINIT_DIR=str(folder), OPENBLAS_NUM_THREADS="1")
