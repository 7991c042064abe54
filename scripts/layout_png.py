#!/usr/bin/env python3
"""Draw a GDS cell to a PNG with the kit's KLayout layer colours."""

import argparse
import os
from pathlib import Path

import klayout.lay as lay

# layers shown, lowest first; implants and well markers are left out to keep the devices readable
SHOWN = {"64/20", "65/20", "65/44", "66/20", "66/44", "67/20", "67/44", "68/20", "68/5"}


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("gds", type=Path)
    parser.add_argument("png", type=Path)
    parser.add_argument("--width", type=int, default=1000)
    parser.add_argument("--layers", nargs="+", default=sorted(SHOWN), help="layer/datatype pairs shown")
    args = parser.parse_args()

    layers = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.tech/klayout/tech/sky130A.lyp"
    view = lay.LayoutView()
    view.load_layout(str(args.gds), True)
    view.load_layer_props(str(layers))
    for node in view.each_layer():
        source = node.source.split("@")[0]
        node.visible = source in args.layers
    view.max_hier()
    box = view.active_cellview().cell.dbbox().enlarged(0.3, 0.3)
    height = int(args.width * box.height() / box.width())
    args.png.parent.mkdir(parents=True, exist_ok=True)
    view.save_image_with_options(str(args.png), args.width, height, 0, 0, 0, box, False)


if __name__ == "__main__":
    main()
