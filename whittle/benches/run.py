"""`make sim`: every block's bench suite for one variant. The schematic benches of amp, mux and ESD run
at every corner of the spec table (the amp's offset over the 30-run fixed-seed Monte Carlo); the
channel's step at the typical corner and the two extremes. FULL=1 adds resolution (50 points a decade
in the loop gain, the 7-point Cf grid, steps at the class ends) and the channel at every corner.
Prints which block runs and how many are left."""
from __future__ import annotations

import importlib
import os
import time

from whittle.signoff.report import set_block
from whittle.spec import load_spec

SUITES = [("amp", "whittle.benches.amp", "run_amp_benches"),
          ("amp (annotated view)", "whittle.benches.amp", "run_amp_annotated"),
          ("mux", "whittle.benches.mux", "run_mux_benches"),
          ("esd", "whittle.benches.esd", "run_esd_benches"),
          ("channel", "whittle.benches.channel", "run_channel_benches")]
# the blocks whose schematic benches run at every spec corner in every form
EVERY_CORNER = ("amp", "amp (annotated view)", "mux", "esd")


def full_requested() -> bool:
    return os.environ.get("WHITTLE_FULL", "0") not in ("", "0", "false", "no")


def run(variant, outdir) -> int:
    full = full_requested()
    rc = 0
    for i, (block, mod, fn) in enumerate(SUITES, 1):
        print(f"[sim {i}/{len(SUITES)}] {variant.name}: {block} benches ({'full' if full else 'short'} form, "
              f"{'every corner' if block in EVERY_CORNER or full else 'typ and two extremes'})",
              flush=True)
        try:
            func = getattr(importlib.import_module(mod), fn)
        except ModuleNotFoundError:
            print(f"  {block}: bench suite not built yet", flush=True)
            rc = rc or 3
            continue
        t0 = time.time()
        kw = {"corner_names": [c.name for c in load_spec().schematic_corners]} if block in EVERY_CORNER else {}
        res = func(variant, outdir, full=full, **kw)
        name = block.split()[0]           # "amp (annotated view)" reports into the amp block
        key = "suite_total" if block == name else "annotated_suite_total"
        set_block(variant, name, bench_wall_s={key: round(time.time() - t0, 2)})
        failed = res.get("rc", 0) if isinstance(res, dict) else int(bool(res))
        rc = rc or failed
    return rc
