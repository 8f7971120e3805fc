"""Renders a drawn cell to PNG with the kit's layer colours (generates doc/core_layout.png)."""
import os
import sys

import klayout.db as db
import klayout.lay as lay


def render(gds, cell, png, width=900, window=None):
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    index = view.load_layout(gds, True)
    view.max_hier()
    layout = view.cellview(index).layout()
    view.select_cell(layout.cell(cell).cell_index(), index)
    view.load_layer_props(os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A/libs.tech/klayout/tech/sky130A.lyp"))
    view.max_hier()
    if window:
        view.zoom_box(db.DBox(*window))
    else:
        view.zoom_fit()
    box = view.box()
    height = max(1, int(width * box.height() / box.width()))
    view.save_image(png, width, height)


if __name__ == "__main__":
    if len(sys.argv) not in (4, 8):
        print("usage: plot_layout.py GDS CELL PNG [X1 Y1 X2 Y2]", file=sys.stderr)
        sys.exit(2)
    window = [float(value) for value in sys.argv[4:8]] if len(sys.argv) == 8 else None
    render(sys.argv[1], sys.argv[2], sys.argv[3], window=window)
