"""LVS sign-off with the kit's deck: run_lvs.py --run_mode=deep against a SPICE netlist with pins
and sizes. Strict: no black boxes, top-level port names must match (no ignore_top_ports_mismatch).

run_lvs.py exits 0 even when the netlists differ, so the verdict comes from the log and the
.lvsdb cross-reference; the report lists unmatched devices (with parameters), nets and pins.
    python -m whittle.signoff.lvs X.gds X.spice [--top T] [--run-dir D]    exit 1 on mismatch"""
from __future__ import annotations

import argparse
import os
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

import klayout.db as db

from whittle.signoff.drc import PYTHON_EXE, top_cell_of

KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2"
RUN_LVS = KIT / "libs.tech/klayout/tech/lvs/run_lvs.py"
MATCH = "Congratulations! Netlists match."


@dataclass
class LvsResult:
    match: bool
    report: str
    lvsdb: str = ""
    wall_s: float = 0.0


def _dev_text(d) -> str:
    if d is None:
        return "(none)"
    cls = d.device_class()
    ps = " ".join(f"{p.name}={d.parameter(p.id()):.6g}" for p in cls.parameter_definitions()
                  if p.is_primary)
    terms = " ".join(f"{t.name}={d.net_for_terminal(t.id()).name if d.net_for_terminal(t.id()) else '-'}"
                     for t in cls.terminal_definitions())
    return f"{d.expanded_name()} {cls.name} {terms} {ps}"


def xref_report(lvsdb_path) -> tuple:
    """Walk the cross-reference: (mismatch lines, any_mismatch)."""
    lvs = db.LayoutVsSchematic()
    lvs.read(str(lvsdb_path))
    xref = lvs.xref()
    lines, bad = [], False
    ok = (db.NetlistCrossReference.Match, db.NetlistCrossReference.MatchWithWarning)
    for cp in xref.each_circuit_pair():
        a, b = cp.first(), cp.second()
        name = (a.name if a else "-") + " / " + (b.name if b else "-")
        st = xref.status(cp) if hasattr(xref, "status") else cp.status()
        if st not in ok:
            bad = True
            lines.append(f"circuit {name}: {st}")
        for dp in xref.each_device_pair(cp):
            if dp.status() not in ok:
                bad = True
                lines.append(f"  device layout: {_dev_text(dp.first())}\n         schematic: {_dev_text(dp.second())}")
        for npair in xref.each_net_pair(cp):
            if npair.status() not in ok:
                bad = True
                lines.append(f"  net layout {npair.first().expanded_name() if npair.first() else '(none)'}"
                             f" <-> schematic {npair.second().expanded_name() if npair.second() else '(none)'}")
        for pp in xref.each_pin_pair(cp):
            if pp.status() not in ok:
                bad = True
                lines.append(f"  pin layout {pp.first().name() if pp.first() else '(none)'}"
                             f" <-> schematic {pp.second().name() if pp.second() else '(none)'}")
    return lines, bad


def port_report(lvsdb_path, topcell: str) -> list:
    """Top-level port names that differ between layout labels and schematic pins (the kit's strict
    port mode fails on these even when every device and net matches)."""
    lvs = db.LayoutVsSchematic()
    lvs.read(str(lvsdb_path))
    lay = lvs.netlist().circuit_by_name(topcell)
    ref = lvs.reference.circuit_by_name(topcell.upper()) or lvs.reference.circuit_by_name(topcell)
    if lay is None or ref is None:
        return [f"top circuit {topcell} missing in {'layout' if lay is None else 'schematic'}"]
    lp = {(p.name() or "").upper() for p in lay.each_pin()}
    rp = {(p.name() or "").upper() for p in ref.each_pin()}
    out = []
    if rp - lp:
        out.append(f"  top ports in the schematic without a layout label: {sorted(rp - lp)}")
    if lp - rp:
        out.append(f"  top ports labelled in the layout but not in the schematic: {sorted(lp - rp)}")
    return out


def run_lvs(gds, netlist, topcell: str | None = None, run_dir=None) -> LvsResult:
    gds, netlist = Path(gds).resolve(), Path(netlist).resolve()
    topcell = topcell or top_cell_of(gds)
    run_dir = Path(run_dir or gds.parent / f"lvs_{topcell}").resolve()
    run_dir.mkdir(parents=True, exist_ok=True)
    for old in list(run_dir.glob("*.lvsdb")) + list(run_dir.glob("*.log")):
        old.unlink()
    cmd = [PYTHON_EXE, str(RUN_LVS), f"--layout={gds}", f"--netlist={netlist}", f"--run_dir={run_dir}",
           f"--topcell={topcell}", "--run_mode=deep"]
    env = dict(os.environ, PDK="ihp-sg13g2")
    t0 = time.time()
    p = subprocess.run(cmd, cwd=run_dir, env=env, capture_output=True, text=True, timeout=3600)
    wall = time.time() - t0
    out = p.stdout + p.stderr
    (run_dir / "run_lvs.out").write_text(out)
    logs = "".join(f.read_text(errors="replace") for f in run_dir.glob("*.log")) + out
    said_match = MATCH in logs
    said_fail = "Netlists don't match" in logs
    dbs = sorted(run_dir.glob("*.lvsdb"))
    lines, bad = ([], True)
    if dbs:
        lines, bad = xref_report(dbs[0])
    match = said_match and not said_fail and bool(dbs) and not bad
    head = f"LVS {gds.name} [{topcell}] vs {netlist.name}: {'MATCH' if match else 'MISMATCH'}"
    if not dbs:
        lines = ["no .lvsdb written; tail of the run output:", out[-3000:]]
    elif not said_match and not lines:
        lines = port_report(dbs[0], topcell)
        errs = [l.strip() for l in logs.splitlines() if "ERROR" in l or "rror:" in l][:10]
        if not lines:
            lines = ["no match verdict in the log; its error lines:"] + errs
    return LvsResult(match, "\n".join([head] + lines), str(dbs[0]) if dbs else "", wall)


def run_lvs_many(jobs, workers: int | None = None) -> list:
    """jobs: [(gds, netlist, topcell, run_dir), ...] -> [LvsResult], parallel processes (nproc)."""
    workers = workers or len(os.sched_getaffinity(0))
    with ThreadPoolExecutor(max_workers=workers) as ex:
        return list(ex.map(lambda j: run_lvs(*j), jobs))


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(prog="python -m whittle.signoff.lvs", description=__doc__.splitlines()[0])
    ap.add_argument("gds")
    ap.add_argument("netlist")
    ap.add_argument("--top")
    ap.add_argument("--run-dir")
    a = ap.parse_args(argv)
    r = run_lvs(a.gds, a.netlist, a.top, a.run_dir)
    print(r.report)
    print(f"({r.wall_s:.1f} s, lvsdb {r.lvsdb})")
    return 0 if r.match else 1


if __name__ == "__main__":
    sys.exit(main())
