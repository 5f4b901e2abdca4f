"""Layout pictures of the drawn cells."""
import os
import sys

import pya

LAYERS = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "klayout", "tech", "sg13g2.lyp")


def main():
    gds, png = sys.argv[1], sys.argv[2]
    if not os.path.exists(gds):
        sys.exit(f"plot: no layout {gds}")

    # Draw every level with the kit's colours
    view = pya.LayoutView()
    view.load_layout(gds, True)
    view.load_layer_props(LAYERS)
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.max_hier()
    box = view.active_cellview().cell.dbbox().enlarged(1.0, 1.0)
    width = 1000
    height = max(200, int(width * box.height() / box.width()))
    view.save_image_with_options(png, width, height, 0, 0, 0, box, False)
    print(f"plot: wrote {png} ({width} x {height})")


if __name__ == "__main__":
    main()
