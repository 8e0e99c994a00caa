# ------------------------------------------------------------------------------
# layout_rules.py   substrate-tie distance and wide-line spacing
# ------------------------------------------------------------------------------

import argparse
import math
import sys
from dataclasses import dataclass
from pathlib import Path

import klayout.db as db

# ------------------------------------------------------------------------------
# Layers (GDS layer, datatype)
# ------------------------------------------------------------------------------
ACTIV     = (1, 0)
CONT      = (6, 0)
PSD       = (14, 0)
NWELL     = (31, 0)
METAL1    = (8, 0)
METAL2    = (10, 0)
METAL3    = (30, 0)
METAL4    = (50, 0)
METAL5    = (67, 0)
TOPMETAL2 = (134, 0)

# ------------------------------------------------------------------------------
# Rules, um
# ------------------------------------------------------------------------------
TIE_REACH  = 20.0
DISK_SIDES = 64


@dataclass(frozen=True)
class WideRule:
    name:  str
    layer: tuple
    width: float    # a line wider than this
    run:   float    # over a parallel run longer than this
    space: float    # keeps at least this much space


WIDE_RULES = [
    WideRule("M1.e",  METAL1,    0.30,  1.0, 0.22),
    WideRule("M1.f",  METAL1,    10.0, 10.0, 0.60),
    WideRule("M2.e",  METAL2,    0.39,  1.0, 0.24),
    WideRule("M2.f",  METAL2,    10.0, 10.0, 0.60),
    WideRule("M3.e",  METAL3,    0.39,  1.0, 0.24),
    WideRule("M3.f",  METAL3,    10.0, 10.0, 0.60),
    WideRule("M4.e",  METAL4,    0.39,  1.0, 0.24),
    WideRule("M4.f",  METAL4,    10.0, 10.0, 0.60),
    WideRule("M5.e",  METAL5,    0.39,  1.0, 0.24),
    WideRule("M5.f",  METAL5,    10.0, 10.0, 0.60),
    WideRule("TM2.bR", TOPMETAL2, 5.0, 50.0, 5.00),
]

# A hair over a limit, so that "wider than" and "longer than" stay strict.
HAIR = 0.001


class LayoutError(ValueError):
    """A layout that cannot be measured."""


@dataclass
class Violation:
    rule:  str
    box:   tuple    # left, bottom, right, top in um
    about: str


# ------------------------------------------------------------------------------
# Reading
# ------------------------------------------------------------------------------
def load(path, cell=None):
    path = Path(path)
    if not path.is_file():
        raise LayoutError(f"{path}: no such file")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise LayoutError(f"{path}: cannot be read ({error})") from None
    if cell is None:
        tops = layout.top_cells()
        if len(tops) != 1:
            names = ", ".join(top.name for top in tops) or "none"
            raise LayoutError(f"{path}: {len(tops)} top cells ({names}), name one with --cell")
        top = tops[0]
    else:
        top = layout.cell(cell)
        if top is None:
            raise LayoutError(f"{path}: no cell {cell!r}")
    return layout, top


def region(layout, top, layer):
    index = layout.find_layer(*layer)
    if index is None:
        return db.Region()
    merged = db.Region(top.begin_shapes_rec(index))
    merged.merge()
    return merged


def _box(layout, box):
    unit = layout.dbu
    return (box.left * unit, box.bottom * unit, box.right * unit, box.top * unit)


# ------------------------------------------------------------------------------
# LU.b: every part of N+ Activ outside a well within reach of a substrate tie
# ------------------------------------------------------------------------------
def substrate_ties(layout, top):
    activ = region(layout, top, ACTIV)
    outside_well = activ - region(layout, top, NWELL)
    tie = outside_well & region(layout, top, PSD)
    # a tie without a contact ties nothing
    return tie.interacting(region(layout, top, CONT))


def check_tie_reach(layout, top, reach=TIE_REACH):
    activ = region(layout, top, ACTIV)
    n_plus = (activ - region(layout, top, NWELL)) - region(layout, top, PSD)
    if n_plus.is_empty():
        return []

    # Each tie is grown by a 64-sided polygon inscribed in the circle of the
    # reach. Plain sizing grows a square corner to 1.41 times the reach, and
    # the inscribed polygon falls short of the circle by 0.12% at most, so
    # the check errs on the strict side.
    radius = reach / layout.dbu
    disk = db.Polygon([db.Point(int(radius * math.cos(2 * math.pi * k / DISK_SIDES)),
                                int(radius * math.sin(2 * math.pi * k / DISK_SIDES)))
                       for k in range(DISK_SIDES)])
    covered = substrate_ties(layout, top).minkowski_sum(disk)
    far = n_plus - covered
    return [Violation("LU.b", _box(layout, piece.bbox()),
                      f"N+ Activ more than {reach:g} um from a substrate tie")
            for piece in far.each()]


# ------------------------------------------------------------------------------
# Space beside a wide line
# ------------------------------------------------------------------------------
def wide_part(metal, width, dbu):
    """The parts of metal wider than width, by opening with half of it."""
    half = int(round((width + HAIR) / 2 / dbu))
    return metal.sized(-half).sized(half) & metal


def check_wide_space(layout, top, rule):
    metal = region(layout, top, rule.layer)
    if metal.is_empty():
        return []
    dbu = layout.dbu
    wide = wide_part(metal, rule.width, dbu)
    if wide.is_empty():
        return []

    # Space from the wide part to every other piece of metal, and to the
    # same polygon's own narrow arms (a notch), with a projected run over
    # the limit.
    space = int(round(rule.space / dbu))
    run = int(round((rule.run + HAIR) / dbu))
    pairs = metal.space_check(space, False, db.Metrics.Projection, None, run, None)
    wide_edges = wide.edges()
    found = []
    for pair in pairs.each():
        first = db.Edges(pair.first) & wide_edges
        second = db.Edges(pair.second) & wide_edges
        if first.is_empty() and second.is_empty():
            continue
        found.append(Violation(rule.name, _box(layout, pair.bbox()),
                               f"space under {rule.space:g} um beside a line wider than "
                               f"{rule.width:g} um over a run above {rule.run:g} um"))
    return found


# ------------------------------------------------------------------------------
# All rules
# ------------------------------------------------------------------------------
def check(path, cell=None):
    layout, top = load(path, cell)
    found = check_tie_reach(layout, top)
    for rule in WIDE_RULES:
        found += check_wide_space(layout, top, rule)
    return found


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m reufold.layout_rules",
                                     description="Substrate-tie distance and wide-line spacing of a GDS.")
    parser.add_argument("gds")
    parser.add_argument("--cell", help="top cell, where the file has several")
    arguments = parser.parse_args(argv)

    try:
        found = check(arguments.gds, arguments.cell)
    except LayoutError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    for violation in found:
        left, bottom, right, top = violation.box
        print(f"{violation.rule}: ({left:.3f}, {bottom:.3f}) to ({right:.3f}, {top:.3f}) um, {violation.about}")
    tie = sum(violation.rule == "LU.b" for violation in found)
    print(f"tie_reach_violations = {tie}")
    print(f"wide_space_violations = {len(found) - tie}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
