#!/usr/bin/env python3
import os
import sys

import klayout.db as db
import klayout.lay as lay

LAYER_PROPERTIES = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")
PIXELS_PER_UM = 16  # keeps the array's image under 200 kB
SCALE_UM = 10
MARGIN_UM = 0.5
BAR_ROOM_UM = 4.0  # below the cell, for the scale bar and its label


def plot(gds, png):
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.load_layout(gds, True)
    view.load_layer_props(LAYER_PROPERTIES)
    view.max_hier()
    cell = view.cellview(0).cell.dbbox()

    # SCALE BAR
    bar = lay.Annotation()
    bar.p1 = db.DPoint(cell.left, cell.bottom - 1.5)
    bar.p2 = db.DPoint(cell.left + SCALE_UM, cell.bottom - 1.5)
    bar.style = lay.Annotation.StyleRuler
    bar.fmt = f"{SCALE_UM} um"
    view.insert_annotation(bar)

    box = cell.enlarged(MARGIN_UM, MARGIN_UM) + db.DPoint(cell.left, cell.bottom - BAR_ROOM_UM)
    view.zoom_box(box)
    view.save_image(png, round(box.width() * PIXELS_PER_UM), round(box.height() * PIXELS_PER_UM))


if __name__ == "__main__":
    plot(sys.argv[1], sys.argv[2])
