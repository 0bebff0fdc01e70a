# ============================================================================
# plot_layout.py  generates the OTA layout picture for the datasheet
# ============================================================================

import os
import sys

import klayout.lay as lay

WIDTH  = 900
HEIGHT = 1300


def main(gds, png):
    properties = os.path.join(os.environ["PDK_ROOT"], "sky130A", "libs.tech", "klayout", "tech", "sky130A.lyp")

    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    view.load_layout(gds, True)
    view.load_layer_props(properties)
    view.max_hier()
    view.zoom_fit()
    view.save_image(png, WIDTH, HEIGHT)


if __name__ == "__main__":
    main(sys.argv[1], sys.argv[2])
