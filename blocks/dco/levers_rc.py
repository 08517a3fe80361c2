#!/usr/bin/env python3
# ------------------------------------------------------------------------
# levers_rc.py  fast-end levers run on the R+C stand-in
# ------------------------------------------------------------------------
"""Builds each lever's candidate whole and measures it on the R+C stand-in.

    python3 blocks/dco/levers_rc.py --headers DIR [--only NAME ...] [--workers N]

A candidate is the committed design with the lever's sizes: its cells and
the dco layout are drawn by the generators into build/levers_rc/NAME,
signoff extracts the dco flat (C only) and the stages and coarse bank with
R and C, and standin.py joins them with the ring routes' resistors. The
figures are those of the targets of the sizing: the fastest code on the
stand-in at ss_hot and at the slow, cold crossing, the schematic's slowest
code at ff_cold, the fine range at C=0 at ss_hot, and the supply current
at the code that the calibration finds at tt on the flat extraction.

DIR holds the model headers that signoff writes for its runs, one a
corner: tt.spice, ss_hot.spice, ff_cold.spice and ss_cold.spice (ss, -40 C,
1.14 V, high R and C).
"""

import argparse
import concurrent.futures
import pathlib
import sys
import time
import tomllib

import klayout.db as kdb

HERE = pathlib.Path(__file__).resolve().parent
ROOT = HERE.parents[1]
for folder in (ROOT, HERE):
    if str(folder) not in sys.path:
        sys.path.insert(0, str(folder))

import calibrate  # noqa: E402
import dco_layout  # noqa: E402
import extracted  # noqa: E402
import oscillator  # noqa: E402
import routes  # noqa: E402
import standin  # noqa: E402
import wiring  # noqa: E402
from nilgiri import spice  # noqa: E402

TOP = oscillator.CODES - 1
SIZES = HERE / "sizes.toml"
STAGE_SIZES = HERE / "stage_sizes.toml"
CORNERS = {"tt": 1.2, "ss_hot": 1.14, "ff_cold": 1.26, "ss_cold": 1.14}
RING = ("N1", "N2", "N3", "N4", "N5")

# name, what changes, {sizes entry: {key: value}}, {stage entry: {key: value}},
# and optionally an edit of the stand-in's resistors: (subcircuits, net or
# None for every net, factor). An edit bounds what a layout change could
# give; it draws nothing.
# finger counts and finger width of the stage devices at commit 5aaf661,
# which the levers of that run scaled
STAGES = {"nand.pmos_a": 3, "nand.nmos_a": 4, "nand.nmos_b": 4,
          "tg.pmos_inv": 3, "tg.nmos_inv": 2, "tg.pmos_pass": 3, "tg.nmos_pass": 3}
FINGER = 1.96
GRID = 0.005


def wider(factor, names=STAGES):
    """Stage devices' fingers times factor on the 5 nm grid, finger counts kept."""
    finger = round(FINGER * factor / GRID) * GRID
    return {name: {"w": round(finger * STAGES[name], 4)} for name in names}


def drive(nand, tg, counts=None):
    """Every stage device drawn in fingers of nand or tg um; counts overrides finger counts."""
    counts = {**STAGES, **(counts or {})}
    return {name: {"w": round(round((nand if name.startswith("nand") else tg) / GRID) * GRID
                              * count, 4), "nf": count}
            for name, count in counts.items()}


EN_DOUBLE = {"nand.nmos_b": 8}
PASS_TWO = {"tg.pmos_pass": 2, "tg.nmos_pass": 2}

LEVERS = [
    ("committed", "the committed sizes", {}, {}),

    # stage balance, on the sizes of commit 0cbe54e
    ("tg_3p0_nand_2p1", "TG fingers 3.0 um, NAND fingers 2.1 um", {}, drive(2.1, 3.0)),
    ("tg_2p75_nand_2p25", "TG fingers 2.75 um, NAND fingers 2.25 um", {}, drive(2.25, 2.75)),
    ("tg_2p75", "TG fingers 2.75 um", {}, drive(2.45, 2.75)),
    ("tg_2p2_nand_2p95", "TG fingers 2.2 um, NAND fingers 2.95 um", {}, drive(2.95, 2.2)),
    ("tg_2p2_nand_3p2", "TG fingers 2.2 um, NAND fingers 3.2 um", {}, drive(3.2, 2.2)),
    ("tg_2p0_nand_3p45", "TG fingers 2.0 um, NAND fingers 3.45 um", {}, drive(3.45, 2.0)),
    ("en_6", "NAND EN device in 6 fingers", {}, drive(2.45, 2.45, {"nand.nmos_b": 6})),
    ("pass_1p5", "TG pass gates 1.5 times as wide", {},
     drive(2.45, 2.45) | {"tg.pmos_pass": {"w": 11.025, "nf": 3},
                          "tg.nmos_pass": {"w": 11.025, "nf": 3}}),
    ("pass_2", "TG pass gates in 2 fingers", {}, drive(2.45, 2.45, PASS_TWO)),
    ("en_8", "NAND EN device in 8 fingers", {}, drive(2.45, 2.45, EN_DOUBLE)),
    ("en_6_pass_2", "NAND EN device in 6 fingers, TG pass gates in 2", {},
     drive(2.45, 2.45, {"nand.nmos_b": 6, **PASS_TWO})),
    ("en_8_pass_2", "NAND EN device in 8 fingers, TG pass gates in 2", {},
     drive(2.45, 2.45, {**EN_DOUBLE, **PASS_TWO})),
    ("en_8_f2p39", "NAND EN device in 8 fingers, every finger 2.39 um", {},
     drive(2.39, 2.39, EN_DOUBLE)),
    ("en_8_pass_2_f2p695", "as en_8_pass_2, every finger 2.695 um", {},
     drive(2.695, 2.695, {**EN_DOUBLE, **PASS_TWO})),
    ("en_8_pass_2_f2p55", "as en_8_pass_2, every finger 2.55 um", {},
     drive(2.55, 2.55, {**EN_DOUBLE, **PASS_TWO})),
    ("en_8_f2p39_pa_4", "as en_8_f2p39, NAND ring PMOS in 4 fingers", {},
     drive(2.39, 2.39, {**EN_DOUBLE, "nand.pmos_a": 4})),
    ("en_8_f2p39_ni_3", "as en_8_f2p39, TG inverter NMOS in 3 fingers", {},
     drive(2.39, 2.39, {**EN_DOUBLE, "tg.nmos_inv": 3})),

    # earlier levers, on the sizes of commit 5aaf661
    ("stages_1p25", "stage widths 1.25 times", {}, wider(1.25)),
    ("stages_1p25_banks", "stage widths 1.25 times, coarse unit 3.06 um, fine varactor 3.31 um, "
     "control varactor 17.64 um",
     {"coarse.mim": {"w": 3.06, "l": 3.06}, "fine.varactor": {"w": 3.31},
      "control.varactor": {"w": 17.64}}, wider(1.25)),
    ("control_half", "control varactor 7.06 um", {"control.varactor": {"w": 7.06}}, {}),
    ("unit_2p6", "coarse unit 2.6 um", {"coarse.mim": {"w": 2.6, "l": 2.6}}, {}),
    ("k115", "stage widths 1.15 times, coarse unit 2.84 um, fine varactor 2.85 um, "
     "control varactor 16.24 um",
     {"coarse.mim": {"w": 2.84, "l": 2.84}, "fine.varactor": {"w": 2.85},
      "control.varactor": {"w": 16.24}}, wider(1.15)),
    ("k120", "stage widths 1.2 times, coarse unit 2.88 um, fine varactor 2.95 um, "
     "control varactor 16.96 um",
     {"coarse.mim": {"w": 2.88, "l": 2.88}, "fine.varactor": {"w": 2.95},
      "control.varactor": {"w": 16.96}}, wider(1.2)),
    ("k125", "stage widths 1.25 times, coarse unit 2.9 um, fine varactor 3.0 um, "
     "control varactor 17.64 um",
     {"coarse.mim": {"w": 2.9, "l": 2.9}, "fine.varactor": {"w": 3.0},
      "control.varactor": {"w": 17.64}}, wider(1.25)),
    ("tg_x_r", "resistors of the TG stages' inner net X times 0.01", {}, {},
     (("tg_stage_rc",), "x", 0.01)),
    ("nand_mid_r", "resistors of the NAND stages' inner net mid times 0.01", {}, {},
     (("nand_stage_rc",), "mid", 0.01)),
    ("stage_r_half", "every resistor of both stages times 0.5", {}, {},
     (("tg_stage_rc", "nand_stage_rc"), None, 0.5)),
]


class LeverError(RuntimeError):
    pass


# ------------------------------------------------------------------------
# Sizes files
# ------------------------------------------------------------------------
def _value(value):
    return f"{value:g}" if isinstance(value, float) else str(value)


def write_sizes(source, changes, out, header):
    """A copy of a flat TOML of {entry = {key = value}} tables, with changes applied."""
    data = tomllib.loads(pathlib.Path(source).read_text())
    entries = {}
    for group, table in data.items():
        for name, values in table.items():
            entries[f"{group}.{name}"] = dict(values)
    for entry, values in changes.items():
        if entry not in entries:
            raise LeverError(f"{source} has no entry {entry}")
        unknown = set(values) - set(entries[entry])
        if unknown:
            raise LeverError(f"{entry} has no key {', '.join(sorted(unknown))}")
        entries[entry].update(values)
    lines = [f"# {header}"]
    for entry, values in entries.items():
        inner = ", ".join(f"{key} = {_value(value)}" for key, value in values.items())
        lines.append(f"{entry} = {{{inner}}}")
    pathlib.Path(out).write_text("\n".join(lines) + "\n")
    return pathlib.Path(out)


# ------------------------------------------------------------------------
# Candidate
# ------------------------------------------------------------------------
def build(name, size_changes, stage_changes, folder, cores, edit=None):
    """Netlists of one candidate: {"flat", "standin", "schematic"}."""
    folder = pathlib.Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    sizes = write_sizes(SIZES, size_changes, folder / "sizes.toml", f"lever {name}")
    stage_sizes = write_sizes(STAGE_SIZES, stage_changes, folder / "stage_sizes.toml",
                              f"lever {name}")
    schematic, cells = extracted.build(sizes, stage_sizes, folder, cores=cores, parasitics="rc")
    top = dco_layout.build(sizes, stage_sizes)
    top.write_gds(folder / "gds" / "dco.gds")
    flat = extracted.extract(folder, cells=("dco",), cores=cores)["dco"]
    sheet = routes.resistances(wiring.kit_tech(), "nominal")
    resistance = {node.lower(): routes.route_ohm(*figures, sheet)
                  for node, figures in top.ring_routes.items()}
    text, report = standin.from_files(flat, {cell: cells[cell] for cell in standin.REPLACED},
                                      schematic, resistance)
    if edit:
        subckts, net, factor = edit
        text = standin.scaled(text, subckts, factor, net)
    path = folder / "standin.spice"
    path.write_text(text)
    (folder / "standin.txt").write_text("\n".join(standin.describe(report)) + "\n")
    return {"flat": flat, "standin": path, "schematic": schematic}


def job(kind, netlist, header, vdd, codes, folder, solver):
    """Periods of the codes (or a calibration) of one netlist; runs in its own process."""
    folder = pathlib.Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    active = folder / "netlist.spice"
    oscillator.active_copy(netlist, active, join=not oscillator.mismatch_on(header))
    deck = oscillator.deck(header, active, vdd, title=f"lever {kind}", solver=solver)
    start = time.process_time()
    with spice.Session(deck, folder) as session:
        ring = oscillator.Oscillator(session, vdd)
        if codes == "cal":
            result = calibrate.calibrate(ring.measure, oscillator.TARGET)
            found = ring.period(result.coarse, result.fine)
            figures = {"code": (result.coarse, result.fine), "mhz": result.mhz,
                       "idd_ua": found.idd_ua}
        else:
            figures = {code: ring.measure(*code) for code in codes}
    figures["cpu_s"] = time.process_time() - start
    return kind, figures


def measure(nets, headers, folder, workers):
    plan = [
        ("standin_ss_hot", nets["standin"], "ss_hot", [(0, 0)], "sparse"),
        ("standin_ss_cold", nets["standin"], "ss_cold", [(0, 0)], "sparse"),
        ("flat_ss_hot", nets["flat"], "ss_hot", [(0, 0), (1, 0), (0, TOP)], "sparse"),
        ("schematic_ff_cold", nets["schematic"], "ff_cold", [(TOP, TOP)], "sparse"),
        ("flat_tt", nets["flat"], "tt", "cal", "sparse"),
    ]
    results = {}
    with concurrent.futures.ProcessPoolExecutor(workers, max_tasks_per_child=1) as pool:
        futures = [pool.submit(job, kind, netlist, headers / f"{corner}.spice", CORNERS[corner],
                               codes, pathlib.Path(folder) / kind, solver)
                   for kind, netlist, corner, codes, solver in plan]
        for future in futures:
            kind, figures = future.result()
            results[kind] = figures
    flat = results["flat_ss_hot"]
    return {
        "standin_ss_hot": results["standin_ss_hot"][(0, 0)],
        "standin_ss_cold": results["standin_ss_cold"][(0, 0)],
        "flat_ss_hot": flat[(0, 0)],
        "fine_range_ss_hot": (flat[(0, 0)] - flat[(0, TOP)]) / (flat[(0, 0)] - flat[(1, 0)]),
        "schematic_ff_cold": results["schematic_ff_cold"][(TOP, TOP)],
        "tt_code": results["flat_tt"]["code"],
        "tt_idd_ua": results["flat_tt"]["idd_ua"],
        "cpu_s": sum(figures["cpu_s"] for figures in results.values()),
    }


def run(lever, headers, out, workers):
    name, _, size_changes, stage_changes, *edit = lever
    start = time.time()
    nets = build(name, size_changes, stage_changes, pathlib.Path(out) / name, cores=workers,
                 edit=edit[0] if edit else None)
    figures = measure(nets, pathlib.Path(headers), pathlib.Path(out) / name / "runs", workers)
    layout = kdb.Layout()
    layout.read(str(pathlib.Path(out) / name / "gds" / "dco.gds"))
    box = layout.top_cell().dbbox()
    figures["area_um2"] = box.width() * box.height()
    figures["wall_s"] = time.time() - start
    return figures


# ------------------------------------------------------------------------
# Report
# ------------------------------------------------------------------------
COLUMNS = [("standin_ss_hot", "stand-in ss_hot", "{:.1f}"),
           ("standin_ss_cold", "stand-in ss_cold", "{:.1f}"),
           ("flat_ss_hot", "flat ss_hot", "{:.1f}"),
           ("schematic_ff_cold", "sch. ff_cold slow", "{:.1f}"),
           ("fine_range_ss_hot", "fine range", "{:.2f}"),
           ("tt_idd_ua", "idd tt (uA)", "{:.1f}"),
           ("tt_code", "tt code", "{}"),
           ("area_um2", "area (um2)", "{:.0f}"),
           ("cpu_s", "CPU (s)", "{:.0f}")]


def table(rows):
    head = f"{'lever':<18}" + "".join(f"{title:>19}" for _, title, _ in COLUMNS)
    lines = [head]
    for name, figures in rows:
        lines.append(f"{name:<18}" + "".join(f"{form.format(figures[key]):>19}"
                                             for key, _, form in COLUMNS))
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--headers", required=True, type=pathlib.Path)
    parser.add_argument("--only", nargs="*")
    parser.add_argument("--workers", type=int, default=5)
    parser.add_argument("--out", type=pathlib.Path, default=ROOT / "build" / "levers_rc")
    args = parser.parse_args(argv)
    missing = [corner for corner in CORNERS if not (args.headers / f"{corner}.spice").is_file()]
    if missing:
        print(f"levers_rc.py: no header for {', '.join(missing)} in {args.headers}",
              file=sys.stderr)
        return 1
    chosen = [lever for lever in LEVERS if not args.only or lever[0] in args.only]
    unknown = set(args.only or ()) - {lever[0] for lever in LEVERS}
    if unknown:
        print(f"levers_rc.py: unknown lever {', '.join(sorted(unknown))}", file=sys.stderr)
        return 1
    rows = []
    for lever in chosen:
        try:
            figures = run(lever, args.headers, args.out, args.workers)
        except (LeverError, extracted.ExtractError, standin.StandinError,
                routes.RouteResistanceError, oscillator.MeasureError, spice.SpiceError,
                calibrate.CalibrationError) as error:
            print(f"levers_rc.py: {lever[0]}: {error}", file=sys.stderr)
            return 1
        rows.append((lever[0], figures))
        print(f"{lever[0]}: {lever[1]}: " + ", ".join(f"{key} {value}" for key, value
                                                     in figures.items()), flush=True)
    print(table(rows))
    return 0


if __name__ == "__main__":
    sys.exit(main())
