#!/usr/bin/env python3
# ------------------------------------------------------------------------
# load_table.py  load of each ring node at the fastest code
# ------------------------------------------------------------------------
"""What loads each ring node of the dco, in fF, from signoff's flat extraction.

Every element terminal on a ring node is given to one group, and the
netlist is rewritten so that each group hangs from its node through a 0 V
source. The ring then runs at code C=0, F=0 under the given model header.
A group's capacitance is the charge that flows into it over an edge of the
node divided by the node's voltage change over the same window. The window
is the half period centred on the node's crossing of VDD/2, so it starts and
ends on the node's two plateaus and holds the whole edge of the input before
it and of the next stage after it. The table gives the mean of the last
rising and the last falling edge.

The groups are the following.

* gates: gate terminals of the next stage's input devices.
* drains: drain or source terminals of the driving stage's devices on the
  node. Their 0 V source also carries the channel current, so each device's
  DC drain current (ngspice's @m[id]) is subtracted before integrating.
  What is left is the junction, the overlap and the device's share of its
  own channel charge.
* coarse: the MIM units on the node and the extracted capacitors from the
  node to their bottom plates. The plates' own wiring and switch junctions
  load the node in series through the MIM.
* fine, vctrl: the cap_var_lvt fingers whose gate is on the node, with the
  extracted capacitors from the node to their well nets, split by the well
  (VCTRL or a fine bit's driver).
* buffer: the output buffer's input gates (N5 only).
* wiring: every other extracted capacitor on the node, to supplies, quiet
  nets and switching nets alike.

The figures include the Miller effect, because the far terminal of each
group moves as it does in the running ring: the next stage's output through
its gate-drain overlap, the driving stage's input through its own overlap,
and the ring nodes and stage nets that the wiring couples to. They leave out
the stage's inner nets (x2_x behind the transmission gate of a TG stage,
x1_mid below a NAND's input device), which load the driver from inside the
stage, and the slow tail of an edge that runs past its window (N2 ends its
window at about 0.94 V at ss_hot). The extraction is C only and at nominal
wiring, so no resistance and no corner factor on the wiring are in the
figures.

    python3 blocks/dco/load_table.py --netlist build/lt/extracted/dco.spice \\
        --header build/lt/sim/spec/cal/ss_hot/header.spice
"""

import argparse
import dataclasses
import json
import math
import pathlib
import re
import sys
import time

import numpy

HERE = pathlib.Path(__file__).resolve().parent
ROOT = HERE.parents[1]
sys.path.insert(0, str(HERE))
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

import oscillator  # noqa: E402

from nilgiri import spice  # noqa: E402

RING     = ("n1", "n2", "n3", "n4", "n5")
GROUPS   = ("gates", "drains", "coarse", "fine", "vctrl", "buffer", "wiring")
COMMON   = ("gates", "drains", "wiring")
EXPECTED = {
    "n1": COMMON,
    "n2": COMMON + ("coarse", "fine"),
    "n3": COMMON + ("vctrl",),
    "n4": COMMON + ("coarse",),
    "n5": COMMON + ("buffer",),
}

NFET      = "sky130_fd_pr__nfet_01v8_lvt"
PFET      = "sky130_fd_pr__pfet_01v8_lvt"
MIM       = "sky130_fd_pr__cap_mim_m3_1"
VARACTOR  = "sky130_fd_pr__cap_var_lvt"
TERMINALS = {NFET: 4, PFET: 4, MIM: 2, VARACTOR: 3}
SUPPLIES  = ("vdd", "vss")

SETTLE    = 2        # rising crossings of a node skipped after the enable
STOP_S    = 25e-9
STEP_S    = 1e-12
MAX_STEP  = 10e-12

# A group's charge over a whole period must come back to zero within this
# share of its edge charge. The drains fail it where the subtracted channel
# current is not the one in their 0 V source.
CLOSURE   = 0.02

# An edge window in which the node moves less than this share of VDD is no
# edge, and its charge is not divided by that swing.
LEAST_SWING = 0.5

SCALE = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9,
         "p": 1e-12, "f": 1e-15, "a": 1e-18}


class LoadError(RuntimeError):
    pass


@dataclasses.dataclass
class Element:
    name: str
    nets: list
    model: str          # kit subcircuit in lower case, or "C"
    rest: str           # parameters or value as written
    number: int         # line in the netlist

    def text(self):
        nets = " ".join(self.nets)
        if self.model == "C":
            return f"{self.name} {nets} {self.rest}"
        return f"{self.name} {nets} {self.model} {self.rest}".rstrip()


@dataclasses.dataclass
class Netlist:
    ports: str          # the .subckt line
    elements: list
    path: pathlib.Path


# ------------------------------------------------------------------------
# Netlist
# ------------------------------------------------------------------------
def value(text, where):
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpfa])?f?", text,
                         re.I)
    if not match:
        raise LoadError(f"{where}: {text!r} is not a value")
    number = float(match[1]) * SCALE.get((match[2] or "").lower(), 1.0)
    if not math.isfinite(number):
        raise LoadError(f"{where}: {text!r} is not a finite value")
    return number


def read_netlist(path):
    """The one .subckt dco of a flat extraction, every line read or refused."""
    path = pathlib.Path(path)
    try:
        text = path.read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise LoadError(f"cannot read the netlist {path}: {error}") from None
    try:
        lines = spice.logical_lines(text, path)
    except spice.SpiceError as error:
        raise LoadError(str(error)) from None

    ports, ended, elements = None, False, []
    for number, line in lines:
        where = f"{path}:{number}"
        stripped = line.strip()
        if not stripped or stripped.startswith("*"):
            continue
        tokens = stripped.split()
        keyword = tokens[0].lower()
        if keyword == ".subckt":
            if ports is not None:
                raise LoadError(f"{where}: a second .subckt, where the netlist must be flat")
            if len(tokens) < 2 or tokens[1].lower() != "dco":
                raise LoadError(f"{where}: {stripped!r} is not the .subckt dco")
            ports = stripped
        elif keyword == ".ends":
            if ports is None or ended:
                raise LoadError(f"{where}: .ends without its .subckt dco")
            ended = True
        elif ports is None or ended:
            raise LoadError(f"{where}: {stripped!r} lies outside the .subckt dco")
        elif keyword.startswith("x"):
            elements.append(_device(tokens, where, number))
        elif keyword.startswith("c"):
            if len(tokens) != 4:
                raise LoadError(f"{where}: cannot read the capacitor {stripped!r}")
            if value(tokens[3], where) < 0:
                raise LoadError(f"{where}: negative capacitance {tokens[3]}")
            elements.append(Element(tokens[0], tokens[1:3], "C", tokens[3], number))
        else:
            raise LoadError(f"{where}: cannot read {stripped!r}, where a C-only extraction "
                            f"holds only kit devices (X) and capacitors (C)")
    if ports is None:
        raise LoadError(f"{path}: no .subckt dco")
    if not ended:
        raise LoadError(f"{path}: the .subckt dco has no .ends")
    return Netlist(ports, elements, path)


def _device(tokens, where, number):
    positional = []
    for token in tokens[1:]:
        if "=" in token:
            break
        positional.append(token)
    rest = tokens[1 + len(positional):]
    if any(not re.fullmatch(r"\w+=\S+", token) for token in rest):
        raise LoadError(f"{where}: cannot read the parameters of {tokens[0]}")
    if not positional:
        raise LoadError(f"{where}: {tokens[0]} names no subcircuit")
    model = positional[-1].lower()
    if model not in TERMINALS:
        raise LoadError(f"{where}: {tokens[0]} is a {positional[-1]}, not one of the kit "
                        f"devices {', '.join(TERMINALS)}")
    nets = positional[:-1]
    if len(nets) != TERMINALS[model]:
        raise LoadError(f"{where}: {tokens[0]} has {len(nets)} terminals, where a "
                        f"{positional[-1]} has {TERMINALS[model]}")
    return Element(tokens[0], nets, model, " ".join(rest), number)


# ------------------------------------------------------------------------
# Groups
# ------------------------------------------------------------------------
def _previous(node):
    return RING[RING.index(node) - 1]


def _next(node):
    return RING[(RING.index(node) + 1) % len(RING)]


def _inner(node):
    """Inner nets of the stage that drives the node (x1_mid, x2_x ...)."""
    return {f"x{node[1:]}_mid", f"x{node[1:]}_x"}


def _stage_nets():
    return set(RING).union(*(_inner(node) for node in RING))


def groups(netlist):
    """{(node, group): [(element index, terminal index)]} for every terminal on a ring node."""
    nets = {net.lower() for element in netlist.elements for net in element.nets}
    missing = [node.upper() for node in RING if node not in nets]
    if missing:
        raise LoadError(f"{netlist.path}: no ring node {', '.join(missing)}")

    # Bottom plates and wells count with the node whose MIM or varactor faces them.
    private = {node: {} for node in RING}
    for element in netlist.elements:
        lower = [net.lower() for net in element.nets]
        if element.model == MIM:
            for node in set(lower) & set(RING):
                for other in set(lower) - {node}:
                    private[node][other] = "coarse"
        elif element.model == VARACTOR and lower[0] in RING:
            private[lower[0]][lower[1]] = "vctrl" if lower[1] == "vctrl" else "fine"

    found = {}
    for index, element in enumerate(netlist.elements):
        lower = [net.lower() for net in element.nets]
        for terminal, net in enumerate(lower):
            if net in RING:
                group = _group(element, lower, terminal, net, private[net], netlist.path)
                if group:
                    found.setdefault((net, group), []).append((index, terminal))

    for node in RING:
        for group in GROUPS:
            if (node, group) in found and group not in EXPECTED[node]:
                element = netlist.elements[found[(node, group)][0][0]]
                places = ", ".join(n.upper() for n in RING if group in EXPECTED[n])
                raise LoadError(f"{netlist.path}:{element.number}: {element.name} puts a "
                                f"{group} load on {node.upper()}, where the design has "
                                f"{group} loads only on {places}")
        for group in EXPECTED[node]:
            if (node, group) not in found:
                raise LoadError(f"{netlist.path}: no {group} element on {node.upper()}")
    return found


def _group(element, nets, terminal, node, private, path):
    where = f"{path}:{element.number}: {element.name}"
    if element.model == "C":
        other = nets[1 - terminal]
        return None if other == node else private.get(other, "wiring")
    if element.model == MIM:
        return "coarse"
    if element.model == VARACTOR:
        if terminal != 0:
            raise LoadError(f"{where} has its well or body on {node.upper()}")
        return "vctrl" if nets[1] == "vctrl" else "fine"

    drain, gate, source, _ = nets
    if terminal == 3:
        raise LoadError(f"{where} has its body on {node.upper()}")
    if terminal == 1:
        if node in (drain, source):
            raise LoadError(f"{where} has its gate and its channel on {node.upper()}")
        following = {_next(node)} | _inner(_next(node))
        channel = {drain, source}
        if channel & following and channel <= following | set(SUPPLIES):
            return "gates"
        if node == "n5" and channel - _stage_nets() - set(SUPPLIES):
            return "buffer"
        raise LoadError(f"{where} takes its gate from {node.upper()} but is neither a device of "
                        f"the next stage nor the buffer (channel {drain}, {source})")
    other = source if terminal == 0 else drain
    if other in set(SUPPLIES) | _inner(node) and gate in {_previous(node), "en", *SUPPLIES}:
        return "drains"
    raise LoadError(f"{where} has its channel on {node.upper()} but is not a device of the "
                    f"stage that drives it (gate {gate}, other terminal {other})")


# ------------------------------------------------------------------------
# Testbench
# ------------------------------------------------------------------------
def source_name(node, group):
    return f"vlt_{node}_{group}"


def branch(node, group):
    return f"v.xdco.{source_name(node, group)}#branch"


def rewritten(netlist, found):
    """The netlist text with each group behind its own 0 V source."""
    moved = {}
    for (node, group), terminals in found.items():
        for index, terminal in terminals:
            moved[(index, terminal)] = f"{node}_lt_{group}"
    lines = [f"* {netlist.path}, each ring node's loads behind 0 V sources (load_table.py)",
             netlist.ports]
    for index, element in enumerate(netlist.elements):
        nets = [moved.get((index, terminal), net) for terminal, net in enumerate(element.nets)]
        lines.append(dataclasses.replace(element, nets=nets).text())
    for node, group in sorted(found, key=lambda key: (RING.index(key[0]), GROUPS.index(key[1]))):
        lines.append(f"{source_name(node, group).upper()} {node} {node}_lt_{group} 0")
    lines.append(".ends")
    return "\n".join(lines) + "\n"


def drain_current(element):
    """Vector of the DC drain current of a kit MOSFET inside XDCO."""
    return f"@m.xdco.{element.name.lower()}.m{element.model}[id]"


def dc_current(element, terminal, drain, drain_volts, source_volts):
    """DC current from the node into a MOSFET's drain (0) or source (2) terminal.

    ngspice's @m[id] is the channel current in the device's own sense, from
    whichever of drain and source acts as the drain at that moment, and its
    sign is reversed for a PFET. A transmission gate conducts both ways, so
    the sense is taken from the two terminals' voltages at every point.
    """
    kind = 1.0 if element.model == NFET else -1.0
    sense = numpy.where(kind * (numpy.asarray(drain_volts) - source_volts) >= 0, 1.0, -1.0)
    into_drain = kind * sense * numpy.asarray(drain)
    return into_drain if terminal == 0 else -into_drain


def top_nets(netlist, deck):
    """{port net: testbench net} of the dco instance in the deck."""
    ports = netlist.ports.split()[2:]
    instance = re.search(r"(?m)^XDCO\s+(.*\S)\s+dco\s*$", deck)
    if not instance or len(instance[1].split()) != len(ports):
        raise LoadError("the testbench's XDCO line does not follow the .subckt dco ports")
    return {port.lower(): net.lower() for port, net in zip(ports, instance[1].split())}


def header_vdd(header):
    try:
        text = pathlib.Path(header).read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise LoadError(f"cannot read the header {header}: {error}") from None
    found = re.findall(r"(?im)^\s*\.param\s+vdd\s*=\s*(\S+)", text)
    if len(found) != 1:
        raise LoadError(f"{header}: {len(found)} '.param vdd=' lines, where one is needed")
    return value(found[0], str(header))


def trace(session, name, points):
    """A saved vector of the transient, refused unless it has every time point.

    ngspice answers a device parameter that was not saved with its one
    present value, which numpy would spread over the whole run.
    """
    found = session.vector(name)
    if len(found) != points:
        raise LoadError(f"{name} holds {len(found)} points where the transient has {points}; "
                        f"it was not saved")
    return found


# ------------------------------------------------------------------------
# Simulation
# ------------------------------------------------------------------------
@dataclasses.dataclass
class Run:
    time: numpy.ndarray
    waves: dict          # {node: V}
    currents: dict       # {(node, group): A into the group, less the channel current}
    counts: dict         # {(node, group): terminals}
    vdd: float


def simulate(netlist_path, header, folder, vdd=None, stop_s=STOP_S):
    netlist = read_netlist(netlist_path)
    found = groups(netlist)
    vdd = header_vdd(header) if vdd is None else float(vdd)
    folder = pathlib.Path(folder)
    folder.mkdir(parents=True, exist_ok=True)

    split = folder / "split.spice"
    split.write_text(rewritten(netlist, found))
    active = folder / "netlist.spice"
    try:
        oscillator.without_idle(split, active)
    except oscillator.MeasureError as error:
        raise LoadError(str(error)) from None

    # KLU cannot set the parked nodeset on a node that holds only sources.
    deck = oscillator.deck(pathlib.Path(header).resolve(), active.resolve(), vdd,
                           title="dco load table at code (0, 0)", solver="sparse")
    outside = top_nets(netlist, deck)
    drivers = {node: [(netlist.elements[index], terminal)
                      for index, terminal in found[(node, "drains")]] for node in RING}

    try:
        with spice.Session(deck, folder) as session:
            # ngspice cuts a long command line short without a word, so each
            # device's current is saved by a command of its own.
            session.command("save all")
            for node in RING:
                for element, _ in drivers[node]:
                    session.command(f"save {drain_current(element)}")
            session.command(f"tran {STEP_S!r} {stop_s!r} 0 {MAX_STEP!r}")
            times = session.vector("time")
            if times[-1] < stop_s * (1 - 1e-9):
                raise LoadError(f"the transient ended at {times[-1]:.4g} s, before {stop_s:.4g} s")

            def voltage(net):
                name = outside.get(net.lower(), f"xdco.{net.lower()}")
                return numpy.zeros_like(times) if name == "0" else trace(session, name, len(times))

            waves = {node: voltage(node) for node in RING}
            currents = {key: trace(session, branch(*key), len(times)) for key in found}
            for node in RING:
                channel = numpy.zeros_like(times)
                for element, terminal in drivers[node]:
                    channel += dc_current(element, terminal,
                                          trace(session, drain_current(element), len(times)),
                                          voltage(element.nets[0]), voltage(element.nets[2]))
                currents[(node, "drains")] = currents[(node, "drains")] - channel
    except spice.SpiceError as error:
        raise LoadError(f"ngspice: {error}") from None

    counts = {key: len(terminals) for key, terminals in found.items()}
    return Run(times, waves, currents, counts, vdd)


# ------------------------------------------------------------------------
# Edges and charge
# ------------------------------------------------------------------------
def crossings(time, wave, level, rising):
    """Interpolated times at which the wave crosses the level in one direction."""
    below = wave < level
    index = numpy.nonzero(below[:-1] & ~below[1:] if rising else ~below[:-1] & below[1:])[0]
    fraction = (level - wave[index]) / (wave[index + 1] - wave[index])
    return time[index] + fraction * (time[index + 1] - time[index])


def edge_windows(time, wave, vdd, node="node"):
    """{"rise"|"fall": (start, stop)} of the last edges after the settling, and the period.

    The period is the last one between rising crossings of VDD/2.
    """
    rises = crossings(time, wave, vdd / 2, True)
    if len(rises) < SETTLE + 2:
        raise LoadError(f"{node} rose through VDD/2 {len(rises)} times in "
                        f"{time[-1] * 1e9:.3g} ns, where {SETTLE + 2} are needed")
    period = float(rises[-1] - rises[-2])
    windows = {}
    for rising in (True, False):
        inside = [middle for middle in crossings(time, wave, vdd / 2, rising)
                  if middle - period / 4 >= rises[SETTLE - 1] and middle + period / 4 <= time[-1]]
        if not inside:
            direction = "rising" if rising else "falling"
            raise LoadError(f"{node} has no {direction} edge a quarter period clear of its first "
                            f"{SETTLE} periods and of the end of the transient")
        windows["rise" if rising else "fall"] = (inside[-1] - period / 4, inside[-1] + period / 4)
    return windows, period


def charge(time, current, start, stop):
    return spice.mean_between(time, current, start, stop) * (stop - start)


@dataclasses.dataclass
class Table:
    loads: dict          # {node: {group: fF}}, mean of the two edges
    edges: dict          # {node: {"rise"|"fall": {group: fF}}}
    swings: dict         # {node: {"rise"|"fall": V}}
    counts: dict         # {node: {group: terminals}}
    mhz: float
    vdd: float
    cpu_s: float = math.nan

    def total(self, node):
        return sum(self.loads[node].values())


def tabulate(run):
    loads, edges, swings, counts = {}, {}, {}, {}
    periods = {}
    for node in RING:
        windows, periods[node] = edge_windows(run.time, run.waves[node], run.vdd, node.upper())
        edges[node], swings[node] = {}, {}
        for edge, (start, stop) in windows.items():
            moved = float(numpy.interp(stop, run.time, run.waves[node])
                          - numpy.interp(start, run.time, run.waves[node]))
            if abs(moved) < LEAST_SWING * run.vdd:
                raise LoadError(f"{node.upper()} moves {moved:+.3f} V over its {edge} window, "
                                f"less than {LEAST_SWING:.0%} of VDD")
            swings[node][edge] = moved
            edges[node][edge] = {group: charge(run.time, run.currents[(node, group)], start, stop)
                                 / moved * 1e15 for group in EXPECTED[node]}
        loads[node] = {group: (edges[node]["rise"][group] + edges[node]["fall"][group]) / 2
                       for group in EXPECTED[node]}
        counts[node] = {group: run.counts[(node, group)] for group in EXPECTED[node]}

        # whole period ending at the last rising crossing
        last = crossings(run.time, run.waves[node], run.vdd / 2, True)[-1]
        for group in EXPECTED[node]:
            net = charge(run.time, run.currents[(node, group)], last - periods[node], last)
            edge = max(abs(edges[node][e][group] * swings[node][e]) for e in edges[node]) * 1e-15
            if abs(net) > CLOSURE * edge:
                raise LoadError(f"{node.upper()} {group}: {net * 1e15:.4g} fC over a whole "
                                f"period against {edge * 1e15:.4g} fC an edge, so the group "
                                f"does not act as a capacitance")
    return Table(loads, edges, swings, counts, 1e-6 / periods["n1"], run.vdd)


def measure(netlist_path, header, folder, vdd=None, stop_s=STOP_S):
    started = time.process_time()
    table = tabulate(simulate(netlist_path, header, folder, vdd, stop_s))
    table.cpu_s = time.process_time() - started
    return table


# ------------------------------------------------------------------------
# Report
# ------------------------------------------------------------------------
COLUMNS = (("gates", "Gates"), ("drains", "Drains"), ("coarse", "Coarse"), ("fine", "Fine"),
           ("vctrl", "VCTRL"), ("buffer", "Buffer"), ("wiring", "Wiring"))


def rst_table(table):
    """The loads as an RST simple table, in fF."""
    heads = ["Node"] + [head for _, head in COLUMNS] + ["Total"]
    rows = []
    for node in RING:
        cells = [node.upper()]
        for group, _ in COLUMNS:
            load = table.loads[node].get(group)
            cells.append("" if load is None else f"{load:.2f}")
        rows.append(cells + [f"{table.total(node):.2f}"])
    widths = [max(len(row[column]) for row in rows + [heads]) for column in range(len(heads))]
    rule = "  ".join("=" * width for width in widths)

    def line(cells):
        return "  ".join(cell.ljust(width) for cell, width in zip(cells, widths)).rstrip()

    return "\n".join([rule, line(heads), rule, *map(line, rows), rule])


def edge_report(table):
    lines = []
    for node in RING:
        for edge in ("rise", "fall"):
            figures = ", ".join(f"{group} {table.edges[node][edge][group]:.2f}"
                                for group in EXPECTED[node])
            lines.append(f"{node.upper()} {edge} {table.swings[node][edge]:+.3f} V: {figures}")
    return "\n".join(lines)


def as_json(table):
    return {"loads": table.loads, "edges": table.edges, "swings": table.swings,
            "counts": table.counts, "totals": {node: table.total(node) for node in RING},
            "mhz": table.mhz, "vdd": table.vdd, "cpu_s": table.cpu_s}


def main(argv=None):
    parser = argparse.ArgumentParser(description="Load of each ring node of the dco at code "
                                                 "(0, 0), in fF.")
    parser.add_argument("--netlist", type=pathlib.Path, required=True,
                        help="signoff's flat C-only extraction of the dco")
    parser.add_argument("--header", type=pathlib.Path, required=True,
                        help="model header of the corner, as signoff sim writes it")
    parser.add_argument("--out", type=pathlib.Path, default=ROOT / "build" / "load_table",
                        help="folder of the rewritten netlist and the ngspice session")
    parser.add_argument("--vdd", type=float, help="supply in V (default: the header's vdd)")
    parser.add_argument("--stop-ns", type=float, default=STOP_S * 1e9,
                        help="length of the transient (default: %(default)g)")
    parser.add_argument("--edges", action="store_true", help="print each edge's figures too")
    parser.add_argument("--json", type=pathlib.Path, help="write the figures to this file")
    args = parser.parse_args(argv)
    try:
        table = measure(args.netlist, args.header, args.out, args.vdd, args.stop_ns * 1e-9)
    except LoadError as error:
        print(f"load_table.py: {error}", file=sys.stderr)
        return 1
    print(f"C=0, F=0 at {table.vdd:g} V runs at {table.mhz:.2f} MHz. Loads in fF, mean of the "
          f"last rising and falling edge:")
    print(rst_table(table))
    if args.edges:
        print(edge_report(table))
    if args.json:
        args.json.write_text(json.dumps(as_json(table), indent=1) + "\n")
    print(f"cpu_s = {table.cpu_s:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
