#!/usr/bin/env python3
"""Small PNG of a drawn cell."""

import os
import sys

import klayout.lay as lay

SIZE_PX = 480


def main(argv):
    if len(argv) != 3:
        print("usage: layout_png.py CELL.gds CELL.png", file=sys.stderr)
        return 2
    gds, png = argv[1], argv[2]
    if not os.path.isfile(gds):
        print(f"layout_png: no layout at {gds}", file=sys.stderr)
        return 1
    print(f"layout_png: {gds} -> {png}", file=sys.stderr)

    # Draw with the kit's layer colours, every level of the hierarchy shown
    view = lay.LayoutView()
    view.load_layout(gds)
    view.load_layer_props(os.path.join(os.environ["PDK_ROOT"], "sky130A", "libs.tech", "klayout", "tech", "sky130A.lyp"))
    view.max_hier()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    view.zoom_fit()

    # Keep the picture's aspect close to the cell's
    box = view.active_cellview().cell.dbbox()
    width = SIZE_PX
    height = max(120, int(SIZE_PX * box.height() / max(box.width(), 1e-9)))
    view.save_image(png, width, min(height, 2 * SIZE_PX))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
