"""Datasheet figures, drawn from the bench outputs under build/<variant>/ (never from typed numbers).
Each plotter returns a message; one whose data is missing says so and draws nothing.
Curves come from the files the benches write (loop-gain Bode, step waveforms of the amp and the
channel, mux Ron sweep, ESD clamp sweep); the scalar figures (PM/UGB over CL, settling times per
corner) are drawn beside them against the spec-table limits."""
from __future__ import annotations

import json
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

PLOTTERS = []


def plotter(fn):
    PLOTTERS.append(fn)
    return fn


def _load(path: Path):
    return json.loads(path.read_text()) if path.exists() else None


def make_all(variant, outdir: Path, figdir: Path) -> list:
    msgs = []
    for fn in PLOTTERS:
        stale = Path(figdir) / f"{fn.__name__}.png"
        if stale.exists():   # a figure from an earlier build must not outlive its data
            stale.unlink()
        try:
            msgs.append(fn(variant, Path(outdir), Path(figdir)))
        except (KeyError, TypeError, ValueError, IndexError, AttributeError) as exc:
            msgs.append(f"{fn.__name__}: data not in the expected form ({exc}); figure skipped")
            plt.close("all")
    return msgs


# ---------------------------------------------------------------- helpers

VIEWS = (("schematic", "-", "o"), ("annotated", ":", "^"), ("extracted", "--", "s"))
NAN = float("nan")


def _num(v):
    """float or nan (None, strings and missing values become nan)."""
    try:
        return float(v)
    except (TypeError, ValueError):
        return NAN


def _ok(v) -> bool:
    return v == v and abs(v) != float("inf")


def _missing(name: str, what) -> str:
    return f"{name}: data missing ({what}); no figure"


def _corner_order(names) -> list:
    from whittle.spec import load_spec
    order = list(load_spec().corners)
    return sorted(names, key=lambda n: (order.index(n) if n in order else len(order), n))


def _spec_row(rid):
    from whittle.spec import load_spec
    return load_spec().row(rid)


def _shade_class(ax, variant, scale=1.0):
    ax.axvspan(variant.cl_min * scale, variant.cl_max * scale, color="tab:green", alpha=0.10,
               label=f"class {variant.load_class}")


def _save(fig, figdir: Path, stem: str) -> Path:
    figdir.mkdir(parents=True, exist_ok=True)
    p = figdir / f"{stem}.png"
    fig.tight_layout()
    fig.savefig(p, dpi=110)
    plt.close(fig)
    return p


def _read_csv(path: Path) -> list:
    import csv
    if not path.exists():
        return []
    with open(path, newline="") as f:
        return list(csv.DictReader(f))


def _amp_views(outdir: Path) -> dict:
    """{view: results.json dict} of the amp benches found (schematic: amp_bench/, else amp_bench_<view>/)."""
    out = {}
    for view, _, _ in VIEWS:
        d = outdir / ("amp_bench" if view == "schematic" else f"amp_bench_{view}")
        r = _load(d / "results.json")
        if r is not None:
            out[view] = (d, r)
    return out


def _pm_rows(d: Path, res: dict) -> list:
    """PM/UGB/GM/A0 over CL per corner: pm_over_cl.csv, or the loopgain RESULT lines in results.json."""
    rows = []
    for r in _read_csv(d / "pm_over_cl.csv"):
        rows.append({"corner": r["corner"], "CL_F": _num(r["CL_F"]), "pm_deg": _num(r["pm_deg"]),
                     "ugb_Hz": _num(r["ugb_Hz"]), "gm_dB": _num(r["gm_dB"])})
    a0 = {}
    for corner, benches in (res.get("raw") or {}).items():
        R = (benches.get("loopgain") or {}).get("results") or {}
        for k, v in R.items():
            if k.startswith("a0_"):
                a0[(corner, k[3:])] = _num(v)
        if not rows and R:   # no csv: rebuild the rows from the raw RESULT lines
            for k, v in R.items():
                if k.startswith("pm_"):
                    s = k[3:]
                    rows.append({"corner": corner, "CL_F": _spice_val(s), "pm_deg": _num(v),
                                 "ugb_Hz": _num(R.get(f"ugb_{s}")), "gm_dB": _num(R.get(f"gm_{s}"))})
    from whittle.benches.amp import _cl_key
    for r in rows:
        r["a0_dB"] = a0.get((r["corner"], _cl_key(r["CL_F"])), NAN) if _ok(r["CL_F"]) else NAN
    return sorted(rows, key=lambda r: (r["corner"], r["CL_F"]))


def _spice_val(s: str) -> float:
    sc = {"p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}
    try:
        return float(s[:-1]) * sc[s[-1]] if s and s[-1] in sc else float(s)
    except ValueError:
        return NAN


# ---------------------------------------------------------------- 1. amp loop gain at typ

@plotter
def amp_loopgain_typ(variant, outdir: Path, figdir: Path) -> str:
    """The loop-gain figures per CL (A0, UGB, PM, GM) at typ over the CL sweep, schematic vs extracted
    (the |T|(f) curves themselves: amp_bode)."""
    name = "amp_loopgain_typ"
    views = _amp_views(outdir)
    data = {}
    for view, (d, res) in views.items():
        rows = [r for r in _pm_rows(d, res) if r["corner"] == "typ" and _ok(r["CL_F"])]
        if rows:
            data[view] = rows
    if not data:
        return _missing(name, f"no typ loop-gain results under {outdir}/amp_bench*/")
    pm_row, ugb_row = _spec_row("phase_margin"), _spec_row("ugb_1nF")
    fig, axs = plt.subplots(2, 2, figsize=(10, 7), sharex=True)
    panels = (("a0_dB", 1, "loop gain at 10 Hz |T| [dB]", None),
              ("ugb_Hz", 1e-6, "unity-gain frequency [MHz]", ("min", ugb_row.bound("typ")[0])),
              ("pm_deg", 1, "phase margin at |T|=1 [deg]", ("min", pm_row.bound("typ")[0])),
              ("gm_dB", 1, "gain margin at -180 deg [dB]", None))
    for ax, (key, sc, label, lim) in zip(axs.flat, panels):
        _shade_class(ax, variant, 1e9)
        for view, ls, mk in VIEWS:
            rows = data.get(view)
            if not rows:
                continue
            x = [r["CL_F"] * 1e9 for r in rows]
            y = [r[key] * sc if _ok(r[key]) else NAN for r in rows]
            ax.plot(x, y, ls=ls, marker=mk, ms=4, label=view)
        if lim and lim[1] is not None:
            if key == "ugb_Hz":
                ax.plot([1.0], [lim[1]], "rv", ms=9, label=f"limit >= {lim[1]:g} MHz at 1 nF")
            else:
                ax.axhline(lim[1], color="r", lw=1, label=f"limit (typ) {lim[1]:g}")
        ax.set_xscale("log")
        ax.set_ylabel(label)
        ax.grid(True, which="both", alpha=0.3)
        ax.legend(fontsize=7)
    for ax in axs[1]:
        ax.set_xlabel("CL [nF]")
    fig.suptitle(f"{variant.name}: amp loop gain T (unity-gain feedback, Tian), typ corner, per CL\n"
                 "(the |T|(f) curves are in amp_bode)", fontsize=10)
    p = _save(fig, figdir, name)
    return f"{name}: {p.name} ({', '.join(f'{v} {len(r)} CL' for v, r in data.items())})"


# ---------------------------------------------------------------- 2. PM and UGB over CL per corner

@plotter
def amp_pm_ugb_vs_cl(variant, outdir: Path, figdir: Path) -> str:
    """Phase margin and unity-gain bandwidth over the CL sweep (half the class minimum to twice its maximum)
    per corner, schematic vs extracted, with the limits (pm_over_cl.csv)."""
    name = "amp_pm_ugb_vs_cl"
    views = _amp_views(outdir)
    data = {v: [r for r in _pm_rows(d, res) if _ok(r["CL_F"])] for v, (d, res) in views.items()}
    data = {v: r for v, r in data.items() if r}
    if not data:
        return _missing(name, f"no pm_over_cl.csv / loop-gain results under {outdir}/amp_bench*/")
    pm_row, ugb_row = _spec_row("phase_margin"), _spec_row("ugb_1nF")
    fig, (a1, a2) = plt.subplots(2, 1, figsize=(9, 8), sharex=True)
    for ax in (a1, a2):
        _shade_class(ax, variant, 1e9)
    corners = _corner_order({r["corner"] for rows in data.values() for r in rows})
    colors = {c: f"C{i % 10}" for i, c in enumerate(corners)}
    for view, ls, mk in VIEWS:
        rows = data.get(view)
        if not rows:
            continue
        for c in corners:
            rc = sorted((r for r in rows if r["corner"] == c), key=lambda r: r["CL_F"])
            if not rc:
                continue
            x = [r["CL_F"] * 1e9 for r in rc]
            a1.plot(x, [r["pm_deg"] for r in rc], ls=ls, marker=mk, ms=3, color=colors[c], label=f"{c} {view}")
            a2.plot(x, [r["ugb_Hz"] / 1e6 for r in rc], ls=ls, marker=mk, ms=3, color=colors[c],
                    label=f"{c} {view}")
    lo_t, lo_c = pm_row.bound("typ")[0], pm_row.bound("corner")[0]
    a1.axhline(lo_t, color="r", lw=1.2, label=f"PM limit typ >= {lo_t:g} deg")
    if lo_c != lo_t:
        a1.axhline(lo_c, color="r", lw=1.2, ls=":", label=f"PM limit corners >= {lo_c:g} deg")
    ug = ugb_row.bound("typ")[0]
    a2.axhline(ug, color="r", lw=1, ls=":", alpha=0.6)
    a2.plot([1.0], [ug], "rv", ms=9, label=f"UGB limit >= {ug:g} MHz at CL = 1 nF")
    a1.set_ylabel("phase margin [deg]")
    a2.set_ylabel("unity-gain bandwidth [MHz]")
    a2.set_yscale("log")
    a2.set_xlabel("CL [nF]")
    for ax in (a1, a2):
        ax.set_xscale("log")
        ax.grid(True, which="both", alpha=0.3)
        ax.legend(fontsize=7, ncol=2)
    a1.set_title(f"{variant.name}: amp PM and UGB over CL "
                 f"({variant.cl_min * 0.5e9:g}-{variant.cl_max * 2e9:g} nF sweep; shaded: class)", fontsize=10)
    p = _save(fig, figdir, name)
    return f"{name}: {p.name} ({len(corners)} corners, views {', '.join(data)})"


# ---------------------------------------------------------------- amp settling (scalars)

@plotter
def amp_settling(variant, outdir: Path, figdir: Path) -> str:
    """1 % settling time (worse edge) of the 0.1 V step into 1 nF per corner against the limit (settling_1pct
    measurements)."""
    name = "amp_settling"
    views = _amp_views(outdir)
    vals = {}
    for view, (_, res) in views.items():
        for m in res.get("measurements", []):
            if m[0] == "settling_1pct":
                vals.setdefault(view, {})[m[1]] = _num(m[2])
    if not vals:
        return _missing(name, f"no settling_1pct measurements in {outdir}/amp_bench*/results.json")
    row = _spec_row("settling_1pct")
    corners = _corner_order({c for d in vals.values() for c in d})
    fig, ax = plt.subplots(figsize=(8, 4.5))
    w = 0.8 / len(vals)
    for i, (view, d) in enumerate(vals.items()):
        xs = [k + (i - (len(vals) - 1) / 2) * w for k in range(len(corners))]
        ax.bar(xs, [d.get(c, NAN) for c in corners], w, label=view)
    ax.axhline(row.bound()[1], color="r", lw=1.2, label=f"limit <= {row.bound()[1]:g} {row.unit}")
    ax.set_xticks(range(len(corners)), corners, rotation=20)
    ax.set_ylabel(f"1 % settling, worse edge [{row.unit}]")
    ax.set_title(f"{variant.name}: amp 1 % settling of a 0.1 V step into 1 nF per corner", fontsize=10)
    ax.grid(True, axis="y", alpha=0.3)
    ax.legend(fontsize=8)
    p = _save(fig, figdir, name)
    return f"{name}: {p.name} ({len(corners)} corners)"


# ---------------------------------------------------------------- 3. channel settling, pre vs post layout

@plotter
def channel_settling(variant, outdir: Path, figdir: Path) -> str:
    """Channel 1 % settling times at PAD per edge, corner and CL, schematic vs extracted (the
    waveforms themselves: channel_step_waveform)."""
    name = "channel_settling"
    data = {}
    for view, _, _ in VIEWS:
        r = _load(outdir / ("channel_bench" if view == "schematic" else f"channel_bench_{view}") / "results.json")
        figs = ((r or {}).get("bench") or {}).get("figures")
        if figs:
            data[view] = (figs, r["bench"].get("settle_window_us"))
    if not data:
        return _missing(name, f"no {outdir}/channel_bench*/results.json with figures")
    groups = []   # (corner, CL key)
    for figs, _ in data.values():
        for c in _corner_order(figs):
            for k in sorted(figs[c], key=_spice_val):
                if (c, k) not in groups:
                    groups.append((c, k))
    order = _corner_order({c for c, _ in groups})
    groups.sort(key=lambda g: (order.index(g[0]), _spice_val(g[1])))
    series = [(v, e) for v in data for e in ("rise", "fall")]
    fig, ax = plt.subplots(figsize=(max(8, 0.9 * len(groups) + 3), 5))
    w = 0.8 / len(series)
    for i, (view, edge) in enumerate(series):
        figs, _ = data[view]
        ys = [_num((figs.get(c) or {}).get(k, {}).get(f"settle_{edge}_us")) for c, k in groups]
        xs = [g + (i - (len(series) - 1) / 2) * w for g in range(len(groups))]
        ax.bar(xs, ys, w, label=f"{view} {edge}", hatch="//" if view != "schematic" else None,
               color=f"C{i}")
        for x, y, (c, k) in zip(xs, ys, groups):
            if not _ok(y) and k in (data[view][0].get(c) or {}):
                ax.text(x, 0, "n.s.", rotation=90, ha="center", va="bottom", fontsize=6)
    win = max((wv for _, wv in data.values() if wv), default=None)
    if win:
        ax.axhline(win, color="gray", ls=":", lw=1, label=f"window {win:g} us (n.s. = not settled)")
    lim = _spec_row("settling_1pct").bound()[1]
    ax.axhline(lim, color="r", lw=1, ls="--", label=f"amp row limit {lim:g} us (1 nF, reference)")
    ax.set_xticks(range(len(groups)), [f"{c}\nCL={k}F" for c, k in groups], fontsize=7)
    ax.set_ylabel("1 % settling at PAD [us]")
    ax.set_title(f"{variant.name}: channel step IN{variant.mux_inputs - 1} -> PAD, 0.1 V, "
                 f"{' vs '.join(data)}", fontsize=10)
    ax.grid(True, axis="y", alpha=0.3)
    ax.legend(fontsize=7)
    p = _save(fig, figdir, name)
    return f"{name}: {p.name} ({len(groups)} corner/CL points, views {', '.join(data)})"


# ---------------------------------------------------------------- 4a. mux Ron over input voltage

def _read_wrdata(path: Path, ncols: int = 2) -> tuple:
    """The first ncols numeric columns of an ngspice wrdata file (header and odd lines skipped)."""
    cols = [[] for _ in range(ncols)]
    for ln in path.read_text().splitlines():
        t = ln.split()
        try:
            vals = [float(x) for x in t[:ncols]]
        except ValueError:
            continue
        if len(vals) == ncols:
            for c, v in zip(cols, vals):
                c.append(v)
    return tuple(cols)


@plotter
def mux_ron(variant, outdir: Path, figdir: Path) -> str:
    """Mux on-resistance over the input voltage per corner (benches/mux_ron.sp ron_vs_vin.txt), or Ron at VDD/2
    per corner where no curve was kept."""
    name = "mux_ron"
    curves, scal = {}, {}
    for view, _, _ in VIEWS:
        d = outdir / "mux_bench" / view
        for f in sorted(d.glob("*/ron/ron_vs_vin.txt")):
            xs, ys = _read_wrdata(f)
            if xs:
                curves[(view, f.parent.parent.name)] = (xs, ys)
        r = _load(d / "results.json")
        for c, rr in ((r or {}).get("results") or {}).items():
            if "ron_mid" in rr:
                scal.setdefault(view, {})[c] = _num(rr["ron_mid"])
    if not curves and not scal:
        return _missing(name, f"no {outdir}/mux_bench/<view>/ ron data")
    row = _spec_row("mux_ron")
    lim = row.bound()[1]
    fig, ax = plt.subplots(figsize=(8, 5))
    if curves:
        corners = _corner_order({c for _, c in curves})
        for (view, c), (xs, ys) in sorted(curves.items(), key=lambda kv: (corners.index(kv[0][1]), kv[0][0])):
            ls = dict((v, s) for v, s, _ in VIEWS)[view]
            ax.plot(xs, [y / 1e3 for y in ys], ls=ls, color=f"C{corners.index(c) % 10}", label=f"{c} {view}")
        from whittle.sizing.mux import signal_range
        lo, hi = signal_range(variant.vdd_min)
        ax.axvspan(lo, hi, color="tab:green", alpha=0.08, label=f"signal range at {variant.vdd_min:g} V")
        ax.plot([variant.vdd_min / 2], [lim], "rv", ms=9)
        ax.axhline(lim, color="r", lw=1, ls="--", label=f"limit <= {lim:g} kOhm at VDD/2")
        ax.set_xlabel("input voltage [V]")
        ax.set_ylabel("Ron [kOhm]")
        ax.set_yscale("log")
        what = f"{len(curves)} curves"
    else:
        corners = _corner_order({c for d in scal.values() for c in d})
        w = 0.8 / len(scal)
        for i, (view, d) in enumerate(scal.items()):
            ax.bar([k + (i - (len(scal) - 1) / 2) * w for k in range(len(corners))],
                   [d.get(c, NAN) / 1e3 for c in corners], w, label=view)
        ax.axhline(lim, color="r", lw=1.2, label=f"limit <= {lim:g} kOhm")
        ax.set_xticks(range(len(corners)), corners, rotation=20)
        ax.set_ylabel("Ron at VDD/2 [kOhm]")
        what = "scalars"
    ax.set_title(f"{variant.name}: mux {variant.mux_inputs}:1 on-resistance (IN0 selected)", fontsize=10)
    ax.grid(True, which="both", alpha=0.3)
    ax.legend(fontsize=7, ncol=2)
    p = _save(fig, figdir, name)
    return f"{name}: {p.name} ({what})"


# ---------------------------------------------------------------- 4b. ESD clamp voltage per corner

@plotter
def esd_clamp(variant, outdir: Path, figdir: Path) -> str:
    """ESD cell at the spec points per corner: protected-node excursion at +-10 mA and +-class current (corner
    temperature and 85 C), and the added pad capacitance."""
    name = "esd_clamp"
    data = {}
    for view, _, _ in VIEWS:
        r = _load(outdir / "esd_bench" / view / "results.json")
        res = {c: v for c, v in ((r or {}).get("results") or {}).items() if c != "peer" and "clamp_pos_10mA" in v}
        if res:
            data[view] = res
    if not data:
        return _missing(name, f"no {outdir}/esd_bench/<view>/results.json with clamp results")
    clamp, cap = _spec_row("esd_clamp_10mA"), _spec_row("esd_cap")
    corners = _corner_order({c for d in data.values() for c in d})
    keys = [("clamp_pos_10mA", "+10 mA"), ("clamp_neg_10mA", "-10 mA"),
            ("clamp_pos_10mA_85", "+10 mA 85C"), ("clamp_neg_10mA_85", "-10 mA 85C")]
    if variant.esd["current_mA"] != 10:
        keys += [("clamp_pos_cls", f"+{variant.esd['current_mA']:g} mA"),
                 ("clamp_neg_cls", f"-{variant.esd['current_mA']:g} mA")]
    fig, (a1, a2) = plt.subplots(1, 2, figsize=(12, 4.8), gridspec_kw={"width_ratios": [2, 1]})
    series = [(v, k, lab) for v in data for k, lab in keys]
    w = 0.85 / len(series)
    for i, (view, k, lab) in enumerate(series):
        xs = [j + (i - (len(series) - 1) / 2) * w for j in range(len(corners))]
        a1.bar(xs, [_num(data[view].get(c, {}).get(k)) for c in corners], w,
               label=f"{lab} {view}", color=f"C{keys.index((k, lab)) % 10}",
               hatch="//" if view != "schematic" else None)
    a1.axhline(clamp.bound()[1], color="r", lw=1.2, label=f"limit <= {clamp.bound()[1]:g} V (10 mA)")
    a1.set_xticks(range(len(corners)), corners, rotation=20)
    a1.set_ylabel("core node beyond the rail [V]")
    a1.set_title("clamp: protected node excursion", fontsize=9)
    a1.legend(fontsize=6, ncol=2)
    a1.grid(True, axis="y", alpha=0.3)
    w2 = 0.8 / len(data)
    for i, (view, d) in enumerate(data.items()):
        a2.bar([j + (i - (len(data) - 1) / 2) * w2 for j in range(len(corners))],
               [_num(d.get(c, {}).get("cap_max")) * 1e12 for c in corners], w2, label=view,
               hatch="//" if view != "schematic" else None)
    a2.axhline(cap.bound()[1], color="r", lw=1.2, label=f"limit <= {cap.bound()[1]:g} pF")
    if variant.esd["max_cap_pF"] != cap.bound()[1]:
        a2.axhline(variant.esd["max_cap_pF"], color="orange", lw=1.2, ls="--",
                   label=f"class {variant.esd_class} <= {variant.esd['max_cap_pF']:g} pF")
    a2.set_xticks(range(len(corners)), corners, rotation=20)
    a2.set_ylabel("added pad capacitance, max over 0..VDD [pF]")
    a2.set_title("capacitance", fontsize=9)
    a2.legend(fontsize=7)
    a2.grid(True, axis="y", alpha=0.3)
    fig.suptitle(f"{variant.name}: ESD cell, class {variant.esd_class}", fontsize=10)
    p = _save(fig, figdir, name)
    return f"{name}: {p.name} ({len(corners)} corners, views {', '.join(data)})"


# ---------------------------------------------------------------- amp Bode over CL (typ)

@plotter
def amp_bode(variant, outdir: Path, figdir: Path) -> str:
    """Loop gain |T| and phase at typ for the class's ends and middle, schematic (solid) vs extracted (dashed);
    curves written by benches/amp_loopgain.sp (wrdata bode_<CL>.txt)."""
    curves = []
    for view, ls, _ in VIEWS:
        d = outdir / ("amp_bench" if view == "schematic" else f"amp_bench_{view}") / "typ" / "loopgain"
        files = sorted(d.glob("bode_*.txt"), key=lambda p: _spice_val(p.stem[5:]))
        in_class = [p for p in files if variant.cl_min * 0.999 <= _spice_val(p.stem[5:]) <= variant.cl_max * 1.001]
        pick = [in_class[0], in_class[len(in_class) // 2], in_class[-1]] if len(in_class) >= 3 else in_class
        curves += [(view, ls, p) for p in dict.fromkeys(pick)]
    if not curves:
        return _missing("amp_bode", "no bode_*.txt under amp_bench*/typ/loopgain")
    fig, (am, ap) = plt.subplots(2, 1, figsize=(7, 6), sharex=True)
    colors = {}
    for view, ls, p in curves:
        f, mag, ph = _read_wrdata(p, 3)
        if not f:
            continue
        cl = p.stem[5:]
        c = colors.setdefault(cl, f"C{len(colors)}")
        am.semilogx(f, mag, ls, color=c, label=f"CL {cl}F ({view})")
        ap.semilogx(f, ph, ls, color=c)
    am.axhline(0, color="k", lw=0.6)
    ap.axhline(-180, color="k", lw=0.6)
    ap.axhline(-180 + 60, color="tab:red", lw=0.8, ls=":", label="-120 deg (PM 60)")
    am.set_ylabel("|T| [dB]"); ap.set_ylabel("phase T [deg]"); ap.set_xlabel("frequency [Hz]")
    am.set_title(f"{variant.name}: amplifier loop gain at typ (unity-gain feedback, Tian probe)")
    am.legend(fontsize=7); ap.legend(fontsize=7); am.grid(True, which="both", alpha=0.3); ap.grid(True, alpha=0.3)
    p = _save(fig, figdir, "amp_bode")
    return f"amp_bode: {len(curves)} curves -> {p.name}"


# ---------------------------------------------------------------- amp offset Monte Carlo

@plotter
def amp_offset_mc(variant, outdir: Path, figdir: Path) -> str:
    """Histogram of the input offset over the mismatch Monte Carlo runs (benches/amp_mc.sp), with the
    3-sigma band and the spec limit."""
    views = _amp_views(outdir)
    if "schematic" not in views:
        return _missing("amp_offset_mc", "amp_bench/results.json")
    raw = views["schematic"][1].get("raw") or {}
    runs = {c: [_num(v) * 1e3 for k, v in ((b.get("mc") or {}).get("results") or {}).items() if k.startswith("vos_")]
            for c, b in raw.items()}
    runs = {c: [x for x in v if _ok(x)] for c, v in runs.items() if v}
    if not runs:
        return _missing("amp_offset_mc", "no vos_* results of the mc bench")
    import numpy as np
    fig, ax = plt.subplots(figsize=(7, 4))
    for c in _corner_order(runs):
        x = np.array(runs[c])
        mu, sd = float(x.mean()), float(x.std(ddof=1)) if len(x) > 1 else 0.0
        ax.hist(x, bins=max(5, len(x) // 3), alpha=0.6,
                label=f"{c}: n={len(x)}, mean {mu:.2f} mV, |mean|+3 sigma {abs(mu) + 3 * sd:.2f} mV")
    v = _spec_row("offset_3sigma").bound("typ")[1]
    ax.axvline(v, color="tab:red", ls=":", label=f"limit {v:g} mV")
    ax.axvline(-v, color="tab:red", ls=":")
    ax.set_xlabel("input offset [mV]"); ax.set_ylabel("runs")
    ax.set_title(f"{variant.name}: amplifier offset, mismatch Monte Carlo")
    ax.legend(fontsize=7)
    p = _save(fig, figdir, "amp_offset_mc")
    return f"amp_offset_mc: {sum(len(v) for v in runs.values())} runs -> {p.name}"


# ---------------------------------------------------------------- amp CMRR / PSRR / noise per corner

@plotter
def amp_rejection_noise(variant, outdir: Path, figdir: Path) -> str:
    """CMRR and PSRR (DC, 1 kHz) and input noise density per corner, from benches/amp_dc.sp."""
    views = _amp_views(outdir)
    if not views:
        return _missing("amp_rejection_noise", "amp_bench*/results.json")
    keys = [("cmrr_dc_db", "CMRR DC"), ("cmrr_1k_db", "CMRR 1 kHz"), ("psrr_vdd_db", "PSRR+ DC"),
            ("psrr_vdd_1k_db", "PSRR+ 1 kHz"), ("psrr_vss_db", "PSRR- DC")]
    fig, (ar, an) = plt.subplots(1, 2, figsize=(10, 4), gridspec_kw={"width_ratios": [3, 1.3]})
    drawn = 0      # also the bar slot: one per (view, corner)
    for view, (d, res) in views.items():
        raw = res.get("raw") or {}
        corners = _corner_order([c for c in raw if (raw[c].get("dc") or {}).get("results")])
        for c in corners:
            R = raw[c]["dc"]["results"]
            xs = [i + drawn * 0.12 for i in range(len(keys))]
            ar.bar(xs, [_num(R.get(k)) for k, _ in keys], width=0.11, label=f"{c} ({view})",
                   hatch="//" if view == "extracted" else None)
            n = _num(R.get("noise_1k"))
            if _ok(n):
                an.bar(drawn, n * 1e9, label=f"{c} ({view})",
                       hatch="//" if view == "extracted" else None)
            drawn += 1
    if not drawn:
        plt.close(fig)
        return _missing("amp_rejection_noise", "no dc bench results")
    v = _spec_row("cmrr_dc").bound("typ")[0]
    ar.axhline(v, color="tab:red", ls=":", label=f"CMRR DC limit {v:g} dB")
    ar.set_xticks(range(len(keys)), [t for _, t in keys], fontsize=8)
    ar.set_ylabel("dB"); ar.legend(fontsize=6); ar.set_title(f"{variant.name}: rejection per corner")
    an.set_ylabel("input noise at 1 kHz [nV/rtHz]"); an.set_xticks([]); an.legend(fontsize=6)
    p = _save(fig, figdir, "amp_rejection_noise")
    return f"amp_rejection_noise: {'+'.join(views)}, {drawn} corner/view sets -> {p.name}"


# ---------------------------------------------------------------- step-response waveforms (amp, channel)

def _wave(path: Path):
    """(t [s], v [V]) of a bench's wave_<CL>.txt, or None when absent or empty."""
    if not path.exists():
        return None
    t, v = _read_wrdata(path)
    return (t, v) if len(t) >= 2 else None


def _step_curves(entries) -> list:
    """entries: (view, corner, cl_key, wave file, RESULT dict). Keeps those whose waveform and edge
    times exist; each curve carries the bench's own final values and settling times per edge."""
    out = []
    for view, corner, k, f, R in entries:
        w = _wave(f)
        tr, tf = _num(R.get("t_edge_rise")), _num(R.get("t_edge_fall"))
        if w is None or not (_ok(tr) and _ok(tf)):
            continue
        out.append({"view": view, "corner": corner, "cl": k, "t": w[0], "v": w[1], "t_rise": tr, "t_fall": tf,
                    "vend_rise": _num(R.get(f"vend_rise_{k}")), "vend_fall": _num(R.get(f"vend_fall_{k}")),
                    "set_rise": _num(R.get(f"set_rise_{k}")), "set_fall": _num(R.get(f"set_fall_{k}"))})
    return out


def _step_figure(curves, band_V: float, limit_us, limit_label: str, title: str, node: str):
    """Rows: one per CL; columns: rising edge, falling edge (full scale), then both edges as the
    error to the edge's final value, zoomed to +-5 bands with the 1 % band shaded. Colour: corner;
    solid: schematic, dashed: extracted; dotted verticals: the bench's settling times."""
    cls = sorted({c["cl"] for c in curves}, key=_spice_val)
    corners = _corner_order({c["corner"] for c in curves})
    colors = {c: f"C{i % 10}" for i, c in enumerate(corners)}
    lss = {v: s for v, s, _ in VIEWS}
    fig, axs = plt.subplots(len(cls), 4, figsize=(15, 3.3 * len(cls) + 0.8), squeeze=False)
    zoom = 5 * band_V * 1e3
    for row, k in zip(axs, cls):
        for c in (c for c in curves if c["cl"] == k):
            for j, edge in enumerate(("rise", "fall")):
                t0 = c[f"t_{edge}"]
                t1 = c["t_fall"] if edge == "rise" else c["t"][-1]
                sel = [i for i, t in enumerate(c["t"]) if t0 - 0.05 * (t1 - t0) <= t <= t1]
                x = [(c["t"][i] - t0) * 1e6 for i in sel]
                col, ls = colors[c["corner"]], lss.get(c["view"], "-")
                row[j].plot(x, [c["v"][i] for i in sel], ls=ls, color=col, lw=1,
                            label=f"{c['corner']} {c['view']}")
                vend = c[f"vend_{edge}"]
                if not _ok(vend):
                    continue
                row[2 + j].plot(x, [(c["v"][i] - vend) * 1e3 for i in sel], ls=ls, color=col, lw=1,
                                label=f"{c['corner']} {c['view']}: "
                                      + (f"{c[f'set_{edge}'] * 1e6:.3g} us" if _ok(c[f"set_{edge}"]) else "n.s."))
                if _ok(c[f"set_{edge}"]):
                    row[2 + j].axvline(c[f"set_{edge}"] * 1e6, color=col, ls=":", lw=1)
        for j, edge in enumerate(("rising", "falling")):
            row[j].set_title(f"CL = {k}F, {edge} edge", fontsize=9)
            row[j].set_ylabel(f"V({node}) [V]")
            ax = row[2 + j]
            ax.axhspan(-band_V * 1e3, band_V * 1e3, color="tab:green", alpha=0.15,
                       label=f"1 % band +-{band_V * 1e3:g} mV")
            ax.set_ylim(-zoom, zoom)
            if limit_us:
                ax.axvline(limit_us, color="r", ls="--", lw=1, label=limit_label)
            ax.set_title(f"CL = {k}F, {edge} edge: error to final value", fontsize=9)
            ax.set_ylabel(f"V({node}) - final [mV]")
        for ax in row:
            ax.set_xlabel("time after the edge [us]")
            ax.grid(True, alpha=0.3)
        row[0].legend(fontsize=6)
        row[2].legend(fontsize=6)
        row[3].legend(fontsize=6)
    fig.suptitle(title, fontsize=10)
    return fig, cls, corners


@plotter
def amp_step_waveform(variant, outdir: Path, figdir: Path) -> str:
    """Output of the unity-gain amplifier for the 0.1 V step into 1 nF per corner, both edges, with the
    1 % band (benches/amp_tran.sp wave_1n.txt; settling times and final values from its RESULT lines)."""
    name = "amp_step_waveform"
    from whittle.benches.amp import STEP
    entries = []
    for view, (d, res) in _amp_views(outdir).items():
        for corner, benches in (res.get("raw") or {}).items():
            R = (benches.get("tran_1n") or {}).get("results")
            if R:
                entries.append((view, corner, "1n", d / corner / "tran_1n" / "wave_1n.txt", R))
    curves = _step_curves(entries)
    if not curves:
        return _missing(name, f"no amp_bench*/<corner>/tran_1n/wave_1n.txt with its edge times in results.json "
                              f"under {outdir} (re-run `sim`)")
    lim = _spec_row("settling_1pct").bound()[1]
    fig, _, corners = _step_figure(curves, 0.01 * STEP, lim, f"limit {lim:g} us",
                                   f"{variant.name}: amp in unity gain, {STEP:g} V step into 1 nF per corner", "OUT")
    p = _save(fig, figdir, name)
    return f"{name}: {p.name} ({len(curves)} curves, {len(corners)} corners)"


@plotter
def channel_step_waveform(variant, outdir: Path, figdir: Path) -> str:
    """PAD of the channel for a 0.1 V step on the selected mux input, per CL and corner, pre-layout and
    (where the extracted bench ran) post-layout (benches/channel_step.sp wave_<CL>.txt)."""
    name = "channel_step_waveform"
    entries, step, sel = [], None, None
    for view, _, _ in VIEWS:
        d = outdir / ("channel_bench" if view == "schematic" else f"channel_bench_{view}")
        r = _load(d / "results.json") or {}
        b = r.get("bench") or {}
        step = step or _num(b.get("step_V"))
        sel = sel or b.get("selected_input")
        for corner, R in (r.get("raw") or {}).items():
            for f in sorted((d / corner / "step").glob("wave_*.txt")):
                entries.append((view, corner, f.stem[5:], f, R))
    curves = _step_curves(entries)
    if not curves:
        return _missing(name, f"no channel_bench*/<corner>/step/wave_*.txt with its edge times in results.json "
                              f"under {outdir} (re-run `sim`)")
    step = step if step and _ok(step) else 0.1
    views = sorted({c["view"] for c in curves}, key=lambda v: [x for x, _, _ in VIEWS].index(v))
    lim = _spec_row("settling_1pct").bound()[1]
    fig, cls, corners = _step_figure(
        curves, 0.01 * step, lim, f"amp row limit {lim:g} us (1 nF, reference)",
        f"{variant.name}: channel step {sel or 'IN'} -> PAD, {step:g} V, into CL at PAD ({', '.join(views)})", "PAD")
    p = _save(fig, figdir, name)
    return f"{name}: {p.name} ({len(curves)} curves, {len(cls)} CL, {len(corners)} corners, views {', '.join(views)})"


# ---------------------------------------------------------------- PM over CL with the Cf grid

@plotter
def amp_pm_cf_grid(variant, outdir: Path, figdir: Path) -> str:
    """Phase margin (and UGB) over CL in the class for Cf at 70..130 % of its sized value, typical corner
    (amp_bench/cf_grid.csv), beside the nominal typ curve over the whole sweep (pm_over_cl.csv); the
    legend gives each Cf's worst in-class PM, the paper's Table 4 in one figure."""
    name = "amp_pm_cf_grid"
    d = outdir / "amp_bench"
    grid = [{"cf": _num(r.get("cf_scale")), "CL_F": _num(r.get("CL_F")), "pm": _num(r.get("pm_deg")),
             "ugb": _num(r.get("ugb_Hz"))} for r in _read_csv(d / "cf_grid.csv")]
    grid = [g for g in grid if _ok(g["cf"]) and _ok(g["CL_F"])]
    if not grid:
        return _missing(name, f"no {d}/cf_grid.csv")
    nominal = [r for r in _pm_rows(d, _load(d / "results.json") or {}) if r["corner"] == "typ" and _ok(r["CL_F"])]
    pm_row = _spec_row("phase_margin")
    scales = sorted({g["cf"] for g in grid})
    cmap = matplotlib.colormaps["coolwarm"]
    fig, (a1, a2) = plt.subplots(2, 1, figsize=(9, 8), sharex=True, gridspec_kw={"height_ratios": [3, 2]})
    for ax in (a1, a2):
        _shade_class(ax, variant, 1e9)
    if nominal:
        x = [r["CL_F"] * 1e9 for r in nominal]
        a1.plot(x, [r["pm_deg"] for r in nominal], color="0.5", lw=3, alpha=0.4, label="Cf 100 %, full CL sweep")
        a2.plot(x, [r["ugb_Hz"] / 1e6 for r in nominal], color="0.5", lw=3, alpha=0.4)
    for i, s in enumerate(scales):
        rows = sorted((g for g in grid if g["cf"] == s), key=lambda g: g["CL_F"])
        x = [g["CL_F"] * 1e9 for g in rows]
        pms = [g["pm"] for g in rows if _ok(g["pm"])]
        col = "k" if abs(s - 1.0) < 1e-9 else cmap(i / max(1, len(scales) - 1))
        worst = f"worst {min(pms):.1f} deg" if pms else "no PM"
        a1.plot(x, [g["pm"] for g in rows], marker="o", ms=4, color=col, lw=2 if s == 1.0 else 1.2,
                label=f"Cf {s * 100:.0f} %: {worst}")
        a2.plot(x, [g["ugb"] / 1e6 for g in rows], marker="o", ms=3, color=col, lw=2 if s == 1.0 else 1.2)
    lo_t, lo_c = pm_row.bound("typ")[0], pm_row.bound("corner")[0]
    a1.axhline(lo_t, color="r", lw=1.2, label=f"limit typ >= {lo_t:g} deg")
    if lo_c != lo_t:
        a1.axhline(lo_c, color="r", lw=1.2, ls=":", label=f"limit corners >= {lo_c:g} deg")
    a1.set_ylabel("phase margin [deg]")
    a2.set_ylabel("unity-gain frequency [MHz]")
    a2.set_yscale("log")
    a2.set_xlabel("CL [nF]")
    for ax in (a1, a2):
        ax.set_xscale("log")
        ax.grid(True, which="both", alpha=0.3)
    a1.legend(fontsize=7, ncol=2)
    a1.set_title(f"{variant.name}: amp phase margin over CL with the Cf grid "
                 f"({scales[0] * 100:.0f}..{scales[-1] * 100:.0f} % of the sized Cf), typ corner", fontsize=10)
    p = _save(fig, figdir, name)
    return f"{name}: {p.name} ({len(scales)} Cf values, {len({g['CL_F'] for g in grid})} CL)"


# ---------------------------------------------------------------- ESD clamp voltage over injected current

@plotter
def esd_clamp_sweep(variant, outdir: Path, figdir: Path) -> str:
    """Protected-node excursion beyond the rail over the current injected at PAD, 0.1 mA to twice the
    class current, each polarity, per corner (benches/esd_clamp.sp sweep_pos.txt / sweep_neg.txt)."""
    name = "esd_clamp_sweep"
    curves = {}
    for view, _, _ in VIEWS:
        d = outdir / "esd_bench" / view
        for pol in ("pos", "neg"):
            for f in sorted(d.glob(f"*/clamp/sweep_{pol}.txt")):
                i, core, pad = _read_wrdata(f, 3)
                if len(i) >= 2:
                    curves[(view, f.parent.parent.name, pol)] = ([abs(x) * 1e3 for x in i], core, pad)
    if not curves:
        return _missing(name, f"no {outdir}/esd_bench/<view>/<corner>/clamp/sweep_*.txt (re-run `sim`)")
    lim = _spec_row("esd_clamp_10mA").bound()[1]
    i_cls = variant.esd["current_mA"]
    corners = _corner_order({c for _, c, _ in curves})
    lss = {v: s for v, s, _ in VIEWS}
    fig, axs = plt.subplots(1, 2, figsize=(12, 4.8), sharey=True)
    for ax, pol, what in zip(axs, ("pos", "neg"), ("+I into PAD: V(CORE) - VDD", "-I out of PAD: VSS - V(CORE)")):
        drawn = False
        for (view, c, p), (i, core, pad) in sorted(curves.items(), key=lambda kv: corners.index(kv[0][1])):
            if p != pol:
                continue
            col = f"C{corners.index(c) % 10}"
            ax.plot(i, core, ls=lss.get(view, "-"), color=col, label=f"CORE {c} {view}")
            if c == "typ" and view == "schematic" and max((abs(a - b) for a, b in zip(pad, core)), default=0) > 1e-3:
                ax.plot(i, pad, ls=":", color=col, lw=1, label="V(PAD) typ")   # only where it differs from CORE
            drawn = True
        ax.axhline(lim, color="r", lw=1.2, label=f"limit <= {lim:g} V (at 10 mA)")
        ax.axvline(i_cls, color="tab:orange", lw=1.2, ls="--", label=f"class {variant.esd_class}: {i_cls:g} mA")
        if i_cls != 10:
            ax.axvline(10, color="r", lw=0.8, ls=":", label="10 mA (spec row)")
        ax.set_xscale("log")
        ax.set_xlabel("injected current |I| [mA]")
        ax.set_title(what if drawn else what + " (no data)", fontsize=9)
        ax.grid(True, which="both", alpha=0.3)
        ax.legend(fontsize=7)
    axs[0].set_ylabel("excursion beyond the rail [V]")
    fig.suptitle(f"{variant.name}: ESD cell ({variant.esd_class}), clamp voltage over injected current, "
                 "corner temperature", fontsize=10)
    p = _save(fig, figdir, name)
    views = sorted({v for v, _, _ in curves})
    return f"{name}: {p.name} ({len(curves)} curves, {len(corners)} corners, views {', '.join(views)})"
