"""Variant records: YAML in, validated Variant out, or a VariantError naming file, field and allowed values."""
from __future__ import annotations

import re
from dataclasses import dataclass
from pathlib import Path

import yaml

# Load classes: name -> (CL min, CL max) in nF
LOAD_CLASSES = {"0.1-1nF": (0.1, 1.0), "1-10nF": (1.0, 10.0)}
MUX_INPUTS = (2, 4, 8)
# ESD classes: the current the cell must carry (mA, both polarities) and the capacitance it may add (pF).
ESD_CLASSES = {
    "light":    {"current_mA": 10.0, "max_cap_pF": 0.5,
                 "use": "board-level handling of a bonded sensor: 10 mA, light loading"},
    "standard": {"current_mA": 20.0, "max_cap_pF": 1.0,
                 "use": "exposed connector pin: 20 mA, the spec's 1 pF budget"},
}
SUPPLY_RANGE = (1.08, 1.32)  # V, the kit's 1.2 V core devices +-10 %
NAME_RE = re.compile(r"^[a-z][a-z0-9_]{1,39}$")

TOP_FIELDS = {"name": str, "load": dict, "mux_inputs": int, "esd_class": str, "supply": dict}
LOAD_FIELDS = {"class": str, "cl_min_nF": (int, float), "cl_max_nF": (int, float)}
SUPPLY_FIELDS = {"min_V": (int, float), "max_V": (int, float)}


class VariantError(ValueError):
    """A bad variant record. str() names the file, the field and what is allowed."""

    def __init__(self, path, field, problem, allowed):
        self.path, self.field, self.problem, self.allowed = str(path), field, problem, allowed
        super().__init__(f"{self.path}: field '{field}': {problem} (allowed: {allowed})")


@dataclass(frozen=True)
class Variant:
    name: str
    load_class: str
    cl_min: float     # F
    cl_max: float     # F
    mux_inputs: int
    esd_class: str
    vdd_min: float
    vdd_max: float
    path: str = ""

    @property
    def sel_bits(self) -> int:
        return {2: 1, 4: 2, 8: 3}[self.mux_inputs]

    @property
    def cl_geomean(self) -> float:
        return (self.cl_min * self.cl_max) ** 0.5

    @property
    def esd(self) -> dict:
        return ESD_CLASSES[self.esd_class]


def _type_name(t):
    if isinstance(t, tuple):
        return "number"
    return {str: "string", int: "integer", dict: "mapping"}[t]


def _article(noun):
    return ("an " if noun[0] in "aeiou" else "a ") + noun


def _check_fields(path, prefix, data, spec):
    for key in data:
        if key not in spec:
            raise VariantError(path, prefix + str(key), "unknown key", ", ".join(prefix + k for k in spec))
    for key, typ in spec.items():
        if key not in data:
            raise VariantError(path, prefix + key, "missing field", _article(_type_name(typ)))
        val = data[key]
        if isinstance(val, bool) or not isinstance(val, typ):
            raise VariantError(path, prefix + key, f"wrong type {type(val).__name__} ({val!r})",
                               _article(_type_name(typ)))


def parse_variant(data, path="<record>") -> Variant:
    if not isinstance(data, dict):
        raise VariantError(path, "<top>", "the record is not a YAML mapping", ", ".join(TOP_FIELDS))
    _check_fields(path, "", data, TOP_FIELDS)
    if not NAME_RE.match(data["name"]):
        raise VariantError(path, "name", f"bad name {data['name']!r}",
                           "lower-case letter then [a-z0-9_], 2-40 characters")
    load = data["load"]
    _check_fields(path, "load.", load, LOAD_FIELDS)
    if load["class"] not in LOAD_CLASSES:
        raise VariantError(path, "load.class", f"unknown load class {load['class']!r}", ", ".join(LOAD_CLASSES))
    lo, hi = float(load["cl_min_nF"]), float(load["cl_max_nF"])
    if lo <= 0 or hi <= 0:
        raise VariantError(path, "load.cl_min_nF", f"CL must be positive, got {lo}..{hi} nF", "> 0")
    if lo >= hi:
        raise VariantError(path, "load.cl_min_nF", f"CL min {lo} nF >= CL max {hi} nF", "cl_min_nF < cl_max_nF")
    cmin, cmax = LOAD_CLASSES[load["class"]]
    if (lo, hi) != (cmin, cmax):
        raise VariantError(path, "load.cl_min_nF/cl_max_nF",
                           f"{lo}..{hi} nF does not match class {load['class']}", f"{cmin}..{cmax} nF")
    if data["mux_inputs"] not in MUX_INPUTS:
        raise VariantError(path, "mux_inputs", f"{data['mux_inputs']} inputs", ", ".join(map(str, MUX_INPUTS)))
    if data["esd_class"] not in ESD_CLASSES:
        raise VariantError(path, "esd_class", f"unknown ESD class {data['esd_class']!r}", ", ".join(ESD_CLASSES))
    sup = data["supply"]
    _check_fields(path, "supply.", sup, SUPPLY_FIELDS)
    vmin, vmax = float(sup["min_V"]), float(sup["max_V"])
    if vmin >= vmax:
        raise VariantError(path, "supply.min_V", f"min {vmin} V >= max {vmax} V", "min_V < max_V")
    if vmin < SUPPLY_RANGE[0] or vmax > SUPPLY_RANGE[1]:
        raise VariantError(path, "supply", f"{vmin}..{vmax} V is outside the kit's 1.2 V device range",
                           f"within {SUPPLY_RANGE[0]}..{SUPPLY_RANGE[1]} V")
    return Variant(name=data["name"], load_class=load["class"], cl_min=lo * 1e-9, cl_max=hi * 1e-9,
                   mux_inputs=data["mux_inputs"], esd_class=data["esd_class"],
                   vdd_min=vmin, vdd_max=vmax, path=str(path))


def load_variant(path) -> Variant:
    path = Path(path)
    if not path.is_file():
        raise VariantError(path, "<file>", "no such file", "a path to a YAML variant record")
    try:
        data = yaml.safe_load(path.read_text())
    except yaml.YAMLError as exc:
        raise VariantError(path, "<syntax>", f"not valid YAML: {exc}".replace("\n", " "), "YAML mapping") from None
    return parse_variant(data, path)
