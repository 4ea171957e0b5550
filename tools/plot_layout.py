"""Renders a top's routed layout from the flow's final GDS to a small PNG (run with $PYTHON_EXE)."""

import argparse
import sys
from pathlib import Path

import klayout.db as db
import klayout.lay as lay

# routing layers M2 to M7 of the kit's GDS map, so that fill and cell interiors stay out of the picture
SHOWN = {(20, 0), (30, 0), (40, 0), (50, 0), (60, 0), (70, 0)}


def render(gds, image, width, technology):
    view = lay.LayoutView()
    view.set_config("background-color", "#000000")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    index = view.load_layout(str(gds), technology)
    view.max_hier()
    if technology:
        view.load_layer_props(str(technology))
    layers = view.begin_layers()
    while not layers.at_end():
        node = layers.current()
        node.visible = (node.source_layer, node.source_datatype) in SHOWN
        view.set_layer_properties(layers, node)
        layers.next()
    view.zoom_fit()
    layout = view.cellview(index).layout()
    box = layout.top_cell().dbbox()
    height = max(1, round(width * box.height() / box.width()))
    view.save_image(str(image), width, height)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("gds")
    parser.add_argument("image")
    parser.add_argument("--width", type=int, default=900)
    parser.add_argument("--layers", help="KLayout layer properties (.lyp) of the kit")
    args = parser.parse_args(argv)
    if not Path(args.gds).is_file():
        print(f"no layout {args.gds}", file=sys.stderr)
        return 1
    render(args.gds, args.image, args.width, args.layers)
    return 0


if __name__ == "__main__":
    sys.exit(main())
