"""Render the drawn core to a small PNG: render.py GDS PNG."""
import os
import sys

import klayout.lay as lay


def main():
    if len(sys.argv) != 3:
        sys.exit("usage: render.py GDS PNG")
    gds, png = sys.argv[1:]
    if not os.path.isfile(gds):
        sys.exit(f"render.py: no layout at {gds}")

    view = lay.LayoutView()
    view.load_layout(gds, True)
    layers = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A/libs.tech/klayout/tech/sky130A.lyp")
    if os.path.isfile(layers):
        view.load_layer_props(layers)
    view.max_hier()
    view.zoom_fit()
    view.save_image(png, 900, 900)
    if not os.path.getsize(png):
        sys.exit(f"render.py: nothing written to {png}")


if __name__ == "__main__":
    main()
