# ------------------------------------------------------------------------
# test_wiring.py  wiring allowance, sample figures and corner factors
# ------------------------------------------------------------------------
import pathlib
import re
import shutil
import sys
import warnings

import klayout.db as kdb
import numpy
import pytest

ROOT  = pathlib.Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "blocks" / "dco"))
import wiring  # noqa: E402
from wiring import WiringError  # noqa: E402

TECH_LI_M4 = CASES / "wiring_tech_li_m4.tech"
TECH_M4_LI = CASES / "wiring_tech_m4_li.tech"
EXTRACTED  = CASES / "wiring_extracted.spice"
TOLERANCE  = 0.03


def built(path):
    if not path.exists():
        pytest.fail(f"no {path}; run make first")
    return path


def edited(tmp_path, source, name, change):
    text = pathlib.Path(source).read_text()
    changed = change(text)
    assert changed != text
    path = tmp_path / name
    path.write_text(changed)
    return path


# ------------------------------------------------------------------------
# Corner factors
# ------------------------------------------------------------------------
@pytest.mark.parametrize("path, high, low", [(TECH_LI_M4, 1.5, 0.6), (TECH_M4_LI, 1.6, 0.7)])
def test_factors_take_the_extremes_of_area_and_perimeter(path, high, low):
    factors = wiring.corner_factors(path)
    assert factors == {"tt": 1.0, "ss_hot": pytest.approx(high), "ff_cold": pytest.approx(low)}


def test_ratios_list_every_statement_with_its_number():
    rows = {key: (low, high) for key, low, high in wiring.ratios(TECH_LI_M4)}
    assert rows[("defaultsidewall", "allm1", "metal1")] == pytest.approx((0.5, 2.5))
    assert rows[("defaultoverlap", "allm2", "metal2", "allm1", "metal1")] == \
        pytest.approx((0.1, 4.0))


def test_factors_of_the_kit_bound_nominal(capsys):
    path = wiring.kit_tech()
    if not path.is_file():
        pytest.fail(f"no {path}")
    factors = wiring.corner_factors(path)
    assert 1.0 < factors["ss_hot"] < 1.6
    assert 0.6 < factors["ff_cold"] < 1.0
    assert wiring.main(["--factors"]) == 0
    assert f"ss_hot {factors['ss_hot']:.4f}" in capsys.readouterr().out


def test_missing_technology_file_fails(tmp_path):
    with pytest.raises(WiringError, match="cannot read"):
        wiring.corner_factors(tmp_path / "none.tech")


def test_missing_pdk_root_fails(monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(WiringError, match="PDK_ROOT"):
        wiring.corner_factors()


@pytest.mark.parametrize("variant", ["(hrhc),(lrhc)", "(hrlc),(lrlc)"])
def test_missing_variant_section_fails(tmp_path, variant):
    def drop(text):
        return text.replace(f"variants {variant}\n", "variants (none)\n")
    path = edited(tmp_path, TECH_LI_M4, "no_variant.tech", drop)
    # Magic reads the first name of each pair, as ngspice(hrhc) or ngspice(hrlc)
    with pytest.raises(WiringError, match=re.escape(variant.split(",")[0])):
        wiring.corner_factors(path)


GARBLED_TECH = {
    "no_extract":  (lambda text: text.replace("\nextract\n", "\nextraction\n"),
                    "no extract section"),
    "no_number":   (lambda text: text.replace("allm2 metal2 26\n", "allm2 metal2 high\n"),
                    r"no_number.tech: cannot read line \d+"),
    "no_corner":   (lambda text: text.replace(" defaultperimeter   allm3 metal3 48\n", ""),
                    "allm3 metal3 has no high"),
    "no_layer":    (lambda text: text.replace(" defaultareacap     allm3 metal3 10\n", ""),
                    "metal3"),
}


@pytest.mark.parametrize("name", sorted(GARBLED_TECH))
def test_garbled_technology_file_fails(tmp_path, name):
    change, words = GARBLED_TECH[name]
    path = edited(tmp_path, TECH_LI_M4, f"{name}.tech", change)
    with pytest.raises(WiringError, match=words):
        wiring.corner_factors(path)


# ------------------------------------------------------------------------
# Sample figures
# ------------------------------------------------------------------------
def test_wiring_caps_sum_every_line_touching_a_net():
    caps = wiring.wiring_caps(EXTRACTED, "routed_pair")
    assert caps == {"A": pytest.approx(2.0), "X": pytest.approx(2.5), "VSS": pytest.approx(3.5)}


def test_garbled_wiring_capacitor_fails(tmp_path):
    path = edited(tmp_path, EXTRACTED, "garbled.spice",
                  lambda text: text.replace("0.5f", "half"))
    with pytest.raises(WiringError, match="unreadable wiring capacitor"):
        wiring.wiring_caps(path, "routed_pair")


def test_extracted_netlist_of_another_cell_fails():
    with pytest.raises(WiringError, match="no .subckt routed_row6"):
        wiring.wiring_caps(EXTRACTED, "routed_row6")


def test_routed_net_without_wiring_fails(tmp_path):
    built(wiring.GDS / "routed_pair.gds")
    path = edited(tmp_path, EXTRACTED, "no_x.spice",
                  lambda text: re.sub(r"(?m)^Cw[12] .*\n", "", text))
    with pytest.raises(WiringError, match="no wiring capacitor on routed net X"):
        wiring.sample_nets("routed_pair", path)


def test_line_fit_needs_two_lengths():
    assert wiring.line_fit([1.0, 3.0], [2.0, 3.0]) == pytest.approx((0.5, 1.5))
    with pytest.raises(WiringError):
        wiring.line_fit([2.0, 2.0], [1.0, 3.0])


def test_slope_error_needs_three_nets():
    assert wiring.slope_error([0.0, 1.0, 2.0], [0.0, 2.0, 2.0]) == pytest.approx(3 ** -0.5)
    assert wiring.slope_error([0.0, 1.0, 2.0], [1.0, 2.0, 3.0]) == pytest.approx(0.0)
    with pytest.raises(WiringError, match="three"):
        wiring.slope_error([1.0, 3.0], [2.0, 3.0])


def sample(net, pins, steiner, length, caps):
    return wiring.SampleNet("routed_test", net, pins, steiner, length, caps)


def test_overhead_is_routed_less_steiner_over_all_pins():
    nets = [sample("A", 2, 4.0, 10.0, 2.5), sample("B", 3, 5.0, 8.0, 2.2),
            sample("C", 2, 1.0, 4.0, 1.4)]
    result = wiring.sample_figures(nets)
    assert result["um_per_pin"] == pytest.approx((6.0 + 3.0 + 3.0) / 7)
    assert result["ff_per_um"] == pytest.approx(wiring.line_fit([10.0, 8.0, 4.0],
                                                                [2.5, 2.2, 1.4])[0])


def test_sample_nets_join_the_router_terminals():
    built(wiring.GDS / "routed_pair.gds")
    rows = wiring.sample_nets("routed_pair", EXTRACTED)
    assert [row.net for row in rows] == ["A", "X"]
    for row in rows:
        assert row.pins == 2
        assert 0 < row.steiner_um < row.length_um
        assert row.overhead_um == pytest.approx(row.length_um - row.steiner_um)


def test_figure_file_missing_fails(tmp_path):
    with pytest.raises(WiringError, match="cannot read"):
        wiring.read_figure(tmp_path / "wiring.toml")


FIGURE_TEXT = """[figure]
ff_per_um  = 0.15
um_per_pin = 2.8
method     = "m"
overhead   = "o"
run        = "r"
"""


def figure_file(tmp_path, key, value):
    """The figure text with one key's line set to value, or dropped when value is None."""
    lines = [line for line in FIGURE_TEXT.splitlines() if not line.startswith(f"{key} ")]
    if value is not None:
        lines.append(f"{key} = {value}")
    path = tmp_path / "wiring.toml"
    path.write_text("\n".join(lines) + "\n")
    return path


def test_figure_file_reads_both_figures(tmp_path):
    path = tmp_path / "wiring.toml"
    path.write_text(FIGURE_TEXT)
    assert wiring.read_figure(path) == wiring.Figure(0.15, 2.8)


def test_zero_overhead_is_read(tmp_path):
    assert wiring.read_figure(figure_file(tmp_path, "um_per_pin", "0.0")).um_per_pin == 0.0


@pytest.mark.parametrize("key, value, message", [
    ("ff_per_um", None, "no ff_per_um"),
    ("ff_per_um", '"0.15"', "positive number"),
    ("ff_per_um", "0.0", "positive number"),
    ("ff_per_um", "-0.15", "positive number"),
    ("ff_per_um", "true", "positive number"),
    ("ff_per_um", "nan", "positive number"),
    ("um_per_pin", None, "no um_per_pin"),
    ("um_per_pin", '"2.8"', "non-negative number"),
    ("um_per_pin", "-0.001", "non-negative number"),
    ("um_per_pin", "false", "non-negative number"),
    ("um_per_pin", "inf", "non-negative number"),
    ("um_per_pin", "nan", "non-negative number"),
    ("method", None, "no method"),
    ("overhead", None, "no overhead"),
    ("overhead", '" "', "no overhead"),
    ("run", None, "no run"),
])
def test_garbled_figure_file_fails(tmp_path, key, value, message):
    with pytest.raises(WiringError, match=message):
        wiring.read_figure(figure_file(tmp_path, key, value))


@pytest.mark.parametrize("text, message", [
    ("[figure\nff_per_um = 0.3\n", "cannot read"),
    ("[other]\nff_per_um = 0.3\n", "no table"),
])
def test_unreadable_figure_file_fails(tmp_path, text, message):
    path = tmp_path / "wiring.toml"
    path.write_text(text)
    with pytest.raises(WiringError, match=message):
        wiring.read_figure(path)


def test_committed_figures_match_a_new_extraction(tmp_path):
    for cell in wiring.SAMPLES:
        built(wiring.GDS / f"{cell}.gds")
    committed = wiring.read_figure()
    result = wiring.measure(tmp_path)
    assert len(result["nets"]) == 8
    assert result["ff_per_um"] == pytest.approx(committed.ff_per_um, rel=TOLERANCE)
    assert result["um_per_pin"] == pytest.approx(committed.um_per_pin, rel=TOLERANCE)


# ------------------------------------------------------------------------
# Routes
# ------------------------------------------------------------------------
def test_steiner_tree_of_a_cross_is_shorter_than_its_spanning_tree():
    cross = [(0, 1), (2, 1), (1, 0), (1, 2)]
    assert wiring.mst_length(cross) == pytest.approx(6.0)
    assert wiring.steiner_length(cross) == pytest.approx(4.0)


def test_steiner_tree_of_three_pins_is_their_half_perimeter():
    assert wiring.steiner_length([(0, 0), (5, 1), (2, 7)]) == pytest.approx(12.0)
    assert wiring.steiner_length([(3, 4), (3, 4)]) == 0.0


# ------------------------------------------------------------------------
# Stage arrangements and load spots
# ------------------------------------------------------------------------
CORE  = kdb.DBox(0, 0, 10, 10)
REACH = 3.6


def test_folded_row_takes_the_ring_from_both_ends():
    assert wiring.folded_row(5) == ((0, 4, 1, 3, 2),)
    assert wiring.folded_row(5, 1) == ((1, 0, 2, 4, 3),)


def test_facing_rows_run_out_along_one_row_and_back_along_the_other():
    assert wiring.facing_rows(5, 0, 3, 1) == ((0, 1, 2), (4, 3))
    assert wiring.facing_rows(5, 2, 2, -1) == ((2, 1), (3, 4, 0))


def test_every_arrangement_holds_each_stage_once():
    found = wiring.arrangements(5)
    assert len(found) == len(set(found)) == 26
    assert wiring.straight_row(5) in found
    for rows in found:
        assert sorted(index for row in rows for index in row) == list(range(5))


@pytest.mark.parametrize("gap, facing", [(REACH, True), (REACH + 0.01, False)])
def test_load_faces_the_stages_up_to_the_reach(gap, facing):
    above = kdb.DBox(2, 10 + gap, 8, 20 + gap)
    beside = kdb.DBox(-10 - gap, 2, -gap, 8)
    assert wiring.faces(above, CORE, REACH) == facing
    assert wiring.faces(beside, CORE, REACH) == facing


def test_load_off_a_corner_does_not_face_the_stages():
    assert not wiring.faces(kdb.DBox(10.5, 10.5, 20, 20), CORE, REACH)
    assert not wiring.faces(kdb.DBox(10, 11, 20, 20), CORE, REACH)


def test_only_facing_loads_on_the_same_node_are_anchors():
    near, other, far = kdb.DBox(0, 12, 10, 20), kdb.DBox(12, 0, 20, 10), kdb.DBox(0, 30, 10, 40)
    boxes = [("N2", near), ("N4", other), ("N2", far)]
    assert wiring.anchors("N2", boxes, CORE, REACH) == [CORE, near]
    assert wiring.anchors("N4", boxes, CORE, REACH) == [CORE, other]
    assert wiring.anchors(None, boxes, CORE, REACH) == [CORE]


def test_spot_clears_the_stages_nearest_the_point():
    shape = wiring.Shape(kdb.DTrans(), 4.0, 2.0, numpy.array([[1.0, 0.0, 1.5, 0.5]]))
    obstacles = numpy.array([[0.0, 0.0, 10.0, 10.0, REACH]])
    for points in ([[5.0, 12.0], [40.0, 40.0]], [[40.0, 40.0], [5.0, 12.0]]):
        assert wiring.spots(shape, obstacles, numpy.array(points), CORE, [CORE], REACH, 1) == \
            [pytest.approx((3.75, 10 + REACH))]


def test_spot_must_face_an_anchor_when_given_a_reach():
    shape = wiring.Shape(kdb.DTrans(), 4.0, 2.0, numpy.array([[1.0, 0.0, 1.5, 0.5]]))
    obstacles = numpy.array([[0.0, 0.0, 10.0, 10.0, REACH]])
    point = numpy.array([[40.0, 40.0]])
    free = wiring.spots(shape, obstacles, point, CORE, [CORE], None, 1)[0]
    bound = wiring.spots(shape, obstacles, point, CORE, [CORE], REACH, 1)[0]
    assert free == pytest.approx((38.75, 39.75))
    assert wiring.faces(kdb.DBox(bound[0], bound[1], bound[0] + 4, bound[1] + 2), CORE, REACH)


# ------------------------------------------------------------------------
# Netlist and layouts
# ------------------------------------------------------------------------
def test_netlist_lacking_a_node_fails(tmp_path):
    path = edited(tmp_path, built(wiring.NETLIST), "dco.spice",
                  lambda text: re.sub(r"\bN4\b", "N9", text))
    with pytest.raises(WiringError, match="no node N4"):
        wiring.place(path, built(wiring.GDS))


def test_netlist_lacking_a_cell_fails(tmp_path):
    path = edited(tmp_path, built(wiring.NETLIST), "dco.spice",
                  lambda text: re.sub(r"(?ms)^\.subckt coarse_bank .*?^\.ends\n", "", text))
    with pytest.raises(WiringError, match="no .subckt coarse_bank"):
        wiring.place(path, built(wiring.GDS))


def test_netlist_without_dco_fails(tmp_path):
    path = edited(tmp_path, built(wiring.NETLIST), "dco.spice",
                  lambda text: text.replace(".subckt dco ", ".subckt other "))
    with pytest.raises(WiringError, match="no .subckt dco"):
        wiring.place(path, built(wiring.GDS))


def test_unread_line_in_dco_fails(tmp_path):
    path = edited(tmp_path, built(wiring.NETLIST), "dco.spice",
                  lambda text: text.replace("\nX1 ", "\nR1 N1 N2 1k\nX1 ", 1))
    with pytest.raises(WiringError, match="unread line"):
        wiring.place(path, built(wiring.GDS))


def test_missing_layout_fails(tmp_path):
    for path in built(wiring.GDS).glob("*.gds"):
        if path.name != "fine_bank.gds":
            shutil.copy(path, tmp_path)
    with pytest.raises(WiringError, match="fine_bank.gds"):
        wiring.place(built(wiring.NETLIST), tmp_path)


@pytest.mark.parametrize("rows", [((0, 1, 2, 3),), ((0, 1, 2), (3, 3))])
def test_arrangement_without_each_stage_once_fails(rows):
    with pytest.raises(WiringError, match="each of the 5 stages once"):
        wiring.place(built(wiring.NETLIST), built(wiring.GDS), arranged=[rows])


def test_layout_without_the_node_pin_fails(tmp_path):
    for path in built(wiring.GDS).glob("*.gds"):
        shutil.copy(path, tmp_path)
    shutil.copy(tmp_path / "tg_stage.gds", tmp_path / "coarse_bank.gds")
    with pytest.raises(WiringError, match="coarse_bank"):
        wiring.place(built(wiring.NETLIST), tmp_path)


# ------------------------------------------------------------------------
# Allowance on the current build
# ------------------------------------------------------------------------
@pytest.fixture(scope="module")
def placement():
    return wiring.place(built(wiring.NETLIST), built(wiring.GDS))


def test_placement_has_every_cell_once_without_overlap(placement):
    names = [name for block in placement.blocks for name in block.name.split("+")]
    assert len(names) == len(set(names))
    boxes = [block.placed() for block in placement.blocks]
    for index, box in enumerate(boxes):
        for other in boxes[index + 1:]:
            assert not box.overlaps(other)
    assert placement.area <= wiring.AREA_LIMIT_UM2


def test_cells_keep_their_clearances(placement):
    stages = [block for block in placement.blocks if block.row.startswith(("row", "stage"))]
    loads = [block for block in placement.blocks if block not in stages]
    assert len(stages) == len(wiring.RING)
    for index, load in enumerate(loads):
        for other in stages + loads[index + 1:]:
            gap = placement.channel if other in stages else wiring.SPACE
            assert not load.placed().enlarged(gap - 1e-6, gap - 1e-6).overlaps(other.placed())


def test_every_load_faces_the_stages_or_a_load_on_its_node(placement):
    stages = [block for block in placement.blocks if block.row.startswith(("row", "stage"))]
    loads = [block for block in placement.blocks if block not in stages]
    assert wiring.strays(stages, loads, placement.channel) == 0


def test_every_node_pin_lies_inside_the_placement(placement):
    for node in wiring.RING:
        pins = [pin for block in placement.blocks for pin in block.pins_on(node)]
        assert len(pins) >= 2
        for pin in pins:
            assert placement.box.contains(pin.p1) and placement.box.contains(pin.p2)


def test_buffer_input_devices_sit_together(placement):
    buffer = next(block for block in placement.blocks if "+" in block.name)
    assert buffer.name.split("+")[:2] == ["XMBN1", "XMBP1"]


# The placement ranks arrangements by area before length. With the 2.39 um
# fingers and the eight-finger EN device the folded rows take less area
# and their ring routes come to 128.5 um against the straight row's 126.0.
@pytest.mark.xfail(strict=True, raises=AssertionError,
                   reason="the folded rows, chosen by area, have longer ring routes than "
                          "the straight row with the present stage cells")
def test_folded_placement_is_shorter_than_the_straight_row(placement):
    straight = wiring.place(built(wiring.NETLIST), built(wiring.GDS),
                            arranged=[wiring.straight_row(len(wiring.RING))])
    assert straight.rows == wiring.straight_row(len(wiring.RING))
    assert placement.rows != straight.rows
    assert sum(wiring.route_lengths(placement).values()) < \
        sum(wiring.route_lengths(straight).values())


def test_allowance_adds_the_overhead_of_every_pin(placement):
    figure = wiring.read_figure()
    with warnings.catch_warnings():
        warnings.simplefilter("error")
        found = wiring.allowance()
    lengths = wiring.route_lengths(placement)
    assert set(found) == set(wiring.RING)
    for node, value in found.items():
        pins = len(wiring.node_points(placement.blocks, node))
        assert pins >= 2
        assert lengths[node] <= placement.box.width() + placement.box.height()
        assert value - lengths[node] * figure.ff_per_um == \
            pytest.approx(figure.um_per_pin * pins * figure.ff_per_um, rel=1e-9)


@pytest.mark.parametrize("over, fits", [(-1.0, False), (1.0, True)])
def test_area_check_just_past_the_limit(monkeypatch, placement, over, fits):
    monkeypatch.setattr(wiring, "AREA_LIMIT_UM2", placement.area + over)
    with warnings.catch_warnings(record=True) as caught:
        warnings.simplefilter("always")
        assert wiring.check_area(placement) == fits
    assert any("um2" in str(item.message) for item in caught) != fits


def test_allowance_warns_when_no_placement_fits(monkeypatch):
    monkeypatch.setattr(wiring, "AREA_LIMIT_UM2", 100.0)
    with pytest.warns(UserWarning, match="over 100 um2"):
        found = wiring.allowance()
    assert all(value > 0 for value in found.values())
