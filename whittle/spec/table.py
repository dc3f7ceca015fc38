"""The specification table (spec_table.yaml): the single source of every limit."""
from __future__ import annotations

from dataclasses import dataclass, field
from functools import lru_cache
from pathlib import Path

import yaml

SPEC_FILE = Path(__file__).with_name("spec_table.yaml")
ROW_IDS = ("supply", "amp_current", "dc_gain", "phase_margin", "ugb_1nF", "settling_1pct",
           "comp_cap", "cmrr_dc", "offset_3sigma", "amp_area", "mux_ron", "mux_leak_85c",
           "esd_cap", "esd_clamp_10mA")


@dataclass(frozen=True)
class Corner:
    name: str
    mos: str
    cap: str
    res: str
    vdd: float
    temp: float

    @property
    def is_typical(self) -> bool:
        return self.name == "typ"


@dataclass
class SpecRow:
    id: str
    block: str
    figure: str
    unit: str
    brief: dict
    limit: dict
    corners: list
    reason: str = ""

    def bound(self, corner: str = "typ") -> tuple[float | None, float | None]:
        """(min, max) of the project's limit at this corner; PM has a typical and a corner minimum."""
        lim = self.limit
        lo = lim.get("min")
        if "min_typ" in lim:
            lo = lim["min_typ"] if corner == "typ" else lim["min_corner"]
        return lo, lim.get("max")

    def brief_bound(self, corner: str = "typ") -> tuple[float | None, float | None]:
        b = self.brief
        lo = b.get("min")
        if "min_typ" in b:
            lo = b["min_typ"] if corner == "typ" else b["min_corner"]
        return lo, b.get("max")

    def margin(self, value: float, corner: str = "typ") -> float:
        """Signed margin in the row's unit: positive passes, negative fails."""
        lo, hi = self.bound(corner)
        m = []
        if lo is not None:
            m.append(value - lo)
        if hi is not None:
            m.append(hi - value)
        return min(m)

    def passes(self, value: float, corner: str = "typ") -> bool:
        return value == value and self.margin(value, corner) >= 0  # NaN fails

    def limit_text(self, corner: str = "typ", brief: bool = False) -> str:
        lo, hi = self.brief_bound(corner) if brief else self.bound(corner)
        if lo is not None and hi is not None:
            return f"{lo:g}..{hi:g} {self.unit}"
        if lo is not None:
            return f">= {lo:g} {self.unit}"
        return f"<= {hi:g} {self.unit}"


@dataclass
class SpecTable:
    rows: dict
    corners: dict
    post_layout_corners: list = field(default_factory=list)

    def row(self, rid: str) -> SpecRow:
        return self.rows[rid]

    def for_block(self, block: str) -> list:
        return [r for r in self.rows.values() if r.block == block]

    def corner(self, name: str) -> Corner:
        return self.corners[name]

    def corner_set(self, full: bool) -> list:
        """The short set (typical and two extremes: the post-layout benches, the channel step and the unit
        tests' own runs) or, with full, every corner."""
        return list(self.corners.values()) if full else [self.corners[n] for n in self.post_layout_corners]

    def pick(self, corner_names=None, full: bool = False) -> list:
        """The named corners (a bench narrowed or widened by name: the schematic's every corner, the
        extracted amp's typ) or, without names, corner_set(full)."""
        return [self.corner(n) for n in corner_names] if corner_names else self.corner_set(full)

    @property
    def schematic_corners(self) -> list:
        """Where the schematic benches of amp, mux and ESD run in `make sim` and `make test`: every corner."""
        return list(self.corners.values())


@lru_cache(maxsize=None)
def load_spec(path: str | None = None) -> SpecTable:
    data = yaml.safe_load(Path(path or SPEC_FILE).read_text())
    corners = {n: Corner(n, *v) for n, v in data["corners"].items()}
    rows = {}
    for r in data["rows"]:
        row = SpecRow(**r)
        if row.limit != row.brief and not row.reason.strip():
            raise ValueError(f"spec row {row.id}: limit differs from the brief without a written reason")
        rows[row.id] = row
    missing = set(ROW_IDS) - set(rows)
    if missing:
        raise ValueError(f"spec table lacks rows {sorted(missing)}")
    return SpecTable(rows=rows, corners=corners, post_layout_corners=list(data["post_layout_corners"]))
