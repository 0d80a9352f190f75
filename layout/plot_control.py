# Routed control picture

import os
import sys

import klayout.lay as lay

# li1 is left out, and met1 to met4 are drawn solid, to keep the picture small
ROUTING_LAYERS = {(68, 20), (69, 20), (70, 20), (71, 20)}


def main():
    if len(sys.argv) != 3:
        print("usage: plot_control.py CONTROL.gds OUT.png")
        return 2
    gds, png = sys.argv[1], sys.argv[2]
    properties = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"),
                              "sky130A/libs.tech/klayout/tech/sky130A.lyp")
    if not os.path.isfile(properties):
        print(f"plot_control: no layer properties {properties}")
        return 1

    # load the layout with the kit's layer colours
    print(f"plot_control: drawing {gds}")
    view = lay.LayoutView()
    view.load_layout(gds, True)
    view.load_layer_props(properties)
    view.max_hier()
    view.zoom_fit()

    # show the routing layers only
    layer = view.begin_layers()
    while not layer.at_end():
        style = layer.current()
        style.visible = (style.source_layer, style.source_datatype) in ROUTING_LAYERS
        style.dither_pattern = 0
        style.transparent = True
        view.set_layer_properties(layer, style)
        layer.next()

    view.save_image(png, 600, 600)
    print(f"plot_control: wrote {png}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
