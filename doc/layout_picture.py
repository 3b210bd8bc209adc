"""Draw the detector's layout as a PNG for doc/pulse_detector.rst.

Usage: python3 doc/layout_picture.py GDS PNG (PDK_ROOT gives the kit's layer colours)
"""

import os
import sys

import klayout.lay as lay

WIDTH, HEIGHT = 700, 1100


def main(gds, png):
    view = lay.LayoutView()
    view.load_layout(gds, True)
    view.load_layer_props(os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"),
                                       "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"))
    view.max_hier()
    view.zoom_fit()
    view.save_image(png, WIDTH, HEIGHT)


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit(__doc__.strip().splitlines()[-1])
    main(*sys.argv[1:])
