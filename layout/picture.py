"""Draws a PNG of a GDS with the kit's KLayout layer colours: python layout/picture.py GDS PNG [WIDTH HEIGHT]."""
import os
import sys

import klayout.lay as lay


def main(argv):
    if len(argv) not in (2, 4):
        print(__doc__, file=sys.stderr)
        return 2
    gds, png = argv[:2]
    width, height = (int(argv[2]), int(argv[3])) if len(argv) == 4 else (900, 700)
    if not os.path.isfile(gds):
        print(f"picture: no layout {gds}", file=sys.stderr)
        return 1
    view = lay.LayoutView()
    view.load_layout(gds, True)
    properties = os.path.join(os.environ["PDK_ROOT"], "sky130A/libs.tech/klayout/tech/sky130A.lyp")
    if os.path.isfile(properties):
        view.load_layer_props(properties)
    view.max_hier()
    view.zoom_fit()
    view.save_image(png, width, height)
    print(f"picture: {png}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
