#!/usr/bin/env python3
"""Picture of a GDS with the kit's layer colours, drawn by KLayout."""

import os
import sys

import klayout.lay as lay

PDK_ROOT = os.environ.get("PDK_ROOT", "/opt/pdk")
LAYER_PROPERTIES = f"{PDK_ROOT}/ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"


def main():
    gds, png = sys.argv[1], sys.argv[2]
    view = lay.LayoutView()
    view.load_layout(gds, 0)
    view.load_layer_props(LAYER_PROPERTIES)
    view.max_hier()
    view.zoom_fit()
    os.makedirs(os.path.dirname(png) or ".", exist_ok=True)
    view.save_image(png, 1200, 760)


if __name__ == "__main__":
    main()
