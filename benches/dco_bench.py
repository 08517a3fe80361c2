#!/usr/bin/env python3
# ------------------------------------------------------------------------
# dco_bench.py  command benches of the oscillator: cal, fine, coarse, overlap
# ------------------------------------------------------------------------
"""Run by signoff once for each corner and sample, as

    python3 benches/dco_bench.py cal|fine|coarse|overlap
    python3 benches/dco_bench.py calrc|agree --build DIR --routes FILE --schematic FILE

with SIGNOFF_HEADER, SIGNOFF_NETLIST, SIGNOFF_VDD and SIGNOFF_DIR set.
Figures are printed as 'name = value'.

calrc runs the calibration on the R+C stand-in (blocks/dco/standin.py):
signoff's flat extraction with the stages and coarse banks put back as
signoff extracts them from the layouts of this build, in the run's own
folder, and each ring route as one resistor from FILE. At a corner of high
resistance it also prints the fastest code with the resistors at the kit's
high variant. agree measures the fastest code on the flat extraction, on
the stand-in with C-only cells and on the stand-in with R and C cells whose
resistors are scaled to a thousandth, all without route resistors
(tests/test_standin_agreement.py).
"""

import argparse
import os
import pathlib
import subprocess
import sys
import time

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "blocks" / "dco"))

import oscillator  # noqa: E402
import routes  # noqa: E402
import standin  # noqa: E402
from calibrate import CalibrationError, calibrate  # noqa: E402
from nilgiri import spice  # noqa: E402

TOP = oscillator.CODES - 1


class BenchError(RuntimeError):
    pass


# ------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------
def max_fine_step_pct(frequencies):
    """Largest change of one fine step, in % of the lower code's frequency."""
    if len(frequencies) != oscillator.CODES:
        raise BenchError(f"{len(frequencies)} fine codes, not {oscillator.CODES}")
    return max(abs(low - high) / low * 100 for low, high in zip(frequencies, frequencies[1:]))


def min_coarse_step_pct(frequencies):
    """Smallest drop of one coarse step, in %; a rise is negative."""
    if len(frequencies) != oscillator.CODES:
        raise BenchError(f"{len(frequencies)} coarse codes, not {oscillator.CODES}")
    return min((low - high) / low * 100 for low, high in zip(frequencies, frequencies[1:]))


def min_overlap(at_fine0, at_fine31):
    """Smallest fine range over the next coarse step, over the coarse codes."""
    if len(at_fine0) != oscillator.CODES or len(at_fine31) != oscillator.CODES:
        raise BenchError("the overlap needs both end fine codes at every coarse code")
    ratios = []
    for coarse in range(TOP):
        step = at_fine0[coarse] - at_fine0[coarse + 1]
        if step <= 0:
            raise BenchError(f"coarse step {coarse} to {coarse + 1} does not lower the frequency "
                             f"({at_fine0[coarse]:.3f} to {at_fine0[coarse + 1]:.3f} MHz), "
                             f"so the fine range has no step to span")
        ratios.append((at_fine0[coarse] - at_fine31[coarse]) / step)
    return min(ratios)


# ------------------------------------------------------------------------
# Benches
# ------------------------------------------------------------------------
def cal(ring):
    result = calibrate(ring.measure, oscillator.TARGET)
    found = ring.period(result.coarse, result.fine)
    # the routine has timed both end codes, so these cost no simulation
    return {"error_pct": result.error_pct, "idd_ua": found.idd_ua, "mhz": result.mhz,
            "coarse": result.coarse, "fine": result.fine, "codes": result.count,
            "at_end": int(result.at_end), "fast_mhz": ring.measure(0, 0),
            "slow_mhz": ring.measure(TOP, TOP)}


def fine(ring):
    result = calibrate(ring.measure, oscillator.TARGET)
    frequencies = [ring.measure(result.coarse, code) for code in range(oscillator.CODES)]
    steps = [(low - high) / low * 100 for low, high in zip(frequencies, frequencies[1:])]
    largest = max(steps, key=abs)
    return {"max_step_pct": max_fine_step_pct(frequencies), "worst_step_from": steps.index(largest),
            "least_step_pct": min(steps), "mean_step_pct": sum(steps) / len(steps),
            "coarse": result.coarse, "fine": result.fine, "mhz": result.mhz}


def coarse(ring):
    frequencies = [ring.measure(code, 0) for code in range(oscillator.CODES)]
    return {"min_step_pct": min_coarse_step_pct(frequencies), "fastest_mhz": frequencies[0],
            "slowest_mhz": frequencies[-1]}


def overlap(ring):
    # end codes first, so every window is guessed from them
    for code in ((0, 0), (TOP, 0), (0, TOP), (TOP, TOP)):
        ring.measure(*code)
    at_fine0 = [ring.measure(code, 0) for code in range(oscillator.CODES)]
    at_fine31 = [ring.measure(code, TOP) for code in range(oscillator.CODES)]
    return {"min_ratio": min_overlap(at_fine0, at_fine31), "end_fast_mhz": at_fine0[0],
            "end_slow_mhz": at_fine31[TOP]}


def calrc(ring):
    return cal(ring)


BENCHES = {"cal": cal, "fine": fine, "coarse": coarse, "overlap": overlap, "calrc": calrc}
STANDIN = ("calrc", "agree")
RING = ("n1", "n2", "n3", "n4", "n5")
EXTRACT_S = 600
SMALL_R = 0.001


def environment(name):
    value = os.environ.get(name, "").strip()
    if not value:
        raise BenchError(f"{name} is not set; the bench is run by signoff")
    return value


def extract_cells(args, folder, parasitics):
    """The stages and coarse bank as signoff extracts them for this run, in folder."""
    command = [os.environ.get("SIGNOFF", "signoff"), "extract", args.config,
               "-D", f"build={args.build}", "-D", f"stagepex={parasitics}",
               "--out", str(folder / "signoff"), "--to", str(folder), *standin.REPLACED]
    try:
        result = subprocess.run(command, capture_output=True, text=True, timeout=EXTRACT_S)
    except (OSError, subprocess.TimeoutExpired) as error:
        raise BenchError(f"signoff extract of the stand-in's cells did not run: {error}") from None
    paths = {name: folder / f"{name}.spice" for name in standin.REPLACED}
    missing = [name for name, path in paths.items() if not path.is_file()]
    if result.returncode != 0 or missing:
        raise BenchError(f"signoff extract of {', '.join(missing) or 'the cells'} failed "
                         f"(exit {result.returncode}): {(result.stdout + result.stderr)[-400:]}")
    return paths


def route_ohms(args, variant):
    drawn = routes.read(args.routes, [node.upper() for node in RING])
    sheet = routes.resistances(args.tech, variant)
    return {node.lower(): routes.route_ohm(*figures, sheet) for node, figures in drawn.items()}


def stand_in(netlist, cells, out, args, routes_variant="nominal"):
    """Write the stand-in of netlist to out; returns its report."""
    resistance = route_ohms(args, routes_variant) if routes_variant else None
    text, report = standin.from_files(netlist, cells, args.schematic, resistance)
    pathlib.Path(out).write_text(text)
    return report


def fastest(header, netlist, vdd, folder, title, solver="sparse"):
    """MHz of code (0, 0) of one netlist in a session of its own."""
    folder.mkdir(parents=True, exist_ok=True)
    active = folder / "netlist.spice"
    oscillator.active_copy(netlist, active, join=not oscillator.mismatch_on(header))
    deck = oscillator.deck(header, active, vdd, title=title, solver=solver)
    with spice.Session(deck, folder) as session:
        return oscillator.Oscillator(session, vdd).measure(0, 0)


def high_r(header, netlist, cells, vdd, folder, args):
    """The fastest code with the stand-in's resistors at the kit's high variant.

    signoff extracts the cells at the nominal variant at every corner. The
    stages' resistors are scaled by the least ratio of a diffusion contact
    (most of a stage's resistance lies in its contacts) and the routes are
    counted at the high variant, which bounds the corner's cost from below.
    """
    path = folder / "standin_high_r.spice"
    stand_in(netlist, cells, path, args, routes_variant="high")
    ratio = routes.contact_ratio(args.tech, "high")
    text = standin.scaled(path.read_text(), ("nand_stage_rc", "tg_stage_rc"), ratio)
    path.write_text(text)
    return fastest(header, path, vdd, folder / "high_r", "dco calrc bench, high R"), ratio


def agree(header, netlist, vdd, folder, args):
    """The fastest code of the flat netlist, of the stand-in with C-only cells, and of
    the stand-in with R and C cells whose resistors are shorted down to a thousandth."""
    c_only = extract_cells(args, folder / "cells_c", "c")
    with_r = extract_cells(args, folder / "cells_rc", "rc")
    stand_in(netlist, c_only, folder / "standin_c.spice", args, routes_variant=None)
    stand_in(netlist, with_r, folder / "standin_rc.spice", args, routes_variant=None)
    small = folder / "standin_small_r.spice"
    small.write_text(standin.scaled((folder / "standin_rc.spice").read_text(),
                                    tuple(f"{name}_rc" for name in standin.REPLACED), SMALL_R))
    flat = fastest(header, netlist, vdd, folder / "flat", "dco agree bench, flat")
    mine = fastest(header, folder / "standin_c.spice", vdd, folder / "standin_c",
                   "dco agree bench, stand-in, cells C only")
    shorted = fastest(header, small, vdd, folder / "standin_small_r",
                      "dco agree bench, stand-in, cells R and C, resistors shorted")
    return {"flat_mhz": flat, "standin_mhz": mine, "diff_pct": (mine / flat - 1) * 100,
            "small_r_mhz": shorted, "small_r_diff_pct": (shorted / mine - 1) * 100}


def parse(argv):
    parser = argparse.ArgumentParser(prog="dco_bench.py", description=__doc__.splitlines()[0])
    parser.add_argument("bench", choices=list(BENCHES) + ["agree"])
    parser.add_argument("--config", default="signoff/dco.toml")
    parser.add_argument("--build", help="the configuration's build folder ($build)")
    parser.add_argument("--stagepex", default="rc", choices=("c", "rc"),
                        help="how the configuration extracts the stages and coarse bank")
    parser.add_argument("--routes", help="ring routes written by dco_layout.py")
    parser.add_argument("--schematic", help="the dco's schematic netlist")
    parser.add_argument("--tech", help="the kit's Magic technology file (default: under PDK_ROOT)")
    args = parser.parse_args(argv)
    if args.bench in STANDIN:
        missing = [f"--{key}" for key in ("build", "routes", "schematic")
                   if not getattr(args, key)]
        if missing:
            parser.error(f"{args.bench} needs {' '.join(missing)}")
        if not args.tech:
            root = os.environ.get("PDK_ROOT", "").strip()
            if not root:
                parser.error("PDK_ROOT is not set and --tech is not given")
            args.tech = str(pathlib.Path(root) / "sky130A/libs.tech/magic/sky130A.tech")
    return args


def main(argv=None):
    try:
        args = parse(sys.argv[1:] if argv is None else argv)
    except SystemExit as stop:
        return stop.code if isinstance(stop.code, int) else 2
    name = args.bench
    lines = []
    try:
        header = environment("SIGNOFF_HEADER")
        netlist = environment("SIGNOFF_NETLIST")
        vdd = float(environment("SIGNOFF_VDD"))
        folder = pathlib.Path(environment("SIGNOFF_DIR")) / f"{name}_session"
        folder.mkdir(parents=True, exist_ok=True)
        start = time.process_time()
        if name == "agree":
            figures = agree(header, netlist, vdd, folder, args)
            end = time.process_time()
            for figure, value in figures.items():
                print(f"{figure} = {value:.6g}")
            print(f"cpu_s = {end - start:.3f}")
            return 0
        extra = {}
        if name in STANDIN:
            flat = netlist
            cells = extract_cells(args, folder / "cells", args.stagepex)
            report = stand_in(flat, cells, folder / "standin.spice", args)
            lines = standin.describe(report)
            netlist = folder / "standin.spice"
            if os.environ.get("SIGNOFF_RES", "").strip() == "high":
                extra["fast_high_r_mhz"], extra["high_r_ratio"] = high_r(
                    header, flat, cells, vdd, folder, args)
        active = folder / "netlist.spice"
        idle, joined = oscillator.active_copy(netlist, active,
                                              join=not oscillator.mismatch_on(header))
        deck = oscillator.deck(header, active, vdd, title=f"dco {name} bench",
                               solver="sparse" if name in STANDIN else "klu")
        with spice.Session(deck, folder) as session:
            loaded = time.process_time()
            ring = oscillator.Oscillator(session, vdd)
            figures = BENCHES[name](ring)
            count = len(ring.periods)
            retries = ring.retries
        end = time.process_time()
    except (BenchError, CalibrationError, oscillator.MeasureError, spice.SpiceError,
            standin.StandinError, routes.RouteResistanceError, OSError, ValueError) as error:
        print(f"dco_bench.py {name}: {error}", file=sys.stderr)
        return 1

    figures.update(extra)
    for line in lines:
        print(f"* {line}")
    for figure, value in figures.items():
        print(f"{figure} = {value:.6g}" if isinstance(value, float) else f"{figure} = {value}")
    print(f"idle_devices = {idle}")
    print(f"joined_devices = {joined}")
    print(f"measured_codes = {count}")
    print(f"window_retries = {retries}")
    print(f"load_cpu_s = {loaded - start:.3f}")
    print(f"cpu_s_per_code = {(end - loaded) / count:.4f}")
    print(f"cpu_s = {end - start:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
