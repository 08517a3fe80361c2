# ------------------------------------------------------------------------
# test_oscillator.py  testbench deck and code handling of the dco
# ------------------------------------------------------------------------
import pathlib
import re
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "blocks" / "dco"))
import oscillator  # noqa: E402
from nilgiri.spice import Period, WindowError  # noqa: E402

NETLIST = ROOT / "build" / "netlist" / "dco.spice"


class FakeSession:
    """Records alters and answers period() from a table of periods."""

    def __init__(self, periods):
        self.periods = periods
        self.levels = {}
        self.alters = []
        self.windows = []

    def alter(self, source, value):
        self.alters.append((source, value))
        self.levels[source] = value

    def code(self):
        coarse = sum(1 << bit for bit in range(5) if self.levels.get(f"vc{bit}", 0) > 0)
        fine = sum(1 << bit for bit in range(5) if self.levels.get(f"vf{bit}", 0) > 0)
        return coarse, fine

    def period(self, expected_s, enable_s, periods=2.5):
        self.windows.append(expected_s)
        period = self.periods(*self.code())
        return Period(period, 1e-6 / period, 100.0, enable_s + expected_s / 2)


def linear(coarse, fine):
    return (2.6 + 0.2 * coarse) * (1 + 0.004 * fine) * 1e-9


# ------------------------------------------------------------------------
# Deck
# ------------------------------------------------------------------------
def test_deck_instance_follows_the_subcircuit_ports():
    if not NETLIST.is_file():
        pytest.fail(f"no {NETLIST}; run make first")
    ports = re.search(r"(?m)^\.subckt dco (.*)$", NETLIST.read_text())[1].split()
    deck = oscillator.deck("header.spice", NETLIST, 1.2)
    instance = re.search(r"(?m)^XDCO (.*) dco$", deck)[1].split()
    expected = {"OUT": "OUT", "EN": "EN", "VCTRL": "VCTRL", "VDD": "VDD", "VSS": "0"}
    expected.update({f"C[{bit}]": f"c{bit}" for bit in range(5)})
    expected.update({f"F[{bit}]": f"f{bit}" for bit in range(5)})
    assert instance == [expected[port] for port in ports]


def test_deck_sources_start_at_code_zero():
    deck = oscillator.deck("header.spice", "dco.spice", 1.14)
    for bit in range(5):
        assert re.search(rf"(?m)^VC{bit}\s+c{bit}\s+0\s+0$", deck)
        assert re.search(rf"(?m)^VF{bit}\s+f{bit}\s+0\s+0$", deck)
    assert re.search(r"(?m)^VDD\s+VDD\s+0\s+1.14$", deck)
    assert re.search(r"(?m)^VCTRL\s+VCTRL\s+0\s+0.6$", deck)
    assert deck.splitlines()[0] == "dco testbench"


# ------------------------------------------------------------------------
# Codes
# ------------------------------------------------------------------------
def test_code_sets_each_bit():
    session = FakeSession(linear)
    ring = oscillator.Oscillator(session, 1.2)
    ring.measure(0b10110, 0b00101)
    assert session.code() == (0b10110, 0b00101)
    assert all(value in (0.0, 1.2) for _, value in session.alters)


def test_only_changed_bits_are_altered():
    session = FakeSession(linear)
    ring = oscillator.Oscillator(session, 1.2)
    ring.measure(0, 0)
    count = len(session.alters)
    ring.measure(1, 0)
    assert len(session.alters) == count + 1


def test_a_code_is_measured_once_unless_asked_again():
    session = FakeSession(linear)
    ring = oscillator.Oscillator(session, 1.2)
    first = ring.measure(5, 7)
    ring.measure(5, 7)
    assert len(session.windows) == 1
    again = ring.period(5, 7, again=True)
    assert len(session.windows) == 2 and again.mhz == first


@pytest.mark.parametrize("code", [(-1, 0), (32, 0), (0, 32), (1.0, 0), (True, 0), ("3", 0)])
def test_code_out_of_range_fails(code):
    ring = oscillator.Oscillator(FakeSession(linear), 1.2)
    with pytest.raises(oscillator.MeasureError):
        ring.measure(*code)


def test_bad_frequency_fails():
    ring = oscillator.Oscillator(FakeSession(lambda coarse, fine: -1e-9), 1.2)
    with pytest.raises(oscillator.MeasureError):
        ring.measure(0, 0)


# ------------------------------------------------------------------------
# Windows
# ------------------------------------------------------------------------
def test_window_covers_each_end_code_in_turn():
    session = FakeSession(linear)
    ring = oscillator.Oscillator(session, 1.2)
    for code in ((0, 0), (31, 0), (0, 31), (31, 31)):
        ring.measure(*code)
    # two periods after the enable must fit the window
    for (code, guess) in zip(((0, 0), (31, 0), (0, 31), (31, 31)), session.windows):
        assert oscillator.WINDOW * guess > 2.0 * linear(*code)


def test_window_inside_the_range_covers_a_bowed_period():
    session = FakeSession(lambda coarse, fine: (2.6 + 0.3 * coarse - 0.003 * coarse**2) * 1e-9)
    ring = oscillator.Oscillator(session, 1.2)
    for code in ((0, 0), (31, 0), (0, 31), (31, 31)):
        ring.measure(*code)
    for coarse in range(32):
        guess = ring.expected(coarse, 0)
        assert oscillator.WINDOW * guess > 2.0 * session.periods(coarse, 0), coarse


class ShortSession(FakeSession):
    """Raises WindowError until the window holds two periods of the code."""

    def period(self, expected_s, enable_s, periods=2.5):
        if periods * expected_s < 2.0 * self.periods(*self.code()):
            self.windows.append(expected_s)
            raise WindowError("too few crossings")
        return super().period(expected_s, enable_s, periods)


def test_a_code_slower_than_its_guess_gets_a_longer_window():
    # code 8 jumps as if bits 3 and 4 were crossed
    session = ShortSession(lambda coarse, fine: (2.6 + (3.2 if coarse == 8 else 0.2 * coarse)) * 1e-9)
    ring = oscillator.Oscillator(session, 1.2)
    for coarse in range(9):
        ring.measure(coarse, 0)
    assert ring.period(8, 0).period_s == pytest.approx(5.8e-9)
    assert session.windows[-1] == 2 * session.windows[-2]


def test_a_ring_that_never_runs_fails_after_three_windows():
    session = ShortSession(lambda coarse, fine: 1.0)
    ring = oscillator.Oscillator(session, 1.2)
    with pytest.raises(WindowError):
        ring.measure(0, 0)
    assert len(session.windows) == 3


# ------------------------------------------------------------------------
# Idle devices
# ------------------------------------------------------------------------
IDLE_NETLIST = """* idle devices
.subckt bank N C VSS
XC0 N plate0 sky130_fd_pr__cap_mim_m3_1 W=2.74 L=2.74 MF=1 m=1
XM0 plate0 C VSS VSS sky130_fd_pr__nfet_01v8_lvt L=0.35 W=0.42
+ nf=1 m=1
XCD0 VSS VSS sky130_fd_pr__cap_mim_m3_1 W=2.74 L=2.74 MF=1 m=1
XMD0 VSS VSS vss
+ VSS sky130_fd_pr__nfet_01v8_lvt L=0.35 W=0.42 nf=1 m=1
C1 VSS VSS 1f
C2 N VSS 1f
XS0 VSS VSS own_cell
.ends
"""


def test_idle_kit_devices_and_primitives_are_dropped(tmp_path):
    source = tmp_path / "in.spice"
    source.write_text(IDLE_NETLIST)
    out = tmp_path / "out.spice"
    assert oscillator.without_idle(source, out) == 3
    text = out.read_text()
    for name in ("XC0", "XM0", "C2", "XS0", ".subckt bank", ".ends"):
        assert name in text
    for name in ("XCD0", "XMD0", "C1 "):
        assert name not in text
    # continuation lines come out joined
    assert "XM0 plate0 C VSS VSS sky130_fd_pr__nfet_01v8_lvt L=0.35 W=0.42  nf=1 m=1" in text


def test_idle_filter_refuses_a_leading_continuation(tmp_path):
    source = tmp_path / "in.spice"
    source.write_text("+ VSS VSS\n")
    with pytest.raises(oscillator.MeasureError, match="continuation"):
        oscillator.without_idle(source, tmp_path / "out.spice")


def test_idle_filter_refuses_a_missing_netlist(tmp_path):
    with pytest.raises(oscillator.MeasureError, match="cannot read"):
        oscillator.without_idle(tmp_path / "none.spice", tmp_path / "out.spice")


# ------------------------------------------------------------------------
# Joined fingers
# ------------------------------------------------------------------------
FINGERS = """\
.subckt stage A Y VDD VSS
XN0 Y A VSS VSS sky130_fd_pr__nfet_01v8_lvt ad=0.33 pd=2.67 as=0.68 ps=5.35 w=2.39 l=0.35
XN1 VSS A Y VSS sky130_fd_pr__nfet_01v8_lvt ad=0.68 pd=5.35 as=0.33 ps=2.67 w=2.39 l=0.35
XN2 Y A VSS VSS sky130_fd_pr__nfet_01v8_lvt ad=0.33 pd=2.67 as=0.33 ps=2.67 w=2.39 l=0.35
XN3 VSS A Y VSS sky130_fd_pr__nfet_01v8_lvt ad=0.33 pd=2.67 as=0.33 ps=2.67 w=2.39 l=0.35 m=2
XP0 Y A VDD VDD sky130_fd_pr__pfet_01v8_lvt ad=0.33 pd=2.67 as=0.33 ps=2.67 w=2.39 l=0.35
XV0 Y W VSS sky130_fd_pr__cap_var_lvt w=2.95 l=0.18
XV1 Y W VSS sky130_fd_pr__cap_var_lvt w=2.95 l=0.18 m=1.5
XV2 Y W VSS sky130_fd_pr__cap_var_lvt w=2.95 l=0.18
XC0 Y P0 sky130_fd_pr__cap_mim_m3_1 W=3.2 L=3.2 MF=1
XC1 Y P1 sky130_fd_pr__cap_mim_m3_1 W=3.2 L=3.2 MF=1
XS0 Y VSS own_cell
XS1 Y VSS own_cell
C1 Y VSS 1f
.ends
.subckt other Y VSS
XV3 Y W VSS sky130_fd_pr__cap_var_lvt w=2.95 l=0.18
.ends
"""


def joined(text):
    kept, removed = oscillator.merge_parallel(text.splitlines())
    return {line.split()[0]: line for line in kept if line and line[0] in "XC"}, removed


def test_fingers_either_way_round_join_with_their_multipliers_summed():
    lines, removed = joined(FINGERS)
    # XN0 and XN1 are one edge finger turned round; XN2 and XN3 (m=2) inner ones
    assert lines["XN0"].endswith(" m=2")
    assert "XN1" not in lines
    assert lines["XN2"].endswith(" m=3") and lines["XN2"].count("m=") == 1
    assert "XN3" not in lines
    assert "m=" not in lines["XP0"]
    # XV1 has a multiplier that is no whole number and stays on its own
    assert lines["XV0"].endswith(" m=2") and "XV2" not in lines
    assert lines["XV1"].endswith("m=1.5")
    assert removed == 3


def test_unlike_devices_and_own_subcircuits_stay_apart():
    lines, _ = joined(FINGERS)
    # plates on different nets, own cells, primitives and other subcircuits
    for name in ("XC0", "XC1", "XS0", "XS1", "C1", "XV3"):
        assert name in lines and "m=" not in lines[name], name


def test_a_repeated_parameter_is_left_alone():
    text = ("XA Y A VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1 w=2 l=0.35\n"
            "XB Y A VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1 w=2 l=0.35\n")
    kept, removed = oscillator.merge_parallel(text.splitlines())
    assert removed == 0 and len(kept) == 2


@pytest.mark.parametrize("text, expected", [
    (".param MC_MM_SWITCH=0\n", False),
    (".param mc_mm_switch = 1\n", True),
    ("* no switch here\n", True),
    (".param MC_MM_SWITCH=0\n.param MC_MM_SWITCH=1\n", True),
])
def test_joining_waits_for_mismatch_off(tmp_path, text, expected):
    header = tmp_path / "header.spice"
    header.write_text(text)
    assert oscillator.mismatch_on(header) is expected


def test_mismatch_check_refuses_a_missing_header(tmp_path):
    with pytest.raises(oscillator.MeasureError, match="cannot read"):
        oscillator.mismatch_on(tmp_path / "none.spice")


def test_active_copy_joins_only_when_asked(tmp_path):
    source = tmp_path / "in.spice"
    source.write_text(FINGERS)
    assert oscillator.active_copy(source, tmp_path / "plain.spice", join=False) == (0, 0)
    assert oscillator.active_copy(source, tmp_path / "joined.spice") == (0, 3)
    assert "m=3" in (tmp_path / "joined.spice").read_text()
