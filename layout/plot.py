#!/usr/bin/env python3
#==============================================================================
# plot.py  Generates doc/integrator1_layout.png from the drawn GDS
#==============================================================================
import os
import sys

import klayout.db as db
import klayout.lay as lay

PROPERTIES = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "klayout", "tech",
                          "sg13g2.lyp")
HIDDEN = {(63, 0), (44, 0), (40, 0), (51, 0), (52, 0), (111, 0), (28, 0), (14, 0),
          (129, 0), (8, 2), (10, 2), (5, 2), (31, 2)}     # markers and text that hide the wiring
HEIGHT = 1100


def main():
    gds = sys.argv[1] if len(sys.argv) > 1 else "build/layout/integrator1.gds"
    png = sys.argv[2] if len(sys.argv) > 2 else "doc/integrator1_layout.png"
    view = lay.LayoutView()
    view.load_layout(gds, "")
    view.load_layer_props(PROPERTIES)
    view.max_hier()
    for node in view.each_layer():
        if (node.source_layer, node.source_datatype) in HIDDEN:
            node.visible = False
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")

    box = view.cellview(0).layout().top_cell().dbbox().enlarged(1.0, 1.0)
    width = round(HEIGHT * box.width() / box.height())
    view.save_image_with_options(png, width, HEIGHT, 0, 0, 0, box, False)
    print(f"{png}: {os.path.getsize(png) // 1024} kB")


if __name__ == "__main__":
    main()
