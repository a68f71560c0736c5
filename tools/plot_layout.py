#!/usr/bin/env python3
import argparse
import os
from pathlib import Path

import klayout.lay as lay

LAYERS = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"

# Wells, diffusion, poly and the three routing metals; the rest hides the devices.
SHOWN = {(31, 0), (1, 0), (5, 0), (8, 0), (10, 0), (30, 0), (50, 0)}


def main():
    parser = argparse.ArgumentParser(description="PNG of a GDS cell, drawn with the kit's layer colours.")
    parser.add_argument("gds")
    parser.add_argument("png")
    parser.add_argument("--height", type=int, default=1000, help="image height in pixels")
    args = parser.parse_args()

    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.load_layout(args.gds, True)
    view.load_layer_props(str(LAYERS))
    view.max_hier()

    layout = view.cellview(0).layout()
    for properties in view.each_layer():
        info = layout.get_info(properties.layer_index()) if properties.layer_index() >= 0 else None
        properties.visible = info is not None and (info.layer, info.datatype) in SHOWN

    box = view.active_cellview().cell.dbbox()
    width = round(args.height * box.width() / box.height())
    view.zoom_box(box.enlarged(1.0, 1.0))
    view.save_image(args.png, width, args.height)


if __name__ == "__main__":
    main()
