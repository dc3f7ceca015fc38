"""Device tables of sg13_lv_nmos / sg13_lv_pmos from ngspice DC sweeps (bench benches/device_gmid.sp):
per length, Id/W, gm/Id, intrinsic gain gm/gds and Cgg/W over Vgs at |Vds| = 0.6 V, W = 10 um.
The tables are cached as JSON under build/devices/ and never typed into code; the sizing reads them
through `lookup()`.  Weak-inversion devices are sized by current density at a chosen gm/Id."""
from __future__ import annotations

import fcntl
import json
import math
import os
import re
from functools import lru_cache
from pathlib import Path

from whittle import BUILD
from whittle.sim.ngspice import corner_libs, fill, run_deck

CACHE_DIR = BUILD / "devices"
LENGTHS_UM = (0.13, 0.3, 0.5, 1.0, 2.0, 4.0, 8.0)
W_CHAR = 10e-6
VDS = 0.6
CGG_RE = re.compile(r"^CGG\s+(\S+)\s+(\S+)\s+(\S+)", re.M)
MODELS = {"nmos": "sg13_lv_nmos", "pmos": "sg13_lv_pmos"}


def _deck(dev: str, temp: float = 27.0) -> str:
    nmos = dev == "nmos"
    return fill("device_gmid.sp", dev=dev, model=MODELS[dev], libs=corner_libs(), temp=temp, vds=VDS,
                w="10u", vd=VDS if nmos else 1.2 - VDS, src="0" if nmos else "vdd",
                lengths=" ".join(f"{l}u" for l in LENGTHS_UM),
                vstart=0.0 if nmos else 1.2, vstop=1.2 if nmos else 0.0, vstep=0.005 if nmos else -0.005,
                cgg_points=' '.join(f'{0.05 * i if nmos else 1.2 - 0.05 * i:.2f}' for i in range(25)))


def characterize(dev: str, temp: float = 27.0) -> dict:
    """Run the sweep and return {L_um: {vgs, id_w, gm_id, gain, cgg_w, vth}} (|values|, per metre of W)."""
    # a private run folder: parallel test workers may characterise at the same time
    work = CACHE_DIR / f"run_{dev}_{temp:g}_{os.getpid()}"
    res = run_deck(_deck(dev, temp), work, f"gmid_{dev}")
    if res.returncode != 0 or "done" not in res.results:
        raise RuntimeError(f"device characterisation of {dev} failed; see {work}")
    table = {}
    for L in LENGTHS_UM:
        rows = []
        for line in (work / f"{dev}_{L}u").read_text().split("\n"):
            f = line.split()
            if len(f) >= 12:
                vals = [float(x) for x in f[1::2]]
                rows.append(vals)  # vg ids gm gds cgg vth
        vgs, ids, gm, gds, cgg, vth = zip(*rows)
        out = {"vgs": [], "id_w": [], "gm_id": [], "gain": [], "cgg_w": [], "vth": []}
        for i in range(len(rows)):
            idd = abs(ids[i])
            if idd < 1e-13:
                continue
            out["vgs"].append(abs(vgs[i] - (0.0 if dev == "nmos" else 1.2)))
            out["id_w"].append(idd / W_CHAR)
            out["gm_id"].append(abs(gm[i]) / idd)
            out["gain"].append(abs(gm[i]) / max(abs(gds[i]), 1e-18))
            out["vth"].append(abs(vth[i]))
        cg = [(abs(float(v) - (0.0 if dev == "nmos" else 1.2)), abs(float(c)) / W_CHAR)
              for l, v, c in CGG_RE.findall(res.log) if abs(float(l.rstrip("u")) - L) < 1e-9]
        cg.sort()
        out["cgg_w"] = [_interp([a for a, _ in cg], [b for _, b in cg], v) for v in out["vgs"]]
        table[f"{L:g}"] = out
    return table


def cache_path(dev: str, temp: float = 27.0) -> Path:
    return CACHE_DIR / f"{dev}_tt_{temp:g}C.json"


@lru_cache(maxsize=None)
def tables(dev: str, temp: float = 27.0) -> dict:
    p = cache_path(dev, temp)
    p.parent.mkdir(parents=True, exist_ok=True)
    # one writer at a time across processes (pytest-xdist workers, parallel make jobs)
    with open(p.with_suffix(".lock"), "w") as lock:
        fcntl.flock(lock, fcntl.LOCK_EX)
        if not p.exists():
            _write_tables(p, dev, temp)
    return json.loads(p.read_text())


def _write_tables(p: Path, dev: str, temp: float) -> None:
    data = {"device": MODELS[dev], "vds": VDS, "w_char": W_CHAR, "corner": "mos_tt", "temp": temp,
            "lengths_um": list(LENGTHS_UM), "by_length": characterize(dev, temp)}
    tmp = p.with_suffix(".tmp")
    tmp.write_text(json.dumps(data))
    tmp.replace(p)


def _interp(xs, ys, x):
    """Linear interpolation on a monotonic-in-index curve; xs need not be sorted."""
    best = None
    for i in range(len(xs) - 1):
        a, b = xs[i], xs[i + 1]
        if (a - x) * (b - x) <= 0 and a != b:
            t = (x - a) / (b - a)
            return ys[i] + t * (ys[i + 1] - ys[i])
        d = min(abs(a - x), abs(b - x))
        if best is None or d < best[0]:
            best = (d, ys[i] if abs(a - x) < abs(b - x) else ys[i + 1])
    return best[1]


def lookup(dev: str, L: float, gm_id: float) -> dict:
    """Operating point of `dev` (nmos|pmos) at length L [m] and gm/Id [1/V] on the strong side of the
    gm/Id curve: id_w [A/m], gain gm/gds, cgg_w [F/m], vgs [V], vth [V]. L is snapped to the nearest
    characterised length (log distance)."""
    t = tables(dev)["by_length"]
    Lum = L * 1e6
    key = min(t, key=lambda k: abs(math.log(float(k) / Lum)))
    c = t[key]
    # keep the branch above the gm/Id peak (gm/Id falls monotonically with current there)
    peak = max(range(len(c["gm_id"])), key=lambda i: c["gm_id"][i])
    gmid = min(gm_id, c["gm_id"][peak] * 0.98)
    xs = c["gm_id"][peak:]
    res = {"L_table_um": float(key), "gm_id": gmid}
    for k in ("id_w", "gain", "cgg_w", "vgs", "vth"):
        res[k] = _interp(xs, c[k][peak:], gmid)
    return res


def _log_interp_len(dev: str, L: float, f):
    """f(table of one length) evaluated at L [m], log-interpolated between the characterised lengths."""
    t = tables(dev)["by_length"]
    ls = sorted(float(k) for k in t)
    x = min(max(L * 1e6, ls[0]), ls[-1])
    for a, b in zip(ls, ls[1:]):
        if a <= x <= b:
            ya, yb = f(t[f"{a:g}"]), f(t[f"{b:g}"])
            w = math.log(x / a) / math.log(b / a)
            return ya + w * (yb - ya)
    return f(t[f"{ls[-1]:g}"])


def vgs_at_density(dev: str, L: float, id_w: float) -> float:
    """|Vgs| at which `dev` of length L carries id_w [A per metre of width] (|Vds| = VDS, tt, 27 C)."""
    return _log_interp_len(dev, L, lambda c: _interp([math.log(i) for i in c["id_w"]], c["vgs"], math.log(id_w)))


def density_at_vgs(dev: str, L: float, vgs: float) -> float:
    """Current per metre of width [A/m] of `dev` of length L at |Vgs| (log-interpolated in Id); beyond
    the longest characterised length, that length's density scaled by 1/L."""
    lmax = max(float(k) for k in tables(dev)["by_length"]) * 1e-6
    if L > lmax:
        return density_at_vgs(dev, lmax, vgs) * lmax / L
    return math.exp(_log_interp_len(dev, L, lambda c: _interp(c["vgs"], [math.log(i) for i in c["id_w"]], vgs)))


STACK_CACHE = "stacks.json"


def _stack_currents(dev: str, w: float, L: float, ns: int, l_unit: float, vgs: float) -> tuple:
    nmos = dev == "nmos"
    src = "0" if nmos else "vdd"
    nodes = [src] + [f"s{k}" for k in range(1, ns)] + ["d2"]
    stack = "\n".join(f"XK{k} {nodes[k + 1]} g {nodes[k]} {src} {MODELS[dev]} w={w * 1e6:.4f}u l={l_unit * 1e6:.4f}u"
                      for k in range(ns))
    deck = fill("device_stack.sp", libs=corner_libs(), temp=27, vgs=vgs, vds=VDS, vg=vgs if nmos else 1.2 - vgs,
                vd=VDS if nmos else 1.2 - VDS, src=src, model=MODELS[dev], w=f"{w * 1e6:.4f}u",
                l_single=f"{L * 1e6:.4f}u", stack=stack)
    work = CACHE_DIR / f"run_stack_{dev}_{os.getpid()}"
    res = run_deck(deck, work, "stack")
    if res.returncode != 0 or "i_stack" not in res.results:
        raise RuntimeError(f"stack characterisation of {dev} failed; see {work}")
    return abs(res["i_single"]), abs(res["i_stack"])


def stack_unit_length(dev: str, w: float, L: float, ns: int, vgs: float) -> float:
    """Length [m, 5 nm grid] of each of ns equal series devices (width w, common gate at |Vgs| = vgs)
    that together carry what ONE device of length L does (tt, 27 C, |Vds| = VDS). Not L/ns: the halo
    implants at every inner source/drain make a stack weaker than one long device (measured, PMOS
    0.815 um: 3 x L/3 carries 0.96-0.98 of it over the corners). Two ngspice runs (a current is close
    to 1/L here), cached in build/devices/stacks.json."""
    key = f"{dev} w={w:.4g} L={L:.4g} ns={ns} vgs={vgs:.4f}"
    p = CACHE_DIR / STACK_CACHE
    p.parent.mkdir(parents=True, exist_ok=True)
    with open(p.with_suffix(".lock"), "w") as lock:
        fcntl.flock(lock, fcntl.LOCK_EX)
        cache = json.loads(p.read_text()) if p.exists() else {}
        if key not in cache:
            lu = L / ns
            for _ in range(2):
                i1, i2 = _stack_currents(dev, w, L, ns, lu, vgs)
                lu = round(lu * i2 / i1 / 5e-9) * 5e-9
            cache[key] = lu
            tmp = p.with_suffix(".tmp")
            tmp.write_text(json.dumps(cache, indent=1, sort_keys=True))
            tmp.replace(p)
    return cache[key]


def width_for(dev: str, L: float, gm_id: float, current: float, w_min: float = 0.15e-6) -> float:
    """Width [m] that carries `current` at gm/Id, on a 5 nm grid, at least w_min."""
    w = current / lookup(dev, L, gm_id)["id_w"]
    return max(w_min, round(w / 5e-9) * 5e-9)


if __name__ == "__main__":
    for d in ("nmos", "pmos"):
        tables(d)
        for L in (0.5e-6, 1e-6, 2e-6):
            print(d, L, {k: (round(v, 4) if isinstance(v, float) else v) for k, v in lookup(d, L, 20).items()})
