"""Layout picture of a drawn block for the datasheet, from its GDS, with the PDK's layer colours."""

import os
import sys

import klayout.db as db
import klayout.lay as lay


def main():
    if len(sys.argv) not in (3, 4):
        sys.exit("usage: layout_png.py CELL.gds CELL.png [WIDTH]")
    gds, png = sys.argv[1:3]
    width = int(sys.argv[3]) if len(sys.argv) == 4 else 800
    if not os.path.isfile(gds):
        sys.exit(f"layout_png: no layout {gds}")

    view = lay.LayoutView()
    view.load_layout(gds, True)
    view.load_layer_props(os.path.join(os.environ["PDK_ROOT"], "sky130A/libs.tech/klayout/tech/sky130A.lyp"))
    view.max_hier()
    view.zoom_fit()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")

    # height from the cell's aspect ratio; a tall cell keeps its height to the
    # given size and narrows instead
    box = view.active_cellview().cell.dbbox()
    if box.height() > box.width():
        width = max(200, int(width * box.width() / box.height()))
    height = max(200, int(width * box.height() / box.width()) + 40)
    view.save_image(png, width, height)


if __name__ == "__main__":
    main()
