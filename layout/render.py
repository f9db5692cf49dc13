"""Render build/layout/vpp_pump.gds to a small PNG with the kit's layer colours.

    $PYTHON_EXE layout/render.py [GDS] [PNG]
"""

import os
import sys

import klayout.lay as lay

WIDTH = 900
HEIGHT = 520


def main():
    gds = sys.argv[1] if len(sys.argv) > 1 else "build/layout/vpp_pump.gds"
    png = sys.argv[2] if len(sys.argv) > 2 else "doc/vpp_pump_layout.png"
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.load_layout(gds)
    view.load_layer_props(os.path.join(os.environ["PDK_ROOT"], "sky130A/libs.tech/klayout/tech/sky130A.lyp"))
    view.max_hier()
    view.zoom_fit()
    view.save_image(png, WIDTH, HEIGHT)
    return 0


if __name__ == "__main__":
    sys.exit(main())
