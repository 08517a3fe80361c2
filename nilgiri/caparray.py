# ------------------------------------------------------------------------
# caparray.py  common-centroid binary MIM array with dummies
# ------------------------------------------------------------------------
"""Binary-weighted switched MIM units in a common-centroid core.

Bit b holds 2**b units. The core has 2**bits places, so one place is left
over for a spare unit, and a complete ring of dummy units surrounds it.
Every unit is a MIM capacitor whose bottom plate is switched to VSS by its
own NMOS, with the same wiring in every unit, so the parasitics of a bit
scale with its weight. Dummies have both plates and every switch terminal
on VSS. The spare is wired as a unit whose switch gate is tied to VSS.

Top plates join on met4 straps along each row and one met4 spine at the
centre column, which comes down to the top port on met2 above the array.
Switch gates run down met2 bit lines in every column to met1 bit buses
below the array, where the gate ports lie. The bit lines of a column run in
a channel beside the bottom plates, never under them, because an open
unit's bottom-plate capacitance stays on the top node in series with the
MIM. A p-tap ring on VSS encloses the whole array.
"""

import math
import numbers

import klayout.db as kdb

from nilgiri import device, guard, tech
from nilgiri.cell import LayoutError, new_cell, new_layout
from nilgiri.route import PAD_LENGTH, PAD_WIDTH, TRACK_PITCH, via1

BITS_LEAST = 2
BITS_MOST = 6
DUMMY = "dummy"
SPARE = "spare"

EDGE = tech.snap(tech.MET1_SPACE / 2)
STRAP_WIDTH = 0.6
SPINE_WIDTH = 0.6
JOIN_OFFSET = 0.3
LANDING = 0.5
# Lateral distance from a bottom plate's met3 edge to the nearest bit line.
CHANNEL_CLEARANCE = 0.4


# ------------------------------------------------------------------------
# Placement
# ------------------------------------------------------------------------
def core_shape(bits):
    """Rows and columns of the core for a bit count."""
    if isinstance(bits, bool) or not isinstance(bits, numbers.Integral):
        raise LayoutError(f"bit count must be a whole number, got {bits!r}")
    if not BITS_LEAST <= bits <= BITS_MOST:
        raise LayoutError(f"bit count {bits} is outside {BITS_LEAST} to {BITS_MOST}")
    rows = 2 ** (bits // 2)
    return rows, 2 ** bits // rows


def placement(bits):
    """The whole array as rows of labels: a bit number, SPARE or DUMMY.

    The MSB takes one colour of a checkerboard over the core, so no two MSB
    units share an edge. Every other place is taken in pairs that are
    point-symmetric about the centre, so every bit of two or more units has
    its centroid exactly at the centre. The pair nearest the centre holds
    the LSB and the spare. The other pairs go out from the centre, each to
    the bit that is furthest behind its share, so every bit spreads over
    the whole core.
    """
    rows, cols = core_shape(bits)
    msb = bits - 1
    middle = ((rows - 1) / 2, (cols - 1) / 2)
    core = [[msb if (row + col) % 2 == 0 else None for col in range(cols)]
            for row in range(rows)]
    pairs = []
    for row in range(rows):
        for col in range(cols):
            mate = (rows - 1 - row, cols - 1 - col)
            if core[row][col] is None and (row, col) < mate:
                distance = math.hypot(row - middle[0], col - middle[1])
                angle = math.atan2(row - middle[0], col - middle[1])
                pairs.append((round(distance, 9), round(angle, 9), (row, col), mate))
    pairs.sort()

    first = pairs[0]
    core[first[2][0]][first[2][1]] = 0
    core[first[3][0]][first[3][1]] = SPARE

    wanted = {bit: 2 ** (bit - 1) for bit in range(1, msb)}
    total = sum(wanted.values())
    given = {bit: 0 for bit in wanted}
    for count, (_, _, place, mate) in enumerate(pairs[1:], start=1):
        bit = max(wanted, key=lambda b: (wanted[b] * count / total - given[b], b))
        given[bit] += 1
        for row, col in (place, mate):
            core[row][col] = bit

    whole = [[DUMMY] * (cols + 2) for _ in range(rows + 2)]
    for row in range(rows):
        for col in range(cols):
            whole[row + 1][col + 1] = core[row][col]
    return whole


def centroid(grid, bit):
    """Centroid of one bit's units, in unit pitches from the array centre."""
    places = [(row, col) for row, line in enumerate(grid) for col, label in enumerate(line)
              if label == bit]
    if not places:
        raise LayoutError(f"bit {bit} has no units")
    rows, cols = len(grid), len(grid[0])
    row = sum(p[0] for p in places) / len(places) - (rows - 1) / 2
    col = sum(p[1] for p in places) / len(places) - (cols - 1) / 2
    return col, row


def units_per_bit(grid):
    counts = {}
    for line in grid:
        for label in line:
            counts[label] = counts.get(label, 0) + 1
    return counts


# ------------------------------------------------------------------------
# Unit cells
# ------------------------------------------------------------------------
def _layer_box(cell, spec):
    box = cell.cell.dbbox_per_layer(cell.layer(spec))
    if box.empty():
        raise LayoutError(f"{cell.name} has nothing on layer {spec}")
    return box


def _tracks(low, high, keep_out):
    """Bit-line track centres between low and high, clear of a met2 band."""
    half = PAD_WIDTH / 2
    tracks = []
    x = tech.snap(low + half)
    while x + half <= high + 1e-9:
        if x + half + tech.MET2_SPACE <= keep_out[0] + 1e-9:
            tracks.append(x)
            x = tech.snap(x + TRACK_PITCH)
        elif x - half - tech.MET2_SPACE >= keep_out[1] - 1e-9:
            tracks.append(x)
            x = tech.snap(x + TRACK_PITCH)
        else:
            x = tech.snap(keep_out[1] + tech.MET2_SPACE + half)
    return tracks


class Unit:
    """Geometry shared by every unit of one array."""

    def __init__(self, layout, prefix, mim_w, mim_l, switch, bits=5):
        self.layout, self.prefix = layout, prefix
        self.switch = switch
        self.mim = device.mim(mim_w, mim_l, name=f"{prefix}_mim", layout=layout,
                              bottom_cuts=1)
        self.mim_dummy = device.mim(mim_w, mim_l, name=f"{prefix}_mim_dummy", layout=layout,
                                    dummy=True, bottom_cuts=1)
        self.fet = device.mos("nfet", *switch, tap=True, name=f"{prefix}_switch", layout=layout)

        # pitch from the spacing of a capm to unrelated met3
        capm = _layer_box(self.mim, tech.CAPM)
        met3 = _layer_box(self.mim, tech.MET3)
        met3 = met3 + _layer_box(self.mim_dummy, tech.MET3)
        space = tech.CAPM_SPACE_MET3
        plate_pitch_x = _even(max(capm.right - met3.left, met3.right - capm.left) + space)
        self.pitch_y = _even(max(capm.top - met3.bottom, met3.top - capm.bottom) + space)
        centre_x = tech.snap(capm.center().x)
        centre_y = tech.snap((met3.bottom + met3.top) / 2)
        left = tech.snap(centre_x - plate_pitch_x / 2)

        # the bit-line channel to the right of the bottom plate
        overhang = tech.snap((PAD_LENGTH - PAD_WIDTH) / 2)
        first = tech.snap(met3.right + CHANNEL_CLEARANCE + PAD_WIDTH / 2)
        self.tracks = [tech.snap(first + bit * TRACK_PITCH) for bit in range(bits)]
        right = self.tracks[-1] + PAD_LENGTH / 2 + EDGE
        self.pitch_x = _even(max(plate_pitch_x, right - left))
        self.frame = kdb.DBox(left, centre_y - self.pitch_y / 2,
                              left + self.pitch_x, centre_y + self.pitch_y / 2)

        # switch below the bottom-plate pad, gate bus at the top of the frame
        bottom = self.mim.find_pin("BOT").box
        drain = self.fet.find_pin("D").box
        gate = self.fet.find_pin("G").box
        dx = tech.snap(bottom.center().x - drain.center().x)
        dy = tech.snap(self.frame.top - EDGE - (PAD_LENGTH - gate.height()) / 2 - gate.top)
        self.fet_offset = (dx, dy)
        self.drain = drain.moved(kdb.DVector(dx, dy))
        self.gate = gate.moved(kdb.DVector(dx, dy))
        self.source = self.fet.find_pin("S").box.moved(kdb.DVector(dx, dy))
        self.body = self.fet.find_pin("B").box.moved(kdb.DVector(dx, dy))
        line_y = tech.snap(self.frame.bottom + EDGE + PAD_LENGTH / 2)
        self.vss_line = kdb.DBox(self.frame.left, line_y - device.BUS_WIDTH / 2,
                                 self.frame.right, line_y + device.BUS_WIDTH / 2)
        if self.body.bottom - tech.MET1_SPACE < self.vss_line.top:
            raise LayoutError(f"{prefix}: the switch does not fit above the VSS line; "
                              f"the unit pitch {self.pitch_y} um is too small")

        # met2 band of the bottom-plate stub; the tie-off of a spare or a
        # dummy runs down the last track left of it, under its own plate.
        stub = (bottom.center().x - PAD_WIDTH / 2, bottom.center().x + PAD_WIDTH / 2)
        keep_out = (min(bottom.left, stub[0]), max(bottom.right, stub[1]))
        self.stub_x = tech.snap(bottom.center().x)
        ties = [x for x in _tracks(self.frame.left + EDGE + overhang, keep_out[0], keep_out)
                if x + PAD_LENGTH / 2 + tech.MET1_SPACE <= self.drain.left + 1e-9]
        if not ties:
            raise LayoutError(f"{prefix}: no room for the tie-off track left of the switch")
        self.tie_x = ties[-1]
        self.gate_y = tech.snap(self.gate.center().y)
        self.drain_y = tech.snap(self.drain.center().y)
        self.cells = {}

    def cell(self, kind):
        """The unit cell for a bit number, SPARE or DUMMY, made once."""
        if kind in self.cells:
            return self.cells[kind]
        label = f"b{kind}" if isinstance(kind, int) else kind
        unit = new_cell(self.layout, f"{self.prefix}_unit_{label}")
        unit.place(self.mim_dummy if kind == DUMMY else self.mim)
        unit.place(self.fet, *self.fet_offset)
        bottom = self.mim.find_pin("BOT").box

        # bottom-plate stub down to the drain bus
        via1(unit, self.stub_x, self.drain_y)
        unit.rect(tech.MET2, self.stub_x - PAD_WIDTH / 2,
                  min(bottom.center().y, self.drain_y - PAD_LENGTH / 2),
                  self.stub_x + PAD_WIDTH / 2,
                  max(bottom.center().y, self.drain_y + PAD_LENGTH / 2))

        # source and body to the VSS line
        left = tech.snap(self.source.left)
        unit.rect(tech.MET1, left, self.vss_line.bottom, left + device.BUS_WIDTH,
                  self.source.top)
        unit.rect(tech.MET1, *_corners(self.vss_line))

        # gate bus from the gate across the channel, or to the tie-off
        half = PAD_LENGTH / 2
        if isinstance(kind, int):
            unit.rect(tech.MET1, self.gate.left, self.gate.bottom,
                      self.tracks[-1] + half, self.gate.top)
            via1(unit, self.tracks[kind], self.gate_y, vertical=True)
        else:
            # gate, and for a dummy the drain, tied down the tie-off track
            unit.rect(tech.MET1, self.tie_x - half, self.gate.bottom,
                      self.gate.right, self.gate.top)
            via1(unit, self.tie_x, self.gate_y, vertical=True)
            if kind == DUMMY:
                unit.rect(tech.MET1, self.tie_x - half, self.drain.bottom,
                          self.drain.left + device.BUS_WIDTH, self.drain.top)
                via1(unit, self.tie_x, self.drain_y, vertical=True)
            line_y = tech.snap(self.vss_line.center().y)
            via1(unit, self.tie_x, line_y, vertical=True)
            unit.rect(tech.MET2, self.tie_x - PAD_WIDTH / 2, line_y,
                      self.tie_x + PAD_WIDTH / 2, self.gate_y)

        # top-plate strap across the frame
        if kind != DUMMY:
            plate = self.mim.find_pin("TOP").box
            middle = plate.center().y
            unit.rect(tech.MET4, self.frame.left, middle - STRAP_WIDTH / 2,
                      self.frame.right, middle + STRAP_WIDTH / 2)
        self.cells[kind] = unit
        return unit


def via_stack(cell, x, y):
    """via3 over via2 centred on (x, y), met4 down to met2; returns the met2 pad."""
    half = tech.VIA3_SIZE / 2
    cell.rect(tech.VIA3, x - half, y - half, x + half, y + half)
    half = tech.VIA2_SIZE / 2
    cell.rect(tech.VIA2, x - half, y - half, x + half, y + half)
    cell.rect(tech.MET3, x - LANDING / 2, y - LANDING / 2, x + LANDING / 2, y + LANDING / 2)
    cell.rect(tech.MET4, x - SPINE_WIDTH / 2, y - SPINE_WIDTH / 2,
              x + SPINE_WIDTH / 2, y + SPINE_WIDTH / 2)
    half = tech.VIA2_SIZE / 2 + tech.MET2_ENCLOSE_VIA2_END
    return cell.rect(tech.MET2, x - half, y - half, x + half, y + half)


def _even(value):
    """Round up to 10 nm, so half a pitch stays on the 5 nm grid."""
    return round(math.ceil(round(value / (2 * tech.GRID), 6)) * 2 * tech.GRID, 3)


def _corners(box):
    return box.left, box.bottom, box.right, box.top


# ------------------------------------------------------------------------
# Array
# ------------------------------------------------------------------------
def array(mim_w, mim_l, switch_w=0.42, switch_l=0.35, switch_fingers=1, bits=5,
          name="caparray", top_port="TOP", gate_port="C", layout=None):
    """Draw the array; returns its Cell with ports top, gate bits MSB first, VSS."""
    grid = placement(bits)
    layout = layout or new_layout()
    cell = new_cell(layout, name)
    unit = Unit(layout, name, mim_w, mim_l, (switch_w, switch_l, switch_fingers), bits)
    rows, cols = len(grid), len(grid[0])
    pitch_x, pitch_y = unit.pitch_x, unit.pitch_y
    frame = unit.frame

    def origin(row, col):
        return tech.snap(col * pitch_x), tech.snap(row * pitch_y)

    # units
    for row, line in enumerate(grid):
        for col, label in enumerate(line):
            cell.place(unit.cell(label), *origin(row, col))

    # bit lines in every core column, from the top core row to the bit buses
    top_core = tech.snap((rows - 1) * pitch_y + frame.bottom)
    bus_y = [tech.snap(frame.bottom - JOIN_OFFSET - PAD_WIDTH / 2 - TRACK_PITCH * bit)
             for bit in range(bits)]
    for col in range(1, cols - 1):
        x0 = col * pitch_x
        for bit in range(bits):
            x = tech.snap(x0 + unit.tracks[bit])
            cell.rect(tech.MET2, x - PAD_WIDTH / 2, bus_y[bit] - PAD_LENGTH / 2,
                      x + PAD_WIDTH / 2, top_core)
            via1(cell, x, bus_y[bit], vertical=True)
    gate_names = []
    for bit in range(bits):
        x_first = tech.snap(pitch_x + unit.tracks[bit]) - PAD_LENGTH / 2
        x_last = tech.snap((cols - 2) * pitch_x + unit.tracks[bit]) + PAD_LENGTH / 2
        bus = cell.rect(tech.MET1, x_first, bus_y[bit] - PAD_WIDTH / 2,
                        x_last, bus_y[bit] + PAD_WIDTH / 2)
        gate_names.append(f"{gate_port}[{bit}]")
        pin = kdb.DBox(bus.left, bus.bottom, bus.left + PAD_LENGTH, bus.top)
        cell.pin(gate_names[-1], tech.MET1, pin)

    # The row straps join on one spine in the gap at the centre column, which
    # comes down to met2 above the array. A spine at every unit's edge would
    # lie over the bit lines and beside the dummies, all load on the top node.
    spine_x = tech.snap((cols // 2) * pitch_x + frame.left)
    plate = unit.mim.find_pin("TOP").box
    first_strap = tech.snap(pitch_y + plate.center().y - STRAP_WIDTH / 2)
    capm = _layer_box(unit.mim, tech.CAPM)
    landing = tech.snap((rows - 1) * pitch_y + capm.top + tech.CAPM_SPACE_MET3
                        + LANDING / 2)
    cell.rect(tech.MET4, spine_x - SPINE_WIDTH / 2, first_strap,
              spine_x + SPINE_WIDTH / 2, landing + SPINE_WIDTH / 2)
    top_pad = via_stack(cell, spine_x, landing)
    cell.pin(top_port, tech.MET2, top_pad)

    # ring, with every row's VSS line run out to it
    inside = cell.bbox()
    outer = guard.draw(cell, "ptap", inside, net="VSS")
    reach = tech.snap(guard.CLEARANCE + guard.TAP_WIDTH / 2)
    for row in range(rows):
        y = row * pitch_y
        line = unit.vss_line
        cell.rect(tech.MET1, inside.left - reach, y + line.bottom, frame.left, y + line.top)
        cell.rect(tech.MET1, (cols - 1) * pitch_x + frame.right, y + line.bottom,
                  inside.right + reach, y + line.top)

    # own netlist
    cell.ports = [top_port] + gate_names[::-1] + ["VSS"]
    model = "sky130_fd_pr__cap_mim_m3_1"
    size = f"W={device._length(mim_w)} L={device._length(mim_l)} MF=1"
    count = {"unit": 0, "dummy": 0}
    for line in grid:
        for label in line:
            if label == DUMMY:
                index = count["dummy"]
                cell.devices.append(f"XCD{index} VSS VSS {model} {size}")
                cell.devices.append(device.spice_line(f"MD{index}", "nfet", "VSS", "VSS", "VSS",
                                                      "VSS", *unit.switch))
                count["dummy"] += 1
                continue
            index = count["unit"]
            plate = f"BP{index}"
            gate = "VSS" if label == SPARE else gate_names[label]
            cell.devices.append(f"XC{index} {top_port} {plate} {model} {size}")
            cell.devices.append(device.spice_line(f"M{index}", "nfet", plate, gate, "VSS",
                                                   "VSS", *unit.switch))
            count["unit"] += 1
    cell.params = {"grid": grid, "pitch": (pitch_x, pitch_y), "bits": bits,
                   "ring": outer, "unit_frame": frame}
    return cell
