# ==============================================================================
# plot_layout.py -- generated PNG of a drawn block's GDS
# ==============================================================================
"""Render build/gds/CELL.gds to doc/CELL_layout.png (generated file).

Run from the project root:
    $PYTHON_EXE doc/plot_layout.py CELL
"""

import os
import sys

import klayout.db as db
import klayout.lay as lay

WIDTH = 900
HEIGHT = 700

# layer, datatype, colour, stipple (KLayout dither index), bottom to top
LAYERS = [
    (64, 18, 0x9a9a9a, 5),    # deep n-well
    (64, 20, 0xc8c8c8, 5),    # n-well
    (65, 20, 0x2ca02c, 0),    # diffusion
    (65, 44, 0x1f6f1f, 0),    # tap
    (66, 20, 0xd62728, 0),    # poly
    (67, 20, 0x8c564b, 9),    # local interconnect
    (68, 20, 0x1f77b4, 9),    # metal 1
    (69, 20, 0xff7f0e, 9),    # metal 2
    (70, 20, 0x17becf, 9),    # metal 3
    (89, 44, 0x7f7f7f, 10),   # MIM top plate
    (71, 20, 0x9467bd, 10),   # metal 4
]


def main():
    if len(sys.argv) != 2:
        sys.exit("usage: plot_layout.py CELL")
    cell = sys.argv[1]
    gds = os.path.join("build", "gds", cell + ".gds")
    png = os.path.join("doc", cell + "_layout.png")
    if not os.path.isfile(gds):
        sys.exit(f"plot_layout.py: {gds} not found, run make layout first")

    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    index = view.load_layout(gds, False)
    layout = view.cellview(index).layout()
    top = layout.cell(cell)
    if top is None:
        sys.exit(f"plot_layout.py: no cell {cell} in {gds}")
    view.select_cell(top.cell_index(), index)

    view.clear_layers()
    for layer, datatype, colour, stipple in LAYERS:
        node = lay.LayerPropertiesNode()
        node.source = f"{layer}/{datatype}@{index + 1}"
        node.fill_color = colour
        node.frame_color = colour
        node.dither_pattern = stipple
        view.insert_layer(view.end_layers(), node)

    view.max_hier()
    view.zoom_fit()
    view.save_image_with_options(png, WIDTH, HEIGHT, 0, 0, 0, db.DBox(), False)
    print(f"wrote {png}")


if __name__ == "__main__":
    main()
