"""Writes doc/replica_core.png from the GDS that `make layout` builds.

Run with KLayout's Python, for example: $PYTHON_EXE doc/plot_layout.py
"""
import sys

import pya

GDS = "build/layout/replica_core.gds"
PNG = "doc/replica_core.png"
WIDTH = 1400

# layer, datatype: fill colour
LAYERS = {
    (64, 20): 0x9090ff,  # nwell
    (65, 20): 0x00b000,  # diffusion
    (66, 20): 0xe00000,  # poly
    (67, 20): 0xa040ff,  # local interconnect
    (68, 20): 0x0070ff,  # metal1
    (69, 20): 0xff9900,  # metal2
    (70, 20): 0x00c8c8,  # metal3
    (71, 20): 0xb0b000,  # metal4
    (89, 44): 0x505050,  # mim cap
}


def main():
    layout = pya.Layout()
    layout.read(sys.argv[1] if len(sys.argv) > 1 else GDS)
    top = layout.top_cell()

    # Column lying down, so the picture is wide rather than tall
    turned = layout.create_cell("turned")
    turned.insert(pya.CellInstArray(top.cell_index(), pya.Trans(pya.Trans.R90, 0, 0)))

    view = pya.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("text-visible", "false")
    index = view.show_layout(layout, False)
    view.active_cellview().cell = turned
    view.max_hier()
    view.clear_layers()
    for (layer, datatype), colour in LAYERS.items():
        node = pya.LayerPropertiesNode()
        node.source = f"{layer}/{datatype}@{index + 1}"
        node.fill_color = colour
        node.frame_color = colour
        node.dither_pattern = 5
        view.insert_layer(view.end_layers(), node)
    view.zoom_fit()
    box = turned.dbbox()
    height = int(WIDTH * box.height() / box.width()) + 20
    view.save_image(PNG, WIDTH, height)


if __name__ == "__main__":
    main()
