# ----------------------------------------------------------------------------
# plot_layout.py  PNG of a GDS layout through KLayout
# ----------------------------------------------------------------------------

import os
import sys

import klayout.db as db
import klayout.lay as lay


def main(gds, png, width=1600):
    view = lay.LayoutView()
    tech = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"),
                        "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")
    view.load_layout(gds)
    if os.path.exists(tech):
        view.load_layer_props(tech)
    view.max_hier()
    view.zoom_fit()
    layout = view.cellview(0).layout()
    box = layout.top_cell().dbbox()
    height = int(width * box.height() / box.width()) + 1
    view.save_image(png, width, height)


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit("usage: plot_layout.py LAYOUT.gds OUT.png")
    main(sys.argv[1], sys.argv[2])
