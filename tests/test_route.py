# ------------------------------------------------------------------------
# test_route.py  tests of the met1 and met2 router
# ------------------------------------------------------------------------
import pathlib
import random
import sys
import time

import klayout.db as kdb
import pytest

from nilgiri import route, tech
from nilgiri.cell import new_cell, new_layout

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "blocks" / "primitives"))
import routed  # noqa: E402

METAL = (tech.MET1, tech.MET2)
AREA = kdb.DBox(0, 0, 12, 12)


# ------------------------------------------------------------------------
# Layout check of routed cells
# ------------------------------------------------------------------------
def _flat(cell, spec):
    return kdb.Region(cell.cell.begin_shapes_rec(cell.layer(spec))).merged()


def _units(value):
    return int(round(value / tech.DBU))


class Pieces:
    """Merged met1 and met2 polygons of a cell, joined through via1 cuts."""

    def __init__(self, cell):
        self.polygons = {spec: list(_flat(cell, spec).each()) for spec in METAL}
        self.cuts = list(_flat(cell, tech.VIA1).each())
        self.parent = {(spec, index): (spec, index)
                       for spec in METAL for index in range(len(self.polygons[spec]))}
        for cut in self.cuts:
            centre = cut.bbox().center()
            found = [self.find_at(spec, centre) for spec in METAL]
            if None not in found:
                self.join(*found)

    def find_at(self, spec, point):
        for index, polygon in enumerate(self.polygons[spec]):
            if polygon.bbox().contains(point) and polygon.inside(point):
                return (spec, index)
        return None

    def root(self, key):
        while self.parent[key] != key:
            self.parent[key] = self.parent[self.parent[key]]
            key = self.parent[key]
        return key

    def join(self, first, second):
        self.parent[self.root(first)] = self.root(second)

    def of_terminal(self, terminal):
        layer, box = terminal
        key = self.find_at(layer, box.center().to_itype(tech.DBU))
        return None if key is None else self.root(key)

    def region(self, root, spec):
        region = kdb.Region()
        for index, polygon in enumerate(self.polygons[spec]):
            if self.root((spec, index)) == root:
                region.insert(polygon)
        return region


def problems(cell, nets):
    """Every fault found in the routed cell, as text; empty when it is clean."""
    found = []
    pieces = Pieces(cell)

    # one piece a net, a different piece for each net
    roots = {}
    for name, terminals in nets.items():
        owned = {pieces.of_terminal(terminal) for terminal in terminals}
        if len(owned) != 1 or None in owned:
            found.append(f"net {name} is in {len(owned)} pieces")
        roots[name] = owned
    names = list(nets)
    for index, first in enumerate(names):
        for second in names[index + 1:]:
            if roots[first] & roots[second]:
                found.append(f"nets {first} and {second} are shorted")

    # net to net spacing
    for index, first in enumerate(names):
        for second in names[index + 1:]:
            if len(roots[first]) != 1 or len(roots[second]) != 1:
                continue
            for spec, space in ((tech.MET1, tech.MET1_SPACE), (tech.MET2, tech.MET2_SPACE)):
                a = pieces.region(next(iter(roots[first])), spec)
                b = pieces.region(next(iter(roots[second])), spec)
                if a.separation_check(b, _units(space)).count() or not (a & b).is_empty():
                    found.append(f"nets {first} and {second} closer than {space} um on {spec}")

    # width, space, notch, area and holes on each layer
    for spec, width, space, area, hole in (
            (tech.MET1, tech.MET1_WIDTH, tech.MET1_SPACE, tech.MET1_AREA, tech.MET1_HOLE_AREA),
            (tech.MET2, tech.MET2_WIDTH, tech.MET2_SPACE, tech.MET2_AREA, tech.MET2_HOLE_AREA)):
        metal = _flat(cell, spec)
        for kind, count in (("width", metal.width_check(_units(width)).count()),
                            ("space", metal.space_check(_units(space)).count())):
            if count:
                found.append(f"{count} {kind} errors on {spec}")
        for polygon in metal.each():
            if polygon.area() < area / tech.DBU ** 2 - 1e-6:
                found.append(f"{spec} piece at {polygon.bbox()} under {area} um2")
            for index in range(polygon.holes()):
                inner = kdb.Polygon(list(polygon.each_point_hole(index)))
                if inner.area() < hole / tech.DBU ** 2:
                    found.append(f"{spec} piece at {polygon.bbox()} has a hole under {hole} um2")

    # cuts: spacing and enclosure
    cuts = _flat(cell, tech.VIA1)
    if cuts.space_check(_units(tech.VIA1_SPACE)).count():
        found.append("via1 closer than via.2")
    for spec, side, end in ((tech.MET1, tech.MET1_ENCLOSE_VIA1, tech.MET1_ENCLOSE_VIA1_END),
                            (tech.MET2, tech.MET2_ENCLOSE_VIA1, tech.MET2_ENCLOSE_VIA1_END)):
        metal = _flat(cell, spec)
        for cut in cuts.each():
            box = cut.bbox()
            across = (kdb.Region(box.enlarged(_units(end), _units(side))) - metal).is_empty()
            upright = (kdb.Region(box.enlarged(_units(side), _units(end))) - metal).is_empty()
            if not (across or upright):
                found.append(f"via1 at {box.center()} poorly enclosed on {spec}")
    return found


# ------------------------------------------------------------------------
# Test cells
# ------------------------------------------------------------------------
def blank(name="routed"):
    return new_cell(new_layout(), name)


def pad(cell, x, y, width=0.8, height=0.3, spec=tech.MET1):
    return route.Terminal(spec, cell.rect(spec, x, y, x + width, y + height))


def wall(cell, x0, y0, x1, y1, specs=METAL):
    for spec in specs:
        cell.rect(spec, x0, y0, x1, y1)


def shape_count(cell):
    return sum(cell.cell.shapes(cell.layer(spec)).size() for spec in METAL + (tech.VIA1,))


def route_clean(cell, nets, area=AREA):
    results = route.route(cell, nets, area)
    assert list(results) == list(nets)
    assert problems(cell, nets) == []
    return results


# ------------------------------------------------------------------------
# Routed cases
# ------------------------------------------------------------------------
def test_straight_two_pin_net():
    cell = blank()
    nets = {"A": [pad(cell, 1, 5.9), pad(cell, 9, 5.9)]}
    result = route_clean(cell, nets)["A"]
    assert result.joined == [0, 1]
    assert result.boxes[tech.MET1] and len(result.vias) == len(result.boxes[tech.VIA1])


def test_l_shaped_net():
    cell = blank()
    nets = {"A": [pad(cell, 1, 1), pad(cell, 9, 9, 0.4, 1.0, tech.MET2)]}
    result = route_clean(cell, nets)["A"]
    assert result.boxes[tech.MET1] and result.boxes[tech.MET2]


def test_two_nets_cross():
    cell = blank()
    nets = {"A": [pad(cell, 1, 1), pad(cell, 9, 9)],
            "B": [pad(cell, 1, 9), pad(cell, 9, 1)]}
    results = route_clean(cell, nets)
    for name in nets:
        drawn = kdb.Region()
        for box in results[name].boxes[tech.MET1] + results[name].boxes[tech.MET2]:
            drawn.insert(box.to_itype(tech.DBU))
        assert drawn.bbox().width() > _units(6) and drawn.bbox().height() > _units(6)


def test_three_pin_net():
    cell = blank()
    nets = {"A": [pad(cell, 1, 1), pad(cell, 9, 2), pad(cell, 5, 10, 0.4, 1.0, tech.MET2)],
            "B": [pad(cell, 2, 6), pad(cell, 9, 6)]}
    results = route_clean(cell, nets)
    assert sorted(results["A"].joined) == [0, 1, 2]


def test_long_and_short_met2_terminals():
    cell = blank()
    # 8 um of met2 along a track, and 0.3 um between two rows (5.2 and 5.6)
    long = pad(cell, 1.8, 2, 0.54, 8, tech.MET2)
    short = pad(cell, 7.8, 5.25, 0.6, 0.3, tech.MET2)
    nets = {"A": [long, short, pad(cell, 9, 10)]}
    assert sorted(route_clean(cell, nets)["A"].joined) == [0, 1, 2]


@pytest.mark.parametrize("order", ["near first", "far first"])
def test_nearest_terminal_is_joined_first(order):
    cell = blank()
    start, near, far = pad(cell, 1, 1), pad(cell, 3, 2), pad(cell, 9, 10)
    terminals = [start, near, far] if order == "near first" else [start, far, near]
    result = route_clean(cell, {"A": terminals})["A"]
    assert [terminals[index] for index in result.joined] == [start, near, far]


def test_pads_one_pitch_apart_are_kept_apart():
    cell = blank()
    # met1 pads 0.14 apart, centres one track pitch apart
    upper = pad(cell, 4, 6.0, 1.6, 0.26)
    lower = pad(cell, 4, 5.6, 1.6, 0.26)
    nets = {"UP": [lower, pad(cell, 9, 9)], "DOWN": [upper, pad(cell, 1, 1)]}
    route_clean(cell, nets)


def test_routing_is_repeatable():
    drawn = []
    for _ in range(2):
        cell = blank()
        nets = {"A": [pad(cell, 1, 1), pad(cell, 9, 9)], "B": [pad(cell, 1, 9), pad(cell, 9, 1)]}
        results = route.route(cell, nets, AREA)
        drawn.append({name: {spec: [str(box) for box in boxes] for spec, boxes in r.boxes.items()}
                      for name, r in results.items()})
    assert drawn[0] == drawn[1]


def test_pin_terminal_follows_placement():
    layout = new_layout()
    child = new_cell(layout, "child")
    child.pin("P", tech.MET1, child.rect(tech.MET1, 0, 0, 1, 0.3))
    top = new_cell(layout, "top")
    top.place(child, 2, 3)
    terminal = route.pin_terminal(top, child, "P")
    assert terminal.layer == tech.MET1
    assert terminal.box == kdb.DBox(2, 3, 3, 3.3)
    top.place(child, 6, 3)
    with pytest.raises(route.RouteError, match="placed 2 times"):
        route.pin_terminal(top, child, "P")


def test_failed_net_is_routed_first_on_the_retry(monkeypatch):
    cell = blank()
    # A one-track corridor through walls narrower than the 3 um of m1.3b, with
    # a long way round on the right only.
    wall(cell, 0, 2, 2.66, 10)
    wall(cell, 2.8, 2, 5.73, 10, (tech.MET2,))
    wall(cell, 2.8, 2, 5.70, 10, (tech.MET1,))
    wall(cell, 6.27, 2, 9.17, 10, (tech.MET2,))
    wall(cell, 6.30, 2, 9.17, 10, (tech.MET1,))
    wall(cell, 9.31, 2, 11.5, 10)
    nets = {"EARLY": [pad(cell, 5.6, 0.5), pad(cell, 5.6, 11.2)],
            "LATE": [pad(cell, 5.84, 4.0, 0.32, 0.3), pad(cell, 5.84, 8.0, 0.32, 0.3)]}
    orders = []
    run = route._Router.run
    monkeypatch.setattr(route._Router, "run", lambda self, order: orders.append(list(order))
                        or run(self, order))
    results = route_clean(cell, nets)
    assert orders == [["EARLY", "LATE"], ["LATE", "EARLY"]]
    assert max(box.right for box in results["EARLY"].boxes[tech.MET2]) > 11.5


# ------------------------------------------------------------------------
# Gap in a wall, at the limit and one grid step under it
# ------------------------------------------------------------------------
def walled(left_edge, right_edge):
    """A met1 pad inside a met1 and met2 ring whose met2 top has a gap over track x = 6.0."""
    cell = blank()
    wall(cell, 4, 4, 8, 4.4)
    wall(cell, 4, 4, 4.4, 8)
    wall(cell, 7.6, 4, 8, 8)
    wall(cell, 4, 7.6, 8, 8, (tech.MET1,))
    wall(cell, 4, 7.6, left_edge, 8, (tech.MET2,))
    wall(cell, right_edge, 7.6, 8, 8, (tech.MET2,))
    inside = pad(cell, 5.6, 5.9)
    outside = pad(cell, 5.6, 10.4)
    return cell, {"FREE": [pad(cell, 1, 1), pad(cell, 10, 1)], "WALLED": [inside, outside]}


def test_gap_at_the_limit_is_used():
    cell, nets = walled(5.73, 6.27)
    route_clean(cell, nets)


@pytest.mark.parametrize("edges", [(5.735, 6.27), (5.73, 6.265)], ids=["left", "right"])
def test_gap_one_step_too_narrow_is_refused(edges):
    cell, nets = walled(*edges)
    before = shape_count(cell)
    with pytest.raises(route.RouteError, match="'WALLED' cannot be routed"):
        route.route(cell, nets, AREA)
    assert shape_count(cell) == before


def test_walled_in_net_is_refused_and_nothing_is_drawn():
    cell = blank()
    wall(cell, 4, 4, 8, 4.4)
    wall(cell, 4, 7.6, 8, 8)
    wall(cell, 4, 4, 4.4, 8)
    wall(cell, 7.6, 4, 8, 8)
    nets = {"FREE": [pad(cell, 1, 1), pad(cell, 10, 1)],
            "WALLED": [pad(cell, 5.6, 5.9), pad(cell, 9, 10)]}
    before = shape_count(cell)
    with pytest.raises(route.RouteError, match="'WALLED' cannot be routed"):
        route.route(cell, nets, AREA)
    assert shape_count(cell) == before


# ------------------------------------------------------------------------
# Refused terminals and garbled input
# ------------------------------------------------------------------------
def test_terminal_without_access_is_refused():
    cell = blank()
    # 0.25 um of met1 cannot hold a 0.26 um via pad
    nets = {"A": [pad(cell, 1, 1), pad(cell, 9, 9, 1.0, 0.25)]}
    before = shape_count(cell)
    with pytest.raises(route.RouteError, match="net 'A' terminal 1 .* no legal access"):
        route.route(cell, nets, AREA)
    assert shape_count(cell) == before


def test_terminal_under_foreign_met2_has_no_access():
    cell = blank()
    blocked = pad(cell, 8, 8, 1.0, 0.3)
    cell.rect(tech.MET2, 7.5, 7, 9.5, 9.5)
    with pytest.raises(route.RouteError, match="net 'A' terminal 1 .* no legal access"):
        route.route(cell, {"A": [pad(cell, 1, 1), blocked]}, AREA)


def garbled_cases():
    cell = blank()
    good = pad(cell, 1, 1)
    other = pad(cell, 9, 9)
    bare = kdb.DBox(5, 5, 6, 5.3)
    return cell, {
        "wrong layer": {"A": [good, (tech.LI, other.box)]},
        "not a box": {"A": [good, (tech.MET1, (9, 9, 9.8, 9.3))]},
        "empty box": {"A": [good, (tech.MET1, kdb.DBox())]},
        "not a pair": {"A": [good, other.box]},
        "empty net": {"A": []},
        "one terminal": {"A": [good]},
        "not a list": {"A": "good"},
        "unnamed net": {"": [good, other]},
        "no metal under it": {"A": [good, (tech.MET1, bare)]},
        "shared metal": {"A": [good, other], "B": [other, pad(cell, 1, 9)]},
        "no nets": {},
        "not a mapping": [("A", [good, other])],
    }


@pytest.mark.parametrize("case", list(garbled_cases()[1]))
def test_garbled_input_fails(case):
    cell, cases = garbled_cases()
    before = shape_count(cell)
    with pytest.raises(route.RouteError):
        route.route(cell, cases[case], AREA)
    assert shape_count(cell) == before


def test_garbled_area_fails():
    cell = blank()
    nets = {"A": [pad(cell, 1, 1), pad(cell, 9, 9)]}
    for area in (kdb.DBox(), (0, 0, 12, 12), kdb.DBox(0, 0, 0.2, 12)):
        with pytest.raises(route.RouteError):
            route.route(cell, nets, area)


# ------------------------------------------------------------------------
# The layout check itself
# ------------------------------------------------------------------------
def two_bars(gap, spec=tech.MET1):
    cell = blank()
    first = pad(cell, 1, 1, 2, 0.3, spec)
    second = pad(cell, 1, 1.3 + gap, 2, 0.3, spec)
    return cell, {"A": [first], "B": [second]}


@pytest.mark.parametrize("spec", METAL)
def test_check_passes_nets_at_the_spacing(spec):
    assert problems(*two_bars(0.14, spec)) == []


@pytest.mark.parametrize("spec", METAL)
def test_check_finds_nets_one_step_too_close(spec):
    found = problems(*two_bars(0.135, spec))
    assert "nets A and B closer than 0.14 um on " + str(spec) in found
    assert any("space errors" in line for line in found)


def test_check_finds_a_short_and_an_open():
    cell = blank()
    first, second = pad(cell, 1, 1), pad(cell, 1.5, 1)
    apart = pad(cell, 5, 5)
    found = problems(cell, {"A": [first, apart], "B": [second]})
    assert "net A is in 2 pieces" in found
    assert "nets A and B are shorted" in found


def test_check_finds_a_poor_via_enclosure_and_small_metal():
    cell = blank()
    cell.rect(tech.VIA1, 1, 1, 1.15, 1.15)
    cell.rect(tech.MET1, 0.945, 0.945, 1.205, 1.205)
    cell.rect(tech.MET2, 0.945, 0.945, 1.205, 1.205)
    found = problems(cell, {})
    assert sum("poorly enclosed" in line for line in found) == 2
    # 0.26 um squares: under m1.6, exactly m2.6
    assert [line for line in found if "um2" in line] == [
        "(68, 20) piece at (945,945;1205,1205) under 0.083 um2"]


def test_check_finds_a_small_hole():
    cell = blank()
    for box in ((0, 0, 1, 0.3), (0, 0.6, 1, 0.9), (0, 0, 0.3, 0.9), (0.7, 0, 1, 0.9)):
        cell.rect(tech.MET1, *box)
    assert any("hole" in line for line in problems(cell, {}))


# ------------------------------------------------------------------------
# Routed device rows
# ------------------------------------------------------------------------
@pytest.mark.parametrize("name", list(routed.SAMPLES))
def test_routed_sample_is_clean_and_labelled(name):
    cell = routed.SAMPLES[name](name)
    nets = {net: result.terminals for net, result in cell.routes.items()}
    assert problems(cell, nets) == []
    labels = {shape.text.string for shape in cell.cell.shapes(cell.layer(tech.MET1_LABEL)).each()}
    assert labels == set(cell.ports) == set(nets)
    assert cell.spice().splitlines()[0] == f".subckt {name} {' '.join(cell.ports)}"


def test_routed_pair_crosses_its_nets():
    cell = routed.routed_pair("pair")
    assert cell.ports == ["A", "X", "VSS"]
    assert [line.split()[1:5] for line in cell.devices] == [["A", "X", "VSS", "VSS"],
                                                           ["X", "A", "VSS", "VSS"]]

    def drawn(net, spec):
        return kdb.Region([box.to_itype(tech.DBU) for box in cell.routes[net].boxes[spec]])

    crossings = (drawn("A", tech.MET2) & drawn("X", tech.MET1)) + \
        (drawn("X", tech.MET2) & drawn("A", tech.MET1))
    assert not crossings.is_empty()


# ------------------------------------------------------------------------
# Block of 60 by 40 um with a dozen nets
# ------------------------------------------------------------------------
def test_block_of_a_dozen_nets_routes_in_seconds():
    cell = blank("block")
    picker = random.Random(7)
    spots = [(x, y) for x in range(2, 58, 4) for y in range(2, 38, 3)]
    picker.shuffle(spots)
    nets = {}
    for index in range(12):
        count = 2 + index % 3
        nets[f"N{index}"] = [pad(cell, x + picker.choice((0, 0.35)), y + picker.choice((0, 0.2)))
                             for x, y in (spots.pop() for _ in range(count))]
    start = time.perf_counter()
    route.route(cell, nets, kdb.DBox(0, 0, 60, 40))
    elapsed = time.perf_counter() - start
    assert problems(cell, nets) == []
    assert elapsed < 30.0
