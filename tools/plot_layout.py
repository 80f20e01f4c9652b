"""Draws a GDS with the kit's layer colours: plot_layout.py LAYOUT.gds OUT.png [pixels]"""
import os
import sys

import klayout.lay as lay

# marker and text layers that only clutter a picture of the wiring
HIDDEN = {"TEXT", "HeatTrans", "HeatRes", "Substrate", "PolyRes", "EXTBlock", "SalBlock"}


def main(argv):
    if len(argv) not in (3, 4):
        raise SystemExit("usage: plot_layout.py LAYOUT.gds OUT.png [pixels]")
    gds, png = argv[1], argv[2]
    pixels = int(argv[3]) if len(argv) == 4 else 900
    if not os.path.exists(gds):
        raise SystemExit("no layout at %s (make layout)" % gds)
    props = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"),
                         "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")

    view = lay.LayoutView()
    view.load_layout(gds, True)
    view.load_layer_props(props)
    view.max_hier()
    layers = view.begin_layers()
    while not layers.at_end():
        node = layers.current()
        if node.source_name in HIDDEN or node.name.split(".")[0] in HIDDEN:
            node.visible = False
        layers.next()
    view.zoom_fit()
    view.save_image(png, pixels, pixels)


if __name__ == "__main__":
    main(sys.argv)
