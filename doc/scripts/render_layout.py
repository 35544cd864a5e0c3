#-------------------------------------------------------------------------------
# render_layout.py  picture of a cell's layout with the kit's colours
#-------------------------------------------------------------------------------
# Run: $PYTHON_EXE doc/scripts/render_layout.py GDS CELL PNG [WIDTH_PX]

import os
import sys

import klayout.db as db
import klayout.lay as lay


def fail(message):
    print(f"render_layout: {message}", file=sys.stderr)
    sys.exit(1)


def main(argv):
    if len(argv) not in (4, 5):
        fail("usage: render_layout.py GDS CELL PNG [WIDTH_PX]")
    gds, cell, png = argv[1], argv[2], argv[3]
    width = int(argv[4]) if len(argv) == 5 else 900

    # the kit's layer properties
    root = os.environ.get("PDK_ROOT")
    if not root:
        fail("PDK_ROOT is not set")
    lyp = os.path.join(root, "ihp-sg13g2", "libs.tech", "klayout", "tech", "sg13g2.lyp")
    if not os.path.isfile(lyp):
        fail(f"{lyp}: the kit's layer properties are missing")
    if not os.path.isfile(gds):
        fail(f"{gds}: no such file")

    # view of the one cell, every hierarchy level shown
    view = lay.LayoutView()
    view.load_layout(gds, True)
    view.load_layer_props(lyp)
    layout = view.cellview(0).layout()
    top = layout.cell(cell)
    if top is None:
        fail(f"{gds}: no cell {cell}")
    view.select_cell(top.cell_index(), 0)
    view.max_hier()
    view.zoom_fit()

    box = top.dbbox()
    height = max(1, int(width * box.height() / max(box.width(), 1e-9)))
    view.save_image(png, width, height)
    print(f"render_layout: wrote {png} ({box.width():.3f} x {box.height():.3f} um)")


if __name__ == "__main__":
    main(sys.argv)
