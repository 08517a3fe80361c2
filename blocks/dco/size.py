#!/usr/bin/env python3
# ------------------------------------------------------------------------
# size.py  bank, base load and buffer sizes of the oscillator
# ------------------------------------------------------------------------
"""Sizes the oscillator's banks and base load from Eq. (1) and writes sizes.toml.

Run from the project's root after make (it reads the stage netlists):

    python3 blocks/dco/size.py            # size, check the corners, write sizes.toml
    python3 blocks/dco/size.py --check    # check the committed sizes.toml only
"""

import argparse
import concurrent.futures
import math
import os
import pathlib
import re
import shutil
import subprocess
import sys
import tempfile
import tomllib

HERE = pathlib.Path(__file__).resolve().parent
ROOT = HERE.parents[1]
sys.path.insert(0, str(HERE))
sys.path.insert(0, str(ROOT))

import bank_schematics  # noqa: E402
import dco_schematic  # noqa: E402
import oscillator  # noqa: E402
import stage_run  # noqa: E402
import stages  # noqa: E402
from calibrate import CalibrationError, calibrate  # noqa: E402
from nilgiri import spice  # noqa: E402

SIZES  = HERE / "sizes.toml"
SCRIPT = "blocks/dco/size.py"

# ------------------------------------------------------------------------
# Targets
# ------------------------------------------------------------------------
TARGET_MHZ    = 200.0
STAGES        = 5
TARGET_CODE   = 9.5       # coarse code of 200 MHz at tt, fine code mid-range
MID_FINE      = 16
TUNING_RATIO  = 3.3       # f(0, 0) / f(31, 31) at tt, 3.2 at least
OVERLAP_LEAST = 1.40      # fine range over the coarse step, at ss_hot, 1.2 at least
KVCO_MHZ_V    = 10.0      # VCTRL gain at tt, 5 to 40 MHz/V at every corner
MARGIN        = 0.05      # end codes beyond 200 MHz at the extreme corners
ITERATIONS    = 8
TOLERANCE     = {"code": 0.3, "ratio": 0.05, "overlap": 0.04, "kvco": 1.0}
VCTRL_ENDS    = (0.4, 0.8)
KVCO_CODES    = [(10, 16)]

# Allowance for extracted wiring on each ring node, counted where it
# narrows the range (the fast end at ss_hot).
WIRING_FF = 5.0

# ------------------------------------------------------------------------
# Corners of the specification
# ------------------------------------------------------------------------
LIMITS = ROOT / "signoff" / "dco.limits.toml"


def corners(path=LIMITS):
    """{name: process, vdd, temp, res, cap} of the locked corners."""
    try:
        data = tomllib.loads(pathlib.Path(path).read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise SizingError(f"cannot read the corners from {path}: {error}") from None
    found = {}
    for corner in data.get("corner", []):
        try:
            found[corner["name"]] = {"process": corner["process"], "vdd": float(corner["vdd"]),
                                     "temp": float(corner["temp"]),
                                     "res": corner.get("res", "nom"), "cap": corner.get("cap", "nom")}
        except (KeyError, TypeError, ValueError) as error:
            raise SizingError(f"{path}: a corner lacks {error}") from None
    if set(found) != {"tt", "ss_hot", "ff_cold"}:
        raise SizingError(f"{path}: corners {sorted(found)}, not tt, ss_hot and ff_cold")
    return found


CORNERS = corners()
RESCAP = {("nom", "nom"): "res_typical__cap_typical", ("high", "high"): "res_high__cap_high",
          ("low", "low"): "res_low__cap_low"}

# Fixed devices: the kit's smallest switch, LSB well drivers that grow
# with the bit weight, and a buffer sized for the 20 fF load at OUT.
FIXED = {
    "coarse.switch":    {"w": 0.42, "l": 0.35, "nf": 1},
    "fine.pmos":        {"w": 0.84, "l": 0.35, "nf": 1},
    "fine.nmos":        {"w": 0.42, "l": 0.35, "nf": 1},
    "buffer.pmos_in":   {"w": 0.84, "l": 0.35, "nf": 1},
    "buffer.nmos_in":   {"w": 0.42, "l": 0.35, "nf": 1},
    "buffer.pmos_out":  {"w": 2.0,  "l": 0.35, "nf": 1},
    "buffer.nmos_out":  {"w": 1.0,  "l": 0.35, "nf": 1},
}
VARACTOR_L = 0.18

# Capacitance per unit of the kit's models at tt: cap_mim_m3_1 in the
# combined library is 2.0 fF/um2 over (w + 0.15)(l + 0.15), and the fine
# bank's swing was 0.83 fF per um of varactor width at L = 0.18 um (the
# finebank bench, 25.6 fF over 31 um).
MIM_FF_PER_UM2    = 2.0
MIM_GROW          = 0.15
VARACTOR_FF_PER_UM = 0.83
OFF_UNIT_FF       = 1.0     # switch drain and bottom plate, in series with the MIM

# The VCTRL varactor's width is split into up to 8 fingers on the 5 nm grid.
GRID = {"mim": 0.02, "varactor": 0.05, "control": 0.04}
CONTROL_FIRST = 4.0
LOADS_FF = (30.0, 90.0)


class SizingError(RuntimeError):
    pass


# ------------------------------------------------------------------------
# Decks and netlists
# ------------------------------------------------------------------------
def header(corner, folder):
    """Model header of a corner in the kit's combined library, with its cap corner."""
    pdk_root = os.environ.get("PDK_ROOT")
    if not pdk_root:
        raise SizingError("PDK_ROOT is not set")
    combined = pathlib.Path(pdk_root) / "sky130A" / "libs.tech" / "combined"
    if not combined.is_dir():
        raise SizingError(f"no combined model library under {combined}")
    setting = CORNERS[corner]
    process, rescap = setting["process"], RESCAP[(setting["res"], setting["cap"])]
    files = [f"continuous/parameters_fet_{process}.spice",
             f"continuous/parameters_res_{setting['res']}.spice",
             f"continuous/parameters_cap_{setting['cap']}.spice",
             "continuous/models_global.spice", "continuous/models_fet.spice",
             "continuous/models_bjt.spice", "continuous/models_diodes.spice",
             "continuous/models_resistors.spice", "continuous/models_capacitors.spice",
             f"corners/{process}.spice", f"corners/{process}/specialized_cells.spice",
             f"rescap/{rescap}.spice", f"rescap/{rescap}__lin.spice"]
    lines = [f"* {corner} model header written by {SCRIPT}",
             ".param MC_MM_SWITCH=0", ".param MC_PR_SWITCH=0", ".param corner_factor=1",
             ".param process_mc_factor=1", ".param mismatch_factor=1"]
    for name in files:
        path = combined / name
        if not path.is_file():
            raise SizingError(f"no model file {path}")
        lines.append(f".include {path}")
    lines += [f".temp {setting['temp']:g}", f".param vdd={setting['vdd']:g}"]
    path = pathlib.Path(folder) / f"header_{corner}.spice"
    path.write_text("\n".join(lines) + "\n")
    return path


def write_sizes(path, sizes, note):
    """sizes.toml in the layout that bank_schematics.load_sizes reads."""
    lines = ["# " + "-" * 72,
             "# sizes.toml  device sizes of the oscillator's banks, loads and buffer",
             "# " + "-" * 72]
    lines += [f"# {line}" if line else "#" for line in note] + [""]
    groups = []
    for entry in bank_schematics.ENTRIES:
        group = entry.split(".")[0]
        if groups and groups[-1] != group:
            lines.append("")
        groups.append(group)
        values = ", ".join(f"{key} = {_value(sizes[entry][key])}"
                           for key in bank_schematics.ENTRIES[entry])
        lines.append(f"{entry:<17}= {{{values}}}")
    pathlib.Path(path).write_text("\n".join(lines) + "\n")


def _value(value):
    if isinstance(value, int):
        return str(value)
    return f"{value:.4f}".rstrip("0").rstrip(".") if value % 1 else f"{value:.1f}"


def netlist(sizes, folder):
    """The dco netlist of candidate sizes, through the same generators and xschem."""
    folder = pathlib.Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / "sizes.toml"
    write_sizes(path, sizes, ["candidate of size.py"])
    for cell in ("nand_stage", "tg_stage"):
        for suffix in (".sch", ".sym"):
            shutil.copy(HERE / f"{cell}{suffix}", folder)
    bank_schematics.write_all(path, folder)
    dco_schematic.write(path, folder, symbols=folder)
    rc = pathlib.Path(os.environ.get("PDK_ROOT", "")) / "sky130A/libs.tech/xschem/xschemrc"
    tcl = f"set undo_type memory; set top_is_subckt 1; append XSCHEM_LIBRARY_PATH :{folder}"
    result = subprocess.run(["xschem", "-n", "-s", "-q", "-x", "--rcfile", str(rc), "--tcl", tcl,
                             "-o", str(folder), "-N", "dco.spice", str(folder / "dco.sch")],
                            capture_output=True, text=True, timeout=120)
    out = folder / "dco.spice"
    text = out.read_text() if out.is_file() else ""
    if result.returncode != 0 or "IS MISSING" in text or not re.search(r"(?m)^\.subckt dco ", text):
        raise SizingError(f"xschem did not netlist {folder / 'dco.sch'}: {result.stderr[-400:]}")
    return out


# ------------------------------------------------------------------------
# Ring runs
# ------------------------------------------------------------------------
def wiring_lines(allowance_ff):
    if not allowance_ff:
        return ""
    return "\n".join(f"CW{node} XDCO.N{node} 0 {allowance_ff}f" for node in range(1, STAGES + 1))


def ring_job(job):
    """Frequencies and currents of codes at one corner, in one session.

    A job is (netlist, corner, codes, wiring allowance, folder, calibrate).
    With calibrate set the routine runs first, its code is timed at both
    ends of the VCTRL range, and at tt every fine code of it is measured.
    """
    netlist_path, corner, codes, allowance_ff, folder, calibrated = job
    folder = pathlib.Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    vdd = CORNERS[corner]["vdd"]
    deck = oscillator.deck(header(corner, folder), netlist_path, vdd,
                           title=f"dco sizing run at {corner}", extra=wiring_lines(allowance_ff))
    with spice.Session(deck, folder) as session:
        ring = oscillator.Oscillator(session, vdd)
        found, kvco = None, None
        if calibrated:
            result = calibrate(ring.measure, TARGET_MHZ)
            found = (result.coarse, result.fine)
            if corner == "tt":
                codes = [(found[0], fine) for fine in range(oscillator.CODES)]
        figures = {code: (ring.period(*code).mhz, ring.period(*code).idd_ua) for code in codes}
        for code in ([found] if found else []) + [code for code in KVCO_CODES if code in codes]:
            ends = []
            for vctrl in VCTRL_ENDS:
                session.alter("vctrl", vctrl)
                ends.append(ring.period(*code, again=True).mhz)
            session.alter("vctrl", oscillator.VCTRL)
            kvco = (ends[1] - ends[0]) / (VCTRL_ENDS[1] - VCTRL_ENDS[0])
    return corner, figures, found, kvco


def run_jobs(jobs, workers):
    with concurrent.futures.ProcessPoolExecutor(max_workers=workers) as pool:
        return list(pool.map(ring_job, jobs))


# ------------------------------------------------------------------------
# Single-stage model
# ------------------------------------------------------------------------
def stage_delays(folder):
    """td of each stage type against its added load, from the stage bench at tt."""
    sizes = {f"{stage}.{device}": (width, fingers)
             for stage, table in stages.load_sizes().items()
             for device, (width, _, fingers) in table.items()}
    body = stage_run.BENCH.read_text().split("\n", 1)[1]
    if body.count(" 60f") != 6:
        raise SizingError("the stage bench no longer loads each node with 60f")
    points = {}
    for load in LOADS_FF:
        deck = (stage_run.header(f"stage delays with {load:g} fF") + stage_run.cells(sizes)
                + body.replace(" 60f", f" {load:g}f"))
        values = stage_run.run_deck(deck, ("td_nand_ps", "td_tg_ps"), folder)
        points[load] = (values["td_nand_ps"], values["td_tg_ps"])
    (low, high) = LOADS_FF
    slope = [(points[high][k] - points[low][k]) / (high - low) for k in range(2)]
    intercept = [points[low][k] - slope[k] * low for k in range(2)]
    currents = stage_run.drive(sizes, folder)
    return {"nand": (intercept[0], slope[0]), "tg": (intercept[1], slope[1]),
            "points": points, "currents": currents}


def hand_slope_ps_per_ff(currents, vdd=stage_run.VDD):
    """VDD / (2 I) of the NAND, I the mean of its pull-up and pull-down Ieff."""
    up = (currents["up_ih_ua"] + currents["up_il_ua"]) / 2
    down = (currents["down_ih_ua"] + currents["down_il_ua"]) / 2
    current = (up + down) / 2
    return vdd / (2 * current * 1e-6) * 1e-15 * 1e12


def mim_ff(side):
    return MIM_FF_PER_UM2 * (side + MIM_GROW) ** 2


def mim_side(capacitance_ff):
    if capacitance_ff <= mim_ff(1.0):
        return 1.0
    return math.sqrt(capacitance_ff / MIM_FF_PER_UM2) - MIM_GROW


def first_cut(model):
    """Base, coarse unit and fine swing from the single-stage delays.

    The period is 2 times the sum of the stage delays, each linear in the
    load added to its node. The base load sits on the three nand nodes, a
    coarse unit on each of N2 and N4 and the fine bank on N2, so the three
    targets are linear in the three capacitances:
      T(9.5, 16) = 1 / 200 MHz
      T(31, 31) = ratio T(0, 0)
      fine swing = 2.0 coarse steps (one unit on each coarse node)
    """
    t_nand, k_nand = model["nand"]
    t_tg, k_tg = model["tg"]
    fixed_ps = 2 * (3 * t_nand + 2 * t_tg)
    off_ps = 2 * 2 * k_tg * 31 * OFF_UNIT_FF
    target_ps = 1e6 / TARGET_MHZ

    # T(c, f) = fixed + off + 6 k_n base + 2 k_t (f/31 swing + 2 c unit)
    swing_per_unit = 2.0 * 2
    a1 = 6 * k_nand * (1 - TUNING_RATIO)
    b1 = 2 * k_tg * (swing_per_unit + 62)
    c1 = (TUNING_RATIO - 1) * (fixed_ps + off_ps)
    a2 = 6 * k_nand
    b2 = 2 * k_tg * (swing_per_unit * MID_FINE / 31 + 2 * TARGET_CODE)
    c2 = target_ps - fixed_ps - off_ps
    det = a1 * b2 - a2 * b1
    if det == 0:
        raise SizingError("the first-cut equations are singular")
    base = (c1 * b2 - c2 * b1) / det
    unit = (a1 * c2 - a2 * c1) / det
    if base <= 0 or unit <= 0:
        raise SizingError(f"no first cut: base {base:.1f} fF, unit {unit:.1f} fF")
    return {"base_ff": base, "unit_ff": unit, "swing_ff": swing_per_unit * unit,
            "fixed_ps": fixed_ps, "off_ps": off_ps}


def sizes_from(base_side, unit_side, varactor_w, control_w=4.0):
    sizes = {entry: dict(value) for entry, value in FIXED.items()}
    sizes["control.varactor"] = {"w": control_w, "l": VARACTOR_L}
    sizes["base.mim"] = {"w": base_side, "l": base_side}
    sizes["coarse.mim"] = {"w": unit_side, "l": unit_side}
    sizes["fine.varactor"] = {"w": varactor_w, "l": VARACTOR_L}
    return sizes


def snap(value, grid):
    return round(round(value / grid) * grid, 4)


# ------------------------------------------------------------------------
# Figures of a candidate
# ------------------------------------------------------------------------
def code_at(figures, fine, target=TARGET_MHZ):
    """Fractional coarse code where f(C, fine) crosses the target."""
    codes = sorted(c for c, f in figures if f == fine)
    for low, high in zip(codes, codes[1:]):
        f_low, f_high = figures[(low, fine)][0], figures[(high, fine)][0]
        if f_low >= target >= f_high:
            return low + (high - low) * math.log(f_low / target) / math.log(f_low / f_high)
    raise SizingError(f"{target} MHz is outside the codes {codes} at F={fine}")


def overlap(figures, coarse, step_code=1):
    f0 = figures[(coarse, 0)][0]
    step = f0 - figures[(coarse + step_code, 0)][0]
    if step <= 0:
        raise SizingError(f"coarse step {coarse} to {coarse + step_code} does not lower the frequency")
    return (f0 - figures[(coarse, 31)][0]) / step


TT_CODES = [(0, 0), (31, 31)] + [(c, MID_FINE) for c in (*range(0, 31, 3), 31)]
SS_CODES = [(0, 0), (1, 0), (0, 31)]


def evaluate(sizes, folder, workers):
    path = netlist(sizes, pathlib.Path(folder) / "netlist")
    jobs = [(str(path), "tt", TT_CODES + KVCO_CODES, 0, str(pathlib.Path(folder) / "tt"), False),
            (str(path), "ss_hot", SS_CODES, WIRING_FF, str(pathlib.Path(folder) / "ss_hot"), False)]
    results = {corner: (figures, kvco) for corner, figures, _, kvco in run_jobs(jobs, workers)}
    (tt, kvco), (ss, _) = results["tt"], results["ss_hot"]
    return {"code": code_at(tt, MID_FINE), "ratio": tt[(0, 0)][0] / tt[(31, 31)][0],
            "overlap": overlap(ss, 0), "kvco": kvco, "tt": tt, "ss_hot": ss}


def refine(model, first, folder, workers, log):
    base_ff, unit_ff, swing_ff = first["base_ff"], first["unit_ff"], first["swing_ff"]
    control_w = CONTROL_FIRST
    k_nand = model["nand"][1]
    for iteration in range(1, ITERATIONS + 1):
        sizes = sizes_from(snap(mim_side(base_ff), GRID["mim"]),
                           snap(mim_side(unit_ff + OFF_UNIT_FF), GRID["mim"]),
                           snap(swing_ff / 31 / VARACTOR_FF_PER_UM, GRID["varactor"]),
                           snap(control_w, GRID["control"]))
        figures = evaluate(sizes, pathlib.Path(folder) / f"pass{iteration}", workers)
        log(f"pass {iteration}: base {sizes['base.mim']['w']} um, unit {sizes['coarse.mim']['w']} um, "
            f"varactor {sizes['fine.varactor']['w']} um, control {sizes['control.varactor']['w']} um "
            f"-> 200 MHz at C = {figures['code']:.2f}, ratio {figures['ratio']:.3f}, "
            f"ss_hot overlap at C = 0 {figures['overlap']:.3f}, tt KVCO {figures['kvco']:.2f} MHz/V")
        errors = {"code": figures["code"] - TARGET_CODE, "ratio": figures["ratio"] - TUNING_RATIO,
                  "overlap": figures["overlap"] - OVERLAP_LEAST, "kvco": figures["kvco"] - KVCO_MHZ_V}
        if all(abs(errors[name]) <= TOLERANCE[name] for name in errors):
            return sizes, figures

        # The coarse unit follows the ratio, the varactors the overlap and
        # the gain, and the base load moves 200 MHz to its code: one code is
        # one unit on each of N2 and N4, at the tg stage's delay per fF.
        unit_ff *= (TUNING_RATIO - 1) / (figures["ratio"] - 1)
        swing_ff *= OVERLAP_LEAST / figures["overlap"]
        if figures["kvco"] <= 0:
            raise SizingError(f"VCTRL gain of {figures['kvco']:.2f} MHz/V has the wrong sense")
        control_w *= KVCO_MHZ_V / figures["kvco"]
        shift_ps = errors["code"] * 4 * model["tg"][1] * unit_ff
        base_ff = max(base_ff + shift_ps / (6 * k_nand), 0.5 * mim_ff(1.0))
    raise SizingError(f"no sizes within the tolerances after {ITERATIONS} passes")


# ------------------------------------------------------------------------
# Corner check
# ------------------------------------------------------------------------
def check(sizes, folder, workers):
    """Margins, ratios, overlap over all coarse codes and the fine step."""
    path = netlist(sizes, pathlib.Path(folder) / "netlist")
    every = [(c, f) for c in range(32) for f in (0, 31)]
    jobs = [(str(path), "tt", every, 0, str(pathlib.Path(folder) / "tt"), False),
            (str(path), "ss_hot", every, WIRING_FF, str(pathlib.Path(folder) / "ss_hot"), False),
            (str(path), "ff_cold", every, 0, str(pathlib.Path(folder) / "ff_cold"), False)]
    jobs += [(str(path), corner, [], 0, str(pathlib.Path(folder) / f"{corner}_cal"), True)
             for corner in CORNERS]
    results = run_jobs(jobs, workers)
    report = {"kvco": {}}
    for corner, figures, found, kvco in results:
        if found is not None:
            report["kvco"][corner] = (found, kvco)
            if corner != "tt":
                continue
            steps = [(figures[(found[0], f)][0] - figures[(found[0], f + 1)][0])
                     / figures[(found[0], f)][0] * 100 for f in range(31)]
            report["fine_step"] = (found, max(abs(step) for step in steps), figures[found][0],
                                   figures[found][1], min(steps))
            continue
        overlaps = [overlap(figures, c) for c in range(31)]
        steps = [(figures[(c, 0)][0] - figures[(c + 1, 0)][0]) / figures[(c, 0)][0] * 100
                 for c in range(31)]
        report[corner] = {"fast": figures[(0, 0)][0], "slow": figures[(31, 31)][0],
                          "ratio": figures[(0, 0)][0] / figures[(31, 31)][0],
                          "overlap": min(overlaps), "overlap_at": overlaps.index(min(overlaps)),
                          "overlap_most": max(overlaps), "least_step_pct": min(steps)}
    return report


def summary(model, first, figures, report):
    hand = hand_slope_ps_per_ff(model["currents"])
    ss, ff, tt = report["ss_hot"], report["ff_cold"], report["tt"]
    found, fine_step, mhz, idd, least_fine = report["fine_step"]
    kvco = ", ".join(f"{corner} {value:.2f} at {code}" for corner, (code, value)
                     in report["kvco"].items())
    margin_ss = (ss["fast"] / TARGET_MHZ - 1) * 100
    margin_ff = (1 - ff["slow"] / TARGET_MHZ) * 100
    return [
        f"Stage bench at tt: td_nand = {model['nand'][0]:.1f} ps + {model['nand'][1]:.3f} ps/fF, "
        f"td_tg = {model['tg'][0]:.1f} ps + {model['tg'][1]:.3f} ps/fF of added load.",
        f"Hand check of the nand: VDD / (2 Ieff) = {hand:.3f} ps/fF against "
        f"{model['nand'][1]:.3f} ps/fF simulated.",
        f"First cut: base {first['base_ff']:.1f} fF, unit {first['unit_ff']:.2f} fF, "
        f"fine swing {first['swing_ff']:.1f} fF.",
        f"After refinement at tt: 200 MHz at C = {figures['code']:.2f} (F = {MID_FINE}), "
        f"tuning ratio {figures['ratio']:.3f}.",
        f"ss_hot with {WIRING_FF:g} fF of wiring a node: C=0, F=0 at {ss['fast']:.1f} MHz, "
        f"margin {margin_ss:+.1f} %.",
        f"ff_cold: C=31, F=31 at {ff['slow']:.1f} MHz, margin {margin_ff:+.1f} %.",
        f"Fine range in coarse steps, least over the codes: tt {tt['overlap']:.2f} "
        f"(C = {tt['overlap_at']}), ss_hot {ss['overlap']:.2f} (C = {ss['overlap_at']}), "
        f"ff_cold {ff['overlap']:.2f} (C = {ff['overlap_at']}); most {tt['overlap_most']:.2f}, "
        f"{ss['overlap_most']:.2f}, {ff['overlap_most']:.2f}.",
        f"Least coarse step: tt {tt['least_step_pct']:.2f} %, ss_hot {ss['least_step_pct']:.2f} %, "
        f"ff_cold {ff['least_step_pct']:.2f} %.",
        f"Calibrated at tt to {found}, {mhz:.2f} MHz and {idd:.1f} uA; largest fine step "
        f"{fine_step:.3f} %, least {least_fine:.3f} %.",
        f"VCTRL gain from 0.4 V to 0.8 V at the calibrated codes, MHz/V: {kvco}.",
    ], margin_ss, margin_ff


# ------------------------------------------------------------------------
# Main
# ------------------------------------------------------------------------
def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--check", action="store_true", help="check the committed sizes only")
    parser.add_argument("--workers", type=int, default=min(4, os.cpu_count() or 1))
    parser.add_argument("--out", type=pathlib.Path, default=SIZES)
    args = parser.parse_args(argv)

    with tempfile.TemporaryDirectory(prefix="size_") as folder:
        model = stage_delays(folder)
        first = first_cut(model)
        if args.check:
            sizes = bank_schematics.load_sizes(SIZES)
            figures = evaluate(sizes, pathlib.Path(folder) / "committed", args.workers)
        else:
            print(f"stage model {model['nand'][:2]} {model['tg'][:2]}, first cut {first}")
            sizes, figures = refine(model, first, folder, args.workers, print)
        report = check(sizes, pathlib.Path(folder) / "check", args.workers)

    lines, margin_ss, margin_ff = summary(model, first, figures, report)
    for line in lines:
        print(line)
    failed = []
    if figures["ratio"] < 3.2:
        failed.append(f"tuning ratio {figures['ratio']:.3f} under 3.2")
    if min(margin_ss, margin_ff) < MARGIN * 100:
        failed.append(f"an end margin under {MARGIN * 100:g} %")
    if min(report[corner]["overlap"] for corner in CORNERS) < 1.2:
        failed.append("fine range under 1.2 coarse steps")
    if report["fine_step"][1] > 0.5:
        failed.append("fine step over 0.5 %")
    if report["fine_step"][4] <= 0:
        failed.append("a fine step at the calibrated code does not lower the frequency")
    if any(not 5 <= value <= 40 for _, value in report["kvco"].values()):
        failed.append("VCTRL gain outside 5 to 40 MHz/V")
    for line in failed:
        print(f"size.py: {line}", file=sys.stderr)
    if not args.check:
        write_sizes(args.out, sizes, [f"Generated by {SCRIPT}; do not edit."] + lines)
        print(f"wrote {args.out}")
    return 1 if failed else 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (SizingError, stage_run.RunError, spice.SpiceError, CalibrationError,
            bank_schematics.SizeError, stages.LayoutError, OSError) as error:
        print(f"size.py: {error}", file=sys.stderr)
        sys.exit(1)
