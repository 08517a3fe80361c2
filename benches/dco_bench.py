#!/usr/bin/env python3
# ------------------------------------------------------------------------
# dco_bench.py  command benches of the oscillator: cal, fine, coarse, overlap
# ------------------------------------------------------------------------
"""Run by signoff once for each corner and sample, as

    python3 benches/dco_bench.py cal|fine|coarse|overlap

with SIGNOFF_HEADER, SIGNOFF_NETLIST, SIGNOFF_VDD and SIGNOFF_DIR set.
Figures are printed as 'name = value'.
"""

import os
import pathlib
import sys
import time

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "blocks" / "dco"))

import oscillator  # noqa: E402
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


BENCHES = {"cal": cal, "fine": fine, "coarse": coarse, "overlap": overlap}


def environment(name):
    value = os.environ.get(name, "").strip()
    if not value:
        raise BenchError(f"{name} is not set; the bench is run by signoff")
    return value


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 1 or argv[0] not in BENCHES:
        print(f"usage: dco_bench.py {'|'.join(BENCHES)}", file=sys.stderr)
        return 2
    name = argv[0]
    try:
        header = environment("SIGNOFF_HEADER")
        netlist = environment("SIGNOFF_NETLIST")
        vdd = float(environment("SIGNOFF_VDD"))
        folder = pathlib.Path(environment("SIGNOFF_DIR")) / f"{name}_session"
        folder.mkdir(parents=True, exist_ok=True)
        active = folder / "netlist.spice"
        idle = oscillator.without_idle(netlist, active)
        deck = oscillator.deck(header, active, vdd, title=f"dco {name} bench")
        start = time.process_time()
        with spice.Session(deck, folder) as session:
            loaded = time.process_time()
            ring = oscillator.Oscillator(session, vdd)
            figures = BENCHES[name](ring)
            count = len(ring.periods)
            retries = ring.retries
        end = time.process_time()
    except (BenchError, CalibrationError, oscillator.MeasureError, spice.SpiceError,
            OSError, ValueError) as error:
        print(f"dco_bench.py {name}: {error}", file=sys.stderr)
        return 1

    for figure, value in figures.items():
        print(f"{figure} = {value:.6g}" if isinstance(value, float) else f"{figure} = {value}")
    print(f"idle_devices = {idle}")
    print(f"measured_codes = {count}")
    print(f"window_retries = {retries}")
    print(f"load_cpu_s = {loaded - start:.3f}")
    print(f"cpu_s_per_code = {(end - loaded) / count:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
