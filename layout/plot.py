import os
import sys

import klayout.lay as lay


def main(argv):
    if len(argv) != 3:
        sys.stderr.write("usage: plot.py GDS PNG\n")
        return 2
    gds, png = argv[1], argv[2]
    if not os.path.isfile(gds):
        sys.stderr.write("plot.py: no such file: %s\n" % gds)
        return 2
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    view.load_layout(gds, True)
    lyp = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"),
                       "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")
    if os.path.isfile(lyp):
        view.load_layer_props(lyp)
    view.max_hier()
    view.zoom_fit()
    box = view.active_cellview().layout().top_cell().dbbox()
    h = 800
    view.save_image(png, max(200, round(h * box.width() / box.height())), h)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
