# ------------------------------------------------------------------------------
# render.py                PNG picture of a drawn block's GDS
# ------------------------------------------------------------------------------

import os
import sys

import klayout.lay as lay

WIDTH      = 1000
MIN_HEIGHT = 250
MAX_HEIGHT = 1000


def main():
    if len(sys.argv) != 3:
        sys.exit("usage: render.py CELL.gds CELL_layout.png")
    gds, png = sys.argv[1], sys.argv[2]
    if not os.path.isfile(gds):
        sys.exit(f"no layout {gds}")

    view = lay.LayoutView()
    view.load_layout(gds, True)
    properties = os.path.join(os.environ.get("PDK_ROOT", ""),
                              "sky130A/libs.tech/klayout/tech/sky130A.lyp")
    if os.path.isfile(properties):
        view.load_layer_props(properties)
    view.max_hier()
    view.zoom_fit()

    # picture follows the cell's aspect, with a little room for the frame
    box = view.active_cellview().cell.dbbox()
    if box.empty() or box.width() <= 0:
        sys.exit(f"empty top cell in {gds}")
    height = int(WIDTH * box.height() / box.width() * 1.1) + 40
    height = max(MIN_HEIGHT, min(MAX_HEIGHT, height))

    view.save_image(png, WIDTH, height)
    if not os.path.isfile(png) or os.path.getsize(png) == 0:
        sys.exit(f"no picture written to {png}")


if __name__ == "__main__":
    main()
