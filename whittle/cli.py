"""Command line: python -m whittle <target> variants/NAME.yaml

Each target is one step of the flow for one variant. A step whose part is not built yet says so
and exits non-zero; a bad variant record exits 2 with the file, field and allowed values, and
writes nothing into build/."""
from __future__ import annotations

import sys
import time

from whittle import BUILD, import_entry
from whittle.spec import VariantError, load_variant

# target -> "module:function"; each takes (variant, outdir) and returns 0 on success.
TARGETS = {
    "sizing":    "whittle.sizing.report:run",
    "netlist":   "whittle.netlist.build:run",
    "sim":       "whittle.benches.run:run",
    "gds":       "whittle.blocks.build:run",
    "drc":       "whittle.signoff.flow:run_drc",
    "lvs":       "whittle.signoff.flow:run_lvs",
    "guard_rule": "whittle.signoff.guard_rule:run",
    "pex":       "whittle.extract.flow:run",
    "lef":       "whittle.views.lef:run",
    "va":        "whittle.views.veriloga:run",
    "datasheet": "whittle.views.datasheet:run",
    "signoff":   "whittle.signoff.report:run",
}
# `build` (what `make` does per variant): the steps in order.
BUILD_STEPS = ["sizing", "netlist", "sim", "gds", "drc", "lvs", "guard_rule", "pex", "lef", "va", "signoff", "datasheet"]


def resolve(target):
    return import_entry(TARGETS[target])


def run_target(target, variant) -> int:
    func = resolve(target)
    if func is None:
        print(f"whittle: target '{target}' is not built yet (no {TARGETS[target]}); nothing done.",
              file=sys.stderr)
        return 3
    outdir = BUILD / variant.name
    outdir.mkdir(parents=True, exist_ok=True)
    t0 = time.time()
    print(f"== {variant.name}: {target}", flush=True)
    rc = func(variant, outdir) or 0
    print(f"== {variant.name}: {target} done in {time.time() - t0:.1f} s (rc={rc})", flush=True)
    return rc


def main(argv=None) -> int:
    argv = list(sys.argv[1:] if argv is None else argv)
    allowed = list(TARGETS) + ["build", "validate"]
    if len(argv) != 2 or argv[0] not in allowed:
        print(f"usage: python -m whittle <{'|'.join(allowed)}> variants/NAME.yaml", file=sys.stderr)
        return 2
    target, path = argv
    try:
        variant = load_variant(path)
    except VariantError as exc:
        print(f"whittle: bad variant record: {exc}", file=sys.stderr)
        return 2
    if target == "validate":
        print(f"{path}: ok ({variant.name}: {variant.load_class}, {variant.mux_inputs}-input mux, "
              f"ESD {variant.esd_class})")
        return 0
    if target != "build":
        return run_target(target, variant)
    # `make`: every step in order. A step whose checks find failing spec rows (rc 1) does not stop
    # the build: the views and the datasheet still get written and show the failures. A step that
    # could not produce its output (rc other than 0/1) makes the build fail.
    broken, spec_fail = [], []
    for i, step in enumerate(BUILD_STEPS, 1):
        print(f"[build {i}/{len(BUILD_STEPS)}] {variant.name}: {step}", flush=True)
        rc = run_target(step, variant)
        if rc == 1:
            spec_fail.append(step)
        elif rc:
            broken.append(f"{step} (rc={rc})")
    if spec_fail:
        print(f"whittle: {variant.name}: checks failed in {', '.join(spec_fail)}; see build/{variant.name}/"
              f"signoff.json and datasheet.md", file=sys.stderr)
    if broken:
        print(f"whittle: {variant.name}: steps that produced no output: {', '.join(broken)}", file=sys.stderr)
        return 4
    return 0
