#!/usr/bin/env python3
# ------------------------------------------------------------------------
# dco_layout.py  layout of the whole oscillator, the cell dco
# ------------------------------------------------------------------------
"""The dco cell: five stages, both coarse banks, the fine bank, the VCTRL
varactor and the output buffer, joined by nilgiri.route.

The coarse bank of N2 lies at the bottom and the coarse bank of N4 at the
top, mirrored so that both top-plate ports face the middle. Between them the
fine bank sits on the lower bank with X2 and X3 beside it, so that N2 stays
in the lower half, and the VCTRL varactor, X4, X1, X5 and the buffer form
one row under the upper bank. Every cell that a routed port reaches is
placed so that the port lies on a router track.

The inputs and OUT are on the left side, VCTRL on the right. Every port is
a met1 pad in the top cell, labelled with its schematic name, and the ring
nodes N1 to N5 carry labels on their drivers' metal.
"""

import argparse
import math
import pathlib
import sys

import klayout.db as kdb

HERE = pathlib.Path(__file__).resolve().parent
ROOT = HERE.parents[1]
for folder in (ROOT, HERE):
    if str(folder) not in sys.path:
        sys.path.insert(0, str(folder))

import bank_schematics  # noqa: E402
import banks  # noqa: E402
import routes  # noqa: E402
import stages  # noqa: E402
from nilgiri import device, guard, route, tech  # noqa: E402
from nilgiri.cell import LayoutError, new_cell, new_layout  # noqa: E402

NAME  = "dco"
PITCH = route.TRACK_PITCH
BITS  = 5

# ------------------------------------------------------------------------
# Floorplan, um. Gaps hold the routes that pass between the cells.
# ------------------------------------------------------------------------
LEFT       = 3.2    # channel of the coarse bits between the banks, and the input ports
RIGHT      = 1.2
BOTTOM     = 2.4    # coarse bits of the lower bank
TOP        = 2.4    # coarse bits of the upper bank
GAP_FINE   = 2.4    # fine bits out of the fine bank, N2 into the lower bank
GAP_BESIDE = 2.0    # N1 and N2 between the fine bank and X2
GAP_ROWS   = 2.8    # N1 and N3 between the two stage rows, EN and the supplies
GAP_UPPER  = 2.0    # N4 up to the upper bank
CELL_GAP   = 1.6    # between stages: n-well spacing, rounded up to tracks
VARACTOR_RISE = 1.0  # VCTRL varactor's gate bus above X4's input pad

# A stage's channel rows sit this far above its port's middle, which keeps
# all three rows 0.14 um clear of the rings' met1.
ROW_SHIFT   = 0.02

PORT_LENGTH = 1.2   # met1 port pads, along the edge's normal
PORT_PITCH  = 1.2   # between port pads on one edge

# orientation name to (rotation in degrees, mirror about the x axis)
ORIENT = {"R0": (0, False), "MX": (0, True), "MY": (180, True), "R180": (180, False)}


# ------------------------------------------------------------------------
# Placement
# ------------------------------------------------------------------------
class Placed:
    """A cell placed in the top cell, with its pins in top coordinates."""

    def __init__(self, top, cell, orient, left, bottom, align=None, leftwards=False,
                 on_row=False):
        rotation, mirror = ORIENT[orient]
        trans = kdb.DCplxTrans(1.0, rotation, mirror, 0.0, 0.0)
        box = cell.bbox().transformed(trans)
        dx, dy = left - box.left, bottom - box.bottom
        if align is not None:
            # move right (or left) until the named pin's centre lies on a track
            x = cell.find_pin(align).box.transformed(trans).center().x + dx
            step = math.floor(x / PITCH + 1e-9) if leftwards else math.ceil(x / PITCH - 1e-9)
            dx += step * PITCH - x
        if on_row:
            # move up until the pin's centre lies on a track row too
            y = cell.find_pin(align).box.transformed(trans).center().y + ROW_SHIFT + dy
            dy += math.ceil(y / PITCH - 1e-9) * PITCH - y
        self.trans = kdb.DCplxTrans(1.0, rotation, mirror, tech.snap(dx), tech.snap(dy))
        self.cell = cell
        top.cell.insert(kdb.DCellInstArray(cell.cell.cell_index(), self.trans))
        top.subcells.append((cell, self.trans))

    def box(self):
        return self.cell.bbox().transformed(self.trans)

    def pin(self, name):
        pin = self.cell.find_pin(name)
        return route.Terminal(pin.layer, pin.box.transformed(self.trans))

    def pins(self, name):
        return [route.Terminal(pin.layer, pin.box.transformed(self.trans))
                for pin in self.cell.pins if pin.name == name]

    def stub(self, top, name, side, row):
        """A stage port brought out on met1 along the channel between its rings.

        A stage's port is a met2 column across both rings, which the router
        can only leave at its ends, beyond the devices. A via at the
        channel's track row (-1, 0 or +1 from its middle) and a met1 run to
        the cell's left or right edge, in the cell's own frame, make a pad
        that the router reaches from beside the stage.
        """
        pin = self.cell.find_pin(name).box
        bbox = self.cell.bbox()
        x = pin.center().x
        y = tech.snap(pin.center().y + ROW_SHIFT + row * PITCH)
        half = route.PAD_WIDTH / 2
        if side == "left":
            box = kdb.DBox(bbox.left, y - half, x + route.PAD_LENGTH / 2, y + half)
        else:
            box = kdb.DBox(x - route.PAD_LENGTH / 2, y - half, bbox.right, y + half)
        box = box.transformed(self.trans)
        centre = self.trans * kdb.DPoint(x, y)
        route.via1(top, centre.x, centre.y)
        drawn = top.rect(tech.MET1, box.left, box.bottom, box.right, box.top)
        return route.Terminal(tech.MET1, drawn)

    def column(self, name, row):
        """Point on a stage port's column at a channel row, in top coordinates."""
        pin = self.cell.find_pin(name).box
        return self.trans * kdb.DPoint(pin.center().x, pin.center().y + ROW_SHIFT + row * PITCH)

    def piece(self, name):
        """The met1 or met2 rectangle of the cell that holds its pin, as a terminal.

        A bank's gate port is the end of a long bus, and the router may
        enter the bus anywhere along it.
        """
        pin = self.cell.find_pin(name)
        layout = self.cell.layout
        region = kdb.Region(self.cell.cell.begin_shapes_rec(layout.layer(*pin.layer))).merged()
        found = region.interacting(kdb.Region(pin.box.to_itype(layout.dbu)))
        polygons = list(found.each())
        if len(polygons) != 1 or not polygons[0].is_box():
            raise LayoutError(f"{self.cell.name}: the metal under pin {name} is no rectangle")
        box = polygons[0].bbox().to_dtype(layout.dbu)
        return route.Terminal(pin.layer, box.transformed(self.trans))


def bridge(top, first, second, row):
    """Join two neighbouring stage ports straight along their channels in met1.

    first and second are (Placed, pin); both channels lie on the same rows.
    """
    ends = [placed.column(pin, row) for placed, pin in (first, second)]
    if abs(ends[0].y - ends[1].y) > 1e-6:
        raise LayoutError(f"ports {first[1]} and {second[1]} do not share a channel row")
    left, right = sorted(point.x for point in ends)
    half = route.PAD_WIDTH / 2
    for point in ends:
        route.via1(top, point.x, point.y)
    box = top.rect(tech.MET1, left - route.PAD_LENGTH / 2, ends[0].y - half,
                   right + route.PAD_LENGTH / 2, ends[0].y + half)
    return route.Terminal(tech.MET1, box)


def cells(sizes, stage_sizes, layout):
    """Every cell of the oscillator, drawn into layout by the project's generators."""
    buffer = {key.split(".", 1)[1]: (entry["w"], entry["l"], entry["nf"])
              for key, entry in sizes.items() if key.startswith("buffer.")}
    control = sizes["control.varactor"]
    count = bank_schematics.fingers(control["w"])
    inner = device.varactor(control["w"], control["l"], count, layout=layout,
                            name="vctrl_varactor_core")
    return {
        "nand": stages.nand_stage(stage_sizes, layout, "nand_stage"),
        "tg": stages.tg_stage(stage_sizes, layout, "tg_stage"),
        "buffer": stages.out_buffer(buffer, layout, "out_buffer"),
        "coarse": banks.coarse_bank(sizes, "coarse_bank", layout),
        "fine": banks.fine_bank(sizes, "fine_bank", layout),
        "varactor": guard.enclose(inner, "vctrl_varactor"),
    }


def level(cell, channel):
    """Bottom edge that puts a stage's middle channel row at channel."""
    return channel - ROW_SHIFT - cell.find_pin("A").box.center().y + cell.bbox().bottom


def floorplan(top, parts):
    """Place every cell; returns ({instance: Placed}, routing area)."""
    coarse, fine, nand, tg = parts["coarse"], parts["fine"], parts["nand"], parts["tg"]
    buffer, varactor = parts["buffer"], parts["varactor"]
    nand_width, tg_width = nand.bbox().width(), tg.bbox().width()
    placed = {}

    placed["XC2"] = Placed(top, coarse, "R0", LEFT, BOTTOM, align="N")
    bank_box = placed["XC2"].box()
    y = bank_box.top + GAP_FINE

    # lower row: the fine bank, then X2 and X3 level with its top
    placed["XF1"] = Placed(top, fine, "R0", bank_box.left, y, align="F[0]")
    fine_box = placed["XF1"].box()
    stage_y = fine_box.top - tg.bbox().height()
    placed["X2"] = Placed(top, tg, "R0", fine_box.right + GAP_BESIDE, stage_y, align="A",
                          on_row=True)
    channel = placed["X2"].column("A", 0).y
    placed["X3"] = Placed(top, nand, "R0", placed["X2"].box().right + CELL_GAP,
                          level(nand, channel), align="A")

    y = max(placed[name].box().top for name in ("XF1", "X2", "X3")) + GAP_ROWS

    # upper row from the right: the VCTRL varactor, X4, X1, X5 and the buffer
    # the cell that reaches furthest below its channel sets the row
    drop = min(level(cell, 0.0) for cell in (nand, tg))
    channel = math.ceil((y - drop) / PITCH - 1e-9) * PITCH
    right = bank_box.right - varactor.bbox().width() - CELL_GAP
    placed["X4"] = Placed(top, tg, "MY", right - tg_width, level(tg, channel), align="A",
                          leftwards=True)
    placed["X1"] = Placed(top, nand, "R0", placed["X4"].box().left - CELL_GAP - nand_width,
                          level(nand, channel), align="A", leftwards=True)
    placed["X5"] = Placed(top, nand, "MY", placed["X1"].box().left - CELL_GAP - nand_width,
                          level(nand, channel), align="A", leftwards=True)
    placed["XB"] = Placed(top, buffer, "MY",
                          placed["X5"].box().left - CELL_GAP - buffer.bbox().width(),
                          channel - ROW_SHIFT - buffer.find_pin("A").box.center().y
                          + buffer.bbox().bottom,
                          align="A", leftwards=True)

    # VCTRL varactor mirrored, gate bus at the bottom, a short hop over its
    # ring above the row of X4's input pad
    flip = kdb.DCplxTrans(1.0, 0, True, 0.0, 0.0)
    gate = varactor.find_pin("G").box.transformed(flip).center().y
    bottom = varactor.bbox().transformed(flip).bottom
    target = placed["X4"].column("A", -1).y + VARACTOR_RISE
    placed["XCV3"] = Placed(top, varactor, "MX", placed["X4"].box().right + CELL_GAP,
                            target - gate + bottom)
    y = max(item.box().top for item in placed.values()) + GAP_UPPER

    placed["XC4"] = Placed(top, coarse, "MX", LEFT, y, align="N")
    height = placed["XC4"].box().top + TOP
    width = max(item.box().right for item in placed.values()) + RIGHT
    return placed, kdb.DBox(0.0, 0.0, tech.snap(width), tech.snap(height))


# ------------------------------------------------------------------------
# Ports
# ------------------------------------------------------------------------
def port_pad(top, area, side, y):
    """A met1 pad on the left or right edge, centred on the track row at y."""
    y = round(y / PITCH) * PITCH
    half = route.PAD_WIDTH / 2
    if side == "left":
        box = kdb.DBox(area.left, y - half, area.left + PORT_LENGTH, y + half)
    else:
        box = kdb.DBox(area.right - PORT_LENGTH, y - half, area.right, y + half)
    box = top.rect(tech.MET1, box.left, box.bottom, box.right, box.top)
    return route.Terminal(tech.MET1, box)


def nets(top, placed, area):
    """{net: terminals}, ring nodes first, and {port: pad terminal}."""
    X = placed
    coarse_bits = [f"C[{bit}]" for bit in range(BITS)]
    fine_bits = [f"F[{bit}]" for bit in range(BITS)]
    fine = X["XF1"]
    var4 = [(cell, trans) for cell, trans in fine.cell.subcells if cell.name.endswith("_var4")]
    if len(var4) != 1:
        raise LayoutError("the fine bank has no single varactor of bit 4")
    cell, trans = var4[0]
    fine_n = route.Terminal(tech.MET1, cell.find_pin("G").box.transformed(trans)
                            .transformed(fine.trans))
    # The fine bank's VSS pin is a ring side too narrow for a via's pad;
    # the top side of the varactors' ring faces the stages.
    rings = [(cell, trans) for cell, trans in fine.cell.subcells
             if cell.name.endswith("_var_ring")]
    if len(rings) != 1:
        raise LayoutError("the fine bank has no single varactor ring")
    ring = rings[0][0]
    metal = kdb.Region(ring.cell.begin_shapes_rec(ring.layer(tech.MET1))).bbox()
    metal = metal.to_dtype(ring.layout.dbu).transformed(rings[0][1]).transformed(fine.trans)
    fine_vss = route.Terminal(tech.MET1, kdb.DBox(metal.left, metal.top - guard.METAL_WIDTH,
                                                  metal.right, metal.top))

    # Neighbours in a row join straight along their channels. Every other
    # stage port is brought out to its cell's edge along a channel row.
    low, middle, high = -1, 0, 1
    n2 = bridge(top, (X["X2"], "Y"), (X["X3"], "A"), middle)
    n5 = bridge(top, (X["X5"], "Y"), (X["X1"], "A"), middle)
    n5_buffer = bridge(top, (X["X5"], "Y"), (X["XB"], "A"), low)
    pad = {
        ("X2", "A"): X["X2"].stub(top, "A", "left", low),
        ("X2", "Y"): X["X2"].stub(top, "Y", "left", high),
        ("X3", "Y"): X["X3"].stub(top, "Y", "right", high),
        ("X3", "B"): X["X3"].stub(top, "B", "right", low),
        ("X1", "Y"): X["X1"].stub(top, "Y", "left", low),
        ("X1", "B"): X["X1"].stub(top, "B", "right", middle),
        ("X5", "A"): X["X5"].stub(top, "A", "left", high),
        ("X5", "B"): X["X5"].stub(top, "B", "right", high),
        ("X4", "A"): X["X4"].stub(top, "A", "left", low),
        ("X4", "Y"): X["X4"].stub(top, "Y", "right", high),
        ("XB", "Y"): X["XB"].stub(top, "Y", "right", low),
    }
    # the top-level metal that each ring node's route starts from
    seeds = {"N1": [pad["X1", "Y"]], "N2": [n2, pad["X2", "Y"]], "N3": [pad["X3", "Y"]],
             "N4": [pad["X4", "Y"]], "N5": [n5, n5_buffer]}

    found = {
        "N1": [pad["X1", "Y"], pad["X2", "A"]],
        "N2": [pad["X2", "Y"], X["XC2"].pin("N"), fine_n],
        "N3": [pad["X3", "Y"], pad["X4", "A"], X["XCV3"].pin("G")],
        "N4": [pad["X4", "Y"], pad["X5", "A"], X["XC4"].pin("N")],
    }

    # ports: inputs and OUT on the left, by the cells that they reach; VCTRL on the right
    ports = {}
    lower = X["XC2"].box()
    for index, bit in enumerate(reversed(coarse_bits)):
        ports[bit] = port_pad(top, area, "left", lower.bottom + 1.2 + PORT_PITCH * index)
    fine_box = X["XF1"].box()
    for index, bit in enumerate(reversed(fine_bits)):
        ports[bit] = port_pad(top, area, "left", fine_box.bottom + 0.8 + PORT_PITCH * index)
    upper = X["X5"].box()
    ports["VSS"] = port_pad(top, area, "left", upper.bottom - 1.6)
    ports["EN"] = port_pad(top, area, "left", upper.bottom + 0.8)
    ports["OUT"] = port_pad(top, area, "left", X["XB"].column("Y", -1).y)
    ports["VDD"] = port_pad(top, area, "left", upper.top - 0.8)
    ports["VCTRL"] = port_pad(top, area, "right", X["XCV3"].box().top + 0.8)

    found["EN"] = [pad[name, "B"] for name in ("X1", "X3", "X5")] + [ports["EN"]]
    for bit in coarse_bits:
        found[bit] = [X["XC2"].piece(bit), X["XC4"].piece(bit), ports[bit]]
    for bit in fine_bits:
        found[bit] = [X["XF1"].pin(bit), ports[bit]]
    found["VCTRL"] = [X["XCV3"].pin("W"), ports["VCTRL"]]
    found["OUT"] = [pad["XB", "Y"], ports["OUT"]]
    supplied = ("X1", "X2", "X3", "X4", "X5", "XB", "XF1")
    found["VDD"] = [X[name].pins("VDD")[0] for name in supplied] + [ports["VDD"]]
    found["VSS"] = [X[name].pins("VSS")[0] for name in supplied if name != "XF1"] \
        + [fine_vss] + [X[name].pin("VSS") for name in ("XC2", "XC4", "XCV3")] + [ports["VSS"]]
    return found, ports, seeds


def ring_routes(top, seeds):
    """{node: (met1 squares, met2 squares, via1 cuts)} of the ring routes in the top cell."""
    layer_of = {"met1": top.layer(tech.MET1), "via1": top.layer(tech.VIA1),
                "met2": top.layer(tech.MET2)}
    boxes = {node: [(routes.LAYER_NAMES[terminal.layer], terminal.box.to_itype(tech.DBU))
                    for terminal in terminals] for node, terminals in seeds.items()}
    try:
        return routes.measure(top.cell, layer_of, boxes, round(route.PAD_WIDTH / tech.DBU))
    except routes.RouteResistanceError as error:
        raise LayoutError(f"{NAME}: {error}") from None


# ------------------------------------------------------------------------
# Build
# ------------------------------------------------------------------------
def build(sizes_path=bank_schematics.SIZES, stage_sizes_path=stages.SIZES):
    """The dco Cell, routed and labelled."""
    sizes = bank_schematics.load_sizes(sizes_path)
    stage_sizes = stages.load_sizes(stage_sizes_path)
    layout = new_layout()
    parts = cells(sizes, stage_sizes, layout)
    top = new_cell(layout, NAME)
    placed, area = floorplan(top, parts)
    routed, ports, seeds = nets(top, placed, area)
    top.routes = route.route(top, routed, area)
    top.ring_routes = ring_routes(top, seeds)

    # ring nodes labelled on their driver's metal, so benches can probe them
    for node, terminals in seeds.items():
        centre = terminals[0].box.center()
        label = kdb.DText(node, kdb.DTrans(centre.x, centre.y))
        top.cell.shapes(top.layer(tech.LABELS[terminals[0].layer])).insert(label)
    for name, terminal in ports.items():
        top.pin(name, terminal.layer, terminal.box)
    top.ports = ["OUT", "EN"] + [f"C[{bit}]" for bit in reversed(range(BITS))] \
        + [f"F[{bit}]" for bit in reversed(range(BITS))] + ["VCTRL", "VDD", "VSS"]
    top.placed = placed
    top.area = area
    return top


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--out", default="build", help="build folder")
    parser.add_argument("--sizes", default=str(bank_schematics.SIZES))
    parser.add_argument("--stage-sizes", default=str(stages.SIZES))
    args = parser.parse_args(argv)
    try:
        top = build(args.sizes, args.stage_sizes)
    except (LayoutError, bank_schematics.SizeError) as error:
        print(f"dco_layout.py: {error}", file=sys.stderr)
        return 1
    out = pathlib.Path(args.out) / "gds"
    out.mkdir(parents=True, exist_ok=True)
    top.write_gds(out / f"{NAME}.gds")
    routes.write(out / f"{NAME}_routes.toml", top.ring_routes)
    area = top.area
    print(f"dco: {area.width():.2f} x {area.height():.2f} um = {area.width() * area.height():.0f} um2")
    for name, item in top.placed.items():
        box = item.box()
        print(f"  {name:<5} {item.cell.name:<14} {box.left:7.2f} {box.bottom:7.2f} "
              f"{box.width():6.2f} {box.height():6.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
