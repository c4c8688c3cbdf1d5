#!/usr/bin/env python3
"""Stage-1 array layout picture."""

import argparse
import sys
from pathlib import Path

import klayout.lay as lay

# Layers drawn, bottom first: (layer, datatype, colour)
LAYERS = [
    (68, 20, 0x3060c0),
    (69, 20, 0xc080ff),
    (70, 20, 0x40a040),
    (89, 44, 0xe0c020),
    (71, 20, 0xd04040),
]


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--gds", default="build/gds/cdac1_array.gds")
    parser.add_argument("--out", default="doc/cdac1_array.png")
    parser.add_argument("--width", type=int, default=640)
    args = parser.parse_args(argv)

    if not Path(args.gds).exists():
        print(f"error: {args.gds} is missing; run make layout", file=sys.stderr)
        return 1

    print(f"rendering {args.gds}")
    view = lay.LayoutView()
    view.load_layout(args.gds, True)
    view.clear_layers()
    for number, datatype, colour in LAYERS:
        node = lay.LayerPropertiesNode()
        node.source = f"{number}/{datatype}@1"
        node.fill_color = colour
        node.frame_color = colour
        node.dither_pattern = 0
        node.transparent = False
        view.insert_layer(view.end_layers(), node)
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.max_hier()
    view.zoom_fit()

    box = view.box()
    height = int(args.width * box.height() / box.width())
    view.save_image(args.out, args.width, height)
    print(f"wrote {args.out}: {args.width} x {height} px, {Path(args.out).stat().st_size // 1024} kB")
    return 0


if __name__ == "__main__":
    sys.exit(main())
