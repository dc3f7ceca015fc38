"""Verilog-A behavioural models of the amplifier and of the channel, with parameters fitted to this
variant's transistor-level netlist and bench results, compiled with OpenVAF into build/<variant>/<name>.osdi.

Amplifier model (whittle/views/va/amp.va.in + amp_core.vams.in): open-circuit gain
    A(s) = a0 (1 + s/wz) / (1 + s/wb) / (1 + s/w3) * (1 + s/(wz2 qz2) + s^2/wz2^2) / (1 + s/(wp2 qp2) + s^2/wp2^2)
(wb booster pole, wz booster zero, w3 a real high-frequency pole, a biquad for the internal local loops)
behind an output resistance rob, so the loop gain in unity feedback is T = A(s) / (1 + s rob CL) and the
load pole moves with CL as in the transistor amplifier. Large signal: internal slew srr/srf, output current
limits isrc/isnk, swing clamp vol/voh; also supply current idd, input noise en/fnc, input capacitance cin
and the instance parameter vos (offset).
Channel model (va/channel.va.in): mux (Ron per input, selected by the SEL pins), the amplifier core as a
unity-gain buffer, the ESD cell as a series resistance and a pad capacitance.

The fit (fit_twoport): the complex loop gain of the transistor netlist at two loads (benches/amp_twoport.sp)
gives A(f) and Zo(f) point by point (T = A/(1 + s CL Zo)); rob is Zo at low frequency and A(s) is fitted
to A(f) by least squares on log A (gain and phase) up to a few times the highest UGB. The slew parameters
come from the amplifier bench's step results (calibrate_slew)."""
from __future__ import annotations

import json
import math
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

VA_DIR = Path(__file__).parent / "va"

# name: (unit, meaning) -- order is the order in the generated .va
AMP_PARAMS = {
    "a0":   ("V/V", "open-loop DC gain"),
    "fb":   ("Hz", "booster pole"),
    "fz":   ("Hz", "booster zero"),
    "f3":   ("Hz", "real high-frequency pole"),
    "fp2":  ("Hz", "biquad pole pair frequency"),
    "qp2":  ("1", "biquad pole pair quality factor"),
    "fz2":  ("Hz", "biquad zero pair frequency"),
    "qz2":  ("1", "biquad zero pair quality factor"),
    "rob":  ("Ohm", "output resistance (load pole 1/(2 pi rob CL))"),
    "srr":  ("V/s", "internal slew rate, rising (booster stage, output-referred)"),
    "srf":  ("V/s", "internal slew rate, falling (booster stage, output-referred)"),
    "isrc": ("A", "largest sourced output current"),
    "isnk": ("A", "largest sunk output current"),
    "vol":  ("V", "output swing: lowest output above VSS"),
    "voh":  ("V", "output swing: highest output below VDD"),
    "idd":  ("A", "supply current"),
    "en":   ("V/rtHz", "input-referred white noise"),
    "fnc":  ("Hz", "1/f noise corner"),
    "cin":  ("F", "differential input capacitance"),
}
GAIN_KEYS = ("fb", "fz", "f3", "fp2", "qp2", "fz2", "qz2")
# channel-only parameters
CHANNEL_PARAMS = {
    "ron":  ("Ohm", "mux on-resistance (per input: ron0, ron1, ...)"),
    "roff": ("Ohm", "mux off-resistance"),
    "cmux": ("F", "capacitance of the mux output node"),
    "resd": ("Ohm", "ESD series resistance CORE to PAD"),
    "cesd": ("F", "ESD capacitance at PAD"),
}


class VaError(RuntimeError):
    pass


# ---------------------------------------------------------------- analytic small-signal model

def open_gain(p: dict, f) -> np.ndarray:
    """A(j 2 pi f) of the model (open circuit, before rob)."""
    s = 2j * np.pi * np.asarray(f, dtype=float)
    w = {k: 2 * np.pi * p[k] for k in ("fb", "fz", "f3", "fp2", "fz2")}
    return (p["a0"] * (1 + s / w["fz"]) / ((1 + s / w["fb"]) * (1 + s / w["f3"]))
            * (1 + s / (w["fz2"] * p["qz2"]) + (s / w["fz2"]) ** 2)
            / (1 + s / (w["fp2"] * p["qp2"]) + (s / w["fp2"]) ** 2))


def loop_gain(p: dict, cl: float, f) -> np.ndarray:
    s = 2j * np.pi * np.asarray(f, dtype=float)
    return open_gain(p, f) / (1 + s * p["rob"] * cl)


_GRID = np.logspace(-2, 10, 1201)


def crossing(f: np.ndarray, t: np.ndarray) -> tuple[float, float]:
    """First 0 dB crossing [Hz] and phase margin [deg] of a sampled loop gain (phase unwrapped from the
    lowest frequency, like ngspice's cph), interpolated in log f."""
    mag = np.abs(t)
    ph = np.unwrap(np.angle(t))
    idx = np.nonzero((mag[:-1] >= 1) & (mag[1:] < 1))[0]
    if not len(idx):
        return float("nan"), float("nan")
    i = idx[0]
    x = -math.log(mag[i]) / (math.log(mag[i + 1]) - math.log(mag[i]))
    fu = math.exp(math.log(f[i]) + x * (math.log(f[i + 1]) - math.log(f[i])))
    return fu, 180.0 + math.degrees(ph[i] + x * (ph[i + 1] - ph[i]))


def ugb_pm(p: dict, cl: float) -> tuple[float, float]:
    """UGB [Hz] and phase margin [deg] of the model's loop gain at load cl."""
    return crossing(_GRID, loop_gain(p, cl, _GRID))


# ---------------------------------------------------------------- fit

def _nelder_mead(fun, x0, step=0.5, iters=1500, tol=1e-10):
    n = len(x0)
    pts = [np.array(x0, float)] + [np.array(x0, float) + step * np.eye(n)[i] for i in range(n)]
    vals = [fun(x) for x in pts]
    for _ in range(iters):
        order = np.argsort(vals)
        pts = [pts[i] for i in order]
        vals = [vals[i] for i in order]
        if abs(vals[-1] - vals[0]) < tol:
            break
        c = np.mean(pts[:-1], axis=0)
        xr = c + (c - pts[-1])
        fr = fun(xr)
        if fr < vals[0]:
            xe = c + 2 * (c - pts[-1])
            fe = fun(xe)
            pts[-1], vals[-1] = (xe, fe) if fe < fr else (xr, fr)
        elif fr < vals[-2]:
            pts[-1], vals[-1] = xr, fr
        else:
            xc = c + 0.5 * (pts[-1] - c)
            fc = fun(xc)
            if fc < vals[-1]:
                pts[-1], vals[-1] = xc, fc
            else:
                pts = [pts[0]] + [pts[0] + 0.5 * (x - pts[0]) for x in pts[1:]]
                vals = [vals[0]] + [fun(x) for x in pts[1:]]
    i = int(np.argmin(vals))
    return pts[i], vals[i]


def twoport(f, t_a, t_b, cl_a: float, cl_b: float) -> tuple[np.ndarray, np.ndarray]:
    """Open-circuit gain A(f) and output impedance Zo(f) from the loop gain at two loads
    (T = A / (1 + s CL Zo)  =>  1/T = 1/A + s CL Zo/A)."""
    s = 2j * np.pi * np.asarray(f, dtype=float)
    zo_over_a = (1 / t_a - 1 / t_b) / (s * (cl_a - cl_b))
    inv_a = 1 / t_a - s * cl_a * zo_over_a
    a = 1 / inv_a
    return a, zo_over_a * a


def fit_gain(f, a_meas, fmax: float) -> tuple[dict, float]:
    """Fit a0 and GAIN_KEYS to the measured open-circuit gain for f <= fmax: least squares on the complex
    log ratio (1 per neper of gain error, 1 per radian of phase error). Returns (params, rms error)."""
    f = np.asarray(f, float)
    keep = f <= fmax
    f, a_meas = f[keep], np.asarray(a_meas)[keep]
    log_meas = np.log(np.abs(a_meas)) + 1j * np.unwrap(np.angle(a_meas))
    # the decades around the unity-gain crossings decide UGB and PM: weight them 10x
    weight = np.where(f >= fmax / 300, 10.0, 1.0)
    a0 = float(np.abs(a_meas[0]))
    mag = np.abs(a_meas)
    below = np.nonzero(mag < a0 / math.sqrt(2))[0]
    fb0 = float(f[below[0]]) if len(below) else f[0] * 10
    # booster zero: where the slope flattens again (phase back above -45 deg after the booster pole)
    ph = np.degrees(np.unwrap(np.angle(a_meas)))
    back = np.nonzero((f > 3 * fb0) & (ph > -45))[0]
    fz0 = float(f[back[0]]) if len(back) else 1e3 * fb0
    names = ("a0",) + GAIN_KEYS

    def params(x):
        return dict(zip(names, np.exp(x)))

    def cost(x):
        p = params(x)
        if p["qp2"] > 20 or p["qz2"] > 20 or p["qp2"] < 0.05 or p["qz2"] < 0.05:
            return 1e9
        r = np.log(open_gain(p, f)) - log_meas
        r = r.real + 1j * ((r.imag + np.pi) % (2 * np.pi) - np.pi)
        return float(np.sum(weight * np.abs(r) ** 2) / np.sum(weight))

    best = None
    for fq in (0.1, 0.3, 1.0):
        for ratio, q in ((0.7, 0.7), (1.4, 0.7), (2.0, 2.0), (1.0, 0.3)):
            x0 = np.log([a0, fb0, fz0, 3 * fmax, fq * fmax, q, fq * fmax * ratio, 0.7])
            x, c = _nelder_mead(cost, x0)
            x, c = _nelder_mead(cost, x, step=0.1)
            if best is None or c < best[1]:
                best = (x, c)
    return params(best[0]), math.sqrt(best[1])


def fit_twoport(f, t_a, t_b, cl_a: float, cl_b: float, fmax: float) -> tuple[dict, dict]:
    """Small-signal model parameters (a0, GAIN_KEYS, rob) from the loop gain at two loads."""
    a, zo = twoport(f, t_a, t_b, cl_a, cl_b)
    f = np.asarray(f, float)
    low = f <= fmax / 30
    rob = float(np.median(np.abs(zo[low])))
    p, rms = fit_gain(f, a, fmax)
    p["rob"] = rob
    return p, {"gain_fit_rms": rms, "rob_ohm": rob, "fmax_hz": fmax}


def _load_jsons(folder: Path) -> dict:
    merged = {}
    for f in sorted(folder.glob("*.json")):
        try:
            merged[f.stem] = json.loads(f.read_text())
        except json.JSONDecodeError as exc:
            raise VaError(f"{f}: not valid JSON ({exc})") from exc
    return merged


REQUIRED_AMP_KEYS = ("loop_gain", "steps", "idd_a")


def amp_measurements(outdir: Path) -> dict:
    """The amplifier numbers the fit needs, from build/<v>/amp_bench/*.json (typical corner; the files'
    top-level dicts are merged):
        loop_gain: [{cl [F], a0_db, ugb_hz, pm_deg}, ...]          two or more loads, unity feedback
        steps: [{cl [F], vlo [V], step_v [V], slew_rise, slew_fall [V/s, 20-80 %],
                 settle_rise, settle_fall [s, 1 %]}, ...]          unity-gain buffer step into cl
        idd_a [A]
        optional: rout_ohm (output resistance, fixes rob), swing {low_v, high_v} (output headroom to VSS / VDD), noise_v_per_rthz,
                  noise_corner_hz, cin_f
    Raises VaError naming what is missing."""
    folder = Path(outdir) / "amp_bench"
    if not folder.is_dir() or not any(folder.glob("*.json")):
        raise VaError(f"no amplifier bench results in {folder} (run `make sim`: "
                      "whittle.benches.amp.run_amp_benches writes them)")
    data = _load_jsons(folder)
    flat = {}
    for d in data.values():
        if isinstance(d, dict):
            flat.update(d)
    missing = [k for k in REQUIRED_AMP_KEYS if k not in flat]
    if missing:
        raise VaError(f"{folder}: bench results lack {', '.join(missing)} (have: {', '.join(sorted(flat))})")
    return flat


def channel_measurements(outdir: Path) -> dict:
    """mux_ron (per input if present) and esd_cap from build/<v>/signoff.json (typical corner)."""
    path = Path(outdir) / "signoff.json"
    if not path.exists():
        raise VaError(f"no {path}: the channel model needs the mux and ESD bench results (make sim)")
    doc = json.loads(path.read_text())

    def typ_value(block, row):
        vals = [e["value"] for e in doc["blocks"].get(block, {}).get("spec", [])
                if e["row"] == row and e["corner"] == "typ" and e["value"] is not None]
        if not vals:
            raise VaError(f"{path}: no typical-corner value of {block}/{row}")
        return vals[0]
    mux = doc["blocks"].get("mux", {})
    return {"ron": typ_value("mux", "mux_ron"), "ron_per_input": mux.get("ron_per_input"),
            "cesd": typ_value("esd", "esd_cap") * 1e-12}


SWING_DEFAULT = {"low_v": 0.1, "high_v": 0.1}


def amp_params(meas: dict) -> tuple[dict, dict]:
    """First-guess model parameters from the measured numbers (the loop fit is final; the slew
    parameters are refined by calibrate_slew against the model's own step response)."""
    lg = meas["loop_gain"]
    a0_db = float(np.mean([q["a0_db"] for q in lg]))
    p, report = fit_loop(lg, a0_db, meas.get("rout_ohm"))
    steps = sorted(meas["steps"], key=lambda q: q["cl"])
    hi, lo = steps[-1], steps[0]
    swing = meas.get("swing") or SWING_DEFAULT
    p.update({
        # heaviest load: output current limited; lightest: internal slew (10x faster if one load only)
        "isrc": hi["slew_rise"] * hi["cl"], "isnk": hi["slew_fall"] * hi["cl"],
        "srr": lo["slew_rise"] * (1.0 if len(steps) > 1 else 10.0),
        "srf": lo["slew_fall"] * (1.0 if len(steps) > 1 else 10.0),
        "vol": swing["low_v"], "voh": swing["high_v"], "idd": meas["idd_a"],
        "en": meas.get("noise_v_per_rthz", 0.0), "fnc": meas.get("noise_corner_hz", 0.0),
        "cin": meas.get("cin_f", 0.0),
    })
    return p, report


def calibrate_slew(p: dict, meas: dict, workdir: Path, module: str, rounds: int = 4) -> dict:
    """Scale isrc/isnk (heaviest load) and srr/srf (lightest load) until the model's 20-80 % slew rates
    in the measured steps equal the measured ones. Each round compiles nothing: the values go in as
    .model overrides."""
    from whittle.views import va_compare as vc
    workdir = Path(workdir)
    workdir.mkdir(parents=True, exist_ok=True)
    osdi = workdir / "amp_cal.osdi"
    va = workdir / "amp_cal.va"
    va.write_text(render_amp(module, p, "calibration"))
    compile_va(va, osdi)
    steps = sorted(meas["steps"], key=lambda q: q["cl"])
    bench_steps = [_step_args(q) for q in steps]
    p = dict(p)
    for _ in range(rounds):
        keys = ("isrc", "isnk", "srr", "srf")
        r = vc.measure({"cal": vc.model_dut(osdi, module, overrides={k: p[k] for k in keys})},
                       workdir / "cal", cls=(steps[0]["cl"], steps[-1]["cl"]), steps=bench_steps)["cal"]
        got = r["steps"]
        # damped: a parameter the slew does not respond to must not run away
        def factor(meas_sr, model_sr):
            return min(2.0, max(0.5, meas_sr / model_sr))
        f_rise_hi = factor(steps[-1]["slew_rise"], got[-1]["slew_rise"])
        f_fall_hi = factor(steps[-1]["slew_fall"], got[-1]["slew_fall"])
        p["isrc"] *= f_rise_hi
        p["isnk"] *= f_fall_hi
        if len(steps) > 1:
            p["srr"] *= factor(steps[0]["slew_rise"], got[0]["slew_rise"])
            p["srf"] *= factor(steps[0]["slew_fall"], got[0]["slew_fall"])
        if max(abs(f_rise_hi - 1), abs(f_fall_hi - 1)) < 0.02:
            break
    return p


def _step_args(q: dict) -> tuple:
    """(cl, vlo, vhi, tedge, tstep) for the step bench from a measured step record."""
    tedge = max(2.0 * max(q["settle_rise"], q["settle_fall"]), 5e-6)
    vlo = q.get("vlo", 0.6 - q["step_v"] / 2)
    return (q["cl"], vlo, vlo + q["step_v"], tedge, tedge / 2000)


# ---------------------------------------------------------------- rendering and compiling

def _sub(text: str, values: dict) -> str:
    def rep(m):
        if m.group(1) not in values:
            raise VaError(f"template placeholder @{m.group(1)}@ has no value")
        return str(values[m.group(1)])
    return re.sub(r"@(\w+)@", rep, text)


def _param_lines(p: dict, table: dict) -> str:
    lines = []
    for k, (unit, what) in table.items():
        lines.append(f"    parameter real {k} = {p[k]:.6g};  // [{unit}] {what}")
    return "\n".join(lines)


def _core(inp: str, inn: str, out: str) -> str:
    return _sub((VA_DIR / "amp_core.vams.in").read_text(), {"INP": inp, "INN": inn, "OUT": out})


def render_amp(name: str, p: dict, source: str) -> str:
    return _sub((VA_DIR / "amp.va.in").read_text(), {
        "MODULE": name, "VARIANT": name, "SOURCE": source, "PARAMS": _param_lines(p, AMP_PARAMS),
        "FUNCTIONS": (VA_DIR / "functions.vams.in").read_text(), "CORE": _core("inp", "inn", "out")})


def render_channel(name: str, p: dict, mux_inputs: int, sel_bits: int, source: str) -> str:
    """Channel: IN0..IN<n-1>, SEL0..SEL<k-1>, PAD, VDD, VSS. Input i is on when the SEL bits spell i
    (SEL0 = LSB, logic threshold VDD/2, smoothed over vsel_w)."""
    if mux_inputs > 2 ** sel_bits:
        raise VaError(f"{mux_inputs} inputs need more than {sel_bits} select bits")
    ins = [f"in{i}" for i in range(mux_inputs)]
    sels = [f"sel{b}" for b in range(sel_bits)]
    ron = p.get("ron_per_input") or [p["ron"]] * mux_inputs
    chp = dict(p)
    for i in range(mux_inputs):
        chp[f"ron{i}"] = ron[i]
    table = dict(AMP_PARAMS)
    table.update({f"ron{i}": ("Ohm", f"mux on-resistance of IN{i}") for i in range(mux_inputs)})
    table.update({k: v for k, v in CHANNEL_PARAMS.items() if k != "ron"})
    mux = [f"    hsel{b} = 0.5 * (1.0 + tanh((V({s}) - 0.5 * (V(vdd) + V(vss))) / vsel_w));"
           for b, s in enumerate(sels)]
    for i, n in enumerate(ins):
        factors = [f"hsel{b}" if (i >> b) & 1 else f"(1.0 - hsel{b})" for b in range(sel_bits)]
        mux.append(f"    on = {' * '.join(factors)};")
        mux.append(f"    I({n}, inp) <+ V({n}, inp) * (on / ron{i} + (1.0 - on) / roff);")
    mux.append("    I(inp, vss) <+ cmux * ddt(V(inp, vss));")
    return _sub((VA_DIR / "channel.va.in").read_text(), {
        "MODULE": name, "VARIANT": name, "SOURCE": source,
        "PORTS": ", ".join(ins + sels + ["pad", "vdd", "vss"]),
        "PARAMS": _param_lines(chp, table),
        "FUNCTIONS": (VA_DIR / "functions.vams.in").read_text(),
        "HSEL": ", ".join(f"hsel{b}" for b in range(sel_bits)),
        "MUX": "\n".join(mux),
        "CORE": _core("inp", "core", "core")})


def compile_va(va: Path, osdi: Path) -> None:
    """OpenVAF, generic target (never native), no colour codes in logs."""
    env = dict(os.environ, NO_COLOR="1")
    p = subprocess.run(["openvaf", "--target_cpu", "generic", "-o", str(osdi), str(va)],
                       capture_output=True, text=True, env=env)
    if p.returncode != 0 or not Path(osdi).exists():
        raise VaError(f"openvaf failed on {va}:\n{p.stdout}{p.stderr}")


def module_name(kind: str, variant_name: str) -> str:
    return f"{kind}_{re.sub(r'[^A-Za-z0-9_]', '_', variant_name)}"


def write_models(variant, outdir: Path, amp_p: dict, ch_p: dict | None, source: str) -> dict:
    """Render and compile amp.va (and channel.va when ch_p is given) into outdir."""
    outdir = Path(outdir)
    outdir.mkdir(parents=True, exist_ok=True)
    made = {}
    va = outdir / "amp.va"
    va.write_text(render_amp(module_name("amp", variant.name), amp_p, source))
    compile_va(va, outdir / "amp.osdi")
    made["amp"] = va
    if ch_p is not None:
        va = outdir / "channel.va"
        va.write_text(render_channel(module_name("channel", variant.name), {**amp_p, **ch_p},
                                     variant.mux_inputs, variant.sel_bits, source))
        compile_va(va, outdir / "channel.osdi")
        made["channel"] = va
    return made


CHANNEL_DEFAULTS = {"roff": 1e12, "cmux": 0.0, "resd": 1.0}


def run(variant, outdir) -> int:
    """make va: build/<v>/amp.va, channel.va and their .osdi, parameters from this variant's benches."""
    outdir = Path(outdir)
    try:
        meas = amp_measurements(outdir)
        amp_p, report = amp_params(meas)
        amp_p = calibrate_slew(amp_p, meas, outdir / "va_cal", module_name("amp", variant.name))
        ch = channel_measurements(outdir)
        ch_p = {**CHANNEL_DEFAULTS, **{k: v for k, v in ch.items() if v is not None}}
        write_models(variant, outdir, amp_p, ch_p, f"build/{variant.name}/amp_bench, signoff.json")
    except VaError as exc:
        print(f"whittle va: {exc}", file=sys.stderr)
        return 1
    (outdir / "va_fit.json").write_text(json.dumps({"params": amp_p, "fit": report}, indent=1))
    for q in report["points"]:
        print(f"  CL={q['cl'] * 1e9:g} nF: UGB meas {q['ugb_meas'] / 1e3:.1f} kHz model {q['ugb_model'] / 1e3:.1f}"
              f" kHz, PM meas {q['pm_meas']:.1f} model {q['pm_model']:.1f} deg")
    return 0
