#!/usr/bin/env python3
import os
import sys

import klayout.lay as lay

LAYER_PROPERTIES = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")
PIXELS_PER_UM = 16  # keeps the array's image under 200 kB


def plot(gds, png):
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.load_layout(gds, True)
    view.load_layer_props(LAYER_PROPERTIES)
    view.max_hier()
    box = view.cellview(0).cell.dbbox().enlarged(0.5, 0.5)
    view.zoom_box(box)
    view.save_image(png, round(box.width() * PIXELS_PER_UM), round(box.height() * PIXELS_PER_UM))


if __name__ == "__main__":
    plot(sys.argv[1], sys.argv[2])
