#!/usr/bin/env python3
# ============================================================================
# plot_layout.py  renders a GDS cell to a PNG
# ============================================================================
import os
import sys

import klayout.lay as lay

WIDTH = 900

# Layers drawn, GDS layer/datatype
SHOWN = {
    "64/20", "65/20", "66/20", "67/20", "68/20", "69/20", "70/20",   # wells, diffusion, poly, li, m1 to m3
    "66/44", "67/44", "68/44", "69/44",                              # contacts and vias
}


def main(gds, png):
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.load_layout(gds, True)
    view.load_layer_props(os.path.join(os.environ["PDK_ROOT"], "sky130A/libs.tech/klayout/tech/sky130A.lyp"))
    layers = view.begin_layers()
    while not layers.at_end():
        properties = layers.current()
        source = properties.source.split("@")[0]
        properties.visible = source in SHOWN
        view.set_layer_properties(layers, properties)
        layers.next()
    view.max_hier()
    view.zoom_fit()
    box = view.cellview(0).layout().top_cell().dbbox()
    view.save_image(png, WIDTH, round(WIDTH * box.height() / box.width()))


if __name__ == "__main__":
    main(sys.argv[1], sys.argv[2])
