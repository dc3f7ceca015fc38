"""`make drc` and `make lvs`: the kit's decks (through our wrappers) on every block GDS in
build/<variant>/, in parallel; counts and verdicts go into signoff.json."""
from __future__ import annotations

from pathlib import Path

from whittle.blocks import LAYOUTS
from whittle.signoff.report import set_block


def _present(outdir: Path) -> list:
    return [b for b in LAYOUTS if (outdir / f"{b}.gds").exists()]


def run_drc(variant, outdir) -> int:
    from whittle.signoff.drc import run_drc_many
    outdir = Path(outdir)
    blocks = _present(outdir)
    if not blocks:
        print("drc: no block GDS in", outdir, "- run `make gds` first")
        return 3
    print(f"drc: {len(blocks)} blocks ({', '.join(blocks)}) in parallel", flush=True)
    results = run_drc_many([(outdir / f"{b}.gds", b, outdir / f"drc_{b}") for b in blocks])
    rc = 0
    for b, r in zip(blocks, results):
        set_block(variant, b, drc_errors=r.total, drc_per_rule=r.per_rule, bench_wall_s={"drc": round(r.wall_s, 1)})
        print(f"  {b}: {r.total} DRC errors" + (f" {r.per_rule}" if r.total else ""))
        rc = rc or (1 if r.total else 0)
    missing = [b for b in LAYOUTS if b not in blocks]
    if missing:
        print(f"drc: no GDS yet for {', '.join(missing)}")
        rc = rc or 3
    return rc


def run_lvs(variant, outdir) -> int:
    from whittle.signoff.lvs import run_lvs_many
    outdir = Path(outdir)
    blocks = [b for b in _present(outdir) if (outdir / f"{b}.spice").exists()]
    if not blocks:
        print("lvs: no block GDS with its netlist in", outdir, "- run `make netlist gds` first")
        return 3
    print(f"lvs: {len(blocks)} blocks ({', '.join(blocks)}) in parallel", flush=True)
    results = run_lvs_many([(outdir / f"{b}.gds", outdir / f"{b}.spice", b, outdir / f"lvs_{b}") for b in blocks])
    rc = 0
    for b, r in zip(blocks, results):
        set_block(variant, b, lvs="match" if r.match else "mismatch", bench_wall_s={"lvs": round(r.wall_s, 1)})
        print(f"  {b}: LVS {'match' if r.match else 'MISMATCH'}")
        if not r.match:
            print("    " + r.report.replace("\n", "\n    ")[:3000])
            rc = 1
    missing = [b for b in LAYOUTS if b not in blocks]
    if missing:
        print(f"lvs: no GDS yet for {', '.join(missing)}")
        rc = rc or 3
    return rc
