"""Draw a GDS as a PNG with KLayout: python3 layout/plot.py GDS PNG [WIDTH]."""

import sys

import klayout.db as db
import klayout.lay as lay

# layer, fill colour and dither pattern, bottom to top
LAYERS = [
    ("64/20", 0x9fc5e8, 1),   # nwell
    ("65/20", 0x38761d, 0),   # diffusion
    ("66/20", 0xcc0000, 0),   # poly
    ("67/20", 0xb4a7d6, 2),   # local interconnect
    ("68/20", 0x3d85c6, 2),   # metal1
    ("69/20", 0xe69138, 3),   # metal2
    ("70/20", 0x6aa84f, 3),   # metal3
    ("89/44", 0x999999, 1),   # MIM capacitor
    ("71/20", 0x8e7cc3, 4),   # metal4
    ("72/20", 0xf1c232, 4),   # metal5
]


def main():
    gds, png = sys.argv[1], sys.argv[2]
    width = int(sys.argv[3]) if len(sys.argv) > 3 else 1000

    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.load_layout(gds, 0)
    view.clear_layers()
    for spec, colour, pattern in LAYERS:
        layer, datatype = (int(v) for v in spec.split("/"))
        node = lay.LayerPropertiesNode()
        node.source = f"{layer}/{datatype}@1"
        node.fill_color = colour
        node.frame_color = colour
        node.dither_pattern = pattern
        view.insert_layer(view.end_layers(), node)
    view.max_hier()
    view.zoom_fit()

    box = view.box()
    height = max(1, int(width * box.height() / box.width()))
    view.save_image(png, width, height)


if __name__ == "__main__":
    main()
