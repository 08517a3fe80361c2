#!/usr/bin/env python3
# ------------------------------------------------------------------------
# stage_run.py  single-stage delay run for the ring stages
# ------------------------------------------------------------------------
import os
import re
import subprocess
import sys
import tempfile
from pathlib import Path

ROOT  = Path(__file__).resolve().parents[2]
BENCH = ROOT / "benches" / "stage.sp"

# ------------------------------------------------------------------------
# Ring and candidates
# ------------------------------------------------------------------------
NAND_STAGES = 3
TG_STAGES   = 2
LOAD        = "60f"
TARGET_MHZ  = 200.0
CORNER      = "tt"
TEMP        = 27
VDD         = 1.2
LENGTH      = 0.35
JUNCTION    = 0.29

FINGER_WIDTHS = (1.61, 1.68, 1.75, 1.82, 1.89, 1.96, 2.03)

# Fingers of each device at the common finger width, or a fixed width and
# finger count. nand.pmos_b only parks the ring while EN is low, so it
# stays at the smallest bin width and adds little capacitance to Y.
FINGERS = {
    "nand.pmos_a":  2,
    "nand.pmos_b":  (0.42, 1),
    "nand.nmos_a":  3,
    "nand.nmos_b":  3,
    "tg.pmos_inv":  2,
    "tg.nmos_inv":  1,
    "tg.pmos_pass": 2,
    "tg.nmos_pass": 2,
}

# The cells are taken from the xschem netlists, so the sizing run simulates
# the schematics themselves. Only W and nf of each device are replaced.
NETLISTS = ROOT / "build" / "netlist"
INSTANCES = {
    "nand_stage": {"XMPA": "nand.pmos_a", "XMPB": "nand.pmos_b",
                   "XMNA": "nand.nmos_a", "XMNB": "nand.nmos_b"},
    "tg_stage":   {"XMPI": "tg.pmos_inv", "XMNI": "tg.nmos_inv",
                   "XMPT": "tg.pmos_pass", "XMNT": "tg.nmos_pass"},
}

# EN low parks the ring with N1, N3 and N5 high. EN is asserted at 1 ns,
# and the ring is measured over ten periods after five have passed.
RING = """\
.options wnflag=1
VDD  VDD 0 {vdd}
VEN  EN  0 PWL(0 0 1n 0 1.1n {vdd})
X1 N5 EN N1 VDD 0 nand_stage
X2 N1 N2    VDD 0 tg_stage
X3 N2 EN N3 VDD 0 nand_stage
X4 N3 N4    VDD 0 tg_stage
X5 N4 EN N5 VDD 0 nand_stage
C1 N1 0 {load}
C2 N2 0 {load}
C3 N3 0 {load}
C4 N4 0 {load}
C5 N5 0 {load}
.control
set num_threads=1
tran 5p 100n 0 10p
meas tran t_start when v(n1)={mid} rise=5 > /dev/null
meas tran t_stop  when v(n1)={mid} rise=15 > /dev/null
meas tran i_avg   avg i(vdd) from=$&t_start to=$&t_stop > /dev/null
let ring_mhz = 10 / (t_stop - t_start) / 1e6
let idd_ua   = -i_avg * 1e6
echo "ring_mhz = $&ring_mhz"
echo "idd_ua = $&idd_ua"
quit
.endc
.end
"""

# IH is taken at VGS = VDD, VDS = VDD/2 and IL at VGS = VDD/2, VDS = VDD,
# on the NAND's pull-up (A device alone) and pull-down (stack, B at VDD).
DRIVE = """\
.options wnflag=1
VS  S  0 {vdd}
VGP GP 0 0
VDP DP 0 {mid}
XMPA DP GP S S sky130_fd_pr__pfet_01v8_lvt {nand.pmos_a}
VGN GN 0 {vdd}
VDN DN 0 {mid}
XMNA DN  GN M 0 sky130_fd_pr__nfet_01v8_lvt {nand.nmos_a}
XMNB M   S  0 0 sky130_fd_pr__nfet_01v8_lvt {nand.nmos_b}
.control
set num_threads=1
op
let up_ih_ua   = i(vdp) * 1e6
let down_ih_ua = -i(vdn) * 1e6
echo "up_ih_ua = $&up_ih_ua"
echo "down_ih_ua = $&down_ih_ua"
alter vgp = {mid}
alter vdp = 0
alter vgn = {mid}
alter vdn = {vdd}
op
let up_il_ua   = i(vdp) * 1e6
let down_il_ua = -i(vdn) * 1e6
echo "up_il_ua = $&up_il_ua"
echo "down_il_ua = $&down_il_ua"
quit
.endc
.end
"""

NUMBER = r"([-+]?\d+(?:\.\d*)?(?:[eE][-+]?\d+)?)"


class RunError(RuntimeError):
    pass


# ------------------------------------------------------------------------
# Sizes and cells
# ------------------------------------------------------------------------
def sizes_at(finger_width):
    sizes = {}
    for name, plan in FINGERS.items():
        sizes[name] = plan if isinstance(plan, tuple) else (round(plan * finger_width, 2), plan)
    return sizes


def geometry(width, count):
    """Device parameters with the junction areas and squares that the kit's symbols write.

    Only the drive deck needs them, because it places single devices.
    """
    finger = width / count
    drains, sources = (count + 1) // 2, (count + 2) // 2
    return (f"L={LENGTH} W={width:.2f} nf={count} "
            f"ad={drains * finger * JUNCTION:.5g} as={sources * finger * JUNCTION:.5g} "
            f"pd={2 * drains * (finger + JUNCTION):.5g} ps={2 * sources * (finger + JUNCTION):.5g} "
            f"nrd={JUNCTION / width:.5g} nrs={JUNCTION / width:.5g}")


def fill(text, sizes):
    for name, (width, count) in sizes.items():
        text = text.replace("{" + name + "}", geometry(width, count))
    text = text.replace("{load}", LOAD).replace("{mid}", f"{VDD / 2}").replace("{vdd}", f"{VDD}")
    if re.search(r"\{[a-z_.]+\}", text):
        raise RunError("a device or value of a deck is not filled in")
    return text


def cells(sizes, netlists=None):
    """Both stage subcircuits from their xschem netlists, at the given sizes."""
    folder = Path(netlists or NETLISTS)
    text = []
    for cell, instances in INSTANCES.items():
        path = folder / f"{cell}.spice"
        if not path.is_file():
            raise RunError(f"no netlist {path}; run make netlist first")
        lines = path.read_text().splitlines()
        for instance, name in instances.items():
            if name not in sizes:
                raise RunError(f"no size for {name}")
            width, count = sizes[name]
            found = [k for k, line in enumerate(lines) if line.split()[:1] == [instance]]
            if len(found) != 1 or not re.search(r" W=\S+ nf=\S+", lines[found[0]]):
                raise RunError(f"{path}: no single device line {instance} with W and nf")
            lines[found[0]] = re.sub(r" W=\S+ nf=\S+", f" W={width:.2f} nf={count}",
                                     lines[found[0]])
        text += lines
    return "\n".join(text) + "\n"


def header(title):
    pdk_root = os.environ.get("PDK_ROOT")
    if not pdk_root:
        raise RunError("PDK_ROOT is not set")
    models = Path(pdk_root) / "sky130A" / "libs.tech" / "combined" / "sky130.lib.spice"
    if not models.is_file():
        raise RunError(f"no model library at {models}")
    return f"{title}\n.lib {models} {CORNER}\n.param vdd={VDD}\n.temp {TEMP}\n"


# ------------------------------------------------------------------------
# ngspice
# ------------------------------------------------------------------------
def run_deck(deck, names, folder):
    path = Path(folder) / "deck.sp"
    path.write_text(deck)
    result = subprocess.run(["ngspice", "-b", "-n", str(path)], cwd=folder,
                            capture_output=True, text=True)
    log = result.stdout + result.stderr
    if result.returncode != 0:
        raise RunError(f"ngspice exited with {result.returncode}\n{log[-2000:]}")
    errors = [line for line in log.splitlines() if re.match(r"\s*(Error|Fatal)", line)]
    if errors:
        raise RunError("ngspice reported:\n" + "\n".join(errors[:10]))
    values = {}
    for name in names:
        found = re.findall(rf"^{name} = {NUMBER}\s*$", result.stdout, re.M)
        if len(found) != 1:
            raise RunError(f"{name} was not measured")
        value = float(found[0])
        if not value > 0:
            raise RunError(f"{name} = {value} is not a delay or a rate")
        values[name] = value
    return values


def stage_delays(sizes, folder):
    bench = BENCH.read_text()
    body = bench.split("\n", 1)[1]
    deck = header("stage delays at candidate sizes") + cells(sizes) + body
    values = run_deck(deck, ("td_nand_ps", "td_tg_ps"), folder)
    return values["td_nand_ps"], values["td_tg_ps"]


def ring(sizes, folder):
    deck = header("five-stage ring at the chosen sizes") + cells(sizes) + fill(RING, sizes)
    values = run_deck(deck, ("ring_mhz", "idd_ua"), folder)
    return values["ring_mhz"], values["idd_ua"]


def drive(sizes, folder):
    deck = header("nand drive currents") + fill(DRIVE, sizes)
    return run_deck(deck, ("up_ih_ua", "up_il_ua", "down_ih_ua", "down_il_ua"), folder)


def predicted_mhz(td_nand_ps, td_tg_ps):
    return 1e6 / (2 * (NAND_STAGES * td_nand_ps + TG_STAGES * td_tg_ps))


# ------------------------------------------------------------------------
# Main
# ------------------------------------------------------------------------
def main():
    with tempfile.TemporaryDirectory(prefix="stage_run_") as folder:
        print(f"{CORNER}, {TEMP} C, {VDD} V, L = {LENGTH} um, {LOAD[:-1]} fF on every node")
        print(f"{'finger_um':>10} {'td_nand_ps':>11} {'td_tg_ps':>9} {'f_pred_mhz':>11}")
        results = []
        for finger_width in FINGER_WIDTHS:
            td_nand, td_tg = stage_delays(sizes_at(finger_width), folder)
            frequency = predicted_mhz(td_nand, td_tg)
            results.append((abs(frequency - TARGET_MHZ), finger_width, td_nand, td_tg, frequency))
            print(f"{finger_width:10.2f} {td_nand:11.1f} {td_tg:9.1f} {frequency:11.1f}")

        _, finger_width, td_nand, td_tg, frequency = min(results)
        sizes = sizes_at(finger_width)
        print(f"chosen: finger {finger_width:.2f} um")
        for name, (width, count) in sizes.items():
            print(f"  {name:<13} w = {width:.2f}  nf = {count}")
        print(f"td_nand_ps = {td_nand:.1f}  td_tg_ps = {td_tg:.1f}  f_pred_mhz = {frequency:.1f}")

        currents = drive(sizes, folder)
        print("nand drive, uA: pull-up IH {up_ih_ua:.1f} IL {up_il_ua:.1f}, "
              "pull-down IH {down_ih_ua:.1f} IL {down_il_ua:.1f}".format(**currents))

        ring_mhz, idd_ua = ring(sizes, folder)
        error = (frequency / ring_mhz - 1) * 100
        print(f"ring_mhz = {ring_mhz:.1f}  idd_ua = {idd_ua:.1f}  prediction error {error:+.1f} %")


if __name__ == "__main__":
    try:
        main()
    except (RunError, OSError) as error:
        print(f"stage_run: {error}", file=sys.stderr)
        sys.exit(1)
