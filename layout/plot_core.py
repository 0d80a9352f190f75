# Core layout picture

import os
import sys

import klayout.lay as lay


def main():
    if len(sys.argv) != 3:
        print("usage: plot_core.py CORE.gds OUT.png")
        return 2
    gds, png = sys.argv[1], sys.argv[2]
    properties = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"),
                              "sky130A/libs.tech/klayout/tech/sky130A.lyp")

    # load the layout with the kit's layer colours
    print(f"plot_core: drawing {gds}")
    view = lay.LayoutView()
    view.load_layout(gds, True)
    if os.path.isfile(properties):
        view.load_layer_props(properties)
    view.max_hier()
    view.zoom_fit()

    # write a small picture for the datasheet
    view.save_image(png, 900, 900)
    print(f"plot_core: wrote {png}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
