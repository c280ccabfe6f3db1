# ==============================================================================
# cdac_array_png.py    generates doc/cdac_array.png from the drawn array
# ==============================================================================

import os
import sys

import klayout.lay as lay

WIDTH_PX  = 1200
HEIGHT_PX = 480


def main(gds, png):
    layers = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"),
                          "sky130A/libs.tech/klayout/tech/sky130A.lyp")
    view = lay.LayoutView()
    view.load_layout(gds, True)
    view.load_layer_props(layers)
    view.max_hier()
    view.zoom_fit()
    view.save_image(png, WIDTH_PX, HEIGHT_PX)


if __name__ == "__main__":
    main(sys.argv[1], sys.argv[2])
