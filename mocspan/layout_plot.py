"""Picture of the drawn slice from its GDS"""

import os
import sys

import klayout.db as db
import klayout.lay as lay

LAYERS = os.path.join(os.environ["PDK_ROOT"], "sky130A/libs.tech/klayout/tech/sky130A.lyp")
CAPTION_LAYER = (68, 5)


def main():
    gds, png = sys.argv[1], sys.argv[2]
    print(f"layout_plot: drawing {gds}")
    layout = db.Layout()
    layout.read(gds)
    top = layout.top_cell()
    bbox = top.dbbox()

    # name the script and the source above the cell
    layer = layout.layer(*CAPTION_LAYER)
    top.shapes(layer).insert(db.DText(f"{top.name}, by mocspan/layout_plot.py", bbox.left, bbox.top + 7.0))
    top.shapes(layer).insert(db.DText(f"from {gds}", bbox.left, bbox.top + 3.0))

    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("default-text-size", "1.3")
    view.show_layout(layout, False)
    view.load_layer_props(LAYERS)
    view.max_hier()
    view.zoom_box(db.DBox(bbox.left - 2, bbox.bottom - 8, bbox.right + 2, bbox.top + 16))
    height = 1500
    width = int(height * (bbox.width() + 4) / (bbox.height() + 24))
    view.save_image(png, width, height)
    print(f"layout_plot: wrote {png} ({width} x {height} px, {bbox.width():.1f} x {bbox.height():.1f} um)")


if __name__ == "__main__":
    main()
