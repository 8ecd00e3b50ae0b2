import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "study"))

import hl_probe as probe  # noqa: E402
import size_shifters as sizing  # noqa: E402


def test_each_candidate_is_a_down_shifter_subckt_with_island_pmos_of_at_most_0p48_um_a_finger():
    for name, body in probe.CANDIDATES.items():
        text = probe.netlist(body)
        assert text.startswith(f".subckt ls_hl_x1 {probe.PORTS}\n") and text.rstrip().endswith(".ends ls_hl_x1")
        for device, part in sizing.devices(text).items():
            if part["model"] == "sg13_hv_pmos":
                assert part["w"] / part["ng"] <= 0.48 + 1e-9, (name, device)


def test_a_bench_that_prints_no_edge_is_a_failed_point(tmp_path, monkeypatch):
    class Done:
        returncode, stdout, stderr = 0, "rise_ns = 0.1\n", ""
    monkeypatch.setattr(probe, "RUNS", tmp_path)
    monkeypatch.setattr(probe.subprocess, "run", lambda *args, **kwargs: Done())
    corner = {"process": "tt", "temp": 25, "vdd": 3.3, "params": {"vddl": 1.2}}
    found = probe.run(("thick_n108_p1x048", "typ", corner, "edges"))
    assert found == {"failed": "edges: no fall_ns, worst_edge_ns, vddl_energy_fj"}
    Done.stdout = "rise_ns = 0.1\nfall_ns = 0.2\nworst_edge_ns = 0.2\nvddl_energy_fj = 30.0\n"
    assert probe.run(("thick_n108_p1x048", "typ", corner, "edges")) == {"rise_ns": 0.1, "fall_ns": 0.2, "worst_edge_ns": 0.2,
                                                                         "vddl_energy_fj": 30.0}
    Done.returncode, Done.stderr = 1, "edges: ngspice exit code 1\n"
    assert probe.run(("thick_n108_p1x048", "typ", corner, "edges")) == {"failed": "edges: edges: ngspice exit code 1"}
