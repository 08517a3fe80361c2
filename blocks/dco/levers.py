#!/usr/bin/env python3
# ------------------------------------------------------------------------
# levers.py  sizing levers tried on the extracted oscillator
# ------------------------------------------------------------------------
"""Runs each lever of the sizing study on extracted cells and prints a table.

    python3 blocks/dco/levers.py [--only NAME ...] [--workers N]

Every lever is a candidate of size.py: the cells are built by the
generators, extracted by signoff and joined at the top level with the
wiring allowance of wiring.py, scaled at the extreme corners.
"""

import argparse
import os
import pathlib
import sys
import tempfile
import time

HERE = pathlib.Path(__file__).resolve().parent
sys.path.insert(0, str(HERE))

import size  # noqa: E402
import stage_run  # noqa: E402

TOP = size.TOP
CODES = {"tt": [(0, 0), (TOP, TOP), (16, 16)], "ss_hot": [(0, 0), (1, 0), (0, TOP)],
         "ff_cold": [(TOP, TOP)]}

# Sizes before this study, and the base MIM that went with them
BEFORE = {"unit": 2.3, "switch": 0.42, "varactor": 2.0, "control": 11.76}
BASE_MIM = "sky130_fd_pr__cap_mim_m3_1 W=1.38 L=1.38 MF=1 m=1"
BANK = "C[4] C[3] C[2] C[1] C[0] VSS coarse_bank"

# name, what changes, sizes, finger multiple of the stages, dropped, added
LEVERS = [
    ("before", "sizes before this study, base MIMs on N1, N3, N5", {}, 1, (),
     [f"XCB{node} N{node} VSS {BASE_MIM}" for node in (1, 3, 5)]),
    ("no_base", "base MIMs removed", {}, 1, (), []),
    ("unit_2p0", "coarse unit 2.0 um", {"unit": 2.0}, 1, (), []),
    ("switch_0p84", "coarse switch 0.84 um", {"switch": 0.84}, 1, (), []),
    ("one_bank_n4", "one coarse bank on N4, unit 4.1 um, switch 1.68 um",
     {"unit": 4.1, "switch": 1.68}, 1, ("XC2",), []),
    ("one_bank_n2", "one coarse bank on N2, unit 4.1 um, switch 1.68 um",
     {"unit": 4.1, "switch": 1.68}, 1, ("XC4",), []),
    ("five_banks", "a coarse bank on every node, unit 1.5 um", {"unit": 1.5}, 1, (),
     [f"XC{node} N{node} {BANK}" for node in (1, 3, 5)]),
    ("stages_1p5", "stages 1.5 times, unit 2.8 um, varactor 2.8 um",
     {"unit": 2.8, "varactor": 2.8}, 1.5, (), []),
    ("stages_2", "stages 2 times, unit 3.32 um, varactor 4.0 um",
     {"unit": 3.32, "varactor": 4.0}, 2, (), []),
]

# Finger counts of the stage multiples; the finger stays 1.96 um
FINGER = 1.96
MULTIPLES = {
    1:   stage_run.FINGERS,
    1.5: {"nand.pmos_a": 3, "nand.pmos_b": (0.42, 1), "nand.nmos_a": 4, "nand.nmos_b": 4,
          "tg.pmos_inv": 3, "tg.nmos_inv": 2, "tg.pmos_pass": 3, "tg.nmos_pass": 3},
    2:   {name: plan if isinstance(plan, tuple) else 2 * plan
          for name, plan in stage_run.FINGERS.items()},
}


# Arrangements of the stages' own fingers, each refined to the sizing's
# targets: pmos_a, nmos_a, nmos_b of the NAND, then pmos_inv, nmos_inv,
# pmos_pass, nmos_pass of the TG.
ARRANGEMENTS = [
    ("kept", (3, 4, 4, 3, 2, 3, 3)),
    ("stage_run", (2, 3, 3, 2, 1, 2, 2)),
    ("small_pass", (3, 4, 4, 3, 2, 2, 2)),
    ("large_small_pass", (4, 5, 5, 4, 2, 2, 2)),
]
ARRANGED = ("nand.pmos_a", "nand.nmos_a", "nand.nmos_b", "tg.pmos_inv", "tg.nmos_inv",
            "tg.pmos_pass", "tg.nmos_pass")


def arrangement_file(name, counts, folder):
    lines = [f"{device} = {{w = {round(FINGER * count, 6):g}, l = 0.35, nf = {count}}}"
             for device, count in zip(ARRANGED, counts)]
    lines.append("nand.pmos_b = {w = 0.42, l = 0.35, nf = 1}")
    path = pathlib.Path(folder) / f"arrangement_{name}.toml"
    path.write_text("\n".join(lines) + "\n")
    return path


def refine_arrangements(folder, workers):
    """Each arrangement refined from the committed sizes; one line each."""
    start = size.bank_schematics.load_sizes(size.SIZES)
    for name, counts in ARRANGEMENTS:
        stages = arrangement_file(name, counts, folder)
        sizes, figures = size.refine(start, pathlib.Path(folder) / name, workers, 2,
                                     lambda line: None, stage_sizes=stages)
        print(f"{name:17} {'/'.join(map(str, counts)):14} unit {sizes['coarse.mim']['w']:5.2f} "
              f"varactor {sizes['fine.varactor']['w']:5.2f} control "
              f"{sizes['control.varactor']['w']:6.2f}: ss_hot fast {figures['fast']:6.1f} MHz, "
              f"ff_cold slow {figures['slow']:6.1f} MHz, schematic {figures['schematic_slow']:6.1f} "
              f"MHz", flush=True)


def stage_file(multiple, folder):
    lines = []
    for name, plan in MULTIPLES[multiple].items():
        width, fingers = plan if isinstance(plan, tuple) else (round(FINGER * plan, 6), plan)
        lines.append(f"{name} = {{w = {width:g}, l = 0.35, nf = {fingers}}}")
    path = pathlib.Path(folder) / f"stages_{multiple:g}.toml"
    path.write_text("\n".join(lines) + "\n")
    return path


def lever_sizes(changes):
    values = dict(BEFORE, **changes)
    sizes = size.sizes_from(values["unit"], values["varactor"], values["control"])
    sizes["coarse.switch"]["w"] = values["switch"]
    return sizes


def run(lever, folder, workers):
    name, _, changes, multiple, drop, add = lever
    start = time.time()
    candidate = size.Candidate(lever_sizes(changes), pathlib.Path(folder) / name,
                               stage_sizes=stage_file(multiple, folder), cores=2,
                               drop=drop, add=add)
    jobs = [candidate.job(corner, codes, corner) for corner, codes in CODES.items()]
    results = {result["corner"]: result for result in size.run_jobs(jobs, workers)}
    tt, ss, ff = (results[corner]["figures"] for corner in ("tt", "ss_hot", "ff_cold"))
    fast, slow = ss[(0, 0)][0], ff[(TOP, TOP)][0]
    return {"fast": fast, "slow": slow, "margin_ss": (fast / size.TARGET_MHZ - 1) * 100,
            "margin_ff": (1 - slow / size.TARGET_MHZ) * 100,
            "step_ss": (1 - ss[(1, 0)][0] / fast) * 100,
            "overlap_ss": (fast - ss[(0, TOP)][0]) / (fast - ss[(1, 0)][0]),
            "tt_fast": tt[(0, 0)][0], "tt_slow": tt[(TOP, TOP)][0], "idd": tt[(16, 16)][1],
            "cpu_s": size.cpu_per_measurement(list(results.values())),
            "wall_s": time.time() - start}


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--only", nargs="*", help="levers to run (default: all)")
    parser.add_argument("--workers", type=int, default=min(3, os.cpu_count() or 1))
    parser.add_argument("--keep", type=pathlib.Path, help="folder to keep the candidates in")
    parser.add_argument("--arrangements", action="store_true",
                        help="refine each arrangement of the stage fingers instead")
    args = parser.parse_args(argv)
    if args.arrangements:
        with tempfile.TemporaryDirectory(prefix="levers_") as scratch:
            folder = args.keep or pathlib.Path(scratch)
            folder.mkdir(parents=True, exist_ok=True)
            refine_arrangements(folder, args.workers)
        return 0
    chosen = [lever for lever in LEVERS if not args.only or lever[0] in args.only]
    unknown = set(args.only or ()) - {lever[0] for lever in LEVERS}
    if unknown:
        print(f"levers.py: unknown lever {', '.join(sorted(unknown))}", file=sys.stderr)
        return 1

    print(f"{'lever':14} {'ss_hot fast':>12} {'ff_cold slow':>13} {'ss step':>8} "
          f"{'ss fine':>8} {'tt range':>15} {'I(16,16)':>9} {'cpu/meas':>9}")
    with tempfile.TemporaryDirectory(prefix="levers_") as scratch:
        folder = args.keep or pathlib.Path(scratch)
        folder.mkdir(parents=True, exist_ok=True)
        for lever in chosen:
            found = run(lever, folder, args.workers)
            print(f"{lever[0]:14} {found['fast']:6.1f} {found['margin_ss']:+5.1f}% "
                  f"{found['slow']:6.1f} {found['margin_ff']:+5.1f}% {found['step_ss']:7.2f}% "
                  f"{found['overlap_ss']:8.2f} {found['tt_fast']:7.1f}/{found['tt_slow']:5.1f} "
                  f"{found['idd']:7.1f}uA {found['cpu_s']:8.2f}s", flush=True)
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (size.SizingError, size.extracted.ExtractError, size.wiring.WiringError,
            size.spice.SpiceError, OSError) as error:
        print(f"levers.py: {error}", file=sys.stderr)
        sys.exit(1)
