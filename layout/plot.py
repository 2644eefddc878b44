"""Generates doc/layout.png from build/layout/lna_core.gds"""

import os
import sys

try:
    import klayout.lay as lay
except ImportError:
    import pya as lay

GDS = "build/layout/lna_core.gds"
PNG = "doc/layout.png"
LAYERS = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A/libs.tech/klayout/tech/sky130A.lyp")
WIDTH = 1100
HEIGHT = 620

# metal, poly, diffusion and port labels only, so the straps stay readable
SHOWN = {(65, 20), (66, 20), (67, 20), (68, 20), (69, 20), (70, 20), (71, 20), (89, 44),
         (68, 5), (69, 5), (70, 5), (71, 5)}


def main():
    if not os.path.exists(GDS):
        sys.exit(f"plot: {GDS} is missing, run make layout first")

    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    view.set_config("default-text-size", "4")
    view.set_config("text-font", "1")
    view.load_layout(GDS, True)
    view.load_layer_props(LAYERS)
    view.max_hier()

    # hide everything but the routing and device layers
    props = view.begin_layers()
    while not props.at_end():
        node = props.current()
        node.visible = (node.source_layer, node.source_datatype) in SHOWN
        view.set_layer_properties(props, node)
        props.next()

    view.zoom_fit()
    view.save_image(PNG, WIDTH, HEIGHT)
    print(f"plot: wrote {PNG} ({os.path.getsize(PNG) // 1024} kB)")


if __name__ == "__main__":
    main()
