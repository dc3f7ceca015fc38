"""The datasheet of one variant, generated only from build/<variant>/signoff.json and the bench
outputs beside it: front table (brief limit, project limit, min/typ/max over corners before and
after extraction, worst margin), figures, layout pictures, pins, areas."""
from __future__ import annotations

import json
import math
from pathlib import Path

from whittle.signoff import report
from whittle.spec import load_spec

PINS = {"amp": "INP INN OUT VDD VSS", "esd": "PAD CORE VDD VSS"}
PIN_ROLE = {"INP": "input, non-inverting", "INN": "input, inverting", "OUT": "output", "VDD": "supply",
            "VSS": "ground", "PAD": "pad-side node (top metal)", "CORE": "protected core-side node"}
PAPER_AREA_UM2 = 900.0   # Sec. 5: 0.00090 mm2 with bias


def pins_for(block, variant):
    if block == "amp":
        return PINS["amp"].split()
    if block == "esd":
        return PINS["esd"].split()
    ins = [f"IN{i}" for i in range(variant.mux_inputs)]
    sels = [f"SEL{i}" for i in range(variant.sel_bits)]
    if block == "mux":
        return ins + sels + ["OUT", "VDD", "VSS"]
    return ins + sels + ["PAD", "VDD", "VSS"]


def _fmt(v):
    if v is None or (isinstance(v, float) and math.isnan(v)):
        return "-"
    return f"{v:.4g}"


def front_table(doc: dict) -> list:
    spec = load_spec()
    lines = ["| block | row | figure | brief | project limit | view | min | typ | max | worst margin (corner) | verdict |",
             "|---|---|---|---|---|---|---|---|---|---|---|"]
    for block, blk in doc["blocks"].items():
        for rid in blk["rows_defined"]:
            row = spec.row(rid)
            entries = [e for e in blk["spec"] if e["row"] == rid]
            if not entries:
                lines.append(f"| {block} | {rid} | {row.figure} | {row.limit_text(brief=True)} | {row.limit_text()} "
                             f"| - | - | - | - | not measured | - |")
                continue
            for view in report.VIEWS:
                ev = [e for e in entries if e["view"] == view]
                if not ev:
                    continue
                vals = [e["value"] for e in ev if e["value"] is not None]
                typ = next((e["value"] for e in ev if e["corner"] == "typ"), None)
                worst = min((e for e in ev if e["margin"] is not None), key=lambda e: e["margin"], default=None)
                ok = all(e["pass"] for e in ev)
                wm = f"{worst['margin']:+.3g} ({worst['corner']})" if worst else "-"
                lines.append(f"| {block} | {rid} | {row.figure} | {row.limit_text(brief=True)} | {row.limit_text()} "
                             f"| {view} | {_fmt(min(vals) if vals else None)} | {_fmt(typ)} "
                             f"| {_fmt(max(vals) if vals else None)} | {wm} | {'PASS' if ok else '**FAIL**'} |")
    return lines


def unmet_section(name: str, doc: dict) -> list:
    """This variant's entries of the unmet list (UNMET.yaml), with the value measured in this build, and the
    parts of the brief not built yet."""
    from whittle.signoff import unmet
    entries = unmet.load()
    meas = unmet.measured_cells(doc)
    mine = [e for e in entries if e.kind != "unbuilt" and e.variant == name]
    lines = ["## Not met yet (UNMET.yaml)", "",
             "Every cell of this variant that does not meet its limit, as the project's unmet list holds it "
             "(analysis in `docs/unmet.md`); no release is cut while the list holds entries that do not stand "
             "(`make release-check`).", ""]
    if mine:
        lines += ["| block | row | view | corner | value (this build) | limit | margin | reason | attempts |",
                  "|---|---|---|---|---|---|---|---|---|"]
        for e in mine:
            m = meas.get(e.key)
            val = "not measured" if m is None else f"{_fmt(m['value'])} {m['unit']}"
            mg = "-" if m is None else _fmt(m["margin"])
            att = "derived" if e.kind == "derived" else str(len(e.attempts))
            lines.append(f"| {e.block} | {e.row} | {e.view} | {e.corner} | {val} | {e.limit} | {mg} | {e.reason} | {att} |")
    else:
        lines.append("None for this variant.")
    unb = [e for e in entries if e.kind == "unbuilt"]
    if unb:
        lines += ["", "Parts of the brief not built yet: " + "; ".join(f"**{e.id}** ({e.missing})" for e in unb) + "."]
    return lines


def corner_detail(doc: dict) -> list:
    lines = ["| block | row | view | corner | value | limit | margin | verdict | note |", "|---|---|---|---|---|---|---|---|---|"]
    for block, blk in doc["blocks"].items():
        for e in sorted(blk["spec"], key=lambda e: (e["row"], e["view"], e["corner"])):
            lines.append(f"| {block} | {e['row']} | {e['view']} | {e['corner']} | {_fmt(e['value'])} {e['unit']} "
                         f"| {e['limit']} | {_fmt(e['margin'])} | {'PASS' if e['pass'] else '**FAIL**'} | {e.get('note', '')} |")
    return lines


FIGURE_GROUPS = (("amp_", "Amplifier"), ("channel_", "Channel (mux input to PAD)"), ("mux_", "Mux"),
                 ("esd_", "ESD cell"))


def _caption(fn) -> str:
    return " ".join((fn.__doc__ or "").split())


def figure_section(plotters, msgs, figdir: Path) -> list:
    """Markdown of the figures, grouped per block in the plotters' order, each with its plotter's
    description; a figure whose data was missing is listed with the plotter's message instead."""
    figdir = Path(figdir)
    lines = ["## Figures", ""]
    by_group = {}
    for fn, msg in zip(plotters, msgs):
        title = next((t for pre, t in FIGURE_GROUPS if fn.__name__.startswith(pre)), "Other")
        by_group.setdefault(title, []).append((fn, msg))
    order = [t for _, t in FIGURE_GROUPS] + ["Other"]
    for title in sorted(by_group, key=order.index):
        lines += [f"### {title}", ""]
        for fn, msg in by_group[title]:
            png = figdir / f"{fn.__name__}.png"
            if png.exists():
                lines += [f"![{fn.__name__}](figures/{png.name})", ""]
                if _caption(fn):
                    lines += [f"*{fn.__name__}*: {_caption(fn)}", ""]
            else:
                lines += [f"- *{fn.__name__}* not drawn: {msg}", ""]
    return lines


def run(variant, outdir) -> int:
    outdir = Path(outdir)
    p = report.path_for(variant.name)
    if not p.exists():
        print(f"datasheet: {p} does not exist; run `make VARIANT={variant.path} sim` (and the layout steps) first")
        return 3
    doc = json.loads(p.read_text())
    figdir = outdir / "figures"
    figdir.mkdir(exist_ok=True)
    from whittle.views import plots
    msgs = plots.make_all(variant, outdir, figdir)
    for msg in msgs:
        print(f"  datasheet: {msg}")
    md = [f"# Datasheet: {variant.name}", "",
          f"Output channel for off-chip capacitive transducers, IHP SG13G2 1.2 V CMOS. Load class "
          f"**{variant.load_class}** (CL {variant.cl_min * 1e9:g}-{variant.cl_max * 1e9:g} nF), "
          f"**{variant.mux_inputs}-input** mux, ESD class **{variant.esd_class}** "
          f"({variant.esd['current_mA']:g} mA, <= {variant.esd['max_cap_pF']:g} pF), supply "
          f"{variant.vdd_min:g}-{variant.vdd_max:g} V.", "",
          "Every number below was measured by this tree's benches (ngspice on the kit's models) and read from "
          "`signoff.json`; nothing is typed in.", "",
          "## Specification, over corners, before and after extraction", ""]
    md += front_table(doc)
    md += [""] + unmet_section(variant.name, doc)
    md += ["", "## Sign-off per block", "", "| block | DRC errors | LVS | area [um2] |", "|---|---|---|---|"]
    for b, blk in doc["blocks"].items():
        md.append(f"| {b} | {_fmt(blk['drc_errors'])} | {blk['lvs'] or '-'} | {_fmt(blk['area_um2'])} |")
    amp_area = doc["blocks"]["amp"]["area_um2"]
    peer = doc["blocks"]["amp"].get("peer_area_um2")
    md += ["", "## Area beside the paper and the kit-PCell peer", "",
           "| | area [um2] |", "|---|---|", f"| this amplifier (prBoundary) | {_fmt(amp_area)} |",
           f"| paper (Sec. 5, with bias, 130 nm) | {PAPER_AREA_UM2:g} |",
           f"| same devices as SG13_dev PCells (sum of bounding boxes) | {_fmt(peer)} |"]
    md += [""] + figure_section(plots.PLOTTERS, msgs, figdir)
    for title, suffix in (("Schematics", "schematic"), ("Layouts", "layout")):
        pics = [outdir / f"{b}_{suffix}.png" for b in report.BLOCKS if (outdir / f"{b}_{suffix}.png").exists()]
        if pics:
            md += [f"## {title}", ""]
            for f in pics:
                md += [f"### {f.stem.split('_')[0]}", "", f"![{f.stem}]({f.name})", ""]
    md += ["## Pins", ""]
    for b in ("channel", "amp", "mux", "esd"):
        md.append(f"- **{b}**: " + ", ".join(pins_for(b, variant)))
    md += ["", "## Every row at every corner", ""] + corner_detail(doc)
    walls = {b: blk.get("bench_wall_s", {}) for b, blk in doc["blocks"].items()}
    md += ["", "## Bench wall times [s]", ""] + [f"- {b}: " + ", ".join(f"{k} {v}" for k, v in w.items())
                                                 for b, w in walls.items() if w]
    (outdir / "datasheet.md").write_text("\n".join(md) + "\n")
    print(f"datasheet: {outdir / 'datasheet.md'}")
    return 0
