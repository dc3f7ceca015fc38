"""`make sim`: every block's bench suite for one variant (short form; FULL=1 for every corner
and the 30-run Monte Carlo). Prints which block runs and how many are left."""
from __future__ import annotations

import importlib
import os
import time

from whittle.signoff.report import set_block

SUITES = [("amp", "whittle.benches.amp", "run_amp_benches"),
          ("mux", "whittle.benches.mux", "run_mux_benches"),
          ("esd", "whittle.benches.esd", "run_esd_benches"),
          ("channel", "whittle.benches.channel", "run_channel_benches")]


def full_requested() -> bool:
    return os.environ.get("WHITTLE_FULL", "0") not in ("", "0", "false", "no")


def run(variant, outdir) -> int:
    full = full_requested()
    rc = 0
    for i, (block, mod, fn) in enumerate(SUITES, 1):
        print(f"[sim {i}/{len(SUITES)}] {variant.name}: {block} benches ({'full' if full else 'short'} form)",
              flush=True)
        try:
            func = getattr(importlib.import_module(mod), fn)
        except ModuleNotFoundError:
            print(f"  {block}: bench suite not built yet", flush=True)
            rc = rc or 3
            continue
        t0 = time.time()
        res = func(variant, outdir, full=full)
        set_block(variant, block, bench_wall_s={"suite_total": round(time.time() - t0, 2)})
        failed = res.get("rc", 0) if isinstance(res, dict) else int(bool(res))
        rc = rc or failed
    return rc
