# Layout plot
import sys

import klayout.lay as lay

# Layers drawn, bottom first: name, GDS layer and datatype, colour, dither pattern
LAYERS = [
    ("nwell", 64, 20, 0xb0b0b0, 1),
    ("diff", 65, 20, 0x20a020, 5),
    ("tap", 65, 44, 0x108010, 5),
    ("poly", 66, 20, 0xd02020, 1),
    ("li1", 67, 20, 0x8030c0, 9),
    ("met1", 68, 20, 0x2060ff, 9),
    ("met2", 69, 20, 0xe08000, 10),
    ("met3", 70, 20, 0x00b0b0, 11),
    ("capm", 89, 44, 0xff40a0, 12),
    ("met4", 71, 20, 0x606000, 13),
    ("met1 label", 68, 5, 0x000000, 1),
    ("met2 label", 69, 5, 0x000000, 1),
]


def main(gds, png):
    view = lay.LayoutView()
    view.load_layout(gds)
    view.max_hier()
    view.clear_layers()

    # Set up one node per layer
    for name, layer, datatype, colour, pattern in LAYERS:
        node = lay.LayerPropertiesNode()
        node.name = name
        node.source = f"{layer}/{datatype}@1"
        node.fill_color = colour
        node.frame_color = colour
        node.dither_pattern = pattern
        view.insert_layer(view.end_layers(), node)

    view.set_config("background-color", "#ffffff")
    view.set_config("text-visible", "true")
    view.set_config("text-color", "#000000")
    view.set_config("default-text-size", "0.3")
    view.zoom_fit()

    # Render off-screen
    print(f"plot_layout: writing {png}")
    view.save_image(png, 900, 1060)


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit("usage: plot_layout.py LAYOUT.gds PLOT.png")
    main(sys.argv[1], sys.argv[2])
