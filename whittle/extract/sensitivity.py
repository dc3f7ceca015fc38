"""Which parasitics cost the extracted amplifier its phase margin: the extracted netlist re-simulated
(Tian loop gain, typ) with groups of its parasitic elements removed, one group per run.

Each case removes:
  full              nothing (the extracted netlist as signed off)
  nocoup            every coupling C between two nets
  nognd             every C to substrate
  noR               every wire R (shorted to 1 mOhm)
  nosup             coupling C to VDD / VSS
  drop:N1+N2        every coupling C touching one of these (schematic) nets
  droppair:A/B+C/D  the coupling C between exactly these net pairs
A case that restores most of the schematic's margin names the layout feature to fix. This is a
diagnostic for the layout engineer; the signed-off figures come from the benches on the full netlist.

    python -m whittle.extract.sensitivity variants/highcap_mux8.yaml --cl 1n 1.71n 3.16n \\
        --cases full nocoup drop:A droppair:A/G1
(needs build/<v>/amp.gds, amp.spice and amp_extracted.spice, i.e. `make ... pex` first)
"""
from __future__ import annotations

import argparse
import re
from pathlib import Path

from whittle.extract import coupling
from whittle.sim.ngspice import corner_libs, fill, run_many
from whittle.sizing.amp import input_cm
from whittle.spec import load_spec, load_variant

SUPPLIES = ("VDD", "VSS")


def filtered(text: str, names: dict, case: str) -> str:
    """The extracted netlist text with the parasitics of `case` removed (see the module doc)."""
    lines = text.splitlines()
    i_coup = next(i for i, ln in enumerate(lines) if ln.startswith("* coupling between nets"))

    def net(node):
        base = node.split("__")[0]
        return names.get(base, base)
    kind, _, arg = case.partition(":")
    sel = set(arg.split("+")) if arg else set()
    pairs = [set(p.split("/")) for p in sel] if kind == "droppair" else []
    out = []
    for i, ln in enumerate(lines):
        if ln.startswith("Cpar"):
            a, b = (net(x) for x in ln.split()[1:3])
            coupling_c = i > i_coup
            if (kind == "nocoup" and coupling_c) or (kind == "nognd" and not coupling_c):
                continue
            if coupling_c and kind == "nosup" and (a in SUPPLIES or b in SUPPLIES):
                continue
            if coupling_c and kind == "drop" and (a in sel or b in sel):
                continue
            if coupling_c and kind == "droppair" and {a, b} in pairs:
                continue
        if ln.startswith("Rpar") and kind == "noR":
            ln = " ".join(ln.split()[:3] + ["1e-3"])
        out.append(ln)
    return "\n".join(out) + "\n"


def _farad(s: str) -> float:
    m = re.fullmatch(r"([0-9.eE+-]+)([pnu]?)", s)
    return float(m.group(1)) * {"": 1, "p": 1e-12, "n": 1e-9, "u": 1e-6}[m.group(2)]


def run(variant_path: str, cls: list, cases: list, build: Path = Path("build")) -> dict:
    """{case: {CL as written in the bench result (F): PM (deg)}} at the typical corner."""
    v = load_variant(variant_path)
    out = (build / v.name).resolve()
    rep, lvs = coupling.run(out / "amp.gds", out / "amp.spice", "amp", out / "pex_sensitivity")
    if not lvs.match:
        raise SystemExit("sensitivity: the layout does not match its netlist in LVS; names would be wrong")
    text = (out / "amp_extracted.spice").read_text()
    c = load_spec().corners["typ"]
    work = out / "sensitivity"
    decks = []
    for case in cases:
        d = work / re.sub(r"[^A-Za-z0-9]+", "_", case)
        d.mkdir(parents=True, exist_ok=True)
        (d / "dut.spice").write_text(filtered(text, rep.names, case))
        decks.append((fill("amp_loopgain.sp", cl_list=" ".join(cls), ppd=20, fstart=10,
                           libs=corner_libs(c.mos, c.cap, c.res), temp=c.temp, dut=d / "dut.spice",
                           vdd=c.vdd, vcm=input_cm(c.vdd)), d, "lg"))
    res = {}
    for case, r in zip(cases, run_many(decks, progress="sensitivity")):
        res[case] = {k[3:]: r.get(k) for k in sorted(r.results) if k.startswith("pm_")}
    return res


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("variant")
    ap.add_argument("--cl", nargs="+", required=True, help="load capacitances, e.g. 100p 1n")
    ap.add_argument("--cases", nargs="+", default=["full", "nocoup", "nognd", "noR"])
    a = ap.parse_args(argv)
    res = run(a.variant, [str(_farad(x)) for x in a.cl], a.cases)
    cols = sorted({k for r in res.values() for k in r}, key=float)
    print("| case | " + " | ".join(f"PM @ {float(k) * 1e12:g} pF" for k in cols) + " |")
    print("|---|" + "---|" * len(cols))
    for case, r in res.items():
        print(f"| {case} | " + " | ".join("-" if r.get(k) is None else f"{r[k]:.1f}" for k in cols) + " |")
    return 0


if __name__ == "__main__":
    raise SystemExit(main())
