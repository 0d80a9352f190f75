# Layout pictures

import os
import sys
import tempfile

import klayout.db as db
import klayout.lay as lay

GAP = 10.0


def side_by_side(paths, out):
    """One top cell with each block placed left to right, bottoms aligned."""
    layout = db.Layout()
    layout.dbu = 0.001
    tops = []
    for path in paths:
        before = {cell.cell_index() for cell in layout.each_cell()}
        layout.read(path)
        new = [cell for cell in layout.top_cells() if cell.cell_index() not in before]
        if len(new) != 1:
            raise ValueError(f"{path} holds {len(new)} new top cells")
        tops.append(new[0])
    row = layout.create_cell("blocks")
    x = 0.0
    for cell in tops:
        bbox = cell.dbbox()
        row.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(x - bbox.left, -bbox.bottom)))
        x += bbox.width() + GAP
    layout.write(out)


def main():
    if len(sys.argv) < 3:
        print("usage: plot_layout.py BLOCK.gds [BLOCK.gds ...] OUT.png")
        return 2
    paths, png = sys.argv[1:-1], sys.argv[-1]
    properties = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"),
                              "sky130A/libs.tech/klayout/tech/sky130A.lyp")
    for path in paths:
        if not os.path.isfile(path):
            print(f"plot_layout: no layout {path}")
            return 1

    # place several blocks in a row of their own
    with tempfile.TemporaryDirectory() as folder:
        gds = paths[0]
        if len(paths) > 1:
            gds = os.path.join(folder, "blocks.gds")
            side_by_side(paths, gds)

        # load the layout with the kit's layer colours
        print(f"plot_layout: drawing {', '.join(paths)}")
        view = lay.LayoutView()
        view.load_layout(gds, True)
        if os.path.isfile(properties):
            view.load_layer_props(properties)
        view.max_hier()
        view.zoom_fit()

        # write a small picture for the datasheet
        width = 900 if len(paths) == 1 else 1400
        view.save_image(png, width, 900 if len(paths) == 1 else 700)
    print(f"plot_layout: wrote {png}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
