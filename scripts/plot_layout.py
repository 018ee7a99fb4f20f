"""Layout picture of the data column"""
import os
import sys

import klayout.db as db
import klayout.lay as lay

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
GDS = os.path.join(ROOT, "build", "layout", "data_column.gds")
PNG = os.path.join(ROOT, "doc", "layout.png")
LAYERS = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2", "libs.tech", "klayout", "tech", "sg13g2.lyp")


def main():
    for path in (GDS, LAYERS):
        if not os.path.exists(path):
            print(f"plot_layout: {path} is missing; run make layout first", file=sys.stderr)
            return 1

    # turn the column on its side, array on the left
    layout = db.Layout()
    layout.read(GDS)
    top = layout.top_cell()
    top.flatten(True)
    top.transform(db.Trans(db.Trans.R90))

    # draw every layer with the kit's colours
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.show_layout(layout, False)
    view.load_layer_props(LAYERS)
    view.max_hier()
    view.zoom_fit()
    box = top.dbbox()
    width = 3600
    height = max(1, round(width * box.height() / box.width()))
    view.save_image_with_options(PNG, width, height, 0, 1, 0, box.enlarged(0.2, 0.2), False)
    print(f"plot_layout: wrote {PNG}, {width} x {height} pixels")
    return 0


if __name__ == "__main__":
    sys.exit(main())
