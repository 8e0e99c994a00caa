# ------------------------------------------------------------------------------
# plot.py   PNG of a drawn layout
# ------------------------------------------------------------------------------

import argparse
import os
import sys
from pathlib import Path

import klayout.lay as lay


def main(argv=None):
    parser = argparse.ArgumentParser(description="Write a PNG of a GDS with the kit's layer colours.")
    parser.add_argument("gds")
    parser.add_argument("png")
    parser.add_argument("--width", type=int, default=900)
    parser.add_argument("--height", type=int, default=600)
    arguments = parser.parse_args(argv)

    gds = Path(arguments.gds)
    if not gds.is_file():
        print(f"error: {gds}: no such file", file=sys.stderr)
        return 1
    colours = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2" / "libs.tech" / "klayout" / "tech" / "sg13g2.lyp"

    view = lay.LayoutView()
    view.load_layout(str(gds))
    view.load_layer_props(str(colours))
    view.max_hier()
    view.zoom_fit()
    view.save_image(arguments.png, arguments.width, arguments.height)
    return 0


if __name__ == "__main__":
    sys.exit(main())
