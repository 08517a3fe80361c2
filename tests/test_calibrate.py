# ------------------------------------------------------------------------
# test_calibrate.py  calibration routine on synthetic code tables
# ------------------------------------------------------------------------
import math
import pathlib
import re
import sys

import numpy as np
import pytest

ROOT  = pathlib.Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "blocks" / "dco"))
import calibrate as cal  # noqa: E402
from calibrate import CalibrationError, SenseError  # noqa: E402

CODES   = range(32)
RATIOS  = (1.2, 2.3, 3.2)
TARGETS = 200
BUDGET  = 45


# ------------------------------------------------------------------------
# Tables
# ------------------------------------------------------------------------
def period_table(ratio, start=3.0, span=4.7, rise=0.0, coarse_at=None, fine_at=None):
    """f = 1/(T0 + a*C + b*F) in MHz and ns, with the fine range 31*b equal to
    ratio coarse steps. From coarse_at (or fine_at) upward the period is cut
    by (1 + rise) steps of that code, so that one step raises the frequency."""
    coarse = span / (31 + ratio)
    fine = ratio * coarse / 31
    table = {}
    for c in CODES:
        for f in CODES:
            period = start + coarse * c + fine * f
            if coarse_at is not None and c >= coarse_at:
                period -= coarse * (1 + rise)
            if fine_at is not None and f >= fine_at:
                period -= fine * (1 + rise)
            table[(c, f)] = 1000.0 / period
    return table


def row_table(tops, steps):
    """f(C, F) = top(C) - F * step(C). Rows not given follow a period model
    through 207.9 MHz at C=10 and 199.98 MHz at C=11, with fine steps of
    0.5 MHz at 207.9 MHz."""
    coarse = 1000 / 199.98 - 1000 / 207.9
    start = 1000 / 207.9 - 10 * coarse
    table = {}
    for c in CODES:
        top = tops.get(c, 1000 / (start + coarse * c))
        step = steps.get(c, 0.5 * (top / 207.9) ** 2)
        for f in CODES:
            table[(c, f)] = top - f * step
    return table


def run(table, target=200.0):
    return cal.calibrate(cal.table_measure(table), target)


def found(result):
    return (result.coarse, result.fine)


def sweep_misses(table, low, high):
    misses = []
    for target in np.linspace(low, high, TARGETS):
        result = run(table, target)
        best = cal.best_code(table, target)
        if found(result) != best:
            misses.append((round(float(target), 3), found(result), best))
    return misses


# ------------------------------------------------------------------------
# Found code against the exhaustive best
# ------------------------------------------------------------------------
@pytest.mark.parametrize("ratio", RATIOS)
def test_finds_the_best_code_over_the_range(ratio):
    table = period_table(ratio)
    counts = []
    for target in np.linspace(table[(31, 31)], table[(0, 0)], TARGETS):
        result = run(table, target)
        assert found(result) == cal.best_code(table, target), target
        assert result.mhz == table[found(result)]
        assert result.error_pct == pytest.approx((result.mhz / target - 1) * 100)
        counts.append(result.count)
    print(f"fine range {ratio} coarse steps: {min(counts)} to {max(counts)} codes, "
          f"mean {np.mean(counts):.1f}")
    assert max(counts) <= BUDGET


def test_count_of_a_typical_calibration():
    calls = []
    table = period_table(2.3)

    def measure(coarse, fine):
        calls.append((coarse, fine))
        return table[(coarse, fine)]

    result = cal.calibrate(measure, 200.0)
    print(f"200 MHz: code {found(result)} at {result.mhz:.3f} MHz in {result.count} codes")
    assert found(result) == cal.best_code(table, 200.0)
    assert result.count == len(calls) == len(set(calls)) == len(result.record)
    assert result.count <= BUDGET


def test_best_code_measured_first_or_last():
    table = period_table(2.3)
    first = run(table, table[(0, 0)])
    assert found(first) == (0, 0) and list(first.record)[0] == (0, 0)
    last = run(table, 198.0)
    assert found(last) == cal.best_code(table, 198.0)
    assert list(last.record)[-1] == found(last)


def test_exact_tie_goes_to_the_lower_code():
    # (23,31) and (24,15) are 200.25 MHz, (24,16) and (25,0) 200.0 MHz
    table = {(c, f): 300.0 - 4.0 * c - 0.25 * f for c in CODES for f in CODES}
    assert cal.best_code(table, 200.125) == (23, 31)
    assert found(run(table, 200.125)) == (23, 31)


# ------------------------------------------------------------------------
# Coarse bracket (second review, case S2)
# ------------------------------------------------------------------------
def test_best_at_fine_zero_one_code_past_the_bracket():
    table = row_table({9: 216.5, 10: 207.9, 11: 199.98}, {9: 0.54, 10: 0.5})
    assert table[(10, 16)] == pytest.approx(199.9)
    assert table[(9, 31)] == pytest.approx(199.76)
    assert cal.sar(lambda c: table[(c, 0)], 200.0) == 10
    assert cal.sar(lambda c: table[(c, 31)], 200.0) == 8
    assert cal.best_code(table, 200.0) == (11, 0)
    assert found(run(table)) == (11, 0)


def test_best_at_fine_top_on_the_low_edge_of_the_bracket():
    # The F=31 search ends on the last code at or above the target, so a
    # best code at F=31 just above the target is that search's own end.
    table = row_table({8: 216.5, 9: 207.9, 10: 199.5}, {8: 16.48 / 31, 9: 0.5})
    assert table[(8, 31)] == pytest.approx(200.02)
    assert cal.sar(lambda c: table[(c, 31)], 200.0) == 8
    assert cal.sar(lambda c: table[(c, 0)], 200.0) == 9
    assert cal.best_code(table, 200.0) == (8, 31)
    assert found(run(table)) == (8, 31)


# ------------------------------------------------------------------------
# One step against its sense
# ------------------------------------------------------------------------
@pytest.mark.parametrize("coarse_at", [
    16,
    pytest.param(15, marks=pytest.mark.xfail(strict=True, reason=(
        "a rise from C=14 to C=15 misses at 1 of the 200 targets, 201.107 MHz, "
        "with (13,13) for the best (15,1). The F=0 search ends at C=13 because "
        "f(14,0) is below the target, so the widened bracket stops at C=14 and "
        "C=15 is never searched"))),
])
def test_one_rising_coarse_step(coarse_at):
    table = period_table(2.3, rise=0.1, coarse_at=coarse_at)
    assert table[(coarse_at, 0)] > table[(coarse_at - 1, 0)]
    assert sweep_misses(table, table[(coarse_at + 2, 31)], table[(coarse_at - 3, 0)]) == []


@pytest.mark.parametrize("fine_at", [
    16,
    pytest.param(15, marks=pytest.mark.xfail(strict=True, reason=(
        "a rise from F=14 to F=15 misses at 4 of the 200 targets, among them "
        "200.854 MHz with (13,14) for the best (13,15). The fine search at C=13 "
        "rejects F=14, below the target, and ends at F=13, so F=15 is never measured"))),
])
def test_one_rising_fine_step(fine_at):
    table = period_table(2.3, rise=0.1, fine_at=fine_at)
    assert table[(13, fine_at)] > table[(13, fine_at - 1)]
    assert sweep_misses(table, table[(15, 31)], table[(12, 0)]) == []


# ------------------------------------------------------------------------
# Sense and range
# ------------------------------------------------------------------------
def test_right_sense_passes():
    assert found(run(period_table(2.3))) == cal.best_code(period_table(2.3), 200.0)


@pytest.mark.parametrize("name, swap", [
    ("fine", lambda c, f: (c, 31 - f)),
    ("coarse", lambda c, f: (31 - c, f)),
])
def test_code_against_its_sense(name, swap):
    table = period_table(2.3)
    turned = {swap(*code): mhz for code, mhz in table.items()}
    with pytest.raises(SenseError, match=f"{name} code runs the wrong way"):
        run(turned)


@pytest.mark.parametrize("code, other", [((31, 0), (0, 0)), ((31, 31), (0, 31)),
                                         ((0, 31), (0, 0)), ((31, 31), (31, 0))])
def test_flat_end_pair_is_against_its_sense(code, other):
    table = period_table(2.3)
    table[code] = table[other]
    with pytest.raises(SenseError, match=re.escape(f"f{code}")):
        run(table)


def test_target_on_each_end():
    table = period_table(2.3)
    top, bottom = table[(0, 0)], table[(31, 31)]
    for target, code in ((top, (0, 0)), (bottom, (31, 31))):
        result = run(table, target)
        assert found(result) == code and not result.at_end and result.end is None


def test_target_just_past_each_end():
    table = period_table(2.3)
    top, bottom = table[(0, 0)], table[(31, 31)]
    fast = run(table, math.nextafter(top, math.inf))
    slow = run(table, math.nextafter(bottom, 0.0))
    assert found(fast) == (0, 0) and fast.end == cal.FAST_END and fast.at_end
    assert found(slow) == (31, 31) and slow.end == cal.SLOW_END and slow.at_end
    assert fast.error_pct < 0 < slow.error_pct


# The row holds the error within 1 %, so 0.5 % past an end passes and
# 1.5 % past it fails on the figure, never on an exception.
@pytest.mark.parametrize("end, code, past, inside", [
    (cal.FAST_END, (0, 0), 0.5, True),
    (cal.FAST_END, (0, 0), 1.5, False),
    (cal.SLOW_END, (31, 31), 0.5, True),
    (cal.SLOW_END, (31, 31), 1.5, False),
])
def test_target_beyond_an_end(end, code, past, inside):
    table = period_table(2.3)
    sign = 1 if end == cal.FAST_END else -1
    target = table[code] * (1 + sign * past / 100)
    result = run(table, target)
    assert found(result) == code == cal.best_code(table, target)
    assert result.end == end and result.mhz == table[code]
    assert result.error_pct == pytest.approx(-sign * past / (1 + sign * past / 100))
    assert (abs(result.error_pct) <= 1) is inside
    assert result.count == 4


def test_end_code_that_runs_the_wrong_way_still_raises():
    table = period_table(2.3)
    table[(31, 0)] = table[(0, 0)] * 1.01
    with pytest.raises(SenseError, match=r"coarse code runs the wrong way"):
        run(table, table[(0, 0)] * 1.005)


@pytest.mark.parametrize("target", [math.nan, math.inf, 0.0, -200.0])
def test_target_that_is_not_a_frequency(target):
    with pytest.raises(CalibrationError, match="cannot calibrate"):
        run(period_table(2.3), target)


# ------------------------------------------------------------------------
# Measurement faults
# ------------------------------------------------------------------------
class BenchFault(Exception):
    pass


def test_measure_error_propagates():
    fault = BenchFault("ngspice exited 1")

    def measure(coarse, fine):
        raise fault

    with pytest.raises(BenchFault) as raised:
        cal.calibrate(measure)
    assert raised.value is fault


@pytest.mark.parametrize("value", [math.nan, math.inf, 0.0, -200.0, "200", None, True])
def test_measure_value_that_is_not_a_frequency(value):
    table = period_table(2.3)

    def measure(coarse, fine):
        return value if (coarse, fine) == (31, 31) else table[(coarse, fine)]

    with pytest.raises(CalibrationError, match=r"code \(31, 31\)"):
        cal.calibrate(measure)


def test_code_missing_from_a_table():
    table = period_table(2.3)
    del table[(13, 16)]
    with pytest.raises(CalibrationError, match=r"\(13, 16\) is not in the table"):
        run(table)


# ------------------------------------------------------------------------
# Best code of a table
# ------------------------------------------------------------------------
def test_best_code_in_both_orders():
    assert cal.best_code({(0, 0): 201.0, (0, 1): 199.5}) == (0, 1)
    assert cal.best_code({(0, 1): 199.5, (0, 0): 201.0}) == (0, 1)
    assert cal.best_code({(0, 0): 200.5, (0, 1): 199.0}) == (0, 0)
    assert cal.best_code({(0, 1): 199.0, (0, 0): 200.5}) == (0, 0)
    assert cal.best_code({(0, 1): 199.5, (0, 0): 200.5}) == (0, 0)
    with pytest.raises(CalibrationError):
        cal.best_code({})


# ------------------------------------------------------------------------
# Code table files
# ------------------------------------------------------------------------
@pytest.fixture
def table_text(tmp_path):
    path = tmp_path / "sweep.csv"
    cal.write_table(path, period_table(2.3))
    return path.read_text()


def reread(tmp_path, text):
    path = tmp_path / "edited.csv"
    path.write_text(text)
    return cal.read_table(path)


def test_table_round_trip(tmp_path, table_text):
    lines = table_text.splitlines()
    assert lines[0] == "coarse,fine,mhz" and len(lines) == 1025
    assert reread(tmp_path, table_text) == period_table(2.3)


@pytest.mark.parametrize("case, says", [
    ("cal_garbled.csv", r"line 3: cannot read '0,1;332.9'"),
    ("cal_duplicate.csv", r"line 4: code \(0, 0\) is already on line 2"),
    ("cal_no_header.csv", r"line 1: header"),
    ("cal_not_a_number.csv", r"line 3: 'fast' is not a number"),
    ("cal_absent.csv", r"cannot read code table"),
])
def test_broken_table_files(case, says):
    with pytest.raises(CalibrationError, match=says):
        cal.read_table(CASES / case)


def edit_row(text, number, row):
    lines = text.split("\n")
    lines[number - 1] = row
    return "\n".join(lines)


def drop_row(text, number):
    lines = text.split("\n")
    return "\n".join(lines[:number - 1] + lines[number:])


# line 500 holds code (15, 18)
@pytest.mark.parametrize("edit, says", [
    (lambda text: "\n".join(text.split("\n")[:1001]) + "\n", r"line 1001 with 24 codes missing"),
    (lambda text: drop_row(text, 500), r"line 1024 with 1 codes missing, first \(15, 18\)"),
    (lambda text: text.replace("13,16,", "13,17,", 1), r"code \(13, 17\) is already"),
    (lambda text: text.rstrip("\n")[:-3], r"line 1025: no line end"),
    (lambda text: text + "\n", r"line 1026: cannot read ''"),
    (lambda text: edit_row(text, 500, "15,18,nan"), r"line 500: 'nan' is not a number"),
    (lambda text: edit_row(text, 500, "15,18,1e999"), r"line 500: code \(15, 18\) at inf"),
    (lambda text: edit_row(text, 500, "15,18,0"), r"line 500: code \(15, 18\) at 0.0"),
    (lambda text: edit_row(text, 500, "15,18,-200.5"), r"line 500: code \(15, 18\) at -200.5"),
    (lambda text: edit_row(text, 500, "15,18,2_00"), r"line 500: '2_00' is not a number"),
    (lambda text: edit_row(text, 500, "15,32,200"), r"line 500: code \(15, 32\) is past 31"),
    (lambda text: edit_row(text, 500, "15,18,200,1"), r"line 500: cannot read"),
    (lambda text: edit_row(text, 500, " 15,18,200"), r"line 500: cannot read"),
    (lambda text: "", r"line 1: header"),
])
def test_broken_table_text(tmp_path, table_text, edit, says):
    with pytest.raises(CalibrationError, match=says):
        reread(tmp_path, edit(table_text))


# ------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------
def test_command_line(tmp_path, capsys):
    path = tmp_path / "sweep.csv"
    cal.write_table(path, period_table(2.3))
    assert cal.main([str(path), "--target", "200"]) == 0
    out = capsys.readouterr().out.splitlines()
    assert out[0].startswith("found  C=13 F=16") and out[1].startswith("best   C=13 F=16")
    assert "end" not in out[0]
    assert cal.main([str(path), "--target", "400"]) == 0
    out = capsys.readouterr().out.splitlines()
    assert out[0].startswith("found  C= 0 F= 0") and out[0].endswith("stopped at the fast end")
    with pytest.raises(SystemExit, match="line 3: cannot read"):
        cal.main([str(CASES / "cal_garbled.csv")])


def test_command_line_fails_where_the_codes_differ(tmp_path, capsys):
    path = tmp_path / "sweep.csv"
    cal.write_table(path, period_table(2.3, rise=0.1, fine_at=15))
    assert cal.main([str(path), "--target", "200.854"]) == 1
    out = capsys.readouterr().out.splitlines()
    assert out[0].startswith("found  C=13 F=14") and out[1].startswith("best   C=13 F=15")
