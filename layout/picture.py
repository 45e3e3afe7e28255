# layout picture

import os
import sys

import klayout.lay as lay

LAYER_PROPERTIES = "sky130A/libs.tech/klayout/tech/sky130A.lyp"


def main(argv):
    if len(argv) != 2:
        print("usage: python3 layout/picture.py IN.gds OUT.png", file=sys.stderr)
        return 2
    gds, png = argv
    if not os.path.isfile(gds):
        print(f"layout picture: {gds} is missing; run make first", file=sys.stderr)
        return 1

    # draw every level in the kit's colours, without text
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("text-visible", "false")
    view.load_layout(gds, True)
    properties = os.path.join(os.environ.get("PDK_ROOT", ""), LAYER_PROPERTIES)
    if os.path.isfile(properties):
        view.load_layer_props(properties)
    view.max_hier()
    view.zoom_fit()
    view.save_image(png, 1600, 560)
    print(f"layout picture: {png} written from {gds}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
