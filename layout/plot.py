# =============================================================================
# layout/plot.py  PNG of the drawn core for the datasheet
# =============================================================================
"""Render build/layout/core.gds with the PDK's layer colours.

Run with the Python that carries the klayout module ($PYTHON_EXE):
`$PYTHON_EXE layout/plot.py GDS PNG`.
"""

import os
import sys

import klayout.lay as lay

WIDTH = 1600
HEIGHT = 520


def main(gds, png):
    properties = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.load_layout(gds, True)
    view.load_layer_props(properties)
    view.max_hier()
    view.zoom_fit()
    view.save_image(png, WIDTH, HEIGHT)


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit("usage: plot.py GDS PNG")
    main(*sys.argv[1:])
