"""A PNG of a drawn block in the kit's layer colours.

    $PYTHON_EXE layout/png.py GDS TOPCELL OUT.png [WIDTH_PX]

Runs with KLayout's Python module (klayout.lay) and the kit's sg13g2.lyp.
"""
import os
import sys

import klayout.lay as lay


def main(argv):
    gds, top, out = argv[1:4]
    width = int(argv[4]) if len(argv) > 4 else 900
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    index = view.load_layout(gds, True)
    lyp = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")
    view.load_layer_props(lyp)
    cellview = view.cellview(index)
    cellview.cell = cellview.layout().cell(top)
    view.max_hier()
    view.zoom_fit()
    box = cellview.cell.dbbox()
    height = int(width * box.height() / box.width()) + 40
    view.save_image(out, width, height)
    print(f"{out}: {width} x {height} px")


if __name__ == "__main__":
    main(sys.argv)
