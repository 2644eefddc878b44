"""Layout pictures of the drawn blocks and the macro"""

import os
import sys

try:
    import klayout.lay as lay
except ImportError:
    import pya as lay

CELLS = ["lna_core", "lna_bias", "lna_bypass", "lna_assembly"]
LAYERS = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A/libs.tech/klayout/tech/sky130A.lyp")
WIDTH = 1100

# metal, poly, diffusion and port labels only, so the straps stay readable
SHOWN = {(65, 20), (66, 20), (67, 20), (68, 20), (69, 20), (70, 20), (71, 20), (89, 44),
         (68, 5), (69, 5), (70, 5), (71, 5)}

# the assembly's pads, coil and returns are on metal5
ALSO_SHOWN = {"lna_assembly": {(72, 20), (72, 5), (76, 20)}}


def draw(cell):
    gds = f"build/layout/{cell}.gds"
    png = f"doc/layout_{cell}.png"
    if not os.path.exists(gds):
        sys.exit(f"plot: {gds} is missing, run make layout first")

    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    view.set_config("default-text-size", "4")
    view.set_config("text-font", "1")
    view.load_layout(gds, True)
    view.load_layer_props(LAYERS)
    view.max_hier()

    # hide everything but the routing and device layers
    props = view.begin_layers()
    while not props.at_end():
        node = props.current()
        node.visible = (node.source_layer, node.source_datatype) in SHOWN | ALSO_SHOWN.get(cell, set())
        view.set_layer_properties(props, node)
        props.next()

    # keep the block's own aspect, with a small margin
    box = view.active_cellview().cell.dbbox()
    height = max(200, int(WIDTH * box.height() / box.width() * 1.05))
    view.zoom_fit()
    view.save_image(png, WIDTH, height)
    print(f"plot: wrote {png} ({os.path.getsize(png) // 1024} kB)")


def main():
    for cell in CELLS:
        draw(cell)


if __name__ == "__main__":
    main()
