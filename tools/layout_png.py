#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# layout_png.py  Picture of a drawn cell, for the datasheet
# ---------------------------------------------------------------------------
"""Writes a PNG of a GDS cell with the kit's layer colours (run with $PYTHON_EXE,
which has the klayout module)."""

import argparse
import os

import klayout.db as db
import klayout.lay as lay


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("gds")
    parser.add_argument("png")
    parser.add_argument("--width", type=int, default=1600)
    args = parser.parse_args()

    properties = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"),
                              "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")
    layout = db.Layout()
    layout.read(args.gds)
    box = layout.top_cell().dbbox()
    height = max(200, int(args.width * box.height() / box.width()) + 40)

    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.load_layout(args.gds, True)
    view.load_layer_props(properties)
    view.max_hier()
    view.zoom_fit()
    view.save_image(args.png, args.width, height)
    print(f"wrote {args.png} ({args.width} x {height})")


if __name__ == "__main__":
    main()
