# ------------------------------------------------------------------------
# test_passive.py  tests of the varactor and MIM wrappers
# ------------------------------------------------------------------------
import math

import klayout.db as kdb
import pytest

from nilgiri import device, guard, tech
from nilgiri.cell import LayoutError, new_layout


def region_of(cell, spec):
    return kdb.Region(cell.cell.begin_shapes_rec(cell.layer(spec))).merged()


def labels_in(cell, spec):
    """Labels drawn in the cell itself, not in its subcells."""
    shapes = cell.cell.shapes(cell.layer(tech.LABELS[spec]))
    return [shape.dtext for shape in shapes.each() if shape.is_text()]


def assert_pin_on_metal(cell, pin):
    dbu = cell.layout.dbu
    metal = region_of(cell, pin.layer)
    assert (kdb.Region(pin.box.to_itype(dbu)) - metal).is_empty(), f"{pin.name} box is off metal"
    inside = [text for text in labels_in(cell, pin.layer)
              if text.string == pin.name and pin.box.contains(text.position())]
    assert len(inside) == 1, f"{pin.name} has {len(inside)} labels in its box"


def nets(cell, conductors, stack, derived=None):
    """Connectivity of the cell over the named layers; returns (l2n, layers)."""
    layout = cell.layout
    l2n = kdb.LayoutToNetlist(kdb.RecursiveShapeIterator(layout, cell.cell, []))
    layers = {name: l2n.make_polygon_layer(layout.layer(*spec), name)
              for name, spec in conductors.items()}
    for name, make in (derived or {}).items():
        layers[name] = make(layers)
        l2n.register(layers[name], name)
    for name in layers:
        l2n.connect(layers[name])
    for upper, lower in stack:
        l2n.connect(layers[upper], layers[lower])
    l2n.extract_netlist()
    return l2n, layers


# ------------------------------------------------------------------------
# Varactor
# ------------------------------------------------------------------------
VARACTORS = {
    "var_min": (1.0, 0.18, 1),
    "var_4f":  (8.0, 0.5,  4),
    "var_2f":  (2.5, 1.0,  2),
}
VAR_LAYERS = {"tap": tech.TAP, "poly": tech.POLY, "licon": tech.LICON, "li": tech.LI,
              "mcon": tech.MCON, "met1": tech.MET1}
VAR_STACK = (("met1", "mcon"), ("mcon", "li"), ("li", "licon"), ("licon", "well"),
             ("licon", "poly"))


def varactor(name):
    w, l, fingers = VARACTORS[name]
    return device.varactor(w, l, fingers, name=name)


def var_nets(cell):
    return nets(cell, VAR_LAYERS, VAR_STACK,
                {"well": lambda layers: layers["tap"] - layers["poly"]})


def gates(cell):
    """Poly over tap from the left, as (length, width) in um."""
    dbu = cell.layout.dbu
    region = region_of(cell, tech.POLY) & region_of(cell, tech.TAP)
    found = []
    for polygon in sorted(region.merged().each(), key=lambda polygon: polygon.bbox().left):
        box = polygon.bbox()
        assert polygon.is_box(), f"gate {polygon} is not a rectangle"
        found.append((box.width() * dbu, box.height() * dbu))
    return found


@pytest.mark.parametrize("name", VARACTORS)
def test_varactor_ports_pins_and_line(name):
    cell = varactor(name)
    w, l, _ = VARACTORS[name]

    assert cell.ports == ["G", "W", "B"]
    assert sorted(pin.name for pin in cell.pins) == ["G", "W"]
    for pin in cell.pins:
        assert pin.layer == tech.MET1
        assert_pin_on_metal(cell, pin)
    assert cell.devices == [f"XC1 G W B sky130_fd_pr__cap_var_lvt W={w:g} L={l:g} VM=1 m=1"]


@pytest.mark.parametrize("name", VARACTORS)
def test_varactor_gates_add_up_to_the_line(name):
    w, l, fingers = VARACTORS[name]
    drawn = gates(varactor(name))

    assert len(drawn) == fingers
    for length, width in drawn:
        assert length == pytest.approx(l, abs=1e-6)
        assert width == pytest.approx(w / fingers, abs=1e-6)


@pytest.mark.parametrize("name", VARACTORS)
def test_varactor_pins_reach_gate_and_well(name):
    cell = varactor(name)
    l2n, layers = var_nets(cell)
    well = layers["well"].merged()
    poly = layers["poly"].merged()
    found = {}
    for pin in cell.pins:
        net = l2n.probe_net(layers["met1"], pin.box.center())
        assert net is not None, f"pin {pin.name} is not on met1"
        found[pin.name] = net
    gate_poly = l2n.shapes_of_net(found["G"], layers["poly"], True).merged()
    well_tap = l2n.shapes_of_net(found["W"], layers["well"], True).merged()

    assert found["G"].cluster_id != found["W"].cluster_id
    assert (poly - gate_poly).is_empty()
    assert (well - well_tap).is_empty()
    assert l2n.shapes_of_net(found["G"], layers["well"], True).is_empty()
    assert l2n.shapes_of_net(found["W"], layers["poly"], True).is_empty()


def uncontacted_tap(cell):
    """Tap regions beside the gates that hold no licon."""
    regions = (region_of(cell, tech.TAP) - region_of(cell, tech.POLY)).merged()
    licon = region_of(cell, tech.LICON)
    return [polygon for polygon in regions.each() if (kdb.Region(polygon) & licon).is_empty()]


# Magic flags the gate area of every varactor under licon.16 (signoff/pending),
# so this check stands in for that rule on the tap beside the gates.
@pytest.mark.parametrize("name", VARACTORS)
def test_every_tap_region_beside_a_gate_is_contacted(name):
    cell = varactor(name)
    fingers = VARACTORS[name][2]
    regions = (region_of(cell, tech.TAP) - region_of(cell, tech.POLY)).merged()

    assert regions.count() == fingers + 1
    assert uncontacted_tap(cell) == []


def test_missing_tap_contact_is_seen():
    cell = varactor("var_4f")
    shapes = cell.cell.shapes(cell.layer(tech.LICON))
    first = min(shape.dbox.left for shape in shapes.each())
    for shape in [shape for shape in shapes.each() if shape.dbox.left == first]:
        shapes.erase(shape)
    assert len(uncontacted_tap(cell)) == 1


@pytest.mark.parametrize("name", VARACTORS)
def test_varactor_layers_make_the_device(name):
    cell = varactor(name)
    dbu = cell.layout.dbu
    nwell = region_of(cell, tech.NWELL)
    tap = region_of(cell, tech.TAP)
    poly = region_of(cell, tech.POLY)
    grow = lambda region, um: region.sized(round(um / dbu))

    assert nwell.count() == 1
    assert (grow(tap, tech.NWELL_ENCLOSE_NTAP) - nwell).is_empty()
    assert (grow(poly, tech.NWELL_ENCLOSE_VAR_POLY) - nwell).is_empty()
    assert (grow(tap, tech.IMPLANT_ENCLOSE_DIFF) - region_of(cell, tech.NSDM)).is_empty()
    for spec in (tech.DIFF, tech.PSDM, tech.HVTP, tech.LVTN):
        assert region_of(cell, spec).is_empty(), f"{spec} is drawn"


@pytest.mark.parametrize("name", VARACTORS)
def test_tap_contacts_keep_off_the_gates(name):
    cell = varactor(name)
    dbu = cell.layout.dbu
    channel = region_of(cell, tech.POLY) & region_of(cell, tech.TAP)
    tap_licon = region_of(cell, tech.LICON) & region_of(cell, tech.TAP)
    reach = channel.sized(round(tech.LICON_SPACE_VAR / dbu) - 1)

    assert not tap_licon.is_empty()
    assert (tap_licon & reach).is_empty()


# ------------------------------------------------------------------------
# Varactor sizes
# ------------------------------------------------------------------------
@pytest.mark.parametrize("w,l,fingers,rule", [
    (0.995, 0.18,  1, "var.2"),
    (1.99,  0.18,  2, "var.2"),
    (1.0,   0.175, 1, "var.1"),
    (4.0,   0.175, 4, "var.1"),
])
def test_varactor_under_a_minimum_fails(w, l, fingers, rule):
    with pytest.raises(LayoutError, match=rule.replace(".", r"\.")):
        device.varactor(w, l, fingers)


@pytest.mark.parametrize("w,l,fingers", [(1.0, 0.18, 1), (2.0, 0.18, 2), (4.0, 0.18, 4)])
def test_varactor_at_the_minimum_draws(w, l, fingers):
    assert len(gates(device.varactor(w, l, fingers))) == fingers


@pytest.mark.parametrize("w,l,fingers", [
    ("1",      0.18,     1),
    (None,     0.18,     1),
    (math.nan, 0.18,     1),
    (math.inf, 0.18,     1),
    (-1.0,     0.18,     1),
    (0,        0.18,     1),
    (True,     0.18,     1),
    (1.0023,   0.18,     1),
    (2.005,    0.18,     2),
    (1.0,      "0.18",   1),
    (1.0,      None,     1),
    (1.0,      -0.18,    1),
    (1.0,      0.1825,   1),
    (1.0,      False,    1),
    (1.0,      0.18,     0),
    (1.0,      0.18,     -1),
    (1.0,      0.18,     1.0),
    (1.0,      0.18,     "1"),
    (1.0,      0.18,     True),
    (1.0,      0.18,     None),
])
def test_garbled_varactor_parameter_fails(w, l, fingers):
    with pytest.raises(LayoutError):
        device.varactor(w, l, fingers)


# ------------------------------------------------------------------------
# Varactor in its ring
# ------------------------------------------------------------------------
def test_enclosed_varactor_has_its_substrate_on_the_ring():
    inner = device.varactor(8.0, 0.5, 4, name="var_inner", layout=new_layout())
    top = guard.enclose(inner, "var_ring")

    assert top.ports == ["G", "W", "VSS"]
    assert top.devices == ["XC1 G W VSS sky130_fd_pr__cap_var_lvt W=8 L=0.5 VM=1 m=1"]
    assert len(guard.closed_rings(top)) == 1
    for name in ("G", "W", "VSS"):
        assert_pin_on_metal(top, top.find_pin(name))


def test_ring_keeps_the_varac_6_space():
    inner = device.varactor(1.0, 0.18, 1, name="var_inner", layout=new_layout())
    top = guard.enclose(inner, "var_ring")
    dbu = top.layout.dbu
    tap = region_of(top, tech.TAP)
    varactor_tap = region_of(inner, tech.TAP)
    ring = tap - varactor_tap
    close = varactor_tap.separation_check(ring, round(tech.VAR_TAP_SPACE_DIFFTAP / dbu))

    assert ring.count() == 1
    assert close.is_empty()


def test_enclosing_a_mim_is_refused():
    unit = device.mim(1.6, 1.6)
    with pytest.raises(LayoutError, match="device wrapper"):
        guard.enclose(unit, "mim_ring")


# ------------------------------------------------------------------------
# MIM unit
# ------------------------------------------------------------------------
MIM_LAYERS = {"met2": tech.MET2, "via2": tech.VIA2, "met3": tech.MET3, "via3": tech.VIA3,
              "met4": tech.MET4, "capm": tech.CAPM}
MIM_STACK = (("met2", "via2"), ("via2", "met3"), ("met3", "tie"), ("tie", "met4"),
             ("plate_via", "met4"))


def mim_nets(cell):
    """Nets of the unit. A via3 on the capm lands on the dielectric, so it joins met4 alone."""
    return nets(cell, MIM_LAYERS, MIM_STACK,
                {"tie":       lambda layers: layers["via3"] - layers["capm"],
                 "plate_via": lambda layers: layers["via3"] & layers["capm"]})


def box_tuple(box):
    return pytest.approx((box.left, box.bottom, box.right, box.top), abs=1e-6)


@pytest.mark.parametrize("w,l", [(1.6, 1.6), (2.0, 4.0), (4.0, 2.0), (1.0, 1.0)])
def test_mim_ports_pins_and_line(w, l):
    cell = device.mim(w, l)

    assert cell.ports == ["TOP", "BOT"]
    assert cell.find_pin("TOP").layer == tech.MET4
    assert cell.find_pin("BOT").layer == tech.MET2
    for pin in cell.pins:
        assert_pin_on_metal(cell, pin)
    assert cell.devices == [f"XC1 TOP BOT sky130_fd_pr__cap_mim_m3_1 W={w:g} L={l:g} MF=1 m=1"]


@pytest.mark.parametrize("w,l", [(1.6, 1.6), (2.0, 4.0), (4.0, 2.0)])
def test_mim_capm_outline_and_pins_where_documented(w, l):
    cell = device.mim(w, l)
    dbu = cell.layout.dbu
    capm = region_of(cell, tech.CAPM)
    params = cell.params

    assert capm.count() == 1
    assert box_tuple(capm.bbox().to_dtype(dbu)) == (0, 0, w, l)
    assert box_tuple(params["outline"]) == (-0.14, -0.405, w + 0.14, l + 0.14)
    assert params["outline"] == cell.bbox()
    assert box_tuple(params["pins"]["TOP"]) == (0, 0, w, l)
    bottom = params["pins"]["BOT"]
    assert (bottom.bottom, bottom.top) == pytest.approx((-0.38, -0.10), abs=1e-6)
    assert 0 <= bottom.left < bottom.right <= w


@pytest.mark.parametrize("w,l", [(1.6, 1.6), (4.0, 4.0)])
def test_mim_plates_are_two_nets(w, l):
    cell = device.mim(w, l)
    l2n, layers = mim_nets(cell)
    top = l2n.probe_net(layers["met4"], cell.find_pin("TOP").box.center())
    bottom = l2n.probe_net(layers["met2"], cell.find_pin("BOT").box.center())

    assert top is not None and bottom is not None
    assert top.cluster_id != bottom.cluster_id
    assert not l2n.shapes_of_net(bottom, layers["met3"], True).is_empty()
    assert l2n.shapes_of_net(top, layers["met3"], True).is_empty()
    assert not l2n.shapes_of_net(top, layers["plate_via"], True).is_empty()


@pytest.mark.parametrize("w,l", [(1.6, 1.6), (4.0, 4.0), (1.0, 1.0)])
def test_mim_vias_keep_their_rule_distances(w, l):
    cell = device.mim(w, l)
    dbu = cell.layout.dbu
    capm = region_of(cell, tech.CAPM)
    via3 = region_of(cell, tech.VIA3)
    via2 = region_of(cell, tech.VIA2)
    inner = capm.sized(-round(tech.CAPM_ENCLOSE_VIA3 / dbu))

    assert via3.count() >= 1 and via2.count() >= 1
    assert (via3 - inner).is_empty()
    assert (via2 & capm.sized(round(tech.CAPM_SPACE_VIA2 / dbu) - 1)).is_empty()


# ------------------------------------------------------------------------
# Dummy MIM unit
# ------------------------------------------------------------------------
def test_dummy_mim_has_one_port_and_ties_its_plates():
    cell = device.mim(1.6, 1.6, dummy=True)
    l2n, layers = mim_nets(cell)
    bottom = l2n.probe_net(layers["met2"], cell.find_pin("BOT").box.center())
    top = l2n.probe_net(layers["met4"], kdb.DPoint(0.8, 0.8))

    assert cell.ports == ["BOT"]
    assert [pin.name for pin in cell.pins] == ["BOT"]
    assert cell.devices == ["XC1 BOT BOT sky130_fd_pr__cap_mim_m3_1 W=1.6 L=1.6 MF=1 m=1"]
    assert top.cluster_id == bottom.cluster_id
    assert labels_in(cell, tech.MET4) == []


def test_dummy_mim_keeps_the_unit_outline():
    unit = device.mim(1.6, 1.6)
    dummy = device.mim(1.6, 1.6, dummy=True)
    assert dummy.params["outline"] == unit.params["outline"]


def test_dummy_without_its_tie_is_two_nets():
    cell = device.mim(1.6, 1.6, dummy=True)
    shapes = cell.cell.shapes(cell.layer(tech.VIA3))
    ties = [shape for shape in shapes.each() if shape.dbox.top <= 0]
    for shape in ties:
        shapes.erase(shape)
    l2n, layers = mim_nets(cell)
    bottom = l2n.probe_net(layers["met2"], cell.find_pin("BOT").box.center())
    top = l2n.probe_net(layers["met4"], kdb.DPoint(0.8, 0.8))

    assert len(ties) == 1
    assert top.cluster_id != bottom.cluster_id


# ------------------------------------------------------------------------
# MIM sizes
# ------------------------------------------------------------------------
@pytest.mark.parametrize("w,l,match", [
    (0.995,  1.6,    "capm.1"),
    (1.6,    0.995,  "capm.1"),
    (30.005, 1.6,    "30"),
    (1.6,    30.005, "30"),
])
def test_mim_past_a_limit_fails(w, l, match):
    with pytest.raises(LayoutError, match=match.replace(".", r"\.")):
        device.mim(w, l)


@pytest.mark.parametrize("w,l", [(1.0, 1.0), (1.0, 30.0), (30.0, 1.0)])
def test_mim_at_a_limit_draws(w, l):
    cell = device.mim(w, l)
    assert region_of(cell, tech.CAPM).count() == 1


@pytest.mark.parametrize("w,l,dummy", [
    ("1.6",    1.6,    False),
    (None,     1.6,    False),
    (math.nan, 1.6,    False),
    (math.inf, 1.6,    False),
    (-1.6,     1.6,    False),
    (0,        1.6,    False),
    (True,     1.6,    False),
    (1.6023,   1.6,    False),
    (1.6,      "1.6",  False),
    (1.6,      None,   False),
    (1.6,      -1.6,   False),
    (1.6,      1.6013, False),
    (1.6,      False,  False),
    (1.6,      1.6,    1),
    (1.6,      1.6,    "yes"),
    (1.6,      1.6,    None),
])
def test_garbled_mim_parameter_fails(w, l, dummy):
    with pytest.raises(LayoutError):
        device.mim(w, l, dummy=dummy)


@pytest.mark.parametrize("w", [1.6, 1.9, 2.1, 2.3, 3.05])
def test_mim_with_one_bottom_cut_draws_at_any_width(w):
    # One centred cut once failed at w = 2.1 on a floating-point remainder.
    cell = device.mim(w, w, bottom_cuts=1)
    assert region_of(cell, tech.VIA2).count() == 1
