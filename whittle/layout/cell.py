"""The Primitive record every generator returns, pin drawing, and placing one cell into another.

A pin is metal drawing (x/0) + the same rectangle on the pin datatype (x/2) + a net-name text on
x/25 (the only label datatype the kit's LVS reads as a net name)."""
from __future__ import annotations

from dataclasses import dataclass, field

import klayout.db as db

from whittle.layout.layers import DBU, L, PIN_DT, TEXT_DT, box, li, metal, new_layout, snap
from whittle.netlist.circuit import Circuit


@dataclass
class Pin:
    net: str
    metal: str      # full metal name, e.g. "Metal1"
    box: db.Box     # dbu, in the coordinates of the cell that holds it

    def moved(self, t: db.Trans) -> "Pin":
        return Pin(self.net, self.metal, self.box.transformed(t))

    @property
    def center(self) -> db.Point:
        return self.box.center()


@dataclass
class Primitive:
    """A generated cell with its pins and the Circuit (LVS/sim netlist) it implements."""
    cell: db.Cell
    circuit: Circuit
    pins: list = field(default_factory=list)
    ly: db.Layout | None = None     # keeps the Layout alive (a Cell does not own it)
    substrate: str | None = None    # the pin tied to the p-substrate (one global net in a chip)

    def __post_init__(self):
        if self.ly is None:
            self.ly = self.cell.layout()

    @property
    def layout(self) -> db.Layout:
        return self.ly

    def pin(self, net: str) -> Pin:
        """The first pin of a net (a net may have several pin shapes, see pins_of)."""
        for p in self.pins:
            if p.net == net:
                return p
        raise KeyError(f"{self.cell.name}: no pin {net}")

    def pins_of(self, net: str) -> list:
        return [p for p in self.pins if p.net == net]

    def bbox(self) -> db.Box:
        return self.cell.bbox()

    def area_um2(self) -> float:
        b = self.cell.bbox()
        return b.width() * b.height() * DBU * DBU

    def write(self, gds_path, spice_path=None):
        """Write the cell (and its subcells) to GDS and, if asked, its LVS netlist."""
        self.layout.write(str(gds_path), _only(self.cell))
        if spice_path:
            with open(spice_path, "w") as f:
                f.write(self.circuit.lvs_spice())


def _only(cell):
    opt = db.SaveLayoutOptions()
    opt.select_this_cell(cell.cell_index())
    opt.format = "GDS2"
    return opt


def _text(net: str, b: db.Box) -> db.Text:
    """A net label at the box centre, on the 5 nm grid."""
    c = b.center()
    return db.Text(net, db.Trans(snap(c.x, up=False), snap(c.y, up=False)))


def draw(cell: db.Cell, layer: str, b: db.Box):
    cell.shapes(li(cell.layout(), layer)).insert(b)


def add_pin(cell: db.Cell, pins: list, net: str, metal_name: str, b: db.Box, label: bool = True) -> Pin:
    """Draw a pin: metal x/0, pin polygon x/2, label x/25 at its centre; record it in pins."""
    m = metal(metal_name)
    ly = cell.layout()
    cell.shapes(li(ly, m)).insert(b)
    if label:
        cell.shapes(li(ly, m, PIN_DT)).insert(b)
        cell.shapes(li(ly, m, TEXT_DT)).insert(_text(net, b))
    p = Pin(net, m, b)
    pins.append(p)
    return p


def label_net(cell: db.Cell, net: str, metal_name: str, b: db.Box):
    """A net name on an existing metal shape (pin polygon + x/25 text) without recording a pin."""
    m = metal(metal_name)
    ly = cell.layout()
    cell.shapes(li(ly, m, PIN_DT)).insert(b)
    cell.shapes(li(ly, m, TEXT_DT)).insert(_text(net, b))


def place(parent: db.Cell, prim: Primitive, x: int = 0, y: int = 0, rot: int = 0, mirror: bool = False,
          flatten: bool = True, rename: dict | None = None) -> dict:
    """Put prim into parent at (x, y) dbu (rot in multiples of 90 deg, mirror about x before rotating).

    flatten=True copies the shapes into parent WITHOUT the primitive's pin polygons and labels, so
    the parent's flat Circuit describes the devices (the usual way to build a block).
    flatten=False inserts a cell instance that keeps its labels; the parent's Circuit must then use
    a 'sub' device with prim.circuit. Returns {primitive pin name: Pin} moved into parent
    coordinates, each Pin's net mapped through rename (so a block says which net each pin is)."""
    t = db.Trans(rot, mirror, x, y)
    ly = parent.layout()
    if prim.layout is not ly:
        raise ValueError("place: primitive must be generated into the parent's layout (pass ly=)")
    if flatten:
        src = prim.cell
        for lidx in ly.layer_indexes():
            info = ly.get_info(lidx)
            if info.datatype in (PIN_DT, TEXT_DT) and (info.layer, 0) in L.values():
                continue
            it = src.begin_shapes_rec(lidx)
            ct = db.ICplxTrans(t)
            while not it.at_end():
                parent.shapes(lidx).insert(it.shape(), ct * it.trans())
                it.next()
    else:
        parent.insert(db.CellInstArray(prim.cell.cell_index(), t))
    rename = rename or {}
    return {p.net: Pin(rename.get(p.net, p.net), p.metal, p.box.transformed(t)) for p in prim.pins}


def new_top(name: str, ly: db.Layout | None = None) -> db.Cell:
    ly = ly or new_layout()
    return ly.create_cell(name)


def add_boundary(cell: db.Cell, margin: int = 0):
    """prBoundary 189/4 around everything drawn (used by LEF SIZE and the area table)."""
    b = cell.bbox().enlarged(margin, margin)
    draw(cell, "prBoundary", b)
    return b




def add_devices(circuit: Circuit, prim: Primitive, nets: dict, prefix: str, role: str = "") -> list:
    """Copy prim's devices into a block's flat Circuit: pin nets mapped through nets (every pin of
    prim must be mapped), internal nets (e.g. N1 of a folded rppd) prefixed with `prefix`_, device
    names prefixed with prefix. Use with place(..., flatten=True) so layout and netlist agree."""
    missing = [p for p in prim.circuit.pins if p not in nets]
    if missing:
        raise ValueError(f"add_devices({prim.cell.name}): unmapped pins {missing}")
    out = []
    for d in prim.circuit.devices:
        if d.kind == "sub":
            raise ValueError("add_devices: flatten hierarchical primitives first")
        nodes = tuple(nets.get(n, f"{prefix}_{n}") for n in d.nodes)
        out.append(circuit.add(f"{prefix}_{d.name}", d.kind, nodes, role=role or d.role, **d.params))
    return out
