#!/usr/bin/env python3
"""Picture of a drawn cell for the documentation; run with KLayout's Python ($PYTHON_EXE)."""

import argparse
import os
import pathlib

import klayout.lay as lay

PDK = pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A"
LAYER_PROPERTIES = PDK / "libs.tech/klayout/tech/sky130A.lyp"

# drawn layers worth seeing at this scale; implants, markers and cuts only add noise
SHOWN = {(64, 20), (65, 20), (66, 20), (67, 20), (68, 20), (69, 20), (70, 20), (71, 20), (75, 20)}


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("gds")
    parser.add_argument("png")
    parser.add_argument("--height", type=int, default=1200)
    args = parser.parse_args()

    view = lay.LayoutView()
    view.load_layout(args.gds)
    view.load_layer_props(str(LAYER_PROPERTIES))
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.max_hier()

    for layer in view.each_layer():
        layer.visible = (layer.source_layer, layer.source_datatype) in SHOWN

    box = view.active_cellview().cell.dbbox()
    width = round(args.height * box.width() / box.height())
    view.resize(width, args.height)
    view.zoom_box(box.enlarged(2, 2))
    view.save_image(args.png, width, args.height)


if __name__ == "__main__":
    main()
