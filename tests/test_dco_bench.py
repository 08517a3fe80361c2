# ------------------------------------------------------------------------
# test_dco_bench.py  figures of the oscillator's command benches
# ------------------------------------------------------------------------
import os
import pathlib
import subprocess
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
import dco_bench  # noqa: E402
from dco_bench import BenchError  # noqa: E402


def falling(start=400.0, ratio=0.97, count=32):
    return [start * ratio**code for code in range(count)]


# ------------------------------------------------------------------------
# Fine step
# ------------------------------------------------------------------------
def test_fine_step_of_an_even_ladder():
    assert dco_bench.max_fine_step_pct(falling(ratio=0.997)) == pytest.approx(0.3)


@pytest.mark.parametrize("where", [0, 30])
def test_largest_fine_step_is_found_first_or_last(where):
    frequencies = falling(ratio=0.997)
    frequencies[where + 1:] = [value * 0.995 for value in frequencies[where + 1:]]
    assert dco_bench.max_fine_step_pct(frequencies) == pytest.approx(0.3 + 0.5 - 0.0015, abs=2e-3)


def test_fine_step_just_past_the_limit():
    frequencies = falling(ratio=0.997)
    frequencies[17:] = [value * (1 - 0.0021) for value in frequencies[17:]]
    assert dco_bench.max_fine_step_pct(frequencies) > 0.5


def test_rising_fine_step_counts_by_its_size():
    frequencies = falling(ratio=0.997)
    frequencies[5] = frequencies[4] * 1.004
    assert dco_bench.max_fine_step_pct(frequencies) == pytest.approx((1 - 0.997**2 / 1.004) * 100)


@pytest.mark.parametrize("count", [0, 31, 33])
def test_fine_step_needs_32_codes(count):
    with pytest.raises(BenchError):
        dco_bench.max_fine_step_pct(falling(count=count))


# ------------------------------------------------------------------------
# Coarse step
# ------------------------------------------------------------------------
def test_coarse_step_of_an_even_ladder():
    assert dco_bench.min_coarse_step_pct(falling()) == pytest.approx(3.0)


@pytest.mark.parametrize("where", [0, 30])
def test_least_coarse_step_is_found_first_or_last(where):
    frequencies = falling()
    frequencies[where + 1:] = [value * 1.029 for value in frequencies[where + 1:]]
    assert dco_bench.min_coarse_step_pct(frequencies) == pytest.approx((1 - 0.97 * 1.029) * 100)


def test_coarse_step_just_under_the_limit():
    frequencies = falling()
    frequencies[16:] = [value * (0.97 + 0.0291) / 0.97 for value in frequencies[16:]]
    assert dco_bench.min_coarse_step_pct(frequencies) < 0.1


def test_coarse_rise_is_negative():
    frequencies = falling()
    frequencies[16] = frequencies[15] * 1.002
    assert dco_bench.min_coarse_step_pct(frequencies) == pytest.approx(-0.2)


def test_coarse_step_needs_32_codes():
    with pytest.raises(BenchError):
        dco_bench.min_coarse_step_pct(falling(count=30))


# ------------------------------------------------------------------------
# Overlap
# ------------------------------------------------------------------------
def ends(range_in_steps):
    at_fine0 = falling()
    steps = [low - high for low, high in zip(at_fine0, at_fine0[1:])] + [at_fine0[-1] * 0.03]
    at_fine31 = [value - range_in_steps * step for value, step in zip(at_fine0, steps)]
    return at_fine0, at_fine31


def test_overlap_of_an_even_bank():
    assert dco_bench.min_overlap(*ends(2.0)) == pytest.approx(2.0)


@pytest.mark.parametrize("where", [0, 30])
def test_least_overlap_is_found_first_or_last(where):
    at_fine0, at_fine31 = ends(2.0)
    step = at_fine0[where] - at_fine0[where + 1]
    at_fine31[where] = at_fine0[where] - 1.19 * step
    assert dco_bench.min_overlap(at_fine0, at_fine31) == pytest.approx(1.19)


def test_overlap_just_under_the_limit():
    assert dco_bench.min_overlap(*ends(1.199)) < 1.2


def test_overlap_refuses_a_coarse_step_that_does_not_fall():
    at_fine0, at_fine31 = ends(2.0)
    at_fine0[9] = at_fine0[8]
    with pytest.raises(BenchError, match="coarse step 8 to 9"):
        dco_bench.min_overlap(at_fine0, at_fine31)


def test_overlap_needs_both_lists_whole():
    at_fine0, at_fine31 = ends(2.0)
    with pytest.raises(BenchError):
        dco_bench.min_overlap(at_fine0, at_fine31[:-1])


# ------------------------------------------------------------------------
# Calibration figures
# ------------------------------------------------------------------------
class TableRing:
    """A ring whose codes follow f = 1/(T0 + a C + b F), with a fixed current."""

    def __init__(self, fastest_mhz):
        coarse, fine = 0.12, 0.012
        start = 1000 / fastest_mhz
        self.table = {(c, f): 1000 / (start + coarse * c + fine * f)
                      for c in range(32) for f in range(32)}

    def measure(self, coarse, fine):
        return self.table[(coarse, fine)]

    def period(self, coarse, fine):
        return type("Found", (), {"idd_ua": 180.0})


@pytest.mark.parametrize("fastest, at_end, inside", [
    (250.0, 0, True), (199.0, 1, True), (197.0, 1, False)])
def test_cal_figures_at_and_off_the_end(fastest, at_end, inside):
    figures = dco_bench.cal(TableRing(fastest))
    assert figures["at_end"] == at_end
    assert (abs(figures["error_pct"]) <= 1) is inside
    if at_end:
        assert (figures["coarse"], figures["fine"]) == (0, 0)
        assert figures["error_pct"] == pytest.approx((fastest / 200 - 1) * 100)


def test_cal_prints_both_end_codes_fast_first():
    ring = TableRing(250.0)
    figures = dco_bench.cal(ring)
    assert figures["fast_mhz"] == pytest.approx(250.0)
    assert figures["slow_mhz"] == pytest.approx(ring.table[(31, 31)])
    assert figures["slow_mhz"] < 200 < figures["fast_mhz"]


# ------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------
def test_bench_outside_signoff_fails(monkeypatch, capsys):
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD", "SIGNOFF_DIR"):
        monkeypatch.delenv(name, raising=False)
    assert dco_bench.main(["cal"]) == 1
    assert "SIGNOFF_HEADER is not set" in capsys.readouterr().err


def test_unknown_bench_fails():
    assert dco_bench.main(["sweep"]) == 2


def test_missing_netlist_fails(tmp_path):
    # A failed deck load leaves libngspice unusable in its process, so the
    # bench runs in a process of its own, as signoff runs it.
    header = tmp_path / "header.spice"
    header.write_text("* empty header\n")
    environment = dict(os.environ, SIGNOFF_HEADER=str(header), SIGNOFF_VDD="1.2",
                       SIGNOFF_NETLIST=str(tmp_path / "none.spice"), SIGNOFF_DIR=str(tmp_path))
    run = subprocess.run([sys.executable, str(ROOT / "benches" / "dco_bench.py"), "coarse"],
                         capture_output=True, text=True, env=environment, timeout=120)
    assert run.returncode == 1
    assert "dco_bench.py coarse" in run.stderr
    assert "min_step_pct" not in run.stdout


@pytest.mark.parametrize("argv", [
    ["calrc"],
    ["calrc", "--build", "build", "--routes", "build/gds/dco_routes.toml"],
    ["agree", "--routes", "r.toml", "--schematic", "s.spice"],
    ["calrc", "--build", "build", "--routes", "r", "--schematic", "s", "--stagepex", "rlc"],
])
def test_stand_in_bench_without_its_files_fails(argv):
    assert dco_bench.main(argv) == 2
