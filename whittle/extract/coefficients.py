"""Parasitic coefficients of IHP SG13G2, read from the kit's own files at run time.

Sources (paths under $PDK_ROOT/ihp-sg13g2):
  libs.tech/parasitics/itf/sg13g2_typ.itf       sheet resistance RPSQ per conductor, RPV per via cut
  libs.tech/magic/ihp-sg13g2-extract.tech       style ngspice, variant `()` (nominal): area cap to substrate,
                                                perimeter (fringe) cap to substrate, overlap cap between layers,
                                                same-layer sidewall coupling k/(s+offset)
  libs.ref/sg13g2_stdcell/lef/sg13g2_tech.lef   cross-check only (its R are worst-case, its C should agree)

Every number carries the file and the entry it came from (`Coeff.source`), so the table in
docs/extraction-coefficients.md is written from the same objects the engine uses."""
from __future__ import annotations

import os
import re
from dataclasses import dataclass, field
from functools import lru_cache
from pathlib import Path

KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2"
ITF = KIT / "libs.tech/parasitics/itf/sg13g2_typ.itf"
MAGIC_EXTRACT = KIT / "libs.tech/magic/ihp-sg13g2-extract.tech"
TECH_LEF = KIT / "libs.ref/sg13g2_stdcell/lef/sg13g2_tech.lef"

# Conductor layers of the engine, bottom up: name -> (GDS layer, ITF conductor, magic type/plane names)
CONDUCTORS = {
    "GatPoly":   (5, "GatPoly", "allpoly"),
    "Metal1":    (8, "Metal1", "allm1"),
    "Metal2":    (10, "Metal2", "allm2"),
    "Metal3":    (30, "Metal3", "allm3"),
    "Metal4":    (50, "Metal4", "allm4"),
    "Metal5":    (67, "Metal5", "allm5"),
    "TopMetal1": (126, "TopMetal1", "allm6"),
    "TopMetal2": (134, "TopMetal2", "allm7"),
}
# Cuts: name -> (GDS layer, lower conductor, upper conductor, ITF via entry)
# Cont lands on GatPoly (ITF "Cont", 15 ohm) or on Activ (ITF "ContIntActiv", 17 ohm); the engine picks by
# what lies under the cut. Vmim (MIM top plate -> TopMetal1) has no entry in the kit; see VMIM_NOTE.
CUTS = {
    "Cont":    (6, "GatPoly", "Metal1", "Cont"),
    "Via1":    (19, "Metal1", "Metal2", "Via1"),
    "Via2":    (29, "Metal2", "Metal3", "Via2"),
    "Via3":    (49, "Metal3", "Metal4", "Via3"),
    "Via4":    (66, "Metal4", "Metal5", "Via4"),
    "TopVia1": (125, "Metal5", "TopMetal1", "TopVia1"),
    "TopVia2": (133, "TopMetal1", "TopMetal2", "TopVia2"),
}
CONT_ACTIV_ITF = "ContIntActiv"
VMIM_GDS = 129
VMIM_NOTE = ("Vmim: the kit gives no resistance; the TopVia1 value (same 0.42 um cut between the Metal5 level "
             "and TopMetal1) is used")
GDS_PIN, GDS_TEXT = 2, 25
ACTIV_GDS, MIM_GDS, NWELL_GDS, PSD_GDS = 1, 36, 31, 14
DIFF_LAYER, DIFF_MAGIC = "ActivSD", "alldifflvnonfet"   # diffusion outside gates: a C-only conductor


@dataclass(frozen=True)
class Coeff:
    value: float
    unit: str
    source: str   # "file: entry"


@dataclass
class Coefficients:
    sheet_res: dict = field(default_factory=dict)      # conductor -> Coeff (ohm/sq)
    via_res: dict = field(default_factory=dict)        # cut name (and "ContActiv") -> Coeff (ohm per cut)
    area_cap: dict = field(default_factory=dict)       # conductor -> Coeff aF/um2 to substrate
    fringe_cap: dict = field(default_factory=dict)     # conductor -> Coeff aF/um to substrate
    overlap_cap: dict = field(default_factory=dict)    # (upper, lower) -> Coeff aF/um2
    sidewall: dict = field(default_factory=dict)       # conductor -> (Coeff k aF/um * um, Coeff offset um)
    lef: dict = field(default_factory=dict)            # cross-check values, same keys with "lef:" prefix
    sidehalo: Coeff | None = None                      # um: coupling / fringe-shielding distance cut-off

    def rs(self, layer):
        return self.sheet_res[layer].value

    def rv(self, cut):
        return self.via_res[cut].value


def _rel(p: Path) -> str:
    try:
        return str(p.relative_to(KIT))
    except ValueError:
        return str(p)


def _parse_itf(path: Path, co: Coefficients):
    text = path.read_text()
    rpsq = {m.group(1): float(m.group(2)) for m in
            re.finditer(r"^\s*CONDUCTOR\s+(\S+)\s*\{[^}]*?RPSQ\s*=\s*([0-9.eE+-]+)", text, re.M)}
    rpv = {m.group(1): float(m.group(2)) for m in
           re.finditer(r"^\s*VIA\s+(\S+)\s*\{[^}]*?RPV\s*=\s*([0-9.eE+-]+)", text, re.M)}
    for name, (_, itf, _) in CONDUCTORS.items():
        co.sheet_res[name] = Coeff(rpsq[itf], "ohm/sq", f"{_rel(path)}: CONDUCTOR {itf} RPSQ")
    for name, (_, _, _, itf) in CUTS.items():
        co.via_res[name] = Coeff(rpv[itf], "ohm/cut", f"{_rel(path)}: VIA {itf} RPV")
    co.via_res["ContActiv"] = Coeff(rpv[CONT_ACTIV_ITF], "ohm/cut", f"{_rel(path)}: VIA {CONT_ACTIV_ITF} RPV")
    co.via_res["Vmim"] = Coeff(rpv[CUTS["TopVia1"][3]], "ohm/cut", f"{_rel(path)}: VIA TopVia1 RPV ({VMIM_NOTE})")


def _nominal_cap_lines(path: Path):
    """Lines of the extract section that apply to the nominal variant `()` only (cap definitions)."""
    active, out = False, []
    in_extract = False
    for raw in path.read_text().splitlines():
        line = raw.split("#", 1)[0].strip()
        if not line:
            continue
        if line == "extract":
            in_extract = True
            continue
        if not in_extract:
            continue
        if line == "end":
            break
        if line.startswith("variants"):
            active = line.split(None, 1)[1].replace(" ", "") == "()"
            continue
        if active:
            out.append(line)
    return out


def _parse_magic(path: Path, co: Coefficients):
    by_magic = {v[2]: k for k, v in CONDUCTORS.items()}
    src = _rel(path)
    for raw in path.read_text().splitlines():
        f = raw.split("#", 1)[0].split()
        if len(f) == 2 and f[0] == "sidehalo":
            co.sidehalo = Coeff(float(f[1]), "um", f"{src}: sidehalo {f[1]} (extract style ngspice)")
            break
    for line in _nominal_cap_lines(path):
        line = " ".join(line.split())
        f = line.split()
        kw = f[0]
        if kw == "defaultareacap" and f[1] in by_magic:
            co.area_cap[by_magic[f[1]]] = Coeff(float(f[3]), "aF/um2", f"{src}: {line}")
        elif kw == "defaultperimeter" and f[1] in by_magic:
            co.fringe_cap[by_magic[f[1]]] = Coeff(float(f[3]), "aF/um", f"{src}: {line}")
        elif kw == "defaultsidewall" and f[1] in by_magic:
            co.sidewall[by_magic[f[1]]] = (Coeff(float(f[3]), "aF", f"{src}: {line}"),
                                           Coeff(float(f[4]), "um", f"{src}: {line}"))
        elif kw == "defaultoverlap" and f[1] in by_magic and f[3] in by_magic:
            co.overlap_cap[(by_magic[f[1]], by_magic[f[3]])] = Coeff(float(f[5]), "aF/um2", f"{src}: {line}")
        elif kw == "defaultoverlap" and f[1] in by_magic and f[3] == DIFF_MAGIC:
            # source/drain and tap diffusion (low-voltage, not under a gate) is a conductor of its net for C
            co.overlap_cap[(by_magic[f[1]], DIFF_LAYER)] = Coeff(float(f[5]), "aF/um2", f"{src}: {line}")


def _parse_lef(path: Path, co: Coefficients):
    src = _rel(path)
    cur = None
    for raw in path.read_text().splitlines():
        line = raw.split("#", 1)[0].strip()
        m = re.match(r"LAYER\s+(\S+)$", line)
        if m:
            cur = m.group(1)
            continue
        if cur is None:
            continue
        m = re.match(r"RESISTANCE\s+RPERSQ\s+([0-9.eE+-]+)", line)
        if m:
            co.lef[("rs", cur)] = Coeff(float(m.group(1)), "ohm/sq", f"{src}: LAYER {cur} RESISTANCE RPERSQ")
            continue
        m = re.match(r"RESISTANCE\s+([0-9.eE+-]+)\s*;", line)
        if m and ("rv", cur) not in co.lef:
            co.lef[("rv", cur)] = Coeff(float(m.group(1)), "ohm/cut", f"{src}: LAYER {cur} RESISTANCE")
            continue
        m = re.match(r"CAPACITANCE\s+CPERSQDIST\s+([0-9.eE+-]+)", line)
        if m:   # pF/um2 -> aF/um2
            co.lef[("area", cur)] = Coeff(float(m.group(1)) * 1e6, "aF/um2", f"{src}: LAYER {cur} CPERSQDIST")
            continue
        m = re.match(r"EDGECAPACITANCE\s+([0-9.eE+-]+)", line)
        if m:   # pF/um -> aF/um
            co.lef[("fringe", cur)] = Coeff(float(m.group(1)) * 1e6, "aF/um", f"{src}: LAYER {cur} EDGECAPACITANCE")
        if line.startswith("END"):
            cur = None


@lru_cache(maxsize=1)
def load() -> Coefficients:
    co = Coefficients()
    _parse_itf(ITF, co)
    _parse_magic(MAGIC_EXTRACT, co)
    _parse_lef(TECH_LEF, co)
    missing = [n for n in CONDUCTORS if n not in co.area_cap or n not in co.fringe_cap or n not in co.sidewall]
    if missing:
        raise RuntimeError(f"extraction coefficients: no nominal cap entries for {missing} in {MAGIC_EXTRACT}")
    return co


def write_table(path: Path) -> Path:
    """docs/extraction-coefficients.md: every number with the file and entry it came from."""
    co = load()
    L = ["# Extraction coefficients (generated by `python -m whittle.extract.coefficients`; do not edit)", "",
         f"Read at run time from the kit at `{KIT}`. The engine uses exactly these objects.", "",
         "## Sheet resistance (ohm/sq)", "", "| layer | value | source | tech LEF (worst case) |", "|---|---|---|---|"]
    for n, c in co.sheet_res.items():
        lef = co.lef.get(("rs", n))
        L.append(f"| {n} | {c.value:g} | `{c.source}` | {lef.value:g} |" if lef else f"| {n} | {c.value:g} | `{c.source}` | — |")
    L += ["", "## Via resistance (ohm per cut)", "", "| cut | value | source | tech LEF |", "|---|---|---|---|"]
    for n, c in co.via_res.items():
        lef = co.lef.get(("rv", "Cont" if n.startswith("Cont") else n))
        L.append(f"| {n} | {c.value:g} | `{c.source}` | {lef.value:g} |" if lef else f"| {n} | {c.value:g} | `{c.source}` | — |")
    L += ["", "## Capacitance to substrate (magic extract tech, style ngspice, variant `()`)", "",
          "| layer | area aF/um2 | fringe aF/um | source (area / fringe) | LEF CPERSQDIST / EDGECAPACITANCE |",
          "|---|---|---|---|---|"]
    for n in CONDUCTORS:
        a, f = co.area_cap[n], co.fringe_cap[n]
        la, lf = co.lef.get(("area", n)), co.lef.get(("fringe", n))
        lefs = f"{la.value:.4g} / {lf.value:.4g}" if la and lf else "—"
        L.append(f"| {n} | {a.value:g} | {f.value:g} | `{a.source}` / `{f.source}` | {lefs} |")
    L += ["", "## Same-layer sidewall coupling C = k * L / (s + offset)", "",
          f"Distance cut-off (coupling and fringe shielding): {co.sidehalo.value:g} um, `{co.sidehalo.source}`.", "",
          "| layer | k aF | offset um | source |", "|---|---|---|---|"]
    for n, (k, o) in co.sidewall.items():
        L.append(f"| {n} | {k.value:g} | {o.value:g} | `{k.source}` |")
    L += ["", "## Overlap capacitance between layers (aF/um2)", "", "| upper | lower | value | source |",
          "|---|---|---|---|"]
    for (u, lo), c in co.overlap_cap.items():
        L.append(f"| {u} | {lo} | {c.value:g} | `{c.source}` |")
    L.append("")
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("\n".join(L))
    return path


if __name__ == "__main__":
    from whittle import ROOT
    print(write_table(ROOT / "docs" / "extraction-coefficients.md"))
