# =====================================================================
# png_readamp.py   offscreen picture of the read amplifier layout
# =====================================================================
import os
import sys

import klayout.lay as lay

gds, png = sys.argv[1], sys.argv[2]
props = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")

view = lay.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "true")
view.load_layout(gds, True)
if os.path.exists(props):
    view.load_layer_props(props)

# kit annotations off, port labels kept
for props_node in view.each_layer():
    if props_node.source_layer in (51, 52, 63):
        props_node.visible = False
view.max_hier()
view.zoom_fit()
view.save_image(png, 1200, 700)
