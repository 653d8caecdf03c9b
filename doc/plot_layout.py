"""Render a drawn block's GDS to doc/CELL_layout.png, with the kit's layer colours."""
import os
import sys

import klayout.lay as lay

WIDTH = 1200


def main():
    if len(sys.argv) != 2:
        sys.exit("usage: plot_layout.py CELL")
    cell = sys.argv[1]
    root = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
    gds = os.path.join(root, "build", "gds", cell + ".gds")
    png = os.path.join(root, "doc", cell + "_layout.png")
    layers = os.path.join(os.environ["PDK_ROOT"], "sky130A", "libs.tech", "klayout", "tech", "sky130A.lyp")

    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    view.load_layout(gds)
    view.load_layer_props(layers)
    view.max_hier()

    # Fit the image to the cell's own shape, with a small margin
    box = view.active_cellview().cell.dbbox()
    view.zoom_box(box.enlarged(1.0, 1.0))
    height = max(200, round(WIDTH * (box.height() + 2.0) / (box.width() + 2.0)))
    view.save_image(png, WIDTH, height)
    print(f"wrote {png} ({os.path.getsize(png) // 1024} kB)")


if __name__ == "__main__":
    main()
