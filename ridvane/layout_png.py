"""Picture of a GDS layout with the kit's layer colours, through KLayout's Python module."""

import argparse
import os
import sys


def render(gds, png, layers, width):
    import klayout.lay as lay

    view = lay.LayoutView()
    index = view.load_layout(gds, True)
    view.load_layer_props(layers)
    view.max_hier()
    box = view.cellview(index).layout().top_cell().dbbox()
    height = max(1, round(width * box.height() / box.width()))
    view.zoom_box(box.enlarged(0.02 * box.width(), 0.02 * box.height()))
    view.save_image(png, width, height)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("gds")
    parser.add_argument("--out", required=True)
    parser.add_argument("--width", type=int, default=1200)
    default_layers = os.path.join(os.environ.get("PDK_ROOT", ""), "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")
    parser.add_argument("--layers", default=default_layers)
    args = parser.parse_args(argv)
    if not os.path.isfile(args.gds):
        sys.exit(f"layout_png: no layout at {args.gds}")
    if not os.path.isfile(args.layers):
        sys.exit(f"layout_png: no layer properties at {args.layers}")
    render(args.gds, args.out, args.layers, args.width)


if __name__ == "__main__":
    main()
