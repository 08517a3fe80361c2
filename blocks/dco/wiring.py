#!/usr/bin/env python3
# ------------------------------------------------------------------------
# wiring.py  top-level wiring allowance of the ring nodes
# ------------------------------------------------------------------------
"""Top-level wiring allowance of the oscillator's ring nodes, and its corner factors.

The oscillator has no layout yet, so its cells are placed here from their
outlines. The stages sit in one row or in two facing rows, in whichever
folded order gives the shortest routes, and every load is turned and moved
so that its pin on its node is as near as it can get to that node. A node's
route is the rectilinear Steiner tree over the pins that it joins, grown by
the router's overhead for each pin. Its allowance is that length times the
capacitance per um of the project's routed samples. `--measure` extracts the
samples and writes both figures to wiring.toml.

The corner factor scales nominal extracted wiring capacitance. It is the
largest (ss_hot) or least (ff_cold) ratio of corner to nominal over the area
and perimeter capacitances of locali and metal1 to metal4 in the kit's Magic
technology file. The file's other statements range from about 0.5 to 2.3
times nominal, and sidewall coupling falls at the high corner, so the factor
is a bound on wire-to-substrate capacitance and not an extraction at the
corner.
"""

import argparse
import itertools
import math
import os
import pathlib
import re
import shlex
import subprocess
import sys
import tempfile
import tomllib
import warnings
from dataclasses import dataclass, field

import klayout.db as kdb
import numpy

HERE = pathlib.Path(__file__).resolve().parent
ROOT = HERE.parents[1]
for folder in (ROOT, ROOT / "blocks" / "primitives"):
    if str(folder) not in sys.path:
        sys.path.insert(0, str(folder))

import coarse_unit  # noqa: E402
import extracted  # noqa: E402
import routed  # noqa: E402
from nilgiri import device, guard, route, spice, tech  # noqa: E402
from nilgiri.cell import LayoutError, new_layout  # noqa: E402

SCRIPT  = "blocks/dco/wiring.py"
FIGURE  = HERE / "wiring.toml"
NETLIST = ROOT / "build" / "netlist" / "dco.spice"
GDS     = ROOT / "build" / "gds"
CONFIG  = "signoff/primitives.toml"
SAMPLES = ("routed_pair", "routed_row6")
SIGNOFF = os.environ.get("SIGNOFF", "signoff")
TECH    = "sky130A/libs.tech/magic/sky130A.tech"

RING           = ("N1", "N2", "N3", "N4", "N5")
SUPPLIES       = ("VDD", "VSS")
AREA_LIMIT_UM2 = 8000.0

# ------------------------------------------------------------------------
# Floorplan spacing
# ------------------------------------------------------------------------
# Cells in a row keep nwell.2a between wells on different nets (the VCTRL
# varactor's well is not VDD), rounded up to whole router tracks.
PITCH   = route.TRACK_PITCH
SPACE   = math.ceil(tech.NWELL_SPACE / PITCH - 1e-9) * PITCH
MARGIN  = route.MARGIN_TRACKS * PITCH

# ------------------------------------------------------------------------
# Kit devices, drawn by the library's own generators
# ------------------------------------------------------------------------
KIT_DEVICES = {
    "sky130_fd_pr__nfet_01v8_lvt": ("nfet",     ("D", "G", "S", "B")),
    "sky130_fd_pr__pfet_01v8_lvt": ("pfet",     ("D", "G", "S", "B")),
    "sky130_fd_pr__cap_var_lvt":   ("varactor", ("G", "W", "B")),
    "sky130_fd_pr__cap_mim_m3_1":  ("mim",      ("TOP", "BOT")),
}
MULTIPLIERS = ("m", "mult", "MF")

# ------------------------------------------------------------------------
# Corner factors
# ------------------------------------------------------------------------
CAPACITANCE = ("defaultareacap", "defaultperimeter", "defaultoverlap",
               "defaultsideoverlap", "defaultsidewall")
SUBSTRATE   = ("defaultareacap", "defaultperimeter")
PLANES      = ("locali", "metal1", "metal2", "metal3", "metal4")

NUMBER = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)(meg|[fpnumakgt])?[a-z]*$",
                    re.IGNORECASE)
SCALE  = {None: 1.0, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "a": 1e-18,
          "k": 1e3, "meg": 1e6, "g": 1e9, "t": 1e12}


class WiringError(RuntimeError):
    pass


def spice_number(text):
    """A SPICE value with an optional scale suffix, or None."""
    match = NUMBER.match(text.strip())
    if not match:
        return None
    suffix = match.group(2).lower() if match.group(2) else None
    return float(match.group(1)) * SCALE[suffix]


# ------------------------------------------------------------------------
# Netlist
# ------------------------------------------------------------------------
@dataclass
class Instance:
    name: str
    cell: str
    nets: list
    params: dict
    ports: dict = field(default_factory=dict)


@dataclass
class Netlist:
    ports: list
    instances: list
    subckts: dict
    outputs: dict


def instance(line, where):
    try:
        tokens = shlex.split(line)
    except ValueError as error:
        raise WiringError(f"{where}: unreadable instance line ({error})") from None
    positional = []
    for token in tokens:
        if "=" in token:
            break
        positional.append(token)
    params = {}
    for token in tokens[len(positional):]:
        key, equals, value = token.partition("=")
        if not equals or not key:
            raise WiringError(f"{where}: unreadable parameter {token!r}")
        params[key] = value
    if len(positional) < 3:
        raise WiringError(f"{where}: instance line with no nets or no cell")
    return Instance(positional[0], positional[-1], positional[1:-1], params)


def read_netlist(path):
    """The subckt dco of an xschem netlist, with the ports of every subckt."""
    path = pathlib.Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise WiringError(f"cannot read the netlist {path}: {error}") from None

    try:
        lines = spice.logical_lines(text, path)
    except spice.SpiceError as error:
        raise WiringError(str(error)) from None

    subckts, outputs, top, current, found = {}, {}, None, None, False
    for number, line in lines:
        stripped = line.strip()
        where = f"{path}:{number}"
        if stripped.upper().startswith("*.PININFO") and current:
            outputs[current] = [item.rsplit(":", 1)[0] for item in stripped.split()[1:]
                                if item.endswith(":O")]
            continue
        if not stripped or stripped.startswith("*"):
            continue
        words = stripped.split()
        keyword = words[0].lower()
        if keyword == ".subckt":
            if len(words) < 2:
                raise WiringError(f"{where}: .subckt with no name")
            current = words[1]
            subckts[current] = words[2:]
            if current == "dco":
                found, top = True, []
        elif keyword == ".ends":
            current = None
        elif current == "dco":
            if stripped[0] not in "Xx":
                raise WiringError(f"{where}: unread line in subckt dco: {stripped[:60]}")
            top.append(instance(stripped, where))
    if not found:
        raise WiringError(f"{path} has no .subckt dco")
    return Netlist(subckts["dco"], top, subckts, outputs)


def connect(netlist, path):
    """Give every instance its {port: net} from the kit's order or its subckt."""
    for item in netlist.instances:
        if item.cell in KIT_DEVICES:
            ports = KIT_DEVICES[item.cell][1]
        elif item.cell.startswith("sky130_"):
            raise WiringError(f"{item.name}: {item.cell} is no device that {SCRIPT} can draw")
        elif item.cell in netlist.subckts:
            ports = netlist.subckts[item.cell]
        else:
            raise WiringError(f"{path} has no .subckt {item.cell} for {item.name}")
        if len(ports) != len(item.nets):
            raise WiringError(f"{item.name}: {len(item.nets)} nets for the {len(ports)} "
                              f"ports of {item.cell}")
        item.ports = dict(zip(ports, item.nets))


# ------------------------------------------------------------------------
# Blocks
# ------------------------------------------------------------------------
@dataclass
class Block:
    """A cell to place, with its outline and pins in its own coordinates.

    A pin is (net, box, part). Pins of one part on the same net are joined
    inside it; a block merged from several devices has a part for each.
    """

    name: str
    cell: str
    box: kdb.DBox
    pins: list
    nets: set
    trans: kdb.DTrans = field(default_factory=kdb.DTrans)
    node: str = None
    row: str = None

    @property
    def area(self):
        return self.box.width() * self.box.height()

    def placed(self):
        return self.box.transformed(self.trans)

    def pins_on(self, net):
        return [box.transformed(self.trans) for name, box, _ in self.pins if name == net]

    def terminals(self, net, trans=None):
        """Placed pin boxes on a net, one list for each part joined only from outside."""
        trans = self.trans if trans is None else trans
        found = {}
        for name, box, part in self.pins:
            if name == net:
                found.setdefault(part, []).append(box.transformed(trans))
        return list(found.values())


def gds_pins(path, cell):
    """{pin name: [DBox]} from the labelled pin shapes of a GDS top cell."""
    layout = kdb.Layout()
    try:
        layout.read(str(path))
    except (RuntimeError, OSError) as error:
        raise WiringError(f"cannot read {path}: {error}") from None
    if not layout.has_cell(cell):
        raise WiringError(f"{path} has no cell {cell}")
    top = layout.cell(cell)
    pins = {}
    for metal, pin_layer in tech.PINS.items():
        boxes = [shape.dbbox() for shape in top.shapes(layout.layer(*pin_layer)).each()]
        labels = [shape.dtext for shape in top.shapes(layout.layer(*tech.LABELS[metal])).each()
                  if shape.is_text()]
        for box in boxes:
            names = {text.string for text in labels
                     if box.contains(kdb.DPoint(text.x, text.y))}
            for name in names:
                pins.setdefault(name, []).append(box)
    return top.dbbox(), pins


def cell_block(item, folder, cache):
    if item.cell not in cache:
        path = pathlib.Path(folder) / f"{item.cell}.gds"
        if not path.is_file():
            raise WiringError(f"no layout {path} for {item.name}; run make")
        cache[item.cell] = gds_pins(path, item.cell)
    outline, pins = cache[item.cell]
    placed = []
    for port, net in item.ports.items():
        if net in RING and port not in pins:
            raise WiringError(f"{item.cell}.gds has no pin {port} for {item.name}'s {net}")
        placed += [(net, box, 0) for box in pins.get(port, [])]
    return Block(item.name, item.cell, outline, placed, set(item.ports.values()))


def _multiplier(item):
    for key in MULTIPLIERS:
        value = spice_number(item.params.get(key, "1"))
        if value != 1:
            raise WiringError(f"{item.name}: {key}={item.params.get(key)}; only single "
                              f"devices are drawn")


def _size(item, key):
    value = spice_number(item.params.get(key, ""))
    if value is None or value <= 0:
        raise WiringError(f"{item.name} has no size {key}")
    return value


def kit_blocks(items):
    """Kit devices drawn by nilgiri; a varactor's fingers on the same nets are one device."""
    groups = {}
    for item in items:
        _multiplier(item)
        kind = KIT_DEVICES[item.cell][0]
        key = (kind, tuple(item.nets), _size(item, "W"), _size(item, "L"))
        if kind != "varactor":
            key += (item.name,)
        groups.setdefault(key, []).append(item)

    blocks = []
    for (kind, nets, width, length, *_), members in groups.items():
        layout = new_layout()
        name = members[0].name if len(members) == 1 else \
            f"{members[0].name}..{members[-1].name.rsplit('_', 1)[-1]}"
        ports = members[0].ports
        try:
            if kind == "varactor":
                inner = device.varactor(width * len(members), length, len(members),
                                        layout=layout, name="inner")
                cell = guard.enclose(inner, "ringed")
            elif kind == "mim":
                cell = device.mim(width, length, layout=layout, name="mim")
            else:
                fingers = spice_number(members[0].params.get("nf", "1"))
                if fingers is None or fingers < 1 or fingers != int(fingers):
                    raise WiringError(f"{name}: nf={members[0].params.get('nf')}")
                fingers = int(fingers)
                cell = device.mos(kind, width, length, fingers, tap=True, layout=layout,
                                  name="mos")
        except LayoutError as error:
            raise WiringError(f"{name}: {error}") from None
        pins = [(ports[pin.name], pin.box, 0) for pin in cell.pins if pin.name in ports]
        title = KIT_DEVICES[members[0].cell][0]
        blocks.append(Block(name, title, cell.bbox(), pins, set(nets)))
    return blocks


# ------------------------------------------------------------------------
# Ring and loads
# ------------------------------------------------------------------------
def ring_stages(netlist, blocks):
    """Driver of each ring node, in ring order."""
    used = {net for item in netlist.instances for net in item.nets}
    missing = [node for node in RING if node not in used]
    if missing:
        raise WiringError(f"the dco netlist has no node {', '.join(missing)}")
    by_name = {block.name: block for block in blocks}
    stages = []
    for node in RING:
        drivers = [item for item in netlist.instances
                   if any(item.ports.get(port) == node
                          for port in netlist.outputs.get(item.cell, []))]
        if len(drivers) != 1:
            raise WiringError(f"node {node} has {len(drivers)} drivers, not one")
        stage = by_name[drivers[0].name]
        stage.node, stage.row = node, "stage"
        stages.append(stage)
    return stages


def merge(members):
    """Loads joined by an internal net, side by side as one block.

    Members on a ring node go first, so that their pins on it (the buffer's
    input gates) sit together.
    """
    members = sorted(members, key=lambda block: (not block.nets & set(RING), block.name))
    pins, nets, box, x = [], set(), kdb.DBox(), 0.0
    for index, member in enumerate(members):
        trans = kdb.DTrans(x - member.box.left, -member.box.bottom)
        box += member.box.transformed(trans)
        pins += [(net, pin.transformed(trans), index) for net, pin, _ in member.pins]
        nets |= member.nets
        x += member.box.width() + SPACE
    cells = ", ".join(sorted({member.cell for member in members}))
    return Block("+".join(member.name for member in members), cells, box, pins, nets)


def group(loads, netlist):
    """Loads joined by nets inside the oscillator become one block each, on their ring node.

    Such a group (the output buffer's two inverters, joined by B1) is placed
    as one piece so that its internal wiring stays inside it.
    """
    inside = {net for item in netlist.instances for net in item.nets} \
        - set(netlist.ports) - set(RING) - set(SUPPLIES)
    groups = []
    for load in loads:
        joined = [found for found in groups
                  if any(load.nets & member.nets & inside for member in found)]
        merged = [load] + [member for found in joined for member in found]
        groups = [found for found in groups if found not in joined] + [merged]
    blocks = []
    for members in groups:
        block = members[0] if len(members) == 1 else merge(members)
        nodes = [node for node in RING if node in block.nets]
        block.node = nodes[0] if nodes else None
        blocks.append(block)
    return blocks


# ------------------------------------------------------------------------
# Floorplan
# ------------------------------------------------------------------------
@dataclass
class Placement:
    blocks: list
    box: kdb.DBox
    channel: float
    rows: tuple = ()

    @property
    def area(self):
        return self.box.width() * self.box.height()


ORIENTATIONS = tuple(kdb.DTrans(rotation, mirror, 0.0, 0.0)
                     for mirror in (False, True) for rotation in range(4))
LEAD      = 3     # largest loads, placed in every order
BEAM      = 4     # partial placements kept after each load
SPOTS     = 2     # positions kept for each orientation of a load
SHORTLIST = 8     # finished placements refined by Steiner length
PASSES    = 4     # limit on the passes that move single loads
EPSILON   = 1e-6


def straight_row(count):
    """The stages in one row in ring order."""
    return (tuple(range(count)),)


def folded_row(count, start=0):
    """One row that takes the ring from both ends in turn (X1 X5 X2 X4 X3)."""
    order, low, high = [], 0, count - 1
    while low <= high:
        order += [low] if low == high else [low, high]
        low, high = low + 1, high - 1
    return (tuple((index + start) % count for index in order),)


def facing_rows(count, start, upper, direction):
    """Two rows, with the ring running out along the upper one and back along the lower."""
    ring = [(start + direction * step) % count for step in range(count)]
    return (tuple(ring[:upper]), tuple(reversed(ring[upper:])))


def arrangements(count):
    found = [straight_row(count)] + [folded_row(count, start) for start in range(count)]
    splits = sorted({count // 2, count - count // 2} - {0, count})
    for start, upper, direction in itertools.product(range(count), splits, (1, -1)):
        found.append(facing_rows(count, start, upper, direction))
    return list(dict.fromkeys(found))


def stack(stages, rows, flips, channel):
    """Stages row by row from the top, each row from the left, rows a channel apart.

    A flipped stage is mirrored about its vertical axis, which puts its pins
    on the other side of the cell.
    """
    top = 0.0
    for number, row in enumerate(rows, 1):
        height = max(stages[index].box.height() for index in row)
        x = 0.0
        for index in row:
            stage = stages[index]
            mirror = kdb.DTrans(kdb.DTrans.M90 if flips[index] else kdb.DTrans.R0)
            box = stage.box.transformed(mirror)
            stage.trans = kdb.DTrans(x - box.left, top - height - box.bottom) * mirror
            stage.row = f"row {number}" if len(rows) > 1 else "stage"
            x += box.width() + SPACE
        top -= height + channel


def stage_flips(stages, rows, channel):
    """The stage mirrors that give the shortest ring over the stages alone."""
    best = None
    for flips in itertools.product((False, True), repeat=len(stages)):
        stack(stages, rows, flips, channel)
        length = sum(mst_length(node_points(stages, node)) for node in RING)
        if best is None or length < best[0] - EPSILON:
            best = (length, flips)
    return best[1]


def load_orders(loads):
    """Load orders to try: by area, with every permutation of the first LEAD."""
    ordered = sorted(loads, key=lambda load: (-load.area, load.name))
    lead, rest = ordered[:LEAD], ordered[LEAD:]
    return [list(first) + rest for first in itertools.permutations(lead)]


# ------------------------------------------------------------------------
# Load packing
# ------------------------------------------------------------------------
@dataclass
class Shape:
    """One orientation of a load, moved so that its outline starts at the origin."""

    trans: kdb.DTrans
    width: float
    height: float
    pins: numpy.ndarray


@dataclass
class Partial:
    """Loads placed so far around the stages, with each ring node's terminals."""

    trans: dict
    obstacles: numpy.ndarray
    terminals: dict
    lengths: dict
    box: kdb.DBox
    boxes: tuple = ()
    strays: int = 0

    @property
    def key(self):
        area = (self.box.width() + 2 * MARGIN) * (self.box.height() + 2 * MARGIN)
        return rank(area, self.strays, self.lengths)


def shapes(load):
    """The distinct orientations of a load, with its pins on its node as arrays."""
    found = {}
    for orientation in ORIENTATIONS:
        box = load.box.transformed(orientation)
        trans = kdb.DTrans(-box.left, -box.bottom) * orientation
        pins = [pin.transformed(trans) for net, pin, _ in load.pins if net == load.node]
        if not pins:
            centre = load.box.transformed(trans).center()
            pins = [kdb.DBox(centre, centre)]
        rows = numpy.array([(pin.left, pin.bottom, pin.right, pin.top) for pin in pins])
        key = (round(box.width(), 6), round(box.height(), 6), rows.round(6).tobytes())
        found.setdefault(key, Shape(trans, box.width(), box.height(), rows))
    return list(found.values())


def _gaps(starts, pins, points):
    """Distance along one axis from each pin, at each start, to each point."""
    low = starts[:, None, None] + pins[None, :, 0, None] - points[None, None, :]
    high = points[None, None, :] - starts[:, None, None] - pins[None, :, 1, None]
    return numpy.maximum(0.0, numpy.maximum(low, high))


def spots(shape, obstacles, points, box, anchors, reach, count=SPOTS):
    """Free lower-left corners of a shape, nearest the points first, then least outline.

    Candidates line a pin up with a point, set the shape against an
    obstacle at that obstacle's clearance, or line it up with an end of an
    anchor. With a reach, a spot must also face one of the anchors across no
    more than that.
    """
    lefts, bottoms, rights, tops, gaps = obstacles.T
    across = (shape.pins[:, 0] + shape.pins[:, 2]) / 2
    upward = (shape.pins[:, 1] + shape.pins[:, 3]) / 2
    ends = numpy.array([(anchor.left, anchor.right - shape.width,
                         anchor.bottom, anchor.top - shape.height) for anchor in anchors])
    xs = numpy.concatenate([(points[:, None, 0] - across[None, :]).ravel(),
                            lefts - gaps - shape.width, rights + gaps, ends[:, :2].ravel()])
    ys = numpy.concatenate([(points[:, None, 1] - upward[None, :]).ravel(),
                            bottoms - gaps - shape.height, tops + gaps, ends[:, 2:].ravel()])
    xs = numpy.unique(xs.round(6))
    ys = numpy.unique(ys.round(6))

    # clearance to every obstacle
    x, y = xs[:, None, None], ys[None, :, None]
    clash = ((x < rights + gaps - EPSILON) & (x + shape.width > lefts - gaps + EPSILON)
             & (y < tops + gaps - EPSILON) & (y + shape.height > bottoms - gaps + EPSILON))
    legal = ~clash.any(axis=2)

    # facing the stages, or a load on the same node that does
    if reach is not None:
        facing = numpy.zeros_like(legal)
        for anchor in anchors:
            beside_x = (xs < anchor.right - EPSILON) & (xs + shape.width > anchor.left + EPSILON)
            beside_y = (ys < anchor.top - EPSILON) & (ys + shape.height > anchor.bottom + EPSILON)
            gap_x = numpy.maximum(anchor.left - xs - shape.width, xs - anchor.right)
            gap_y = numpy.maximum(anchor.bottom - ys - shape.height, ys - anchor.top)
            facing |= ((beside_x[:, None] & (gap_y[None, :] <= reach + EPSILON))
                       | ((gap_x[:, None] <= reach + EPSILON) & beside_y[None, :]))
        legal &= facing

    # nearest pin to nearest point
    along_x = _gaps(xs, shape.pins[:, [0, 2]], points[:, 0])
    along_y = _gaps(ys, shape.pins[:, [1, 3]], points[:, 1])
    cost = (along_x[:, None] + along_y[None, :]).min(axis=(2, 3))

    # outline grown by the shape
    width = numpy.maximum(box.right, xs + shape.width) - numpy.minimum(box.left, xs)
    height = numpy.maximum(box.top, ys + shape.height) - numpy.minimum(box.bottom, ys)
    area = width[:, None] * height[None, :]

    rows, columns = numpy.nonzero(legal)
    best = numpy.lexsort((ys[columns], xs[rows], area[rows, columns].round(6),
                          cost[rows, columns].round(6)))[:count]
    return [(float(xs[rows[index]]), float(ys[columns[index]])) for index in best]


def choices(shapes, obstacles, points, box, anchors, channel, count=SPOTS):
    """(shape, x, y) of the best spots of every orientation, facing an anchor if any can."""
    for reach in (channel, None):
        found = [(shape, x, y) for shape in shapes
                 for x, y in spots(shape, obstacles, points, box, anchors, reach, count)]
        if found:
            return found
    return []


def faces(box, anchor, reach):
    """Whether a box faces an anchor across no more than the reach."""
    beside_x = box.left < anchor.right - EPSILON and box.right > anchor.left + EPSILON
    beside_y = box.bottom < anchor.top - EPSILON and box.top > anchor.bottom + EPSILON
    gap_x = max(anchor.left - box.right, box.left - anchor.right)
    gap_y = max(anchor.bottom - box.top, box.bottom - anchor.top)
    return (beside_x and gap_y <= reach + EPSILON) or (beside_y and gap_x <= reach + EPSILON)


def anchors(node, boxes, core, channel):
    """The stages, and the loads on the node that face them.

    A load may stand behind another load on its own node, whose route it
    can share, but never behind a load on another node, because its route
    would then cross that node's bank and couple the two ring nodes.
    """
    return [core] + [box for other, box in boxes
                     if node and other == node and faces(box, core, channel)]


def strays(stages, loads, channel):
    """How many loads face neither the stages nor a load on their node that does."""
    core = outline(stages).enlarged(-MARGIN, -MARGIN)
    count = 0
    for load in loads:
        others = [(other.node, other.placed()) for other in loads if other is not load]
        count += not any(faces(load.placed(), anchor, channel)
                         for anchor in anchors(load.node, others, core, channel))
    return count


def _targets(terminals, box):
    """Points of a node's terminals, or the centre of the outline for a load on no node."""
    if terminals:
        return numpy.array(terminal_points(terminals))
    return numpy.array([[box.center().x, box.center().y]])


def _obstacles(blocks, stages, channel):
    return numpy.array([(box.left, box.bottom, box.right, box.top,
                         channel if block in stages else SPACE)
                        for block, box in ((block, block.placed()) for block in blocks)])


def grow(partial, load, shape, x, y, core, channel):
    trans = kdb.DTrans(x, y) * shape.trans
    placed = load.box.transformed(trans)
    stray = not any(faces(placed, anchor, channel)
                    for anchor in anchors(load.node, partial.boxes, core, channel))
    terminals, lengths = dict(partial.terminals), dict(partial.lengths)
    for node in RING:
        found = load.terminals(node, trans)
        if found:
            terminals[node] = terminals[node] + found
            lengths[node] = mst_length(terminal_points(terminals[node]))
    obstacle = numpy.array([[placed.left, placed.bottom, placed.right, placed.top, SPACE]])
    return Partial({**partial.trans, load.name: trans},
                   numpy.vstack([partial.obstacles, obstacle]), terminals, lengths,
                   partial.box + placed, partial.boxes + ((load.node, placed),),
                   partial.strays + stray)


def pack(stages, loads, forms, channel):
    """Loads placed in the given order, each as near its node as the cells placed allow.

    The BEAM best partial placements (least spanning-tree length, then least
    area) go on to the next load. Returns the finished ones, best first.
    """
    core = kdb.DBox()
    for stage in stages:
        core += stage.placed()
    terminals = {node: [found for stage in stages for found in stage.terminals(node)]
                 for node in RING}
    lengths = {node: mst_length(terminal_points(terminals[node])) for node in RING}
    partials = [Partial({}, _obstacles(stages, stages, channel), terminals, lengths, core)]
    for load in loads:
        grown = {}
        for partial in partials:
            points = _targets(partial.terminals.get(load.node), partial.box)
            near = anchors(load.node, partial.boxes, core, channel)
            for shape, x, y in choices(forms[load.name], partial.obstacles, points,
                                       partial.box, near, channel):
                result = grow(partial, load, shape, x, y, core, channel)
                grown.setdefault(result.key, result)
        partials = [grown[key] for key in sorted(grown)[:BEAM]]
    return partials


# ------------------------------------------------------------------------
# Refinement
# ------------------------------------------------------------------------
def rank(area, strays, lengths):
    """Sort key of a placement.

    Inside the area limit: fewest loads that face nothing, then the least
    total route, the shortest longest route and the least area. Over it, the
    least area comes first.
    """
    total, longest = round(sum(lengths.values()), 6), round(max(lengths.values()), 6)
    area = round(area, 6)
    if area > AREA_LIMIT_UM2:
        return (True, area, strays, total, longest)
    return (False, strays, total, longest, area)


def score(stages, loads, channel, lengths=None):
    blocks = stages + loads
    lengths = lengths or {node: steiner_length(node_points(blocks, node)) for node in RING}
    box = outline(blocks)
    return rank(box.width() * box.height(), strays(stages, loads, channel), lengths)


def settle(stages, loads, forms, channel):
    """Move each load in turn to its best spot among the others while the score falls.

    Scores use spanning-tree lengths, and only the moved load's nodes are
    measured again.
    """
    blocks = stages + loads
    core = outline(stages).enlarged(-MARGIN, -MARGIN)
    lengths = {node: mst_length(node_points(blocks, node)) for node in RING}
    best = score(stages, loads, channel, lengths)
    for _ in range(PASSES):
        moved = False
        for load in sorted(loads, key=lambda load: (-load.area, load.name)):
            others = [block for block in blocks if block is not load]
            box = outline(others).enlarged(-MARGIN, -MARGIN)
            obstacles = _obstacles(others, stages, channel)
            points = _targets([found for block in others
                               for found in block.terminals(load.node)], box)
            nodes = [node for node in RING if node in load.nets]
            kept, kept_lengths = load.trans, lengths
            near = anchors(load.node, [(other.node, other.placed()) for other in loads
                                       if other is not load], core, channel)
            for shape, x, y in choices(forms[load.name], obstacles, points, box, near,
                                       channel, 2 * SPOTS):
                load.trans = kdb.DTrans(x, y) * shape.trans
                trial = {**lengths, **{node: mst_length(node_points(blocks, node))
                                       for node in nodes}}
                found = score(stages, loads, channel, trial)
                if found < best:
                    best, kept, kept_lengths, moved = found, load.trans, trial, True
            load.trans, lengths = kept, kept_lengths
        if not moved:
            break
    return best


def improve(stages, loads, forms, rows, flips, trans, channel):
    """Settle the loads, then keep any single stage mirror that lowers the score."""
    stack(stages, rows, flips, channel)
    for load in loads:
        load.trans = trans[load.name]
    best = (settle(stages, loads, forms, channel), flips,
            {load.name: load.trans for load in loads})
    changed = True
    while changed:
        changed = False
        for index in range(len(stages)):
            trial = tuple(not flip if number == index else flip
                          for number, flip in enumerate(best[1]))
            stack(stages, rows, trial, channel)
            for load in loads:
                load.trans = best[2][load.name]
            found = settle(stages, loads, forms, channel)
            if found < best[0]:
                best = (found, trial, {load.name: load.trans for load in loads})
                changed = True
    stack(stages, rows, best[1], channel)
    for load in loads:
        load.trans = best[2][load.name]
    return best


def side(box, core):
    """The side of the stages that a load lies on."""
    gaps = {"top": box.bottom - core.top, "bottom": core.bottom - box.top,
            "left": core.left - box.right, "right": box.left - core.right}
    return max(gaps, key=gaps.get)


def orientation(trans):
    return str(kdb.DTrans(trans.rot, trans.is_mirror(), 0.0, 0.0)).split()[0].upper()


def outline(blocks):
    box = kdb.DBox()
    for block in blocks:
        box += block.placed()
    return box.enlarged(MARGIN, MARGIN)


def floorplan(stages, loads, arranged=None):
    """The stage arrangement, stage mirrors and load placement with the shortest ring routes.

    Every arrangement is packed in every load order with the stage mirrors
    that suit the stages alone. The best few by spanning-tree length are then
    refined and compared by Steiner length.
    """
    arranged = arranged or arrangements(len(stages))
    for rows in arranged:
        if sorted(index for row in rows for index in row) != list(range(len(stages))):
            raise WiringError(f"stage arrangement {rows} does not hold each of the "
                              f"{len(stages)} stages once")

    nets = set().union(*(stage.nets for stage in stages)) - set(SUPPLIES)
    channel = (len(nets) + route.MARGIN_TRACKS) * PITCH
    forms = {load.name: shapes(load) for load in loads}
    finished = {}
    for rows in arranged:
        flips = stage_flips(stages, rows, channel)
        stack(stages, rows, flips, channel)
        for order in load_orders(loads):
            for partial in pack(stages, order, forms, channel):
                key = (partial.key, rows)
                finished.setdefault(key, (rows, flips, partial.trans))

    best = None
    for key in sorted(finished)[:SHORTLIST]:
        rows, flips, trans = finished[key]
        _, flips, trans = improve(stages, loads, forms, rows, flips, trans, channel)
        found = score(stages, loads, channel)
        if best is None or found < best[0]:
            best = (found, rows, flips, trans)

    _, rows, flips, trans = best
    stack(stages, rows, flips, channel)
    core = kdb.DBox()
    for stage in stages:
        core += stage.placed()
    for load in loads:
        load.trans = trans[load.name]
        load.row = side(load.placed(), core)
    blocks = stages + loads
    return Placement(blocks, outline(blocks), channel, rows)


# ------------------------------------------------------------------------
# Route lengths
# ------------------------------------------------------------------------
def mst_length(points):
    """Rectilinear minimum spanning tree length (Prim)."""
    if len(points) < 2:
        return 0.0
    far = {point: math.inf for point in points[1:]}
    last, total = points[0], 0.0
    while far:
        for point in far:
            far[point] = min(far[point], abs(point[0] - last[0]) + abs(point[1] - last[1]))
        last = min(far, key=far.get)
        total += far.pop(last)
    return total


def steiner_length(points):
    """Rectilinear Steiner tree length by iterated 1-Steiner on the Hanan grid."""
    points = list(dict.fromkeys((round(x, 6), round(y, 6)) for x, y in points))
    best = mst_length(points)
    added = []
    while True:
        xs = sorted({x for x, _ in points + added})
        ys = sorted({y for _, y in points + added})
        taken = set(points + added)
        gain, pick = 0.0, None
        for x in xs:
            for y in ys:
                if (x, y) in taken:
                    continue
                length = mst_length(points + added + [(x, y)])
                if best - length > gain + 1e-9:
                    gain, pick = best - length, (x, y)
        if pick is None:
            return best
        added.append(pick)
        best -= gain


def node_points(blocks, node):
    return terminal_points([found for block in blocks for found in block.terminals(node)])


def terminal_points(terminals):
    """One point for each terminal on a node: its pin's point nearest the others."""
    centre = kdb.DBox()
    for found in terminals:
        for box in found:
            centre += box
    centre = centre.center()
    points = []
    for found in terminals:
        box = min(found, key=lambda box: box.center().distance(centre))
        points.append((min(max(centre.x, box.left), box.right),
                       min(max(centre.y, box.bottom), box.top)))
    return points


def ring_points(placement):
    found = {}
    for node in RING:
        points = node_points(placement.blocks, node)
        if len(points) < 2:
            raise WiringError(f"node {node} joins {len(points)} placed pins")
        found[node] = points
    return found


def route_lengths(placement):
    """{node: um} of the Steiner tree over each ring node's pins."""
    return {node: steiner_length(points) for node, points in ring_points(placement).items()}


def route_pins(placement):
    """{node: count} of the pins that each ring node's Steiner tree joins."""
    return {node: len(points) for node, points in ring_points(placement).items()}


# ------------------------------------------------------------------------
# Oscillator placement
# ------------------------------------------------------------------------
def place(dco_netlist=NETLIST, gds_folder=GDS, arranged=None):
    """Placement of the oscillator's cells from the netlist and the built GDS.

    arranged limits the stage arrangements tried (rows of ring positions).
    """
    netlist = read_netlist(dco_netlist)
    connect(netlist, dco_netlist)
    cache = {}
    blocks = [cell_block(item, gds_folder, cache) for item in netlist.instances
              if item.cell not in KIT_DEVICES]
    blocks += kit_blocks([item for item in netlist.instances if item.cell in KIT_DEVICES])
    stages = ring_stages(netlist, blocks)
    loads = group([block for block in blocks if block not in stages], netlist)
    return floorplan(stages, loads, arranged)


@dataclass(frozen=True)
class Figure:
    """Committed wiring figures of the routed samples."""

    ff_per_um: float
    um_per_pin: float


def _figure_number(figure, key, path, zero):
    if key not in figure:
        raise WiringError(f"{path}: no {key} in [figure]")
    value = figure[key]
    if isinstance(value, bool) or not isinstance(value, (int, float)) \
            or not math.isfinite(value) or value < 0 or (value == 0 and not zero):
        kind = "non-negative" if zero else "positive"
        raise WiringError(f"{path}: {key} must be a {kind} number, got {value!r}")
    return float(value)


def read_figure(path=FIGURE):
    """The committed fF per um of routed wiring and the router's overhead in um per pin."""
    try:
        data = tomllib.loads(pathlib.Path(path).read_text())
    except (OSError, tomllib.TOMLDecodeError, UnicodeDecodeError) as error:
        raise WiringError(f"cannot read the wiring figure from {path}: {error}") from None
    figure = data.get("figure")
    if not isinstance(figure, dict):
        raise WiringError(f"{path}: no table [figure]")
    per_um = _figure_number(figure, "ff_per_um", path, zero=False)
    per_pin = _figure_number(figure, "um_per_pin", path, zero=True)
    for key in ("method", "overhead", "run"):
        if not isinstance(figure.get(key), str) or not figure[key].strip():
            raise WiringError(f"{path}: no {key} for the figure")
    return Figure(per_um, per_pin)


def check_area(placement):
    if placement.area > AREA_LIMIT_UM2:
        warnings.warn(f"the oscillator's placement takes {placement.area:.0f} um2, over "
                      f"{AREA_LIMIT_UM2:.0f} um2", stacklevel=3)
        return False
    return True


def allowance(dco_netlist=NETLIST, gds_folder=GDS, figure=FIGURE):
    """{node: fF} of top-level wiring for N1..N5."""
    figures = read_figure(figure)
    placement = place(dco_netlist, gds_folder)
    check_area(placement)
    pins = route_pins(placement)
    return {node: (length + figures.um_per_pin * pins[node]) * figures.ff_per_um
            for node, length in route_lengths(placement).items()}


# ------------------------------------------------------------------------
# Wiring and router overhead of the routed samples
# ------------------------------------------------------------------------
def wiring_caps(path, cell):
    """{net: fF} of the Cw lines that touch each net of an extracted cell."""
    try:
        text = pathlib.Path(path).read_text()
    except OSError as error:
        raise WiringError(f"cannot read the extracted netlist {path}: {error}") from None
    if not re.search(rf"(?m)^\.subckt {re.escape(cell)}\b", text):
        raise WiringError(f"{path} has no .subckt {cell}")
    caps = {}
    for number, line in enumerate(text.splitlines(), 1):
        if not re.match(r"^Cw\S*\s", line):
            continue
        words = line.split()
        value = spice_number(words[3]) if len(words) >= 4 else None
        if value is None or value < 0 or not math.isfinite(value):
            raise WiringError(f"{path}:{number}: unreadable wiring capacitor: {line}")
        for net in words[1:3]:
            caps[net] = caps.get(net, 0.0) + value * 1e15
    return caps


def route_length(routed_net):
    """Centre-line length of a routed net's met1 and met2, in um."""
    total = 0.0
    for spec in (tech.MET1, tech.MET2):
        region = kdb.Region([box.to_itype(tech.DBU) for box in routed_net.boxes[spec]])
        total += region.merged().area() * tech.DBU ** 2 / route.PAD_WIDTH
    return total


def _same_metal(cell, path):
    """Whether a rebuilt sample has the metal of the GDS that signoff extracts."""
    layout = kdb.Layout()
    layout.read(str(path))
    if not layout.has_cell(cell.name):
        return False
    other = layout.cell(cell.name)
    for spec in (tech.MET1, tech.VIA1, tech.MET2):
        mine = kdb.Region(cell.cell.begin_shapes_rec(cell.layer(spec)))
        theirs = kdb.Region(other.begin_shapes_rec(layout.layer(*spec)))
        if not (mine ^ theirs).is_empty():
            return False
    return True


@dataclass
class SampleNet:
    """One routed signal net of a sample, with its pins' Steiner length."""

    cell: str
    net: str
    pins: int
    steiner_um: float
    length_um: float
    wiring_ff: float

    @property
    def overhead_um(self):
        return self.length_um - self.steiner_um


def sample_nets(cell, extracted, gds_folder=GDS):
    """Every routed signal net of a sample, measured as the allowance measures a node."""
    path = pathlib.Path(gds_folder) / f"{cell}.gds"
    sample = routed.SAMPLES[cell](cell)
    if not path.is_file() or not _same_metal(sample, path):
        raise WiringError(f"{path} is missing or differs from {cell} as routed.py draws it; "
                          f"run make")
    caps = wiring_caps(extracted, cell)
    rows = []
    for net, routed_net in sample.routes.items():
        if net in SUPPLIES:
            continue
        if net not in caps:
            raise WiringError(f"{extracted}: no wiring capacitor on routed net {net}")
        points = terminal_points([[terminal.box] for terminal in routed_net.terminals])
        rows.append(SampleNet(cell, net, len(points), steiner_length(points),
                              route_length(routed_net), caps[net]))
    if not rows:
        raise WiringError(f"{cell} has no routed signal net")
    return rows


def extract(folder, cells=SAMPLES):
    try:
        return extracted.extract(folder, cells, config=CONFIG, build=False)
    except extracted.ExtractError as error:
        raise WiringError(str(error)) from None


def measure(folder, cells=SAMPLES):
    """Slope of wiring against routed length, and routed length over Steiner length per pin."""
    paths = extract(folder, cells)
    nets = [row for cell in cells for row in sample_nets(cell, paths[cell])]
    return sample_figures(nets)


def sample_figures(nets):
    lengths = [row.length_um for row in nets]
    caps = [row.wiring_ff for row in nets]
    slope, intercept = line_fit(lengths, caps)
    return {"ff_per_um": slope, "ff_per_um_error": slope_error(lengths, caps),
            "ff_per_net": intercept, "mean_ff_per_um": sum(caps) / sum(lengths),
            "um_per_pin": sum(row.overhead_um for row in nets) / sum(row.pins for row in nets),
            "nets": nets}


def line_fit(lengths, caps):
    """Least-squares (fF per um, fF per net) of wiring against length."""
    count = len(lengths)
    mean_length, mean_caps = sum(lengths) / count, sum(caps) / count
    spread = sum((length - mean_length) ** 2 for length in lengths)
    if count < 2 or spread <= 0:
        raise WiringError("the routed nets need at least two different lengths for a line")
    slope = sum((length - mean_length) * (cap - mean_caps)
                for length, cap in zip(lengths, caps)) / spread
    return slope, mean_caps - slope * mean_length


def slope_error(lengths, caps):
    """Standard error of the fitted slope, in fF per um."""
    count = len(lengths)
    if count < 3:
        raise WiringError("the slope's error needs at least three routed nets")
    slope, intercept = line_fit(lengths, caps)
    mean_length = sum(lengths) / count
    residual = sum((cap - intercept - slope * length) ** 2 for length, cap in zip(lengths, caps))
    spread = sum((length - mean_length) ** 2 for length in lengths)
    return math.sqrt(residual / (count - 2) / spread)


def command_output(command):
    """A command's stripped output, or "" where it cannot run or fails."""
    try:
        result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True, timeout=60)
    except (OSError, subprocess.TimeoutExpired):
        return ""
    return result.stdout.strip() if result.returncode == 0 else ""


def _run_facts():
    commit = command_output(["git", "rev-parse", "--short=12", "HEAD"]) or "unknown"
    if command_output(["git", "status", "--porcelain", "--", "nilgiri", "blocks/primitives",
                       SCRIPT]):
        commit += " with local changes to the library, the samples or wiring.py"
    return commit, command_output([SIGNOFF, "--version"]) or "unknown"


def write_figure(result, path=FIGURE):
    commit, version = _run_facts()
    run = f"signoff extract {CONFIG} {' '.join(SAMPLES)}"
    method = ("slope of a least-squares line through each routed signal net's wiring "
              "(the Cw lines touching it) against the centre-line length of its met1 and met2")
    overhead = ("routed length less the rectilinear Steiner length over the net's pins, "
                "summed over the routed signal nets and divided by their pins")
    lines = [
        "# ------------------------------------------------------------------------",
        "# wiring.toml  routed wiring per um and router overhead per pin",
        "# ------------------------------------------------------------------------",
        f"# Generated by `python3 {SCRIPT} --measure`. Do not edit.",
        "",
        "[figure]",
        f"ff_per_um  = {result['ff_per_um']:.5f}",
        f"um_per_pin = {result['um_per_pin']:.3f}",
        f"method     = \"{method}\"",
        f"overhead   = \"{overhead}\"",
        f"run        = \"{run}\"",
        f"signoff    = \"{version}\"",
        f"commit     = \"{commit}\"",
        "",
        "# The line's intercept is the metal of the two device terminals that",
        "# every sample net joins. The oscillator's cells carry their own terminal",
        "# metal in extraction, so the allowance takes the slope alone. The mean",
        "# spreads the terminals over the route and is kept for comparison.",
        "[fit]",
        f"ff_per_um       = {result['ff_per_um']:.5f}",
        f"ff_per_um_error = {result['ff_per_um_error']:.5f}",
        f"ff_per_net      = {result['ff_per_net']:.4f}",
        "",
        "[mean]",
        f"ff_per_um = {result['mean_ff_per_um']:.5f}",
        "",
    ]
    for row in result["nets"]:
        lines += ["[[net]]",
                  f"cell        = \"{row.cell}\"",
                  f"net         = \"{row.net}\"",
                  f"pins        = {row.pins}",
                  f"steiner_um  = {row.steiner_um:.3f}",
                  f"length_um   = {row.length_um:.3f}",
                  f"overhead_um = {row.overhead_um:.3f}",
                  f"wiring_ff   = {row.wiring_ff:.4f}",
                  f"ff_per_um   = {row.wiring_ff / row.length_um:.5f}",
                  ""]
    pathlib.Path(path).write_text("\n".join(lines))


# ------------------------------------------------------------------------
# Corner factors
# ------------------------------------------------------------------------
def kit_tech():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise WiringError("PDK_ROOT is not set, so the kit's Magic technology file is unknown")
    return pathlib.Path(root) / TECH


def capacitances(path):
    """{variant: {(keyword, names...): aF}} of the capacitance statements, as Magic
    reads them for the nominal, low and high variants (coarse_unit.statements)."""
    found = {}
    for name in ("nominal", "low", "high"):
        try:
            chosen = coarse_unit.statements(path, name)
        except coarse_unit.HandError as error:
            raise WiringError(str(error)) from None
        found[name] = {key: numbers[0] for key, numbers in chosen.items()
                       if key[0] in CAPACITANCE}
    return found


def ratios(path):
    """[(key, low/nominal, high/nominal)] of every statement in all three variant sets."""
    caps = capacitances(path)
    rows = []
    for key, nominal in caps["nominal"].items():
        if key in caps["low"] and key in caps["high"]:
            if nominal == 0:
                raise WiringError(f"{path}: nominal {' '.join(key)} is zero")
            rows.append((key, caps["low"][key] / nominal, caps["high"][key] / nominal))
    return rows


def _used(key):
    return key[0] in SUBSTRATE and len(key) == 3 and key[2] in PLANES


def corner_factors(tech_path=None):
    """{"tt": 1.0, "ss_hot": high, "ff_cold": low} for nominal extracted wiring."""
    path = tech_path or kit_tech()
    caps = capacitances(path)
    used = [key for key in caps["nominal"] if _used(key)]
    missing = [plane for plane in PLANES for keyword in SUBSTRATE
               if (keyword, plane) not in {(key[0], key[2]) for key in used}]
    if missing:
        raise WiringError(f"{path}: no nominal area or perimeter capacitance for "
                          f"{', '.join(sorted(set(missing)))}")
    high, low = [], []
    for key in used:
        for name, found in (("high", high), ("low", low)):
            if key not in caps[name]:
                raise WiringError(f"{path}: {' '.join(key)} has no {name} corner value")
            if caps["nominal"][key] <= 0:
                raise WiringError(f"{path}: nominal {' '.join(key)} is not positive")
            found.append(caps[name][key] / caps["nominal"][key])
    return {"tt": 1.0, "ss_hot": max(high), "ff_cold": min(low)}


# ------------------------------------------------------------------------
# Reports
# ------------------------------------------------------------------------
def print_factors(path):
    rows = ratios(path)
    print(f"{'statement':<58} {'low':>6} {'high':>6}  used")
    for key, low, high in rows:
        mark = "yes" if _used(key) else ""
        print(f"{' '.join(key):<58} {low:6.3f} {high:6.3f}  {mark}")
    others = [row for row in rows if not _used(row[0])]
    if others:
        least = min(min(low, high) for _, low, high in others)
        most = max(max(low, high) for _, low, high in others)
        print(f"other statements span {least:.3f} to {most:.3f} of nominal")
    factors = corner_factors(path)
    print(f"factors: ss_hot {factors['ss_hot']:.4f}, ff_cold {factors['ff_cold']:.4f}")


def print_placement(dco_netlist, gds_folder, figure):
    placement = place(dco_netlist, gds_folder)
    figures = read_figure(figure)
    box = placement.box
    print(f"{'block':<24} {'cell':<12} {'node':<5} {'place':<7} {'orient':<6} {'x':>8} "
          f"{'y':>8} {'width':>7} {'height':>7}")
    for block in placement.blocks:
        placed = block.placed()
        print(f"{block.name:<24} {block.cell:<12} {block.node or '-':<5} {block.row or '-':<7} "
              f"{orientation(block.trans):<6} {placed.left - box.left:8.2f} "
              f"{placed.bottom - box.bottom:8.2f} {placed.width():7.2f} {placed.height():7.2f}")
    rows = " / ".join(" ".join(placement.blocks[index].name for index in row)
                      for row in placement.rows)
    print(f"stage rows from the top: {rows}")
    fits = "inside" if placement.area <= AREA_LIMIT_UM2 else "over"
    print(f"outline {box.width():.2f} x {box.height():.2f} um = {placement.area:.0f} um2, "
          f"{fits} the {AREA_LIMIT_UM2:.0f} um2 limit; channels {placement.channel:.2f} um")

    # route lengths and allowances
    pins = route_pins(placement)
    print(f"{'node':<5} {'pins':>4} {'steiner':>8} {'overhead':>8} {'route':>8} "
          f"{'steiner fF':>10} {'allowance fF':>12}")
    for node, length in route_lengths(placement).items():
        overhead = figures.um_per_pin * pins[node]
        print(f"{node:<5} {pins[node]:4d} {length:8.2f} {overhead:8.2f} {length + overhead:8.2f} "
              f"{length * figures.ff_per_um:10.2f} {(length + overhead) * figures.ff_per_um:12.2f}")
    print(f"at {figures.ff_per_um:.5f} fF/um and {figures.um_per_pin:.3f} um per pin "
          f"from {figure}")


def print_samples(result):
    print(f"{'cell':<12} {'net':<4} {'pins':>4} {'steiner':>8} {'routed':>8} {'overhead':>8} "
          f"{'wiring fF':>9}")
    for row in result["nets"]:
        print(f"{row.cell:<12} {row.net:<4} {row.pins:4d} {row.steiner_um:8.2f} "
              f"{row.length_um:8.2f} {row.overhead_um:8.2f} {row.wiring_ff:9.3f}")
    print(f"slope {result['ff_per_um']:.5f} +/- {result['ff_per_um_error']:.5f} fF/um, "
          f"intercept {result['ff_per_net']:.4f} fF per net, "
          f"overhead {result['um_per_pin']:.3f} um per pin")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--measure", action="store_true",
                        help=f"extract the routed samples and write {FIGURE.name}")
    parser.add_argument("--factors", action="store_true",
                        help="print the corner ratios of the kit's Magic technology file")
    parser.add_argument("--tech", help="Magic technology file (default: the kit's)")
    parser.add_argument("--netlist", default=str(NETLIST))
    parser.add_argument("--gds", default=str(GDS))
    parser.add_argument("--figure", default=str(FIGURE))
    args = parser.parse_args(argv)
    try:
        if args.measure:
            with tempfile.TemporaryDirectory() as folder:
                result = measure(folder)
            write_figure(result, args.figure)
            print_samples(result)
            print(f"written to {args.figure}")
        elif args.factors:
            print_factors(args.tech or kit_tech())
        else:
            print_placement(args.netlist, args.gds, args.figure)
    except WiringError as error:
        print(f"wiring.py: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
