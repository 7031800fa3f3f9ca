"""Draws a PNG of one or more GDS files side by side, left to right, with the kit's KLayout layer colours:
python layout/picture.py PNG WIDTH HEIGHT GDS [GDS ...]."""
import os
import sys
import tempfile

import klayout.db as db
import klayout.lay as lay

GAP_UM = 20.0


def side_by_side(paths):
    """One layout holding each file's top cell, placed left to right with their bottoms aligned."""
    layout = db.Layout()
    top = layout.create_cell("drawn")
    x = 0.0
    for path in paths:
        source = db.Layout()
        source.read(path)
        if layout.dbu != source.dbu:
            layout.dbu = source.dbu
        cell = layout.create_cell(source.top_cell().name)
        cell.copy_tree(source.top_cell())
        box = cell.dbbox()
        top.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(x - box.left, -box.bottom)))
        x += box.width() + GAP_UM
    return layout


def main(argv):
    if len(argv) < 4:
        print(__doc__, file=sys.stderr)
        return 2
    png, width, height, paths = argv[0], int(argv[1]), int(argv[2]), argv[3:]
    for path in paths:
        if not os.path.isfile(path):
            print(f"picture: no layout {path}", file=sys.stderr)
            return 1
    with tempfile.TemporaryDirectory() as folder:
        merged = os.path.join(folder, "drawn.gds")
        side_by_side(paths).write(merged)
        view = lay.LayoutView()
        view.load_layout(merged, True)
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
