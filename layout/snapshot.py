"""Draw a layout's PNG for the datasheet with KLayout and the kit's layer colours: snapshot.py GDS PNG LYP."""

import sys

import klayout.lay as lay


def main(gds, png, layers):
    view = lay.LayoutView()
    view.load_layout(gds, True)
    view.load_layer_props(layers)
    view.max_hier()
    view.zoom_fit()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.save_image(png, 1000, 600)


if __name__ == "__main__":
    if len(sys.argv) != 4:
        sys.exit("usage: snapshot.py GDS PNG LYP")
    main(*sys.argv[1:])
