# ------------------------------------------------------------------------
# banks.py  layouts of the coarse and fine banks
# ------------------------------------------------------------------------
"""coarse_bank is one node's switched MIM array; fine_bank holds the five
varactors with the inverters that drive their wells.

Sizes come from sizes.toml, as in the reference schematics.
"""

import argparse
import math
import pathlib
import sys

import klayout.db as kdb

HERE = pathlib.Path(__file__).resolve().parent
sys.path.insert(0, str(HERE))

from bank_schematics import SIZES, SizeError, driver_size, fingers, load_sizes  # noqa: E402

from nilgiri import caparray, device, guard, route, tech  # noqa: E402
from nilgiri.cell import LayoutError, new_cell, new_layout  # noqa: E402

BITS = 5

# fine bank spacings, um
N_CLEARANCE = 1.5
RING_SPACE  = 0.4
W_TRACK     = 0.2
F_TRACK     = 0.6
SPINE_WIDTH = tech.MET1_WIDTH


# ------------------------------------------------------------------------
# Coarse bank
# ------------------------------------------------------------------------
def coarse_bank(sizes, name="coarse_bank", layout=None):
    mim, switch = sizes["coarse.mim"], sizes["coarse.switch"]
    return caparray.array(mim["w"], mim["l"], switch["w"], switch["l"], switch["nf"],
                          bits=BITS, name=name, top_port="N", gate_port="C", layout=layout)


# ------------------------------------------------------------------------
# Fine bank
# ------------------------------------------------------------------------
def guard_ring(top, name, kind, box):
    """A closed ring of kind around box, in its own cell; returns its outer box."""
    ring = new_cell(top.layout, name)
    outer = guard.draw(ring, kind, box)
    top.place(ring)
    return kdb.DBox(*outer)


def placed_pin(placed, pin):
    cell, trans = placed
    return cell.find_pin(pin).box.transformed(trans)


def fine_bank(sizes, name="fine_bank", layout=None):
    varactor, pmos, nmos = sizes["fine.varactor"], sizes["fine.pmos"], sizes["fine.nmos"]
    layout = layout or new_layout()
    top = new_cell(layout, name)

    # varactor row with its gate buses in line on y = 0. Each varactor's
    # origin sits on the router's track pitch, so that every F port column
    # lies on a track of a level above that places the bank on the pitch.
    varactors, row, x = [], kdb.DBox(), 0.0
    for bit in range(BITS):
        width = varactor["w"] * 2 ** bit
        cell = device.varactor(width, varactor["l"], fingers(width), layout=layout,
                               name=f"{name}_var{bit}")
        box = cell.bbox()
        x = tech.snap(math.ceil((x - box.left) / route.TRACK_PITCH - 1e-9) * route.TRACK_PITCH)
        y = tech.snap(-cell.find_pin("G").box.center().y)
        top.place(cell, x, y)
        trans = kdb.DCplxTrans(1.0, 0, False, x, y)
        varactors.append((cell, trans))
        row += box.transformed(trans)
        x = tech.snap(x + box.right + tech.NWELL_SPACE)

    # The ring's top side is drawn N_CLEARANCE further off than usual, because
    # at 0.14 um its VSS band couples about 2 fF to N along the row.
    var_ring = guard_ring(top, f"{name}_var_ring", "ptap",
                          kdb.DBox(row.left, row.bottom, row.right, row.top + N_CLEARANCE))

    # well drivers, each below its own varactor, sources in line
    def driver_row(kind, size, ring_top):
        cells = []
        for bit in range(BITS):
            scaled = driver_size(size, bit)
            cells.append(device.mos(kind, scaled["w"], scaled["l"], scaled["nf"], layout=layout,
                                    name=f"{name}_{kind[0]}{bit}"))
        box_top = tech.snap(ring_top - guard.TAP_WIDTH - guard.CLEARANCE)
        source_y = box_top - max(cell.bbox().top - cell.find_pin("S").box.bottom for cell in cells)
        placed, boxes = [], []
        for cell, (_, trans) in zip(cells, varactors):
            y = tech.snap(source_y - cell.find_pin("S").box.bottom)
            top.place(cell, trans.disp.x, y)
            placed.append((cell, kdb.DCplxTrans(1.0, 0, False, trans.disp.x, y)))
            boxes.append(cell.bbox().transformed(placed[-1][1]))
        for bit, (left, right) in enumerate(zip(boxes, boxes[1:])):
            if right.left - left.right < tech.LVTN_SPACE - 1e-9:
                raise LayoutError(f"{name}: the {kind} of bit {bit} is wider than its varactor "
                                  f"and the well gap")
        bottom = min(box.bottom for box in boxes)
        return placed, kdb.DBox(row.left, bottom, row.right, box_top)

    # The NMOS ring's top side is the varactor ring's bottom side.
    nfets, box = driver_row("nfet", nmos, var_ring.bottom + guard.TAP_WIDTH)
    nmos_ring = guard_ring(top, f"{name}_nmos_ring", "ptap", box)
    pfets, box = driver_row("pfet", pmos, nmos_ring.bottom - RING_SPACE)
    pmos_ring = guard_ring(top, f"{name}_pmos_ring", "ntap", box)

    # sources strapped down onto their rings
    for placed, ring in ((nfets, nmos_ring), (pfets, pmos_ring)):
        band = tech.snap(ring.bottom + guard.TAP_WIDTH / 2)
        for driver in placed:
            source = placed_pin(driver, "S")
            top.rect(tech.MET1, source.left, band, source.right, source.top)

    # well and gate runs on met2, wells up to the varactors, gates down to the ports
    half = route.PAD_WIDTH / 2
    for bit in range(BITS):
        origin = varactors[bit][1].disp.x
        well_x, gate_x = tech.snap(origin + W_TRACK), tech.snap(origin + F_TRACK)
        wells = [placed_pin(placed, pin).center().y
                 for placed, pin in ((varactors[bit], "W"), (nfets[bit], "D"), (pfets[bit], "D"))]
        gates = [placed_pin(placed, "G").center().y for placed in (nfets[bit], pfets[bit])]
        for y in wells:
            route.via1(top, well_x, y)
        for y in gates:
            route.via1(top, gate_x, y)
        top.rect(tech.MET2, well_x - half, wells[-1], well_x + half, wells[0])
        port = top.rect(tech.MET2, gate_x - half, pmos_ring.bottom, gate_x + half, gates[0])
        top.pin(f"F[{bit}]", tech.MET2, kdb.DBox(port.left, port.bottom, port.right,
                                                 port.bottom + guard.TAP_WIDTH))

    # N spine: narrow met1 bridges between the gate buses, over the well gaps only
    buses = [placed_pin(placed, "G") for placed in varactors]
    for left, right in zip(buses, buses[1:]):
        top.rect(tech.MET1, left.right, -SPINE_WIDTH / 2, right.left, SPINE_WIDTH / 2)
    inset = (guard.TAP_WIDTH - guard.METAL_WIDTH) / 2
    top.pin("N", tech.MET1, kdb.DBox(buses[0].left, -SPINE_WIDTH / 2, buses[-1].right,
                                     SPINE_WIDTH / 2))
    top.pin("VDD", tech.MET1, kdb.DBox(pmos_ring.left + inset, pmos_ring.bottom + inset,
                                       pmos_ring.right - inset,
                                       pmos_ring.bottom + inset + guard.METAL_WIDTH))
    top.pin("VSS", tech.MET1, kdb.DBox(nmos_ring.left + inset, nmos_ring.bottom + inset,
                                       nmos_ring.left + inset + guard.METAL_WIDTH,
                                       nmos_ring.top - inset))
    top.ports = ["N"] + [f"F[{bit}]" for bit in reversed(range(BITS))] + ["VDD", "VSS"]

    # own netlist, as the schematic has it
    for bit in range(BITS):
        well = f"W{bit}"
        width = varactor["w"] * 2 ** bit
        for finger in range(fingers(width)):
            top.devices.append(device.varactor_line(f"CV{bit}_{finger}", "N", well, "VSS",
                                                    width / fingers(width), varactor["l"]))
        p, n = driver_size(pmos, bit), driver_size(nmos, bit)
        top.devices.append(device.spice_line(f"MP{bit}", "pfet", well, f"F[{bit}]", "VDD", "VDD",
                                             p["w"], p["l"], p["nf"]))
        top.devices.append(device.spice_line(f"MN{bit}", "nfet", well, f"F[{bit}]", "VSS", "VSS",
                                             n["w"], n["l"], n["nf"]))
    return top


# ------------------------------------------------------------------------
# Main
# ------------------------------------------------------------------------
BUILDERS = {"coarse_bank": coarse_bank, "fine_bank": fine_bank}


def main(argv=None):
    parser = argparse.ArgumentParser(description="Write the bank layouts.")
    parser.add_argument("--out", default="build", help="build folder")
    parser.add_argument("--sizes", default=str(SIZES), help="bank sizes file")
    parser.add_argument("names", nargs="*", help="cells to write (default: both)")
    args = parser.parse_args(argv)
    try:
        sizes = load_sizes(args.sizes)
    except SizeError as error:
        sys.exit(str(error))
    out = pathlib.Path(args.out)
    (out / "gds").mkdir(parents=True, exist_ok=True)
    for name in args.names or BUILDERS:
        if name not in BUILDERS:
            sys.exit(f"unknown bank {name}; known: {', '.join(BUILDERS)}")
        BUILDERS[name](sizes, name=name).write_gds(out / "gds" / f"{name}.gds")


if __name__ == "__main__":
    main()
