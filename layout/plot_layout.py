# ----------------------------------------------------------------------------
# plot_layout.py -- PNG of a drawn cell for the layout notes
# ----------------------------------------------------------------------------
"""Draw a GDS with the kit's layer colours.

    python3 plot_layout.py CELL.gds OUT.png [WIDTH_PIXELS]

Needs the klayout Python module and PDK_ROOT.
"""

import os
import sys

import klayout.db as db
import klayout.lay as lay


def main(argv):
    if len(argv) < 3:
        raise SystemExit(__doc__)
    gds, png = argv[1], argv[2]
    width = int(argv[3]) if len(argv) > 3 else 1200
    if not os.path.isfile(gds):
        raise SystemExit("plot_layout: no such file: " + gds)
    props = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech",
                         "klayout", "tech", "sg13g2.lyp")

    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    index = view.load_layout(gds, True)
    view.load_layer_props(props)
    view.max_hier()
    view.zoom_fit()

    # keep the cell's aspect, with a small margin
    box = view.cellview(index).cell.dbbox()
    height = max(200, int(width * box.height() / box.width()))
    view.zoom_box(box.enlarged(box.width() * 0.02, box.height() * 0.02))
    view.save_image(png, width, height)


if __name__ == "__main__":
    main(sys.argv)
