"""Side-by-side check of the Verilog-A amplifier model against the transistor-level netlist: the same
ngspice benches (benches/amp_loop_cl.sp: loop gain over CL; benches/amp_step_settle.sp: 1 % settling and
slew) run on both, and the differences are reported against the tolerances below."""
from __future__ import annotations

import math
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from whittle.sim.ngspice import corner_libs, fill, run_deck, run_many

# model vs transistor netlist
TOL_UGB_REL = 0.10
TOL_PM_DEG = 5.0
TOL_SETTLE_REL = 0.15


@dataclass
class Dut:
    """How a bench instantiates the device under test (pins inp inn out vdd vss)."""
    include: str       # netlist lines before the instance (.include / .model)
    instance: str      # one instance line
    pre_osdi: str      # control line loading our OSDI ('' for the transistor netlist)
    libs: str          # model libraries ('' when the model needs none)


def model_dut(osdi: Path, module: str, vos: float = 0.0, overrides: dict | None = None) -> Dut:
    over = " ".join(f"{k}={v:.9g}" for k, v in (overrides or {}).items())
    return Dut(include=f".model amp_va {module} {over}".rstrip(),
               instance=f"Namp inp inn out vdd vss amp_va vos={vos:.6g}",
               pre_osdi=f"pre_osdi {Path(osdi).resolve()}", libs="")


def netlist_dut(include: Path, subckt: str, corner_lib_lines: str | None = None) -> Dut:
    return Dut(include=f".include {Path(include).resolve()}",
               instance=f"Xamp inp inn out vdd vss {subckt}", pre_osdi="",
               libs=corner_lib_lines if corner_lib_lines is not None else corner_libs())


def _loop_deck(dut: Dut, cls, vdd, vcm, fstart, fstop):
    return fill("amp_loop_cl.sp", libs=dut.libs, dut_include=dut.include, dut_instance=dut.instance,
                pre_osdi=dut.pre_osdi, vdd=vdd, vcm=vcm, cl_list=" ".join(_cl_names(cls)),
                fstart=fstart, fstop=fstop)


def _step_deck(dut: Dut, cl, vdd, vlo, vhi, tedge, tstep):
    return fill("amp_step_settle.sp", libs=dut.libs, dut_include=dut.include, dut_instance=dut.instance,
                pre_osdi=dut.pre_osdi, vdd=vdd, vlo=vlo, vhi=vhi, cl=f"{cl:.4g}", tedge=f"{tedge:.6g}",
                twidth=f"{2 * tedge:.6g}", tfall=f"{3 * tedge:.6g}", trise_end=f"{2.99 * tedge:.6g}",
                tfall_end=f"{4.99 * tedge:.6g}", tmax=f"{5 * tedge:.6g}", tstep=f"{tstep:.4g}")


def _cl_names(cls) -> list[str]:
    return [f"{c:.4g}" for c in cls]


def _parse_loop(res: dict, cls) -> list[dict]:
    """The bench names each result after the CL string it was given (e.g. ugb_1e-09)."""
    return [{"cl": c, "a0_db": res.get(f"a0_db_{n}"), "ugb_hz": res.get(f"ugb_{n}"),
             "pm_deg": res.get(f"pm_{n}")} for c, n in zip(cls, _cl_names(cls))]


def measure(duts: dict[str, Dut], workdir: Path, cls=(0.1e-9, 0.3e-9, 1e-9), vdd=1.2, vcm=0.6,
            steps=(), fstart=0.01, fstop=1e9) -> dict:
    """Run the loop-gain bench over cls (skipped when cls is empty) and, per entry of
    steps = [(cl, vlo, vhi, tedge, tstep)], the step bench, on every DUT in parallel.
    Returns {dut: {"idd", "vout_dc", "loop": [...], "steps": [...], "wall_s"}}."""
    decks = []
    for name, dut in duts.items():
        # one folder per deck: run_deck writes a .spiceinit into it, parallel writers would race
        if cls:
            decks.append((_loop_deck(dut, cls, vdd, vcm, fstart, fstop), Path(workdir) / name / "loop", "loop"))
        for i, st in enumerate(steps):
            decks.append((_step_deck(dut, st[0], vdd, *st[1:]), Path(workdir) / name / f"step{i}", f"step{i}"))
    results = run_many(decks)
    out = {}
    it = iter(results)
    for name in duts:
        entry = {"idd": None, "vout_dc": None, "loop": [], "steps": [], "wall_s": 0.0}
        if cls:
            loop = next(it)
            if loop.returncode != 0 or "idd" not in loop.results:
                raise RuntimeError(f"loop bench on {name} failed, see {loop.workdir}/loop.out:\n{loop.log[-2000:]}")
            entry.update(idd=loop["idd"], vout_dc=loop["vout_dc"], loop=_parse_loop(loop.results, cls),
                         wall_s=loop.wall_s)
        for st in steps:
            r = next(it)
            if r.returncode != 0 or "settle_rise" not in r.results:
                raise RuntimeError(f"step bench on {name} failed, see {r.workdir}/{r.name}.out:\n{r.log[-2000:]}")
            entry["steps"].append({"cl": st[0], "vlo": st[1], "step_v": st[2] - st[1], "tedge": st[3],
                                   "tstep": st[4], **r.results})
            entry["wall_s"] += r.wall_s
        out[name] = entry
    return out


def settles_in_spec(settle_s: float) -> bool:
    """Whether a measured 1 % settling time meets the spec table's settling_1pct limit (typ)."""
    from whittle.spec import load_spec
    return bool(settle_s == settle_s and load_spec().row("settling_1pct").passes(settle_s * 1e6, "typ"))


def compare(model: dict, netlist: dict) -> tuple[list[dict], bool]:
    """Rows {figure, cl, netlist, model, diff, tol, ok, held} of model vs transistor netlist, and all-ok.
    Every UGB and PM row is held to its tolerance. A settling row is held to it when the netlist itself
    settles within the spec's settling_1pct limit; a netlist edge that does not (large-signal ringing or
    a slow recovery, which the behavioural model does not claim to reproduce) is still listed, with
    held = False, and does not decide ok."""
    rows = []
    for m, t in zip(model["loop"], netlist["loop"]):
        du = m["ugb_hz"] / t["ugb_hz"] - 1
        rows.append({"figure": "ugb_hz", "cl": t["cl"], "netlist": t["ugb_hz"], "model": m["ugb_hz"],
                     "diff": du, "tol": TOL_UGB_REL, "ok": abs(du) <= TOL_UGB_REL, "held": True})
        dp = m["pm_deg"] - t["pm_deg"]
        rows.append({"figure": "pm_deg", "cl": t["cl"], "netlist": t["pm_deg"], "model": m["pm_deg"],
                     "diff": dp, "tol": TOL_PM_DEG, "ok": abs(dp) <= TOL_PM_DEG, "held": True})
    for m, t in zip(model["steps"], netlist["steps"]):
        for edge in ("settle_rise", "settle_fall"):
            d = m[edge] / t[edge] - 1
            rows.append({"figure": edge, "cl": t["cl"], "netlist": t[edge], "model": m[edge], "diff": d,
                         "tol": TOL_SETTLE_REL, "ok": abs(d) <= TOL_SETTLE_REL,
                         "held": settles_in_spec(t[edge])})
    ok = bool(rows) and all(r["ok"] and math.isfinite(r["diff"]) for r in rows if r["held"])
    return rows, ok


def format_rows(rows: list[dict]) -> str:
    lines = [f"{'figure':12s} {'CL':>8s} {'netlist':>11s} {'model':>11s} {'diff':>8s} {'tol':>6s}  ok"]
    for r in rows:
        rel = r["figure"] != "pm_deg"
        d = f"{100 * r['diff']:+.1f}%" if rel else f"{r['diff']:+.1f}"
        t = f"{100 * r['tol']:.0f}%" if rel else f"{r['tol']:.0f}"
        verdict = "yes" if r["ok"] else "NO"
        if not r.get("held", True):
            verdict += " (not held: the netlist misses settling_1pct)"
        lines.append(f"{r['figure']:12s} {r['cl'] * 1e9:7.3g}n {r['netlist']:11.4g} {r['model']:11.4g} "
                     f"{d:>8s} {t:>6s}  {verdict}")
    return "\n".join(lines)


def as_amp_bench(entry: dict) -> dict:
    """A measure() entry in the form whittle.views.veriloga.amp_measurements reads."""
    return {"loop_gain": entry["loop"], "idd_a": entry["idd"],
            "steps": [{"cl": s["cl"], "vlo": s.get("vlo", 0.6 - s["step_v"] / 2), "step_v": s["step_v"],
                       **{k: s[k] for k in ("slew_rise", "slew_fall", "settle_rise", "settle_fall", "tedge", "tstep")
                          if k in s}}
                      for s in entry["steps"]]}


def netlist_dut_for(variant, workdir: Path) -> Dut:
    """The transistor-level amplifier of this variant (whittle.netlist.amp.build_amp) as a bench DUT."""
    from whittle.netlist.amp import build_amp
    workdir = Path(workdir)
    workdir.mkdir(parents=True, exist_ok=True)
    inc = workdir / "amp_sim.spice"
    inc.write_text(build_amp(variant).sim_spice())
    return netlist_dut(inc, "amp")


def twoport_measure(dut: Dut, workdir: Path, cl_a: float, cl_b: float, vdd=1.2, vcm=0.6,
                    fstart=0.01, fstop=1e9):
    """Complex loop gain at two loads (benches/amp_twoport.sp): (f, T at cl_a, T at cl_b)."""
    workdir = Path(workdir)
    workdir.mkdir(parents=True, exist_ok=True)
    deck = fill("amp_twoport.sp", libs=dut.libs, dut_include=dut.include, dut_instance=dut.instance,
                pre_osdi=dut.pre_osdi, vdd=vdd, vcm=vcm, cl_a=f"{cl_a:.6g}", cl_b=f"{cl_b:.6g}",
                fstart=fstart, fstop=fstop, outdir=workdir.resolve())
    r = run_deck(deck, workdir, "twoport")
    if r.returncode != 0 or "done" not in r.results:
        raise RuntimeError(f"two-port bench failed, see {workdir}/twoport.out:\n{r.log[-2000:]}")
    out = []
    for tag in ("a", "b"):
        d = np.loadtxt(workdir / f"loop_{tag}.txt", skiprows=1)
        out.append(d[:, 1] + 1j * d[:, 2])
    return d[:, 0], out[0], out[1]


def own_bench_measurements(variant, workdir: Path) -> tuple[dict, dict]:
    """This harness's own benches on the transistor netlist, in the amp_bench form (for when the
    amplifier bench results are not there): loop gain at the class's CL min / geometric mean / max and
    a 0.1 V step (0.55 -> 0.65 V) into CL max and CL min. Returns (amp_bench-form dict, raw entry)."""
    cmin, cmax = variant.cl_min, variant.cl_max
    tedge_max = 100e-6 * max(1.0, cmax / 1e-9)
    r = measure({"netlist": netlist_dut_for(variant, workdir)}, Path(workdir) / "own", cls=(cmin, (cmin * cmax) ** 0.5, cmax),
                steps=[(cmax, 0.55, 0.65, tedge_max, tedge_max / 2000), (cmin, 0.55, 0.65, 60e-6, 30e-9)])["netlist"]
    return as_amp_bench(r), r


def compare_variant(variant, outdir: Path, workdir: Path, meas: dict | None = None,
                    netlist_entry: dict | None = None) -> tuple[list[dict], bool]:
    """Model (outdir/amp.osdi) against the transistor netlist (whittle.netlist.amp.build_amp) on the
    loads and steps of the amplifier bench results (outdir/amp_bench, or `meas` in that form).
    netlist_entry: a measure() entry of the netlist on exactly those benches, if already run."""
    from whittle.views import veriloga as va
    outdir, workdir = Path(outdir), Path(workdir)
    meas = meas or va.amp_measurements(outdir, variant)
    osdi = outdir / "amp.osdi"
    if not osdi.exists():
        raise FileNotFoundError(f"{osdi} missing: run `make va` first")
    cls = [q["cl"] for q in meas["loop_gain"]]
    steps = [va.step_args(q) for q in meas["steps"]]
    duts = {"model": model_dut(osdi, va.module_name("amp", variant.name))}
    if netlist_entry is None:
        duts["netlist"] = netlist_dut_for(variant, workdir)
    r = measure(duts, workdir, cls=cls, steps=steps)
    return compare(r["model"], netlist_entry or r["netlist"])
