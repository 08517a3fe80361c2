#!/usr/bin/env python3
# ------------------------------------------------------------------------
# size.py  bank, varactor and buffer sizes of the oscillator
# ------------------------------------------------------------------------
"""Sizes the oscillator's banks on its extracted cells and writes sizes.toml.

Run from the project's root after make:

    python3 blocks/dco/size.py                      # size, check the corners, write sizes.toml
    python3 blocks/dco/size.py --check              # check the committed sizes.toml only
    python3 blocks/dco/size.py --measured-wiring    # the same, wiring from the built dco layout

Every candidate is built by the generators into its own folder and its
cells are extracted by signoff (extracted.py). Each ring node carries the
wiring allowance of wiring.py, placed from the cells' outlines, or with
--measured-wiring the top-level wiring that wiring_measured.py extracts from
build/gds/dco.gds once at the start. The measured wiring belongs to the
build's sizes and is held for every candidate. At
ss_hot and ff_cold the coarse plates' wiring is scaled by the unit's hand
model at the corner's variant of the Magic technology file (coarse_unit.py),
and every other wiring, extracted and allowed, by wiring.py's bound.
"""

import argparse
import concurrent.futures
import math
import os
import pathlib
import re
import sys
import tempfile
import time
import tomllib

HERE = pathlib.Path(__file__).resolve().parent
ROOT = HERE.parents[1]
sys.path.insert(0, str(HERE))
sys.path.insert(0, str(ROOT))

import bank_schematics  # noqa: E402
import coarse_unit  # noqa: E402
import extracted  # noqa: E402
import oscillator  # noqa: E402
import stage_run  # noqa: E402
import stages  # noqa: E402
import wiring  # noqa: E402
import wiring_measured  # noqa: E402
from calibrate import CalibrationError, calibrate  # noqa: E402
from nilgiri import spice  # noqa: E402

SIZES       = HERE / "sizes.toml"
STAGE_SIZES = HERE / "stage_sizes.toml"
SCRIPT      = "blocks/dco/size.py"

# ------------------------------------------------------------------------
# Targets
# ------------------------------------------------------------------------
TARGET_MHZ    = 200.0
MARGIN        = 0.05      # end codes beyond 200 MHz at the extreme corners
SCHEMATIC_MHZ = 197.0     # slowest code of the schematic at ff_cold
OVERLAP_LEAST = 1.40      # fine range over the coarse step, at ss_hot
OVERLAP_AIM   = 1.47
KVCO_MHZ_V    = 5.5       # VCTRL gain at tt, 5 to 40 MHz/V at every corner
NOMINAL_MHZ   = 205.0     # fastest code at ss_hot with nominal wiring
CROSSING_LEAST = 1.2      # fine range at the slow, cold crossing
CURRENT_UA    = 250.0     # at the code found at tt
ITERATIONS    = 8
TOLERANCE     = {"slow": 1.5, "overlap": 0.05, "kvco": 1.0}
VCTRL_ENDS    = (0.4, 0.8)
KVCO_CODE     = (16, 16)
TOP           = oscillator.CODES - 1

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

# The slow process at the cold end of the range, which thins the fine range
# more than ss_hot does. It is the project's own check, not a corner of the
# specification.
CROSSING = {"ss_cold": {"process": "ss", "vdd": 1.14, "temp": -40.0, "res": "high",
                        "cap": "high"}}
SETTINGS = {**CORNERS, **CROSSING}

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

# cap_mim_m3_1 in the combined library is 2.0 fF/um2 over (w + 0.15)(l + 0.15)
MIM_FF_PER_UM2 = 2.0
MIM_GROW       = 0.15
GRID           = {"mim": 0.02, "varactor": 0.05, "control": 0.04}
LOADS_FF       = (30.0, 90.0)


class SizingError(RuntimeError):
    pass


# ------------------------------------------------------------------------
# Decks and sizes
# ------------------------------------------------------------------------
def header(corner, folder):
    """Model header of a corner in the kit's combined library, with its cap corner."""
    pdk_root = os.environ.get("PDK_ROOT")
    if not pdk_root:
        raise SizingError("PDK_ROOT is not set")
    combined = pathlib.Path(pdk_root) / "sky130A" / "libs.tech" / "combined"
    if not combined.is_dir():
        raise SizingError(f"no combined model library under {combined}")
    setting = SETTINGS[corner]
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




def sizes_from(unit_side, varactor_w, control_w):
    sizes = {entry: dict(value) for entry, value in FIXED.items()}
    sizes["control.varactor"] = {"w": control_w, "l": VARACTOR_L}
    sizes["coarse.mim"] = {"w": unit_side, "l": unit_side}
    sizes["fine.varactor"] = {"w": varactor_w, "l": VARACTOR_L}
    return sizes


def snap(value, grid):
    return round(round(value / grid) * grid, 4)


def mim_ff(side):
    return MIM_FF_PER_UM2 * (side + MIM_GROW) ** 2


def mim_side(capacitance_ff):
    if capacitance_ff <= mim_ff(1.0):
        return 1.0
    return math.sqrt(capacitance_ff / MIM_FF_PER_UM2) - MIM_GROW


# ------------------------------------------------------------------------
# Candidates
# ------------------------------------------------------------------------
class Candidate:
    """A candidate's extracted netlists at each corner, with its top-level wiring.

    measured, when given, is the {node: fF} table of measured_wiring() and
    takes the place of wiring.allowance().
    """

    def __init__(self, sizes, folder, stage_sizes=STAGE_SIZES, cores=1, drop=(), add=(),
                 nominal=False, measured=None):
        self.folder = pathlib.Path(folder).resolve()
        self.folder.mkdir(parents=True, exist_ok=True)
        path = self.folder / "sizes.toml"
        write_sizes(path, sizes, ["candidate of size.py"])
        self.sizes = sizes
        self.schematic, cells = extracted.build(path, stage_sizes, self.folder, cores)
        self.schematic = edited(self.schematic, self.folder / "schematic.spice", drop, add)
        self.node_wiring = top_wiring(self.schematic, self.folder / "gds", measured)
        self.measured = measured is not None
        self.factors = wiring.corner_factors()
        ratios = coarse_unit.wiring_ratios(sizes_path=path)
        groups = {"tt": (1.0, 1.0)}
        groups["ss_hot"] = (ratios["N"]["high"], ratios["AC ground"]["high"])
        groups["ff_cold"] = (ratios["N"]["low"], ratios["AC ground"]["low"])
        if nominal:
            self.factors = {corner: 1.0 for corner in self.factors}
            groups = {corner: (1.0, 1.0) for corner in groups}
        self.factors["ss_cold"], groups["ss_cold"] = self.factors["ss_hot"], groups["ss_hot"]
        self.factors["nominal"], groups["nominal"] = 1.0, (1.0, 1.0)
        self.plate_factors = groups
        bottom = extracted.plates(pathlib.Path(cells["coarse_bank"]).read_text())
        self.netlists = {}
        for corner, factor in self.factors.items():
            scale = extracted.plate_factor(bottom, *groups[corner], factor)
            path = extracted.joined(self.schematic, cells, self.folder / f"dco_{corner}.spice",
                                    factor, {"coarse_bank": scale})
            self.netlists[corner] = path

    def extra(self, corner, wiring=None):
        factor = self.factors[wiring or corner]
        return "\n".join(f"CW{node} XDCO.{node} 0 {value * factor:.4g}f"
                         for node, value in sorted(self.node_wiring.items()))

    def job(self, corner, codes, name, calibrated=False, kvco=(), schematic=False, bankless=False,
            wiring=None):
        """A ring job at a corner; wiring names another corner's wiring factor."""
        if schematic:
            netlist, extra = self.schematic, ""
        else:
            netlist, extra = self.netlists[wiring or corner], self.extra(corner, wiring)
        if bankless:
            netlist = edited(netlist, self.folder / f"bankless_{corner}.spice", BANKS, ())
        return (str(netlist), corner, list(codes), extra, str(self.folder / name), calibrated,
                list(kvco))


BANKS = ("XC", "XF")


# ------------------------------------------------------------------------
# Top-level wiring
# ------------------------------------------------------------------------
def top_wiring(schematic, gds, measured=None):
    """{node: fF} of a candidate: the measured table if given, else the allowance."""
    if measured is None:
        return wiring.allowance(schematic, gds)
    return wiring_table(measured, "the measured wiring")


def wiring_table(table, source):
    """N1..N5 of a wiring table, each a finite, non-negative number of fF."""
    missing = [node for node in wiring.RING if node not in table]
    if missing:
        raise SizingError(f"{source} gives nothing for {', '.join(missing)}")
    strays = sorted(set(table) - set(wiring.RING))
    if strays:
        raise SizingError(f"{source} names {', '.join(strays)}, which are not ring nodes")
    found = {}
    for node in wiring.RING:
        value = table[node]
        if isinstance(value, bool) or not isinstance(value, (int, float)) \
                or not math.isfinite(value) or value < 0:
            raise SizingError(f"{source}: {node} is {value!r}, not a non-negative number of fF")
        found[node] = float(value)
    return found


def measured_wiring(folder, cores=1, netlist=wiring.NETLIST):
    """{node: fF} of top-level wiring extracted from the build's dco layout.

    A failed extraction or measurement raises SizingError and is never
    replaced by the allowance.
    """
    folder = pathlib.Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    try:
        paths = wiring_measured.extract(folder, (wiring_measured.TOP,) + extracted.CELLS, cores)
        cells = {cell: paths[cell] for cell in extracted.CELLS}

        # The allowance only feeds the difference column, so zeros stand in
        # for it and wiring.allowance() is not run.
        rows = wiring_measured.measure(netlist, paths[wiring_measured.TOP], cells,
                                       dict.fromkeys(wiring.RING, 0.0))
    except wiring_measured.MeasureError as error:
        raise SizingError(f"the measured wiring failed: {error}") from None

    # wiring_measured refuses anything below -0.05 fF, so what is left is rounding
    return wiring_table({row.node: max(row.wiring_ff, 0.0) for row in rows},
                        "wiring_measured.py")


def build_commit():
    """HEAD's short hash, marked where the layout's sources have local changes."""
    output = wiring.command_output
    commit = output(["git", "rev-parse", "--short=7", "HEAD"]) or "unknown"
    if output(["git", "status", "--porcelain", "--", "nilgiri", "blocks/dco"]):
        commit += " with local changes"
    return commit


def edited(path, out, drop, add):
    """A dco netlist with instances taken out and put in.

    drop holds names or name prefixes before a number (XC takes XC2 and
    XC4, not XCV3_0), add whole instance lines for the dco subcircuit.
    """
    lines = pathlib.Path(path).read_text().split("\n")
    pattern = re.compile(rf"^(?:{'|'.join(map(re.escape, drop))})\d* ") if drop else None
    kept = [line for line in lines if not (pattern and pattern.match(line))]
    if add:
        try:
            start = next(i for i, line in enumerate(kept) if line.startswith(".subckt dco "))
            end = next(i for i, line in enumerate(kept) if i > start and line.startswith(".ends"))
        except StopIteration:
            raise SizingError(f"{path}: no .subckt dco to add to") from None
        kept[end:end] = list(add)
    if not drop and not add:
        return pathlib.Path(path)
    pathlib.Path(out).write_text("\n".join(kept))
    return pathlib.Path(out)


# ------------------------------------------------------------------------
# Ring runs
# ------------------------------------------------------------------------
def ring_job(job):
    """Frequencies and currents of codes at one corner, in one session.

    With calibrate set the routine runs first, its code is timed at both
    ends of the VCTRL range, and at tt every fine code of it is measured.
    Returns the figures, the code found, the gains and the CPU time.
    """
    netlist_path, corner, codes, extra, folder, calibrated, kvco_codes = job
    start = time.process_time()
    folder = pathlib.Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    vdd = SETTINGS[corner]["vdd"]
    deck = oscillator.deck(header(corner, folder), netlist_path, vdd,
                           title=f"dco sizing run at {corner}", extra=extra)
    gains = {}
    with spice.Session(deck, folder) as session:
        ring = oscillator.Oscillator(session, vdd)
        found, missed = None, None
        if calibrated:
            try:
                result = calibrate(ring.measure, TARGET_MHZ)
            except CalibrationError as error:
                missed = str(error)
            else:
                found = (result.coarse, result.fine)
                kvco_codes = [found] + list(kvco_codes)
                if corner == "tt":
                    codes = list(codes) + [(found[0], fine) for fine in range(oscillator.CODES)]
        figures = {code: (ring.period(*code).mhz, ring.period(*code).idd_ua) for code in codes}
        for code in kvco_codes:
            ends = []
            for vctrl in VCTRL_ENDS:
                session.alter("vctrl", vctrl)
                ends.append(ring.period(*code, again=True).mhz)
            session.alter("vctrl", oscillator.VCTRL)
            gains[tuple(code)] = (ends[1] - ends[0]) / (VCTRL_ENDS[1] - VCTRL_ENDS[0])
        count = len(ring.periods) + 2 * len(kvco_codes)
    return {"corner": corner, "figures": figures, "found": found, "missed": missed,
            "gains": gains, "cpu_s": time.process_time() - start, "measurements": count}


def run_jobs(jobs, workers):
    with concurrent.futures.ProcessPoolExecutor(max_workers=workers) as pool:
        return list(pool.map(ring_job, jobs))


def cpu_per_measurement(results):
    count = sum(result["measurements"] for result in results)
    return sum(result["cpu_s"] for result in results) / max(count, 1)


# ------------------------------------------------------------------------
# Figures of a candidate
# ------------------------------------------------------------------------
def overlap(figures, coarse):
    f0 = figures[(coarse, 0)][0]
    step = f0 - figures[(coarse + 1, 0)][0]
    if step <= 0:
        raise SizingError(f"coarse step {coarse} to {coarse + 1} does not lower the frequency")
    return (f0 - figures[(coarse, TOP)][0]) / step


def evaluate(candidate, workers):
    """The refinement's figures: schematic ff_cold ends, ss_hot fast end and overlap, tt gain."""
    jobs = [candidate.job("ff_cold", [(0, 0), (TOP, TOP)], "schematic_ff", schematic=True),
            candidate.job("ss_hot", [(0, 0), (1, 0), (0, TOP)], "ss_hot"),
            candidate.job("ff_cold", [(TOP, TOP)], "ff_cold"),
            candidate.job("tt", [KVCO_CODE], "tt", kvco=[KVCO_CODE])]
    schematic, ss, ff, tt = run_jobs(jobs, workers)
    return {"schematic_fast": schematic["figures"][(0, 0)][0],
            "schematic_slow": schematic["figures"][(TOP, TOP)][0],
            "fast": ss["figures"][(0, 0)][0], "slow": ff["figures"][(TOP, TOP)][0],
            "overlap": overlap(ss["figures"], 0), "kvco": tt["gains"][KVCO_CODE],
            "cpu_s": cpu_per_measurement([schematic, ss, ff, tt])}


def refine(start, folder, workers, cores, log, stage_sizes=STAGE_SIZES, measured=None):
    """Unit, fine varactor and VCTRL varactor for the three refinement targets.

    The coarse unit puts the schematic's slowest code at ff_cold at
    SCHEMATIC_MHZ, so signoff's schematic rows keep a code at 200 MHz; the
    fine varactor follows the overlap at ss_hot and the VCTRL varactor the
    gain at tt.
    """
    unit_ff = mim_ff(start["coarse.mim"]["w"])
    varactor_w = start["fine.varactor"]["w"]
    control_w = start["control.varactor"]["w"]
    target_ps = 1e6 / SCHEMATIC_MHZ
    for iteration in range(1, ITERATIONS + 1):
        sizes = sizes_from(snap(mim_side(unit_ff), GRID["mim"]),
                           snap(varactor_w, GRID["varactor"]), snap(control_w, GRID["control"]))
        candidate = Candidate(sizes, pathlib.Path(folder) / f"pass{iteration}",
                              stage_sizes=stage_sizes, cores=cores, measured=measured)
        figures = evaluate(candidate, workers)
        log(f"pass {iteration}: unit {sizes['coarse.mim']['w']} um, varactor "
            f"{sizes['fine.varactor']['w']} um, control {sizes['control.varactor']['w']} um -> "
            f"schematic ff_cold slowest {figures['schematic_slow']:.1f} MHz, extracted ss_hot "
            f"fastest {figures['fast']:.1f} MHz, ff_cold slowest {figures['slow']:.1f} MHz, "
            f"ss_hot overlap at C = 0 {figures['overlap']:.3f}, tt KVCO {figures['kvco']:.2f} MHz/V")
        errors = {"slow": figures["schematic_slow"] - SCHEMATIC_MHZ,
                  "overlap": figures["overlap"] - OVERLAP_AIM, "kvco": figures["kvco"] - KVCO_MHZ_V}
        if all(abs(errors[name]) <= TOLERANCE[name] for name in errors):
            return sizes, figures

        # The range of the schematic at ff_cold is taken as proportional to
        # the unit, the fine range to the varactor and the gain to the
        # VCTRL varactor.
        fast_ps = 1e6 / figures["schematic_fast"]
        slow_ps = 1e6 / figures["schematic_slow"]
        if slow_ps <= fast_ps or figures["kvco"] <= 0:
            raise SizingError(f"pass {iteration}: the coarse range or the VCTRL gain has the "
                              "wrong sense")
        unit_ff *= (target_ps - fast_ps) / (slow_ps - fast_ps)
        varactor_w *= OVERLAP_AIM / figures["overlap"]
        control_w *= KVCO_MHZ_V / figures["kvco"]
    raise SizingError(f"no sizes within the tolerances after {ITERATIONS} passes")


# ------------------------------------------------------------------------
# Corner check
# ------------------------------------------------------------------------
def check(candidate, workers):
    """Margins, overlap over all coarse codes, coarse steps, fine steps and current."""
    every = [(c, f) for c in range(oscillator.CODES) for f in (0, TOP)]
    jobs = [candidate.job(corner, every, corner) for corner in CORNERS]
    jobs += [candidate.job(corner, [], f"{corner}_cal", calibrated=True) for corner in CORNERS]
    jobs += [candidate.job("ss_hot", [(0, 0)], "bankless", bankless=True),
             candidate.job("ff_cold", [(TOP, TOP)], "schematic_ff", schematic=True),
             candidate.job("ss_hot", [(0, 0)], "schematic_ss", schematic=True),
             candidate.job("ss_hot", [(0, 0)], "nominal_ss", wiring="nominal"),
             candidate.job("ss_cold", every, "ss_cold")]
    results = run_jobs(jobs, workers)
    report = {"gain": {}, "cpu_s": cpu_per_measurement(results)}
    sweeps, calibrations = results[:3] + results[10:], results[3:6]
    bankless, schematic_ff, schematic_ss, nominal = results[6:10]
    for result in sweeps:
        figures = result["figures"]
        overlaps = [overlap(figures, c) for c in range(TOP)]
        steps = [(figures[(c, 0)][0] - figures[(c + 1, 0)][0]) / figures[(c, 0)][0] * 100
                 for c in range(TOP)]
        report[result["corner"]] = {
            "fast": figures[(0, 0)][0], "slow": figures[(TOP, TOP)][0],
            "overlap": min(overlaps), "overlap_at": overlaps.index(min(overlaps)),
            "overlap_most": max(overlaps), "least_step_pct": min(steps),
            "least_step_at": steps.index(min(steps))}
    report["uncalibrated"] = {}
    for result in calibrations:
        found = result["found"]
        if found is None:
            report["uncalibrated"][result["corner"]] = result["missed"]
            continue
        report["gain"][result["corner"]] = (found, result["gains"][found])
        if result["corner"] == "tt":
            figures = result["figures"]
            steps = [(figures[(found[0], f)][0] - figures[(found[0], f + 1)][0])
                     / figures[(found[0], f)][0] * 100 for f in range(TOP)]
            report["found"] = {"code": found, "mhz": figures[found][0], "idd_ua": figures[found][1],
                               "largest_fine_pct": max(abs(step) for step in steps),
                               "least_fine_pct": min(steps)}
    report["bankless_ss_hot"] = bankless["figures"][(0, 0)][0]
    report["schematic_ff_slow"] = schematic_ff["figures"][(TOP, TOP)][0]
    report["schematic_ss_fast"] = schematic_ss["figures"][(0, 0)][0]
    report["nominal_ss_fast"] = nominal["figures"][(0, 0)][0]
    return report


def margins(report):
    return ((report["ss_hot"]["fast"] / TARGET_MHZ - 1) * 100,
            (1 - report["ff_cold"]["slow"] / TARGET_MHZ) * 100)


def misses(report):
    """The targets that a checked candidate misses, one line each."""
    margin_ss, margin_ff = margins(report)
    found = []
    if margin_ss < MARGIN * 100:
        found.append(f"fastest code at ss_hot {margin_ss:+.1f} % from 200 MHz, under +{MARGIN * 100:g} %")
    if margin_ff < MARGIN * 100:
        found.append(f"slowest code at ff_cold {-margin_ff:+.1f} % from 200 MHz, over -{MARGIN * 100:g} %")
    if report["nominal_ss_fast"] < NOMINAL_MHZ:
        found.append(f"fastest code at ss_hot with nominal wiring {report['nominal_ss_fast']:.1f} MHz, "
                     f"under {NOMINAL_MHZ:g} MHz")
    if report["ss_cold"]["overlap"] < CROSSING_LEAST:
        found.append(f"least fine range at ss_cold {report['ss_cold']['overlap']:.2f} coarse steps, "
                     f"under {CROSSING_LEAST}")
    if report["ss_hot"]["overlap"] < OVERLAP_LEAST:
        found.append(f"least fine range at ss_hot {report['ss_hot']['overlap']:.2f} coarse steps, "
                     f"under {OVERLAP_LEAST}")
    for corner in SETTINGS:
        if report[corner]["least_step_pct"] <= 0:
            found.append(f"coarse step {report[corner]['least_step_at']} does not lower the "
                         f"frequency at {corner}")
    for corner, reason in report["uncalibrated"].items():
        found.append(f"no code at {corner} reaches 200 MHz ({reason})")
    if "found" not in report:
        found.append("no code found at tt, so no current or fine step")
        return found
    if report["found"]["idd_ua"] > CURRENT_UA:
        found.append(f"supply current {report['found']['idd_ua']:.1f} uA at the code found at tt, "
                     f"over {CURRENT_UA:g} uA")
    if report["found"]["least_fine_pct"] <= 0:
        found.append("a fine step at the code found at tt does not lower the frequency")
    if report["schematic_ff_slow"] >= TARGET_MHZ:
        found.append(f"slowest code of the schematic at ff_cold {report['schematic_ff_slow']:.1f} MHz, "
                     "so signoff's schematic rows lose 200 MHz")
    if any(not 5 <= value <= 40 for _, value in report["gain"].values()):
        found.append("VCTRL gain outside 5 to 40 MHz/V")
    return found


def summary(model, candidate, report, measured_at="unknown"):
    hand = hand_slope_ps_per_ff(model["currents"])
    ss, ff, tt, cold = report["ss_hot"], report["ff_cold"], report["tt"], report["ss_cold"]
    plate = candidate.plate_factors
    margin_ss, margin_ff = margins(report)
    found = report.get("found", {"code": None, "mhz": math.nan, "idd_ua": math.nan,
                                 "largest_fine_pct": math.nan})
    values = ", ".join(f"{node} {value:.1f}" for node, value in sorted(candidate.node_wiring.items()))
    if candidate.measured:
        source = (f"top-level wiring of {values} fF measured on the build's dco layout "
                  f"(wiring_measured.py at {measured_at})")
    else:
        source = f"top-level wiring allowances of {values} fF (wiring.py)"
    gain = ", ".join(f"{corner} {value:.2f} at {code}" for corner, (code, value)
                     in report["gain"].items())
    return [
        f"Extracted cells with {source}; "
        f"the coarse plates' wiring to N and to AC ground scaled by "
        f"{plate['ss_hot'][0]:.3f} and {plate['ss_hot'][1]:.3f} at ss_hot and "
        f"{plate['ff_cold'][0]:.3f} and {plate['ff_cold'][1]:.3f} at ff_cold (coarse_unit.py), "
        f"other wiring by {candidate.factors['ss_hot']:.3f} and "
        f"{candidate.factors['ff_cold']:.3f} (wiring.py).",
        f"Stage bench at tt: td_nand = {model['nand'][0]:.1f} ps + {model['nand'][1]:.3f} ps/fF; "
        f"VDD / (2 Ieff) gives {hand:.3f} ps/fF.",
        f"ss_hot: C=0, F=0 at {ss['fast']:.1f} MHz, margin {margin_ss:+.1f} %; "
        f"ring without banks {report['bankless_ss_hot']:.1f} MHz; with nominal wiring "
        f"{report['nominal_ss_fast']:.1f} MHz.",
        f"ff_cold: C=31, F=31 at {ff['slow']:.1f} MHz, margin {margin_ff:+.1f} %; "
        f"schematic {report['schematic_ff_slow']:.1f} MHz.",
        f"tt: {tt['fast']:.1f} to {tt['slow']:.1f} MHz; schematic ss_hot fastest "
        f"{report['schematic_ss_fast']:.1f} MHz.",
        f"Fine range in coarse steps, least over the codes: tt {tt['overlap']:.2f} "
        f"(C = {tt['overlap_at']}), ss_hot {ss['overlap']:.2f} (C = {ss['overlap_at']}), "
        f"ff_cold {ff['overlap']:.2f} (C = {ff['overlap_at']}).",
        f"Least coarse step: tt {tt['least_step_pct']:.2f} %, ss_hot {ss['least_step_pct']:.2f} %, "
        f"ff_cold {ff['least_step_pct']:.2f} %.",
        f"ss_cold (ss, 1.14 V, -40 C, high capacitance): C=0, F=0 at {cold['fast']:.1f} MHz, "
        f"least fine range {cold['overlap']:.2f} (C = {cold['overlap_at']}), least coarse step "
        f"{cold['least_step_pct']:.2f} %.",
        f"Calibrated at tt to {found['code']}, {found['mhz']:.2f} MHz and {found['idd_ua']:.1f} uA; "
        f"largest fine step {found['largest_fine_pct']:.3f} %.",
        f"VCTRL gain from 0.4 V to 0.8 V at the calibrated codes, MHz/V: {gain}.",
        f"CPU time of one measurement on the extracted cells: {report['cpu_s']:.2f} s.",
    ] + [f"No code reaches 200 MHz at {corner}." for corner in report["uncalibrated"]]


# ------------------------------------------------------------------------
# Main
# ------------------------------------------------------------------------
def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--check", action="store_true", help="check the committed sizes only")
    parser.add_argument("--workers", type=int, default=min(6, os.cpu_count() or 1))
    parser.add_argument("--out", type=pathlib.Path, default=SIZES)
    parser.add_argument("--keep", type=pathlib.Path, help="folder to keep the candidates in")
    parser.add_argument("--nominal-wiring", action="store_true",
                        help="with --check, leave the wiring at nominal at every corner, as "
                             "signoff's extraction does")
    parser.add_argument("--measured-wiring", action="store_true",
                        help="take each ring node's top-level wiring from wiring_measured.py on "
                             "the build's dco layout (run make first) in place of the allowance")
    args = parser.parse_args(argv)
    if args.nominal_wiring and not args.check:
        parser.error("--nominal-wiring goes with --check")

    with tempfile.TemporaryDirectory(prefix="size_") as scratch:
        # absolute, because ngspice runs inside the folder
        folder = (args.keep or pathlib.Path(scratch)).resolve()
        folder.mkdir(parents=True, exist_ok=True)
        measured, measured_at = None, None
        if args.measured_wiring:
            measured_at = build_commit()
            measured = measured_wiring(folder / "measured", cores=2)
            print("measured top-level wiring, fF: "
                  + ", ".join(f"{node} {value:.2f}" for node, value in measured.items()))
        model = stage_delays(folder)
        committed = bank_schematics.load_sizes(SIZES)
        if args.check:
            sizes = committed
        else:
            sizes, figures = refine(committed, folder, args.workers, 2, print, measured=measured)
        candidate = Candidate(sizes, pathlib.Path(folder) / "check", cores=2,
                              nominal=args.nominal_wiring, measured=measured)
        report = check(candidate, args.workers)

    lines = summary(model, candidate, report, measured_at)
    for line in lines:
        print(line)
    failed = misses(report)
    for line in failed:
        print(f"size.py: {line}", file=sys.stderr)
    if not args.check:
        note = [f"Generated by {SCRIPT}; do not edit."] + lines
        note += [f"Missed: {line}." for line in failed]
        write_sizes(args.out, sizes, note)
        print(f"wrote {args.out}")
    return 1 if failed else 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (SizingError, stage_run.RunError, spice.SpiceError, CalibrationError,
            bank_schematics.SizeError, stages.LayoutError, extracted.ExtractError,
            wiring.WiringError, OSError) as error:
        print(f"size.py: {error}", file=sys.stderr)
        sys.exit(1)
