# ------------------------------------------------------------------------------
# nsd.py   nSD of the rhigh resistors in a Magic GDS
# ------------------------------------------------------------------------------

import argparse
import sys
from pathlib import Path

import klayout.db as db

RES = (128, 0)
PSD = (14, 0)
NSD = (7, 0)


def mark(layout):
    """Give every poly resistor of the layout an nSD equal to its pSD, which makes it rhigh.

    Magic writes rhigh without its nSD, so that read back it is an rppd. The
    kit's rhigh has nSD and pSD identical (Rhi.b). Only for a layout whose
    poly resistors are all rhigh. Returns the number of resistors marked.
    """
    top = layout.top_cell()
    found = {}
    for name, spec in (("res", RES), ("psd", PSD), ("nsd", NSD)):
        found[name] = db.Region(top.begin_shapes_rec(layout.layer(*spec)))
    implants = found["psd"].merged().interacting(found["res"]).not_interacting(found["nsd"])
    top.shapes(layout.layer(*NSD)).insert(implants)
    return implants.count()


def main(argv=None):
    parser = argparse.ArgumentParser(description="Add nSD to the rhigh resistors of a GDS, in place.")
    parser.add_argument("gds")
    arguments = parser.parse_args(argv)
    path = Path(arguments.gds)
    if not path.is_file():
        print(f"error: {path}: no such file", file=sys.stderr)
        return 1
    layout = db.Layout()
    layout.read(str(path))
    count = mark(layout)
    layout.write(str(path))
    print(f"{path}: nSD over {count} rhigh resistors")
    return 0


if __name__ == "__main__":
    sys.exit(main())
