"""xschem views of a Circuit: a schematic (.sch) on the kit's symbols and a symbol (.sym) per
circuit, then a check that xschem's own LVS netlist of that schematic is the Circuit's LVS netlist,
device by device. The schematic is a drawing of the same Circuit, so any divergence is a generator
bug (or a hand edit), and this check is what catches it.

Connectivity is by labels only (a lab_pin exactly on every device pin), no wires except a short
bulk stub, so the drawing never depends on routing. Device sizes are written as '1.5u' strings.
"""
from __future__ import annotations

import math
import os
import re
import shutil
import subprocess
from dataclasses import dataclass
from pathlib import Path

from whittle.netlist.circuit import LVS_LETTER, Circuit, Device, um

PDK_ROOT = os.environ.get("PDK_ROOT", "/opt/pdk")
XSCHEMRC = Path(PDK_ROOT) / "ihp-sg13g2" / "libs.tech" / "xschem" / "xschemrc"

SYMBOL = {"nmos": "sg13g2_pr/sg13_lv_nmos.sym", "pmos": "sg13g2_pr/sg13_lv_pmos.sym",
          "cmim": "sg13g2_pr/cap_cmim.sym", "rppd": "sg13g2_pr/rppd.sym",
          "dantenna": "sg13g2_pr/dantenna.sym", "dpantenna": "sg13g2_pr/dpantenna.sym"}
# Pin offsets of the kit symbols at rotation 0 (from their `B 5` pin boxes), per Circuit terminal.
PIN_XY = {"nmos": {"d": (20, -30), "g": (-20, 0), "s": (20, 30), "b": (20, 0)},
          "pmos": {"s": (20, -30), "g": (-20, 0), "d": (20, 30), "b": (20, 0)},
          "cmim": {"plus": (0, -30), "minus": (0, 30)},
          "rppd": {"a": (0, -30), "b": (0, 30)},            # bulk is the `body=` attribute
          "dantenna": {"c": (0, -30), "a": (0, 30)},         # d0 (bottom) is the first pin = anode
          "dpantenna": {"c": (0, -30), "a": (0, 30)}}

HEADER = "v {xschem version=3.4.7 file_version=1.2}\nG {}\nK {}\nV {}\nS {}\nE {}\n"
BAD_NET = re.compile(r"[\[\]<>:,\s{}]")   # xschem reads these as bus syntax / attribute breaks

# Grid of the drawing (xschem units): one cell per device, rows per role.
CELL_W, CELL_H, SUB_W = 300, 280, 500
GROUP_COLS, SUB_COLS, PANEL_GAP, TITLE_H = 4, 3, 100, 0
BULK_STUB, TOP_STUB = 110, 40
PIN_X = -400


class XschemError(RuntimeError):
    pass


def pin_direction(pin: str) -> str:
    """in / out / inout for a cell pin, from the project's fixed pin names."""
    p = pin.upper()
    if p in ("Y", "Z", "Q") or p.startswith("OUT"):
        return "out"
    if p in ("VDD", "VSS", "PAD", "CORE") or p.startswith("VDD") or p.startswith("VSS"):
        return "inout"
    return "in"


def rppd_ohms(w: float, l: float, b: int = 0, m: int = 1) -> float:
    """The kit symbol's own nominal-resistance formula (rppd.sym `value=`); xschem would emit it
    unevaluated if no numeric value= is given, which breaks the kit LVS reader."""
    return (70.0e-6 / w + 260.0 * ((b + 1) * l + (1.081 * (w + 6.0e-9) + 0.18e-6) * b) / (w + 6.0e-9)) / m


def eng(x: float) -> str:
    for scale, suf in ((1e9, "G"), (1e6, "Meg"), (1e3, "k"), (1, "")):
        if abs(x) >= scale:
            return f"{x / scale:.4g}{suf}"
    return f"{x:.4g}"


def lvs_name(d: Device) -> str:
    """The instance name Circuit.lvs_lines() prints (letter-prefixed)."""
    if d.kind == "sub":
        return "X" + d.name
    letter = LVS_LETTER[d.kind]
    return d.name if d.name[0].upper() == letter else letter + d.name


# --- symbol -------------------------------------------------------------------------------------
@dataclass
class SymbolPins:
    """Pin positions of a generated cell symbol (relative to its origin)."""
    xy: dict      # pin -> (x, y)
    side: dict    # pin -> 'left' | 'right'
    height: int


def symbol_pins(c: Circuit) -> SymbolPins:
    left = [p for p in c.pins if pin_direction(p) == "in"]
    right = [p for p in c.pins if pin_direction(p) != "in"]
    n = max(len(left), len(right), 1)
    xy, side = {}, {}
    for i, p in enumerate(left):
        xy[p], side[p] = (-100, -10 * (n - 1) + 20 * i), "left"
    for i, p in enumerate(right):
        xy[p], side[p] = (100, -10 * (n - 1) + 20 * i), "right"
    return SymbolPins(xy, side, 20 * n + 20)


def symbol_text(c: Circuit) -> str:
    sp = symbol_pins(c)
    top, bot = -sp.height // 2, sp.height // 2
    lines = ["v {xschem version=3.4.7 file_version=1.2}", "G {}",
             'K {type=subcircuit\nformat="@name @pinlist @symname"\ntemplate="name=x1"\n}',
             "V {}", "S {}", "E {}",
             f"L 4 -80 {top} 80 {top} {{}}", f"L 4 -80 {bot} 80 {bot} {{}}",
             f"L 4 -80 {top} -80 {bot} {{}}", f"L 4 80 {top} 80 {bot} {{}}",
             f"T {{@symname}} -75 {top - 30} 0 0 0.3 0.3 {{}}",
             f"T {{@name}} -75 {bot + 5} 0 0 0.2 0.2 {{}}"]
    for p in c.pins:   # B-line order is the .subckt pin order: keep the Circuit's
        x, y = sp.xy[p]
        lines.append(f"B 5 {x - 2.5} {y - 2.5} {x + 2.5} {y + 2.5} {{name={p} dir={pin_direction(p)}}}")
        if sp.side[p] == "left":
            lines.append(f"L 4 {x} {y} -80 {y} {{}}")
            lines.append(f"T {{{p}}} -75 {y - 6} 0 0 0.2 0.2 {{}}")
        else:
            lines.append(f"L 4 80 {y} {x} {y} {{}}")
            lines.append(f"T {{{p}}} 75 {y - 6} 0 1 0.2 0.2 {{}}")
    return "\n".join(lines) + "\n"


# --- schematic ----------------------------------------------------------------------------------
class _Sheet:
    def __init__(self):
        self.lines, self.n_lab = [], 0

    def label(self, x, y, net, rot=0, flip=0):
        self.n_lab += 1
        self.lines.append(f"C {{devices/lab_pin.sym}} {x} {y} {rot} {flip} {{name=l{self.n_lab} lab={net}}}")

    def text(self, x, y, s, size=0.4):
        s = s.replace("{", "(").replace("}", ")").replace("\\", "/")   # braces/backslash end a T field
        self.lines.append(f"T {{{s}}} {x} {y} 0 0 {size} {size} {{}}")


def _instance_attrs(d: Device) -> str:
    p, name = d.params, lvs_name(d)
    m = p.get("m", 1)
    if d.kind in ("nmos", "pmos"):
        return (f"name={name} l={um(p['l'])} w={um(p['w'])} ng={p.get('ng', 1)} m={m} "
                f"model={SYMBOL[d.kind].split('/')[1][:-4]} spiceprefix=X")
    if d.kind == "cmim":
        return f"name={name} model=cap_cmim w={um(p['w'])} l={um(p['l'])} m={m} spiceprefix=X"
    if d.kind == "rppd":
        val = eng(rppd_ohms(p["w"], p["l"], p.get("b", 0), m))
        return (f"name={name} w={um(p['w'])} l={um(p['l'])} model=rppd body={d.nodes[2]} "
                f"spiceprefix=X b={p.get('b', 0)} m={m} value={val}")
    return f"name={name} model={d.kind} l={um(p['l'])} w={um(p['w'])} spiceprefix=X"


def _place_primitive(sh: _Sheet, d: Device, x: int, y: int):
    sh.lines.append(f"C {{{SYMBOL[d.kind]}}} {x} {y} 0 0 {{{_instance_attrs(d)}}}")
    nets = dict(zip(("d", "g", "s", "b") if d.kind in ("nmos", "pmos") else
                    {"cmim": ("plus", "minus"), "rppd": ("a", "b", "bulk"),
                     "dantenna": ("a", "c"), "dpantenna": ("a", "c")}[d.kind], d.nodes))
    for term, (dx, dy) in PIN_XY[d.kind].items():
        px, py = x + dx, y + dy
        if d.kind in ("nmos", "pmos") and term == "b":
            # bulk on a stub long enough to clear the symbol's parameter text
            sh.lines.append(f"N {px} {py} {px + BULK_STUB} {py} {{lab={nets[term]}}}")
            sh.label(px + BULK_STUB, py, nets[term], rot=0, flip=1)
        elif term == "g":
            sh.label(px, py, nets[term], rot=0, flip=0)
        elif dy > 0:       # bottom pins: label hangs down along the pin axis
            sh.label(px, py, nets[term], rot=3, flip=0)
        else:              # top pins: xschem draws vertical text downwards only, so a stub up
            sh.lines.append(f"N {px} {py} {px} {py - TOP_STUB} {{lab={nets[term]}}}")
            sh.label(px, py - TOP_STUB, nets[term], rot=0, flip=1)


def _place_sub(sh: _Sheet, d: Device, x: int, y: int):
    # './' = beside this schematic, never a same-named symbol of xschem's own library (switch.sym...)
    sh.lines.append(f"C {{./{d.sub.name}.sym}} {x} {y} 0 0 {{name={lvs_name(d)}}}")
    sp = symbol_pins(d.sub)
    for pin, net in zip(d.sub.pins, d.nodes):
        dx, dy = sp.xy[pin]
        sh.label(x + dx, y + dy, net, flip=0 if sp.side[pin] == "left" else 1)


def check_net_names(c: Circuit):
    bad = sorted(n for n in c.nets() | set(c.pins) if BAD_NET.search(n))
    if bad:
        raise XschemError(f"{c.name}: net names xschem would misread: {bad}")


def schematic_text(c: Circuit) -> str:
    check_net_names(c)
    sh = _Sheet()
    sh.text(PIN_X, -300, f"{c.name} (generated by whittle-pads from its Circuit; edit the generator, not this file)", 0.5)
    # Cell pins in a column on the left.
    for i, p in enumerate(c.pins):
        sym = {"in": "ipin", "out": "opin", "inout": "iopin"}[pin_direction(p)]
        sh.lines.append(f"C {{devices/{sym}.sym}} {PIN_X} {-100 + 40 * i} 0 0 {{name=p{i + 1} lab={p}}}")
    # Devices grouped by role; each group is a panel (a small grid under its title), panels
    # packed left to right in shelves, the drawing roughly 3:1 in area terms.
    groups: dict = {}
    for d in c.devices:
        key = d.role or ("subcircuits" if d.kind == "sub" else d.kind)
        groups.setdefault(key, []).append(d)
    panels = []
    for role, devs in groups.items():
        subs = [d for d in devs if d.kind == "sub"]
        if subs:
            cw = SUB_W
            ch = max([CELL_H] + [symbol_pins(d.sub).height + 120 for d in subs])
            cols = min(len(devs), SUB_COLS)
        else:
            cw, ch, cols = CELL_W, CELL_H, min(len(devs), GROUP_COLS)
        rows = math.ceil(len(devs) / cols)
        panels.append((role, devs, cw, ch, cols, cols * cw + PANEL_GAP, rows * ch + TITLE_H))
    area = sum(w * h for *_, w, h in panels)
    shelf_w = max(max(w for *_, w, h in panels), math.sqrt(area * 3)) if panels else 0
    x0, x, y, shelf_h, right = 0, 0, 0, 0, 0
    for role, devs, cw, ch, cols, w, h in panels:
        if x > x0 and x + w > x0 + shelf_w:
            x, y, shelf_h = x0, y + shelf_h, 0
        sh.text(x, y, role, 0.35)
        for k, d in enumerate(devs):
            cx = x + cw // 2 + (k % cols) * cw
            cy = y + TITLE_H + ch // 2 + (k // cols) * ch
            if d.kind == "sub":
                _place_sub(sh, d, cx, cy)
            else:
                _place_primitive(sh, d, cx - 40, cy)
        x, shelf_h = x + w, max(shelf_h, h)
        right = max(right, x)
    y += shelf_h
    # a footer below the last row: xschem's SVG frame follows symbols, not hanging labels
    sh.text(PIN_X, y + 20, f"{len(c.devices)} devices, pins: {' '.join(c.pins)}", 0.3)
    # a frame: xschem's SVG export fits the drawing to lines and symbols, not to texts
    fx0, fy0, fx1, fy1 = PIN_X - 100, -360, right + 100, y + 100
    for xa, ya, xb, yb in ((fx0, fy0, fx1, fy0), (fx0, fy1, fx1, fy1), (fx0, fy0, fx0, fy1), (fx1, fy0, fx1, fy1)):
        sh.lines.append(f"L 4 {xa} {ya} {xb} {yb} {{}}")
    return HEADER + "\n".join(sh.lines) + "\n"


def check_cell_names(c: Circuit):
    """Two different sub-Circuits with one name would be written to one .sch (and one .subckt):
    the hierarchy would silently be wrong, so refuse."""
    seen = {c.name: c.lvs_lines()}

    def walk(cc):
        for d in cc.devices:
            if d.kind != "sub":
                continue
            lines = d.sub.lvs_lines()
            if seen.setdefault(d.sub.name, lines) != lines:
                raise XschemError(f"{c.name}: two different cells are named {d.sub.name!r} "
                                  f"(one is used by {cc.name}/{d.name}); give them distinct names")
            walk(d.sub)
    walk(c)


def write_views(c: Circuit, outdir: Path) -> list:
    """Write <name>.sch and <name>.sym for the circuit and every sub-Circuit below it."""
    check_cell_names(c)
    outdir = Path(outdir)
    outdir.mkdir(parents=True, exist_ok=True)
    written = []
    for cc in c.subcircuits() + [c]:
        for ext, text in ((".sch", schematic_text(cc)), (".sym", symbol_text(cc))):
            path = outdir / f"{cc.name}{ext}"
            path.write_text(text)
            written.append(path)
    return written


# --- running xschem -----------------------------------------------------------------------------
def _env(workdir: Path) -> dict:
    env = dict(os.environ)
    env["PDK"] = "ihp-sg13g2"
    env["PDK_ROOT"] = PDK_ROOT
    env["PWD"] = str(workdir)   # the kit rc builds netlist_dir from $env(PWD)
    return env


def _xschem(args: list, workdir: Path, timeout=60) -> subprocess.CompletedProcess:
    cmd = ["xschem", "-q", "-x", "-r", "--rcfile", str(XSCHEMRC)] + args
    return subprocess.run(cmd, cwd=workdir, env=_env(workdir), stdin=subprocess.DEVNULL,
                          capture_output=True, text=True, timeout=timeout)


def xschem_lvs_netlist(sch: Path, outdir: Path) -> str:
    """xschem's LVS netlist (lvs_netlist mode, top as .subckt) of a schematic; its sub-circuit
    symbols are referenced as ./<cell>.sym, i.e. beside it."""
    sch, outdir = Path(sch).resolve(), Path(outdir).resolve()
    outdir.mkdir(parents=True, exist_ok=True)
    out = outdir / f"{sch.stem}.xschem_lvs.spice"
    if out.exists():
        out.unlink()
    tcl = "set lvs_netlist 1; set top_is_subckt 1"
    r = _xschem(["-n", "-s", "--tcl", tcl, "-o", str(outdir), "-N", out.name, str(sch)], sch.parent)
    if not out.exists():   # xschem exits 0 even when it wrote nothing
        raise XschemError(f"xschem wrote no netlist for {sch}:\n{r.stdout}\n{r.stderr}")
    return out.read_text()


def render_svg(sch: Path, svg: Path) -> Path:
    """SVG drawing of a schematic (no X needed) and, if rsvg-convert exists, a PNG of it named
    <cell>_schematic.png (the layout's picture is <cell>_layout.png)."""
    sch, svg = Path(sch).resolve(), Path(svg).resolve()
    if svg.exists():
        svg.unlink()
    tcl = "set dark_colorscheme 0"
    r = _xschem(["--tcl", tcl, "--svg", "--plotfile", str(svg), str(sch)], sch.parent)
    if not svg.exists():
        raise XschemError(f"xschem wrote no SVG for {sch}:\n{r.stdout}\n{r.stderr}")
    if shutil.which("rsvg-convert"):
        subprocess.run(["rsvg-convert", "-b", "white", "-o", str(svg.with_name(f"{svg.stem}_schematic.png")), str(svg)],
                       check=True, timeout=60)
    return svg


# --- comparing netlists -------------------------------------------------------------------------
SUFFIX = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12,
          "f": 1e-15, "a": 1e-18}
NUM_RE = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpfa])?[a-z]*$", re.I)


def number(s: str) -> float:
    m = NUM_RE.match(s.strip())
    if not m:
        raise ValueError(f"not a number: {s!r}")
    return float(m.group(1)) * SUFFIX.get((m.group(2) or "").lower(), 1.0)


@dataclass
class NetDevice:
    name: str
    model: str
    nets: dict       # terminal -> net (upper case)
    params: dict     # name -> float (upper-case names)


@dataclass
class Subckt:
    name: str
    pins: list
    devices: dict    # instance name -> NetDevice
    pininfo: list | None = None   # xschem: the schematic's own pin labels (header is the symbol's)


def _logical_lines(text: str) -> list:
    out = []
    for raw in text.splitlines():
        s = raw.strip()
        if not s or (s.startswith("*") and not s.upper().startswith("*.PININFO")):
            continue
        if s.startswith("+") and out:
            out[-1] += " " + s[1:].strip()
        else:
            out.append(s)
    return out


def _device(tokens: list, letter: str, strip_letter: bool) -> NetDevice:
    """One element line in either dialect (ours from Circuit.lvs_lines, or xschem's lvs_format)."""
    name = tokens[0][1:] if strip_letter else tokens[0]
    pos = [t for t in tokens[1:] if "=" not in t and not t.startswith("$[")]
    kw = {}
    for t in tokens[1:]:
        if "=" in t and not t.startswith("$"):
            k, v = t.split("=", 1)
            kw[k.upper()] = v
    up = lambda s: s.upper()
    if letter == "M":
        nets = dict(zip("DGSB", map(up, pos[:4])))
        params = {k: number(kw[k]) for k in ("W", "L", "NG", "M") if k in kw}
        return NetDevice(name, pos[4].lower(), nets, params)
    if letter == "C":
        params = {k: number(kw[k]) for k in ("W", "L", "M") if k in kw}
        return NetDevice(name, pos[2].lower(), {"PLUS": up(pos[0]), "MINUS": up(pos[1])}, params)
    if letter == "R":
        sub = [t for t in tokens if t.upper().startswith("$SUB=")]
        mod = [t for t in tokens if t.startswith("$[")]
        if sub:   # xschem: R a b <value> $SUB=bulk $[model] ...
            bulk, model = sub[0].split("=", 1)[1], mod[0][2:-1].rstrip("\\")
        else:     # ours: R a b bulk model ...
            bulk, model = pos[2], pos[3]
        params = {k: number(kw[k]) for k in ("W", "L", "B", "M") if k in kw}
        return NetDevice(name, model.lower(), {"A": up(pos[0]), "B": up(pos[1]), "BULK": up(bulk)}, params)
    if letter == "D":
        if "A" in kw:
            area, perim = number(kw["A"]), number(kw["P"])
        else:
            w, l = number(kw["W"]), number(kw["L"])
            area, perim = w * l, 2 * (w + l)
        return NetDevice(name, pos[2].lower(), {"A": up(pos[0]), "C": up(pos[1])},
                         {"AREA": area, "PERIM": perim})
    if letter == "X":
        return NetDevice(name, pos[-1].lower(), {str(i): up(n) for i, n in enumerate(pos[:-1])}, {})
    raise ValueError(f"unexpected element line: {' '.join(tokens)}")


def parse_lvs(text: str, xschem_dialect: bool) -> dict:
    """SPICE text -> {subckt name (lower): Subckt}. In xschem's dialect the symbols' lvs_format
    puts one more letter in front of the instance name (`M@name`), which is removed here."""
    subs, cur = {}, None
    for line in _logical_lines(text):
        tok = line.split()
        head = tok[0].lower()
        if head == ".subckt":
            cur = Subckt(tok[1].lower(), [t.upper() for t in tok[2:] if "=" not in t], {})
            subs[cur.name] = cur
        elif head == "*.pininfo" and cur is not None:
            cur.pininfo = [t.split(":")[0].upper() for t in tok[1:]]
        elif head == ".ends":
            cur = None
        elif head.startswith("."):
            continue
        elif cur is not None:
            letter = tok[0][0].upper()
            d = _device(tok, letter, strip_letter=xschem_dialect and letter != "X")
            if d.name.upper() in (n.upper() for n in cur.devices):
                raise XschemError(f"{cur.name}: instance {d.name} appears twice")
            cur.devices[d.name.upper()] = d
    return subs


def _close(a: float, b: float) -> bool:
    return math.isclose(a, b, rel_tol=1e-5, abs_tol=1e-21)


def compare_lvs(reference: str, xschem_text: str) -> list:
    """Differences between our LVS netlist and xschem's, one readable line each (empty = same)."""
    ref, got = parse_lvs(reference, False), parse_lvs(xschem_text, True)
    diffs = []
    for name in sorted(set(ref) | set(got)):
        if name not in got:
            diffs.append(f"subckt {name}: missing from the xschem netlist")
            continue
        if name not in ref:
            diffs.append(f"subckt {name}: only in the xschem netlist")
            continue
        r, g = ref[name], got[name]
        if r.pins != g.pins:
            diffs.append(f"subckt {name}: pins {r.pins} (circuit) vs {g.pins} (xschem)")
        if g.pininfo is not None and sorted(g.pininfo) != sorted(g.pins):
            diffs.append(f"subckt {name}: schematic pins {g.pininfo} differ from its symbol's {g.pins}")
        for inst in sorted(set(r.devices) | set(g.devices)):
            a, b = r.devices.get(inst), g.devices.get(inst)
            where = f"{name}/{inst}"
            if b is None:
                diffs.append(f"{where}: missing from the schematic")
                continue
            if a is None:
                diffs.append(f"{where}: only in the schematic")
                continue
            if a.model != b.model:
                diffs.append(f"{where}: model {a.model} vs {b.model}")
            for t in sorted(set(a.nets) | set(b.nets)):
                if a.nets.get(t) != b.nets.get(t):
                    diffs.append(f"{where}: terminal {t} on {a.nets.get(t)} (circuit) vs {b.nets.get(t)} (xschem)")
            for k in sorted(set(a.params) | set(b.params)):
                va, vb = a.params.get(k), b.params.get(k)
                if va is None or vb is None or not _close(va, vb):
                    diffs.append(f"{where}: {k} = {va} (circuit) vs {vb} (xschem)")
    return diffs


@dataclass
class ViewCheck:
    sch: Path
    sym: Path
    xschem_netlist: Path
    differences: list

    @property
    def ok(self) -> bool:
        return not self.differences


def check_schematic(c: Circuit, outdir: Path, sch: Path | None = None) -> ViewCheck:
    """Netlist <name>.sch (default: the one in outdir) with xschem in LVS mode and compare with
    c.lvs_spice(). Scratch output goes to outdir/xschem/."""
    outdir = Path(outdir)
    sch = Path(sch) if sch else outdir / f"{c.name}.sch"
    text = xschem_lvs_netlist(sch, outdir / "xschem")
    diffs = compare_lvs(c.lvs_spice(), text)
    return ViewCheck(sch, sch.with_suffix(".sym"), outdir / "xschem" / f"{sch.stem}.xschem_lvs.spice", diffs)


def build_views(c: Circuit, outdir: Path, svg: bool = True) -> ViewCheck:
    """Write .sch/.sym (whole hierarchy), render <name>.svg, check xschem's netlist."""
    write_views(c, outdir)
    if svg:
        render_svg(Path(outdir) / f"{c.name}.sch", Path(outdir) / f"{c.name}.svg")
    return check_schematic(c, outdir)


# --- the kit's own reading of the two netlists ---------------------------------------------------
RUN_LVS = Path(PDK_ROOT) / "ihp-sg13g2" / "libs.tech" / "klayout" / "tech" / "lvs" / "run_lvs.py"
PYTHON_EXE = os.environ.get("PYTHON_EXE", "/opt/eda/bin/python3")


def kit_svs(reference: Path, other: Path, topcell: str, run_dir: Path) -> tuple:
    """Schematic-vs-schematic with the kit's KLayout LVS deck (no layout): (match, log tail).
    Confirms that the deck reads our netlist dialect (rppd bulk as a node, diodes as A/P) the
    same as xschem's kit-symbol dialect. run_lvs.py exits 0 either way: the verdict is the log."""
    run_dir = Path(run_dir).resolve()
    run_dir.mkdir(parents=True, exist_ok=True)
    cmd = [PYTHON_EXE, str(RUN_LVS), f"--netlist={Path(reference).resolve()}",
           f"--layout_netlist={Path(other).resolve()}", f"--topcell={topcell}", f"--run_dir={run_dir}"]
    r = subprocess.run(cmd, cwd=run_dir, env=_env(run_dir), stdin=subprocess.DEVNULL,
                       capture_output=True, text=True, timeout=600)
    log = r.stdout + r.stderr
    return "Comparison mode: PASS" in log, "\n".join(log.splitlines()[-15:])
