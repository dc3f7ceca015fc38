"""The checker: holds measured figures against the specification table, prints brief limit,
project limit, value and margin per row and corner, writes the rows into signoff.json, and
returns non-zero if any row fails (or has no value)."""
from __future__ import annotations

from whittle.signoff.report import put_spec, spec_entry


def check(variant, block: str, view: str, measurements, replace_view: bool = True, quiet: bool = False) -> int:
    """measurements: iterable of (row_id, corner_name, value[, note]). Returns 0 if all pass, 1 otherwise."""
    entries = [spec_entry(m[0], view, m[1], m[2], m[3] if len(m) > 3 else "") for m in measurements]
    put_spec(variant, block, entries, replace_view=view if replace_view else None)
    if not quiet:
        print(f"--- {variant.name} / {block} / {view}")
        print(f"{'row':16} {'corner':12} {'brief':>14} {'limit':>14} {'value':>11} {'margin':>10}  verdict")
        for e in entries:
            v = "n/a" if e["value"] is None else f"{e['value']:.4g}"
            m = "n/a" if e["margin"] is None else f"{e['margin']:+.3g}"
            print(f"{e['row']:16} {e['corner']:12} {e['brief_limit']:>14} {e['limit']:>14} {v:>11} {m:>10}  "
                  f"{'PASS' if e['pass'] else 'FAIL'}{'  ' + e['note'] if e['note'] else ''}")
    failed = [e for e in entries if not e["pass"]]
    return 1 if failed else 0


def failing_rows(variant_doc: dict, block: str, view: str = "schematic") -> list:
    return [e for e in variant_doc["blocks"][block]["spec"] if e["view"] == view and not e["pass"]]
