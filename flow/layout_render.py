"""Routed layout to PNG in KLayout."""

import sys

import klayout.lay as lay


def main(argv):
    if len(argv) != 5:
        print("usage: layout_render.py LAYOUT LYP PNG PIXELS", file=sys.stderr)
        return 1
    layout, properties, image, pixels = argv[1], argv[2], argv[3], int(argv[4])

    # Load the layout with the kit's layer colours
    view = lay.LayoutView()
    view.load_layout(layout, True)
    view.load_layer_props(properties)
    view.max_hier()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.zoom_fit()

    # Write the image
    view.save_image(image, pixels, pixels)
    print(f"layout_render: {layout} to {image} at {pixels} pixels")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
