# ------------------------------------------------------------------------
# guard.py  closed p-tap and n-tap guard rings
# ------------------------------------------------------------------------
"""Guard rings of tap diffusion contacted up to met1 around a box.

The box is the extent of what the ring encloses, implants and wells
included. A p-tap ring ties the substrate; an n-tap ring sits in an n-well
that also covers the whole inside, so PMOS devices can be placed there.
"""

import math
import numbers

import klayout.db as kdb

from nilgiri import device, tech
from nilgiri.cell import LayoutError, new_cell

TAP_WIDTH = tech.LICON_SIZE + 2 * tech.TAP_ENCLOSE_LICON
CLEARANCE = 0.14
METAL_WIDTH = 0.29
MAX_SIDE = 2000.0


def _box(box):
    try:
        values = [box.left, box.bottom, box.right, box.top]
    except AttributeError:
        raise LayoutError(f"guard ring needs a box in um, got {box!r}") from None
    if any(isinstance(v, bool) or not isinstance(v, numbers.Real) for v in values):
        raise LayoutError(f"guard ring box corners must be numbers in um, got {values!r}")
    values = [float(v) for v in values]
    if not all(math.isfinite(v) for v in values):
        raise LayoutError(f"guard ring box is not finite: {values}")
    left, bottom, right, top = values
    if right - left <= 0 or top - bottom <= 0:
        raise LayoutError(f"guard ring cannot enclose an empty box {values}")
    if right - left > MAX_SIDE or top - bottom > MAX_SIDE:
        raise LayoutError(f"guard ring box {values} exceeds {MAX_SIDE} um a side")
    return left, bottom, right, top


def _band(cell, spec, outer, inner):
    """A closed band between two boxes, drawn as four overlapping sides."""
    ox0, oy0, ox1, oy1 = outer
    ix0, iy0, ix1, iy1 = inner
    cell.rect(spec, ox0, oy0, ox1, iy0)
    cell.rect(spec, ox0, iy1, ox1, oy1)
    cell.rect(spec, ox0, oy0, ix0, oy1)
    cell.rect(spec, ix1, oy0, ox1, oy1)


def _grow(box, amount):
    x0, y0, x1, y1 = box
    return (tech.snap(x0 - amount), tech.snap(y0 - amount), tech.snap(x1 + amount), tech.snap(y1 + amount))


def draw(cell, kind, box, net=None, clearance=CLEARANCE):
    """Draw a ring of kind 'ptap' or 'ntap' into cell around box; returns its outer box."""
    if kind not in ("ptap", "ntap"):
        raise LayoutError(f"guard ring kind must be 'ptap' or 'ntap', got {kind!r}")
    net = net or ("VSS" if kind == "ptap" else "VDD")
    left, bottom, right, top = _box(box)

    # The implant band's hole must be as wide as the implant spacing, so a
    # small box is widened about its centre.
    least = tech.IMPLANT_SPACE + 2 * tech.IMPLANT_ENCLOSE_DIFF - 2 * clearance
    if right - left < least:
        middle = (left + right) / 2
        left, right = tech.snap(middle - least / 2), tech.snap(middle + least / 2)
    if top - bottom < least:
        middle = (bottom + top) / 2
        bottom, top = tech.snap(middle - least / 2), tech.snap(middle + least / 2)
    inner = (tech.snap(left - clearance), tech.snap(bottom - clearance),
             tech.snap(right + clearance), tech.snap(top + clearance))
    outer = _grow(inner, TAP_WIDTH)

    # tap, implant and well
    _band(cell, tech.TAP, outer, inner)
    implant = tech.PSDM if kind == "ptap" else tech.NSDM
    _band(cell, implant, _grow(outer, tech.IMPLANT_ENCLOSE_DIFF),
          _grow(inner, -tech.IMPLANT_ENCLOSE_DIFF))
    if kind == "ntap":
        well = _grow(outer, tech.NWELL_ENCLOSE_NTAP)
        cell.rect(tech.NWELL, *well)

    # contacts along the four sides
    inset = tech.TAP_ENCLOSE_LICON
    x0, y0, x1, y1 = outer
    ix0, iy0, ix1, iy1 = inner
    for yc in (tech.snap((y0 + iy0) / 2), tech.snap((iy1 + y1) / 2)):
        ly = tech.snap(yc - tech.LICON_SIZE / 2)
        device._row(cell, tech.LICON, tech.LICON_SIZE, device.LICON_PITCH,
                    x0 + inset, x1 - inset, ly)
        device._row(cell, tech.MCON, tech.MCON_SIZE, device.MCON_PITCH,
                    x0 + inset, x1 - inset, ly)
    gap = tech.LICON_SPACE - tech.TAP_ENCLOSE_LICON
    mgap = tech.MCON_SPACE - tech.TAP_ENCLOSE_LICON
    for xc in (tech.snap((x0 + ix0) / 2), tech.snap((ix1 + x1) / 2)):
        lx = tech.snap(xc - tech.LICON_SIZE / 2)
        device._column(cell, tech.LICON, tech.LICON_SIZE, device.LICON_PITCH, lx,
                       iy0 + gap, iy1 - gap)
        device._column(cell, tech.MCON, tech.MCON_SIZE, device.MCON_PITCH, lx,
                       iy0 + mgap, iy1 - mgap)

    # local interconnect and met1
    li_in = tech.TAP_ENCLOSE_LICON - tech.LI_ENCLOSE_LICON_END
    _band(cell, tech.LI, _grow(outer, -li_in), _grow(inner, li_in))
    metal_in = (TAP_WIDTH - METAL_WIDTH) / 2
    _band(cell, tech.MET1, _grow(outer, -metal_in), _grow(inner, metal_in))
    side = kdb.DBox(x0 + metal_in, y0 + metal_in, x1 - metal_in, tech.snap(y0 + metal_in + METAL_WIDTH))
    cell.pin(net, tech.MET1, side)
    return outer


def closed_rings(cell, spec=tech.TAP):
    """The merged shapes of one layer that form closed rings, as DPolygons with holes."""
    region = kdb.Region(cell.cell.begin_shapes_rec(cell.layer(spec)))
    region.merge()
    scale = cell.layout.dbu
    return [p.to_dtype(scale) for p in region.each() if p.holes() > 0]


# Ring kind, ring net and carried pins for each device kind
ENCLOSED = {
    "nfet":     ("ptap", "VSS", ("D", "G", "S")),
    "pfet":     ("ntap", "VDD", ("D", "G", "S")),
    "varactor": ("ptap", "VSS", ("G", "W")),
}


def enclose(inner, name):
    """An untapped device in a new top cell inside its ring, with its body on the ring.

    An nfet or a varactor goes in a p-tap ring (VSS), a pfet in an n-tap
    ring (VDD), and the device's own pins are carried up. The ring gives an
    untapped device the tap that the latch-up rules (LU.2, LU.3) ask for
    within reach.
    """
    params = getattr(inner, "params", None)
    if not params or params.get("kind") not in ENCLOSED:
        raise LayoutError(f"only a device wrapper's cell can be enclosed, got {inner!r}")
    if params.get("tap"):
        raise LayoutError(f"{inner.name} has its own body tap; enclose an untapped device")
    kind, net, pins = ENCLOSED[params["kind"]]
    top = new_cell(inner.layout, name)
    top.place(inner)
    draw(top, kind, inner.bbox(), net=net)
    for pin in pins:
        top.pin(pin, tech.MET1, inner.find_pin(pin).box)
    top.ports = [*pins, net]
    if params["kind"] == "varactor":
        line = device.varactor_line("C1", "G", "W", net, params["w"], params["l"])
    else:
        line = device.spice_line("M1", params["kind"], "D", "G", "S", net, params["w"],
                                 params["l"], params["fingers"])
    top.devices.append(line)
    return top
