# ------------------------------------------------------------------------
# test_caparray.py  common-centroid capacitor array
# ------------------------------------------------------------------------
import math
import re

import klayout.db as kdb
import pytest

from nilgiri import caparray, tech
from nilgiri.cell import LayoutError


@pytest.fixture(scope="module")
def array5():
    return caparray.array(1.6, 1.6, bits=5, name="array5")


def unit_places(cell):
    """(row, col, kind) of every unit instance, from the layout."""
    pitch_x, pitch_y = cell.params["pitch"]
    places = []
    for instance in cell.cell.each_inst():
        match = re.fullmatch(r".*_unit_(b\d+|spare|dummy)", instance.cell.name)
        if not match:
            continue
        disp = instance.dcplx_trans.disp
        places.append((round(disp.y / pitch_y), round(disp.x / pitch_x), match.group(1)))
    return places


# ------------------------------------------------------------------------
# Placement
# ------------------------------------------------------------------------
def test_units_per_bit():
    counts = caparray.units_per_bit(caparray.placement(5))
    assert [counts[bit] for bit in range(5)] == [1, 2, 4, 8, 16]
    assert counts[caparray.SPARE] == 1
    assert counts[caparray.DUMMY] == 28


@pytest.mark.parametrize("bits", [2, 3, 4, 5, 6])
def test_every_centroid_within_a_pitch(bits):
    grid = caparray.placement(bits)
    for bit in range(bits):
        col, row = caparray.centroid(grid, bit)
        assert math.hypot(col, row) < 1.0, (bit, col, row)


@pytest.mark.parametrize("bits", [2, 5, 6])
def test_dummy_ring_complete(bits):
    grid = caparray.placement(bits)
    rows, cols = len(grid), len(grid[0])
    ring = [(r, c) for r in range(rows) for c in range(cols)
            if r in (0, rows - 1) or c in (0, cols - 1)]
    assert all(grid[r][c] == caparray.DUMMY for r, c in ring)
    inside = [grid[r][c] for r in range(1, rows - 1) for c in range(1, cols - 1)]
    assert caparray.DUMMY not in inside


def test_msb_units_share_no_edge():
    grid = caparray.placement(5)
    for r, line in enumerate(grid):
        for c, label in enumerate(line):
            if label == 4:
                assert grid[r][c + 1] != 4 and grid[r + 1][c] != 4


def test_centroid_picks_the_bit_asked_for():
    grid = [[caparray.DUMMY, 0, 1], [caparray.DUMMY, caparray.DUMMY, 1]]
    assert caparray.centroid(grid, 0) == (0.0, -0.5)
    assert caparray.centroid(grid, 1) == (1.0, 0.0)


@pytest.mark.parametrize("bits", [0, 1, 7, 2.5, "5", True, None])
def test_bad_bit_count_fails(bits):
    with pytest.raises(LayoutError, match="bit count"):
        caparray.placement(bits)


def test_missing_bit_has_no_centroid():
    with pytest.raises(LayoutError, match="bit 3 has no units"):
        caparray.centroid(caparray.placement(2), 3)


# ------------------------------------------------------------------------
# Layout
# ------------------------------------------------------------------------
def test_layout_places_the_grid(array5):
    grid = array5.params["grid"]
    found = {(r, c): kind for r, c, kind in unit_places(array5)}
    assert len(found) == len(grid) * len(grid[0])
    for r, line in enumerate(grid):
        for c, label in enumerate(line):
            expected = f"b{label}" if isinstance(label, int) else label
            assert found[(r, c)] == expected


def test_layout_dummy_ring_complete(array5):
    rows, cols = len(array5.params["grid"]), len(array5.params["grid"][0])
    dummies = {(r, c) for r, c, kind in unit_places(array5) if kind == "dummy"}
    ring = {(r, c) for r in range(rows) for c in range(cols)
            if r in (0, rows - 1) or c in (0, cols - 1)}
    assert dummies == ring


def test_ports_and_labels(array5):
    assert array5.ports == ["TOP", "C[4]", "C[3]", "C[2]", "C[1]", "C[0]", "VSS"]
    texts = set()
    for spec in (tech.MET1_LABEL, tech.MET2_LABEL):
        for shape in array5.cell.shapes(array5.layer(spec)).each():
            texts.add(shape.text.string)
    assert texts == set(array5.ports)


def test_netlist_counts(array5):
    lines = array5.devices
    mims = [line for line in lines if "cap_mim_m3_1" in line]
    fets = [line for line in lines if "nfet_01v8_lvt" in line]
    assert len(mims) == 60 and len(fets) == 60
    gates = [line.split()[2] for line in fets]
    for bit in range(5):
        assert gates.count(f"C[{bit}]") == 2 ** bit
    assert sum(1 for line in mims if line.split()[1:3] == ["TOP", "VSS"]) == 0
    assert sum(1 for line in mims if line.split()[1:3] == ["VSS", "VSS"]) == 28


def test_units_are_identical_but_for_the_gate_via(array5):
    """Every switched unit draws the same metal apart from its bit's via1."""
    layout = array5.layout
    units = [cell for cell in layout.each_cell() if re.fullmatch(r"array5_unit_b\d", cell.name)]
    assert len(units) == 5

    def region(cell, spec):
        found = kdb.Region(cell.begin_shapes_rec(layout.layer(*spec)))
        found.merge()
        return found

    cuts = [region(cell, tech.VIA1) for cell in units]
    common = cuts[0].dup()
    for found in cuts[1:]:
        common &= found
    gate_x = []
    for found in cuts:
        own = found - common
        assert own.count() == 1
        gate_x.append(own.bbox().center().x)
        pad = own.sized(round(0.085 / tech.DBU))
        for spec in (tech.MET1, tech.MET3, tech.MET4):
            assert (region(units[0], spec) ^ region(units[len(gate_x) - 1], spec)).is_empty()
        met2 = region(units[len(gate_x) - 1], tech.MET2) - pad
        first = region(units[0], tech.MET2) - (cuts[0] - common).sized(round(0.085 / tech.DBU))
        assert (met2 ^ first).is_empty()
    assert len(set(gate_x)) == 5


def test_too_small_unit_pitch_fails():
    with pytest.raises(LayoutError, match="too small"):
        caparray.array(1.6, 1.6, switch_w=4.2, bits=2, name="tall_switch")
