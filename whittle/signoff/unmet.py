"""The unmet list (`UNMET.yaml` at the repository root): every spec cell the design does not meet yet,
one entry per (variant, block, row, view, corner), and every part of the brief that is not built yet.

It is the project's one honest status:
  - `make test` fails on a failing cell of a build that the list does not hold, and on a listed cell
    that passes (or was not measured: a listed cell must be seen failing);
  - `make test` prints the list at its end, pass or fail, with the value measured in this run beside
    the listed one (`print_table`, called by tests/conftest.py);
  - `make release-check` exits non-zero while any entry lacks an analysis note or three recorded
    attempts, each with its numbers (`release_problems`). A derived entry (the `supply` row, which
    fails wherever another row fails at that corner) stands or falls with the entries it derives from.

Command line:
  python -m whittle.signoff.unmet              print the list (with this tree's build/ values if present)
  python -m whittle.signoff.unmet --check      also compare with build/<variant>/signoff.json; rc 1 on a mismatch
  python -m whittle.signoff.unmet --release    the release rule; rc 1 while the list holds an entry that
                                               does not stand
  python -m whittle.signoff.unmet --sync       write build/'s measured value and margin into the listed
                                               cells (entries are added or removed by hand, with reasons)
"""
from __future__ import annotations

import argparse
import json
import math
import re
import sys
from dataclasses import dataclass, field
from pathlib import Path

import yaml

from whittle import BUILD, ROOT
from whittle.signoff.report import VIEWS

UNMET_FILE = ROOT / "UNMET.yaml"
KINDS = ("cell", "derived", "unbuilt")
BLOCKS = ("amp", "mux", "esd", "channel", "tile")
# a listed value may differ from this run's measurement by this fraction of the limit (the list must
# not go stale: a drifted figure is written again); a cell without a value is listed with value: null
VALUE_TOL = 0.01
MIN_ATTEMPTS = 3
CELL_FIELDS = ("variant", "block", "row", "view", "corner", "value", "limit", "margin", "reason", "analysis",
               "attempts")
UNBUILT_FIELDS = ("id", "variant", "block", "row", "view", "corner", "limit", "missing", "reason", "analysis",
                  "attempts")


class UnmetError(ValueError):
    """A malformed UNMET.yaml: the message names the file, the entry and the field."""


@dataclass
class Entry:
    kind: str
    variant: str
    block: str
    row: str
    view: str
    corner: str
    value: float | None
    limit: str
    margin: float | None
    reason: str
    analysis: str
    attempts: list = field(default_factory=list)
    note: str = ""
    derived_from: list = field(default_factory=list)
    missing: str = ""
    id: str = ""
    index: int = 0

    @property
    def key(self) -> tuple:
        return (self.variant, self.block, self.row, self.view, self.corner)

    def label(self) -> str:
        if self.kind == "unbuilt":
            return f"entry {self.index} (unbuilt: {self.id})"
        return f"entry {self.index} ({'/'.join(self.key)})"


def _need(path, i, e, name, kinds):
    if name not in e:
        raise UnmetError(f"{path}: entry {i}: field '{name}' missing (an entry of kind '{e.get('kind', 'cell')}' "
                         f"needs {', '.join(kinds)})")
    return e[name]


def load(path: Path | str | None = None) -> list:
    """UNMET.yaml -> [Entry]; UnmetError naming the file, entry and field on a malformed entry."""
    from whittle.spec import load_spec
    path = Path(path or UNMET_FILE)
    try:
        data = yaml.safe_load(path.read_text())
    except FileNotFoundError:
        raise UnmetError(f"{path}: the unmet list does not exist")
    if not isinstance(data, dict) or "unmet" not in data:
        raise UnmetError(f"{path}: top level must be a mapping with the key 'unmet' (a list of entries)")
    spec = load_spec()
    out, seen = [], set()
    for i, e in enumerate(data["unmet"] or [], 1):
        if not isinstance(e, dict):
            raise UnmetError(f"{path}: entry {i}: must be a mapping")
        kind = e.get("kind", "cell")
        if kind not in KINDS:
            raise UnmetError(f"{path}: entry {i}: field 'kind' is '{kind}'; allowed: {', '.join(KINDS)}")
        fields = UNBUILT_FIELDS if kind == "unbuilt" else CELL_FIELDS
        for f in fields:
            if f == "attempts" and kind != "cell":
                continue
            _need(path, i, e, f, fields)
        attempts = e.get("attempts") or []
        if not isinstance(attempts, list) or any(not isinstance(a, dict) or not {"what", "result"} <= set(a)
                                                  for a in attempts):
            raise UnmetError(f"{path}: entry {i}: field 'attempts' must be a list of {{what:, result:}} mappings")
        ent = Entry(kind=kind, variant=str(e["variant"]), block=str(e["block"]), row=str(e["row"]),
                    view=str(e["view"]), corner=str(e["corner"]), value=e.get("value"), limit=str(e["limit"]),
                    margin=e.get("margin"), reason=" ".join(str(e["reason"]).split()),
                    analysis=str(e["analysis"]), attempts=attempts, note=str(e.get("note", "") or ""),
                    derived_from=list(e.get("derived_from") or []), missing=" ".join(str(e.get("missing", "")).split()),
                    id=str(e.get("id", "")), index=i)
        if kind != "unbuilt":
            if ent.block not in BLOCKS:
                raise UnmetError(f"{path}: {ent.label()}: field 'block' is '{ent.block}'; allowed: {', '.join(BLOCKS)}")
            if ent.row not in spec.rows or spec.row(ent.row).block != ent.block:
                allowed = ", ".join(r.id for r in spec.for_block(ent.block))
                raise UnmetError(f"{path}: {ent.label()}: field 'row' is '{ent.row}'; allowed for {ent.block}: {allowed}")
            if ent.view not in VIEWS:
                raise UnmetError(f"{path}: {ent.label()}: field 'view' is '{ent.view}'; allowed: {', '.join(VIEWS)}")
            if ent.corner not in spec.corners:
                raise UnmetError(f"{path}: {ent.label()}: field 'corner' is '{ent.corner}'; allowed: "
                                 f"{', '.join(spec.corners)}")
            if ent.value is not None and not isinstance(ent.value, (int, float)):
                raise UnmetError(f"{path}: {ent.label()}: field 'value' must be a number or null")
            if ent.limit != spec.row(ent.row).limit_text(ent.corner):
                raise UnmetError(f"{path}: {ent.label()}: field 'limit' is '{ent.limit}', the spec table says "
                                 f"'{spec.row(ent.row).limit_text(ent.corner)}'")
            if kind == "derived" and not ent.derived_from:
                raise UnmetError(f"{path}: {ent.label()}: a derived entry needs 'derived_from' (rows of this "
                                 f"variant, view and corner)")
        key = ent.key if kind != "unbuilt" else ("unbuilt", ent.id)
        if key in seen:
            raise UnmetError(f"{path}: {ent.label()}: listed twice")
        seen.add(key)
        out.append(ent)
    return out


def cells(entries) -> dict:
    return {e.key: e for e in entries if e.kind != "unbuilt"}


def failing_cells(doc: dict) -> dict:
    """signoff.json of one variant -> {(variant, block, row, view, corner): spec entry} of its failing cells."""
    out = {}
    for b, blk in doc["blocks"].items():
        for e in blk["spec"]:
            if not e["pass"]:
                out[(doc["variant"], b, e["row"], e["view"], e["corner"])] = e
    return out


def measured_cells(doc: dict) -> dict:
    return {(doc["variant"], b, e["row"], e["view"], e["corner"]): e
            for b, blk in doc["blocks"].items() for e in blk["spec"]}


def compare(entries, doc: dict) -> list:
    """The list against one variant's signoff.json: problems as sentences (empty = the list is exact
    for this variant). A failing cell not listed, a listed cell that passes or was not measured, and a
    listed value that drifted from the measurement by more than VALUE_TOL of the limit are problems."""
    from whittle.spec import load_spec
    spec = load_spec()
    name = doc["variant"]
    listed = {k: e for k, e in cells(entries).items() if k[0] == name}
    failing = failing_cells(doc)
    measured = measured_cells(doc)
    probs = []
    for k, e in sorted(failing.items()):
        if k not in listed:
            v = "n/a" if e["value"] is None else f"{e['value']:.4g}"
            probs.append(f"failing cell not in UNMET.yaml: {'/'.join(k)} = {v} {e['unit']} "
                         f"(limit {e['limit']}, margin {e['margin']}) {e.get('note', '')}".rstrip())
    for k, ent in sorted(listed.items()):
        if k not in measured:
            probs.append(f"UNMET.yaml {ent.label()}: not measured by this build (a listed cell must be seen failing)")
            continue
        m = measured[k]
        if m["pass"]:
            probs.append(f"UNMET.yaml {ent.label()}: passes now ({m['value']:.4g} {m['unit']}, limit {m['limit']}, "
                         f"margin {m['margin']:+.3g}): remove it from the list")
            continue
        if (ent.value is None) != (m["value"] is None):
            probs.append(f"UNMET.yaml {ent.label()}: listed value {ent.value}, measured "
                         f"{m['value'] if m['value'] is not None else 'no value'}: write the measured one")
        elif ent.value is not None:
            lo, hi = spec.row(ent.row).bound(ent.corner)
            scale = abs(lo if lo is not None else hi) or 1.0
            if abs(ent.value - m["value"]) > VALUE_TOL * scale:
                probs.append(f"UNMET.yaml {ent.label()}: listed value {ent.value:.4g}, measured {m['value']:.4g} "
                             f"{m['unit']} (more than {VALUE_TOL:.0%} of the limit apart): write the measured one")
    return probs


def _has_numbers(text: str) -> bool:
    return bool(re.search(r"\d", str(text)))


def release_problems(entries, root: Path = ROOT) -> list:
    """Why the list blocks a release: an entry stands only with an analysis note (an existing file of
    the tree, with its #heading if one is named) and at least MIN_ATTEMPTS recorded attempts, each
    with numbers in its result; a derived entry stands when every entry it derives from stands; an
    unbuilt part never stands (it has to be built)."""
    by_key = cells(entries)
    probs, own = [], {}
    for e in entries:
        p = []
        if e.kind == "unbuilt":
            p.append(f"not built: {e.missing}")
        elif e.kind == "cell":
            p += _analysis_problems(e.analysis, root)
            good = [a for a in e.attempts if _has_numbers(a["result"])]
            if len(good) < MIN_ATTEMPTS:
                p.append(f"{len(good)} recorded attempts with numbers (at least {MIN_ATTEMPTS})")
        own[e.index] = p
    for e in entries:
        p = list(own[e.index])
        if e.kind == "derived":
            for r in e.derived_from:
                src = by_key.get((e.variant, _block_of(r), r, e.view, e.corner))
                if src is None:
                    p.append(f"derived from {r}, which is not listed at {e.view}/{e.corner}")
                elif own[src.index]:
                    p.append(f"derived from {src.label()}, which does not stand")
        if p:
            probs.append(f"{e.label()}: " + "; ".join(p))
    return probs


def _block_of(row: str) -> str:
    from whittle.spec import load_spec
    return load_spec().row(row).block


def _analysis_problems(ref: str, root: Path) -> list:
    if not ref.strip():
        return ["no analysis note"]
    path, _, anchor = ref.partition("#")
    f = root / path
    if not f.is_file():
        return [f"analysis note {path} does not exist"]
    if anchor:
        heads = {_slug(ln.lstrip("#")) for ln in f.read_text().splitlines() if ln.startswith("#")}
        if anchor not in heads:
            return [f"analysis note {path} has no heading #{anchor}"]
    return []


def _slug(h: str) -> str:
    """GitHub-style heading anchor."""
    s = re.sub(r"[^\w\- ]", "", h.strip().lower())
    return s.replace(" ", "-")


def _fmt(v, digits=4):
    if v is None or (isinstance(v, float) and math.isnan(v)):
        return "n/a"
    return f"{v:.{digits}g}"


def table_lines(entries, docs: dict | None = None) -> list:
    """The list as a fixed-width table: variant, block, row, view, corner, listed value, value measured in
    this run (when a build's signoff.json is given), limit, margin, attempts; the unbuilt parts after it."""
    docs = docs or {}
    meas = {}
    for d in docs.values():
        meas.update(measured_cells(d))
    hdr = (f"{'variant':14}{'block':9}{'row':15}{'view':11}{'corner':12}{'listed':>11}{'this run':>11}"
           f"{'limit':>13}{'margin':>10}{'attempts':>9}  note")
    lines = [hdr, "-" * len(hdr)]
    for e in entries:
        if e.kind == "unbuilt":
            continue
        m = meas.get(e.key)
        now = "-" if e.variant not in docs else ("not run" if m is None else _fmt(m["value"]))
        if m is not None and m["pass"]:
            now += " PASS"
        margin = m["margin"] if m is not None else e.margin
        natt = "derived" if e.kind == "derived" else str(len(e.attempts))
        note = e.note or (f"fails with {', '.join(e.derived_from)} at this corner" if e.kind == "derived" else "")
        lines.append(f"{e.variant:14}{e.block:9}{e.row:15}{e.view:11}{e.corner:12}{_fmt(e.value):>11}{now:>11}"
                     f"{e.limit:>13}{_fmt(margin, 3):>10}{natt:>9}  {note}")
    unb = [e for e in entries if e.kind == "unbuilt"]
    if unb:
        lines += ["", f"not built yet (parts of the brief): {'part':24}{'block':9}{'row':10}missing"]
        for e in unb:
            lines.append(f"{'':37}{e.id:24}{e.block:9}{e.row:10}{e.missing}")
    ncell = sum(e.kind != "unbuilt" for e in entries)
    lines.append(f"{ncell} unmet cells, {len(unb)} unbuilt parts ({UNMET_FILE.name}); the list is empty only "
                 f"when every row, cell and fault of the brief is built and meets its limit")
    return lines


def build_docs(names=None) -> dict:
    """signoff.json of every built variant (or of `names`) under build/."""
    out = {}
    for p in sorted(BUILD.glob("*/signoff.json")):
        if names is not None and p.parent.name not in names:
            continue
        try:
            out[p.parent.name] = json.loads(p.read_text())
        except (OSError, json.JSONDecodeError):
            continue
    return out


def sync_values(path: Path, entries, docs: dict) -> int:
    """Write the measured value and margin of every listed cell whose variant was built into the file's
    `value:` and `margin:` lines (comments, anchors and order kept). Entries are neither added nor removed:
    that stays a person's decision (with the reason and attempts). Returns how many entries changed."""
    lines = Path(path).read_text().splitlines(keepends=True)
    starts = [i for i, ln in enumerate(lines) if ln.startswith("- ")]
    if len(starts) != len(entries):
        raise UnmetError(f"{path}: {len(starts)} entries start with '- ' at column 0, {len(entries)} loaded: "
                         f"cannot sync by text")
    meas = {}
    for d in docs.values():
        meas.update(measured_cells(d))
    changed = 0
    for n, (e, i0) in enumerate(zip(entries, starts)):
        m = meas.get(e.key) if e.kind != "unbuilt" else None
        if m is None or m["pass"]:
            continue
        i1 = starts[n + 1] if n + 1 < len(starts) else len(lines)
        new = {"value": "null" if m["value"] is None else f"{m['value']:.4g}",
               "margin": "null" if m["margin"] is None else f"{m['margin']:.4g}"}
        for i in range(i0, i1):
            for k, v in new.items():
                for pre in (f"  {k}: ", f"- {k}: "):
                    if lines[i].startswith(pre) and lines[i].rstrip("\n")[len(pre):] != v:
                        lines[i] = f"{pre}{v}\n"
                        changed += 1
    Path(path).write_text("".join(lines))
    return changed


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(prog="python -m whittle.signoff.unmet", description=__doc__.split("\n")[0])
    ap.add_argument("--check", action="store_true", help="compare with build/<variant>/signoff.json")
    ap.add_argument("--release", action="store_true", help="the release rule: rc 1 while an entry does not stand")
    ap.add_argument("--sync", action="store_true",
                    help="write build/'s measured value and margin into the listed cells (adds or removes nothing)")
    ap.add_argument("--file", default=str(UNMET_FILE))
    a = ap.parse_args(argv)
    try:
        entries = load(a.file)
    except UnmetError as exc:
        print(f"unmet: {exc}", file=sys.stderr)
        return 2
    variants = sorted({e.variant for e in entries if e.kind != "unbuilt"})
    docs = build_docs(variants)
    if a.sync:
        print(f"unmet: {sync_values(Path(a.file), entries, docs)} values written into {a.file}")
        entries = load(a.file)
    print("\n".join(table_lines(entries, docs)))
    rc = 0
    if a.check:
        for v in variants:
            if v not in docs:
                print(f"unmet: build/{v}/signoff.json missing: run `make` first")
                rc = 1
                continue
            for p in compare(entries, docs[v]):
                print(f"unmet: {v}: {p}")
                rc = 1
    if a.release:
        probs = release_problems(entries)
        print()
        for p in probs:
            print(f"release-check: {p}")
        print(f"release-check: {'no entry blocks a release' if not probs else f'{len(probs)} entries block a release: no release is cut'}")
        rc = rc or (1 if probs else 0)
    return rc


if __name__ == "__main__":
    sys.exit(main())
