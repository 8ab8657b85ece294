"""Draws a GDS cell to a small PNG with the kit's layer colours.

$PYTHON_EXE tools/gds_png.py CELL.gds OUT.png [WIDTH]
"""
import os
import sys

import klayout.db as db
import klayout.lay as lay


def main():
    if len(sys.argv) not in (3, 4):
        sys.exit("usage: gds_png.py CELL.gds OUT.png [WIDTH]")
    gds, png = sys.argv[1], sys.argv[2]
    width = int(sys.argv[3]) if len(sys.argv) == 4 else 800
    properties = os.path.join(os.environ["PDK_ROOT"], "sky130A/libs.tech/klayout/tech/sky130A.lyp")
    for path in (gds, properties):
        if not os.path.isfile(path):
            sys.exit(f"gds_png: cannot read {path}")

    view = lay.LayoutView()
    view.load_layout(gds, True)
    view.load_layer_props(properties)
    layout = view.cellview(0).layout()
    top = layout.top_cells()
    if len(top) != 1:
        sys.exit(f"gds_png: {gds} has {len(top)} top cells")
    view.cellview(0).cell = top[0]
    view.max_hier()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    view.zoom_fit()

    box = top[0].dbbox()
    height = max(200, int(width * box.height() / max(box.width(), 1e-9)))
    view.save_image(png, width, min(height, 2 * width))
    print(f"{os.path.basename(png)}: {box.width():.2f} um by {box.height():.2f} um")


if __name__ == "__main__":
    main()
