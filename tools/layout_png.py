#!/usr/bin/env python3
"""Render a GDS file to a small PNG with the PDK's KLayout layer colours."""

import argparse
import os
import sys
from pathlib import Path

import klayout.lay as lay

# Wells, diffusion, implants, poly, contacts and metal 1 to 4 as (GDS layer, datatype); the rest stay
# hidden so the picture stays legible.
SHOWN = {(64, 20), (65, 20), (66, 20), (66, 44), (67, 20), (68, 20), (69, 20), (70, 20), (71, 20),
         (93, 44), (94, 20), (95, 20)}


def render(gds, png, width, height):
    if not gds.is_file():
        raise SystemExit(f"layout_png: no layout at {gds}")
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    cell_view = view.cellview(view.load_layout(str(gds), True))
    properties = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.tech/klayout/tech/sky130A.lyp"
    if not properties.is_file():
        raise SystemExit(f"layout_png: no layer properties at {properties}")
    view.load_layer_props(str(properties))
    layout = cell_view.layout()
    for node in view.each_layer():
        info = layout.get_info(node.layer_index()) if node.layer_index() >= 0 else None
        node.visible = info is not None and (info.layer, info.datatype) in SHOWN
    view.max_hier()
    view.zoom_fit()
    png.parent.mkdir(parents=True, exist_ok=True)
    view.save_image(str(png), width, height)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("gds", type=Path)
    parser.add_argument("png", type=Path)
    parser.add_argument("--width", type=int, default=1000)
    parser.add_argument("--height", type=int, default=800)
    args = parser.parse_args(argv)
    render(args.gds, args.png, args.width, args.height)


if __name__ == "__main__":
    sys.exit(main())
