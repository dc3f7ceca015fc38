"""Draws the LEF writer's test cell (GDS is never committed, so the test draws it into a temp dir).

Cell LEFTEST, prBoundary 189/4 at (2, 3)-(22, 18) um (off origin, so the shift to (0,0) is checked):
  VDD  Metal1 rail with a 8/2 pin box and a 8/25 label
  VSS  Metal2 rail with only a 10/25 label (pin = drawn metal under the label)
  INP  Metal1 L-shaped 8/2 pin polygon (decomposed into rectangles by the writer)
  INN  Metal3 pin box; OUT Metal3 pin box; an internal Metal1 wire (-> OBS)
  a subcell with a Metal1 shape labelled G on 8/25, which must not become a pin."""
import klayout.db as kdb


def um(*v):
    return [int(round(x * 1000)) for x in v]


def draw(path):
    ly = kdb.Layout()
    ly.dbu = 0.001
    top = ly.create_cell("LEFTEST")
    sub = ly.create_cell("DEV")
    L = lambda n, d: ly.layer(n, d)
    top.shapes(L(189, 4)).insert(kdb.Box(*um(2, 3, 22, 18)))
    # VDD: metal rail + pin box + label
    top.shapes(L(8, 0)).insert(kdb.Box(*um(2, 16, 22, 18)))
    top.shapes(L(8, 2)).insert(kdb.Box(*um(2, 16, 22, 18)))
    top.shapes(L(8, 25)).insert(kdb.Text("VDD", kdb.Trans(kdb.Point(*um(12, 17)))))
    # VSS: Metal2 rail, label only
    top.shapes(L(10, 0)).insert(kdb.Box(*um(2, 3, 22, 5)))
    top.shapes(L(10, 25)).insert(kdb.Text("VSS", kdb.Trans(kdb.Point(*um(5, 4)))))
    # INP: L-shaped pin polygon on Metal1
    lshape = kdb.Polygon([kdb.Point(*um(3, 7)), kdb.Point(*um(6, 7)), kdb.Point(*um(6, 8)),
                          kdb.Point(*um(4, 8)), kdb.Point(*um(4, 11)), kdb.Point(*um(3, 11))])
    top.shapes(L(8, 0)).insert(lshape)
    top.shapes(L(8, 2)).insert(lshape)
    top.shapes(L(8, 25)).insert(kdb.Text("INP", kdb.Trans(kdb.Point(*um(3.5, 10)))))
    # INN, OUT on Metal3
    for name, box in (("INN", (8, 7, 10, 9)), ("OUT", (18, 9, 21, 12))):
        top.shapes(L(30, 0)).insert(kdb.Box(*um(*box)))
        top.shapes(L(30, 2)).insert(kdb.Box(*um(*box)))
        top.shapes(L(30, 25)).insert(kdb.Text(name, kdb.Trans(kdb.Point(*um((box[0] + box[2]) / 2,
                                                                           (box[1] + box[3]) / 2)))))
    # internal wiring: Metal1 wire + a Metal3 stub continuing the OUT pin (OBS)
    top.shapes(L(8, 0)).insert(kdb.Box(*um(8, 12, 16, 13)))
    top.shapes(L(30, 0)).insert(kdb.Box(*um(16, 10, 18, 11)))
    # subcell with its own label, must not leak
    sub.shapes(L(8, 0)).insert(kdb.Box(*um(0, 0, 1, 1)))
    sub.shapes(L(8, 25)).insert(kdb.Text("G", kdb.Trans(kdb.Point(*um(0.5, 0.5)))))
    top.insert(kdb.CellInstArray(sub.cell_index(), kdb.Trans(kdb.Point(*um(12, 6)))))
    ly.write(str(path))
    return path
