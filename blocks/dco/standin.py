#!/usr/bin/env python3
# ------------------------------------------------------------------------
# standin.py  R+C stand-in of the oscillator from signoff's extractions
# ------------------------------------------------------------------------
"""The oscillator as signoff extracts it flat (C only), with chosen cells
put back as their own extraction, which may hold R and C.

Magic's resistance extraction stops on every cell that holds a varactor, so
signoff extracts the dco flat with capacitance only (the project's
*Architecture*, section 6.5). The stand-in keeps that flat netlist, its top
level and the coupling between cells and routes, and for each instance of
a replaced cell

- finds the instance's devices in the flat netlist, by mapping the cell's
  inner nets onto flat nets whose devices connect alike,
- removes those devices,
- takes the cell's own capacitance between its nets (ports and inner nets)
  off the flat capacitors between the nets that they reach (a capacitor
  that would go below zero is set to zero, and the shortfall is reported),
- and instantiates the cell's extraction in their place, with one node of
  each inner net as a port, so that the flat capacitors from an inner net
  to the top level stay.

A ring node's top-level route is put in as one resistor between the
driving stage's output and the rest of the node, so that all of the node's
wiring and loads lie beyond it.

Nets are compared without case, as SPICE does; signoff writes inner nets in
lower case. In an R and C extraction a net's pieces are NET__*, and are
taken as the net NET when capacitance is summed.
"""

import argparse
import math
import pathlib
import re
import sys
from collections import Counter, defaultdict
from dataclasses import dataclass, field

HERE = pathlib.Path(__file__).resolve().parent
ROOT = HERE.parents[1]
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

from nilgiri import spice  # noqa: E402

SCRIPT = "blocks/dco/standin.py"
TOP = "dco"
REPLACED = ("nand_stage", "tg_stage", "coarse_bank")

# The ring node that each stage drives, by the stage's output port.
OUTPUT_PORT = "y"

# Terminal counts of the kit devices that the extractions hold. MOS
# terminals are drain, gate, source, bulk; a MIM's top plate comes first.
TERMINALS = {
    "sky130_fd_pr__nfet_01v8_lvt": 4,
    "sky130_fd_pr__pfet_01v8_lvt": 4,
    "sky130_fd_pr__cap_mim_m3_1": 2,
    "sky130_fd_pr__cap_var_lvt": 3,
}
MOS = {"sky130_fd_pr__nfet_01v8_lvt", "sky130_fd_pr__pfet_01v8_lvt"}

# Rounds of assignment of the nets that connect alike, passes of pairwise
# swaps after it, and the least drop (farad) that a swap must give.
ASSIGN_ROUNDS  = 8
SWAP_PASSES    = 20
SWAP_TOLERANCE = 1e-21

# A shortfall under this (fF) between a pair is listed only in the sum.
SHORTFALL_NOTE_FF = 0.05

# The cells' capacitance that the flat netlist lacks, as a share of what it
# holds, above which the netlists do not describe one layout.
SHORTFALL_LIMIT = 0.01

SUFFIX = {"": 1.0, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3,
          "meg": 1e6, "g": 1e9, "t": 1e12, "a": 1e-18}
NUMBER = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)(meg|[afpnumkgt]?)$", re.I)


class StandinError(RuntimeError):
    pass


def number(text, where):
    """A SPICE number with an optional scale suffix; anything else fails."""
    match = NUMBER.match(text.strip())
    if not match:
        raise StandinError(f"{where}: {text!r} is not a number")
    value = float(match.group(1)) * SUFFIX[match.group(2).lower()]
    if not math.isfinite(value):
        raise StandinError(f"{where}: {text!r} is not finite")
    return value


# ------------------------------------------------------------------------
# Netlists
# ------------------------------------------------------------------------
@dataclass
class Device:
    name: str
    model: str
    nets: tuple
    size: tuple          # (w, l) in um, rounded to 1e-6
    line: str


@dataclass
class Element:
    """A capacitor (farad) or resistor (ohm) between two nets."""

    name: str
    first: str
    second: str
    value: float


@dataclass
class Subckt:
    name: str
    ports: list
    devices: list = field(default_factory=list)
    capacitors: list = field(default_factory=list)
    resistors: list = field(default_factory=list)
    lines: list = field(default_factory=list)       # the body, as read
    path: str = ""

    def nets(self):
        found = set(self.ports)
        for device in self.devices:
            found.update(device.nets)
        for element in self.capacitors + self.resistors:
            found.update((element.first, element.second))
        return found


def _size(params, where):
    values = {}
    for word in params:
        key, _, value = word.partition("=")
        values[key.lower()] = value
    try:
        w = number(values["w"], where)
        l = number(values["l"], where)  # noqa: E741
    except KeyError as error:
        raise StandinError(f"{where}: device without {error.args[0]}=") from None
    return (round(w, 6), round(l, 6))


def read(path, cell):
    """The .subckt cell of an extracted netlist. Unknown lines fail."""
    path = pathlib.Path(path)
    try:
        text = path.read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise StandinError(f"cannot read {path}: {error}") from None
    try:
        lines = spice.logical_lines(text, path)
    except spice.SpiceError as error:
        raise StandinError(str(error)) from None
    found, inside = None, False
    for number_, line in lines:
        where = f"{path}:{number_}"
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        key = words[0].lower()
        if key == ".subckt":
            if inside:
                raise StandinError(f"{where}: .subckt inside .subckt {found.name}")
            inside = len(words) > 1 and words[1].lower() == cell.lower()
            if inside:
                if found is not None:
                    raise StandinError(f"{where}: a second .subckt {cell}")
                found = Subckt(cell.lower(), [word.lower() for word in words[2:]], path=str(path))
            continue
        if key == ".ends":
            inside = False
            continue
        if not inside:
            continue
        found.lines.append(line)
        if key[0] == "x":
            positional = [word for word in words[1:] if "=" not in word]
            params = [word for word in words[1:] if "=" in word]
            if len(positional) < 2:
                raise StandinError(f"{where}: instance without nets and model: {line}")
            model = positional[-1].lower()
            if model not in TERMINALS:
                raise StandinError(f"{where}: model {positional[-1]} is not one of the "
                                   f"extracted kit devices: {line}")
            nets = tuple(word.lower() for word in positional[:-1])
            if len(nets) != TERMINALS[model]:
                raise StandinError(f"{where}: {model} with {len(nets)} nets: {line}")
            found.devices.append(Device(words[0], model, nets, _size(params, where), line))
        elif key[0] in "cr":
            if len(words) != 4:
                raise StandinError(f"{where}: expected NAME NET NET VALUE: {line}")
            value = number(words[3], where)
            if value < 0:
                raise StandinError(f"{where}: negative value: {line}")
            element = Element(words[0], words[1].lower(), words[2].lower(), value)
            (found.capacitors if key[0] == "c" else found.resistors).append(element)
        else:
            raise StandinError(f"{where}: unexpected line in .subckt {cell}: {line}")
    if inside:
        raise StandinError(f"{path}: .subckt {cell} has no .ends")
    if found is None:
        raise StandinError(f"{path} has no .subckt {cell}")
    if not found.devices:
        raise StandinError(f"{path}: .subckt {cell} holds no device")
    return found


def instances(path, top=TOP):
    """[(instance, cell, [nets])] of the subcircuit instances in a schematic's top."""
    path = pathlib.Path(path)
    try:
        lines = spice.logical_lines(path.read_text(), path)
    except (OSError, UnicodeDecodeError, spice.SpiceError) as error:
        raise StandinError(f"cannot read {path}: {error}") from None
    found, inside, seen = [], False, False
    for _, line in lines:
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        key = words[0].lower()
        if key == ".subckt":
            inside = len(words) > 1 and words[1].lower() == top
            seen = seen or inside
            continue
        if key == ".ends":
            inside = False
            continue
        if inside and key[0] == "x":
            positional = [word for word in words[1:] if "=" not in word]
            found.append((words[0].lower(), positional[-1].lower(),
                          [word.lower() for word in positional[:-1]]))
    if not seen:
        raise StandinError(f"{path} has no .subckt {top}")
    return found


def net_of(node):
    """The net that a node of an R and C extraction belongs to."""
    return node.split("__", 1)[0]



# ------------------------------------------------------------------------
# Matching an instance in the flat netlist
# ------------------------------------------------------------------------
def _roles(device):
    """(role, index) of each terminal; a MOS's drain and source share a role."""
    if device.model in MOS:
        return ["sd", "g", "sd", "b"]
    return [f"t{index}" for index in range(len(device.nets))]


def _entry(device, index, label):
    """What a device says of the net on its terminal index."""
    roles = _roles(device)
    others = []
    for other, role in enumerate(roles):
        if other != index:
            others.append((role, label(device.nets[other])))
    return (device.model, device.size, roles[index], tuple(sorted(others)))


def signatures(devices, label, nets):
    """{net: sorted tuple of entries} for the given nets."""
    found = defaultdict(list)
    for device in devices:
        for index, net in enumerate(device.nets):
            if net in nets:
                found[net].append(_entry(device, index, label))
    return {net: tuple(sorted(entries)) for net, entries in found.items()}


def _same(device, model, size, nets):
    if device.model != model or device.size != size:
        return False
    if device.nets == nets:
        return True
    if device.model in MOS:
        swapped = (nets[2], nets[1], nets[0], nets[3])
        return device.nets == swapped
    return False


def _neighbours(capacitors, join):
    """{net: {net: farad}} of the capacitors, both ways."""
    found = defaultdict(lambda: defaultdict(float))
    for element in capacitors:
        first, second = join(element.first), join(element.second)
        if first != second:
            found[first][second] += element.value
            found[second][first] += element.value
    return found


def _assign(groups, ports, settled, cell, flat, rounds=ASSIGN_ROUNDS):
    """Map inner nets that connect alike (the units of one bit) by their capacitors.

    Each group's cell nets go to the flat nets whose capacitance to the nets
    already mapped differs least in sum (scipy's linear_sum_assignment), and
    the groups are assigned again with every other group's nets in place
    until no net moves. That leaves out the capacitance between nets of one
    group, so pairs within a group are then swapped wherever the whole
    mapping's difference falls, until no swap helps. An edge unit of an
    array and its inner neighbour differ only there.
    """
    from scipy.optimize import linear_sum_assignment

    mine = _neighbours(cell.capacitors, net_of)
    theirs = _neighbours(flat.capacitors, lambda net: net)
    mapping = {}
    for round_ in range(rounds):
        image = {**ports, **settled, **mapping}
        moved = False
        for nets, pool in groups:
            known = {image[net]: net for net in image if net not in nets}
            cost = []
            for net in nets:
                # two cell nets may reach one flat net, so their values add
                want = defaultdict(float)
                for other, value in mine[net].items():
                    if other in image and other not in nets:
                        want[image[other]] += value
                row = []
                for candidate in pool:
                    have = {other: value for other, value in theirs[candidate].items()
                            if other in known}
                    row.append(sum(abs(want.get(key, 0.0) - have.get(key, 0.0))
                                   for key in set(want) | set(have)))
                cost.append(row)
            rows, columns = linear_sum_assignment(cost)
            for row, column in zip(rows, columns):
                if mapping.get(nets[row]) != pool[column]:
                    moved = True
                mapping[nets[row]] = pool[column]
            image = {**ports, **settled, **mapping}
        if not moved:
            return _swapped(groups, {**ports, **settled}, mapping, mine, theirs, cell)
    raise StandinError(f"the inner nets of {cell.name} still moved after {rounds} rounds "
                       f"of assignment")


def _term(net, image, images, mine, theirs):
    """|cell capacitance - flat capacitance| of one net to every mapped net."""
    want = defaultdict(float)
    for other, value in mine[net].items():
        if other in image:
            want[image[other]] += value
    own = image[net]
    have = {other: value for other, value in theirs[own].items()
            if other in images and other != own}
    return sum(abs(want.get(key, 0.0) - have.get(key, 0.0)) for key in set(want) | set(have))


def _difference(nets, image, mine, theirs):
    """Sum over nets of |cell capacitance - flat capacitance| to every mapped net."""
    images = set(image.values())
    return sum(_term(net, image, images, mine, theirs) for net in nets)


def _swapped(groups, fixed, mapping, mine, theirs, cell, passes=SWAP_PASSES):
    """The mapping after swaps within groups that lower the difference.

    Single swaps come first. Where none helps, two swaps at once are tried,
    because two units of different bits that sit in each other's place can
    each be worse off alone. Only the terms of the nets that a swap moves,
    and of their neighbours, are summed again.
    """
    image = {**fixed, **mapping}
    images = set(image.values())
    nets = [net for group, _ in groups for net in group]
    inside = set(nets)
    touched = {net: {net} | {other for other in mine[net] if other in inside} for net in nets}
    terms = {net: _term(net, image, images, mine, theirs) for net in nets}
    pairs = [(group[i], group[j]) for group, _ in groups
             for i in range(len(group)) for j in range(i + 1, len(group))]

    def attempt(moves):
        changed = set()
        for a, b in moves:
            image[a], image[b] = image[b], image[a]
            changed |= touched[a] | touched[b]
        fresh = {net: _term(net, image, images, mine, theirs) for net in changed}
        if sum(fresh.values()) < sum(terms[net] for net in changed) - SWAP_TOLERANCE:
            terms.update(fresh)
            return True
        for a, b in reversed(moves):
            image[a], image[b] = image[b], image[a]
        return False

    for _ in range(passes):
        if any([attempt([pair]) for pair in pairs]):
            continue
        if not any(attempt([first, second]) for index, first in enumerate(pairs)
                   for second in pairs[index + 1:] if not set(first) & set(second)):
            return {net: image[net] for net in mapping}
    raise StandinError(f"swaps of the inner nets of {cell.name} still helped after {passes} "
                       f"passes")


@dataclass
class Match:
    instance: str
    cell: str
    ports: dict          # cell port -> flat net
    inner: dict          # cell inner net -> flat net
    devices: list        # flat device names


def match(instance, cell, ports, flat, claimed_nets, claimed_devices):
    """Where one instance of cell (ports: cell port -> flat net) lies in flat."""
    images = set(ports.values())

    def flat_label(net):
        return net if net in images else "*"

    def cell_label(net):
        return ports[net] if net in ports else "*"

    # cell nets, pieces joined; devices in cell nets
    devices = [Device(d.name, d.model, tuple(net_of(n) for n in d.nets), d.size, d.line)
               for d in cell.devices]
    inner = {net for device in devices for net in device.nets} - set(ports)
    wanted = signatures(devices, cell_label, inner)
    free_devices = [d for d in flat.devices if d.name not in claimed_devices]
    candidates = {net for d in free_devices for net in d.nets} - images - claimed_nets \
        - set(flat.ports)
    offered = signatures(free_devices, flat_label, candidates)

    offered_by = defaultdict(list)
    for net in sorted(offered):
        offered_by[offered[net]].append(net)
    wanted_by = defaultdict(list)
    for net in sorted(inner):
        wanted_by[wanted[net]].append(net)
    mapping, groups = {}, []
    for signature, nets in wanted_by.items():
        pool = offered_by.get(signature, [])
        if len(pool) < len(nets):
            raise StandinError(f"{instance} ({cell.name}): {len(nets)} inner nets connect like "
                               f"{nets[0]}, and {len(pool)} nets of the flat netlist do")
        if len(nets) == 1 and len(pool) == 1:
            mapping[nets[0]] = pool[0]
        else:
            groups.append((nets, pool))
    if groups:
        mapping.update(_assign(groups, ports, mapping, cell, flat))

    used, image = [], {**ports, **mapping}
    taken = set(claimed_devices)
    for device in devices:
        nets = tuple(image[net] for net in device.nets)
        for other in flat.devices:
            if other.name not in taken and _same(other, device.model, device.size, nets):
                taken.add(other.name)
                used.append(other.name)
                break
        else:
            raise StandinError(f"{instance} ({cell.name}): no device of the flat netlist matches "
                               f"{device.name} {device.model} w={device.size[0]} "
                               f"l={device.size[1]} on {' '.join(nets)}")
    return Match(instance, cell.name, dict(ports), mapping, used)


# ------------------------------------------------------------------------
# Stand-in
# ------------------------------------------------------------------------
@dataclass
class Report:
    matches: list
    taken_f: float                   # the cells' own capacitance taken off the flat netlist
    shortfalls: dict                 # (net, net) -> farad that could not be taken off
    routes: dict                     # node -> ohm


def net_capacitance(cell, nets):
    """{frozenset of two nets: farad} of a cell between the given nets, pieces joined."""
    found = defaultdict(float)
    for element in cell.capacitors:
        first, second = net_of(element.first), net_of(element.second)
        if first in nets and second in nets and first != second:
            found[frozenset((first, second))] += element.value
    return dict(found)


def inner_nodes(cell):
    """{inner net: the node of the cell's body that stands for it}, in net order.

    A net that the extraction split into pieces NET__* is reached at NET
    where that node exists, or else at its first piece in name order.
    """
    ports = set(cell.ports)
    nodes = defaultdict(set)
    for device in cell.devices:
        for node in device.nets:
            nodes[net_of(node)].add(node)
    for element in cell.capacitors + cell.resistors:
        for node in (element.first, element.second):
            nodes[net_of(node)].add(node)
    inner = {}
    for net in sorted(set(nodes) - ports):
        inner[net] = net if net in nodes[net] else sorted(nodes[net])[0]
    return inner


def _format(value):
    return f"{value:.6g}"


def build(flat, cells, placed, routes=None, shortfall_limit=SHORTFALL_LIMIT):
    """The stand-in's text and a Report.

    flat: Subckt of the flat extraction. cells: {cell name: Subckt} of the
    replaced cells' extractions. placed: [(instance, cell, [flat nets])] in
    the cells' port order. routes: {ring node: ohm} put in series at the
    output of the stage that drives the node.

    Each replaced cell becomes a subcircuit CELL_rc whose ports are the
    cell's ports followed by one node of each inner net, so that the flat
    netlist's capacitors from an inner net to the top level stay where they
    were; the cell's own capacitors between its nets are taken off the flat
    capacitors between the nets that they reach.
    """
    routes = dict(routes or {})
    matches, claimed_nets, claimed_devices = [], set(), set()
    exposed = {name: inner_nodes(cell) for name, cell in cells.items()}
    for instance, cell_name, nets in placed:
        cell = cells[cell_name]
        if len(nets) != len(cell.ports):
            raise StandinError(f"{instance}: {len(nets)} nets for the {len(cell.ports)} ports "
                               f"of {cell_name}")
        ports = dict(zip(cell.ports, nets))
        found = match(instance, cell, ports, flat, claimed_nets, claimed_devices)
        unplaced = set(exposed[cell_name]) - set(found.inner)
        if unplaced:
            raise StandinError(f"{instance} ({cell_name}): inner nets with no device, which the "
                               f"flat netlist cannot show: {', '.join(sorted(unplaced))}")
        claimed_nets.update(found.inner.values())
        claimed_devices.update(found.devices)
        matches.append(found)

    # the cells' own capacitance is taken off the flat capacitors
    owed = defaultdict(float)
    for found in matches:
        image = {**found.ports, **found.inner}
        for pair, value in net_capacitance(cells[found.cell], set(image)).items():
            first, second = (image[net] for net in sorted(pair))
            if first != second:
                owed[frozenset((first, second))] += value
    by_pair = defaultdict(list)
    for element in flat.capacitors:
        by_pair[frozenset((element.first, element.second))].append(element)
    values = {element.name: element.value for element in flat.capacitors}
    shortfalls, taken = {}, 0.0
    for pair, value in owed.items():
        elements = by_pair.get(pair, [])
        have = sum(values[element.name] for element in elements)
        take = min(have, value)
        taken += take
        if value > have:
            shortfalls[tuple(sorted(pair))] = value - have
        for element in elements:
            part = min(values[element.name], take)
            values[element.name] -= part
            take -= part

    missing = sum(shortfalls.values())
    if missing > shortfall_limit * taken:
        raise StandinError(f"the cells hold {missing * 1e15:.2f} fF that the flat netlist lacks, "
                           f"over {shortfall_limit:.0%} of the {taken * 1e15:.2f} fF taken off; "
                           f"the extractions do not describe one layout")

    driven = {}
    for found in matches:
        if found.cell in ("nand_stage", "tg_stage"):
            node = found.ports[OUTPUT_PORT]
            if node in driven:
                raise StandinError(f"{node} is driven by {driven[node]} and {found.instance}")
            driven[node] = found.instance
    for node, ohm in routes.items():
        if node not in driven:
            raise StandinError(f"route {node} has no driving stage among the replaced cells")
        if isinstance(ohm, bool) or not (isinstance(ohm, (int, float)) and ohm > 0
                                         and math.isfinite(ohm)):
            raise StandinError(f"route {node}: {ohm!r} Ohm is no resistance")

    lines = [f"* {TOP} R+C stand-in, generated by {SCRIPT} from",
             f"*   the flat extraction {flat.path}",
             *(f"*   {name}: {cell.path}" for name, cell in sorted(cells.items())),
             f".subckt {TOP} {' '.join(flat.ports)}"]
    for device in flat.devices:
        if device.name not in claimed_devices:
            lines.append(device.line)
    for element in flat.capacitors:
        if values[element.name] > 0:
            lines.append(f"{element.name} {element.first} {element.second} "
                         f"{_format(values[element.name])}")
    for found in matches:
        nets = []
        for port in cells[found.cell].ports:
            net = found.ports[port]
            if port == OUTPUT_PORT and net in routes:
                net = f"{net}__route"
            nets.append(net)
        nets += [found.inner[net] for net in exposed[found.cell]]
        lines.append(f"x{found.instance}_rc {' '.join(nets)} {found.cell}_rc")
    for node, ohm in sorted(routes.items()):
        lines.append(f"Rroute_{node} {node}__route {node} {_format(ohm)}")
    lines.append(".ends")
    for name, cell in sorted(cells.items()):
        lines.append("")
        lines.append(f".subckt {name}_rc {' '.join(cell.ports + list(exposed[name].values()))}")
        # Dummy units tie every terminal to pieces of one net (VSS) and
        # carry no charge; ngspice would evaluate them at every step.
        idle = {device.line for device in cell.devices
                if len({net_of(net) for net in device.nets}) == 1}
        lines.extend(line for line in cell.lines if line not in idle)
        lines.append(".ends")
    return "\n".join(lines) + "\n", Report(matches, taken, shortfalls, routes)


def scaled(text, subckts, factor, net=None):
    """A stand-in's text with the resistors of some subcircuits times factor.

    With net given, only resistors between two pieces of that net are
    scaled. Fails where no resistor is found.
    """
    if not (factor > 0 and math.isfinite(factor)):
        raise StandinError(f"resistor factor {factor!r} is not positive")
    lines, inside, count = [], None, 0
    for line in text.splitlines():
        words = line.split()
        if words and words[0].lower() == ".subckt":
            inside = words[1].lower()
        elif words and words[0].lower() == ".ends":
            inside = None
        elif inside in subckts and words and words[0][0] in "Rr":
            if net is None or {net_of(node.lower()) for node in words[1:3]} == {net}:
                line = f"{words[0]} {words[1]} {words[2]} {_format(number(words[3], line) * factor)}"
                count += 1
        lines.append(line)
    if not count:
        raise StandinError(f"no resistor of {net or 'any net'} in {', '.join(subckts)}")
    return "\n".join(lines) + "\n"


def from_files(flat_path, cell_paths, schematic_path, routes=None, replaced=REPLACED,
               shortfall_limit=SHORTFALL_LIMIT):
    """build() from the files that signoff and make write."""
    flat = read(flat_path, TOP)
    cells = {name: read(cell_paths[name], name) for name in replaced}
    placed = [(instance, cell, nets) for instance, cell, nets in instances(schematic_path)
              if cell in cells]
    missing = set(cells) - {cell for _, cell, _ in placed}
    if missing:
        raise StandinError(f"{schematic_path}: no instance of {', '.join(sorted(missing))}")
    return build(flat, cells, placed, routes, shortfall_limit)


def describe(report):
    """Lines that say what the stand-in replaced."""
    out = []
    for found in report.matches:
        out.append(f"{found.instance:<6} {found.cell:<12} {len(found.devices):3d} devices, "
                   f"{len(found.inner):3d} inner nets")
    out.append(f"cells' own capacitance taken off the flat netlist: {report.taken_f * 1e15:.2f} fF")
    out.append(f"cells' capacitance that the flat netlist lacks: "
               f"{sum(report.shortfalls.values()) * 1e15:.2f} fF over "
               f"{len(report.shortfalls)} pairs")
    for pair, value in sorted(report.shortfalls.items()):
        if value * 1e15 >= SHORTFALL_NOTE_FF:
            out.append(f"shortfall {pair[0]}-{pair[1]}: {value * 1e15:.3f} fF more in the cells "
                       f"than in the flat netlist")
    for node, ohm in sorted(report.routes.items()):
        out.append(f"route {node}: {ohm:.2f} Ohm")
    return out


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("flat", help="signoff's flat extraction of the dco")
    parser.add_argument("cells", help="folder of the cells' extractions (CELL.spice)")
    parser.add_argument("--schematic", default="build/netlist/dco.spice")
    parser.add_argument("--out", required=True)
    args = parser.parse_args(argv)
    folder = pathlib.Path(args.cells)
    try:
        text, report = from_files(args.flat, {name: folder / f"{name}.spice" for name in REPLACED},
                                  args.schematic)
    except StandinError as error:
        print(f"standin.py: {error}", file=sys.stderr)
        return 1
    pathlib.Path(args.out).write_text(text)
    print("\n".join(describe(report)))
    return 0


if __name__ == "__main__":
    sys.exit(main())
