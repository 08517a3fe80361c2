# ------------------------------------------------------------------------
# test_device.py  tests of the lvt device wrappers
# ------------------------------------------------------------------------
import math
import re

import klayout.db as kdb
import pytest

from nilgiri import device, tech
from nilgiri.cell import LayoutError

WRAPPERS = {"nfet": device.nfet, "pfet": device.pfet}

# ------------------------------------------------------------------------
# Sizes under test (kind, W, L, fingers, tap)
# ------------------------------------------------------------------------
SIZES = {
    "nfet_min":     ("nfet", 0.42, 0.35, 1, False),
    "nfet_min_tap": ("nfet", 0.42, 0.35, 1, True),
    "nfet_4f":      ("nfet", 4.0,  0.35, 4, False),
    "nfet_4f_tap":  ("nfet", 4.0,  0.35, 4, True),
    "pfet_min":     ("pfet", 0.42, 0.35, 1, False),
    "pfet_min_tap": ("pfet", 0.42, 0.35, 1, True),
    "pfet_4f":      ("pfet", 4.0,  0.35, 4, False),
    "pfet_4f_tap":  ("pfet", 4.0,  0.35, 4, True),
    "nfet_long":    ("nfet", 3.0,  0.5,  3, True),
    "pfet_long":    ("pfet", 1.5,  1.0,  3, False),
}


def build(name, size=None):
    kind, w, l, fingers, tap = size or SIZES[name]
    return WRAPPERS[kind](w, l, fingers, tap=tap, name=name)


# ------------------------------------------------------------------------
# Connectivity
# ------------------------------------------------------------------------
LAYERS = {
    "diff":  tech.DIFF,
    "tap":   tech.TAP,
    "poly":  tech.POLY,
    "licon": tech.LICON,
    "li":    tech.LI,
    "mcon":  tech.MCON,
    "met1":  tech.MET1,
}
STACK = (("met1", "mcon"), ("mcon", "li"), ("li", "licon"),
         ("licon", "sd"), ("licon", "poly"), ("licon", "tap"))


def extract(cell):
    layout = cell.layout
    l2n = kdb.LayoutToNetlist(kdb.RecursiveShapeIterator(layout, cell.cell, []))
    layers = {name: l2n.make_polygon_layer(layout.layer(*spec), name)
              for name, spec in LAYERS.items()}

    # source and drain regions are diffusion outside the gates
    layers["sd"] = layers["diff"] - layers["poly"]
    l2n.register(layers["sd"], "sd")

    for name in ("met1", "mcon", "li", "licon", "sd", "poly", "tap"):
        l2n.connect(layers[name])
    for upper, lower in STACK:
        l2n.connect(layers[upper], layers[lower])
    l2n.extract_netlist()
    return l2n, layers


def share(part, whole):
    if part.is_empty():
        return "none"
    return "all" if (whole - part).is_empty() else "part"


def terminals(cell):
    """Per pin, its net and what it reaches.

    Source and drain regions are counted from the left, and poly and tap are
    given as none, part or all of the drawn layer.
    """
    l2n, layers = extract(cell)
    regions = sorted(layers["sd"].each(), key=lambda polygon: polygon.bbox().left)
    index = {polygon.bbox().left: number for number, polygon in enumerate(regions)}
    reach = {}
    for pin in cell.pins:
        net = l2n.probe_net(layers["met1"], pin.box.center())
        assert net is not None, f"pin {pin.name} is not on met1"
        sd = l2n.shapes_of_net(net, layers["sd"], True)
        reach[pin.name] = {
            "net":  net.cluster_id,
            "sd":   sorted(index[polygon.bbox().left] for polygon in sd.each()),
            "poly": share(l2n.shapes_of_net(net, layers["poly"], True).merged(),
                          layers["poly"].merged()),
            "tap":  share(l2n.shapes_of_net(net, layers["tap"], True).merged(),
                          layers["tap"].merged()),
        }
    return reach, len(regions)


def expected_terminals(regions, tap):
    expected = {
        "D": {"sd": list(range(1, regions, 2)), "poly": "none", "tap": "none"},
        "G": {"sd": [],                         "poly": "all",  "tap": "none"},
        "S": {"sd": list(range(0, regions, 2)), "poly": "none", "tap": "none"},
    }
    if tap:
        expected["B"] = {"sd": [], "poly": "none", "tap": "all"}
    return expected


def region_of(cell, spec):
    return kdb.Region(cell.cell.begin_shapes_rec(cell.layer(spec)))


@pytest.mark.parametrize("name", SIZES)
def test_pins_reach_their_terminals(name):
    cell = build(name)
    reach, regions = terminals(cell)
    fingers, tap = SIZES[name][3], SIZES[name][4]

    assert regions == fingers + 1
    found = {pin: {key: value for key, value in found.items() if key != "net"}
             for pin, found in reach.items()}
    assert found == expected_terminals(regions, tap)


@pytest.mark.parametrize("name", SIZES)
def test_no_two_pins_share_a_net(name):
    reach, _ = terminals(build(name))
    nets = [found["net"] for found in reach.values()]
    assert len(set(nets)) == len(nets), reach


@pytest.mark.parametrize("name", SIZES)
def test_pin_boxes_and_labels(name):
    cell = build(name)
    dbu = cell.layout.dbu
    met1 = region_of(cell, tech.MET1)
    labels = kdb.Texts(cell.cell.begin_shapes_rec(cell.layer(tech.MET1_LABEL)))
    texts = [text.to_dtype(dbu) for text in labels.each()]

    names = ["D", "G", "S", "B"] if SIZES[name][4] else ["D", "G", "S"]
    assert sorted(pin.name for pin in cell.pins) == sorted(names)
    for pin in cell.pins:
        assert pin.layer == tech.MET1
        assert (kdb.Region(pin.box.to_itype(dbu)) - met1).is_empty(), f"{pin.name} box is off met1"
        inside = [text for text in texts
                  if text.string == pin.name and pin.box.contains(text.position())]
        assert len(inside) == 1, f"{pin.name} has {len(inside)} labels in its box"


def test_bridge_between_source_and_drain_is_seen():
    cell = build("nfet_4f")
    source, drain = cell.find_pin("S").box, cell.find_pin("D").box
    cell.rect(tech.MET1, source.left, source.bottom, source.left + 0.2, drain.top)

    reach, _ = terminals(cell)
    assert reach["S"]["net"] == reach["D"]["net"]
    assert reach["S"]["sd"] == [0, 1, 2, 3, 4]


# ------------------------------------------------------------------------
# SPICE line against the drawn gates
# ------------------------------------------------------------------------
LINE = re.compile(r"XM1 D G S B (sky130_fd_pr__[np]fet_01v8_lvt) L=(\S+) W=(\S+) nf=(\d+)")


def gates(cell):
    """Drawn gates from the left as (length, width) in um."""
    dbu = cell.layout.dbu
    region = (region_of(cell, tech.POLY) & region_of(cell, tech.DIFF)).merged()
    found = []
    for polygon in sorted(region.each(), key=lambda polygon: polygon.bbox().left):
        assert polygon.is_box(), f"gate {polygon} is not a rectangle"
        box = polygon.bbox()
        found.append((box.width() * dbu, box.height() * dbu))
    return found


def gate_area(cell):
    region = region_of(cell, tech.POLY) & region_of(cell, tech.DIFF)
    return region.merged().area() * cell.layout.dbu ** 2


@pytest.mark.parametrize("name,size", [
    *(pytest.param(name, size, id=name) for name, size in SIZES.items()),
    pytest.param("nfet_wide", ("nfet", 1500.015, 0.35, 3, False), id="nfet_wide"),
])
def test_spice_line_matches_gates(name, size):
    cell = build(name, size)
    match = LINE.fullmatch(cell.devices[0])
    assert match, cell.devices[0]
    model, l, w, fingers = match[1], float(match[2]), float(match[3]), int(match[4])
    drawn = gates(cell)

    assert model == device.MODELS[size[0]]["model"]
    assert len(drawn) == fingers
    for length, width in drawn:
        assert length == pytest.approx(l, abs=1e-6)
        assert width == pytest.approx(w / fingers, abs=1e-6)
    assert gate_area(cell) == pytest.approx(w * l, abs=1e-6)


def test_extra_poly_stripe_is_an_extra_gate():
    cell = build("nfet_min")
    cell.rect(tech.POLY, 0.0, -0.13, 0.15, 0.55)
    assert gates(cell) == [pytest.approx((0.15, 0.42)), pytest.approx((0.35, 0.42))]


# ------------------------------------------------------------------------
# Sizes without a model bin
# ------------------------------------------------------------------------
@pytest.mark.parametrize("kind,w,l,fingers,limits", [
    ("nfet", 0.415,    0.35,   1, ("0.42", "1010")),
    ("pfet", 0.415,    0.35,   1, ("0.42", "1010")),
    ("nfet", 1.66,     0.35,   4, ("0.42", "1010")),
    ("nfet", 1010.005, 0.35,   1, ("0.42", "1010")),
    ("pfet", 0.42,     0.3,    1, ("0.35", "20.2")),
    ("pfet", 0.42,     0.345,  1, ("0.35", "20.2")),
    ("nfet", 0.42,     0.345,  1, ("0.35",)),
    ("nfet", 0.42,     20.205, 1, ("0.15", "20.2")),
    ("pfet", 0.42,     20.205, 1, ("0.35", "20.2")),
])
def test_size_past_a_limit_fails(kind, w, l, fingers, limits):
    with pytest.raises(LayoutError) as error:
        WRAPPERS[kind](w, l, fingers)
    for limit in limits:
        assert limit in str(error.value)


@pytest.mark.parametrize("kind,w,l,fingers", [
    ("nfet", 0.42, 0.35, 1),
    ("pfet", 0.42, 0.35, 1),
    ("nfet", 1.68, 0.35, 4),
    ("nfet", 1010, 0.35, 1),
    ("nfet", 0.42, 20.2, 1),
    ("pfet", 0.42, 20.2, 1),
])
def test_size_at_a_limit_draws(kind, w, l, fingers):
    cell = WRAPPERS[kind](w, l, fingers)
    assert len(gates(cell)) == fingers


# ------------------------------------------------------------------------
# Garbled parameters
# ------------------------------------------------------------------------
@pytest.mark.parametrize("kind,w,l,fingers", [
    ("nfet",   "4",          0.35,   1),
    ("nfet",   None,         0.35,   1),
    ("nfet",   math.nan,     0.35,   1),
    ("nfet",   math.inf,     0.35,   1),
    ("nfet",   -1.0,         0.35,   1),
    ("nfet",   0,            0.35,   1),
    ("nfet",   True,         0.35,   1),
    ("pfet",   0.4213,       0.35,   1),
    ("pfet",   0.845,        0.35,   2),
    ("nfet",   0.42,         "0.35", 1),
    ("nfet",   0.42,         None,   1),
    ("nfet",   0.42,         math.nan, 1),
    ("nfet",   0.42,         0.3513, 1),
    ("nfet",   4.0,          0.35,   0),
    ("nfet",   4.0,          0.35,   -2),
    ("nfet",   4.0,          0.35,   1.5),
    ("nfet",   4.0,          0.35,   "2"),
    ("nfet",   4.0,          0.35,   True),
    ("nfet",   4.0,          0.35,   None),
    ("nokind", 0.42,         0.35,   1),
    (None,     0.42,         0.35,   1),
])
def test_garbled_parameter_fails(kind, w, l, fingers):
    with pytest.raises(LayoutError):
        device.mos(kind, w, l, fingers)
