# ------------------------------------------------------------------------
# test_spice.py  ngspice sessions and the period measurement
# ------------------------------------------------------------------------
import math
import os
import subprocess
import sys
from pathlib import Path
from time import process_time

import numpy
import pytest

from nilgiri import spice

ROOT     = Path(__file__).resolve().parents[1]
NETLIST  = ROOT / "build" / "netlist" / "dco.spice"
sys.path.insert(0, str(ROOT / "blocks" / "dco"))
import oscillator  # noqa: E402

VDD    = 1.2
ENABLE = 0.2e-9
SEED   = 5
MIDDLE = (16, 16)

DIVIDER = """\
divider
V1 IN 0 1.2
R1 IN OUT 1k
R2 OUT 0 1k
"""

# The resistor takes one draw of agauss at parse, so it shows the seed.
DRAWN = """\
drawn resistor
.param r = {agauss(1000, 100, 1)}
V1 IN 0 1
R1 IN 0 {r}
"""


# Periods of the oscillator's end codes, filled in by the ring fixture
ENDS = {}


def expected_s(coarse, fine):
    """A guess of the ring's period, bilinear between its end codes."""
    x, y = coarse / 31, fine / 31
    low = ENDS[(0, 0)] * (1 - y) + ENDS[(0, 31)] * y
    high = ENDS[(31, 0)] * (1 - y) + ENDS[(31, 31)] * y
    return low * (1 - x) + high * x


def resistance(folder, deck=DRAWN):
    with spice.Session(deck, folder) as session:
        session.command("op")
        return -1 / session.vector("i(v1)")[0]


# ------------------------------------------------------------------------
# Crossings
# ------------------------------------------------------------------------
def test_crossing_is_interpolated_linearly():
    assert spice.rising_crossings([0, 1, 2], [0.0, 0.5, 1.0], 0.75, -1) == [1.5]
    assert spice.rising_crossings([0, 1e-9], [0.2, 1.0], 0.6, 0) == [pytest.approx(0.5e-9, rel=1e-15, abs=0)]


def test_no_crossing_gives_none():
    assert spice.rising_crossings([0, 1, 2, 3], [0.0, 0.5, 0.4, 0.5], 0.6, -1) == []


def test_crossings_only_after_the_skip():
    time = [0, 1, 2, 3, 4, 5, 6]
    wave = [0, 1, 0, 0, 1, 0, 0]
    assert spice.rising_crossings(time, wave, 0.5, -1) == [0.5, 3.5]
    assert spice.rising_crossings(time, wave, 0.5, 0.5) == [3.5]
    assert spice.rising_crossings(time, wave, 0.5, 0.4999) == [0.5, 3.5]


def test_falling_edge_is_not_counted():
    assert spice.rising_crossings([0, 1, 2, 3], [1.0, 0.0, 1.0, 0.0], 0.5, -1) == [1.5]


def test_sample_on_the_level_counts_once():
    assert spice.rising_crossings([0, 1, 2, 3], [0.0, 0.5, 0.5, 1.0], 0.5, -1) == [1.0]


@pytest.mark.parametrize("time,wave", [
    ([0, 1, 2], [0, 1]),
    ([0, 1], [0, 1, 2]),
    ([0], [0]),
    ([0, 2, 1], [0, 1, 0]),
    ([0, 1, 2], [0, math.nan, 1]),
    ([0, math.inf, 2], [0, 1, 0]),
    ([[0, 1], [2, 3]], [[0, 1], [0, 1]]),
])
def test_garbled_waveform_fails(time, wave):
    with pytest.raises(spice.SpiceError):
        spice.rising_crossings(time, wave, 0.5, -1)


def test_garbled_level_fails():
    with pytest.raises(spice.SpiceError):
        spice.rising_crossings([0, 1], [0, 1], "half", -1)


# ------------------------------------------------------------------------
# Period and current from waveforms
# ------------------------------------------------------------------------
def test_measure_times_the_first_full_period():
    time = numpy.arange(0, 10.01, 0.5)
    wave = numpy.where(numpy.arange(len(time)) % 4 < 2, 0.0, 1.2)
    current = numpy.full(len(time), -1e-4)
    result = spice.measure(time, wave, current, 0.6, 1.0)
    assert result.start_s == pytest.approx(2.75)
    assert result.period_s == pytest.approx(2.0)
    assert result.mhz == pytest.approx(0.5e-6, abs=0)
    assert result.idd_ua == pytest.approx(100.0)


def test_mean_current_uses_the_crossings_as_limits():
    time = [0.0, 1.0, 2.0, 3.0]
    current = [0.0, -2.0, 0.0, 0.0]
    assert spice.mean_between(time, current, 0.5, 1.5) == pytest.approx(-1.5)
    assert spice.mean_between(time, current, 1.5, 2.5) == pytest.approx(-0.25)


@pytest.mark.parametrize("start,stop", [(1.5, 0.5), (1.0, 1.0), (-0.1, 1.0), (1.0, 3.1)])
def test_mean_outside_or_reversed_fails(start, stop):
    with pytest.raises(spice.SpiceError):
        spice.mean_between([0, 1, 2, 3], [0, 1, 2, 3], start, stop)


def test_one_crossing_is_too_few():
    time = [0, 1, 2, 3, 4]
    wave = [0, 1, 0, 0, 0]
    with pytest.raises(spice.SpiceError, match="too short"):
        spice.measure(time, wave, [0] * 5, 0.5, -1)


# ------------------------------------------------------------------------
# Decks and seeds
# ------------------------------------------------------------------------
def test_seed_is_taken_from_the_environment(monkeypatch):
    monkeypatch.setenv("SIGNOFF_SEED", "7")
    lines = spice.prepare(DIVIDER).splitlines()
    assert lines[:2] == ["divider", ".option seed=7"]
    assert lines[-1] == ".end"


def test_deck_seed_is_not_doubled(monkeypatch):
    monkeypatch.setenv("SIGNOFF_SEED", "7")
    deck = DIVIDER + ".OPTIONS reltol=1e-4 seed = 3\n.end\n"
    text = spice.prepare(deck)
    assert "seed=7" not in text and text.lower().count("seed") == 1
    assert text.count(".end") == 1


def test_seed_of_an_included_header_is_kept(monkeypatch, tmp_path):
    monkeypatch.setenv("SIGNOFF_SEED", "7")
    header = tmp_path / "header.spice"
    header.write_text("* header\n.option seed=3\n")
    text = spice.prepare(DIVIDER + f".include '{header}'\n")
    assert ".option seed" not in text


def test_seed_defaults_to_a_fixed_one(monkeypatch):
    monkeypatch.delenv("SIGNOFF_SEED", raising=False)
    assert f".option seed={spice.SEED}" in spice.prepare(DIVIDER)
    monkeypatch.setenv("SIGNOFF_SEED", "")
    assert f".option seed={spice.SEED}" in spice.prepare(DIVIDER)


@pytest.mark.parametrize("seed", ["0", "-3", "2.5", "seven"])
def test_garbled_seed_fails(monkeypatch, seed):
    monkeypatch.setenv("SIGNOFF_SEED", seed)
    with pytest.raises(spice.SpiceError):
        spice.prepare(DIVIDER)


@pytest.mark.parametrize("deck", ["", ".option seed=1\nV1 a 0 1\n",
                                  DIVIDER + ".control\nop\n.endc\n"])
def test_garbled_deck_fails(deck):
    with pytest.raises(spice.SpiceError):
        spice.prepare(deck)


def test_seed_reaches_ngspice(monkeypatch, tmp_path):
    monkeypatch.setenv("SIGNOFF_SEED", "7")
    first = resistance(tmp_path / "first")
    again = resistance(tmp_path / "again")
    monkeypatch.setenv("SIGNOFF_SEED", "8")
    other = resistance(tmp_path / "other")
    assert first == again
    assert other != first
    assert ".option seed=7" in (tmp_path / "first" / "session.sp").read_text()

    # ngspice takes the first of two seeds, so the header's must stand alone.
    header = tmp_path / "header.spice"
    header.write_text("* header\n.option seed=3\n")
    monkeypatch.delenv("SIGNOFF_SEED")
    included = resistance(tmp_path / "included", DRAWN + f".include {header}\n")
    assert included == resistance(tmp_path / "three", DRAWN + ".option seed=3\n")
    assert included != resistance(tmp_path / "default", DRAWN)


# ------------------------------------------------------------------------
# Library and small decks
# ------------------------------------------------------------------------
def test_missing_library_fails(monkeypatch, tmp_path):
    monkeypatch.setenv("NGSPICE_LIBRARY", str(tmp_path / "libngspice.so"))
    with pytest.raises(spice.SpiceError, match="no ngspice library"):
        spice.locate()
    monkeypatch.delenv("NGSPICE_LIBRARY")
    monkeypatch.setattr(spice.ctypes.util, "find_library", lambda name: None)
    with pytest.raises(spice.SpiceError, match="NGSPICE_LIBRARY"):
        spice.locate()


def test_other_library_fails(tmp_path):
    other = tmp_path / "libother.so"
    other.write_bytes(b"")
    with pytest.raises(spice.SpiceError):
        spice.Session(DIVIDER, tmp_path / "run", library=str(other))


@pytest.mark.parametrize("line", ["M1 OUT OUT 0 0 no_such_model", "X1 OUT 0 no_such_cell"])
def test_deck_error_fails(tmp_path, line):
    with pytest.raises(spice.SpiceError, match="during deck load"):
        spice.Session(DIVIDER + line + "\n", tmp_path)


def test_command_error_fails(tmp_path):
    with spice.Session(DIVIDER, tmp_path) as session:
        with pytest.raises(spice.SpiceError, match="no such device"):
            session.alter("vnone", 1.0)
        with pytest.raises(spice.SpiceError, match="no such command"):
            session.command("no_such_command")
        for value in (math.nan, math.inf, "high"):
            with pytest.raises(spice.SpiceError):
                session.alter("v1", value)


@pytest.mark.parametrize("text", ["quit", "exit", "reset", "bg_run"])
def test_refused_command_is_not_sent(tmp_path, text):
    with spice.Session(DIVIDER, tmp_path) as session:
        with pytest.raises(spice.SpiceError, match="not used"):
            session.command(text)
        session.command("op")
        assert session.vector("v(out)")[0] == pytest.approx(0.6)


def test_vectors_that_are_not_numbers_fail(tmp_path):
    with spice.Session(DIVIDER, tmp_path) as session:
        session.command("op")
        session.command("let complex = sqrt(-1)")
        session.command("let infinite = log(0)")
        for name in ("v(no_such_node)", "complex", "infinite"):
            with pytest.raises(spice.SpiceError):
                session.vector(name)


def test_failed_transient_fails(tmp_path):
    with spice.Session("parallel sources\nV1 A 0 1\nV2 A 0 2\n", tmp_path) as session:
        with pytest.raises(spice.SpiceError):
            session.transient(1e-9)
        with pytest.raises(spice.SpiceError):
            session.vector("time")


def test_nodeset_on_a_missing_node_fails(tmp_path):
    # ngspice only warns at deck load and drops the nodeset.
    with pytest.raises(spice.SpiceError, match="non-existent node"):
        spice.Session(DIVIDER + ".nodeset v(no_such_node)=1\n", tmp_path)


def test_alter_changes_the_next_run(tmp_path):
    with spice.Session(DIVIDER, tmp_path) as session:
        session.alter("v1", 1.0)
        session.transient(1e-9)
        assert session.vector("v(out)")[-1] == pytest.approx(0.5)


def test_session_runs_one_thread(tmp_path):
    with spice.Session(DIVIDER, tmp_path) as session:
        assert session.command("echo $num_threads") == ["1"]


@pytest.mark.parametrize("arguments", [
    {"expected_s": 0.0},
    {"expected_s": -1e-9},
    {"expected_s": math.nan},
    {"enable_s": -1e-12},
    {"periods": 1.5},
    {"level": 0.0},
    {"level": "half"},
])
def test_garbled_period_request_fails(tmp_path, arguments):
    request = {"expected_s": 1e-9, "enable_s": 0.0, "node": "out", "supply": "v1"} | arguments
    with spice.Session(DIVIDER, tmp_path) as session:
        with pytest.raises(spice.SpiceError):
            session.period(**request)
        assert "tran" not in (tmp_path / "session.log").read_text()


def test_new_session_closes_the_previous(tmp_path):
    first = spice.Session(DIVIDER, tmp_path / "first")
    second = spice.Session(DIVIDER.replace("R2 OUT 0 1k", "R2 OUT 0 3k"), tmp_path / "second")
    with pytest.raises(spice.SpiceError, match="closed"):
        first.command("op")
    second.command("op")
    assert second.vector("v(out)")[0] == pytest.approx(0.9)
    second.close()


# ------------------------------------------------------------------------
# Halted transients
# ------------------------------------------------------------------------
# A 1 GHz square wave on OUT, rising at 0.5 ns, 1.5 ns and so on
CLOCK = """\
clock
VDD VDD 0 1.2
VCK OUT 0 PULSE(0 1.2 0.45n 0.1n 0.1n 0.4n 1n)
R1 OUT 0 1k
"""


def test_period_halts_past_the_second_crossing(tmp_path):
    with spice.Session(CLOCK, tmp_path) as session:
        result = session.period(1e-9, 0.0, periods=20)
        assert result.period_s == pytest.approx(1e-9, rel=1e-6)
        assert result.start_s == pytest.approx(1.5e-9, rel=1e-6)
        assert 2.5e-9 < result.stop_s <= 2.5e-9 + spice.MAX_STEP
        assert session.vector("time")[-1] == result.stop_s


def test_run_after_a_halt_goes_to_its_end(tmp_path):
    with spice.Session(CLOCK, tmp_path) as session:
        session.period(1e-9, 0.0, periods=2.55)
        session.period(1e-9, 0.0, periods=20)
        assert session.transient(4e-9)[-1] == pytest.approx(4e-9)


def test_window_bounds_a_halted_run(tmp_path):
    with spice.Session(CLOCK, tmp_path) as session:
        with pytest.raises(spice.WindowError, match="before 2.49e-09 s"):
            session.period(1e-9, 0.0, periods=2.49)
        assert session.vector("time")[-1] < 2.49e-9 + spice.MAX_STEP


def test_node_that_crosses_too_often_fails(tmp_path):
    with spice.Session(CLOCK, tmp_path) as session:
        with pytest.raises(spice.SpiceError, match=f"more than {spice.MAX_STOPS} times"):
            session.period(100e-9, 0.0, periods=2)


@pytest.mark.parametrize("node", ["out)", "v(out)", "out; quit", ""])
def test_garbled_node_name_fails(tmp_path, node):
    with spice.Session(CLOCK, tmp_path) as session:
        with pytest.raises(spice.SpiceError, match="not a node name"):
            session.period(1e-9, 0.0, node=node, periods=20)
        assert "tran" not in (tmp_path / "session.log").read_text()


# ngspice cannot be used again after it asks to exit, so this runs in a
# process of its own.
EXIT_SCRIPT = """
import sys
from nilgiri import spice
session = spice.Session(sys.argv[1], sys.argv[2])
try:
    session.command("source " + sys.argv[2] + "/no_such_file")
except spice.SpiceError as error:
    assert "asked to exit" in str(error), error
    try:
        spice.Session(sys.argv[1], sys.argv[2] + "/again")
    except spice.SpiceError as error:
        print("refused:", error)
"""


def test_exit_request_fails(tmp_path):
    done = subprocess.run([sys.executable, "-c", EXIT_SCRIPT, DIVIDER, str(tmp_path)], cwd=ROOT,
                          capture_output=True, text=True, timeout=120,
                          env=os.environ | {"PYTHONPATH": str(ROOT)})
    assert done.returncode == 0, done.stderr
    assert "refused: ngspice asked to exit earlier" in done.stdout


# ------------------------------------------------------------------------
# Test ring
# ------------------------------------------------------------------------
# A new session removes the previous circuit, so the ring's session is
# opened only here, after the small decks' tests.
PROBE = """\
* Two like devices, each on a source of its own. Their currents differ
* only when the models draw a mismatch sample.
VPA  PA  0  {vdd}
VPB  PB  0  {vdd}
XPA  PA  PA  0  0  sky130_fd_pr__nfet_01v8_lvt  L=0.35  W=1  nf=1
XPB  PB  PB  0  0  sky130_fd_pr__nfet_01v8_lvt  L=0.35  W=1  nf=1
"""


@pytest.fixture(scope="module")
def ring(tmp_path_factory):
    if not NETLIST.is_file():
        pytest.fail(f"no oscillator netlist {NETLIST}; run make first")
    pdk_root = os.environ.get("PDK_ROOT")
    library = Path(pdk_root or "", "sky130A/libs.tech/combined/sky130.lib.spice")
    if not pdk_root or not library.is_file():
        pytest.fail(f"no SKY130 model library under PDK_ROOT = {pdk_root!r}")

    # The kit's tt_mm section is tt with MC_MM_SWITCH=1.
    folder = tmp_path_factory.mktemp("ring")
    header = folder / "header.spice"
    header.write_text(f"* tt with mismatch\n.lib {library} tt_mm\n.temp 27\n"
                      f".param vdd={VDD}\n.option seed={SEED}\n")
    deck = oscillator.deck(header, NETLIST, VDD, title="dco in a mismatch sample", extra=PROBE)
    session = spice.Session(deck, folder)
    measured = oscillator.Oscillator(session, VDD)
    for code in ((0, 0), (31, 0), (0, 31), (31, 31)):
        ENDS[code] = measured.period(*code).period_s
    yield session
    session.close()


def set_code(session, coarse, fine):
    for bit in range(5):
        session.alter(f"vc{bit}", VDD if coarse >> bit & 1 else 0)
        session.alter(f"vf{bit}", VDD if fine >> bit & 1 else 0)


def measure(session, coarse, fine):
    set_code(session, coarse, fine)
    return session.period(expected_s(coarse, fine), ENABLE)


def test_ring_holds_a_mismatch_sample(ring):
    ring.transient(0.1e-9)
    left, right = ring.vector("i(vpa)")[-1], ring.vector("i(vpb)")[-1]
    assert left < 0 and right < 0
    assert abs(left / right - 1) > 1e-4


def test_ring_runs_in_its_range(ring):
    slow = measure(ring, 31, 31)
    fast = measure(ring, 0, 0)
    # this sample of the schematic at tt runs from 133.3 to 463.1 MHz
    assert 125 < slow.mhz < 142
    assert 435 < fast.mhz < 490
    assert slow.idd_ua > 0 and fast.idd_ua > 0
    assert slow.start_s > ENABLE + expected_s(31, 31) / 2


def test_code_is_repeatable_across_a_sweep(ring):
    before = measure(ring, *MIDDLE)
    for code in ((0, 0), (31, 31), (8, 4), (24, 20)):
        measure(ring, *code)
    after = measure(ring, *MIDDLE)
    assert after == before


def test_short_window_fails(ring):
    set_code(ring, *MIDDLE)
    with pytest.raises(spice.SpiceError, match="too short"):
        ring.period(expected_s(*MIDDLE) / 3, ENABLE)


def test_window_just_past_the_second_crossing(ring):
    set_code(ring, *MIDDLE)
    expected = expected_s(*MIDDLE)
    result = ring.period(expected, ENABLE)
    second = result.start_s + result.period_s
    with pytest.raises(spice.SpiceError, match="too short"):
        ring.period(expected, ENABLE, periods=(second - 30e-12 - ENABLE) / expected)
    again = ring.period(expected, ENABLE, periods=(second + 30e-12 - ENABLE) / expected)
    assert again.period_s == pytest.approx(result.period_s, rel=1e-4, abs=0)


def test_missing_vector_fails(ring):
    ring.transient(0.1e-9)
    with pytest.raises(spice.SpiceError, match="no_such_node"):
        ring.vector("v(no_such_node)")
    with pytest.raises(spice.SpiceError):
        ring.period(expected_s(*MIDDLE), ENABLE, node="no_such_node")


def test_short_measurement_matches_a_long_run(ring, capsys):
    set_code(ring, *MIDDLE)
    expected = expected_s(*MIDDLE)
    short = ring.period(expected, ENABLE)
    time = ring.transient(ENABLE + 12.5 * expected)
    crossings = spice.rising_crossings(time, ring.vector("v(out)"), VDD / 2, ENABLE + expected / 2)
    assert len(crossings) >= 11
    tenth = crossings[10] - crossings[9]
    with capsys.disabled():
        print(f"\ncode C={MIDDLE[0]} F={MIDDLE[1]}: first period {short.period_s * 1e9:.6f} ns, "
              f"tenth period of a long run {tenth * 1e9:.6f} ns, "
              f"difference {(short.period_s / tenth - 1) * 100:+.4f} %")
    assert short.period_s == pytest.approx(tenth, rel=2e-4, abs=0)


def test_cpu_time_of_one_measurement(ring, capsys):
    set_code(ring, *MIDDLE)
    expected = expected_s(*MIDDLE)
    start = process_time()
    result = ring.period(expected, ENABLE)
    spent = process_time() - start
    simulated = result.stop_s
    with capsys.disabled():
        print(f"\ncode C={MIDDLE[0]} F={MIDDLE[1]}: {result.mhz:.2f} MHz, {result.idd_ua:.1f} uA, "
              f"{simulated * 1e9:.2f} ns simulated in {spent:.2f} s of CPU time")
    assert spent > 0


# The measurement's 50 ps maximum step reads the fastest code's period long.
# On the extracted oscillator at tt it read 3.6372 ns against 3.6323 ns at a
# 10 ps step (0.14 %); this case prints the schematic's figure, which was
# 0.37 % at 428 MHz.
@pytest.mark.xfail(strict=True, raises=AssertionError,
                   reason="the 50 ps maximum step reads the fastest code's period "
                          "more than 0.02 % longer than a 5 ps maximum step does")
def test_step_bias_at_the_fastest_code(ring, capsys):
    set_code(ring, 0, 0)
    expected = expected_s(0, 0)
    coarse = ring.period(expected, ENABLE)
    time = ring.transient(ENABLE + spice.WINDOW * expected, 1e-12, 5e-12)
    crossings = spice.rising_crossings(time, ring.vector("v(out)"), VDD / 2, ENABLE + expected / 2)
    fine = crossings[1] - crossings[0]
    with capsys.disabled():
        print(f"\nC=0 F=0 period at a {spice.MAX_STEP * 1e12:.0f} ps step {coarse.period_s * 1e9:.5f} ns, "
              f"at a 5 ps step {fine * 1e9:.5f} ns ({(coarse.period_s / fine - 1) * 100:+.3f} %)")
    assert coarse.period_s == pytest.approx(fine, rel=2e-4, abs=0)


def test_logical_lines_join_continuations():
    text = "* title\nX1 a b\n+ c model\n+ W=1\nR1 a 0 1k\n"
    assert spice.logical_lines(text, "deck") == [
        (1, "* title"), (2, "X1 a b  c model  W=1"), (5, "R1 a 0 1k")]


def test_logical_lines_refuse_a_leading_continuation():
    with pytest.raises(spice.SpiceError, match="deck:1: continuation with nothing before it"):
        spice.logical_lines("+ a b\n", "deck")
