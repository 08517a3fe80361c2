# ------------------------------------------------------------------------
# device.py  MOS, varactor and MIM wrappers on raw layers
# ------------------------------------------------------------------------
"""nfet_01v8_lvt, pfet_01v8_lvt, cap_var_lvt and cap_mim_m3_1 on raw layers.

MOS fingers run vertically. The source bus lies below the diffusion, the
drain bus above it and the gate bus above a poly bar that joins every
finger, all on met1. An optional body tap row below the source bus carries
the pin B. A device drawn without it must lie within reach of a tap
(latch-up rules LU.2 and LU.3), for instance inside a ring from
guard.enclose.

The varactor follows the same plan, with poly over n+ tap in an n-well in
place of diffusion. The MIM unit is a capm plate between a met3 bottom
plate and a met4 top plate.
"""

import math
import numbers

import klayout.db as kdb

from nilgiri import tech
from nilgiri.cell import LayoutError, new_cell, new_layout

# ------------------------------------------------------------------------
# Model bins of the kit (per finger, um)
# ------------------------------------------------------------------------
MODELS = {
    "nfet": {"model": "sky130_fd_pr__nfet_01v8_lvt", "wmin": 0.42, "wmax": 1010.0,
             "lmin": 0.15, "lmax": 20.2},
    "pfet": {"model": "sky130_fd_pr__pfet_01v8_lvt", "wmin": 0.42, "wmax": 1010.0,
             "lmin": 0.35, "lmax": 20.2},
}

LMIN_PROJECT = 0.35
BUS_WIDTH = 0.26
GATE_BUS_WIDTH = 0.29
TAP_HEIGHT = tech.LICON_SIZE + 2 * tech.TAP_ENCLOSE_LICON
LI_END = 0.085

SD_END = tech.snap_up(tech.LICON_SPACE_GATE + tech.LICON_SIZE + tech.DIFF_ENCLOSE_LICON_END)
SD_MID = tech.snap_up(2 * tech.LICON_SPACE_GATE + tech.LICON_SIZE)
LICON_PITCH = tech.LICON_SIZE + tech.LICON_SPACE
MCON_PITCH = tech.MCON_SIZE + tech.MCON_SPACE


def _number(name, value):
    if isinstance(value, bool) or not isinstance(value, numbers.Real):
        raise LayoutError(f"{name} must be a number in um, got {value!r}")
    value = float(value)
    if not math.isfinite(value) or value <= 0:
        raise LayoutError(f"{name} must be a positive length in um, got {value!r}")
    return value


def check_size(kind, w, l, fingers):
    """Refuse a size that the kit has no model bin for; returns the finger width."""
    if kind not in MODELS:
        raise LayoutError(f"unknown device kind {kind!r}; expected one of {sorted(MODELS)}")
    w = _number("W", w)
    l = _number("L", l)
    if isinstance(fingers, bool) or not isinstance(fingers, numbers.Integral) or fingers < 1:
        raise LayoutError(f"fingers must be a whole number of at least 1, got {fingers!r}")
    bins = MODELS[kind]
    for name, value in (("W", w), ("L", l)):
        if not tech.on_grid(value):
            raise LayoutError(f"{name} = {value} um is off the {tech.GRID} um grid")
    finger = w / fingers
    if not tech.on_grid(finger):
        raise LayoutError(f"W = {w} um over {fingers} fingers gives {finger:.4f} um, off the grid")
    finger = tech.snap(finger)
    bin_text = (f"the kit's bins for {bins['model']} cover W {bins['wmin']} to "
                f"{bins['wmax']} um a finger and L {bins['lmin']} to {bins['lmax']} um")
    if not bins["wmin"] - 1e-9 <= finger <= bins["wmax"] + 1e-9:
        raise LayoutError(f"no model bin for W = {finger} um a finger: {bin_text}")
    if not bins["lmin"] - 1e-9 <= l <= bins["lmax"] + 1e-9:
        raise LayoutError(f"no model bin for L = {l} um: {bin_text}")
    if l < LMIN_PROJECT - 1e-9:
        raise LayoutError(f"L = {l} um is below the {LMIN_PROJECT} um that this library draws")
    return finger


def spice_line(name, kind, d, g, s, b, w, l, fingers):
    """The device line as the kit's xschem symbols write it (W over all fingers)."""
    model = MODELS[kind]["model"]
    return f"X{name} {d} {g} {s} {b} {model} L={_length(l)} W={_length(w)} nf={fingers}"


def _length(value):
    """A length on the grid, written exactly (never in %g's six digits)."""
    return f"{tech.snap(value):.3f}".rstrip("0").rstrip(".")


def _cuts(cell, spec, size, pitch, low, high, fixed, vertical):
    """As many square cuts as fit between low and high, centred; returns their span.

    The cuts run along y at x = fixed when vertical, else along x at y = fixed.
    """
    # a span of exactly one cut can come out a hair short in floating point
    count = int((high - low - size + 1e-9) // pitch + 1)
    if count < 1:
        raise LayoutError(f"{cell.name}: no room for a {spec} cut")
    span = count * pitch - (pitch - size)
    start = tech.snap(low + (high - low - span) / 2)
    for index in range(count):
        along = start + index * pitch
        if vertical:
            cell.rect(spec, fixed, along, fixed + size, along + size)
        else:
            cell.rect(spec, along, fixed, along + size, fixed + size)
    return start, tech.snap(start + span)


def _column(cell, spec, size, pitch, x0, y0, y1):
    return _cuts(cell, spec, size, pitch, y0, y1, x0, vertical=True)


def _row(cell, spec, size, pitch, x0, x1, y0):
    return _cuts(cell, spec, size, pitch, x0, x1, y0, vertical=False)


def contact_columns(cell, gates, l, finger, space):
    """Contacts up to li and mcon beside every gate, space from its poly.

    Returns a column's x centre, li top and mcon span, for each column.
    """
    columns = []
    for index in range(len(gates) + 1):
        if index < len(gates):
            x = gates[index] - space - tech.LICON_SIZE
        else:
            x = gates[-1] + l + space
        x = tech.snap(x)
        c0, c1 = _column(cell, tech.LICON, tech.LICON_SIZE, LICON_PITCH, x,
                         tech.DIFF_ENCLOSE_LICON_END, finger - tech.DIFF_ENCLOSE_LICON_END)
        l0, l1 = tech.snap(c0 - LI_END), tech.snap(c1 + LI_END)
        cell.rect(tech.LI, x, l0, x + tech.LICON_SIZE, l1)
        m0, m1 = _column(cell, tech.MCON, tech.MCON_SIZE, MCON_PITCH, x, l0, l1)
        columns.append((x + tech.LICON_SIZE / 2, l1, m0, m1))
    return columns


def contact_row(cell, x0, x1, yc, layer_below):
    """A contacted strip from tap or poly up to met1, centred on yc."""
    half = tech.LICON_SIZE / 2
    y0 = tech.snap(yc - half)
    _row(cell, tech.LICON, tech.LICON_SIZE, LICON_PITCH, x0, x1, y0)
    cell.rect(tech.LI, x0 - tech.LI_ENCLOSE_LICON_END, y0 - tech.LI_ENCLOSE_LICON_END,
              x1 + tech.LI_ENCLOSE_LICON_END, y0 + tech.LICON_SIZE + tech.LI_ENCLOSE_LICON_END)
    _row(cell, tech.MCON, tech.MCON_SIZE, MCON_PITCH, x0, x1, y0)
    return cell.rect(tech.MET1, x0 - tech.MET1_ENCLOSE_MCON_END, yc - GATE_BUS_WIDTH / 2,
                     x1 + tech.MET1_ENCLOSE_MCON_END, yc + GATE_BUS_WIDTH / 2)


def mos(kind, w, l=0.35, fingers=1, tap=False, name=None, layout=None):
    """Draw one nfet or pfet (lvt) with pins D, G, S and, with a tap, B."""
    finger = check_size(kind, w, l, fingers)
    l = tech.snap(l)
    layout = layout or new_layout()
    name = name or f"{kind}_lvt_w{tech.snap(w):g}_l{l:g}_nf{fingers}".replace(".", "p")
    cell = new_cell(layout, name)

    # diffusion and gates
    pitch = l + SD_MID
    right = tech.snap(2 * SD_END + fingers * l + (fingers - 1) * SD_MID)
    cell.rect(tech.DIFF, 0, 0, right, finger)
    gates = [tech.snap(SD_END + index * pitch) for index in range(fingers)]

    # source and drain contacts
    regions = [(xc, m0, m1) for xc, _, m0, m1
               in contact_columns(cell, gates, l, finger, tech.LICON_SPACE_GATE)]

    # buses
    half = tech.snap(tech.LICON_SIZE / 2 + tech.MET1_ENCLOSE_MCON)
    source_regions = regions[0::2]
    drain_regions = regions[1::2]
    drain_bottom = min(m0 for _, m0, _ in drain_regions) - tech.MET1_ENCLOSE_MCON_END
    source_top = max(m1 for _, _, m1 in source_regions) + tech.MET1_ENCLOSE_MCON_END
    source_bus_top = tech.snap(min(0.0, drain_bottom - tech.MET1_SPACE))
    source_bus = (source_bus_top - BUS_WIDTH, source_bus_top)
    drain_bus_bottom = tech.snap(max(finger, source_top + tech.MET1_SPACE))
    drain_bus = (drain_bus_bottom, drain_bus_bottom + BUS_WIDTH)
    for xc, m0, m1 in source_regions:
        cell.rect(tech.MET1, xc - half, source_bus[0], xc + half, m1 + tech.MET1_ENCLOSE_MCON_END)
    for xc, m0, m1 in drain_regions:
        cell.rect(tech.MET1, xc - half, m0 - tech.MET1_ENCLOSE_MCON_END, xc + half, drain_bus[1])
    source_box = cell.rect(tech.MET1, 0, source_bus[0], right, source_bus[1])
    drain_box = cell.rect(tech.MET1, 0, drain_bus[0], right, drain_bus[1])

    # poly bar and gate contacts
    gate_y = tech.snap(drain_bus[1] + tech.MET1_SPACE + GATE_BUS_WIDTH / 2)
    licon_y0 = tech.snap(gate_y - tech.LICON_SIZE / 2)
    bar = (licon_y0 - tech.POLY_ENCLOSE_LICON, licon_y0 + tech.LICON_SIZE + tech.POLY_ENCLOSE_LICON)
    for x in gates:
        cell.rect(tech.POLY, x, -tech.POLY_EXTEND_DIFF, x + l, bar[1])
    cell.rect(tech.POLY, gates[0], bar[0], gates[-1] + l, bar[1])
    for x in gates:
        xc = tech.snap(x + l / 2 - tech.LICON_SIZE / 2)
        cell.rect(tech.LICON, xc, licon_y0, xc + tech.LICON_SIZE, licon_y0 + tech.LICON_SIZE)
        cell.rect(tech.MCON, xc, licon_y0, xc + tech.MCON_SIZE, licon_y0 + tech.MCON_SIZE)
    first = tech.snap(gates[0] + l / 2 - tech.LICON_SIZE / 2)
    last = tech.snap(gates[-1] + l / 2 + tech.LICON_SIZE / 2)
    cell.rect(tech.LI, first - tech.LI_ENCLOSE_LICON_END, licon_y0 - tech.LI_ENCLOSE_LICON_END,
              last + tech.LI_ENCLOSE_LICON_END, licon_y0 + tech.LICON_SIZE + tech.LI_ENCLOSE_LICON_END)
    cell.rect(tech.NPC, first - tech.NPC_ENCLOSE_LICON, licon_y0 - tech.NPC_ENCLOSE_LICON,
              last + tech.NPC_ENCLOSE_LICON, licon_y0 + tech.LICON_SIZE + tech.NPC_ENCLOSE_LICON)
    gate_box = cell.rect(tech.MET1, 0, gate_y - GATE_BUS_WIDTH / 2, right, gate_y + GATE_BUS_WIDTH / 2)

    # implant, threshold and well
    implant = tech.NSDM if kind == "nfet" else tech.PSDM
    grow = tech.IMPLANT_ENCLOSE_DIFF
    cell.rect(implant, -grow, -grow, right + grow, finger + grow)
    grow = tech.LVTN_ENCLOSE_GATE
    cell.rect(tech.LVTN, -grow, -grow, right + grow, finger + grow)

    # body tap
    bottom = -tech.POLY_EXTEND_DIFF
    if tap:
        tap_y = tech.snap(source_bus[0] - tech.MET1_SPACE - GATE_BUS_WIDTH / 2)
        tap_box = (tap_y - TAP_HEIGHT / 2, tap_y + TAP_HEIGHT / 2)
        cell.rect(tech.TAP, 0, tap_box[0], right, tap_box[1])
        inset = tech.DIFF_ENCLOSE_LICON_END
        body_box = contact_row(cell, inset, right - inset, tap_y, tech.TAP)
        tap_implant = tech.PSDM if kind == "nfet" else tech.NSDM
        grow = tech.IMPLANT_ENCLOSE_DIFF
        cell.rect(tap_implant, -grow, tap_box[0] - grow, right + grow, tap_box[1] + grow)
        bottom = tap_box[0]
    if kind == "pfet":
        grow = tech.NWELL_ENCLOSE_PDIFF
        top = finger + grow
        low = bottom - tech.NWELL_ENCLOSE_NTAP if tap else -grow
        if top - low < tech.NWELL_WIDTH:
            extra = tech.snap_up((tech.NWELL_WIDTH - (top - low)) / 2)
            top, low = top + extra, low - extra
        cell.rect(tech.NWELL, -grow, low, right + grow, top)

    # pins and netlist
    cell.pin("D", tech.MET1, drain_box)
    cell.pin("G", tech.MET1, gate_box)
    cell.pin("S", tech.MET1, source_box)
    body = "B"
    if tap:
        cell.pin("B", tech.MET1, body_box)
    else:
        cell.ports.append("B")
    cell.devices.append(spice_line("M1", kind, "D", "G", "S", body, tech.snap(w), l, fingers))
    cell.params = {"kind": kind, "w": tech.snap(w), "l": l, "fingers": fingers,
                   "finger": finger, "gates": gates, "tap": tap}
    return cell


def nfet(w, l=0.35, fingers=1, **options):
    return mos("nfet", w, l, fingers, **options)


def pfet(w, l=0.35, fingers=1, **options):
    return mos("pfet", w, l, fingers, **options)


# ------------------------------------------------------------------------
# MOS varactor
# ------------------------------------------------------------------------
VARACTOR_MODEL = "sky130_fd_pr__cap_var_lvt"
VAR_END = tech.snap_up(tech.LICON_SPACE_VAR + tech.LICON_SIZE + tech.TAP_ENCLOSE_LICON)
VAR_MID = tech.snap_up(2 * tech.LICON_SPACE_VAR + tech.LICON_SIZE)
GATE_PAD = tech.snap(tech.LICON_SIZE + 2 * tech.POLY_ENCLOSE_LICON_END)


def _whole(name, value):
    if isinstance(value, bool) or not isinstance(value, numbers.Integral) or value < 1:
        raise LayoutError(f"{name} must be a whole number of at least 1, got {value!r}")
    return int(value)


def _grid(name, value):
    if not tech.on_grid(value):
        raise LayoutError(f"{name} = {value} um is off the {tech.GRID} um grid")
    return tech.snap(value)


def check_varactor(w, l, fingers):
    """Refuse a varactor that breaks var.1 or var.2; returns the finger width.

    The kit's model has no size bins, so the rules set the only limits.
    """
    w = _grid("W", _number("W", w))
    l = _grid("L", _number("L", l))
    fingers = _whole("fingers", fingers)
    finger = w / fingers
    if not tech.on_grid(finger):
        raise LayoutError(f"W = {w} um over {fingers} fingers gives {finger:.4f} um, off the grid")
    finger = tech.snap(finger)
    if finger < tech.VAR_WIDTH - 1e-9:
        raise LayoutError(f"varactor finger width {finger} um is under the {tech.VAR_WIDTH} um "
                          f"of rule var.2")
    if l < tech.VAR_LENGTH - 1e-9:
        raise LayoutError(f"varactor length {l} um is under the {tech.VAR_LENGTH} um of rule var.1")
    return finger


def varactor_line(name, c0, c1, b, w, l):
    """The device line as the kit's xschem symbol writes it (W over all fingers)."""
    return f"X{name} {c0} {c1} {b} {VARACTOR_MODEL} W={_length(w)} L={_length(l)} VM=1 m=1"


def varactor(w, l, fingers=1, name=None, layout=None):
    """Draw one cap_var_lvt with pins G (c0) and W (c1) on met1.

    Gates of poly cross an n+ tap in an n-well. Every tap region between and
    beside the gates is contacted to the W bus below the tap; the gate bus
    lies above a poly bar that joins every finger. The substrate terminal is
    the port B with no pin. w is the total width over all fingers.
    """
    finger = check_varactor(w, l, fingers)
    w, l = tech.snap(w), tech.snap(l)
    layout = layout or new_layout()
    name = name or f"varactor_w{w:g}_l{l:g}_nf{fingers}".replace(".", "p")
    cell = new_cell(layout, name)

    # tap and gates
    pitch = l + VAR_MID
    right = tech.snap(2 * VAR_END + fingers * l + (fingers - 1) * VAR_MID)
    cell.rect(tech.TAP, 0, 0, right, finger)
    gates = [tech.snap(VAR_END + index * pitch) for index in range(fingers)]

    # well contacts
    half = tech.snap(tech.LICON_SIZE / 2 + tech.MET1_ENCLOSE_MCON)
    columns = [(xc, l1, m1) for xc, l1, _, m1
               in contact_columns(cell, gates, l, finger, tech.LICON_SPACE_VAR)]

    # well bus and straps
    bus = (-BUS_WIDTH, 0.0)
    for xc, _, m1 in columns:
        cell.rect(tech.MET1, xc - half, bus[0], xc + half, m1 + tech.MET1_ENCLOSE_MCON_END)
    well_box = cell.rect(tech.MET1, 0, bus[0], right, bus[1])

    # gate contacts, clear of the tap, its li and its straps
    li_top = max(l1 for _, l1, _ in columns)
    strap_top = max(m1 for _, _, m1 in columns) + tech.MET1_ENCLOSE_MCON_END
    licon_y0 = tech.snap_up(max(
        finger + tech.POLY_LICON_SPACE_DIFF,
        li_top + tech.LI_SPACE + tech.LI_ENCLOSE_LICON_END,
        strap_top + tech.MET1_SPACE + GATE_BUS_WIDTH / 2 - tech.LICON_SIZE / 2))
    gate_y = licon_y0 + tech.LICON_SIZE / 2
    bar = (licon_y0 - tech.POLY_ENCLOSE_LICON, licon_y0 + tech.LICON_SIZE + tech.POLY_ENCLOSE_LICON)
    centres = [tech.snap(x + l / 2 - tech.LICON_SIZE / 2) for x in gates]
    pad_left = tech.snap(centres[0] + tech.LICON_SIZE / 2 - GATE_PAD / 2)
    pad_right = tech.snap(centres[-1] + tech.LICON_SIZE / 2 + GATE_PAD / 2)
    for x in gates:
        cell.rect(tech.POLY, x, -tech.POLY_EXTEND_DIFF, x + l, bar[1])
    cell.rect(tech.POLY, min(pad_left, gates[0]), bar[0], max(pad_right, gates[-1] + l), bar[1])
    for xc in centres:
        cell.rect(tech.LICON, xc, licon_y0, xc + tech.LICON_SIZE, licon_y0 + tech.LICON_SIZE)
        cell.rect(tech.MCON, xc, licon_y0, xc + tech.MCON_SIZE, licon_y0 + tech.MCON_SIZE)
    first, last = centres[0], centres[-1] + tech.LICON_SIZE
    cell.rect(tech.LI, first - tech.LI_ENCLOSE_LICON_END, licon_y0 - tech.LI_ENCLOSE_LICON_END,
              last + tech.LI_ENCLOSE_LICON_END, licon_y0 + tech.LICON_SIZE + tech.LI_ENCLOSE_LICON_END)
    cell.rect(tech.NPC, first - tech.NPC_ENCLOSE_LICON, licon_y0 - tech.NPC_ENCLOSE_LICON,
              last + tech.NPC_ENCLOSE_LICON, licon_y0 + tech.LICON_SIZE + tech.NPC_ENCLOSE_LICON)
    gate_box = cell.rect(tech.MET1, 0, gate_y - GATE_BUS_WIDTH / 2, right, gate_y + GATE_BUS_WIDTH / 2)

    # implant and well
    grow = tech.IMPLANT_ENCLOSE_DIFF
    cell.rect(tech.NSDM, -grow, -grow, right + grow, finger + grow)
    poly = kdb.DBox(min(pad_left, gates[0]), -tech.POLY_EXTEND_DIFF,
                    max(pad_right, gates[-1] + l), bar[1])
    tap_grow, poly_grow = tech.NWELL_ENCLOSE_NTAP, tech.NWELL_ENCLOSE_VAR_POLY
    cell.rect(tech.NWELL,
              min(-tap_grow, poly.left - poly_grow), min(-tap_grow, poly.bottom - poly_grow),
              max(right + tap_grow, poly.right + poly_grow),
              max(finger + tap_grow, poly.top + poly_grow))

    # pins and netlist
    cell.pin("G", tech.MET1, gate_box)
    cell.pin("W", tech.MET1, well_box)
    cell.ports.append("B")
    cell.devices.append(varactor_line("C1", "G", "W", "B", w, l))
    cell.params = {"kind": "varactor", "w": w, "l": l, "fingers": fingers,
                   "finger": finger, "gates": gates}
    return cell


# ------------------------------------------------------------------------
# MIM capacitor unit
# ------------------------------------------------------------------------
MIM_MODEL = "sky130_fd_pr__cap_mim_m3_1"
# The rules set no upper size. This is the largest side that the kit's own
# Magic generator for the device offers.
MIM_MAX_SIDE = 30.0
VIA2_PITCH = tech.VIA2_SIZE + tech.VIA2_SPACE
VIA3_PITCH = tech.VIA3_SIZE + tech.VIA3_SPACE


def check_mim(w, l, dummy):
    """Refuse a capm side outside capm.1 and the largest side drawn."""
    if not isinstance(dummy, bool):
        raise LayoutError(f"dummy must be True or False, got {dummy!r}")
    sides = []
    for name, value in (("W", w), ("L", l)):
        value = _grid(name, _number(name, value))
        if value < tech.CAPM_WIDTH - 1e-9:
            raise LayoutError(f"MIM {name} = {value} um is under the {tech.CAPM_WIDTH} um "
                              f"of rule capm.1")
        if value > MIM_MAX_SIDE + 1e-9:
            raise LayoutError(f"MIM {name} = {value} um is over the {MIM_MAX_SIDE} um "
                              f"that this library draws")
        sides.append(value)
    return sides


def mim_line(name, top, bottom, w, l):
    """The device line as the kit's xschem symbol writes it."""
    return f"X{name} {top} {bottom} {MIM_MODEL} W={_length(w)} L={_length(l)} MF=1 m=1"


def _cut_grid(cell, spec, size, pitch, box):
    """Square cuts filling box at pitch, centred in both directions."""
    x0, y0, x1, y1 = box
    rows = int((y1 - y0 - size) // pitch + 1 + 1e-9)
    if rows < 1:
        raise LayoutError(f"{cell.name}: no room for a {spec} cut")
    span = rows * pitch - (pitch - size)
    start = tech.snap(y0 + (y1 - y0 - span) / 2)
    for index in range(rows):
        _row(cell, spec, size, pitch, x0, x1, start + index * pitch)


def mim(w, l, name=None, layout=None, dummy=False, bottom_cuts=None):
    """Draw one cap_mim_m3_1 unit: capm of w by l um, pins TOP (met4) and BOT (met2).

    The capm's lower-left corner is at the origin, with w along x and l
    along y. The met4 top plate covers the capm exactly and is the pin TOP.
    The met3 bottom plate grows 0.14 um past the capm on every side and
    further below it, where a row of via2 under the capm's width drops to
    the met2 pad BOT. The pad lies below the capm, between y = -0.38 and
    -0.10 um. The outline over all layers spans x from -0.14 to w + 0.14 um
    and y from -0.405 to l + 0.14 um. cell.params holds the outline and the
    pin boxes.

    With dummy=True a via3 at the left end of the strip below the capm ties
    the top plate to the bottom plate, so the unit has the one port BOT and
    keeps the same outline.

    bottom_cuts sets the number of via2 cuts, centred under the capm, so
    that met2 tracks can pass beside a narrow BOT pad; by default the row
    fills the capm's width.
    """
    w, l = check_mim(w, l, dummy)
    if bottom_cuts is not None and (isinstance(bottom_cuts, bool)
                                    or not isinstance(bottom_cuts, numbers.Integral)
                                    or bottom_cuts < 1):
        raise LayoutError(f"bottom_cuts must be a whole number of at least 1, got {bottom_cuts!r}")
    layout = layout or new_layout()
    name = name or (f"mim_w{w:g}_l{l:g}" + ("_dummy" if dummy else "")).replace(".", "p")
    cell = new_cell(layout, name)

    # plates
    capm = cell.rect(tech.CAPM, 0, 0, w, l)
    via2_top = -tech.CAPM_SPACE_VIA2
    via2_bottom = tech.snap(via2_top - tech.VIA2_SIZE)
    grow = tech.MET3_ENCLOSE_CAPM
    plate = cell.rect(tech.MET3, -grow, via2_bottom - tech.MET3_ENCLOSE_VIA2, w + grow, l + grow)
    top_box = cell.rect(tech.MET4, 0, 0, w, l)

    # top plate contacts
    inset = tech.CAPM_ENCLOSE_VIA3
    _cut_grid(cell, tech.VIA3, tech.VIA3_SIZE, VIA3_PITCH, (inset, inset, w - inset, l - inset))

    # tie of a dummy's plates
    row_left = 0.0
    if dummy:
        tie_left = tech.snap(plate.left + tech.MET3_ENCLOSE_VIA3_END)
        tie_top = -tech.CAPM_SPACE_VIA3
        tie = (tie_left, tech.snap(tie_top - tech.VIA3_SIZE),
               tech.snap(tie_left + tech.VIA3_SIZE), tie_top)
        cell.rect(tech.VIA3, *tie)
        # The tie's met4 runs a full width into the plate, so the inner
        # corners where it joins lie at least m4.1 apart.
        enclose = tech.MET4_ENCLOSE_VIA3
        cell.rect(tech.MET4, tie[0] - enclose, tie[1] - enclose, tie[2] + enclose, tech.MET4_WIDTH)
        row_left = tech.snap(tie[2] + tech.VIA2_SPACE)

    # bottom plate contacts
    row_right = w
    if bottom_cuts is not None:
        span = bottom_cuts * VIA2_PITCH - tech.VIA2_SPACE
        start = tech.snap(max(row_left, (w - span) / 2))
        row_left, row_right = start, tech.snap(start + span)
        if row_right > w + 1e-9:
            raise LayoutError(f"{bottom_cuts} via2 cuts do not fit under a {w} um capm")
    first, last = _row(cell, tech.VIA2, tech.VIA2_SIZE, VIA2_PITCH, row_left, row_right,
                       via2_bottom)
    bottom_box = cell.rect(tech.MET2, first - tech.MET2_ENCLOSE_VIA2_END,
                           via2_bottom - tech.MET2_ENCLOSE_VIA2,
                           last + tech.MET2_ENCLOSE_VIA2_END, via2_top + tech.MET2_ENCLOSE_VIA2)

    # pins and netlist
    top_net = "BOT" if dummy else "TOP"
    if not dummy:
        cell.pin("TOP", tech.MET4, top_box)
    cell.pin("BOT", tech.MET2, bottom_box)
    cell.devices.append(mim_line("C1", top_net, "BOT", w, l))
    cell.params = {"kind": "mim", "w": w, "l": l, "dummy": dummy,
                   "capm": capm, "outline": cell.bbox(),
                   "pins": {pin.name: pin.box for pin in cell.pins}}
    return cell
