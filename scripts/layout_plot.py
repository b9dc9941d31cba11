"""Draws the comparator layout from the built GDS into a PNG for the documentation."""

import sys

import klayout.lay as lay

# sky130 drawing layers worth seeing at this scale, with their colours
LAYERS = [
    ("nwell", 64, 20, 0xd0d0ff),
    ("diff", 65, 20, 0x40b040),
    ("tap", 65, 44, 0x208020),
    ("poly", 66, 20, 0xd04040),
    ("li", 67, 20, 0xb080d0),
    ("met1", 68, 20, 0x4060ff),
    ("met2", 69, 20, 0xe0a000),
    ("met3", 70, 20, 0x00c0c0),
    ("capm", 89, 44, 0xff60c0),
    ("met4", 71, 20, 0x808080),
]


def main(gds_path, png_path, width=900, height=1500):
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    view.load_layout(gds_path, True)
    view.clear_layers()
    for name, layer, datatype, colour in LAYERS:
        props = lay.LayerPropertiesNode()
        props.source = f"{layer}/{datatype}@1"
        props.name = name
        props.fill_color = colour
        props.frame_color = colour
        props.dither_pattern = 5
        view.insert_layer(view.end_layers(), props)
    view.max_hier()
    view.zoom_fit()
    view.save_image(png_path, width, height)


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit("usage: layout_plot.py LAYOUT.gds OUT.png")
    main(sys.argv[1], sys.argv[2])
