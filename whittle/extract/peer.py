"""Peer comparison of our extraction against klayout-pex (kpex 2.5D), an independent implementation that runs here.

kpex needs Python >= 3.12 and its own venv (not part of `make test`):
    /root/.pyenv/versions/3.12.1/bin/python -m venv /tmp/extraction/kpexvenv
    /tmp/extraction/kpexvenv/bin/pip install klayout-pex
    KPEX=/tmp/extraction/kpexvenv/bin/kpex .venv/bin/python -m whittle.extract.peer [outdir [X.gds:X.spice ...]]
It writes docs/extraction-peer.md: per structure and net, our R / C to substrate / coupling against kpex's.
kpex carries its own copy of the kit coefficients (same numbers as the magic extract tech), its own LVS deck,
and counts same-layer sidewall coupling at half the coefficient (magic >= 8.3.679 convention); we count it in full
(the magic installed here, 8.3.629), so the coupling column is expected to differ by 2x and is shown both ways."""
from __future__ import annotations

import os
import re
import subprocess
import sys
import time
from pathlib import Path

import numpy as np

from whittle import ROOT
from whittle.extract import engine as E

KPEX = os.environ.get("KPEX", "/tmp/extraction/kpexvenv/bin/kpex")
UNITS = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "a": 1e-18, "k": 1e3, "meg": 1e6}


def _num(s: str) -> float:
    m = re.match(r"^([0-9.eE+-]+)([a-zA-Z]*)$", s)
    v = float(m.group(1))
    u = m.group(2).lower()
    return v * UNITS.get(u, UNITS.get(u[:1], 1.0)) if u else v


def run_kpex(gds: Path, mode: str, workdir: Path) -> dict:
    """Run kpex 2.5D; return {"R": [(a, b, ohm)], "C": [(a, b, F)], "pins": [...], "wall_s": s}."""
    out = workdir / f"{gds.stem}_{mode}"
    env = dict(os.environ, PDK="ihp-sg13g2", PATH=str(Path(KPEX).parent) + os.pathsep + os.environ["PATH"])
    t0 = time.time()
    p = subprocess.run([KPEX, "extract", "--pdk", "ihp-sg13g2", "--gds", str(gds), "--2.5D", "--mode", mode,
                        "--out-dir", str(out)], env=env, capture_output=True, text=True)
    wall = time.time() - t0
    files = list(out.glob("*/*_k25d_pex_netlist.spice"))
    if p.returncode or not files:
        raise RuntimeError(f"kpex failed on {gds} ({mode}):\n{p.stdout[-2000:]}\n{p.stderr[-2000:]}")
    res = {"R": [], "C": [], "pins": [], "wall_s": wall}
    for line in files[0].read_text().splitlines():
        f = line.split()
        if not f or f[0].startswith("*"):
            continue
        if f[0].upper() == ".SUBCKT":
            res["pins"] = f[2:]
        elif f[0][0] in "Rr":
            res["R"].append((f[1], f[2], _num(f[3])))
        elif f[0][0] in "Cc":
            res["C"].append((f[1], f[2], _num(f[3])))
    return res


def r_between(resistors, a, b) -> float:
    nodes = sorted({n for x, y, _ in resistors for n in (x, y)})
    if a not in nodes or b not in nodes:
        return float("nan")
    ix = {n: i for i, n in enumerate(nodes)}
    G = np.zeros((len(nodes), len(nodes)))
    for x, y, r in resistors:
        i, j = ix[x], ix[y]
        G[i, i] += 1 / r
        G[j, j] += 1 / r
        G[i, j] -= 1 / r
        G[j, i] -= 1 / r
    keep = [k for k in range(len(nodes)) if k != ix[b]]     # ground b, inject at a
    Z = np.linalg.inv(G[np.ix_(keep, keep)])
    i = keep.index(ix[a])
    return float(Z[i, i])


def _net_of(node: str) -> str:
    return node.split("|")[0]


def kpex_caps(cc: dict, ground=("sub!", "0", "VSUBS")) -> tuple:
    cg, cc_pairs = {}, {}
    for a, b, c in cc["C"]:
        na, nb = _net_of(a), _net_of(b)
        if b in ground or a in ground:
            n = na if b in ground else nb
            cg[n] = cg.get(n, 0.0) + c
        else:
            key = tuple(sorted((na, nb)))
            cc_pairs[key] = cc_pairs.get(key, 0.0) + c
    return cg, cc_pairs


MAGICRC = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc"
MAGIC_GROUND = ("sub", "VSUBS", "0", "GND")


def run_magic_cc(gds: Path, top: str, workdir: Path) -> dict:
    """magic (kit tech, ngspice style) C extraction: {"C": [(a, b, F)], "wall_s"} or {} when magic is absent."""
    import shutil
    if shutil.which("magic") is None:
        return {}
    w = workdir / f"magic_{top}"
    w.mkdir(parents=True, exist_ok=True)
    (w / "run.tcl").write_text("\n".join([
        "crashbackups stop", "drc off", f"gds read {gds}", f"load {top}", "select top cell", "extract all",
        "ext2spice cthresh 0", "ext2spice rthresh 0", f"ext2spice -o {top}_cc.spice", "quit -noprompt", ""]))
    t0 = time.time()
    subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", str(MAGICRC), "run.tcl"], cwd=w,
                   env=dict(os.environ, PDK="ihp-sg13g2"), capture_output=True, text=True, timeout=300)
    out = w / f"{top}_cc.spice"
    if not out.exists():
        return {}
    caps = []
    for line in out.read_text().splitlines():
        f = line.split()
        if f and f[0][0] in "Cc" and len(f) >= 4:
            caps.append((f[1], f[2], _num(f[3])))
    return {"C": caps, "wall_s": time.time() - t0}


def _caps_by_net(caps, node_net, ground) -> tuple:
    cg, cc_pairs = {}, {}
    for a, b, c in caps:
        na, nb = node_net(a), node_net(b)
        if a in ground or b in ground:
            n = na if b in ground else nb
            cg[n] = cg.get(n, 0.0) + c
        elif na != nb:
            key = tuple(sorted((na, nb)))
            cc_pairs[key] = cc_pairs.get(key, 0.0) + c
    return cg, cc_pairs


def compare(outdir: Path) -> list:
    """Rows (cell, quantity, ours, kpex, magic, note) on the drawn structures."""
    sys.path.insert(0, str(ROOT / "tests" / "cases"))
    import extraction_structures as S
    outdir.mkdir(parents=True, exist_ok=True)
    cases = [(S.long_wire, [("A", "A", "B")], []),
             (S.plate, [("P", "P", "Q")], []),
             (S.parallel_lines, [("A1", "A1", "B1"), ("A2", "A2", "B2")], [("A1", "A2")]),
             (S.serpentine, [("A", "A", "B")], []),
             (S.via_chain, [("A", "A", "B")], [])]
    rows = []
    nan = float("nan")
    for fn, rpairs, cpairs in cases:
        gds, top, _ = fn(outdir)
        t0 = time.time()
        ours = E.extract(gds, top)
        t_ours = time.time() - t0
        rc = run_kpex(Path(gds), "RC", outdir)
        cc = run_kpex(Path(gds), "CC", outdir)
        cg, ccp = kpex_caps(cc)
        mg = run_magic_cc(Path(gds), top, outdir)
        node_net = lambda n: next((k for k, r in ours.nets.items() if n in r.nodes), n)   # noqa: E731
        mcg, mcc = _caps_by_net(mg.get("C", []), node_net, MAGIC_GROUND)
        for net, a, b in rpairs:
            rows.append((top, f"R {a}-{b} (ohm)", ours.r(net, a, b), r_between(rc["R"], a, b), nan,
                         "magic R needs one-pin cells (notes/peer-extraction.md); not run"))
            rows.append((top, f"C {net}-substrate (fF)", ours.nets[net].c_ground * 1e15, cg.get(net, 0.0) * 1e15,
                         mcg.get(net, nan) * 1e15, ""))
        for a, b in cpairs:
            mine = ours.coupling_between(a, b) * 1e15
            rows.append((top, f"C {a}-{b} coupling (fF)", mine, ccp.get(tuple(sorted((a, b))), 0.0) * 1e15,
                         mcc.get(tuple(sorted((a, b))), nan) * 1e15,
                         f"ours/2 = {mine / 2:.4g}: kpex counts half the sidewall coefficient, magic 8.3.629 the "
                         f"full one with its offset rounded"))
        rows.append((top, "wall time (s)", t_ours, rc["wall_s"] + cc["wall_s"], mg.get("wall_s", nan),
                     "kpex includes its own LVS run (2 runs: RC and CC)"))
    return rows


def block_rows(gds: Path, lvs_spice: Path, top: str, outdir: Path, notes: dict | None = None) -> list:
    """Net-level comparison on a cell with devices. Both peers use VSS as the substrate node, so our
    C(net, substrate) + C(net, VSS) is compared with their C(net, VSS); then each net's total and every pair."""
    from whittle.extract.flow import extract_block
    notes = notes or {}
    ext, _, _ = extract_block(gds, lvs_spice, top, outdir / f"{top}_run")
    cc = run_kpex(Path(gds), "CC", outdir)
    _, kp = kpex_caps(cc, ground=())
    mg = run_magic_cc(Path(gds), top, outdir)
    _, mp = _caps_by_net(mg.get("C", []), lambda n: n, ())
    nan = float("nan")
    rows = []
    nets = sorted(n for n in ext.nets if n != "VSS" and not n.startswith("n"))   # named nets
    for net in nets:
        mine = (ext.nets[net].c_ground + ext.coupling_between(net, "VSS")) * 1e15
        key = tuple(sorted((net, "VSS")))
        rows.append((top, f"C {net}-(VSS+substrate) (fF)", mine, kp.get(key, 0.0) * 1e15, mp.get(key, nan) * 1e15,
                     notes.get(net, "")))
    for net in nets:     # total C of a net (to everything): the split differs between the tools, the sum less
        mine = (ext.nets[net].c_ground + sum(ext.coupling_between(net, o) for o in ext.nets if o != net)) * 1e15
        rows.append((top, f"C {net} total (fF)", mine, sum(c for k, c in kp.items() if net in k) * 1e15,
                     sum(c for k, c in mp.items() if net in k) * 1e15 if mp else nan, notes.get(net, "")))
    for i, a in enumerate(nets):
        for b in nets[i + 1:]:
            key = tuple(sorted((a, b)))
            rows.append((top, f"C {a}-{b} coupling (fF)", ext.coupling_between(a, b) * 1e15,
                         kp.get(key, 0.0) * 1e15, mp.get(key, nan) * 1e15, ""))
    return rows


def inverter_rows(outdir: Path) -> list:
    """The inverter + cmim test cell (devices, several layers)."""
    sys.path.insert(0, str(ROOT / "tests" / "cases"))
    import extraction_structures as S
    gds, top, f = S.inverter_cap(outdir)
    (outdir / "inv_cap.spice").write_text(f["lvs"])
    return block_rows(gds, outdir / "inv_cap.spice", top, outdir,
                      {"OUT": "kpex counts the cmim's MIM plates as a parasitic (no cmim device in its deck)"})


def _pct(a, b):
    return f"{a / b - 1:+.1%}" if b == b and b != 0 and a == a else "—"


def write_doc(rows, path: Path):
    L = ["# Extraction peer comparison: whittle.extract vs klayout-pex 2.5D and magic",
         "", "Generated by `python -m whittle.extract.peer` (kpex 0.6.12 2.5D, modes RC and CC, from a Python 3.12",
         "venv, see the module docstring; magic 8.3.629 with the kit's magicrc, C only). Structures:",
         "`tests/cases/extraction_structures.py`. R is between pin centres, C in fF. Same-layer coupling: we use the",
         "full sidewall coefficient (as magic 8.3.629), kpex half of it. Both peers read the same kit coefficient set",
         "as we do (kpex from its own copy), so this checks the implementation, not the coefficients.",
         "Rows of a block name (esd, mux, amp) come from that block's GDS as `whittle.blocks` drew it when the",
         "script ran (given as GDS:LVS-netlist arguments); `n<k>` nets are left out, their names differ per tool.", "",
         "| cell | quantity | ours | kpex | magic | ours vs kpex | ours vs magic | note |",
         "|---|---|---|---|---|---|---|---|"]
    fmt = lambda v: f"{v:.4g}" if v == v else "—"   # noqa: E731
    for cell, q, a, b, m, note in rows:
        L.append(f"| {cell} | {q} | {fmt(a)} | {fmt(b)} | {fmt(m)} | {_pct(a, b)} | {_pct(a, m)} | {note} |")
    L.append("")
    path.write_text("\n".join(L))


def main(argv=None) -> int:
    argv = sys.argv[1:] if argv is None else argv
    outdir = Path(argv[0] if argv else "/tmp/extraction/peer")
    if not Path(KPEX).exists():
        print(f"kpex not found at {KPEX}; see the module docstring for its venv", file=sys.stderr)
        return 2
    rows = compare(outdir)
    try:
        rows += inverter_rows(outdir)
    except Exception as exc:      # the LVS / device part needs klayout; keep the structure rows
        print(f"inverter comparison skipped: {exc}", file=sys.stderr)
    # block layouts given as GDS:LVS-netlist pairs (e.g. build/<variant>/esd.gds:build/<variant>/esd.spice)
    for pair in argv[1:]:
        g, sp = pair.split(":")
        from whittle.signoff.drc import top_cell_of
        rows += block_rows(Path(g), Path(sp), top_cell_of(g), outdir)
    doc = ROOT / "docs" / "extraction-peer.md"
    write_doc(rows, doc)
    print(doc.read_text())
    return 0


if __name__ == "__main__":
    sys.exit(main())
