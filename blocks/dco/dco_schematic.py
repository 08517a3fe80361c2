# ------------------------------------------------------------------------
# dco_schematic.py  xschem schematic of the ring oscillator
# ------------------------------------------------------------------------
"""Writes dco.sch and dco.sym from sizes.toml."""

import pathlib
import re
import sys

HERE = pathlib.Path(__file__).resolve().parent
sys.path.insert(0, str(HERE))

from bank_schematics import (BITS, Sheet, SizeError, fingers, load_sizes, number,  # noqa: E402
                             place_mosfet, place_varactor, run, symbol)

SCRIPT = "blocks/dco/dco_schematic.py"

COARSE = [f"C[{bit}]" for bit in reversed(range(BITS))]
FINE   = [f"F[{bit}]" for bit in reversed(range(BITS))]
INPUTS = ["EN"] + COARSE + FINE + ["VCTRL"]
PORTS  = ["OUT"] + INPUTS + ["VDD", "VSS"]

# Ring order: stage k drives node Nk, stage 1 closes the loop from N5.
STAGES = [
    ("X1", "nand_stage", {"A": "N5", "B": "EN", "Y": "N1"}),
    ("X2", "tg_stage",   {"A": "N1", "Y": "N2"}),
    ("X3", "nand_stage", {"A": "N2", "B": "EN", "Y": "N3"}),
    ("X4", "tg_stage",   {"A": "N3", "Y": "N4"}),
    ("X5", "nand_stage", {"A": "N4", "B": "EN", "Y": "N5"}),
]

# The fine bank shares N2 with a coarse bank. On N1 its range grew from 2.0
# to 4.5 coarse steps over the coarse codes, because the slow edges of the
# coarse nodes raise the delay per fF of their neighbours, and the fine step
# at the 200 MHz code came within 4 % of its limit.
FINE_NODE = "N2"

PIN_BOX = re.compile(r"^B 5 (\S+) (\S+) (\S+) (\S+) \{name=(\S+) dir=\S+\}")


# ------------------------------------------------------------------------
# Own symbols
# ------------------------------------------------------------------------
def pin_places(path):
    """{pin: (x, y)} of a symbol, read from its pin boxes."""
    places = {}
    for line in pathlib.Path(path).read_text().splitlines():
        match = PIN_BOX.match(line)
        if match:
            x1, y1, x2, y2 = (float(value) for value in match.groups()[:4])
            places[match[5]] = ((x1 + x2) / 2, (y1 + y2) / 2)
    if not places:
        raise SizeError(f"{path}: no pins")
    return places


def place_cell(sheet, folder, cell, name, x, y, nets):
    """Own subcircuit symbol at (x, y) with a labelled stub on every pin."""
    places = pin_places(folder / f"{cell}.sym")
    if set(places) != set(nets):
        raise SizeError(f"{cell}.sym has pins {sorted(places)}, not {sorted(nets)}")
    sheet.part(f"{cell}.sym", x, y, f"name={name}")
    for pin, (dx, dy) in places.items():
        if dx < 0:
            direction = "left"
        elif dx > 0:
            direction = "right"
        else:
            direction = "up" if dy < 0 else "down"
        px, py = round(x + dx), round(y + dy)
        sheet.stub(px, py, direction, nets[pin], "right" if direction in ("up", "down") else None)


# ------------------------------------------------------------------------
# Oscillator
# ------------------------------------------------------------------------
def dco(sizes, folder, symbols, note):
    sheet = Sheet("dco", note)
    control = sizes["control.varactor"]
    sheet.heading(-760, "dco  five-stage ring oscillator with coarse and fine banks",
                  f"VCTRL varactor W {number(control['w'])} L {number(control['l'])} on N3")
    sheet.pins(-360, -640, PORTS, INPUTS, ["OUT"])

    # ring
    for index, (name, cell, nets) in enumerate(STAGES):
        place_cell(sheet, symbols, cell, name, 300 * index, 0,
                   dict(nets, VDD="VDD", VSS="VSS"))

    # banks and control varactor
    coarse = {"N": None, "VSS": "VSS", **{port: port for port in COARSE}}
    place_cell(sheet, symbols, "coarse_bank", "XC2", 300, 400, dict(coarse, N="N2"))
    place_cell(sheet, symbols, "coarse_bank", "XC4", 900, 400, dict(coarse, N="N4"))
    fine = {"N": FINE_NODE, "VDD": "VDD", "VSS": "VSS", **{port: port for port in FINE}}
    place_cell(sheet, symbols, "fine_bank", "XF1", 0, 400, fine)
    # one varactor a drawn finger, as in the fine bank
    count = fingers(control["w"])
    for finger in range(count):
        place_varactor(sheet, f"CV3_{finger}", control["w"] / count, control["l"],
                       600, 400 + 140 * finger, "N3", "VCTRL", "VSS")

    # output buffer
    place_mosfet(sheet, "pfet_01v8_lvt", "MBP1", sizes["buffer.pmos_in"], 1500, -60,
                 "B1", "N5", "VDD", "VDD")
    place_mosfet(sheet, "nfet_01v8_lvt", "MBN1", sizes["buffer.nmos_in"], 1500, 60,
                 "B1", "N5", "VSS", "VSS")
    place_mosfet(sheet, "pfet_01v8_lvt", "MBP2", sizes["buffer.pmos_out"], 1700, -60,
                 "OUT", "B1", "VDD", "VDD")
    place_mosfet(sheet, "nfet_01v8_lvt", "MBN2", sizes["buffer.nmos_out"], 1700, 60,
                 "OUT", "B1", "VSS", "VSS")
    sheet.write(folder)

    left = [(port, "in") for port in INPUTS]
    text = symbol("dco", note, left, [("OUT", "out")], [("VDD", "inout")], [("VSS", "inout")])
    (folder / "dco.sym").write_text(text)


# ------------------------------------------------------------------------
# Main
# ------------------------------------------------------------------------
def write(sizes_path, folder, symbols=HERE):
    """Write dco.sch and dco.sym; the stage and bank symbols are read from symbols."""
    sizes = load_sizes(sizes_path)
    folder = pathlib.Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    dco(sizes, folder, pathlib.Path(symbols), f"generated by {SCRIPT} from sizes.toml")


def main(argv=None):
    return run(write, __doc__.splitlines()[0], "dco_schematic.py", argv)


if __name__ == "__main__":
    sys.exit(main())
