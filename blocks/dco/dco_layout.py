#!/usr/bin/env python3
# ------------------------------------------------------------------------
# dco_layout.py  layout of the whole oscillator, the cell dco
# ------------------------------------------------------------------------
"""The dco cell: five stages, both coarse banks, the fine bank, the VCTRL
varactor and the output buffer, joined by nilgiri.route.

The floorplan follows the one that the sizing's wiring allowance was worked
on (wiring.py): the coarse bank of N2 at the bottom with the fine bank above
it, two rows of stages, X1 X2 X3 below and X5 X4 above, both running
towards the middle, and the coarse bank of N4 at the top, mirrored so that
its top plate's port faces the stages too. The buffer sits left of X5 and
the VCTRL varactor right of X4. Every cell that a routed port reaches is
placed so that the port lies on a router track.

The input ports are on the left side, OUT and VCTRL on the right. Every
port is a met1 pad in the top cell, labelled with its schematic name.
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
import stages  # noqa: E402
from nilgiri import device, guard, route, tech  # noqa: E402
from nilgiri.cell import LayoutError, new_cell, new_layout  # noqa: E402

NAME  = "dco"
PITCH = route.TRACK_PITCH
BITS  = 5

# ------------------------------------------------------------------------
# Floorplan, um. Gaps hold the routes that pass between the cells.
# ------------------------------------------------------------------------
LEFT       = 3.6    # channel of the coarse bits between the banks, and the input ports
RIGHT      = 1.2
BOTTOM     = 2.4    # coarse bits of the lower bank
TOP        = 2.4    # coarse bits of the upper bank
GAP_FINE   = 2.8    # fine bits out of the fine bank, N2 up from the lower bank
GAP_ROW2   = 3.6    # N2 from the fine bank to the stages
GAP_ROWS   = 3.6    # the ring's channel between the stage rows
GAP_UPPER  = 2.4    # N4 down from the upper bank
CELL_GAP   = 1.6    # between stages: n-well spacing, rounded up to tracks

PORT_LENGTH = 1.2   # met1 port pads, along the edge's normal
PORT_PITCH  = 1.2   # between port pads on one edge

# orientation name to (rotation in degrees, mirror about the x axis)
ORIENT = {"R0": (0, False), "MX": (0, True), "MY": (180, True), "R180": (180, False)}


# ------------------------------------------------------------------------
# Placement
# ------------------------------------------------------------------------
class Placed:
    """A cell placed in the top cell, with its pins in top coordinates."""

    def __init__(self, top, cell, orient, left, bottom, align=None, leftwards=False):
        rotation, mirror = ORIENT[orient]
        trans = kdb.DCplxTrans(1.0, rotation, mirror, 0.0, 0.0)
        box = cell.bbox().transformed(trans)
        dx, dy = left - box.left, bottom - box.bottom
        if align is not None:
            # move right (or left) until the named pin's centre lies on a track
            x = cell.find_pin(align).box.transformed(trans).center().x + dx
            step = math.floor(x / PITCH + 1e-9) if leftwards else math.ceil(x / PITCH - 1e-9)
            dx += step * PITCH - x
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


def floorplan(top, parts):
    """Place every cell; returns ({instance: Placed}, routing area)."""
    coarse, fine, nand, tg = parts["coarse"], parts["fine"], parts["nand"], parts["tg"]
    bank = coarse.bbox()
    placed = {}

    y = BOTTOM
    placed["XC2"] = Placed(top, coarse, "R0", LEFT, y, align="N")
    bank_box = placed["XC2"].box()
    centre = placed["XC2"].pin("N").box.center().x
    y = bank_box.top + GAP_FINE

    # fine bank centred on the coarse bank's top port, F ports on tracks
    fine_width = fine.bbox().width()
    placed["XF1"] = Placed(top, fine, "R0", centre - fine_width / 2, y, align="F[0]")
    y = placed["XF1"].box().top + GAP_ROW2

    # lower stage row: X1 mirrored so that its Y faces X2's A
    tg_width, nand_width = tg.bbox().width(), nand.bbox().width()
    x2 = centre - tg_width + 2.0
    placed["X2"] = Placed(top, tg, "R0", x2, y, align="A")
    x3 = placed["X2"].box().right + CELL_GAP
    placed["X3"] = Placed(top, nand, "R0", x3, y, align="A")
    x1 = placed["X2"].box().left - CELL_GAP - nand_width
    placed["X1"] = Placed(top, nand, "MY", x1, y, align="A", leftwards=True)
    y = max(placed[name].box().top for name in ("X1", "X2", "X3")) + GAP_ROWS

    # upper stage row, mirrored: X4 above X2, X5 above X1
    placed["X4"] = Placed(top, tg, "MY", placed["X2"].box().left, y, align="A")
    placed["X5"] = Placed(top, nand, "MY", placed["X1"].box().left, y, align="A")
    buffer = parts["buffer"]
    placed["XB"] = Placed(top, buffer, "R0",
                          placed["X5"].box().left - CELL_GAP - buffer.bbox().width(), y,
                          align="A", leftwards=True)
    placed["XCV3"] = Placed(top, parts["varactor"], "R0", placed["X4"].box().right + CELL_GAP,
                            y + 2.0)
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

    found = {
        "N1": [X["X1"].pin("Y"), X["X2"].pin("A")],
        "N2": [X["X2"].pin("Y"), X["X3"].pin("A"), X["XC2"].pin("N"), fine_n],
        "N3": [X["X3"].pin("Y"), X["X4"].pin("A"), X["XCV3"].pin("G")],
        "N4": [X["X4"].pin("Y"), X["X5"].pin("A"), X["XC4"].pin("N")],
        "N5": [X["X5"].pin("Y"), X["X1"].pin("A"), X["XB"].pin("A")],
    }

    # ports: inputs on the left, by the cells that they reach; OUT and VCTRL on the right
    ports = {}
    lower = X["XC2"].box()
    for index, bit in enumerate(reversed(coarse_bits)):
        ports[bit] = port_pad(top, area, "left", lower.bottom + 1.2 + PORT_PITCH * index)
    fine_box = X["XF1"].box()
    for index, bit in enumerate(reversed(fine_bits)):
        ports[bit] = port_pad(top, area, "left", fine_box.bottom + 0.8 + PORT_PITCH * index)
    row2 = X["X1"].box()
    ports["EN"] = port_pad(top, area, "left", row2.center().y)
    ports["VSS"] = port_pad(top, area, "left", row2.bottom + 0.8)
    ports["VDD"] = port_pad(top, area, "left", row2.top - 0.8)
    row1 = X["X4"].box()
    ports["OUT"] = port_pad(top, area, "right", row1.top + 0.8)
    ports["VCTRL"] = port_pad(top, area, "right", X["XCV3"].box().bottom - 0.8)

    found["EN"] = [X[name].pin("B") for name in ("X1", "X3", "X5")] + [ports["EN"]]
    for bit in coarse_bits:
        found[bit] = [X["XC2"].piece(bit), X["XC4"].piece(bit), ports[bit]]
    for bit in fine_bits:
        found[bit] = [X["XF1"].pin(bit), ports[bit]]
    found["VCTRL"] = [X["XCV3"].pin("W"), ports["VCTRL"]]
    found["OUT"] = [X["XB"].pin("Y"), ports["OUT"]]
    supplied = ("X1", "X2", "X3", "X4", "X5", "XB", "XF1")
    found["VDD"] = [X[name].pins("VDD")[0] for name in supplied] + [ports["VDD"]]
    found["VSS"] = [X[name].pins("VSS")[0] for name in supplied if name != "XF1"] \
        + [fine_vss] + [X[name].pin("VSS") for name in ("XC2", "XC4", "XCV3")] + [ports["VSS"]]
    return found, ports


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
    routed, ports = nets(top, placed, area)
    top.routes = route.route(top, routed, area)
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
    area = top.area
    print(f"dco: {area.width():.2f} x {area.height():.2f} um = {area.width() * area.height():.0f} um2")
    for name, item in top.placed.items():
        box = item.box()
        print(f"  {name:<5} {item.cell.name:<14} {box.left:7.2f} {box.bottom:7.2f} "
              f"{box.width():6.2f} {box.height():6.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
