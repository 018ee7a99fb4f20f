"""Layout picture of the drawn read path

Places the drawn blocks side by side, upright and to one scale, as they face
each other in the macro: four data columns abutted, the replica column and
the delay line under the replica. The picture is drawn from the GDS files
that `make layout` writes, with the kit's layer colours.
"""
import os
import sys

import klayout.db as db
import klayout.lay as lay

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
LAYERS = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2", "libs.tech", "klayout", "tech", "sg13g2.lyp")
PIXELS_PER_UM = 20
GAP = 3.0
DATA_COLUMNS = 4


def main(png="doc/layout.png"):
    png = os.path.join(ROOT, png)
    blocks = ("data_column", "replica_column", "delay_line")
    paths = [os.path.join(ROOT, "build", "layout", f"{name}.gds") for name in blocks]
    for path in paths + [LAYERS]:
        if not os.path.exists(path):
            print(f"plot_layout: {path} is missing; run make layout first", file=sys.stderr)
            return 1

    # read each block into one layout, each keeps its own top cell
    layout = db.Layout()
    for path in paths:
        layout.read(path)
    cells = {name: layout.cell(name) for name in blocks}
    for name, cell in cells.items():
        if cell is None:
            print(f"plot_layout: no cell {name} in its GDS", file=sys.stderr)
            return 1
    top = layout.create_cell("read_path_plot")

    # data columns abutted from x = 0, the replica after a gap, the delay line under it
    column = cells["data_column"].dbbox()
    for index in range(DATA_COLUMNS):
        top.insert(db.DCellInstArray(cells["data_column"].cell_index(), db.DTrans(index * column.width(), 0)))
    replica_x = DATA_COLUMNS * column.width() + GAP
    top.insert(db.DCellInstArray(cells["replica_column"].cell_index(), db.DTrans(replica_x, 0)))
    line = cells["delay_line"].dbbox()
    top.insert(db.DCellInstArray(cells["delay_line"].cell_index(), db.DTrans(replica_x, -line.height() - GAP)))

    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    index = view.show_layout(layout, False)
    view.active_cellview().cell = top
    view.load_layer_props(LAYERS)
    view.max_hier()
    box = top.dbbox().enlarged(0.5, 0.5)
    width = round(box.width() * PIXELS_PER_UM)
    height = round(box.height() * PIXELS_PER_UM)
    view.save_image_with_options(png, width, height, 0, 1, 0, box, False)
    print(f"plot_layout: wrote {png}, {width} x {height} pixels (view {index})")
    return 0


if __name__ == "__main__":
    sys.exit(main(*sys.argv[1:2]))
