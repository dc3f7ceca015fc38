"""DRC sign-off with the kit's deck: run_drc.py under $PYTHON_EXE, main + extra (maximal) +
antenna rule sets; density is left out (--no_density) because it only applies to a filled tile.

Violations are counted per rule from the merged .lyrdb (the script's own exit code is not used).
    python -m whittle.signoff.drc X.gds [--top T] [--run-dir D]      exit 1 on any violation"""
from __future__ import annotations

import argparse
import os
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

import klayout.db as db
import klayout.rdb as rdb

KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2"
RUN_DRC = KIT / "libs.tech/klayout/tech/drc/run_drc.py"
PYTHON_EXE = os.environ.get("PYTHON_EXE", "/opt/eda/bin/python3")


@dataclass
class DrcResult:
    total: int
    per_rule: dict = field(default_factory=dict)
    report: str = ""          # path of the merged .lyrdb
    wall_s: float = 0.0
    log: str = ""

    @property
    def clean(self) -> bool:
        return self.total == 0

    def summary(self) -> str:
        rules = ", ".join(f"{k}: {v}" for k, v in sorted(self.per_rule.items()))
        return f"{self.total} violations" + (f" ({rules})" if rules else "")


def count_lyrdb(path) -> dict:
    """{rule name: item count} over every category with items (sub-categories included)."""
    db_ = rdb.ReportDatabase("")
    db_.load(str(path))
    out = {}

    def walk(cat):
        n = cat.num_items()
        if n and not any(True for _ in cat.each_sub_category()):
            out[cat.name()] = out.get(cat.name(), 0) + n
        for sub in cat.each_sub_category():
            walk(sub)
    for cat in db_.each_category():
        walk(cat)
    return out


def markers(report) -> list:
    """[(rule, DBox in um)] of every violation in a .lyrdb (to say where a failure is)."""
    r = rdb.ReportDatabase("")
    r.load(str(report))
    out = []
    for it in r.each_item():
        name = r.category_by_id(it.category_id()).name()
        for v in it.each_value():
            for test, get in ((v.is_box, v.box), (v.is_polygon, v.polygon), (v.is_edge_pair, v.edge_pair),
                              (v.is_edge, v.edge)):
                if test():
                    out.append((name, get().bbox()))
                    break
    return out


def top_cell_of(gds) -> str:
    ly = db.Layout()
    ly.read(str(gds))
    tops = ly.top_cells()
    if len(tops) != 1:
        raise ValueError(f"{gds}: {len(tops)} top cells, pass --top")
    return tops[0].name


def run_drc(gds, topcell: str | None = None, run_dir=None, antenna: bool = True) -> DrcResult:
    """Run the full kit deck (density aside) on one cell; count violations per rule. The kit's
    klayout process has been seen to crash (SIGSEGV) under load: a run that produced no report is
    tried once more; violations are never retried."""
    r = _run_drc_once(gds, topcell, run_dir, antenna)
    if "DRC_RUN_FAILED" in r.per_rule:
        r = _run_drc_once(gds, topcell, run_dir, antenna)
    return r


def _run_drc_once(gds, topcell, run_dir, antenna) -> DrcResult:
    gds = Path(gds).resolve()
    topcell = topcell or top_cell_of(gds)
    run_dir = Path(run_dir or gds.parent / f"drc_{topcell}").resolve()
    run_dir.mkdir(parents=True, exist_ok=True)
    for old in list(run_dir.glob("*.lyrdb")) + list(run_dir.glob("*.log")):
        old.unlink()
    cmd = [PYTHON_EXE, str(RUN_DRC), f"--path={gds}", f"--topcell={topcell}", f"--run_dir={run_dir}",
           "--no_density", "--run_mode=deep"] + (["--antenna"] if antenna else [])
    env = dict(os.environ, PDK="ihp-sg13g2")
    t0 = time.time()
    p = subprocess.run(cmd, cwd=run_dir, env=env, capture_output=True, text=True, timeout=3600)
    wall = time.time() - t0
    (run_dir / "run_drc.out").write_text(p.stdout + p.stderr)
    full = sorted(run_dir.glob("*_full.lyrdb"))
    # every deck we asked for must have run: a missing deck log means a partial check, not a pass
    decks = ["main", "sg13g2_maximal"] + (["antenna"] if antenna else [])
    missing = [d for d in decks if not list(run_dir.glob(f"*_{d}.log"))]
    if p.returncode not in (0, 1) or missing:
        return DrcResult(1, {"DRC_RUN_FAILED": 1}, "", wall,
                         f"rc={p.returncode}, deck logs missing: {missing}\n" + p.stdout[-3000:] + p.stderr[-3000:])
    if not full:
        # no merged report means the run itself broke: count that as a failure, never as clean
        return DrcResult(1, {"DRC_RUN_FAILED": 1}, "", wall, p.stdout[-3000:] + p.stderr[-3000:])
    per_rule = count_lyrdb(full[0])
    return DrcResult(sum(per_rule.values()), per_rule, str(full[0]), wall, "")


def run_drc_many(jobs, workers: int | None = None) -> list:
    """jobs: [(gds, topcell, run_dir), ...] -> [DrcResult], run as parallel processes (nproc)."""
    workers = workers or len(os.sched_getaffinity(0))
    with ThreadPoolExecutor(max_workers=workers) as ex:
        return list(ex.map(lambda j: run_drc(*j), jobs))


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(prog="python -m whittle.signoff.drc", description=__doc__.splitlines()[0])
    ap.add_argument("gds")
    ap.add_argument("--top")
    ap.add_argument("--run-dir")
    ap.add_argument("--no-antenna", action="store_true")
    a = ap.parse_args(argv)
    r = run_drc(a.gds, a.top, a.run_dir, antenna=not a.no_antenna)
    print(f"DRC {a.gds} [{a.top or ''}]: {r.summary()}  ({r.wall_s:.1f} s, report {r.report})")
    if r.log:
        print(r.log, file=sys.stderr)
    return 1 if r.total else 0


if __name__ == "__main__":
    sys.exit(main())
