import json
import os
import shutil
import subprocess
import sys
import tomllib
from pathlib import Path

import pytest

REPO = Path(__file__).resolve().parent.parent
IMPORTER = REPO / "tech" / "import_kit.py"
TABLE = REPO / "tech" / "sg13g2.toml"
CASES = Path(__file__).resolve().parent / "cases" / "rule_table"

# The rules the cell generator reads; the Makefile requires them.
GENERATOR_RULES = ("grid,NW_b1,NW_c1,NW_d1,NW_e1,pSD_b,pSD_c,pSD_c1,pSD_i1,pSD_j1,Act_b,Cnt_a,Cnt_b,"
                   "Cnt_c,Cnt_d,Cnt_e,Cnt_f,Gat_a3,Gat_a4,Gat_c,M1_a,M1_b,M1_c1,V1_a,V1_c,TGO_a")


def importer(*args, env=None):
    return subprocess.run([sys.executable, str(IMPORTER), *map(str, args)],
                          capture_output=True, text=True, env=env)


def lyp_text(entries):
    body = "".join(f"  <properties>\n    <name>{n}</name>\n    <source>{s}</source>\n  </properties>\n"
                   for n, s in entries)
    return f'<?xml version="1.0" encoding="UTF-8"?>\n<layer-properties>\n{body}</layer-properties>\n'


@pytest.fixture
def small(tmp_path):
    """Copies of the small inputs and the test table in tmp_path."""
    for name in ("layers3.lyp", "devices4.json", "rules3.json", "table.toml"):
        shutil.copy(CASES / name, tmp_path / name)
    return tmp_path


def run_small(d, *extra, lyp=None, rules=None, devices=None, table=None):
    return importer("--lyp", lyp or d / "layers3.lyp", "--rules-json", rules or d / "rules3.json",
                    "--devices-json", devices or d / "devices4.json", "--table", table or d / "table.toml", *extra)


# 1. The committed table and the kit
# These read the kit under $PDK_ROOT and fail, rather than skip, when it is not there.

def test_regenerated_table_equals_committed(tmp_path):
    copy = tmp_path / "sg13g2.toml"
    shutil.copy(TABLE, copy)
    r = importer("--table", copy)
    assert r.returncode == 0, r.stderr
    assert copy.read_bytes() == TABLE.read_bytes()
    r = importer("--check")
    assert r.returncode == 0, r.stderr


def test_committed_table_reads_and_holds_generator_rules():
    with open(TABLE, "rb") as f:
        table = tomllib.load(f)
    assert set(table) == {"template", "layers", "devices", "rules"}
    assert table["devices"]["sg13_hv_nmos_w_min"] == 0.30
    assert TABLE.read_text().startswith("# Written in part by tech/import_kit.py")
    r = importer("--check", "--require", GENERATOR_RULES)
    assert r.returncode == 0, r.stderr


def test_no_pdk_root_and_no_paths_fails(tmp_path):
    env = {k: v for k, v in os.environ.items() if k != "PDK_ROOT"}
    r = importer("--check", env=env)
    assert r.returncode == 1
    assert "PDK_ROOT is not set" in r.stderr


# 2. Writing from the small inputs

def test_small_table_written(small):
    r = run_small(small)
    assert r.returncode == 0, r.stderr
    text = (small / "table.toml").read_text()
    assert text.startswith("# Written in part by tech/import_kit.py")
    template = (CASES / "table.toml").read_text().split("\n[template]\n", 1)[1]
    assert "\n[template]\n" + template + "\n[layers]\n" in text  # line for line, comments included
    layers = text.split("[layers]\n", 1)[1].split("\n\n")[0].splitlines()[1:]
    assert layers == ['"Activ.drawing" = [1, 0]', '"GatPoly.drawing" = [5, 0]', '"Metal1.drawing" = [8, 0]']
    devices = text.split("[devices]\n", 1)[1].split("\n\n")[0].splitlines()[1:]
    assert devices == ["sg13_lv_nmos_w_min = 0.15", "sg13_lv_nmos_l_min = 0.13", "sg13_lv_pmos_w_min = 0.15",
                       "sg13_lv_pmos_l_min = 0.13", "sg13_hv_nmos_w_min = 0.3", "sg13_hv_nmos_l_min = 0.45",
                       "sg13_hv_pmos_w_min = 0.3", "sg13_hv_pmos_l_min = 0.4"]
    rules = text.split("[rules]\n", 1)[1].splitlines()[1:]
    assert rules == ["grid = 0.005", "NW_b1 = 1.8", "Cnt_b1_nr = 4"]
    parsed = tomllib.loads(text)
    assert parsed["template"] == {"m1_pitch": 0.42, "tracks": 12}
    assert type(parsed["rules"]["Cnt_b1_nr"]) is int
    # a second run changes nothing and --check passes
    r = run_small(small)
    assert r.returncode == 0 and "unchanged" in r.stdout
    assert (small / "table.toml").read_text() == text
    assert run_small(small, "--check").returncode == 0


def test_numbers_read_back_equal(small):
    values = {"tiny": 1e-05, "huge": 1e16, "one": 1.0, "zero": 0, "zero_float": 0.0, "big_int": 250000,
              "third": 1 / 3}
    (small / "rules3.json").write_text(json.dumps({"drc_rules": values}))
    assert run_small(small).returncode == 0
    text = (small / "table.toml").read_text()
    assert "tiny = 0.00001\n" in text and "huge = 10000000000000000.0\n" in text
    assert "e-" not in text.split("[rules]")[1] and "e+" not in text.split("[rules]")[1]
    got = tomllib.loads(text)["rules"]
    assert got == values
    assert {k: type(v) for k, v in got.items()} == {k: type(v) for k, v in values.items()}


def test_kit_no_value_left_out_and_required_fails(small):
    (small / "rules3.json").write_text('{"drc_rules": {"grid": 0.005, "LBE_h": "No value"}}')
    r = run_small(small)
    assert r.returncode == 0, r.stderr
    text = (small / "table.toml").read_text()
    assert '# LBE_h: the kit gives "No value"; left out' in text
    assert "LBE_h" not in tomllib.loads(text)["rules"]
    r = run_small(small, "--check", "--require", "LBE_h")
    assert r.returncode == 1 and "lacks required rule LBE_h" in r.stderr


# 3. --check

@pytest.fixture
def written(small):
    assert run_small(small).returncode == 0
    return small


def edit_check(d, old, new):
    path = d / "table.toml"
    text = path.read_text()
    assert old in text
    path.write_text(text.replace(old, new, 1))
    before = path.read_bytes()
    r = run_small(d, "--check")
    assert path.read_bytes() == before  # --check writes nothing
    return r


def test_check_fails_on_changed_rule(written):
    r = edit_check(written, "NW_b1 = 1.8\n", "NW_b1 = 1.9\n")
    assert r.returncode == 1
    assert "in [rules]" in r.stderr and "NW_b1 = 1.9" in r.stderr


def test_check_fails_on_removed_layer(written):
    r = edit_check(written, '"GatPoly.drawing" = [5, 0]\n', "")
    assert r.returncode == 1
    assert "in [layers]" in r.stderr and "GatPoly.drawing" in r.stderr


def test_check_fails_on_changed_device_limit(written):
    r = edit_check(written, "sg13_hv_nmos_w_min = 0.3\n", "sg13_hv_nmos_w_min = 0.35\n")
    assert r.returncode == 1
    assert "in [devices]" in r.stderr and "sg13_hv_nmos_w_min = 0.35" in r.stderr


def test_check_names_first_section(written):
    path = written / "table.toml"
    path.write_text(path.read_text().replace("NW_b1 = 1.8", "NW_b1 = 1.9").replace("[8, 0]", "[8, 1]"))
    r = run_small(written, "--check")
    assert r.returncode == 1 and "in [layers]" in r.stderr and "[rules]" not in r.stderr


def test_check_fails_on_changed_header(written):
    r = edit_check(written, "# Written in part", "# Written by hand")
    assert r.returncode == 1 and "in header" in r.stderr


def test_check_passes_on_written_table(written):
    r = run_small(written, "--check")
    assert r.returncode == 0, r.stderr


# 4. Inputs that must stop the importer, each named

def test_missing_lyp(small):
    r = run_small(small, lyp=small / "absent.lyp")
    assert r.returncode == 1 and "absent.lyp" in r.stderr and "not found" in r.stderr


def test_missing_json(small):
    r = run_small(small, rules=small / "absent.json")
    assert r.returncode == 1 and "absent.json" in r.stderr and "not found" in r.stderr


def test_missing_table(small):
    r = run_small(small, table=small / "absent.toml")
    assert r.returncode == 1 and "absent.toml" in r.stderr and "not found" in r.stderr


def test_missing_devices_json(small):
    r = run_small(small, devices=small / "absent.json")
    assert r.returncode == 1 and "absent.json" in r.stderr and "not found" in r.stderr


def test_garbled_xml(small):
    (small / "layers3.lyp").write_text("<layer-properties><properties><name>Activ.drawing</name>")
    r = run_small(small)
    assert r.returncode == 1 and "garbled layer properties file" in r.stderr and "layers3.lyp" in r.stderr


def test_garbled_json(small):
    (small / "rules3.json").write_text('{"drc_rules": {"grid": 0.005,')
    r = run_small(small)
    assert r.returncode == 1 and "garbled rule values file" in r.stderr and "rules3.json" in r.stderr


def test_garbled_devices_json(small):
    (small / "devices4.json").write_text('{"techParams": {"nmos_minW": "0.15u",')
    r = run_small(small)
    assert r.returncode == 1 and "garbled technology parameters file" in r.stderr and "devices4.json" in r.stderr


def test_devices_json_without_tech_params(small):
    (small / "devices4.json").write_text('{"Layers": {}}')
    r = run_small(small)
    assert r.returncode == 1 and 'no "techParams" object' in r.stderr


@pytest.mark.parametrize("key, model", [("nmosHV_minW", "sg13_hv_nmos"), ("pmos_minL", "sg13_lv_pmos")])
def test_missing_device_limit(small, key, model):
    path = small / "devices4.json"
    data = json.loads(path.read_text())
    del data["techParams"][key]
    path.write_text(json.dumps(data))
    r = run_small(small)
    assert r.returncode == 1 and f"no {key} for {model}" in r.stderr and "devices4.json" in r.stderr


@pytest.mark.parametrize("value", ["0.30", "0.30um", "u", "-0.30u", "0u", "0.0u", "abc", 0.3, None])
def test_garbled_device_limit(small, value):
    path = small / "devices4.json"
    data = json.loads(path.read_text())
    data["techParams"]["nmosHV_minW"] = value
    path.write_text(json.dumps(data))
    r = run_small(small)
    assert r.returncode == 1 and "nmosHV_minW for sg13_hv_nmos is" in r.stderr and "not a length" in r.stderr


def test_device_limits_on_either_side_of_garbled(small):
    # the passing side of test_garbled_device_limit: a whole number and a long fraction are kept
    path = small / "devices4.json"
    data = json.loads(path.read_text())
    data["techParams"] |= {"nmosHV_minW": "1u", "pmosHV_minW": "0.305u"}
    path.write_text(json.dumps(data))
    assert run_small(small).returncode == 0
    devices = tomllib.loads((small / "table.toml").read_text())["devices"]
    assert (devices["sg13_hv_nmos_w_min"], devices["sg13_hv_pmos_w_min"]) == (1.0, 0.305)


@pytest.mark.parametrize("source", ["1-0", "1/", "/0", "-1/0", "1/0@1", "a/0", ""])
def test_bad_source(small, source):
    (small / "layers3.lyp").write_text(lyp_text([("Activ.drawing", "1/0"), ("GatPoly.drawing", source)]))
    r = run_small(small)
    assert r.returncode == 1
    assert "'GatPoly.drawing'" in r.stderr and f"source '{source}', not N/M" in r.stderr


def test_good_source_next_to_bad(small):
    # the passing side of test_bad_source and test_source_past_gds_limit: 0 and 32767 are kept
    (small / "layers3.lyp").write_text(lyp_text([("Activ.drawing", "0/0"), ("GatPoly.drawing", "32767/32767")]))
    assert run_small(small).returncode == 0
    assert tomllib.loads((small / "table.toml").read_text())["layers"]["GatPoly.drawing"] == [32767, 32767]


@pytest.mark.parametrize("source", ["32768/0", "0/32768"])
def test_source_past_gds_limit(small, source):
    (small / "layers3.lyp").write_text(lyp_text([("Activ.drawing", "1/0"), ("GatPoly.drawing", source)]))
    r = run_small(small)
    assert r.returncode == 1 and "'GatPoly.drawing'" in r.stderr and "beyond the GDS limit 32767" in r.stderr


def test_duplicate_layer_name(small):
    (small / "layers3.lyp").write_text(lyp_text([("Activ.drawing", "1/0"), ("Activ.drawing", "1/1")]))
    r = run_small(small)
    assert r.returncode == 1 and "duplicate layer name 'Activ.drawing'" in r.stderr


def test_lyp_without_entries(small):
    (small / "layers3.lyp").write_text(lyp_text([]))
    r = run_small(small)
    assert r.returncode == 1 and "no layer entries" in r.stderr


@pytest.mark.parametrize("value", ['"abc"', "true", "null", "NaN", "Infinity", "[1]", '{"a": 1}'])
def test_non_numeric_rule(small, value):
    (small / "rules3.json").write_text('{"drc_rules": {"grid": 0.005, "NW_b1": %s}}' % value)
    r = run_small(small)
    assert r.returncode == 1 and "rule NW_b1 has non-" in r.stderr


def test_json_without_drc_rules(small):
    (small / "rules3.json").write_text('{"rules": {"grid": 0.005}}')
    r = run_small(small)
    assert r.returncode == 1 and 'no "drc_rules" object' in r.stderr


def test_json_empty_drc_rules(small):
    (small / "rules3.json").write_text('{"drc_rules": {}}')
    r = run_small(small)
    assert r.returncode == 1 and '"drc_rules" is empty' in r.stderr


def test_json_duplicate_rule(small):
    (small / "rules3.json").write_text('{"drc_rules": {"NW_b1": 1.8, "NW_b1": 1.9}}')
    r = run_small(small)
    assert r.returncode == 1 and "duplicate key 'NW_b1'" in r.stderr


def test_table_without_template(small):
    (small / "table.toml").write_text("[rules]\ngrid = 0.005\n")
    r = run_small(small)
    assert r.returncode == 1 and "no [template] section" in r.stderr and "table.toml" in r.stderr
    assert (small / "table.toml").read_text() == "[rules]\ngrid = 0.005\n"


def test_garbled_table(small):
    (small / "table.toml").write_text("[template]\nm1_pitch = = 0.42\n")
    r = run_small(small)
    assert r.returncode == 1 and "garbled rule table" in r.stderr and "table.toml" in r.stderr


def test_table_with_unknown_section(small):
    path = small / "table.toml"
    path.write_text(path.read_text() + "\n[extra]\nkept = 1\n")
    r = run_small(small)
    assert r.returncode == 1 and "'extra'" in r.stderr


# 5. --require

def test_require_present_rule(written):
    r = run_small(written, "--check", "--require", "NW_b1,grid")
    assert r.returncode == 0, r.stderr


def test_require_made_up_rule(written):
    r = run_small(written, "--require", "NW_b1,NW_zz", "--require", "NW_yy")
    assert r.returncode == 1
    assert "lacks required rule NW_zz" in r.stderr and "lacks required rule NW_yy" in r.stderr
    assert "rule NW_b1" not in r.stderr


def test_require_empty_name(written):
    r = run_small(written, "--require", "NW_b1,")
    assert r.returncode == 1 and "empty rule name" in r.stderr
