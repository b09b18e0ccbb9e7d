"""Draws a GDS to a small PNG with the kit's layer colours: picture.py CELL.gds OUT.png"""

import os
import sys

import klayout.lay as lay

WIDTH, HEIGHT = 800, 600
# substrate, wells and implants hide the devices at this size
HIDDEN = {(64, 16), (64, 20), (64, 44), (93, 44), (94, 20), (95, 20), (122, 16), (81, 4), (235, 4)}


def main(gds, png):
    properties = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A", "libs.tech", "klayout", "tech",
                              "sky130A.lyp")
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.load_layout(gds, True)
    view.load_layer_props(properties)
    view.max_hier()
    for layer in view.each_layer():
        if (layer.source_layer, layer.source_datatype) in HIDDEN:
            layer.visible = False
    view.zoom_fit()
    view.save_image(png, WIDTH, HEIGHT)


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit("usage: picture.py CELL.gds OUT.png")
    main(*sys.argv[1:])
