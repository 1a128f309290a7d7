#!/usr/bin/env python3
"""Picture of a GDS layout for the documentation, drawn by KLayout."""

import os
import sys
from pathlib import Path

import klayout.lay as lay


def main(argv):
    if len(argv) != 3:
        print("usage: layout_png.py LAYOUT.gds PICTURE.png", file=sys.stderr)
        return 2
    gds, png = Path(argv[1]), Path(argv[2])
    if not gds.is_file():
        print(f"layout_png: {gds}: no such layout", file=sys.stderr)
        return 1

    # Use the kit's layer colours where the kit has them
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.load_layout(str(gds), 0)
    properties = Path(os.environ.get("PDK_ROOT", "/nonexistent")) / "sky130A/libs.tech/klayout/tech/sky130A.lyp"
    if properties.is_file():
        view.load_layer_props(str(properties))
    view.max_hier()
    view.zoom_fit()

    print(f"writing {png} from {gds}")
    view.save_image(str(png), 1000, 1000)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
