#!/usr/bin/env python3
"""PNG of a drawn block from its GDS, in the kit's layer colours (run with $PYTHON_EXE, which has klayout)."""

import argparse
import os
import sys
from pathlib import Path

import klayout.lay as lay

LAYER_PROPERTIES = Path("sky130A/libs.tech/klayout/tech/sky130A.lyp")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("gds")
    parser.add_argument("png")
    parser.add_argument("--size", type=int, default=600, help="pixels along the longer side")
    args = parser.parse_args()

    properties = Path(os.environ.get("PDK_ROOT", "/nonexistent")) / LAYER_PROPERTIES
    if not properties.is_file():
        raise SystemExit(f"{properties} is missing: set PDK_ROOT")
    if not Path(args.gds).is_file():
        raise SystemExit(f"{args.gds} is missing: run 'make layout' first")

    view = lay.LayoutView()
    view.load_layout(args.gds)
    view.load_layer_props(str(properties))
    view.max_hier()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    view.zoom_fit()

    box = view.cellview(0).layout().top_cell().dbbox()
    if box.empty():
        raise SystemExit(f"{args.gds}: the top cell is empty")
    scale = args.size / max(box.width(), box.height())
    view.save_image(args.png, max(100, round(box.width() * scale)), max(100, round(box.height() * scale)))
    print(f"{args.png}: {box.width():.1f} x {box.height():.1f} um")
    return 0


if __name__ == "__main__":
    sys.exit(main())
