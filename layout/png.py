# =====================================================================
# png.py   small PNG of a GDS, KLayout offscreen
# =====================================================================
import os
import sys

import klayout.lay as lay

LAYER_PROPERTIES = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")
WIDTH, HEIGHT = 900, 1100


def main(gds, png):
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.load_layout(gds, True)
    view.load_layer_props(LAYER_PROPERTIES)
    view.max_hier()
    view.zoom_fit()
    view.save_image(png, WIDTH, HEIGHT)


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit("usage: png.py GDS PNG")
    main(sys.argv[1], sys.argv[2])
