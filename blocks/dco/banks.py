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
from nilgiri.cell import new_cell, new_layout  # noqa: E402

BITS = 5
ROW_GAP = 2.4
DEVICE_GAP = 2.0
GATE_GAP = 0.4
TRACK_INSET = 0.2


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
def inverter(name, nmos, pmos, layout):
    """Tapped nfet with a mirrored tapped pfet above it, gates joined on met1.

    Pins: A (joined gates), Y (the nfet drain, joined to the pfet drain on
    met2), VSS (nfet source, strapped to its tap) and VDD (pfet source,
    strapped to its tap).
    """
    top = new_cell(layout, name)
    n = device.nfet(nmos["w"], nmos["l"], nmos["nf"], tap=True, layout=layout, name=f"{name}_n")
    p = device.pfet(pmos["w"], pmos["l"], pmos["nf"], tap=True, layout=layout, name=f"{name}_p")
    top.place(n)
    n_gate = n.find_pin("G").box
    p_gate = p.find_pin("G").box
    dy = tech.snap(n_gate.top + GATE_GAP + p_gate.top)
    flip = kdb.DCplxTrans(1.0, 0, True, 0, dy)
    top.place(p, 0, dy, mirror_x=True)

    def box(cell, trans, pin):
        return cell.find_pin(pin).box.transformed(trans)

    plain = kdb.DCplxTrans()
    gates = box(p, flip, "G")
    top.rect(tech.MET1, n_gate.left, n_gate.top - 0.01, n_gate.right, gates.bottom + 0.01)
    for cell, trans in ((n, plain), (p, flip)):
        source, body = box(cell, trans, "S"), box(cell, trans, "B")
        top.rect(tech.MET1, source.left, min(source.bottom, body.bottom),
                 source.left + device.BUS_WIDTH, max(source.top, body.top))
    # drains joined on met2 at the right-hand end
    n_drain, p_drain = box(n, plain, "D"), box(p, flip, "D")
    x = tech.snap(n_drain.right - route.PAD_LENGTH / 2)
    for drain in (n_drain, p_drain):
        route.via1(top, x, drain.center().y, vertical=True)
    top.rect(tech.MET2, x - route.PAD_WIDTH / 2, n_drain.center().y - route.PAD_WIDTH / 2,
             x + route.PAD_WIDTH / 2, p_drain.center().y + route.PAD_WIDTH / 2)

    top.pin("A", tech.MET1, kdb.DBox(n_gate.left, n_gate.bottom, n_gate.right, gates.top))
    top.pin("Y", tech.MET1, n_drain)
    top.pin("VSS", tech.MET1, box(n, plain, "S"))
    top.pin("VDD", tech.MET1, box(p, flip, "S"))
    return top


def fine_bank(sizes, name="fine_bank"):
    varactor, pmos, nmos = sizes["fine.varactor"], sizes["fine.pmos"], sizes["fine.nmos"]
    layout = new_layout()
    top = new_cell(layout, name)

    # bit slices: a varactor in its p-tap ring, its well driver above
    slices = []
    x = 0.0
    for bit in range(BITS):
        width = varactor["w"] * 2 ** bit
        inner = device.varactor(width, varactor["l"], fingers(width), layout=layout,
                                name=f"{name}_var{bit}")
        ring = guard.enclose(inner, f"{name}_var{bit}_ring")
        driver = inverter(f"{name}_inv{bit}", driver_size(nmos, bit), driver_size(pmos, bit), layout)
        ring_box, driver_box = ring.bbox(), driver.bbox()
        ring_at = kdb.DCplxTrans(1.0, 0, False, tech.snap(x - ring_box.left), -ring_box.bottom)
        driver_y = tech.snap(ring_box.height() + ROW_GAP - driver_box.bottom)
        # a met2 track runs 0.2 um inside the driver's left edge, clear of its drain strap
        driver_x = tech.snap(math.ceil(round((x - driver_box.left) / route.TRACK_PITCH, 6))
                             * route.TRACK_PITCH + TRACK_INSET)
        driver_at = kdb.DCplxTrans(1.0, 0, False, driver_x, driver_y)
        top.place(ring, ring_at.disp.x, ring_at.disp.y)
        top.place(driver, driver_at.disp.x, driver_at.disp.y)

        # the driver's source strap runs down onto the ring
        source = driver.find_pin("VSS").box.transformed(driver_at)
        band_top = tech.snap(ring_box.top + ring_at.disp.y - tech.IMPLANT_ENCLOSE_DIFF
                             - (guard.TAP_WIDTH - guard.METAL_WIDTH) / 2)
        top.rect(tech.MET1, source.left, band_top - guard.METAL_WIDTH,
                 source.left + device.BUS_WIDTH, source.top)
        slices.append(((ring, ring_at), (driver, driver_at)))
        x = tech.snap(x + max(ring_box.width(), driver_box.width()) + DEVICE_GAP)

    # nets
    def term(placed, pin):
        cell, trans = placed
        return route.Terminal(tech.MET1, cell.find_pin(pin).box.transformed(trans))

    nets = {"N": [term(ring, "G") for ring, _ in slices]}
    for bit, (ring, driver) in enumerate(slices):
        nets[f"W{bit}"] = [term(ring, "W"), term(driver, "Y")]

    # VSS bridges between the rings' bottom sides, VDD rail over the drivers
    bands = [term(ring, "VSS").box for ring, _ in slices]
    for left, right in zip(bands, bands[1:]):
        top.rect(tech.MET1, left.right - 0.01, left.bottom, right.left + 0.01, left.top)
    sources = [term(driver, "VDD").box for _, driver in slices]
    rail_y = tech.snap(top.bbox().top + tech.MET1_SPACE + 0.05)
    rail = top.rect(tech.MET1, sources[0].left, rail_y, sources[-1].right,
                    rail_y + guard.METAL_WIDTH)
    for source in sources:
        top.rect(tech.MET1, source.left, source.bottom, source.left + device.BUS_WIDTH, rail.bottom + 0.01)

    # the grid starts on a whole number of pitches, as the driver offsets assume
    box = top.bbox()
    margin = 4 * route.TRACK_PITCH
    left = math.floor(round((box.left - margin) / route.TRACK_PITCH, 6)) * route.TRACK_PITCH
    area = kdb.DBox(tech.snap(left), box.bottom - margin, box.right + margin, box.top + margin)
    top.routes = route.route(top, nets, area)

    # ports
    top.pin("N", tech.MET1, nets["N"][0].box)
    for bit, (_, driver) in enumerate(slices):
        top.pin(f"F[{bit}]", tech.MET1, term(driver, "A").box)
    top.pin("VDD", tech.MET1, rail)
    top.pin("VSS", tech.MET1, bands[0])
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
