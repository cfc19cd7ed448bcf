#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# layout_png.py  render a built GDS to a PNG
# ------------------------------------------------------------------------------
"""Render a GDS with the PDK's layer colours. The PNG is generated: rebuild it
with `make layout-png` rather than editing it."""

import argparse
import os
import sys
from pathlib import Path

import klayout.lay as lay


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("gds", type=Path)
    parser.add_argument("png", type=Path)
    parser.add_argument("--width", type=int, default=1200, help="largest width in pixels")
    parser.add_argument("--height", type=int, default=900, help="largest height in pixels")
    args = parser.parse_args(argv)

    # layer colours
    properties = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.tech/klayout/tech/sky130A.lyp"
    if not args.gds.is_file():
        sys.exit(f"layout_png: no layout at {args.gds}")
    if not properties.is_file():
        sys.exit(f"layout_png: no layer properties at {properties}")

    view = lay.LayoutView()
    view.load_layout(str(args.gds), True)
    view.load_layer_props(str(properties))
    view.max_hier()
    view.zoom_fit()

    # the drawn cell's aspect, inside the largest width and height
    box = view.active_cellview().cell.dbbox()
    scale = min(args.width / box.width(), args.height / box.height())
    width = max(1, round(box.width() * scale))
    height = max(1, round(box.height() * scale))
    args.png.parent.mkdir(parents=True, exist_ok=True)
    view.save_image(str(args.png), width, height)
    print(f"layout_png: {args.png} ({args.png.stat().st_size // 1024} kB)")


if __name__ == "__main__":
    main()
