"""LEF abstracts of our blocks, written by our own writer on klayout.db (KLayout reads LEF but cannot
write it; magic's writer keeps only the tile under each label as the pin).

Conventions read from the GDS:
  * SIZE from the prBoundary (189/4, else 189/0), geometry shifted so its lower-left corner is (0,0);
  * one PIN per top-level text on <metal>/25; its shape is the <metal>/2 pin polygon under the text,
    or else the drawn <metal>/0 polygon under it (subcell labels are ignored: they would leak device pins);
  * DIRECTION and USE from the pin table below (by name);
  * OBS = drawn metal minus the pins, per metal layer.
Layer names are those of the kit's tech LEF (libs.ref/sg13g2_stdcell/lef/sg13g2_tech.lef).

The read-back check (`read_back_pins`, `compare_pins`) reads the LEF with KLayout's LEF reader and the
kit tech LEF and compares each pin (name, layer, rectangles) with the GDS."""
from __future__ import annotations

import os
import re
import sys
from pathlib import Path

import klayout.db as kdb

# LEF layer name -> GDS layer number (drawing /0, pin /2, text /25)
METALS = {"Metal1": 8, "Metal2": 10, "Metal3": 30, "Metal4": 50, "Metal5": 67,
          "TopMetal1": 126, "TopMetal2": 134}
DRAWING, PIN, TEXT = 0, 2, 25
PR_BOUNDARY = 189
BLOCK_FILES = ("amp", "mux", "esd", "channel")

TECH_LEF = (Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.ref" / "sg13g2_stdcell"
            / "lef" / "sg13g2_tech.lef")


class LefError(RuntimeError):
    pass


def pin_direction(name: str) -> tuple[str, str]:
    """(DIRECTION, USE) of a block pin by the fixed block interfaces."""
    if name == "VDD":
        return "INOUT", "POWER"
    if name == "VSS":
        return "INOUT", "GROUND"
    if re.fullmatch(r"IN\d+|SEL\d+|INP|INN", name):
        return "INPUT", "SIGNAL"
    if name == "OUT":
        return "OUTPUT", "SIGNAL"
    if name in ("PAD", "CORE"):
        return "INOUT", "SIGNAL"
    raise LefError(f"pin '{name}' is not in the pin table (VDD VSS IN<n> SEL<n> INP INN OUT PAD CORE)")


def _boundary(layout: kdb.Layout, top: kdb.Cell) -> kdb.Box:
    for dt in (4, 0):
        li = layout.find_layer(PR_BOUNDARY, dt)
        if li is not None:
            box = kdb.Region(top.begin_shapes_rec(li)).bbox()
            if not box.empty():
                return box
    raise LefError(f"cell {top.name}: no prBoundary (189/4 or 189/0)")


def _region(layout, top, layer, datatype) -> kdb.Region:
    li = layout.find_layer(layer, datatype)
    if li is None:
        return kdb.Region()
    return kdb.Region(top.begin_shapes_rec(li)).merged()


def extract_pins(gds: str | Path, topcell: str | None = None) -> tuple[str, kdb.Box, dict, dict, float]:
    """Read the GDS: (cell name, boundary box, pins {name: {layer: Region}}, obs {layer: Region}, dbu).
    Regions are in database units of the GDS, not yet shifted."""
    layout = kdb.Layout()
    layout.read(str(gds))
    top = layout.cell(topcell) if topcell else layout.top_cell()
    if top is None:
        raise LefError(f"{gds}: no cell {topcell!r}")
    box = _boundary(layout, top)
    pins: dict[str, dict[str, kdb.Region]] = {}
    obs: dict[str, kdb.Region] = {}
    for lname, num in METALS.items():
        drawn = _region(layout, top, num, DRAWING)
        pin_shapes = _region(layout, top, num, PIN)
        pinned = kdb.Region()
        li = layout.find_layer(num, TEXT)
        if li is not None:
            for sh in top.shapes(li).each():       # top level only, on purpose
                if not sh.is_text():
                    continue
                t = sh.text
                pt = kdb.Box(t.trans.disp.x - 1, t.trans.disp.y - 1, t.trans.disp.x + 1, t.trans.disp.y + 1)
                under = pin_shapes.interacting(kdb.Region(pt))
                if under.is_empty():
                    under = drawn.interacting(kdb.Region(pt))
                if under.is_empty():
                    raise LefError(f"{gds}: label {t.string} on {lname} has no pin or metal under it")
                pins.setdefault(t.string, {}).setdefault(lname, kdb.Region())
                pins[t.string][lname] += under
                pinned += under
        rest = drawn - pinned
        if not rest.is_empty():
            obs[lname] = rest.merged()
    if not pins:
        raise LefError(f"{gds}: cell {top.name} has no top-level pin labels on x/25")
    for p in pins.values():
        for k in p:
            p[k] = p[k].merged()
    return top.name, box, pins, obs, layout.dbu


def _geometry_lines(region: kdb.Region, origin: kdb.Vector, dbu: float, indent: str) -> list[str]:
    """RECTs for Manhattan shapes (decomposed into rectangles), POLYGON for anything else."""
    out = []
    for poly in region.moved(-origin).each():
        if poly.is_box():
            parts = [poly]
        elif poly.is_rectilinear():
            parts = poly.decompose_trapezoids(kdb.Polygon.TD_htrapezoids)
        else:
            pts = " ".join(f"{p.x * dbu:.3f} {p.y * dbu:.3f}" for p in poly.each_point_hull())
            out.append(f"{indent}POLYGON {pts} ;")
            continue
        for part in parts:
            b = part.bbox()
            out.append(f"{indent}RECT {b.left * dbu:.3f} {b.bottom * dbu:.3f} "
                       f"{b.right * dbu:.3f} {b.top * dbu:.3f} ;")
    return out


def write_lef(gds: str | Path, topcell: str | None, pin_dirs: dict | None, out: str | Path) -> Path:
    """Write the LEF macro of `topcell` in `gds` to `out`. pin_dirs {name: (DIRECTION, USE)} overrides
    the pin table for given names."""
    name, box, pins, obs, dbu = extract_pins(gds, topcell)
    origin = box.p1 - kdb.Point(0, 0)
    w, h = box.width() * dbu, box.height() * dbu
    lines = ["VERSION 5.8 ;", 'BUSBITCHARS "[]" ;', 'DIVIDERCHAR "/" ;', "",
             f"MACRO {name}", "  CLASS BLOCK ;", f"  FOREIGN {name} 0.000 0.000 ;", "  ORIGIN 0.000 0.000 ;",
             f"  SIZE {w:.3f} BY {h:.3f} ;", "  SYMMETRY X Y ;"]
    for pname in sorted(pins):
        direction, use = (pin_dirs or {}).get(pname) or pin_direction(pname)
        lines += [f"  PIN {pname}", f"    DIRECTION {direction} ;", f"    USE {use} ;"]
        lines.append("    PORT")
        for lname, reg in pins[pname].items():
            lines.append(f"      LAYER {lname} ;")
            lines += _geometry_lines(reg, origin, dbu, "        ")
        lines += ["    END", f"  END {pname}"]
    if obs:
        lines.append("  OBS")
        for lname, reg in obs.items():
            lines.append(f"    LAYER {lname} ;")
            lines += _geometry_lines(reg, origin, dbu, "      ")
        lines.append("  END")
    lines += [f"END {name}", "", "END LIBRARY", ""]
    out = Path(out)
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text("\n".join(lines))
    return out


# ---------------------------------------------------------------- read-back check

def read_back_pins(lef: str | Path, tech_lef: str | Path = TECH_LEF) -> tuple[kdb.Box, dict, dict]:
    """Read our LEF with KLayout's LEF reader (plus the kit tech LEF).
    Returns (outline box, pins {name: {layer: Region}}, obs {layer: Region}) in units of 1 nm, with the
    pin name of each rectangle taken from the reader's LABEL texts."""
    opt = kdb.LoadLayoutOptions()
    cfg = opt.lefdef_config
    cfg.lef_files = [str(tech_lef)]
    cfg.produce_pins = True
    cfg.produce_labels = True
    cfg.produce_obstructions = True
    cfg.produce_cell_outlines = True
    cfg.read_lef_with_def = True
    opt.lefdef_config = cfg
    layout = kdb.Layout()
    layout.read(str(lef), opt)
    if layout.dbu != 0.001:
        raise LefError(f"unexpected dbu {layout.dbu} after reading {lef}")
    macros = [c for c in layout.each_cell() if c.is_top()]
    if len(macros) != 1:
        raise LefError(f"{lef}: expected one macro, reader gave {[c.name for c in macros]}")
    top = macros[0]
    outline, pins, obs = kdb.Box(), {}, {}
    for li in layout.layer_indexes():
        info = layout.get_info(li)
        lname, _, purpose = (info.name or "").partition(".")
        region = kdb.Region(top.begin_shapes_rec(li))
        if lname == "OUTLINE" or purpose == "OUTLINE":
            outline = region.bbox()
        elif purpose == "OBS":
            obs[lname] = region.merged()
        elif purpose == "PIN":
            label_li = layout.find_layer(kdb.LayerInfo(f"{lname}.LABEL"))
            if label_li is None:
                raise LefError(f"{lef}: pin shapes on {lname} without labels")
            for sh in top.shapes(label_li).each():
                if not sh.is_text():
                    continue
                pt = sh.text.trans.disp
                hit = region.interacting(kdb.Region(kdb.Box(pt.x - 1, pt.y - 1, pt.x + 1, pt.y + 1)))
                pins.setdefault(sh.text.string, {}).setdefault(lname, kdb.Region())
                pins[sh.text.string][lname] += hit
    for p in pins.values():
        for k in p:
            p[k] = p[k].merged()
    return outline, pins, obs


def compare_pins(gds: str | Path, topcell: str | None, lef: str | Path) -> list[str]:
    """Differences between the GDS pins and what KLayout reads back from the LEF (empty = match).
    Compares names, layers and exact pin areas (XOR), plus the SIZE against the prBoundary."""
    _, box, gpins, _, dbu = extract_pins(gds, topcell)
    if abs(dbu - 0.001) > 1e-12:
        raise LefError(f"{gds}: dbu {dbu}, the check assumes 1 nm")
    origin = box.p1 - kdb.Point(0, 0)
    outline, lpins, _ = read_back_pins(lef)
    diffs = []
    if outline.width() != box.width() or outline.height() != box.height():
        diffs.append(f"SIZE: LEF {outline.width()}x{outline.height()} nm, GDS {box.width()}x{box.height()} nm")
    for name in sorted(set(gpins) | set(lpins)):
        if name not in lpins:
            diffs.append(f"pin {name}: in GDS, missing from LEF")
            continue
        if name not in gpins:
            diffs.append(f"pin {name}: in LEF, not in GDS")
            continue
        for lname in sorted(set(gpins[name]) | set(lpins[name])):
            g = gpins[name].get(lname, kdb.Region()).moved(-origin)
            l = lpins[name].get(lname, kdb.Region())
            x = g ^ l
            if not x.is_empty():
                diffs.append(f"pin {name} on {lname}: GDS and LEF shapes differ by {x.area()} nm^2 "
                             f"(GDS bbox {g.bbox()}, LEF bbox {l.bbox()})")
    return diffs


def run(variant, outdir) -> int:
    """make lef: build/<variant>/<block>.lef for each block GDS present, each checked by read-back."""
    outdir = Path(outdir)
    present = [b for b in BLOCK_FILES if (outdir / f"{b}.gds").exists()]
    if not present:
        print(f"whittle lef: no block GDS in {outdir} (looked for {', '.join(b + '.gds' for b in BLOCK_FILES)});"
              " run `make gds` first", file=sys.stderr)
        return 1
    rc = 0
    for b in present:
        gds = outdir / f"{b}.gds"
        try:
            lef = write_lef(gds, None, None, outdir / f"{b}.lef")
            diffs = compare_pins(gds, None, lef)
        except LefError as exc:
            print(f"whittle lef: {b}: {exc}", file=sys.stderr)
            rc = 1
            continue
        if diffs:
            print(f"whittle lef: {b}: read-back differs from GDS:\n  " + "\n  ".join(diffs), file=sys.stderr)
            rc = 1
        else:
            print(f"  {lef.name}: written, read-back pins match the GDS")
    return rc
