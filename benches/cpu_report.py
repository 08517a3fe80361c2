#!/usr/bin/env python3
# ------------------------------------------------------------------------
# cpu_report.py  CPU time of each bench run of a signoff run
# ------------------------------------------------------------------------
"""Print the CPU time that each command bench of a signoff run printed.

    python3 benches/cpu_report.py build/signoff/dco

A command bench prints measured_codes, load_cpu_s and cpu_s_per_code; its
run's CPU time is the load plus the codes times the time a code. Deck benches
print no CPU time and are listed as such.
"""

import pathlib
import re
import sys

FIGURES = ("measured_codes", "load_cpu_s", "cpu_s_per_code")
LINE    = re.compile(r"^(\w+) = (\S+)$")


class ReportError(RuntimeError):
    pass


def figures(path):
    """{name: float} of the CPU figures that one command bench run printed."""
    try:
        text = pathlib.Path(path).read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise ReportError(f"cannot read {path}: {error}") from None
    found = {}
    for line in text.splitlines():
        match = LINE.match(line.strip())
        if not match or match.group(1) not in FIGURES:
            continue
        name = match.group(1)
        if name in found:
            raise ReportError(f"{path}: {name} is printed twice")
        try:
            value = float(match.group(2))
        except ValueError:
            raise ReportError(f"{path}: {name} = {match.group(2)} is not a number") from None
        if not value >= 0:
            raise ReportError(f"{path}: {name} = {value} is not a CPU figure")
        found[name] = value
    missing = [name for name in FIGURES if name not in found]
    if missing:
        raise ReportError(f"{path} gives no {', '.join(missing)}")
    return found


def cpu_s(found):
    return found["load_cpu_s"] + found["measured_codes"] * found["cpu_s_per_code"]


def runs(folder):
    """[(bench, run, figures or None)] for every run under the spec folder."""
    spec = pathlib.Path(folder) / "spec"
    if not spec.is_dir():
        raise ReportError(f"{folder} holds no spec folder; was the spec check run?")
    found = []
    for bench in sorted(path for path in spec.iterdir() if path.is_dir()):
        for run in sorted((path for path in bench.iterdir() if path.is_dir()), key=_order):
            log = run / "command.log"
            found.append((bench.name, run.name, figures(log) if log.is_file() else None))
    if not found:
        raise ReportError(f"{spec} holds no bench run")
    return found


def _order(path):
    name, _, number = path.name.rpartition("_sample_")
    return (name, int(number)) if number.isdigit() else (path.name, -1)


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 1:
        print("usage: cpu_report.py SIGNOFF_RUN_FOLDER", file=sys.stderr)
        return 2
    try:
        found = runs(argv[0])
    except ReportError as error:
        print(f"cpu_report.py: {error}", file=sys.stderr)
        return 1

    print(f"{'bench':<10} {'run':<18} {'codes':>5} {'s a code':>9} {'cpu s':>8}")
    totals = {}
    for bench, run, values in found:
        if values is None:
            print(f"{bench:<10} {run:<18} {'deck bench, prints no CPU time':>24}")
            continue
        seconds = cpu_s(values)
        totals[bench] = totals.get(bench, 0.0) + seconds
        print(f"{bench:<10} {run:<18} {values['measured_codes']:5.0f} "
              f"{values['cpu_s_per_code']:9.3f} {seconds:8.1f}")
    for bench, seconds in totals.items():
        print(f"cpu time of bench {bench}: {seconds:.0f} s")
    print(f"cpu time of the command benches: {sum(totals.values()):.0f} s")
    return 0


if __name__ == "__main__":
    sys.exit(main())
