# ------------------------------------------------------------------------
# test_guard.py  tests of the guard ring generator
# ------------------------------------------------------------------------
import math
import types

import klayout.db as kdb
import pytest

from nilgiri import guard, tech
from nilgiri.cell import LayoutError, new_cell, new_layout

KINDS = ("ptap", "ntap")
BOX = kdb.DBox(1.0, -0.5, 4.0, 1.5)


def ring_cell(kind, box, name="ring"):
    cell = new_cell(new_layout(), name)
    outer = guard.draw(cell, kind, box)
    return cell, outer


def merged(cell, spec):
    return kdb.Region(cell.cell.begin_shapes_rec(cell.layer(spec))).merged()


def to_region(cell, box):
    return kdb.Region(box.to_itype(cell.layout.dbu))


# ------------------------------------------------------------------------
# Ring shape
# ------------------------------------------------------------------------
@pytest.mark.parametrize("spec", [tech.TAP, tech.LI, tech.MET1], ids=["tap", "li", "met1"])
@pytest.mark.parametrize("kind", KINDS)
def test_layer_is_one_closed_ring(kind, spec):
    cell, _ = ring_cell(kind, BOX)
    region = merged(cell, spec)

    assert region.count() == 1
    ring = next(region.each())
    assert ring.holes() == 1
    hole = kdb.Region(kdb.Polygon(list(ring.each_point_hole(0))))
    assert (to_region(cell, BOX) - hole).is_empty()


@pytest.mark.parametrize("kind", KINDS)
def test_outer_box_is_the_tap_extent(kind):
    cell, outer = ring_cell(kind, BOX)
    drawn = merged(cell, tech.TAP).bbox().to_dtype(cell.layout.dbu)
    assert tuple(outer) == pytest.approx((drawn.left, drawn.bottom, drawn.right, drawn.top))


@pytest.mark.parametrize("kind", KINDS)
def test_closed_rings_finds_the_ring(kind):
    cell, _ = ring_cell(kind, BOX)
    assert len(guard.closed_rings(cell, tech.TAP)) == 1


def test_closed_rings_ignores_an_open_ring():
    cell = new_cell(new_layout(), "open")
    cell.rect(tech.TAP, 0, 0, 3, 0.41)
    cell.rect(tech.TAP, 0, 0, 0.41, 3)
    cell.rect(tech.TAP, 2.59, 0, 3, 3)
    assert guard.closed_rings(cell, tech.TAP) == []


def test_ntap_well_covers_ring_and_inside():
    cell, _ = ring_cell("ntap", BOX)
    ring = next(merged(cell, tech.TAP).each())
    filled = kdb.Region(kdb.Polygon(list(ring.each_point_hull())))
    assert (filled - merged(cell, tech.NWELL)).is_empty()


def test_ptap_ring_has_no_well():
    cell, _ = ring_cell("ptap", BOX)
    assert merged(cell, tech.NWELL).is_empty()


def test_ring_around_the_largest_box():
    cell, _ = ring_cell("ptap", kdb.DBox(0, 0, guard.MAX_SIDE, 1.0))
    assert next(merged(cell, tech.TAP).each()).holes() == 1


# ------------------------------------------------------------------------
# Refused boxes and kinds
# ------------------------------------------------------------------------


def corners(left, bottom, right, top):
    return types.SimpleNamespace(left=left, bottom=bottom, right=right, top=top)


@pytest.mark.parametrize("box", [
    kdb.DBox(),
    kdb.DBox(0, 0, 0, 1),
    kdb.DBox(0, 0, 1, 0),
    corners(1.0, 0.0, 0.0, 1.0),
    corners(0.0, 1.0, 1.0, 0.0),
    corners(math.nan, 0.0, 1.0, 1.0),
    corners(0.0, 0.0, math.inf, 1.0),
    corners("0", 0.0, 1.0, 1.0),
    (0.0, 0.0, 1.0, 1.0),
    "box",
    None,
    kdb.DBox(0, 0, guard.MAX_SIDE + 0.005, 1.0),
    kdb.DBox(0, 0, 1.0, guard.MAX_SIDE + 0.005),
], ids=["default", "no_width", "no_height", "inverted_x", "inverted_y", "nan", "inf",
        "string_corner", "tuple", "string", "none", "too_wide", "too_tall"])
@pytest.mark.parametrize("kind", KINDS)
def test_box_it_cannot_enclose_fails(kind, box):
    with pytest.raises(LayoutError):
        ring_cell(kind, box)


@pytest.mark.parametrize("kind", ["nokind", "PTAP", "nwell", None, ""])
def test_bad_kind_fails(kind):
    with pytest.raises(LayoutError):
        ring_cell(kind, BOX)
