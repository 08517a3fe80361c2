# ------------------------------------------------------------------------
# test_dco_layout.py  whole-oscillator layout script
# ------------------------------------------------------------------------
import pathlib
import sys

import klayout.db as kdb
import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
for folder in (ROOT, ROOT / "blocks" / "dco"):
    if str(folder) not in sys.path:
        sys.path.insert(0, str(folder))

import dco_layout  # noqa: E402
import wiring  # noqa: E402
from nilgiri import route, tech  # noqa: E402
from nilgiri.cell import LayoutError, new_cell, new_layout  # noqa: E402

SCHEMATIC = ROOT / "build" / "netlist" / "dco.spice"


@pytest.fixture(scope="module")
def dco():
    return dco_layout.build()


# ------------------------------------------------------------------------
# Ports and nets
# ------------------------------------------------------------------------
def test_every_schematic_port_is_a_labelled_pad(dco):
    ports = wiring.read_netlist(SCHEMATIC).ports
    assert sorted(dco.ports) == sorted(ports)
    for name in ports:
        pins = [pin for pin in dco.pins if pin.name == name]
        assert len(pins) == 1, name
        assert pins[0].layer == tech.MET1


def test_pads_lie_on_the_outline(dco):
    for pin in dco.pins:
        assert pin.box.left == pytest.approx(dco.area.left) or \
            pin.box.right == pytest.approx(dco.area.right), pin.name


def test_every_routed_net_is_a_net_of_the_schematic(dco):
    netlist = wiring.read_netlist(SCHEMATIC)
    nets = {net for item in netlist.instances for net in item.nets}
    assert set(dco.routes) <= nets
    # N5 is drawn straight along the channels of X5, X1 and the buffer, not routed
    assert "N5" not in dco.routes
    assert {"N1", "N2", "N3", "N4", "VDD", "VSS", "OUT", "EN"} <= set(dco.routes)


def test_ring_nodes_are_labelled_in_the_top_cell(dco):
    found = {}
    for spec in (tech.MET1, tech.MET2):
        for shape in dco.cell.shapes(dco.layer(tech.LABELS[spec])).each():
            if shape.is_text():
                found.setdefault(shape.text.string, []).append(spec)
    for node in ("N1", "N2", "N3", "N4", "N5"):
        assert len(found.get(node, [])) == 1, node


def test_cells_keep_clear_of_each_other(dco):
    boxes = [(name, item.box()) for name, item in dco.placed.items()]
    for index, (name, box) in enumerate(boxes):
        assert dco.area.contains(box.p1) and dco.area.contains(box.p2), name
        for other, second in boxes[index + 1:]:
            assert not box.overlaps(second), (name, other)


def test_stage_ports_lie_on_tracks(dco):
    for name in ("X1", "X2", "X3", "X4", "X5", "XB"):
        x = dco.placed[name].column("A", 0).x
        assert x / dco_layout.PITCH == pytest.approx(round(x / dco_layout.PITCH), abs=1e-6), name


# ------------------------------------------------------------------------
# Helpers refuse what they cannot draw
# ------------------------------------------------------------------------
def test_bridge_refuses_ports_on_different_rows(dco):
    layout = new_layout()
    top = new_cell(layout, "bridge_test")
    nand = dco_layout.stages.nand_stage(dco_layout.stages.load_sizes(), layout, "nand")
    first = dco_layout.Placed(top, nand, "R0", 0.0, 0.0, align="A", on_row=True)
    second = dco_layout.Placed(top, nand, "R0", 12.0, 0.4, align="A", on_row=True)
    with pytest.raises(LayoutError, match="do not share a channel row"):
        dco_layout.bridge(top, (first, "Y"), (second, "A"), 0)


def test_piece_refuses_metal_that_is_no_rectangle():
    layout = new_layout()
    child = new_cell(layout, "child")
    child.rect(tech.MET1, 0, 0, 2, 0.3)
    child.rect(tech.MET1, 0, 0, 0.3, 2)
    child.pin("P", tech.MET1, kdb.DBox(0, 0, 0.3, 0.3))
    top = new_cell(layout, "top")
    placed = dco_layout.Placed(top, child, "R0", 0.0, 0.0)
    with pytest.raises(LayoutError, match="no rectangle"):
        placed.piece("P")


@pytest.mark.parametrize("side", ["left", "right"])
def test_port_pad_holds_a_track(side):
    layout = new_layout()
    top = new_cell(layout, "pads")
    area = kdb.DBox(0, 0, 10.13, 10)
    terminal = dco_layout.port_pad(top, area, side, 3.0)
    box = terminal.box
    inner = (box.left + route.PAD_LENGTH / 2, box.right - route.PAD_LENGTH / 2)
    tracks = [index * dco_layout.PITCH for index in range(40)
              if inner[0] - 1e-9 <= index * dco_layout.PITCH <= inner[1] + 1e-9]
    assert tracks
