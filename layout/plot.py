#!/usr/bin/env python3
"""Draws a small PNG of each drawn cell of the core from its GDS (build/layout/CELL.gds) into
docs/CELL.png, for the README: the main layers only, flat. Run by `make views` with $PYTHON_EXE.

    $PYTHON_EXE layout/plot.py [GDSDIR] [OUTDIR]
"""

import os
import sys

import klayout.db as db
import klayout.lay as lay

CELLS = ["sf_biquad", "sf_replica"]
# (layer, datatype): colour, dither pattern (0 solid, 1 hatched, 5 sparse)
STYLE = {
    (31, 0): (0x70c070, 5),     # NWell
    (1, 0): (0x00a000, 1),      # Activ
    (5, 0): (0xd00000, 1),      # GatPoly
    (8, 0): (0x3050ff, 1),      # Metal1
    (10, 0): (0xd040d0, 1),     # Metal2
    (30, 0): (0x00b0b0, 1),     # Metal3
    (50, 0): (0xb0b000, 1),     # Metal4
    (67, 0): (0x909090, 5),     # Metal5
    (36, 0): (0x505050, 5),     # MIM
    (126, 0): (0xff8000, 5),    # TopMetal1
}


def plot(gds, png, width=900):
    view = lay.LayoutView()
    view.load_layout(gds, True)
    view.max_hier()
    it = view.begin_layers()
    while not it.at_end():
        lp = it.current()
        style = STYLE.get((lp.source_layer, lp.source_datatype))
        lp.visible = style is not None
        if style:
            lp.fill_color = lp.frame_color = style[0]
            lp.dither_pattern = style[1]
        view.set_layer_properties(it, lp)
        it.next()
    box = view.active_cellview().cell.dbbox()
    height = max(200, int(width * box.height() / box.width()) + 40)
    view.save_image(png, width, height)


def main(argv):
    gdsdir = argv[1] if len(argv) > 1 else os.path.join("build", "layout")
    outdir = argv[2] if len(argv) > 2 else "docs"
    for cell in CELLS:
        png = os.path.join(outdir, cell + ".png")
        plot(os.path.join(gdsdir, cell + ".gds"), png)
        print(png)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
