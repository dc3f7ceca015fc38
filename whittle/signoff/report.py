"""build/<variant>/signoff.json: per block, DRC count, LVS result, area, and each spec row
with view, corner, measured value, project limit, brief limit, margin and verdict.

Every writer goes through this module (a file lock keeps parallel writers from losing rows)."""
from __future__ import annotations

import fcntl
import json
import math
import time
from contextlib import contextmanager
from pathlib import Path

from whittle import BUILD
from whittle.spec import load_spec

BLOCKS = ("amp", "mux", "esd", "channel")
# rows measured on the layout itself (by the gds step), not by a bench: a bench re-run of a view
# must not drop them
LAYOUT_ROWS = ("amp_area",)
VIEWS = ("schematic", "annotated", "extracted")


def path_for(variant_name: str) -> Path:
    return BUILD / variant_name / "signoff.json"


def empty(variant) -> dict:
    spec = load_spec()
    doc = {"variant": variant.name, "load_class": variant.load_class, "mux_inputs": variant.mux_inputs,
           "esd_class": variant.esd_class, "blocks": {}}
    for b in BLOCKS:
        doc["blocks"][b] = {"drc_errors": None, "lvs": None, "area_um2": None, "bench_wall_s": {},
                            "spec": [], "rows_defined": [r.id for r in spec.for_block(b)]}
    return doc


@contextmanager
def editing(variant):
    """Open signoff.json for a read-modify-write under an exclusive lock."""
    p = path_for(variant.name)
    p.parent.mkdir(parents=True, exist_ok=True)
    lock = p.with_suffix(".lock")
    with open(lock, "w") as lf:
        fcntl.flock(lf, fcntl.LOCK_EX)
        doc = json.loads(p.read_text()) if p.exists() else empty(variant)
        yield doc
        doc["updated"] = time.strftime("%Y-%m-%dT%H:%M:%S")
        tmp = p.with_suffix(".tmp")
        tmp.write_text(json.dumps(doc, indent=1, sort_keys=False))
        tmp.replace(p)


def spec_entry(row_id: str, view: str, corner: str, value: float, note: str = "",
               also_requires: bool = True) -> dict:
    """One spec row as signoff.json holds it; limit and verdict come from the spec table."""
    if view not in VIEWS:
        raise ValueError(f"view must be one of {VIEWS}")
    row = load_spec().row(row_id)
    ok = value is not None and not (isinstance(value, float) and math.isnan(value))
    return {"row": row_id, "view": view, "corner": corner,
            "value": value if ok else None,
            "unit": row.unit,
            "limit": row.limit_text(corner), "brief_limit": row.limit_text(corner, brief=True),
            "margin": round(row.margin(value, corner), 6) if ok else None,
            "pass": bool(ok and row.passes(value, corner) and also_requires), "note": note}


def supply_entries(doc: dict) -> list:
    """The `supply` row: at each corner where the blocks were measured, the corner's VDD, passing
    only if it is inside the range AND every other row of every block passes at that corner."""
    spec = load_spec()
    out = []
    for view in VIEWS:
        by_corner = {}
        for b, blk in doc["blocks"].items():
            for e in blk["spec"]:
                if e["view"] == view and e["row"] != "supply" and e["corner"] in spec.corners:
                    by_corner.setdefault(e["corner"], []).append(e)
        for corner, es in sorted(by_corner.items()):
            fails = sorted({f"{e['row']}" for e in es if not e["pass"]})
            note = "all rows pass here" if not fails else "rows failing here: " + ", ".join(fails)
            out.append(spec_entry("supply", view, corner, spec.corner(corner).vdd, note, also_requires=not fails))
    return out


def put_spec(variant, block: str, entries: list, replace_view: str | None = None):
    """Add spec entries to a block; entries with the same (row, view, corner) are replaced.
    replace_view drops every earlier entry of that view first (a fresh bench run)."""
    with editing(variant) as doc:
        blk = doc["blocks"][block]
        if replace_view:
            blk["spec"] = [e for e in blk["spec"] if e["view"] != replace_view or e["row"] in LAYOUT_ROWS]
        keys = {(e["row"], e["view"], e["corner"]) for e in entries}
        blk["spec"] = [e for e in blk["spec"] if (e["row"], e["view"], e["corner"]) not in keys] + entries


def set_block(variant, block: str, **fields):
    """Set drc_errors / lvs ('match'|'mismatch') / area_um2 / bench_wall_s entries / anything else."""
    with editing(variant) as doc:
        blk = doc["blocks"][block]
        for k, v in fields.items():
            if k == "bench_wall_s":
                blk["bench_wall_s"].update(v)
            else:
                blk[k] = v


def load(variant_name: str) -> dict:
    return json.loads(path_for(variant_name).read_text())


def run(variant, outdir) -> int:
    """`make signoff`: make sure signoff.json exists with every block and the rows it must hold,
    print what is measured and what is still missing; non-zero if any measured row fails or a
    required row has no value yet."""
    with editing(variant) as doc:
        doc["blocks"]["channel"]["spec"] = [e for e in doc["blocks"]["channel"]["spec"] if e["row"] != "supply"]
        doc["blocks"]["channel"]["spec"] += supply_entries(doc)
    doc = load(variant.name)
    spec = load_spec()
    bad = 0
    print(f"{'block':8} {'row':16} {'view':11} {'corner':12} {'value':>12} {'limit':>16} {'brief':>16} {'margin':>10}  verdict")
    for b, blk in doc["blocks"].items():
        measured = {e["row"] for e in blk["spec"] if e["value"] is not None}
        for e in blk["spec"]:
            v = "n/a" if e["value"] is None else f"{e['value']:.4g}"
            mg = "n/a" if e["margin"] is None else f"{e['margin']:.3g}"
            print(f"{b:8} {e['row']:16} {e['view']:11} {e['corner']:12} {v:>12} {e['limit']:>16} "
                  f"{e['brief_limit']:>16} {mg:>10}  {'PASS' if e['pass'] else 'FAIL'}")
            bad += not e["pass"]
        for rid in blk["rows_defined"]:
            if rid not in measured:
                print(f"{b:8} {rid:16} {'-':11} {'-':12} {'absent':>12} {spec.row(rid).limit_text():>16}  (no bench yet)")
                bad += 1
        print(f"{b:8} drc_errors={blk['drc_errors']} lvs={blk['lvs']} area_um2={blk['area_um2']}")
    print(f"signoff: {path_for(variant.name)}: {'all rows pass' if not bad else f'{bad} rows fail or are absent'}")
    return 1 if bad else 0
