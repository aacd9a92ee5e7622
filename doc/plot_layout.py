#!/usr/bin/env python3
"""Layout picture of leg_array"""

import argparse
import os
import sys
from pathlib import Path

import klayout.db as db
import klayout.lay as lay

# Layers shown, bottom to top, as (layer, datatype, fill colour)
LAYERS = [
    (64, 20, 0x8ec07c),   # nwell
    (65, 20, 0x98971a),   # diffusion
    (66, 20, 0xcc241d),   # poly
    (86, 20, 0xd3869b),   # poly resistor marker
    (67, 20, 0xb16286),   # local interconnect
    (68, 20, 0x458588),   # metal1
    (69, 20, 0xd79921),   # metal2
    (70, 20, 0x689d6a),   # metal3
    (71, 20, 0x7c6f64),   # metal4
]


def render(gds, png, width, height):
    if not Path(gds).is_file():
        sys.exit(f"plot_layout: no layout at {gds}")
    view = lay.LayoutView()
    view.load_layout(str(gds), True)
    view.clear_layers()
    layout = view.cellview(0).layout()
    if layout.top_cell() is None:
        sys.exit(f"plot_layout: {gds} holds no cell")

    # one layer node for each drawn layer
    for layer, datatype, colour in LAYERS:
        node = lay.LayerPropertiesNode()
        node.source = f"{layer}/{datatype}@1"
        node.fill_color = colour
        node.frame_color = colour
        node.dither_pattern = 5
        node.transparent = True
        view.insert_layer(view.end_layers(), node)

    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.max_hier()
    view.zoom_fit()
    view.save_image(str(png), width, height)
    box = layout.top_cell().dbbox()
    print(f"plot_layout: {png} from {gds}, {box.width():.1f} x {box.height():.1f} um")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("gds")
    parser.add_argument("png")
    parser.add_argument("--width", type=int, default=1200)
    parser.add_argument("--height", type=int, default=560)
    args = parser.parse_args()
    render(args.gds, args.png, args.width, args.height)
    size = os.path.getsize(args.png)
    print(f"plot_layout: {size // 1024} kB")


if __name__ == "__main__":
    main()
