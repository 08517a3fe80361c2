# ------------------------------------------------------------------------
# bank_schematics.py  xschem schematics of the coarse and fine banks
# ------------------------------------------------------------------------
"""Writes coarse_bank and fine_bank (.sch and .sym) from sizes.toml."""

import argparse
import math
import pathlib
import sys
import tomllib

HERE   = pathlib.Path(__file__).resolve().parent
SIZES  = HERE / "sizes.toml"
SCRIPT = "blocks/dco/bank_schematics.py"

VERSION = "xschem version=3.4.7 file_version=1.2"
KIT     = "sky130_fd_pr"

BITS           = 5
COARSE_DUMMIES = 28
ROW_UNITS      = 8

COARSE_PORTS = ["N"] + [f"C[{bit}]" for bit in reversed(range(BITS))] + ["VSS"]
FINE_PORTS   = ["N"] + [f"F[{bit}]" for bit in reversed(range(BITS))] + ["VDD", "VSS"]

ENTRIES = {
    "coarse.mim":       ("w", "l"),
    "coarse.switch":    ("w", "l", "nf"),
    "fine.varactor":    ("w", "l"),
    "fine.pmos":        ("w", "l", "nf"),
    "fine.nmos":        ("w", "l", "nf"),
    "control.varactor": ("w", "l"),
    "buffer.nmos_in":   ("w", "l", "nf"),
    "buffer.pmos_in":   ("w", "l", "nf"),
    "buffer.nmos_out":  ("w", "l", "nf"),
    "buffer.pmos_out":  ("w", "l", "nf"),
}


class SizeError(Exception):
    pass


# ------------------------------------------------------------------------
# Sizes
# ------------------------------------------------------------------------
def load_sizes(path=SIZES):
    """{"coarse.mim": {"w": 1.6, "l": 1.6}, ...} with every value checked."""
    path = pathlib.Path(path)
    try:
        data = tomllib.loads(path.read_text())
    except (OSError, UnicodeDecodeError, tomllib.TOMLDecodeError) as error:
        raise SizeError(f"cannot read {path}: {error}") from None

    known = {entry.split(".")[0] for entry in ENTRIES}
    for group, table in data.items():
        if group not in known:
            raise SizeError(f"{path.name}: unknown entry {group}")
        for device in table if isinstance(table, dict) else ():
            if f"{group}.{device}" not in ENTRIES:
                raise SizeError(f"{path.name}: unknown entry {group}.{device}")

    sizes = {}
    for entry, keys in ENTRIES.items():
        group, device = entry.split(".")
        table = data.get(group)
        table = table.get(device) if isinstance(table, dict) else None
        if not isinstance(table, dict):
            raise SizeError(f"{path.name}: {entry} is missing")
        extra = sorted(set(table) - set(keys))
        if extra:
            raise SizeError(f"{path.name}: {entry}.{extra[0]} is not a size of {entry}")
        sizes[entry] = {key: checked(path, f"{entry}.{key}", table.get(key)) for key in keys}
    return sizes


def checked(path, name, value):
    if value is None:
        raise SizeError(f"{path.name}: {name} is missing")
    if name.endswith(".nf"):
        if type(value) is not int or value < 1:
            raise SizeError(f"{path.name}: {name} must be a whole number of at least 1, not {value!r}")
        return value
    if type(value) not in (int, float) or not math.isfinite(value) or value <= 0:
        raise SizeError(f"{path.name}: {name} must be a positive number of um, not {value!r}")
    return float(value)


def number(value):
    return f"{value:.6f}".rstrip("0").rstrip(".")


# ------------------------------------------------------------------------
# Sheet
# ------------------------------------------------------------------------
# lab_pin rotation and flip for a stub leaving its pin in each direction
LABEL_TURN = {"up": "3 0", "down": "1 0", "left": "0 0", "right": "0 1"}
STEP       = {"up": (0, -30), "down": (0, 30), "left": (-30, 0), "right": (30, 0)}


class Sheet:
    def __init__(self, name, note):
        self.name = name
        self.note = note
        self.texts = []
        self.wires = []
        self.parts = []
        self.labels = 0
        self.labelled = set()

    def text(self, x, y, words, size=0.2):
        self.texts.append(f"T {{{words}}} {x} {y} 0 0 {size} {size} {{}}")

    def heading(self, y, title, detail):
        self.text(-400, y, title, 0.3)
        self.text(-400, y + 40, f"{self.note}, do not edit")
        self.text(-400, y + 70, detail)

    def wire(self, x1, y1, x2, y2, net):
        self.wires.append(f"N {x1} {y1} {x2} {y2} {{lab={net}}}")

    def part(self, symbol, x, y, attributes, turn="0 0"):
        self.parts.append(f"C {{{symbol}}} {x} {y} {turn} {{{attributes}}}")

    def stub(self, x, y, direction, net, facing=None):
        """Short wire from a pin at (x, y), ending in a label of the net.

        Two stubs of one net that meet share the first label.
        """
        dx, dy = STEP[direction]
        end = (x + dx, y + dy)
        self.wire(x, y, *end, net)
        if (end, net) in self.labelled:
            return
        self.labelled.add((end, net))
        self.labels += 1
        self.part("lab_pin.sym", *end, f"name=l{self.labels} sig_type=std_logic lab={net}",
                  LABEL_TURN[facing or direction])

    def pins(self, x, y, ports, inputs, outputs=()):
        for index, port in enumerate(ports):
            symbol = "ipin.sym" if port in inputs else "opin.sym" if port in outputs else "iopin.sym"
            left = x if port in inputs else x + 80
            self.part(symbol, left, y + 40 * index, f"name=p{index + 1} lab={port}")

    def write(self, folder):
        header = [f"v {{{VERSION}", f"* {self.name}.sch  {self.note}", "}",
                  "G {}", "K {}", "V {}", "S {}", "E {}"]
        lines = header + self.texts + self.wires + self.parts
        (folder / f"{self.name}.sch").write_text("\n".join(lines) + "\n")


# ------------------------------------------------------------------------
# Kit devices
# ------------------------------------------------------------------------
def mosfet(model, name, size):
    return "\n".join([
        f"name={name}",
        f"L={number(size['l'])}",
        f"W={number(size['w'])}",
        f"nf={size['nf']}",
        "mult=1",
        "ad=\"'int((nf+1)/2) * W/nf * 0.29'\"",
        "pd=\"'2*int((nf+1)/2) * (W/nf + 0.29)'\"",
        "as=\"'int((nf+2)/2) * W/nf * 0.29'\"",
        "ps=\"'2*int((nf+2)/2) * (W/nf + 0.29)'\"",
        "nrd=\"'0.29 / W'\" nrs=\"'0.29 / W'\"",
        "sa=0 sb=0 sd=0",
        f"model={model}",
        "spiceprefix=X",
        "",
    ])


def place_mosfet(sheet, model, name, size, x, y, drain, gate, source, body):
    """Kit MOSFET with its gate pin at (x, y), drain above, source below."""
    sheet.part(f"{KIT}/{model}.sym", x + 20, y, mosfet(model, name, size))
    top, bottom = (source, drain) if model.startswith("pfet") else (drain, source)
    sheet.stub(x, y, "left", gate)
    sheet.stub(x + 40, y, "right", body)
    sheet.stub(x + 40, y - 30, "up", top, "right")
    sheet.stub(x + 40, y + 30, "down", bottom, "right")


def place_mim(sheet, name, size, x, y, top, bottom):
    """MIM capacitor with c0 at (x, y - 30) and c1 at (x, y + 30)."""
    sheet.part(f"{KIT}/cap_mim_m3_1.sym", x, y,
               f"name={name} model=cap_mim_m3_1 W={number(size['w'])} "
               f"L={number(size['l'])} MF=1 spiceprefix=X")
    sheet.stub(x, y - 30, "up", top, "right")
    sheet.stub(x, y + 30, "down", bottom, "right")


def place_varactor(sheet, name, width, length, x, y, gate, well, bulk):
    """Varactor with c0 at (x, y - 30), c1 at (x, y + 30), b at (x - 40, y + 20)."""
    sheet.part(f"{KIT}/cap_var_lvt.sym", x, y,
               f"name={name} model=cap_var_lvt W={number(width)} "
               f"L={number(length)} VM=1 spiceprefix=X")
    sheet.stub(x, y - 30, "up", gate, "right")
    sheet.stub(x, y + 30, "down", well, "right")
    sheet.stub(x - 40, y + 20, "left", bulk)


# ------------------------------------------------------------------------
# Symbol
# ------------------------------------------------------------------------
def symbol(name, note, left, right, top, bottom):
    """Box symbol, pins listed in netlist order: right, left, top, bottom."""
    half = 20 * (len(left) + 1)
    lines = [f"v {{{VERSION}", f"* {name}.sym  {note}", "}",
             "G {}",
             "K {type=subcircuit",
             'format="@name @pinlist @symname"',
             'lvs_format="@name @pinlist @symname"',
             'template="name=x1"',
             "}",
             "V {}", "S {}", "E {}",
             f"L 4 -60 {-half} 60 {-half} {{}}",
             f"L 4 -60 {half} 60 {half} {{}}",
             f"L 4 -60 {-half} -60 {half} {{}}",
             f"L 4 60 {-half} 60 {half} {{}}"]

    boxes, marks = [], []
    for port, direction in right:
        lines.append(f"L 4 60 0 80 0 {{}}")
        boxes.append(f"B 5 77.5 -2.5 82.5 2.5 {{name={port} dir={direction}}}")
        marks.append(f"T {{{port}}} 55 -6 0 1 0.15 0.15 {{}}")
    for index, (port, direction) in enumerate(left):
        y = -half + 40 * (index + 1)
        lines.append(f"L 4 -80 {y} -60 {y} {{}}")
        boxes.append(f"B 5 -82.5 {y - 2.5} -77.5 {y + 2.5} {{name={port} dir={direction}}}")
        marks.append(f"T {{{port}}} -55 {y - 6} 0 0 0.15 0.15 {{}}")
    for port, direction in top:
        lines.append(f"L 4 0 {-half - 20} 0 {-half} {{}}")
        boxes.append(f"B 5 -2.5 {-half - 22.5} 2.5 {-half - 17.5} {{name={port} dir={direction}}}")
        marks.append(f"T {{{port}}} 4 {-half - 18} 0 0 0.15 0.15 {{}}")
    for port, direction in bottom:
        lines.append(f"L 4 0 {half} 0 {half + 20} {{}}")
        boxes.append(f"B 5 -2.5 {half + 17.5} 2.5 {half + 22.5} {{name={port} dir={direction}}}")
        marks.append(f"T {{{port}}} 4 {half + 6} 0 0 0.15 0.15 {{}}")

    lines += boxes + marks
    lines += [f"T {{@symname}} -20 {half - 20} 0 0 0.15 0.15 {{}}",
              f"T {{@name}} 65 {-half - 15} 0 0 0.2 0.2 {{}}"]
    return "\n".join(lines) + "\n"


# ------------------------------------------------------------------------
# Coarse bank
# ------------------------------------------------------------------------
def bit_units(bit):
    """Units 2**bit - 1 to 2**(bit + 1) - 2 switch with bit."""
    return list(range(2**bit - 1, 2**(bit + 1) - 1))


def coarse_bank(sizes, folder, note):
    sheet = Sheet("coarse_bank", note)
    mim, switch = sizes["coarse.mim"], sizes["coarse.switch"]
    sheet.heading(-560, "coarse_bank  binary MIM bank of the ring node",
                  f"MIM {number(mim['w'])} x {number(mim['l'])} um, "
                  f"switch W {number(switch['w'])} L {number(switch['l'])} nf {switch['nf']}")
    sheet.pins(-360, -440, COARSE_PORTS, COARSE_PORTS[1:-1])

    # rows of eight units, one bit after another, then the dummies
    spare = 2**BITS - 1
    groups = [(bit, bit_units(bit)) for bit in range(BITS)]
    groups += [("spare", [spare]), (None, list(range(COARSE_DUMMIES)))]
    rows = []
    for bit, units in groups:
        if bit is None:
            title = "dummies  ring round the 4 x 8 core, all on VSS"
        elif bit == "spare":
            title = f"spare  unit {spare}, gate on VSS"
        elif len(units) == 1:
            title = f"bit {bit}  unit {units[0]}, gate C[{bit}]"
        else:
            title = f"bit {bit}  units {units[0]} to {units[-1]}, gate C[{bit}]"
        for start in range(0, len(units), ROW_UNITS):
            rows.append((bit, units[start:start + ROW_UNITS], title if start == 0 else None))

    for row, (bit, units, title) in enumerate(rows):
        y = 360 * row
        if title:
            sheet.text(-360, y - 40, title, 0.25)
        for column, unit in enumerate(units):
            x = 260 * column
            if bit is None:
                place_mim(sheet, f"CD{unit}", mim, x, y, "VSS", "VSS")
                place_mosfet(sheet, "nfet_01v8_lvt", f"MD{unit}", switch,
                             x - 40, y + 120, "VSS", "VSS", "VSS", "VSS")
            else:
                plate = f"plate{unit}"
                gate = "VSS" if bit == "spare" else f"C[{bit}]"
                place_mim(sheet, f"C{unit}", mim, x, y, "N", plate)
                place_mosfet(sheet, "nfet_01v8_lvt", f"M{unit}", switch,
                             x - 40, y + 120, plate, gate, "VSS", "VSS")
    sheet.write(folder)

    ports = [(port, "in") for port in COARSE_PORTS[1:-1]]
    text = symbol("coarse_bank", note, ports, [("N", "inout")], [], [("VSS", "inout")])
    (folder / "coarse_bank.sym").write_text(text)


# ------------------------------------------------------------------------
# Fine bank
# ------------------------------------------------------------------------
FINGER_MOST = 4.0


def fingers(width):
    """Fingers of at most FINGER_MOST um that a width is drawn in.

    The count is a power of two, so a binary bit's fingers keep the LSB's
    grid.
    """
    count = 1
    while width / count > FINGER_MOST + 1e-9:
        count *= 2
    return count


def driver_size(size, bit):
    """Well driver of a fine bit: the LSB's size times the bit weight.

    Each driver must hold its well against the charge that the varactor
    couples in from N1 on every edge, so it grows with the varactor.
    """
    width = size["w"] * 2**bit
    return {"w": round(width, 6), "l": size["l"], "nf": max(size["nf"], fingers(width))}


def fine_bank(sizes, folder, note):
    sheet = Sheet("fine_bank", note)
    varactor = sizes["fine.varactor"]
    pmos, nmos = sizes["fine.pmos"], sizes["fine.nmos"]
    sheet.heading(-560, "fine_bank  binary varactor bank of the ring node",
                  f"varactor W {number(varactor['w'])} x 2^k L {number(varactor['l'])} um, "
                  f"inverter W {number(pmos['w'])} / {number(nmos['w'])} x 2^k")
    sheet.pins(-360, -440, FINE_PORTS, FINE_PORTS[1:-2])

    for bit in range(BITS):
        x = 300 * bit
        well = f"W{bit}"
        sheet.text(x - 60, 100, f"bit {bit}", 0.25)
        # One varactor a drawn finger, because the model's gate resistance
        # grows with W: a single wide device made the MSB carry run the
        # wrong way.
        width = varactor["w"] * 2**bit
        count = fingers(width)
        for finger in range(count):
            place_varactor(sheet, f"CV{bit}_{finger}", width / count, varactor["l"],
                           x, -140 * finger, "N", well, "VSS")
        place_mosfet(sheet, "pfet_01v8_lvt", f"MP{bit}", driver_size(pmos, bit), x - 40, 180,
                     well, f"F[{bit}]", "VDD", "VDD")
        place_mosfet(sheet, "nfet_01v8_lvt", f"MN{bit}", driver_size(nmos, bit), x - 40, 300,
                     well, f"F[{bit}]", "VSS", "VSS")
    sheet.write(folder)

    ports = [(port, "in") for port in FINE_PORTS[1:-2]]
    text = symbol("fine_bank", note, ports, [("N", "inout")], [("VDD", "inout")], [("VSS", "inout")])
    (folder / "fine_bank.sym").write_text(text)


# ------------------------------------------------------------------------
# Main
# ------------------------------------------------------------------------
def write_all(sizes_path, folder):
    sizes = load_sizes(sizes_path)
    folder = pathlib.Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    note = f"generated by {SCRIPT} from sizes.toml"
    coarse_bank(sizes, folder, note)
    fine_bank(sizes, folder, note)


def run(write, description, script, argv=None):
    """Command line of a schematic script: --sizes and --out, errors on stderr."""
    parser = argparse.ArgumentParser(description=description)
    parser.add_argument("--sizes", default=SIZES, type=pathlib.Path)
    parser.add_argument("--out", default=HERE, type=pathlib.Path)
    args = parser.parse_args(argv)
    try:
        write(args.sizes, args.out)
    except SizeError as error:
        print(f"{script}: {error}", file=sys.stderr)
        return 1
    return 0


def main(argv=None):
    return run(write_all, __doc__.splitlines()[0], "bank_schematics.py", argv)


if __name__ == "__main__":
    sys.exit(main())
