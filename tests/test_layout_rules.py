# ------------------------------------------------------------------------------
# test_layout_rules.py   substrate-tie distance and wide-line spacing
# ------------------------------------------------------------------------------

import re
import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from reufold import layout_rules as rules  # noqa: E402
from reufold.layout_rules import LayoutError, check  # noqa: E402


# ------------------------------------------------------------------------------
# Drawing
# ------------------------------------------------------------------------------
def draw(path, shapes, tops=1):
    """Write a GDS of boxes given as (layer, left, bottom, right, top) in um."""
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell("case")
    for layer, left, bottom, right, top in shapes:
        index = layout.layer(*layer)
        cell.shapes(index).insert(db.DBox(left, bottom, right, top))
    for extra in range(1, tops):
        layout.create_cell(f"other{extra}")
    layout.write(str(path))
    return path


def n_plus(left, bottom, size=2.0):
    return [(rules.ACTIV, left, bottom, left + size, bottom + size)]


def tie(left, bottom, size=1.0, contact=True):
    shapes = [(rules.ACTIV, left, bottom, left + size, bottom + size),
              (rules.PSD, left - 0.2, bottom - 0.2, left + size + 0.2, bottom + size + 0.2)]
    if contact:
        middle = size / 2
        shapes.append((rules.CONT, left + middle - 0.08, bottom + middle - 0.08,
                       left + middle + 0.08, bottom + middle + 0.08))
    return shapes


def named(found, rule):
    return [violation for violation in found if violation.rule == rule]


# ------------------------------------------------------------------------------
# LU.b
# ------------------------------------------------------------------------------
def test_tie_within_reach_passes(tmp_path):
    # 15 um from the N+ area's far edge, 2 um wide, so its far side is 17 um away
    gds = draw(tmp_path / "near.gds", n_plus(0, 0) + tie(17, 0.5))
    assert named(check(gds), "LU.b") == []


def test_tie_out_of_reach_fails(tmp_path):
    gds = draw(tmp_path / "far.gds", n_plus(0, 0) + tie(23, 0.5))
    found = named(check(gds), "LU.b")
    assert len(found) == 1
    left, bottom, right, top = found[0].box
    assert left == pytest.approx(0) and right <= 3.0


def test_tie_reach_is_a_circle(tmp_path):
    # The tie corner sits 14.5 um right of and 14.5 um above the far N+
    # corner, 20.5 um away. A square sizing of the tie would reach it. At
    # 13.8 um each way it is 19.5 um away.
    gds = draw(tmp_path / "diagonal.gds", n_plus(0, 0) + tie(14.5, 14.5))
    assert len(named(check(gds), "LU.b")) == 1
    gds = draw(tmp_path / "diagonal_near.gds", n_plus(0, 0) + tie(13.8, 13.8))
    assert named(check(gds), "LU.b") == []


def test_tie_without_contact_ties_nothing(tmp_path):
    gds = draw(tmp_path / "open.gds", n_plus(0, 0) + tie(5, 0.5, contact=False))
    assert len(named(check(gds), "LU.b")) == 1


def test_n_plus_in_well_needs_no_tie(tmp_path):
    shapes = n_plus(0, 0) + [(rules.NWELL, -1, -1, 3, 3)]
    gds = draw(tmp_path / "well.gds", shapes)
    assert named(check(gds), "LU.b") == []


def test_tie_inside_well_does_not_count(tmp_path):
    shapes = n_plus(0, 0) + tie(5, 0.5) + [(rules.NWELL, 4, -1, 7, 3)]
    gds = draw(tmp_path / "tie_in_well.gds", shapes)
    assert len(named(check(gds), "LU.b")) == 1


# ------------------------------------------------------------------------------
# Space beside a wide line
# ------------------------------------------------------------------------------
def pair(layer, width, space, run, neighbour=0.2):
    """A wide line and a narrow neighbour beside it over a parallel run."""
    return [(layer, 0, 0, run, width),
            (layer, 0, width + space, run, width + space + neighbour)]


@pytest.mark.parametrize("rule, layer, width, space, run, fails", [
    ("M1.e", rules.METAL1, 0.50, 0.21, 5.0, True),
    ("M1.e", rules.METAL1, 0.50, 0.23, 5.0, False),
    ("M1.e", rules.METAL1, 0.29, 0.19, 5.0, False),
    ("M1.e", rules.METAL1, 0.50, 0.21, 0.9, False),
    ("M2.e", rules.METAL2, 0.40, 0.23, 2.0, True),
    ("M2.e", rules.METAL2, 0.40, 0.25, 2.0, False),
    ("M2.e", rules.METAL2, 0.38, 0.23, 2.0, False),
    ("M3.e", rules.METAL3, 0.40, 0.23, 2.0, True),
    ("M4.e", rules.METAL4, 0.40, 0.23, 2.0, True),
    ("M5.e", rules.METAL5, 0.40, 0.23, 2.0, True),
    ("M5.e", rules.METAL5, 0.40, 0.25, 2.0, False),
    ("M2.f", rules.METAL2, 12.0, 0.50, 12.0, True),
    ("M2.f", rules.METAL2, 12.0, 0.61, 12.0, False),
    ("M2.f", rules.METAL2, 12.0, 0.50, 9.0, False),
    ("M1.f", rules.METAL1, 12.0, 0.50, 12.0, True),
    ("TM2.bR", rules.TOPMETAL2, 6.0, 4.9, 60.0, True),
    ("TM2.bR", rules.TOPMETAL2, 6.0, 5.1, 60.0, False),
    ("TM2.bR", rules.TOPMETAL2, 6.0, 4.9, 45.0, False),
    ("TM2.bR", rules.TOPMETAL2, 4.9, 4.0, 60.0, False),
])
def test_wide_space(tmp_path, rule, layer, width, space, run, fails):
    gds = draw(tmp_path / "wide.gds", pair(layer, width, space, run))
    found = named(check(gds), rule)
    assert len(found) == (1 if fails else 0), [violation.box for violation in found]


def test_wide_space_notch_in_one_polygon(tmp_path):
    # a wide line with a narrow arm folded back beside it, 0.2 um away
    shapes = [(rules.METAL1, 0, 0, 5, 0.5), (rules.METAL1, 4.8, 0.5, 5, 0.9),
              (rules.METAL1, 0, 0.7, 5, 0.9)]
    gds = draw(tmp_path / "notch.gds", shapes)
    assert len(named(check(gds), "M1.e")) == 1


# ------------------------------------------------------------------------------
# Command line and bad inputs
# ------------------------------------------------------------------------------
def run_cli(*arguments):
    return subprocess.run([sys.executable, "-m", "reufold.layout_rules", *map(str, arguments)],
                          cwd=ROOT, capture_output=True, text=True, timeout=60)


def test_cli_counts(tmp_path):
    shapes = n_plus(0, 0) + tie(23, 0.5) + pair(rules.METAL2, 0.4, 0.23, 2.0)
    completed = run_cli(draw(tmp_path / "both.gds", shapes))
    assert completed.returncode == 0, completed.stderr
    figures = dict(re.findall(r"^(\w+) = (\S+)$", completed.stdout, re.MULTILINE))
    assert figures == {"tie_reach_violations": "1", "wide_space_violations": "1"}


def test_missing_file_fails(tmp_path):
    with pytest.raises(LayoutError, match="no such file"):
        check(tmp_path / "none.gds")
    completed = run_cli(tmp_path / "none.gds")
    assert completed.returncode != 0
    assert "violations" not in completed.stdout


def test_garbled_file_fails(tmp_path):
    garbled = tmp_path / "garbled.gds"
    garbled.write_bytes(b"\x00\x06\x00\x02\x02\x58" + b"not a stream" * 4)
    with pytest.raises(LayoutError, match="cannot be read"):
        check(garbled)


def test_several_top_cells_need_a_name(tmp_path):
    gds = draw(tmp_path / "two.gds", n_plus(0, 0) + tie(5, 0.5), tops=2)
    with pytest.raises(LayoutError, match="2 top cells"):
        check(gds)
    assert check(gds, cell="case") == []
    with pytest.raises(LayoutError, match="no cell"):
        check(gds, cell="nokit")


# ------------------------------------------------------------------------------
# The drawn core
# ------------------------------------------------------------------------------
def test_drawn_core_keeps_both_rules():
    gds = ROOT / "build" / "layout" / "core.gds"
    assert gds.is_file(), "build/layout/core.gds is missing, run make layout"
    found = check(gds)
    assert [(violation.rule, violation.box) for violation in found] == []
