"""Ring layout plot"""

import os
import sys

import klayout.lay as lay


def main(gds, png, width=1400):
    # load the layout with the kit's layer colours
    view = lay.LayoutView()
    view.load_layout(gds, True)
    view.load_layer_props(os.path.join(os.environ["PDK_ROOT"], "sky130A/libs.tech/klayout/tech/sky130A.lyp"))
    view.max_hier()

    # draw the top cell in proportion, with a small margin
    box = view.active_cellview().cell.dbbox().enlarged(2.0, 2.0)
    height = int(width * box.height() / box.width())
    print(f"layout plot: {gds} -> {png}, {width} x {height} pixels")
    view.save_image_with_options(png, width, height, 0, 1, 0, box, False)


if __name__ == "__main__":
    main(sys.argv[1], sys.argv[2])
