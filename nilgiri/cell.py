# ------------------------------------------------------------------------
# cell.py  generated cell with pins and SPICE view
# ------------------------------------------------------------------------
"""The Cell returned by every generator.

A Cell holds a klayout.db cell in a shared layout, its pins and the lines of
its own SPICE subcircuit, all written from the same parameters.
"""

from dataclasses import dataclass, field

import klayout.db as kdb

from nilgiri import tech


class LayoutError(ValueError):
    """A generator was asked for something that it cannot draw."""


@dataclass
class Pin:
    name: str
    layer: tuple
    box: kdb.DBox


@dataclass
class Cell:
    layout: kdb.Layout
    cell: kdb.Cell
    ports: list = field(default_factory=list)
    pins: list = field(default_factory=list)
    devices: list = field(default_factory=list)
    subcells: list = field(default_factory=list)

    @property
    def name(self):
        return self.cell.name

    def layer(self, spec):
        return self.layout.layer(*spec)

    def rect(self, spec, x1, y1, x2, y2):
        """Draw a rectangle on a layer, in micrometres, snapped to the grid."""
        x1, x2 = sorted((tech.snap(x1), tech.snap(x2)))
        y1, y2 = sorted((tech.snap(y1), tech.snap(y2)))
        if x2 <= x1 or y2 <= y1:
            raise LayoutError(f"{self.name}: empty rectangle on {spec}")
        box = kdb.DBox(x1, y1, x2, y2)
        self.cell.shapes(self.layer(spec)).insert(box)
        return box

    def pin(self, name, spec, box):
        """Mark a port: pin shape and label over drawn metal."""
        self.cell.shapes(self.layer(tech.PINS[spec])).insert(box)
        label = kdb.DText(name, kdb.DTrans(box.center().x, box.center().y))
        self.cell.shapes(self.layer(tech.LABELS[spec])).insert(label)
        self.pins.append(Pin(name, spec, box))
        if name not in self.ports:
            self.ports.append(name)

    def find_pin(self, name):
        found = [p for p in self.pins if p.name == name]
        if not found:
            raise KeyError(f"{self.name} has no pin {name}")
        return found[0]

    def place(self, child, x=0.0, y=0.0, mirror_x=False, rotation=0):
        """Place another Cell inside this one; returns the instance."""
        trans = kdb.DCplxTrans(1.0, rotation, mirror_x, tech.snap(x), tech.snap(y))
        instance = self.cell.insert(kdb.DCellInstArray(child.cell.cell_index(), trans))
        self.subcells.append((child, trans))
        return instance

    def pin_box(self, child, trans, name):
        """A child's pin box as seen from this cell."""
        return child.find_pin(name).box.transformed(trans)

    def bbox(self):
        return self.cell.dbbox()

    def spice(self):
        """Own subcircuit, in the port order of the pins."""
        lines = [f".subckt {self.name} {' '.join(self.ports)}"]
        lines += self.devices
        lines.append(".ends")
        return "\n".join(lines) + "\n"

    def write_gds(self, path):
        options = kdb.SaveLayoutOptions()
        options.write_context_info = False
        options.select_cell(self.cell.cell_index())
        self.layout.write(str(path), options)


def new_layout():
    layout = kdb.Layout()
    layout.dbu = tech.DBU
    return layout


def new_cell(layout, name):
    if layout.has_cell(name):
        raise LayoutError(f"cell {name} already exists in this layout")
    return Cell(layout, layout.create_cell(name))
