# ------------------------------------------------------------------------
# route.py  met1 and met2 maze router and via helpers
# ------------------------------------------------------------------------
"""Grid router on met1 (horizontal) and met2 (vertical), and via stacks.

Nets are routed on a track grid of pitch TRACK_PITCH with wires PAD_WIDTH
wide, so two wires on neighbouring tracks keep exactly the metal spacing.
A via1 with a met1 and a met2 pad is placed at every change of layer. Each
pad is PAD_LENGTH long along its own layer's direction, which leaves too
little room for foreign metal at the next node along the same track. The
router therefore never gives two nets neighbouring nodes on one track, and
a net that holds two such nodes always joins them with wire.

Metal already in the cell (met1, met2 and via1, subcells included) is an
obstacle for every net, the pieces under a net's own terminals too. A net
enters its own terminal only through an access. A met1 terminal is reached
by a via1 whose met1 pad lies inside the terminal's metal, at the x of a
met2 track, with met2 along that track over the one or two grid nodes next
to it. A met2 terminal is reached by a met2 track that passes inside it,
drawn out along the track to the first free grid node. Every net is routed
in memory first and the cell is changed only when all nets have succeeded.
"""

import heapq
import math
from collections.abc import Mapping
from dataclasses import dataclass, field
from typing import NamedTuple

import klayout.db as kdb

from nilgiri import tech
from nilgiri.cell import LayoutError

PAD_WIDTH = tech.snap(tech.VIA1_SIZE + 2 * tech.MET2_ENCLOSE_VIA1)
PAD_LENGTH = tech.snap(tech.VIA1_SIZE + 2 * tech.MET2_ENCLOSE_VIA1_END)
TRACK_PITCH = tech.snap(PAD_WIDTH + tech.MET2_SPACE)

MARGIN_TRACKS = 3
MAX_STUB = 8
RETRIES = 2

STEP_COST = 10
VIA_COST = 40
RESERVED_COST = 30

LAYERS = (tech.MET1, tech.MET2)
LAYER_NAMES = {tech.MET1: "met1", tech.MET2: "met2"}


class RouteError(LayoutError):
    """A net or a terminal that the router refuses."""


class Terminal(NamedTuple):
    """A layer (met1 or met2) and a box in the routed cell, in um."""

    layer: tuple
    box: kdb.DBox


@dataclass
class RoutedNet:
    """What was drawn for one net, in micrometres."""

    name: str
    terminals: list
    boxes: dict = field(default_factory=lambda: {tech.MET1: [], tech.MET2: [], tech.VIA1: []})
    vias: list = field(default_factory=list)
    joined: list = field(default_factory=list)


# ------------------------------------------------------------------------
# Via stacks and straight runs
# ------------------------------------------------------------------------
def via_boxes(x, y, vertical=True):
    """Via1 cut, met1 pad and met2 pad centred on (x, y), as {layer: DBox}."""
    half = tech.VIA1_SIZE / 2
    across, along = PAD_WIDTH / 2, PAD_LENGTH / 2
    if vertical:
        met2 = (x - across, y - along, x + across, y + along)
        met1 = (x - along, y - across, x + along, y + across)
    else:
        met2 = (x - along, y - across, x + along, y + across)
        met1 = (x - across, y - along, x + across, y + along)
    boxes = {tech.VIA1: (x - half, y - half, x + half, y + half), tech.MET2: met2, tech.MET1: met1}
    return {spec: kdb.DBox(*(tech.snap(value) for value in corners))
            for spec, corners in boxes.items()}


def via1(cell, x, y, vertical=True):
    """A via1 centred on (x, y) with met1 and met2 pads."""
    for spec, box in via_boxes(x, y, vertical).items():
        cell.rect(spec, box.left, box.bottom, box.right, box.top)


def met2_path(cell, points, width=PAD_WIDTH):
    """Manhattan met2 run through points; returns the boxes drawn."""
    half = width / 2
    boxes = []
    for (x0, y0), (x1, y1) in zip(points, points[1:]):
        if x0 != x1 and y0 != y1:
            raise ValueError(f"met2 segment {(x0, y0)} to {(x1, y1)} is not Manhattan")
        boxes.append(cell.rect(tech.MET2, min(x0, x1) - half, min(y0, y1) - half,
                               max(x0, x1) + half, max(y0, y1) + half))
    return boxes


# ------------------------------------------------------------------------
# Terminals
# ------------------------------------------------------------------------
def pin_terminal(parent, child, name, trans=None):
    """A placed child's pin as a terminal in the parent's coordinates.

    Without trans the child must be placed exactly once in parent.
    """
    if trans is None:
        found = [placed for cell, placed in parent.subcells if cell is child]
        if len(found) != 1:
            raise RouteError(f"{child.name} is placed {len(found)} times in {parent.name}; "
                             f"give the placement")
        trans = found[0]
    pin = child.find_pin(name)
    if pin.layer not in LAYERS:
        raise RouteError(f"pin {name} of {child.name} is on {pin.layer}, not on met1 or met2")
    return Terminal(pin.layer, parent.pin_box(child, trans, name))


def _terminal(net, index, value):
    where = f"net {net!r} terminal {index}"
    try:
        layer, box = value
    except (TypeError, ValueError):
        raise RouteError(f"{where} must be a layer and a DBox, got {value!r}") from None
    if layer not in LAYERS:
        raise RouteError(f"{where} is on layer {layer!r}; only met1 {tech.MET1} and met2 "
                         f"{tech.MET2} can be routed")
    if not isinstance(box, kdb.DBox):
        raise RouteError(f"{where} needs a kdb.DBox, got {box!r}")
    corners = (box.left, box.bottom, box.right, box.top)
    if box.empty() or not all(math.isfinite(v) for v in corners) or \
            box.width() <= 0 or box.height() <= 0:
        raise RouteError(f"{where} has an empty box {box}")
    return Terminal(layer, box)


def _describe(terminal):
    return f"{LAYER_NAMES[terminal.layer]} {terminal.box}"


# ------------------------------------------------------------------------
# Grid and accesses
# ------------------------------------------------------------------------
@dataclass
class _Access:
    terminal: int
    track: int
    rows: tuple
    entries: tuple
    nodes: tuple
    via: int = None


class _Grid:
    """Track grid over the routing area, in database units, with its static obstacles."""

    def __init__(self, cell, area):
        dbu = cell.layout.dbu
        if abs(dbu - tech.DBU) > 1e-12:
            raise RouteError(f"{cell.name}: layout dbu {dbu} differs from {tech.DBU} um")
        self.cell = cell
        self.dbu = dbu
        units = lambda value: int(round(value / dbu))
        step = units(tech.GRID)
        self.pitch = units(TRACK_PITCH)
        self.half = units(PAD_WIDTH / 2)
        self.along = units(PAD_LENGTH / 2)
        self.cut = units(tech.VIA1_SIZE / 2)
        self.cut_space = units(tech.VIA1_SIZE + tech.VIA1_SPACE)
        self.space = [units(tech.MET1_SPACE), units(tech.MET2_SPACE)]
        self.wide_half = [units(tech.MET1_WIDE / 2) - 1, units(tech.MET2_WIDE / 2) - 1]
        self.wide_space = [units(tech.MET1_SPACE_WIDE), units(tech.MET2_SPACE_WIDE)]
        self.x0 = -(-units(area.left) // step) * step
        self.y0 = -(-units(area.bottom) // step) * step
        self.nx = (units(area.right) - self.x0) // self.pitch + 1
        self.ny = (units(area.top) - self.y0) // self.pitch + 1
        if self.nx < 2 or self.ny < 2:
            raise RouteError(f"{cell.name}: routing area {area} holds no track grid")
        self.size = self.nx * self.ny

        # metal and cuts in the cell
        self.metal = [self._flat(spec) for spec in LAYERS]
        self.cuts = self._flat(tech.VIA1)
        self.grown = [self.grow(region, index) for index, region in enumerate(self.metal)]
        self.cuts_grown = self.cuts.sized(units(tech.VIA1_SPACE))

        # blocked pads, wire middles and cuts
        self.blocked = bytearray(2 * self.size)
        self.edge_blocked = bytearray(2 * self.size)
        self.via_blocked = bytearray(self.size)
        self._mark_nodes()

    def _flat(self, spec):
        layer = self.cell.layout.layer(*spec)
        return kdb.Region(self.cell.cell.begin_shapes_rec(layer)).merged()

    def grow(self, region, index):
        """Region of places where a foreign shape would break m1.2/m2.2 or the wide rule."""
        half = self.wide_half[index]
        wide = region.sized(-half).sized(half) & region
        return region.sized(self.space[index]) + wide.sized(self.wide_space[index])

    def x(self, i):
        return self.x0 + i * self.pitch

    def y(self, j):
        return self.y0 + j * self.pitch

    def node(self, layer, i, j):
        return layer * self.size + j * self.nx + i

    def place(self, node):
        layer, rest = divmod(node, self.size)
        j, i = divmod(rest, self.nx)
        return layer, i, j

    def pad(self, layer, i, j):
        x, y = self.x(i), self.y(j)
        if layer == 0:
            return kdb.Box(x - self.along, y - self.half, x + self.along, y + self.half)
        return kdb.Box(x - self.half, y - self.along, x + self.half, y + self.along)

    def cut_box(self, x, y):
        return kdb.Box(x - self.cut, y - self.cut, x + self.cut, y + self.cut)

    def _mark_nodes(self):
        for layer in (0, 1):
            pads, middles = self._region(), self._region()
            for j in range(self.ny):
                for i in range(self.nx):
                    pads.insert(self.pad(layer, i, j))
                    x, y = self.x(i), self.y(j)
                    if layer == 0 and i + 1 < self.nx:
                        middles.insert(kdb.Box(x + self.along, y - self.half,
                                               x + self.pitch - self.along, y + self.half))
                    if layer == 1 and j + 1 < self.ny:
                        middles.insert(kdb.Box(x - self.half, y + self.along,
                                               x + self.half, y + self.pitch - self.along))
            for polygon in pads.overlapping(self.grown[layer]).each():
                self.blocked[self._at(layer, polygon.bbox().center())] = 1
            for polygon in middles.overlapping(self.grown[layer]).each():
                box = polygon.bbox()
                if layer == 0:
                    start = kdb.Point(box.left - self.along, box.bottom + self.half)
                else:
                    start = kdb.Point(box.left + self.half, box.bottom - self.along)
                self.edge_blocked[self._at(layer, start)] = 1
        cuts = self._region()
        for j in range(self.ny):
            for i in range(self.nx):
                cuts.insert(self.cut_box(self.x(i), self.y(j)))
        for polygon in cuts.overlapping(self.cuts_grown).each():
            self.via_blocked[self._at(0, polygon.bbox().center())] = 1

    @staticmethod
    def _region():
        region = kdb.Region()
        region.merged_semantics = False
        return region

    def _at(self, layer, point):
        i = (point.x - self.x0) // self.pitch
        j = (point.y - self.y0) // self.pitch
        return self.node(layer, i, j)

    # accesses
    def piece(self, terminal):
        """The merged metal that a terminal touches, or None when its box is not all metal."""
        box = kdb.Region(terminal.box.to_itype(self.dbu))
        metal = self.metal[LAYERS.index(terminal.layer)]
        if not (box - metal).is_empty():
            return None
        return metal.interacting(box)

    def accesses(self, index, terminal):
        box = terminal.box.to_itype(self.dbu)
        if terminal.layer == tech.MET1:
            return self._met1_accesses(index, box)
        return self._met2_accesses(index, box, self.piece(terminal))

    def _tracks(self, left, right):
        first = max(0, -(-(left - self.x0) // self.pitch))
        last = min(self.nx - 1, (right - self.x0) // self.pitch)
        return range(first, last + 1)

    def _met1_accesses(self, index, box):
        low, high = box.bottom + self.half, box.top - self.half
        if low > high:
            return []
        rows = [j for j in range(self.ny) if low <= self.y(j) <= high]
        step = int(round(tech.GRID / self.dbu))
        if rows:
            heights = [self.y(j) for j in rows]
        else:
            middle = (low + high) // 2 // step * step
            heights = [middle] if low <= middle <= high else []
        found = []
        for i in self._tracks(box.left + self.along, box.right - self.along):
            x = self.x(i)
            for y in heights:
                pad = kdb.Box(x - self.along, y - self.half, x + self.along, y + self.half)
                if not (kdb.Region(pad) - self.metal[0]).is_empty():
                    continue
                if not kdb.Region(self.cut_box(x, y)).overlapping(self.cuts_grown).is_empty():
                    continue
                below = (y - self.y0) // self.pitch
                span = (below,) if self.y(below) == y else (below, below + 1)
                if span[0] < 0 or span[-1] >= self.ny:
                    continue
                access = self._check(index, i, span, span, self.grown[1], None, y)
                if access:
                    found.append(access)
        return found

    def _met2_accesses(self, index, box, own):
        # A stub runs out from the top or bottom row inside the box, or across
        # the box from the row on its far side when it lies between two rows.
        low = -(-(box.bottom - self.y0) // self.pitch)
        high = (box.top - self.y0) // self.pitch
        if low <= high:
            plans = ((1, high, high), (-1, low, low))
        else:
            plans = ((1, low, high), (-1, high, low))
        foreign = self.grow(self.metal[1] - own, 1)
        found, seen = [], set()
        for i in self._tracks(box.left + self.half, box.right - self.half):
            for direction, j, start in plans:
                for _ in range(MAX_STUB):
                    if not 0 <= j < self.ny or not self.blocked[self.node(1, i, j)]:
                        break
                    j += direction
                if not 0 <= j < self.ny or self.blocked[self.node(1, i, j)]:
                    continue
                span = tuple(range(min(start, j), max(start, j) + 1))
                if span[0] < 0 or span[-1] >= self.ny or (i, span) in seen:
                    continue
                seen.add((i, span))
                entries = tuple(row for row in span if not self.blocked[self.node(1, i, row)])
                access = self._check(index, i, span, entries, foreign, own, None)
                if access:
                    found.append(access)
        return found

    def _check(self, index, i, span, entries, foreign, own, via):
        """An access whose met2 keeps clear of foreign metal, or None."""
        for row in entries:
            if self.blocked[self.node(1, i, row)]:
                return None
        wire = self.access_wire(i, span, via)
        footprint = kdb.Region(wire)
        for row in entries:
            footprint.insert(self.pad(1, i, row))
        footprint.merge()
        if not footprint.overlapping(foreign).is_empty():
            return None
        if own is not None:
            joined = (own + footprint).merged()
            errors = joined.space_check(self.space[1]).polygons(1)
            if not errors.interacting(footprint.sized(self.space[1])).is_empty():
                return None
        nodes = tuple(self.node(1, i, row) for row in span)
        return _Access(index, i, span, tuple(self.node(1, i, row) for row in entries), nodes, via)

    def access_wire(self, i, span, via):
        x = self.x(i)
        bottom, top = self.y(span[0]) - self.half, self.y(span[-1]) + self.half
        if via is not None:
            bottom, top = min(bottom, via - self.along), max(top, via + self.along)
        return kdb.Box(x - self.half, bottom, x + self.half, top)


# ------------------------------------------------------------------------
# Router
# ------------------------------------------------------------------------
class _Unroutable(Exception):
    def __init__(self, net, terminals, reason):
        super().__init__(net)
        self.net, self.terminals, self.reason = net, terminals, reason


class _State:
    """Ownership of grid nodes, wires and vias during one routing pass."""

    def __init__(self, grid):
        self.grid = grid
        self.owner = [-1] * (2 * grid.size)
        self.wired = bytearray(2 * grid.size)
        self.grid_vias = set()
        self.access_vias = {}
        self.no_cut = set()
        self.held = {}
        self.drawn = {}

    def neighbours(self, node):
        """Nodes next to node along its own track."""
        grid = self.grid
        layer, i, j = grid.place(node)
        if layer == 0:
            return [node + offset for offset, ok in ((-1, i > 0), (1, i + 1 < grid.nx)) if ok]
        return [node + offset for offset, ok in ((-grid.nx, j > 0), (grid.nx, j + 1 < grid.ny)) if ok]

    def free_access(self, access):
        for node in access.nodes:
            if self.owner[node] != -1:
                return False
            for other in self.neighbours(node):
                if other not in access.nodes and self.owner[other] != -1:
                    return False
        return True

    def via_clash(self, track, y):
        """True when a cut at (track, y) comes closer than via.2 to a cut already placed."""
        grid = self.grid
        for other in self.access_vias.get(track, ()):
            if abs(other - y) < grid.cut_space:
                return True
        for j in range(grid.ny):
            if abs(grid.y(j) - y) < grid.cut_space and (j * grid.nx + track) in self.grid_vias:
                return True
        return False

    def commit(self, net, path, accesses):
        """Take a path and its accesses for net if they keep every rule; returns success."""
        grid = self.grid
        owner = self.owner
        fresh, taken, edges, cuts = [], set(), set(), []
        for node in list(path) + [node for access in accesses for node in access.nodes]:
            if owner[node] == net or node in taken:
                continue
            if owner[node] != -1:
                return False
            fresh.append(node)
            taken.add(node)
        for first, second in zip(path, path[1:]):
            if first // grid.size == second // grid.size:
                edges.add(min(first, second))
            else:
                cuts.append(first % grid.size)
        for access in accesses:
            edges.update(access.nodes[:-1])

        # cut spacing
        for cell in cuts:
            if self.via_clash(cell % grid.nx, grid.y(cell // grid.nx)):
                return False
        placed = []
        for access in accesses:
            if access.via is not None:
                if self.via_clash(access.track, access.via) or \
                        any(track == access.track and abs(y - access.via) < grid.cut_space
                            for track, y in placed):
                    return False
                placed.append((access.track, access.via))
        for cell in cuts:
            if any(track == cell % grid.nx and abs(y - grid.y(cell // grid.nx)) < grid.cut_space
                   for track, y in placed):
                return False

        # no two nets on neighbouring nodes, own neighbours joined
        for node in fresh:
            for other in self.neighbours(node):
                holder = net if other in taken else owner[other]
                if holder == -1:
                    continue
                if holder != net or not (min(node, other) in edges or self.wired[min(node, other)]):
                    return False

        # take it
        for node in fresh:
            owner[node] = net
        self.held.setdefault(net, []).extend(fresh)
        for edge in edges:
            self.wired[edge] = 1
        self.grid_vias.update(cuts)
        for track, y in placed:
            self.access_vias.setdefault(track, []).append(y)

        # A pad at a stub's far end would stick out of the wire by a few nm and
        # could leave a notch against the terminal's own metal.
        for access in accesses:
            for node in (access.nodes[0], access.nodes[-1]):
                if node not in access.entries:
                    self.no_cut.add(node % grid.size)
        record = self.drawn.setdefault(net, {"paths": [], "accesses": []})
        record["paths"].append(list(path))
        record["accesses"].extend(accesses)
        return True


class _Router:
    def __init__(self, cell, nets, area):
        self.cell = cell
        self.names = list(nets)
        self.terminals = nets
        self.grid = _Grid(cell, area)
        self._refuse_shared_metal()
        self.accesses = {}
        for name, terminals in nets.items():
            self.accesses[name] = []
            for index, terminal in enumerate(terminals):
                found = self.grid.accesses(index, terminal)
                if not found:
                    raise RouteError(f"{cell.name}: net {name!r} terminal {index} "
                                     f"({_describe(terminal)}) has no legal access on the "
                                     f"{TRACK_PITCH} um track grid")
                self.accesses[name].append(found)

    def _refuse_shared_metal(self):
        """Every terminal lies on metal, and terminals of two nets never share a piece."""
        pieces = {}
        for name, terminals in self.terminals.items():
            for index, terminal in enumerate(terminals):
                piece = self.grid.piece(terminal)
                if piece is None:
                    raise RouteError(f"{self.cell.name}: net {name!r} terminal {index} "
                                     f"({_describe(terminal)}) is not covered by drawn metal")
                pieces.setdefault(name, [kdb.Region(), kdb.Region()])[LAYERS.index(terminal.layer)] += piece
        names = list(pieces)
        for index, first in enumerate(names):
            for second in names[index + 1:]:
                for layer in (0, 1):
                    if not (pieces[first][layer] & pieces[second][layer]).is_empty():
                        raise RouteError(f"{self.cell.name}: nets {first!r} and {second!r} have "
                                         f"terminals on one {LAYER_NAMES[LAYERS[layer]]} piece")

    def run(self, order):
        state = _State(self.grid)
        joined = {}
        for position, name in enumerate(order):
            waiting = order[position + 1:]
            reserved = set()
            for other in waiting:
                for options in self.accesses[other]:
                    for access in options:
                        for node in access.nodes:
                            reserved.add(node)
                            reserved.update(state.neighbours(node))
            joined[name] = self.route_net(state, self.names.index(name), name, reserved)
        return state, joined

    def route_net(self, state, net, name, reserved):
        options = self.accesses[name]
        sources = {}
        for access in options[0]:
            if state.free_access(access):
                for node in access.entries:
                    sources.setdefault(node, access)
        if not sources:
            raise _Unroutable(name, [0], "every access is taken by other nets")
        connected = [0]
        waiting = list(range(1, len(options)))
        first = True
        while waiting:
            targets = {}
            boxes = []
            for index in waiting:
                usable = [access for access in options[index] if state.free_access(access)]
                if not usable:
                    raise _Unroutable(name, [index], "every access is taken by other nets")
                columns = [access.track for access in usable]
                rows = [row for access in usable for row in access.rows]
                boxes.append((min(columns), max(columns), min(rows), max(rows)))
                for access in usable:
                    for node in access.entries:
                        targets.setdefault(node, []).append(access)
            if first:
                starts = list(sources)
            else:
                starts = list(state.held[net])
            reached = self.search(state, net, starts, targets, boxes, reserved,
                                  sources if first else None)
            if reached is None:
                raise _Unroutable(name, waiting, "no path joins it to the rest of the net")
            waiting.remove(reached)
            connected.append(reached)
            first = False
        return connected

    def search(self, state, net, starts, targets, boxes, reserved, sources):
        """A* from the connected part to the nearest target; commits and returns its terminal."""
        grid = self.grid
        size, nx, ny = grid.size, grid.nx, grid.ny
        owner, blocked = state.owner, grid.blocked
        edge_blocked, via_blocked = grid.edge_blocked, grid.via_blocked
        forbidden = self.forbidden_cuts(state)

        def estimate(node):
            layer, rest = divmod(node, size)
            j, i = divmod(rest, nx)
            best = min(max(i0 - i, 0, i - i1) + max(j0 - j, 0, j - j1) for i0, i1, j0, j1 in boxes)
            return best * STEP_COST + (VIA_COST if layer == 0 else 0)

        cost = {}
        parent = {}
        heap = []
        for node in starts:
            cost[node] = 0
            parent[node] = -1
            heap.append((estimate(node), 0, node))
        heapq.heapify(heap)
        while heap:
            _, spent, node = heapq.heappop(heap)
            if spent > cost[node]:
                continue
            if node in targets:
                path = [node]
                while parent[path[-1]] != -1:
                    path.append(parent[path[-1]])
                path.reverse()
                for access in targets[node]:
                    taken = [access]
                    if sources is not None:
                        start = sources[path[0]]
                        if start.nodes != access.nodes:
                            taken.insert(0, start)
                    if state.commit(net, path, taken):
                        return access.terminal
            layer, rest = divmod(node, size)
            j, i = divmod(rest, nx)
            moves = []
            if layer == 0:
                if i > 0 and not edge_blocked[node - 1]:
                    moves.append((node - 1, 1, STEP_COST))
                if i + 1 < nx and not edge_blocked[node]:
                    moves.append((node + 1, 1, STEP_COST))
                if not via_blocked[rest] and rest not in forbidden:
                    moves.append((node + size, nx, VIA_COST))
            else:
                if j > 0 and not edge_blocked[node - nx]:
                    moves.append((node - nx, nx, STEP_COST))
                if j + 1 < ny and not edge_blocked[node]:
                    moves.append((node + nx, nx, STEP_COST))
                if not via_blocked[rest] and rest not in forbidden:
                    moves.append((node - size, 1, VIA_COST))
            for target, offset, price in moves:
                if blocked[target] or owner[target] != -1:
                    continue
                target_layer, target_rest = divmod(target, size)
                if target_layer == 0:
                    column = target_rest % nx
                    before, after = column > 0, column + 1 < nx
                else:
                    row = target_rest // nx
                    before, after = row > 0, row + 1 < ny
                if before and target - offset != node and owner[target - offset] != -1:
                    continue
                if after and target + offset != node and owner[target + offset] != -1:
                    continue
                total = spent + price + (RESERVED_COST if target in reserved else 0)
                if total < cost.get(target, total + 1):
                    cost[target] = total
                    parent[target] = node
                    heapq.heappush(heap, (total + estimate(target), total, target))
        return None

    def forbidden_cuts(self, state):
        """Grid cells where a cut would crowd a terminal's via (via.2)."""
        grid = self.grid
        cells = set(state.no_cut)
        for track, heights in state.access_vias.items():
            for y in heights:
                for j in range(grid.ny):
                    if abs(grid.y(j) - y) < grid.cut_space:
                        cells.add(j * grid.nx + track)
        return cells

    def shapes(self, state, net):
        """Boxes in database units for one net: {layer: [Box]} and via centres."""
        grid = self.grid
        boxes = {tech.MET1: [], tech.MET2: [], tech.VIA1: []}
        centres = []

        def cut(x, y):
            boxes[tech.VIA1].append(grid.cut_box(x, y))
            boxes[tech.MET1].append(kdb.Box(x - grid.along, y - grid.half, x + grid.along, y + grid.half))
            boxes[tech.MET2].append(kdb.Box(x - grid.half, y - grid.along, x + grid.half, y + grid.along))
            centres.append(kdb.Point(x, y))

        record = state.drawn.get(net, {"paths": [], "accesses": []})
        for access in record["accesses"]:
            boxes[tech.MET2].append(grid.access_wire(access.track, access.rows, access.via))
            if access.via is not None:
                cut(grid.x(access.track), access.via)
        for path in record["paths"]:
            start = 0
            for index in range(1, len(path) + 1):
                if index < len(path) and path[index] // grid.size == path[start] // grid.size:
                    continue
                first, last = path[start], path[index - 1]
                layer, i0, j0 = grid.place(first)
                _, i1, j1 = grid.place(last)
                if first != last:
                    spec = LAYERS[layer]
                    boxes[spec].append(kdb.Box(min(grid.x(i0), grid.x(i1)) - grid.half,
                                               min(grid.y(j0), grid.y(j1)) - grid.half,
                                               max(grid.x(i0), grid.x(i1)) + grid.half,
                                               max(grid.y(j0), grid.y(j1)) + grid.half))
                if index < len(path):
                    cut(grid.x(i1), grid.y(j1))
                start = index
        return boxes, centres


# ------------------------------------------------------------------------
# Entry point
# ------------------------------------------------------------------------
def default_area(cell, margin=MARGIN_TRACKS):
    """The cell's bounding box grown by margin tracks on every side."""
    return cell.bbox().enlarged(margin * TRACK_PITCH, margin * TRACK_PITCH)


def route(cell, nets, area=None):
    """Route nets (name to terminals, in order) in cell; returns {name: RoutedNet}.

    Nothing is drawn unless every net is routed. A net that fails is moved
    to the front and the whole pass is repeated, until an order comes back
    or RETRIES passes for each net have been made.
    """
    if not isinstance(nets, Mapping) or not nets:
        raise RouteError(f"{cell.name}: nets must be a non-empty mapping of net name to terminals")
    checked = {}
    for name, terminals in nets.items():
        if not isinstance(name, str) or not name:
            raise RouteError(f"{cell.name}: net name {name!r} must be a non-empty string")
        if isinstance(terminals, (str, bytes)) or not hasattr(terminals, "__len__") or \
                isinstance(terminals, Mapping):
            raise RouteError(f"{cell.name}: net {name!r} needs a list of terminals, got {terminals!r}")
        if len(terminals) < 2:
            raise RouteError(f"{cell.name}: net {name!r} has {len(terminals)} terminal(s); "
                             f"a routed net joins at least two")
        checked[name] = [_terminal(name, index, value) for index, value in enumerate(terminals)]
    area = default_area(cell) if area is None else area
    if not isinstance(area, kdb.DBox) or area.empty() or area.width() <= 0 or area.height() <= 0:
        raise RouteError(f"{cell.name}: routing area must be a non-empty kdb.DBox, got {area!r}")

    router = _Router(cell, checked, area)

    order = list(checked)
    tried = set()
    while True:
        tried.add(tuple(order))
        try:
            state, joined = router.run(order)
            break
        except _Unroutable as failure:
            retry = [failure.net] + [name for name in order if name != failure.net]
            if tuple(retry) in tried or len(tried) >= RETRIES * len(order):
                terminals = ", ".join(f"{index} ({_describe(checked[failure.net][index])})"
                                      for index in failure.terminals)
                raise RouteError(f"{cell.name}: net {failure.net!r} cannot be routed at terminal "
                                 f"{terminals}; {failure.reason}") from None
            order = retry

    # draw
    results = {}
    dbu = router.grid.dbu
    for net, name in enumerate(router.names):
        boxes, centres = router.shapes(state, net)
        result = RoutedNet(name, checked[name], joined=joined[name])
        for spec, items in boxes.items():
            shapes = cell.cell.shapes(cell.layer(spec))
            for box in items:
                shapes.insert(box)
                result.boxes[spec].append(box.to_dtype(dbu))
        result.vias = [point.to_dtype(dbu) for point in centres]
        results[name] = result
    return results
