# ------------------------------------------------------------------------
# banks.py  layouts of the coarse and fine banks
# ------------------------------------------------------------------------
"""coarse_bank is one node's switched MIM array; fine_bank holds the five
varactors with the inverters that drive their wells.

Sizes come from bank_sizes.toml, as in the reference schematics.
"""

import argparse
import math
import pathlib
import sys

import klayout.db as kdb

HERE = pathlib.Path(__file__).resolve().parent
sys.path.insert(0, str(HERE))

from bank_schematics import SIZES, SizeError, load_sizes  # noqa: E402

from nilgiri import caparray, device, guard, route, tech  # noqa: E402
from nilgiri.cell import LayoutError, new_cell, new_layout  # noqa: E402

BITS = 5
FINGER_MOST = 4.0
ROW_GAP = 2.4
DEVICE_GAP = 1.6


# ------------------------------------------------------------------------
# Coarse bank
# ------------------------------------------------------------------------
def coarse_bank(sizes, name="coarse_bank"):
    mim, switch = sizes["coarse.mim"], sizes["coarse.switch"]
    return caparray.array(mim["w"], mim["l"], switch["w"], switch["l"], switch["nf"],
                          bits=BITS, name=name, top_port="N", gate_port="C")


# ------------------------------------------------------------------------
# Fine bank
# ------------------------------------------------------------------------
def _fingers(width):
    return max(1, math.ceil(round(width / FINGER_MOST, 6)))


def _row(top, cells, y, gap):
    """Place cells left to right with their bottoms at y; returns the transforms."""
    x, placed = 0.0, []
    for cell in cells:
        box = cell.bbox()
        trans = kdb.DCplxTrans(1.0, 0, False, tech.snap(x - box.left), tech.snap(y - box.bottom))
        top.place(cell, trans.disp.x, trans.disp.y)
        placed.append((cell, trans))
        x = tech.snap(x + box.width() + gap)
    return placed


def _union(boxes):
    total = kdb.DBox()
    for box in boxes:
        total += box
    return total


def fine_bank(sizes, name="fine_bank"):
    varactor, pmos, nmos = sizes["fine.varactor"], sizes["fine.pmos"], sizes["fine.nmos"]
    layout = new_layout()
    top = new_cell(layout, name)

    # varactors, each in its own p-tap ring
    rings = []
    for bit in range(BITS):
        width = varactor["w"] * 2 ** bit
        inner = device.varactor(width, varactor["l"], _fingers(width), layout=layout,
                                name=f"{name}_var{bit}")
        rings.append(guard.enclose(inner, f"{name}_var{bit}_ring"))
    varactors = _row(top, rings, 0.0, DEVICE_GAP)
    var_top = max(cell.bbox().transformed(trans).top for cell, trans in varactors)

    # inverter nfets in a p-tap ring, pfets in an n-tap ring above
    nfets = [device.nfet(nmos["w"], nmos["l"], nmos["nf"], tap=True, layout=layout,
                         name=f"{name}_mn{bit}") for bit in range(BITS)]
    pfets = [device.pfet(pmos["w"], pmos["l"], pmos["nf"], tap=True, layout=layout,
                         name=f"{name}_mp{bit}") for bit in range(BITS)]
    n_bottom = tech.snap(var_top + ROW_GAP + guard.CLEARANCE + guard.TAP_WIDTH)
    n_placed = _row(top, nfets, n_bottom, DEVICE_GAP)
    n_box = _union([c.bbox().transformed(t) for c, t in n_placed])
    n_ring = guard.draw(top, "ptap", n_box, net="VSS")

    well_gap = tech.NWELL_SPACE + tech.NWELL_ENCLOSE_NTAP
    p_bottom = tech.snap(n_ring[3] + ROW_GAP + well_gap + guard.CLEARANCE + guard.TAP_WIDTH)
    p_placed = _row(top, pfets, p_bottom, DEVICE_GAP)
    p_box = _union([c.bbox().transformed(t) for c, t in p_placed])
    p_ring = guard.draw(top, "ntap", p_box, net="VDD")

    # nets
    def term(cell, trans, pin):
        return route.Terminal(tech.MET1, cell.find_pin(pin).box.transformed(trans))

    nets = {"N": [term(c, t, "G") for c, t in varactors]}
    for bit in range(BITS):
        nets[f"W{bit}"] = [term(*varactors[bit], "W"), term(*n_placed[bit], "D"),
                           term(*p_placed[bit], "D")]
        nets[f"F[{bit}]"] = [term(*n_placed[bit], "G"), term(*p_placed[bit], "G")]
    nets["VSS"] = [term(c, t, pin) for c, t in n_placed for pin in ("S", "B")]
    nets["VSS"] += [term(c, t, "VSS") for c, t in varactors]
    nets["VSS"].append(route.Terminal(tech.MET1, top.find_pin("VSS").box))
    nets["VDD"] = [term(c, t, pin) for c, t in p_placed for pin in ("S", "B")]
    nets["VDD"].append(route.Terminal(tech.MET1, top.find_pin("VDD").box))
    area = top.bbox().enlarged(6 * route.TRACK_PITCH, 6 * route.TRACK_PITCH)
    route.route(top, nets, area)

    # ports (VSS and VDD are the rings' own pins)
    for net in ["N"] + [f"F[{bit}]" for bit in range(BITS)]:
        top.pin(net, tech.MET1, nets[net][0].box)
    ports = ["N"] + [f"F[{bit}]" for bit in reversed(range(BITS))] + ["VDD", "VSS"]
    top.ports = ports

    # own netlist, as the schematic has it
    for bit in range(BITS):
        well = f"W{bit}"
        top.devices.append(device.varactor_line(f"CV{bit}", "N", well, "VSS",
                                                varactor["w"] * 2 ** bit, varactor["l"]))
        top.devices.append(device.spice_line(f"MP{bit}", "pfet", well, f"F[{bit}]", "VDD", "VDD",
                                             pmos["w"], pmos["l"], pmos["nf"]))
        top.devices.append(device.spice_line(f"MN{bit}", "nfet", well, f"F[{bit}]", "VSS", "VSS",
                                             nmos["w"], nmos["l"], nmos["nf"]))
    top.params = {"rings": (n_ring, p_ring)}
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
