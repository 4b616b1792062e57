#!/usr/bin/env python3
# =====================================================================
# png.py   small PNG of a GDS, KLayout offscreen
# =====================================================================
import os
import sys

import klayout.lay as lay

LAYER_PROPERTIES = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")
ANNOTATION_LAYERS = (51, 52, 63)


def main(gds, png, width, height):
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    view.load_layout(gds, True)
    view.load_layer_props(LAYER_PROPERTIES)

    # kit annotations off, port labels kept
    for node in view.each_layer():
        if node.source_layer in ANNOTATION_LAYERS:
            node.visible = False
    view.max_hier()
    view.zoom_fit()
    view.save_image(png, width, height)


if __name__ == "__main__":
    if len(sys.argv) not in (3, 5):
        sys.exit("usage: png.py GDS PNG [WIDTH HEIGHT]")
    size = [int(value) for value in sys.argv[3:5]] or [900, 900]
    main(sys.argv[1], sys.argv[2], *size)
