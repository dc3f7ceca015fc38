"""PNG of a layout cell with the kit's layer colours (sg13g2.lyp), via klayout.lay.LayoutView.
    python -m whittle.layout.render X.gds out.png [--top T] [--size 1200]"""
from __future__ import annotations

import argparse
import sys

import klayout.db as db
import klayout.lay as lay

from whittle.layout.layers import LYP


def render(gds, png, topcell: str | None = None, width: int = 1200, height: int | None = None,
           hide=("prBoundary",)) -> str:
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    idx = view.load_layout(str(gds), True)
    cv = view.cellview(idx)
    if topcell:
        cv.cell_name = topcell
    view.load_layer_props(str(LYP))
    view.max_hier()
    view.zoom_fit()
    b = cv.cell.dbbox()
    height = height or max(200, int(width * b.height() / max(b.width(), 1e-9)))
    view.save_image(str(png), width, min(height, 4 * width))
    return str(png)


def render_cell(cell: db.Cell, png, width: int = 1200) -> str:
    """Render a cell of an in-memory layout (written to a temporary GDS first)."""
    import tempfile
    from pathlib import Path
    with tempfile.TemporaryDirectory() as d:
        p = Path(d) / "cell.gds"
        opt = db.SaveLayoutOptions()
        opt.select_this_cell(cell.cell_index())
        cell.layout().write(str(p), opt)
        return render(p, png, cell.name, width)


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(prog="python -m whittle.layout.render")
    ap.add_argument("gds")
    ap.add_argument("png")
    ap.add_argument("--top")
    ap.add_argument("--size", type=int, default=1200)
    a = ap.parse_args(argv)
    print(render(a.gds, a.png, a.top, a.size))
    return 0


if __name__ == "__main__":
    sys.exit(main())
