"""The 2-input mux after extraction (the shipped variants cover 4 and 8 inputs end to end): its layout
is drawn, matched by LVS and extracted by our engine, and the mux rows (Ron at mid-rail, leakage at
85 C) are measured again on the extracted netlist at the post-layout corners and held to the spec table."""
import json
import os
import subprocess
import sys

from whittle import BUILD, ROOT
from whittle.spec import load_spec, load_variant

RECORD = ROOT / "tests/cases/tmux2_pex.yaml"


def test_mux2_rows_hold_after_extraction(monkeypatch):
    v = load_variant(RECORD)
    env = dict(os.environ, PDK="ihp-sg13g2")
    for target in ("sizing", "netlist", "gds", "lvs"):
        p = subprocess.run([sys.executable, "-m", "whittle", target, str(RECORD)], cwd=ROOT, env=env,
                           capture_output=True, text=True, timeout=900)
        assert p.returncode == 0, f"{target}: {p.stdout[-2000:]}{p.stderr[-2000:]}"
    import whittle.extract.flow as flow
    monkeypatch.setattr(flow, "BLOCKS", ("mux",))
    assert flow.run(v, BUILD / v.name) == 0
    doc = json.loads((BUILD / v.name / "signoff.json").read_text())
    mux = doc["blocks"]["mux"]
    assert mux["lvs"] == "match"
    rows = [r for r in mux["spec"] if r["view"] == "extracted"]
    spec = load_spec()
    ron = {r["corner"]: r for r in rows if r["row"] == "mux_ron"}
    assert set(ron) == set(spec.post_layout_corners)
    leak = [r for r in rows if r["row"] == "mux_leak_85c"]
    assert leak
    for r in list(ron.values()) + leak:
        assert r["value"] > 0 and r["pass"] and spec.row(r["row"]).passes(r["value"], r["corner"]), r
