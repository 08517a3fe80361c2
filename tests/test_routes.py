# ------------------------------------------------------------------------
# test_routes.py  ring-route resistance: kit values, drawn routes, file
# ------------------------------------------------------------------------
import os
import pathlib
import sys

import klayout.db as kdb
import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "blocks" / "dco"))
import routes  # noqa: E402
from routes import RouteResistanceError  # noqa: E402

CASE = ROOT / "tests" / "cases" / "routes_variants.tech"
KIT = pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.tech/magic/sky130A.tech"

# the case file's values, mOhm over 1000
HAND = {"nominal": {"met1": 0.125, "met2": 0.130, "via1": 4.5},
        "high":    {"met1": 0.145, "met2": 0.150, "via1": 15.0},
        "low":     {"met1": 0.105, "met2": 0.110, "via1": 2.0}}


def case_copy(tmp_path, old, new):
    text = CASE.read_text()
    assert old in text
    path = tmp_path / "case.tech"
    path.write_text(text.replace(old, new, 1))
    return path


# ------------------------------------------------------------------------
# Kit values
# ------------------------------------------------------------------------
@pytest.mark.parametrize("variant", ["nominal", "high", "low"])
def test_each_variant_gives_its_own_values(variant):
    assert routes.resistances(CASE, variant) == pytest.approx(HAND[variant], rel=1e-12)


@pytest.mark.parametrize("variant, old, layer", [
    ("high", " contact m2c              15000\n", "via1"),
    ("low", " resist (allm2)/metal2    110\n", "met2"),
    ("nominal", " resist (allm1)/metal1    125\n", "met1"),
])
def test_missing_value_fails(tmp_path, variant, old, layer):
    path = case_copy(tmp_path, old, "")
    with pytest.raises(RouteResistanceError, match=rf"no {layer} resistance for the {variant} "
                                                   rf"variant"):
        routes.resistances(path, variant)


@pytest.mark.parametrize("value", ["12x5", "1,25"])
def test_unreadable_number_fails(tmp_path, value):
    path = case_copy(tmp_path, "resist (allm2)/metal2    150", f"resist (allm2)/metal2    {value}")
    with pytest.raises(RouteResistanceError, match=rf"cannot read 'resist \(allm2\)/metal2 +"
                                                   rf"{value}'"):
        routes.resistances(path, "high")


def test_non_positive_value_fails(tmp_path):
    path = case_copy(tmp_path, "contact m2c              2000", "contact m2c              0")
    with pytest.raises(RouteResistanceError, match=r"is not positive"):
        routes.resistances(path, "low")


def test_missing_extract_section_fails(tmp_path):
    path = case_copy(tmp_path, "\nextract\n", "\nextraction\n")
    with pytest.raises(RouteResistanceError, match=r"no extract section"):
        routes.resistances(path)


def test_unknown_variant_fails():
    with pytest.raises(RouteResistanceError, match=r"unknown variant 'typical'"):
        routes.resistances(CASE, "typical")


def test_missing_file_fails(tmp_path):
    with pytest.raises(RouteResistanceError, match=r"cannot read the technology file"):
        routes.resistances(tmp_path / "none.tech")


def test_kit_values():
    # hand figures checked against sky130A.tech: resist (allm1)/metal1 125, (allm2)/metal2 125
    # and contact m2c 4500 (mOhm) under variants (),(orig),(si)
    if not KIT.is_file():
        pytest.fail(f"no kit technology file at {KIT}")
    assert routes.resistances(KIT, "nominal") == {"met1": 0.125, "met2": 0.125, "via1": 4.5}
    # and (hrhc) 145, 145, 15000 and (lrlc) 105, 105, 2000
    assert routes.resistances(KIT, "high") == {"met1": 0.145, "met2": 0.145, "via1": 15.0}
    assert routes.resistances(KIT, "low") == {"met1": 0.105, "met2": 0.105, "via1": 2.0}


# ------------------------------------------------------------------------
# Drawn routes
# ------------------------------------------------------------------------
WIDTH = 260                                    # dbu of 1 nm
SEED = ("met1", kdb.Box(0, 0, 100, 260))       # at the start of the met1 wire


@pytest.fixture
def drawn():
    """A top cell: a 10 um x 0.26 um met1 wire, a via1 at its end and a 5.2 um met2 wire
    (the route), a met1 wire of another net joined by a via1 to a met2 wire that crosses
    the route's met1 without a via, and a child cell's met1 that abuts the route."""
    layout = kdb.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("top")
    child = layout.create_cell("child")
    layer_of = {"met1": layout.layer(68, 20), "via1": layout.layer(68, 44),
                "met2": layout.layer(69, 20)}

    def draw(cell, name, *box):
        cell.shapes(layer_of[name]).insert(kdb.Box(*box))

    draw(top, "met1", 0, 0, 10000, 260)                 # route: 10000/260 squares
    draw(top, "via1", 9810, 55, 9960, 205)              # route: one cut
    draw(top, "met2", 9740, 0, 10000, 5200)             # route: 20 squares
    draw(top, "met1", 0, 1000, 5000, 1260)              # other net
    draw(top, "via1", 4055, 1055, 4205, 1205)           # other net
    draw(top, "met2", 4000, -2000, 4260, 2000)          # other net, over the route's met1
    draw(child, "met1", 10000, 0, 12000, 260)           # not the top cell's own
    top.insert(kdb.CellInstArray(child.cell_index(), kdb.Trans()))
    yield top, layer_of                         # layout, held here, keeps the cells alive


def regions(top, layer_of):
    return [kdb.Region(top.shapes(layer_of[name])) for name in ("met1", "via1", "met2")]


def test_connected_reaches_the_wire_the_via_and_the_met2(drawn):
    top, layer_of = drawn
    met1, cuts, met2 = routes.connected(*regions(top, layer_of), [SEED])
    assert met1.area() == 10000 * 260
    assert met2.area() == 260 * 5200
    assert cuts.count() == 1
    assert cuts.bbox() == kdb.Box(9810, 55, 9960, 205)


def test_measure_gives_the_squares_and_one_cut(drawn):
    top, layer_of = drawn
    found = routes.measure(top, layer_of, {"N1": [SEED]}, WIDTH)
    met1_sq, met2_sq, cuts = found["N1"]
    assert met1_sq == pytest.approx(10 / 0.26, rel=1e-12)
    assert met2_sq == pytest.approx(20.0, rel=1e-12)
    assert cuts == 1


def test_measure_of_two_nodes_keeps_them_apart(drawn):
    top, layer_of = drawn
    found = routes.measure(top, layer_of, {"N1": [SEED],
                                           "N2": [("met2", kdb.Box(4000, 1900, 4260, 2000))]},
                           WIDTH)
    assert found["N1"] == pytest.approx((10 / 0.26, 20.0, 1), rel=1e-12)
    # N2: the other net's 5 um met1 and its 4 um met2, one cut
    assert found["N2"] == pytest.approx((5 / 0.26, 4 / 0.26, 1), rel=1e-12)


def test_seed_on_either_end_gives_the_same_route(drawn):
    top, layer_of = drawn
    start = routes.measure(top, layer_of, {"N1": [SEED]}, WIDTH)
    end = routes.measure(top, layer_of, {"N1": [("met2", kdb.Box(9740, 5100, 10000, 5200))]},
                         WIDTH)
    assert start == end


def test_seed_on_no_metal_fails(drawn):
    top, layer_of = drawn
    with pytest.raises(RouteResistanceError, match=r"no met1 of the top cell at the seed"):
        routes.measure(top, layer_of, {"N1": [("met1", kdb.Box(0, 3000, 100, 3100))]}, WIDTH)
    # the child's met1 is not the top cell's own
    with pytest.raises(RouteResistanceError, match=r"no met1 of the top cell at the seed"):
        routes.measure(top, layer_of, {"N1": [("met1", kdb.Box(11000, 0, 11100, 260))]}, WIDTH)


def test_seed_on_another_layer_fails(drawn):
    top, layer_of = drawn
    with pytest.raises(RouteResistanceError, match=r"a seed on met3, not met1 or met2"):
        routes.measure(top, layer_of, {"N1": [("met3", kdb.Box(0, 0, 100, 260))]}, WIDTH)


def test_two_nodes_that_share_metal_fail(drawn):
    top, layer_of = drawn
    with pytest.raises(RouteResistanceError, match=r"the routes of N2 and N1 share metal"):
        routes.measure(top, layer_of, {"N1": [SEED],
                                       "N2": [("met2", kdb.Box(9740, 5100, 10000, 5200))]},
                       WIDTH)


def test_non_positive_width_fails():
    with pytest.raises(RouteResistanceError, match=r"route width 0 is not positive"):
        routes.squares(kdb.Region(kdb.Box(0, 0, 10, 10)), 0)


def test_route_ohm_against_a_hand_figure():
    # 100 squares of met1 at 0.125, 50 of met2 at 0.130, 4 cuts at 4.5 Ohm
    sheet = routes.resistances(CASE, "nominal")
    assert routes.route_ohm(100, 50, 4, sheet) == pytest.approx(12.5 + 6.5 + 18.0, rel=1e-12)
    assert routes.route_ohm(100, 50, 4, {"met1": 0.125, "met2": 0.125, "via1": 4.5}) \
        == pytest.approx(36.75, rel=1e-12)


# ------------------------------------------------------------------------
# File
# ------------------------------------------------------------------------
def test_write_then_read(tmp_path):
    path = tmp_path / "routes.toml"
    routes.write(path, {"N1": (38.461538, 20.0, 1), "N2": (19.2307, 15.3846, 3)})
    assert path.read_text().startswith(routes.HEADER + "\n")
    found = routes.read(path, ["N2", "N1"])
    assert found == {"N2": pytest.approx((19.231, 15.385, 3), abs=1e-12),
                     "N1": pytest.approx((38.462, 20.0, 1), abs=1e-12)}
    assert all(isinstance(cuts, int) for _, _, cuts in found.values())


def test_read_of_a_missing_file_fails(tmp_path):
    with pytest.raises(RouteResistanceError, match=r"cannot read the ring routes"):
        routes.read(tmp_path / "none.toml", ["N1"])


def test_read_of_a_missing_node_fails(tmp_path):
    path = tmp_path / "routes.toml"
    routes.write(path, {"N1": (38.5, 20.0, 1)})
    with pytest.raises(RouteResistanceError, match=r"has no route of N2"):
        routes.read(path, ["N1", "N2"])


def entry(tmp_path, met1="38.5", met2="20.0", cuts="1"):
    path = tmp_path / "routes.toml"
    path.write_text(f"[N1]\nmet1_squares = {met1}\nmet2_squares = {met2}\nvia1_cuts = {cuts}\n")
    return path


@pytest.mark.parametrize("figures", [{"met1": "-1.0"}, {"met2": "-0.5"}, {"cuts": "-1"},
                                     {"cuts": "1.5"}, {"met1": "nan"}, {"met2": "inf"}])
def test_read_of_a_negative_or_garbled_figure_fails(tmp_path, figures):
    with pytest.raises(RouteResistanceError, match=r"route N1 has a negative or garbled figure"):
        routes.read(entry(tmp_path, **figures), ["N1"])


@pytest.mark.parametrize("figures", [{"met1": '"many"'}, {"met2": "[1, 2]"}])
def test_read_of_a_figure_that_is_no_number_fails(tmp_path, figures):
    with pytest.raises(RouteResistanceError, match=r"route N1 lacks or garbles"):
        routes.read(entry(tmp_path, **figures), ["N1"])


def test_read_of_a_missing_figure_fails(tmp_path):
    path = tmp_path / "routes.toml"
    path.write_text("[N1]\nmet1_squares = 38.5\nvia1_cuts = 1\n")
    with pytest.raises(RouteResistanceError, match=r"route N1 lacks or garbles 'met2_squares'"):
        routes.read(path, ["N1"])


def test_read_of_garbled_toml_fails(tmp_path):
    path = tmp_path / "routes.toml"
    path.write_text("[N1\nmet1_squares = 38.5\n")
    with pytest.raises(RouteResistanceError, match=r"cannot read the ring routes"):
        routes.read(path, ["N1"])


def test_read_of_a_route_with_no_metal_fails(tmp_path):
    with pytest.raises(RouteResistanceError, match=r"route N1 holds no metal"):
        routes.read(entry(tmp_path, met1="0.0", met2="0", cuts="2"), ["N1"])


@pytest.mark.parametrize("figures", [{"cuts": "true"}, {"met1": "true"}])
def test_read_of_a_boolean_figure_fails(tmp_path, figures):
    with pytest.raises(RouteResistanceError):
        routes.read(entry(tmp_path, **figures), ["N1"])
