#!/usr/bin/env python3
"""Generates doc/sram_core.png, a picture of the drawn core, from build/layout/sram_core.gds."""

import argparse
import os
import sys

import klayout.lay as lay

# layers shown, as GDS layer/datatype: n-well, diffusion, tap, poly, local interconnect,
# metal1 and metal2. Metal3 and metal4 would hide the cells.
LAYERS = ["64/20", "65/20", "65/44", "66/20", "67/20", "68/20", "69/20"]


def render(gds, out, width, height, layer_file):
    if not os.path.isfile(gds):
        sys.exit(f"render_layout: {gds} is missing; run make layout first")
    view = lay.LayoutView()
    view.load_layout(gds, True)
    if layer_file:
        view.load_layer_props(layer_file)
    shown = set(LAYERS)
    for layer in view.each_layer():
        source = f"{layer.source_layer}/{layer.source_datatype}"
        layer.visible = source in shown
    view.max_hier()
    view.zoom_fit()
    view.save_image(out, width, height)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("gds", nargs="?", default="build/layout/sram_core.gds")
    parser.add_argument("-o", "--output", default="doc/sram_core.png")
    parser.add_argument("--width", type=int, default=900)
    parser.add_argument("--height", type=int, default=660)
    parser.add_argument("--layers", default=os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"),
                                                         "sky130A/libs.tech/klayout/tech/sky130A.lyp"))
    args = parser.parse_args(argv)
    layer_file = args.layers if os.path.isfile(args.layers) else None
    render(args.gds, args.output, args.width, args.height, layer_file)


if __name__ == "__main__":
    main()
