#!/usr/bin/env python3
# ------------------------------------------------------------------------
# wiring_measured.py  extracted ring-node wiring against the allowance
# ------------------------------------------------------------------------
"""Top-level wiring of the ring nodes as extracted, against the sizing's allowance.

A node's top-level wiring is its capacitance in the flat extraction of the
whole oscillator less the capacitance that each cell on it holds on its own
port in the cell's extraction. Kit devices of the top level (the VCTRL
varactor and the buffer) have no extracted cell, so the metal of their
terminals is counted as wiring.
"""

import argparse
import math
import pathlib
import sys
import tempfile
import tomllib
from dataclasses import dataclass

HERE = pathlib.Path(__file__).resolve().parent
ROOT = HERE.parents[1]
for folder in (ROOT, HERE):
    if str(folder) not in sys.path:
        sys.path.insert(0, str(folder))

import extracted  # noqa: E402
import wiring  # noqa: E402
from nilgiri import spice  # noqa: E402

SCRIPT    = "blocks/dco/wiring_measured.py"
TOP       = "dco"
RING      = wiring.RING
CELLS     = extracted.CELLS
TOLERANCE = 0.05    # fF of negative wiring taken as rounding


class MeasureError(RuntimeError):
    pass


# ------------------------------------------------------------------------
# Extracted netlists
# ------------------------------------------------------------------------
@dataclass
class Capacitor:
    first: str
    second: str
    ff: float


@dataclass
class Extraction:
    path: pathlib.Path
    ports: list
    nets: set
    capacitors: list

    def on(self, nets):
        """Capacitance from any of nets to the rest, in fF.

        A capacitor with both ends in nets is shorted and holds nothing.
        """
        nets = {net.lower() for net in nets}
        return sum(item.ff for item in self.capacitors
                   if (item.first in nets) != (item.second in nets))


def _lines(path):
    try:
        text = pathlib.Path(path).read_text()
    except OSError as error:
        raise MeasureError(f"cannot read the netlist {path}: {error.strerror}") from None
    try:
        return spice.logical_lines(text, path)
    except spice.SpiceError as error:
        raise MeasureError(str(error)) from None


def read_extraction(path, cell):
    """The capacitors and nets of .subckt cell in an extracted netlist.

    signoff writes inner nets in lower case (the ring nodes come out as n1
    to n5), so nets are compared without case, as SPICE does.
    """
    path = pathlib.Path(path)
    ports, nets, capacitors, inside = None, set(), [], False
    for number, line in _lines(path):
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        keyword = words[0].lower()
        if keyword == ".subckt":
            inside = len(words) > 1 and words[1].lower() == cell.lower()
            if inside:
                ports = [word.lower() for word in words[2:]]
                nets.update(ports)
            continue
        if keyword == ".ends":
            inside = False
            continue
        if not inside:
            continue

        # capacitors
        if keyword.startswith("c"):
            value = wiring.spice_number(words[3]) if len(words) == 4 else None
            if value is None or not math.isfinite(value) or value < 0:
                raise MeasureError(f"{path}:{number}: unreadable capacitor: {line.strip()}")
            first, second = words[1].lower(), words[2].lower()
            nets.update((first, second))
            capacitors.append(Capacitor(first, second, value * 1e15))

        # devices and instances
        elif keyword.startswith("x"):
            positional = [word for word in words[1:] if "=" not in word]
            nets.update(word.lower() for word in positional[:-1])

    if ports is None:
        raise MeasureError(f"{path} has no .subckt {cell}")
    return Extraction(path, ports, nets, capacitors)


def extract(folder, cells, cores=1):
    """signoff extract of the built layouts; returns {cell: netlist path}."""
    try:
        return extracted.extract(folder, tuple(cells), cores=cores, build=False, parasitics="c")
    except extracted.ExtractError as error:
        raise MeasureError(str(error)) from None


# ------------------------------------------------------------------------
# Schematic and allowance
# ------------------------------------------------------------------------
def schematic(path):
    try:
        netlist = wiring.read_netlist(path)
        wiring.connect(netlist, path)
    except wiring.WiringError as error:
        raise MeasureError(str(error)) from None
    return netlist


def read_allowance(path):
    """{node: fF} from a TOML file with a table [allowance]."""
    try:
        data = tomllib.loads(pathlib.Path(path).read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise MeasureError(f"cannot read the allowance {path}: {error}") from None
    table = data.get("allowance")
    if not isinstance(table, dict):
        raise MeasureError(f"{path} has no table [allowance]")
    found = {}
    for node in RING:
        value = table.get(node)
        if isinstance(value, bool) or not isinstance(value, (int, float)) \
                or not math.isfinite(value) or value < 0:
            raise MeasureError(f"{path}: no allowance for {node} as a non-negative number")
        found[node] = float(value)
    return found


def sizing_allowance(netlist, gds):
    try:
        found = wiring.allowance(netlist, gds)
    except wiring.WiringError as error:
        raise MeasureError(str(error)) from None
    missing = [node for node in RING if node not in found]
    if missing:
        raise MeasureError(f"wiring.allowance() gives nothing for {', '.join(missing)}")
    return found


# ------------------------------------------------------------------------
# Comparison
# ------------------------------------------------------------------------
@dataclass
class Row:
    node: str
    ports: list
    kit: list
    extracted_ff: float
    cells_ff: float
    allowance_ff: float

    @property
    def wiring_ff(self):
        return self.extracted_ff - self.cells_ff

    @property
    def difference_ff(self):
        return self.wiring_ff - self.allowance_ff


def compare(netlist, top, cells, allowance):
    """A Row for every ring node.

    netlist is the connected schematic, top the Extraction of dco, cells
    {cell: Extraction} and allowance {node: fF}.
    """
    rows = []
    for node in RING:
        if node.lower() not in top.nets:
            raise MeasureError(f"{top.path} has no net {node}")
        total = top.on([node])
        if total <= 0:
            raise MeasureError(f"{top.path} has no capacitor on {node}")

        on_node = [item for item in netlist.instances if node in item.ports.values()]
        if not on_node:
            raise MeasureError(f"the schematic dco has no instance on {node}")

        ports, kit, cells_ff = [], [], 0.0
        for item in on_node:
            if item.cell in wiring.KIT_DEVICES:
                kit.append(item.name)
                continue
            if item.cell not in cells:
                raise MeasureError(f"{item.name} ({item.cell}) is on {node} but has no "
                                   f"extracted netlist")
            cell = cells[item.cell]
            names = [port for port, net in item.ports.items() if net == node]
            for port in names:
                if port.lower() not in cell.ports:
                    raise MeasureError(f"{cell.path}: {item.cell} has no port {port}")
            held = cell.on(names)
            if held <= 0:
                raise MeasureError(f"{cell.path}: no capacitor on {item.cell} port "
                                   f"{' '.join(names)}")
            ports += [f"{item.name}.{port}" for port in names]
            cells_ff += held

        row = Row(node, ports, kit, total, cells_ff, allowance[node])
        if row.wiring_ff < -TOLERANCE:
            raise MeasureError(f"{node}: the cells hold {cells_ff:.3f} fF, more than the "
                               f"{total:.3f} fF of the extracted dco; the subtraction is wrong")
        rows.append(row)
    return rows


def largest(rows):
    """The row farthest from its allowance, the first in ring order on a tie."""
    return max(rows, key=lambda row: abs(row.difference_ff))


def measure(netlist_path, top_path, cell_paths, allowance):
    netlist = schematic(netlist_path)
    top = read_extraction(top_path, TOP)
    cells = {cell: read_extraction(path, cell) for cell, path in cell_paths.items()}
    return compare(netlist, top, cells, allowance)


# ------------------------------------------------------------------------
# Report
# ------------------------------------------------------------------------
def print_table(rows):
    print(f"{'node':<5} {'cell ports':<24} {'kit':>3} {'dco fF':>8} {'cells fF':>8} "
          f"{'wiring fF':>9} {'allowance fF':>12} {'difference fF':>13}")
    for row in rows:
        print(f"{row.node:<5} {' '.join(row.ports):<24} {len(row.kit):3d} "
              f"{row.extracted_ff:8.2f} {row.cells_ff:8.2f} {row.wiring_ff:9.2f} "
              f"{row.allowance_ff:12.2f} {row.difference_ff:+13.2f}")
    wiring_total = sum(row.wiring_ff for row in rows)
    allowance_total = sum(row.allowance_ff for row in rows)
    print(f"{'total':<5} {'':<24} {'':>3} {'':>8} {'':>8} {wiring_total:9.2f} "
          f"{allowance_total:12.2f} {wiring_total - allowance_total:+13.2f}")
    far = largest(rows)
    print(f"largest difference: {far.node} {far.difference_ff:+.2f} fF")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--netlist", default=str(wiring.NETLIST),
                        help="schematic netlist with .subckt dco")
    parser.add_argument("--dco", help="extracted dco netlist (default: signoff extract)")
    parser.add_argument("--cells",
                        help="folder of extracted CELL.spice (default: signoff extract)")
    parser.add_argument("--allowance", help="TOML file with [allowance] N1..N5 in fF "
                                            "(default: wiring.allowance() on --netlist and --gds)")
    parser.add_argument("--gds", default=str(wiring.GDS))
    parser.add_argument("--cores", type=int, default=1)
    args = parser.parse_args(argv)

    try:
        with tempfile.TemporaryDirectory() as folder:
            wanted = ([] if args.dco else [TOP]) + ([] if args.cells else list(CELLS))
            paths = extract(folder, wanted, args.cores) if wanted else {}
            if wanted:
                print(f"signoff extract {extracted.CONFIG} {' '.join(wanted)} -D stagepex=c")
            top_path = args.dco or paths[TOP]
            cell_paths = {cell: pathlib.Path(args.cells) / f"{cell}.spice" if args.cells
                          else paths[cell] for cell in CELLS}
            allowance = read_allowance(args.allowance) if args.allowance \
                else sizing_allowance(args.netlist, args.gds)
            rows = measure(args.netlist, top_path, cell_paths, allowance)
        print_table(rows)
    except MeasureError as error:
        print(f"wiring_measured.py: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
