"""np_csa layout plot.

Draws build/gds/np_csa.gds to a PNG; make layout-plot captions it into doc/np_csa_layout.png.
"""

import os
import sys

import klayout.lay as lay

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))


def main():
    gds = sys.argv[1] if len(sys.argv) > 1 else os.path.join(ROOT, "build", "gds", "np_csa.gds")
    png = sys.argv[2] if len(sys.argv) > 2 else os.path.join(ROOT, "doc", "np_csa_layout.png")
    if not os.path.exists(gds):
        sys.exit(f"plot: {gds} is missing; run make layout first")
    lyp = os.path.join(os.environ["PDK_ROOT"], "sky130A", "libs.tech", "klayout", "tech", "sky130A.lyp")

    # draw every level with the kit's layer colours on white
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.load_layout(gds, True)
    view.load_layer_props(lyp)
    view.max_hier()
    view.zoom_fit()
    box = view.active_cellview().cell.dbbox()
    width = 2400
    view.save_image(png, width, max(120, int(width * box.height() / box.width()) + 40))
    print(f"plot: wrote {png}")


if __name__ == "__main__":
    main()
