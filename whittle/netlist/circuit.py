"""One circuit description per block, from which every netlist view is written:
the LVS netlist (primitive element lines, as the kit's KLayout LVS deck reads them), the ngspice
subcircuit (X-calls of the kit's model subcircuits), and the xschem schematic and symbol.

Device kinds and their terminals (the kit's order):
  nmos / pmos : d g s b     params w, l (total width over ng fingers), ng, m
  cmim        : plus minus  params w, l, m
  rppd        : a b bulk    params w, l, b (bends), m
  dantenna    : a c         params w, l   (a = p-side/substrate, c = n+ diffusion)
  dpantenna   : a c         params w, l   (a = p+ diffusion, c = n-well)
  sub         : an instance of another Circuit (hierarchy), nodes in that circuit's pin order
Sizes are in metres (floats). Nothing ideal may appear here: benches add sources and loads."""
from __future__ import annotations

from dataclasses import dataclass, field

MODEL = {"nmos": "sg13_lv_nmos", "pmos": "sg13_lv_pmos", "cmim": "cap_cmim", "rppd": "rppd",
         "dantenna": "dantenna", "dpantenna": "dpantenna"}
TERMINALS = {"nmos": ("d", "g", "s", "b"), "pmos": ("d", "g", "s", "b"), "cmim": ("plus", "minus"),
             "rppd": ("a", "b", "bulk"), "dantenna": ("a", "c"), "dpantenna": ("a", "c")}
LVS_LETTER = {"nmos": "M", "pmos": "M", "cmim": "C", "rppd": "R", "dantenna": "D", "dpantenna": "D"}


def um(x: float) -> str:
    """Metres -> a '1.234u' string, exact to 0.1 nm (layout grid is 5 nm)."""
    v = round(x * 1e6, 4)
    s = f"{v:.4f}".rstrip("0").rstrip(".")
    return f"{s}u"


@dataclass
class Device:
    name: str          # instance name, e.g. "MP1"; the LVS letter is prefixed if missing
    kind: str
    nodes: tuple
    params: dict = field(default_factory=dict)
    sub: "Circuit | None" = None   # for kind == "sub"
    role: str = ""                 # what it does (for schematics, layout placement, reports)

    def __post_init__(self):
        if self.kind != "sub":
            if self.kind not in MODEL:
                raise ValueError(f"device {self.name}: unknown kind {self.kind}")
            if len(self.nodes) != len(TERMINALS[self.kind]):
                raise ValueError(f"device {self.name}: {self.kind} needs {TERMINALS[self.kind]}")
        elif self.sub is None or len(self.nodes) != len(self.sub.pins):
            raise ValueError(f"instance {self.name}: pins do not match its subcircuit")

    @property
    def model(self) -> str:
        return self.sub.name if self.kind == "sub" else MODEL[self.kind]


@dataclass
class Circuit:
    name: str
    pins: list
    devices: list = field(default_factory=list)
    notes: list = field(default_factory=list)

    def add(self, name, kind, nodes, role="", sub=None, **params) -> Device:
        if any(d.name == name for d in self.devices):
            raise ValueError(f"{self.name}: duplicate device name {name}")
        d = Device(name, kind, tuple(nodes), params, sub, role)
        self.devices.append(d)
        return d

    def device(self, name) -> Device:
        for d in self.devices:
            if d.name == name:
                return d
        raise KeyError(name)

    def nets(self) -> set:
        return {n for d in self.devices for n in d.nodes}

    def subcircuits(self) -> list:
        """Every distinct sub-Circuit below this one, leaves first."""
        seen, order = {}, []

        def walk(c):
            for d in c.devices:
                if d.kind == "sub" and d.sub.name not in seen:
                    walk(d.sub)
                    seen[d.sub.name] = d.sub
                    order.append(d.sub)
        walk(self)
        return order

    # --- views ---------------------------------------------------------------------------------
    def _param_text(self, d: Device, lvs: bool) -> str:
        p = d.params
        m = p.get("m", 1)
        if d.kind in ("nmos", "pmos"):
            if lvs:
                return f"W={um(p['w'])} L={um(p['l'])} ng={p.get('ng', 1)} m={m}"
            j = p.get("junction")      # the drawn junction geometry (whittle.netlist.annotated), totals
            jt = (f" as={j['as'] * 1e12:.6g}p ad={j['ad'] * 1e12:.6g}p ps={um(j['ps'])} pd={um(j['pd'])}"
                  if j else "")
            return f"w={um(p['w'])} l={um(p['l'])} ng={p.get('ng', 1)} m={m}{jt}"
        if d.kind == "cmim":
            return f"W={um(p['w'])} L={um(p['l'])} m={m}" if lvs else f"w={um(p['w'])} l={um(p['l'])} m={m}"
        if d.kind == "rppd":
            return f"w={um(p['w'])} l={um(p['l'])} b={p.get('b', 0)} m={m}"
        if d.kind in ("dantenna", "dpantenna"):
            if lvs:
                a = p["w"] * p["l"] * 1e12
                per = 2 * (p["w"] + p["l"]) * 1e6
                return f"A={a:.6g}p P={per:.6g}u"
            return f"w={um(p['w'])} l={um(p['l'])}"
        return ""

    def lvs_lines(self) -> list:
        out = [f".subckt {self.name} {' '.join(self.pins)}"]
        for d in self.devices:
            if d.kind == "sub":
                out.append(f"X{d.name} {' '.join(d.nodes)} {d.sub.name}")
            else:
                letter = LVS_LETTER[d.kind]
                nm = d.name if d.name[0].upper() == letter else letter + d.name
                out.append(f"{nm} {' '.join(d.nodes)} {d.model} {self._param_text(d, True)}")
        out.append(".ends")
        return out

    def lvs_spice(self) -> str:
        """LVS netlist: subcircuits first, primitive element lines, as the kit's LVS deck reads them."""
        lines = [f"* {self.name}: LVS netlist generated by whittle-pads"]
        for c in self.subcircuits():
            lines += c.lvs_lines() + [""]
        lines += self.lvs_lines()
        return "\n".join(lines) + "\n"

    def sim_lines(self) -> list:
        out = [f".subckt {self.name} {' '.join(self.pins)}"]
        for d in self.devices:
            nm = "X" + d.name
            if d.kind == "sub":
                out.append(f"{nm} {' '.join(d.nodes)} {d.sub.name}")
            else:
                out.append(f"{nm} {' '.join(d.nodes)} {d.model} {self._param_text(d, False)}")
        out.append(".ends")
        return out

    def sim_spice(self) -> str:
        """ngspice subcircuit(s) calling the kit's model subcircuits (X-prefixed)."""
        lines = [f"* {self.name}: simulation subcircuit generated by whittle-pads"]
        for c in self.subcircuits():
            lines += c.sim_lines() + [""]
        lines += self.sim_lines()
        return "\n".join(lines) + "\n"

    def comp_cap(self) -> float:
        """Sum of cmim capacitance of devices whose role starts with 'comp' (F), from geometry:
        1.5 fF/um2 area + 40 aF/um perimeter, the kit's cmim_caspec / cmim_cpspec."""
        tot = 0.0
        for d in self.devices:
            if d.kind == "cmim" and d.role.startswith("comp"):
                w, l = d.params["w"] * 1e6, d.params["l"] * 1e6
                tot += d.params.get("m", 1) * (1.5e-15 * w * l + 40e-18 * 2 * (w + l))
        return tot
