#!/usr/bin/env python3
# ------------------------------------------------------------------------
# calibrate.py  calibration routine of the ring oscillator
# ------------------------------------------------------------------------
"""Finds the coarse and fine codes closest to a target frequency.

calibrate() takes measure(coarse, fine), which returns the frequency in MHz
of one code. Raising either code lowers the frequency. A target beyond an
end code returns that end code, with its error and the end it stopped at.
"""

import argparse
import math
import numbers
import re
import sys
from dataclasses import dataclass, field

BITS  = 5
CODES = 1 << BITS
TOP   = CODES - 1

HEADER = "coarse,fine,mhz"
CODE   = re.compile(r"^(0|[1-9][0-9]?)$")
NUMBER = re.compile(r"^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$")


class CalibrationError(Exception):
    """A calibration or a code table cannot give a trusted code."""


class SenseError(CalibrationError):
    """A code moves the frequency the wrong way between its end values."""


FAST_END = "fast"
SLOW_END = "slow"


@dataclass(frozen=True)
class Result:
    coarse:    int
    fine:      int
    mhz:       float
    error_pct: float
    count:     int
    record:    dict = field(repr=False, compare=False)
    end:       str | None = None

    @property
    def at_end(self):
        return self.end is not None


# ------------------------------------------------------------------------
# Measurement
# ------------------------------------------------------------------------
def checked(value, code):
    """The value as a float, or CalibrationError unless finite and positive."""
    if isinstance(value, bool) or not isinstance(value, numbers.Real):
        raise CalibrationError(f"code {code} measured {value!r}, not a number")
    value = float(value)
    if not math.isfinite(value) or value <= 0:
        raise CalibrationError(f"code {code} measured {value} MHz")
    return value


class Probe:
    """measure() with a record, so every code is measured once."""

    def __init__(self, measure):
        self.measure = measure
        self.record = {}

    def __call__(self, coarse, fine):
        code = (coarse, fine)
        if code not in self.record:
            self.record[code] = checked(self.measure(coarse, fine), code)
        return self.record[code]


def closest(table, target_mhz):
    """Code of the table nearest the target; an exact tie goes to the lower code."""
    if not table:
        raise CalibrationError("no codes to choose from")
    return min(table, key=lambda code: (abs(table[code] - target_mhz), code))


def sar(frequency, target_mhz):
    """Greatest code whose frequency is at or above the target, for a falling
    frequency; 0 when no code reaches it."""
    code = 0
    for bit in reversed(range(BITS)):
        trial = code | (1 << bit)
        if frequency(trial) >= target_mhz:
            code = trial
    return code


# ------------------------------------------------------------------------
# Calibration
# ------------------------------------------------------------------------
def check_sense(probe):
    ends = {code: probe(*code) for code in ((0, 0), (TOP, 0), (0, TOP), (TOP, TOP))}
    pairs = [("coarse", (TOP, 0), (0, 0)), ("coarse", (TOP, TOP), (0, TOP)),
             ("fine", (0, TOP), (0, 0)), ("fine", (TOP, TOP), (TOP, 0))]
    for name, high, low in pairs:
        if not ends[high] < ends[low]:
            raise SenseError(f"{name} code runs the wrong way: f{high} = {ends[high]} MHz "
                             f"is not below f{low} = {ends[low]} MHz")


def beyond_end(probe, target_mhz):
    """FAST_END above the fastest code, SLOW_END below the slowest, else None."""
    if target_mhz > probe(0, 0):
        return FAST_END
    if target_mhz < probe(TOP, TOP):
        return SLOW_END
    return None


def fine_search(probe, coarse, target_mhz):
    fine = sar(lambda trial: probe(coarse, trial), target_mhz)

    # With a falling frequency only F+1 can be closer than the search's end.
    # F-1 is measured as well because it catches a rising step at the MSB
    # carry of the fine bank for one more code.
    for neighbour in (fine - 1, fine, fine + 1):
        if 0 <= neighbour <= TOP:
            probe(coarse, neighbour)


def calibrate(measure, target_mhz=200.0):
    """Closest code to target_mhz found by the bracketed search."""
    target_mhz = float(target_mhz)
    if not math.isfinite(target_mhz) or target_mhz <= 0:
        raise CalibrationError(f"cannot calibrate to {target_mhz} MHz")
    probe = Probe(measure)

    check_sense(probe)

    # An end code a little short of the target is still a code within the
    # row's limit, so it is returned with its error for the row to judge.
    end = beyond_end(probe, target_mhz)
    if end is not None:
        coarse, fine = (0, 0) if end == FAST_END else (TOP, TOP)
        mhz = probe(coarse, fine)
        return Result(coarse, fine, mhz, (mhz / target_mhz - 1) * 100, len(probe.record),
                      dict(probe.record), end)

    # coarse bracket
    upper = sar(lambda trial: probe(trial, 0), target_mhz)
    lower = sar(lambda trial: probe(trial, TOP), target_mhz)
    first = max(0, min(lower, upper) - 1)
    last = min(TOP, max(lower, upper) + 1)

    # The widened edge codes are settled by one end of their fine range when
    # it lies wholly on one side of the target. That saves a full fine search
    # on each of them, and a code against that assumption is searched anyway.
    for coarse in range(first, last + 1):
        if coarse <= lower and probe(coarse, TOP) >= target_mhz:
            continue
        if coarse > upper and probe(coarse, 0) <= target_mhz:
            continue
        fine_search(probe, coarse, target_mhz)

    coarse, fine = closest(probe.record, target_mhz)
    mhz = probe.record[(coarse, fine)]
    return Result(coarse, fine, mhz, (mhz / target_mhz - 1) * 100, len(probe.record),
                  dict(probe.record))


# ------------------------------------------------------------------------
# Code tables
# ------------------------------------------------------------------------
def read_table(path):
    """{(coarse, fine): MHz} of a CSV that holds every code exactly once."""
    try:
        with open(path, encoding="ascii", newline="") as handle:
            text = handle.read()
    except (OSError, UnicodeDecodeError) as error:
        raise CalibrationError(f"cannot read code table {path}: {error}") from None

    lines = text.split("\n")
    if lines[-1] != "":
        raise CalibrationError(f"{path} line {len(lines)}: no line end, the file is cut short")
    lines.pop()
    if not lines or lines[0] != HEADER:
        raise CalibrationError(f"{path} line 1: header is not {HEADER!r}")

    table, where = {}, {}
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split(",")
        if len(fields) != 3 or not CODE.match(fields[0]) or not CODE.match(fields[1]):
            raise CalibrationError(f"{path} line {number}: cannot read {line!r}")
        code = (int(fields[0]), int(fields[1]))
        if max(code) > TOP:
            raise CalibrationError(f"{path} line {number}: code {code} is past {TOP}")
        if code in table:
            raise CalibrationError(f"{path} line {number}: code {code} is already on "
                                   f"line {where[code]}")
        if not NUMBER.match(fields[2]):
            raise CalibrationError(f"{path} line {number}: {fields[2]!r} is not a number")
        mhz = float(fields[2])
        if not math.isfinite(mhz) or mhz <= 0:
            raise CalibrationError(f"{path} line {number}: code {code} at {mhz} MHz")
        table[code], where[code] = mhz, number

    missing = [(c, f) for c in range(CODES) for f in range(CODES) if (c, f) not in table]
    if missing:
        raise CalibrationError(f"{path} ends at line {len(lines)} with {len(missing)} "
                               f"codes missing, first {missing[0]}")
    return table


def write_table(path, table):
    rows = [HEADER]
    for coarse in range(CODES):
        for fine in range(CODES):
            mhz = checked(table[(coarse, fine)], (coarse, fine))
            rows.append(f"{coarse},{fine},{mhz!r}")
    with open(path, "w", encoding="ascii", newline="") as handle:
        handle.write("\n".join(rows) + "\n")


def best_code(table, target_mhz=200.0):
    """Exhaustive closest code of a table."""
    return closest(table, target_mhz)


def table_measure(table):
    def measure(coarse, fine):
        if (coarse, fine) not in table:
            raise CalibrationError(f"code {(coarse, fine)} is not in the table")
        return table[(coarse, fine)]
    return measure


# ------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------
def main(argv=None):
    parser = argparse.ArgumentParser(description="Calibrate against a code table.")
    parser.add_argument("table", help="CSV with header coarse,fine,mhz")
    parser.add_argument("--target", type=float, default=200.0, help="target in MHz")
    args = parser.parse_args(argv)
    try:
        table = read_table(args.table)
        found = calibrate(table_measure(table), args.target)
    except CalibrationError as error:
        sys.exit(str(error))
    best = best_code(table, args.target)
    print(f"found  C={found.coarse:2d} F={found.fine:2d}  {found.mhz:.3f} MHz  "
          f"{found.error_pct:+.3f} %  {found.count} codes"
          + (f"  stopped at the {found.end} end" if found.at_end else ""))
    print(f"best   C={best[0]:2d} F={best[1]:2d}  {table[best]:.3f} MHz  "
          f"{(table[best] / args.target - 1) * 100:+.3f} %")
    return 0 if best == (found.coarse, found.fine) else 1


if __name__ == "__main__":
    sys.exit(main())
