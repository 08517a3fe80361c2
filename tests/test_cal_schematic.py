# ------------------------------------------------------------------------
# test_cal_schematic.py  calibration error of the oscillator schematic
# ------------------------------------------------------------------------
import math
import os
import pathlib
import re
import resource
import subprocess
import time
import tomllib

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
SIGNOFF = os.environ.get("SIGNOFF", "signoff")

CONFIG  = "signoff/dco.toml"
LIMITS  = ROOT / "signoff" / "dco.limits.toml"
CELL    = "dco"
ROW     = "cal_error"
BENCH   = "cal"
NAME    = "error_pct"
CORNERS = ("tt", "ss_hot", "ff_cold")

# One corner takes under a minute. The time-out is signoff's own default
# for a run, so a slow bench fails in signoff first.
TIMEOUT_S = 1800

GOOD = """cal tt: error_pct=-0.087665, idd_ua=190.89, mhz=199.82, coarse=15, fine=8, codes=25, \
measured_codes=25, window_retries=0, load_cpu_s=0.835, cpu_s_per_code=1.7688
row cal_error, met on the schematic: -0.0876649 % (at least -1, at most 1) at tt
row supply_current, met on the schematic: 190.891 uA (at most 250) at tt
Not a sign-off. Schematic of dco; runs in /tmp/cal/spec
"""


class CheckError(ValueError):
    """The calibration error of a run is missing, garbled or out of its limits."""


class ExitError(CheckError):
    """signoff sim exited non-zero, although the figure was read and met its limits."""


# ------------------------------------------------------------------------
# Limits and judging
# ------------------------------------------------------------------------
def row_limits(path=LIMITS, row=ROW):
    """(min, max) of one row of the locked specification."""
    try:
        with open(path, "rb") as handle:
            rows = tomllib.load(handle).get("spec", [])
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise CheckError(f"cannot read {path}: {error}") from None

    found = [entry for entry in rows if entry.get("name") == row]
    if len(found) != 1:
        raise CheckError(f"{path.name} holds {len(found)} rows named {row}, not one")
    entry = found[0]
    if entry.get("figure") != f"{BENCH}.{NAME}":
        raise CheckError(f"row {row} judges {entry.get('figure')!r}, not {BENCH}.{NAME}")

    limits = []
    for key in ("min", "max"):
        value = entry.get(key)
        if isinstance(value, bool) or not isinstance(value, (int, float)) \
                or not math.isfinite(value):
            raise CheckError(f"row {row} has no numeric {key}: {value!r}")
        limits.append(float(value))
    if limits[0] >= limits[1]:
        raise CheckError(f"row {row} has min {limits[0]} not below max {limits[1]}")
    return tuple(limits)


def cal_error(returncode, output, corner, limits):
    """The error_pct that signoff sim printed for the schematic at corner, within limits."""
    tail = output[-600:]
    if not re.search(rf"(?m)^Not a sign-off\. Schematic of {CELL};", output):
        raise CheckError(f"signoff sim at {corner} did not say it ran the schematic of {CELL}: "
                         f"{tail}")

    lines = [line for line in output.splitlines() if line.startswith(f"{BENCH} {corner}: ")]
    if len(lines) != 1:
        raise CheckError(f"{len(lines)} lines of {BENCH} figures at {corner}, not one: {tail}")
    values = [value for name, _, value in
              (item.strip().partition("=") for item in lines[0].split(": ", 1)[1].split(", "))
              if name == NAME]
    if len(values) != 1:
        raise CheckError(f"{NAME} is printed {len(values)} times at {corner}: {lines[0]}")

    # signoff sim prints a figure given more than one value as LOW..HIGH
    text = values[0]
    if ".." in text:
        raise CheckError(f"{NAME} has more than one value at {corner}: {text}")
    try:
        value = float(text)
    except ValueError:
        raise CheckError(f"{NAME} is not a number at {corner}: {text!r}") from None
    if not math.isfinite(value):
        raise CheckError(f"{NAME} is {value} at {corner}")

    low, high = limits
    if not low <= value <= high:
        raise CheckError(f"{NAME} is {value} % at {corner}, outside {low} to {high} %")

    # The exit status is judged last, so a run that exits non-zero for
    # another row's sake still has its own figure held to the limits.
    if returncode != 0:
        raise ExitError(f"signoff sim exited {returncode} at {corner}: {tail}")
    return value


# ------------------------------------------------------------------------
# Checks of the judging
# ------------------------------------------------------------------------
def printed(value):
    return GOOD.replace("error_pct=-0.087665", f"error_pct={value}")


def test_limits_come_from_the_locked_row():
    low, high = row_limits()
    assert low < 0 < high


def test_corners_are_the_specification_s():
    with open(LIMITS, "rb") as handle:
        corners = [entry["name"] for entry in tomllib.load(handle)["corner"]]
    assert sorted(corners) == sorted(CORNERS)


@pytest.mark.parametrize("text, says", [
    ("kind = 'analog'\n", "0 rows"),
    ("[[spec]]\nname = 'cal_error'\nfigure = 'cal.error_pct'\nmin = -1\n", "no numeric max"),
    ("[[spec]]\nname = 'cal_error'\nfigure = 'cal.idd_ua'\nmin = -1\nmax = 1\n", "judges"),
    ("[[spec]]\nname = 'cal_error'\nfigure = 'cal.error_pct'\nmin = 1\nmax = -1\n", "not below"),
    ("[[spec]\nname = 'cal_error'\n", "cannot read"),
])
def test_limits_refuse_a_garbled_row(tmp_path, text, says):
    path = tmp_path / "limits.toml"
    path.write_text(text)
    with pytest.raises(CheckError, match=says):
        row_limits(path)


@pytest.mark.parametrize("value", ["-1", "-0.999", "0", "0.999", "1"])
def test_figure_inside_the_limits_passes(value):
    assert cal_error(0, printed(value), "tt", (-1.0, 1.0)) == float(value)


@pytest.mark.parametrize("value", ["1.001", "-1.001"])
def test_figure_just_past_a_limit_fails(value):
    with pytest.raises(CheckError, match="outside -1.0 to 1.0"):
        cal_error(0, printed(value), "tt", (-1.0, 1.0))


@pytest.mark.parametrize("returncode", [1, -9])
def test_nonzero_exit_fails(returncode):
    with pytest.raises(ExitError, match=f"exited {returncode}"):
        cal_error(returncode, GOOD, "tt", (-1.0, 1.0))


def test_nonzero_exit_with_a_figure_past_a_limit_fails_on_the_figure():
    with pytest.raises(CheckError, match="outside") as caught:
        cal_error(1, printed("1.5"), "tt", (-1.0, 1.0))
    assert not isinstance(caught.value, ExitError)


@pytest.mark.parametrize("returncode, text, says", [
    (0, GOOD.replace("error_pct=-0.087665, ", ""), "printed 0 times"),
    (0, GOOD.replace("cal tt:", "cal ss_hot:"), "0 lines"),
    (0, "", "did not say"),
    (0, GOOD.replace("Schematic of dco", "Extracted netlists"), "did not say"),
    (0, printed("none"), "not a number"),
    (0, printed("0.1.2"), "not a number"),
    (0, printed("nan"), "is nan"),
    (0, printed("0.5..0.7"), "more than one value"),
    (0, printed("0.5, error_pct=0.7"), "printed 2 times"),
    (0, GOOD + printed("0.7").splitlines()[0] + "\n", "2 lines"),
])
def test_missing_or_garbled_figure_fails(returncode, text, says):
    with pytest.raises(CheckError, match=says):
        cal_error(returncode, text, "tt", (-1.0, 1.0))


# ------------------------------------------------------------------------
# Schematic at each corner
# ------------------------------------------------------------------------
# One run without --corner keeps every row at its own corners, so the
# tt-only row supply_current is not judged at ff_cold. --samples 0 leaves
# out cal_error_mc, whose 40 runs cost about 8 CPU minutes and are judged
# on the layout by signoff run.
@pytest.fixture(scope="module")
def schematic_run(tmp_path_factory, pytestconfig):
    folder = tmp_path_factory.mktemp("cal_schematic")
    command = [SIGNOFF, "sim", CONFIG, BENCH, "--schematic", "--samples", "0",
               "--out", str(folder / "signoff"), "-j", str(len(CORNERS))]

    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    start = time.monotonic()
    try:
        run = subprocess.run(command, cwd=ROOT, capture_output=True, text=True,
                             timeout=TIMEOUT_S)
    except (OSError, subprocess.TimeoutExpired) as error:
        run = error
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    wall = time.monotonic() - start

    capture = pytestconfig.pluginmanager.getplugin("capturemanager")
    with capture.global_and_fixture_disabled():
        print(f"\ncpu time of signoff sim {BENCH} --schematic at {', '.join(CORNERS)}: "
              f"{after.ru_utime - before.ru_utime:.1f} s user, "
              f"{after.ru_stime - before.ru_stime:.1f} s system, {wall:.1f} s wall")
    if isinstance(run, Exception):
        pytest.fail(f"{' '.join(command)} did not finish: {run}")
    return run


@pytest.mark.parametrize("corner", CORNERS)
def test_schematic_meets_cal_error(corner, schematic_run, capsys):
    value = cal_error(schematic_run.returncode, schematic_run.stdout + schematic_run.stderr,
                      corner, row_limits())
    with capsys.disabled():
        print(f"{BENCH}.{NAME} at {corner}: {value} %")
