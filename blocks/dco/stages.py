# ------------------------------------------------------------------------
# stages.py  layouts of the NAND and transmission-gate ring stages
# ------------------------------------------------------------------------
"""NMOS devices sit in a p-tap ring, PMOS devices above them in an n-tap ring.

Each row is aligned on its drain buses, so adjacent drains and gates join
by short met1 bridges. The PMOS row is mirrored, which puts its gates next
to the NMOS gates and its sources next to the VDD ring. Nets between the
rows run on met2 columns across both rings; the ports A, B and Y are
labelled on met2 in the channel between the rings.
"""

import argparse
import math
import pathlib
import tomllib

import klayout.db as kdb

from nilgiri import device, guard, tech
from nilgiri.cell import LayoutError, new_cell, new_layout
from nilgiri.route import PAD_WIDTH, TRACK_PITCH, met2_path, via1

HERE = pathlib.Path(__file__).resolve().parent
SIZES = HERE / "stage_sizes.toml"

DEVICE_GAP = 0.6
CHANNEL = 1.2
FIRST_TRACK = 0.2
STUB = 0.4


# ------------------------------------------------------------------------
# Sizes
# ------------------------------------------------------------------------
def load_sizes(path=SIZES):
    """Device sizes of both stages: {stage: {device: (w, l, nf)}}."""
    try:
        data = tomllib.loads(pathlib.Path(path).read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise LayoutError(f"cannot read stage sizes from {path}: {error}") from None
    sizes = {}
    for stage, names in (("nand", ("pmos_a", "pmos_b", "nmos_a", "nmos_b")),
                         ("tg", ("pmos_inv", "nmos_inv", "pmos_pass", "nmos_pass"))):
        table = data.get(stage)
        if not isinstance(table, dict):
            raise LayoutError(f"{path}: no table [{stage}]")
        sizes[stage] = {}
        for name in names:
            entry = table.get(name)
            if not isinstance(entry, dict) or set(entry) != {"w", "l", "nf"}:
                raise LayoutError(f"{path}: {stage}.{name} needs exactly w, l and nf")
            sizes[stage][name] = (entry["w"], entry["l"], entry["nf"])
    return sizes


# ------------------------------------------------------------------------
# Rows and columns
# ------------------------------------------------------------------------
class Placed:
    """A device in a row, with its pin boxes in stage coordinates."""

    def __init__(self, cell, x, mirror):
        flip = kdb.DCplxTrans(1.0, 0, mirror, 0, 0)
        drain = cell.find_pin("D").box.transformed(flip)
        self.cell, self.x, self.mirror = cell, x, mirror
        self.y = tech.snap(-drain.bottom)
        self.right = x + _width(cell)

    @property
    def trans(self):
        return kdb.DCplxTrans(1.0, 0, self.mirror, self.x, self.y)

    def insert(self, top, dy=0.0):
        self.y = tech.snap(self.y + dy)
        top.place(self.cell, self.x, self.y, mirror_x=self.mirror)

    def box(self, pin):
        return self.cell.find_pin(pin).box.transformed(self.trans)

    def bbox(self):
        return self.cell.bbox().transformed(self.trans)


def columns(pairs):
    """Left edges of device columns, each as wide as its wider device.

    Every column starts on the router's track pitch, so that the met2 port
    columns of a stage all lie on tracks once the stage is placed on one.
    """
    lefts, x = [], 0.0
    for nmos, pmos in pairs:
        lefts.append(tech.snap(x))
        x += max(_width(nmos), _width(pmos)) + DEVICE_GAP
        x = math.ceil(x / TRACK_PITCH - 1e-9) * TRACK_PITCH
    return lefts


def _width(cell):
    params = cell.params
    return params["gates"][-1] + params["l"] + device.SD_END


def track(column_left, index):
    return tech.snap(column_left + FIRST_TRACK + index * TRACK_PITCH)


def bridge(top, left_box, right_box):
    """Join two bus boxes that face each other across a gap with met1."""
    y0 = max(left_box.bottom, right_box.bottom)
    y1 = min(left_box.top, right_box.top)
    if y1 - y0 < tech.MET1_WIDTH:
        raise LayoutError(f"{top.name}: buses do not face each other for a bridge")
    top.rect(tech.MET1, left_box.right - 0.05, y0, right_box.left + 0.05, y1)


# ------------------------------------------------------------------------
# Stage assembly
# ------------------------------------------------------------------------
class Stage:
    """Two rows of devices inside their guard rings."""

    def __init__(self, name, sizes, nmos, pmos, layout=None, stubs=()):
        layout = layout or new_layout()
        self.layout = layout
        self.top = new_cell(layout, name)
        cells_n = [device.nfet(*sizes[key], layout=layout, name=f"{name}_{key}") for key in nmos]
        cells_p = [device.pfet(*sizes[key], layout=layout, name=f"{name}_{key}") for key in pmos]
        self.lefts = columns(list(zip(cells_n, cells_p)))
        self.n = [Placed(c, x, False) for c, x in zip(cells_n, self.lefts)]
        self.p = [Placed(c, x, True) for c, x in zip(cells_p, self.lefts)]
        for placed in self.n:
            placed.insert(self.top)
        self.cover(self.n, tech.NSDM)

        # NMOS ring
        right = max(p.right for p in self.n + self.p) + stubs_width(stubs)
        n_box = _union([p.bbox() for p in self.n])
        n_box = kdb.DBox(min(n_box.left, -0.2), n_box.bottom, right + 0.2, n_box.top)
        self.n_outer = guard.draw(self.top, "ptap", n_box, net="VSS")

        # PMOS row above the channel
        p_box = _union([p.bbox() for p in self.p])
        ring_below = guard.CLEARANCE + guard.TAP_WIDTH + tech.NWELL_ENCLOSE_NTAP
        dy = tech.snap(self.n_outer[3] + CHANNEL + ring_below - p_box.bottom)
        for placed in self.p:
            placed.insert(self.top, dy)
        self.cover(self.p, tech.PSDM)
        p_box = kdb.DBox(n_box.left, p_box.bottom + dy, n_box.right, p_box.top + dy)
        self.p_outer = guard.draw(self.top, "ntap", p_box, net="VDD")
        self.channel = (self.n_outer[3], self.p_outer[1] - tech.NWELL_ENCLOSE_NTAP)
        self.n_ring_y = tech.snap(self.n_outer[3] - guard.TAP_WIDTH / 2)
        self.p_ring_y = tech.snap(self.p_outer[1] + guard.TAP_WIDTH / 2)
        self.n_ring_bottom = tech.snap(self.n_outer[1] + guard.TAP_WIDTH / 2)
        self.p_ring_top = tech.snap(self.p_outer[3] - guard.TAP_WIDTH / 2)

    def cover(self, row, implant):
        """One implant and one lvtn box over a row, to avoid notches between devices."""
        for spec in (implant, tech.LVTN):
            boxes = []
            for placed in row:
                shapes = placed.cell.cell.shapes(placed.cell.layer(spec))
                boxes += [shape.dbbox().transformed(placed.trans) for shape in shapes.each()]
            total = _union(boxes)
            self.top.rect(spec, total.left, total.bottom, total.right, total.top)

    def tie_to_ring(self, placed, pin, below):
        """Run a device's bus straight into its own ring's met1."""
        box = placed.box(pin)
        if below:
            self.top.rect(tech.MET1, box.left, self.n_ring_bottom, box.right, box.top)
        else:
            self.top.rect(tech.MET1, box.left, box.bottom, box.right, self.p_ring_top)

    def column_net(self, x, boxes):
        """A met2 column at x through via1 on each bus box; returns the run."""
        ys = [tech.snap(b.center().y) for b in boxes]
        for y in ys:
            via1(self.top, x, y)
        return met2_path(self.top, [(x, min(ys)), (x, max(ys))])[0]

    def finish(self, ports, devices):
        """Label the supply rings and write the stage's own netlist."""
        self.top.pin("VDD", tech.MET1, _ring_pin(self.p_outer))
        self.top.pin("VSS", tech.MET1, _ring_pin(self.n_outer))
        self.top.ports = ports
        self.top.devices = devices
        return self.top

    def port_in_channel(self, name, x):
        """Label a met2 column as a port where it crosses the channel."""
        y0, y1 = self.channel
        half = PAD_WIDTH / 2
        self.top.pin(name, tech.MET2, kdb.DBox(x - half, y0 + 0.2, x + half, y1 - 0.2))


def stubs_width(stubs):
    return len(stubs) * TRACK_PITCH + STUB if stubs else 0.0


def _union(boxes):
    total = kdb.DBox()
    for box in boxes:
        total += box
    return total


# ------------------------------------------------------------------------
# NAND stage
# ------------------------------------------------------------------------
def nand_stage(sizes, layout=None, name="nand_stage"):
    size = sizes["nand"]
    stage = Stage(name, size, ("nmos_a", "nmos_b"), ("pmos_a", "pmos_b"), layout)
    top = stage.top
    mna, mnb = stage.n
    mpa, mpb = stage.p
    col_a, col_b = stage.lefts

    # supplies
    stage.tie_to_ring(mnb, "S", below=True)
    stage.tie_to_ring(mpa, "S", below=False)
    stage.tie_to_ring(mpb, "S", below=False)

    # output and inputs
    bridge(top, mpa.box("D"), mpb.box("D"))
    x_a, x_y = track(col_a, 0), track(col_a, 1)
    x_b, x_mid = track(col_b, 0), track(col_b, 1)
    stage.column_net(x_a, [mna.box("G"), mpa.box("G")])
    stage.column_net(x_y, [mna.box("D"), mpa.box("D")])
    stage.column_net(x_b, [mnb.box("G"), mpb.box("G")])

    # series node between the NMOS devices, routed under the sources
    source = mna.box("S")
    drain = mnb.box("D")
    low = tech.snap(min(source.bottom, mnb.box("S").bottom) - TRACK_PITCH)
    via1(top, x_a, source.center().y)
    via1(top, x_mid, drain.center().y)
    met2_path(top, [(x_a, source.center().y), (x_a, low), (x_mid, low), (x_mid, drain.center().y)])

    stage.port_in_channel("A", x_a)
    stage.port_in_channel("B", x_b)
    stage.port_in_channel("Y", x_y)
    return stage.finish(["A", "B", "Y", "VDD", "VSS"], [
        device.spice_line("MPA", "pfet", "Y", "A", "VDD", "VDD", *size["pmos_a"]),
        device.spice_line("MPB", "pfet", "Y", "B", "VDD", "VDD", *size["pmos_b"]),
        device.spice_line("MNA", "nfet", "Y", "A", "MID", "VSS", *size["nmos_a"]),
        device.spice_line("MNB", "nfet", "MID", "B", "VSS", "VSS", *size["nmos_b"]),
    ])


# ------------------------------------------------------------------------
# Transmission-gate stage
# ------------------------------------------------------------------------
def tg_stage(sizes, layout=None, name="tg_stage"):
    size = sizes["tg"]
    stage = Stage(name, size, ("nmos_inv", "nmos_pass"), ("pmos_inv", "pmos_pass"), layout,
                  stubs=("VDD", "VSS"))
    top = stage.top
    mn_inv, mn_tg = stage.n
    mp_inv, mp_tg = stage.p
    col_inv, col_tg = stage.lefts

    # supplies
    stage.tie_to_ring(mn_inv, "S", below=True)
    stage.tie_to_ring(mp_inv, "S", below=False)

    # inverter and its output X on the drains
    bridge(top, mn_inv.box("D"), mn_tg.box("D"))
    bridge(top, mp_inv.box("D"), mp_tg.box("D"))
    x_a, x_x = track(col_inv, 0), track(col_inv, 1)
    stage.column_net(x_a, [mn_inv.box("G"), mp_inv.box("G")])
    stage.column_net(x_x, [mn_inv.box("D"), mp_inv.box("D")])

    # output Y on the transmission gate's sources
    x_y = track(col_tg, 0)
    stage.column_net(x_y, [mn_tg.box("S"), mp_tg.box("S")])

    # always-on gates, tied through stubs to the opposite rings
    right = max(mn_tg.right, mp_tg.right)
    x_vdd = tech.snap(right + STUB)
    x_vss = tech.snap(x_vdd + TRACK_PITCH)
    for placed, x, ring_y in ((mn_tg, x_vdd, stage.p_ring_y), (mp_tg, x_vss, stage.n_ring_y)):
        gate = placed.box("G")
        top.rect(tech.MET1, gate.right - 0.05, gate.bottom, x + 0.16, gate.top)
        stage.column_net(x, [gate, kdb.DBox(x - 0.1, ring_y - 0.1, x + 0.1, ring_y + 0.1)])

    stage.port_in_channel("A", x_a)
    stage.port_in_channel("Y", x_y)
    return stage.finish(["A", "Y", "VDD", "VSS"], [
        device.spice_line("MPI", "pfet", "X", "A", "VDD", "VDD", *size["pmos_inv"]),
        device.spice_line("MNI", "nfet", "X", "A", "VSS", "VSS", *size["nmos_inv"]),
        device.spice_line("MPT", "pfet", "Y", "VSS", "X", "VDD", *size["pmos_pass"]),
        device.spice_line("MNT", "nfet", "Y", "VDD", "X", "VSS", *size["nmos_pass"]),
    ])


# ------------------------------------------------------------------------
# Output buffer
# ------------------------------------------------------------------------
def out_buffer(sizes, layout=None, name="out_buffer"):
    """Two inverters in the stages' rows: A to B1 in the first column, B1 to Y in the second.

    sizes maps nmos_in, pmos_in, nmos_out and pmos_out to (w, l, nf), as
    the buffer entries of sizes.toml give them.
    """
    stage = Stage(name, sizes, ("nmos_in", "nmos_out"), ("pmos_in", "pmos_out"), layout)
    top = stage.top
    mn_in, mn_out = stage.n
    mp_in, mp_out = stage.p
    col_in, col_out = stage.lefts

    # supplies
    for placed in (mn_in, mn_out):
        stage.tie_to_ring(placed, "S", below=True)
    for placed in (mp_in, mp_out):
        stage.tie_to_ring(placed, "S", below=False)

    # gates and drains on met2 columns
    x_a, x_b1 = track(col_in, 0), track(col_in, 1)
    x_g, x_y = track(col_out, 0), track(col_out, 1)
    stage.column_net(x_a, [mn_in.box("G"), mp_in.box("G")])
    stage.column_net(x_b1, [mn_in.box("D"), mp_in.box("D")])
    stage.column_net(x_g, [mn_out.box("G"), mp_out.box("G")])
    stage.column_net(x_y, [mn_out.box("D"), mp_out.box("D")])

    # B1 crosses from the first column to the second in met1 across the channel
    y = tech.snap(sum(stage.channel) / 2)
    via1(top, x_b1, y)
    via1(top, x_g, y)
    top.rect(tech.MET1, x_b1, y - PAD_WIDTH / 2, x_g, y + PAD_WIDTH / 2)

    stage.port_in_channel("A", x_a)
    stage.port_in_channel("Y", x_y)
    return stage.finish(["A", "Y", "VDD", "VSS"], [
        device.spice_line("MPI", "pfet", "B1", "A", "VDD", "VDD", *sizes["pmos_in"]),
        device.spice_line("MNI", "nfet", "B1", "A", "VSS", "VSS", *sizes["nmos_in"]),
        device.spice_line("MPO", "pfet", "Y", "B1", "VDD", "VDD", *sizes["pmos_out"]),
        device.spice_line("MNO", "nfet", "Y", "B1", "VSS", "VSS", *sizes["nmos_out"]),
    ])


def _ring_pin(outer):
    """A piece of a ring's met1 on its outer side, for the port label."""
    x0, y0, x1, y1 = outer
    inset = (guard.TAP_WIDTH - guard.METAL_WIDTH) / 2
    return kdb.DBox(x0 + inset, y0 + inset, x1 - inset, y0 + inset + guard.METAL_WIDTH)


# ------------------------------------------------------------------------
# Build
# ------------------------------------------------------------------------
BUILDERS = {"nand_stage": nand_stage, "tg_stage": tg_stage}


def main(argv=None):
    parser = argparse.ArgumentParser(description="Write the ring stage layouts.")
    parser.add_argument("--out", default="build", help="build folder")
    parser.add_argument("--sizes", default=str(SIZES), help="stage sizes file")
    args = parser.parse_args(argv)
    sizes = load_sizes(args.sizes)
    out = pathlib.Path(args.out)
    (out / "gds").mkdir(parents=True, exist_ok=True)
    for name, builder in BUILDERS.items():
        builder(sizes, name=name).write_gds(out / "gds" / f"{name}.gds")


if __name__ == "__main__":
    main()
