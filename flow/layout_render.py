"""Routed layout to PNG in KLayout."""

import sys

import klayout.lay as lay

# Routing metals of the kit's GDS map, bottom up, with their colours
METALS = (
    ("M2", 20, 0x2e9e5b), ("M3", 30, 0xd9a21b), ("M4", 40, 0xc8553d),
    ("M5", 50, 0x8e5ec9), ("M6", 60, 0x3fb6c9), ("M7", 70, 0xe07bb1),
)


def main(argv):
    if len(argv) != 4:
        print("usage: layout_render.py LAYOUT PNG PIXELS", file=sys.stderr)
        return 1
    layout, image, pixels = argv[1], argv[2], int(argv[3])

    # Load the layout
    view = lay.LayoutView()
    view.load_layout(layout, False)
    view.max_hier()
    view.set_config("background-color", "#101010")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")

    # Show the routing metals alone
    view.clear_layers()
    for name, layer, colour in METALS:
        node = lay.LayerPropertiesNode()
        node.source = f"{layer}/0@1"
        node.name = name
        node.fill_color = colour
        node.frame_color = colour
        node.dither_pattern = 0
        view.insert_layer(view.end_layers(), node)
    view.zoom_fit()

    # Write the image
    view.save_image(image, pixels, pixels)
    print(f"layout_render: {layout} to {image} at {pixels} pixels")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
