#!/usr/bin/env python3
"""Draw the routed logic's GDS to a PNG with KLayout's own layer colours."""
import argparse
import os
import re
import sys

import klayout.db as db
import klayout.lay as lay


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("gds")
    parser.add_argument("png")
    parser.add_argument("--size", type=int, default=640)
    args = parser.parse_args()

    layers = os.path.join(os.environ.get("FLOW_HOME", ""), "platforms", "asap7", "KLayout", "asap7.lyp")
    for path in (args.gds, layers):
        if not os.path.isfile(path):
            print(f"draw_layout: {path} is missing", file=sys.stderr)
            sys.exit(1)

    view = lay.LayoutView()
    view.load_layout(args.gds, True)
    view.load_layer_props(layers)
    view.set_config("background-color", "#000000")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    # Routing metals and the die outline only. The fill, well and select
    # layers cover the core and hide the wiring at this size.
    shown = re.compile(r"\bM[2-7] drawing$|Die Area$")
    layer = view.begin_layers()
    while not layer.at_end():
        properties = layer.current().dup()
        properties.visible = bool(shown.search(properties.name))
        view.set_layer_properties(layer, properties)
        layer.next()
    view.max_hier()
    view.zoom_fit()
    view.save_image_with_options(args.png, args.size, args.size, 0, 0, 0, db.DBox(), False)


if __name__ == "__main__":
    main()
