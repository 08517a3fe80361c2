#!/usr/bin/env python3
# ------------------------------------------------------------------------
# dco_bench.py  command benches of the oscillator: cal, fine, coarse, overlap
# ------------------------------------------------------------------------
"""Run by signoff once for each corner and sample, as

    python3 benches/dco_bench.py cal|fine|coarse|overlap
    python3 benches/dco_bench.py calrc|agree --cells DIR --routes FILE --schematic FILE

with SIGNOFF_HEADER, SIGNOFF_NETLIST, SIGNOFF_VDD and SIGNOFF_DIR set.
Figures are printed as 'name = value'.

calrc runs the calibration on the R+C stand-in (blocks/dco/standin.py):
signoff's flat extraction with the stages and coarse banks put back as the
extractions in DIR and each ring route as one resistor from FILE. agree
measures the fastest code on the flat extraction and on the stand-in
without the route resistors; with the cells in DIR extracted C only, the
two must agree (tests/test_standin_agreement.py).
"""

import argparse
import os
import pathlib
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
    return {"error_pct": result.error_pct, "idd_ua": found.idd_ua, "mhz": result.mhz,
            "coarse": result.coarse, "fine": result.fine, "codes": result.count,
            "at_end": int(result.at_end)}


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
    figures = cal(ring)
    figures["fast_mhz"] = ring.measure(0, 0)
    return figures


BENCHES = {"cal": cal, "fine": fine, "coarse": coarse, "overlap": overlap, "calrc": calrc}
STANDIN = ("calrc", "agree")
RING = ("n1", "n2", "n3", "n4", "n5")


def environment(name):
    value = os.environ.get(name, "").strip()
    if not value:
        raise BenchError(f"{name} is not set; the bench is run by signoff")
    return value


def stand_in(netlist, out, args, with_routes=True):
    """Write the stand-in of netlist to out; returns its describe() lines."""
    cells = pathlib.Path(args.cells)
    resistance = None
    if with_routes:
        drawn = routes.read(args.routes, [node.upper() for node in RING])
        sheet = routes.resistances(args.tech, "nominal")
        resistance = {node.lower(): routes.route_ohm(*figures, sheet)
                      for node, figures in drawn.items()}
    text, report = standin.from_files(netlist, {name: cells / f"{name}.spice"
                                                for name in standin.REPLACED},
                                      args.schematic, resistance)
    pathlib.Path(out).write_text(text)
    return report


def fastest(header, netlist, vdd, folder, title, solver):
    """MHz of code (0, 0) of one netlist in a session of its own."""
    folder.mkdir(parents=True, exist_ok=True)
    active = folder / "netlist.spice"
    oscillator.without_idle(netlist, active)
    deck = oscillator.deck(header, active, vdd, title=title, solver=solver)
    with spice.Session(deck, folder) as session:
        return oscillator.Oscillator(session, vdd).measure(0, 0)


def agree(header, netlist, vdd, folder, args):
    standin_path = folder / "standin.spice"
    stand_in(netlist, standin_path, args, with_routes=False)
    flat = fastest(header, netlist, vdd, folder / "flat", "dco agree bench, flat", "sparse")
    mine = fastest(header, standin_path, vdd, folder / "standin", "dco agree bench, stand-in",
                   "sparse")
    return {"flat_mhz": flat, "standin_mhz": mine, "diff_pct": (mine / flat - 1) * 100}


def parse(argv):
    parser = argparse.ArgumentParser(prog="dco_bench.py", description=__doc__.splitlines()[0])
    parser.add_argument("bench", choices=list(BENCHES) + ["agree"])
    parser.add_argument("--cells", help="folder of the stages' and coarse bank's extractions")
    parser.add_argument("--routes", help="ring routes written by dco_layout.py")
    parser.add_argument("--schematic", help="the dco's schematic netlist")
    parser.add_argument("--tech", help="the kit's Magic technology file (default: under PDK_ROOT)")
    args = parser.parse_args(argv)
    if args.bench in STANDIN:
        missing = [f"--{key}" for key in ("cells", "routes", "schematic")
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
    args = parse(sys.argv[1:] if argv is None else argv)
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
        if name in STANDIN:
            report = stand_in(netlist, folder / "standin.spice", args)
            lines = standin.describe(report)
            netlist = folder / "standin.spice"
        active = folder / "netlist.spice"
        idle = oscillator.without_idle(netlist, active)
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

    for line in lines:
        print(f"* {line}")
    for figure, value in figures.items():
        print(f"{figure} = {value:.6g}" if isinstance(value, float) else f"{figure} = {value}")
    print(f"idle_devices = {idle}")
    print(f"measured_codes = {count}")
    print(f"window_retries = {retries}")
    print(f"load_cpu_s = {loaded - start:.3f}")
    print(f"cpu_s_per_code = {(end - loaded) / count:.4f}")
    print(f"cpu_s = {end - start:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
