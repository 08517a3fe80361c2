# ------------------------------------------------------------------------
# test_load_table.py  ring node loads against the hand figures of N1
# ------------------------------------------------------------------------
import json
import math
import os
import pathlib
import subprocess
import sys

import numpy
import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "blocks" / "dco"))
import load_table  # noqa: E402
from load_table import LoadError  # noqa: E402

SIGNOFF = os.environ.get("SIGNOFF", "signoff")
CASES   = ROOT / "tests" / "cases" / "load_table"
RING    = CASES / "ring.spice"
HEADER  = ROOT / "tests" / "fixtures" / "load_table" / "ss_hot_header.spice"

# A term of the table must lie within these ratios of its hand figure, so a
# term doubled or halved on either side fails.
LEAST, MOST = 0.70, 1.45


# ------------------------------------------------------------------------
# Hand figures of N1 at ss_hot
# ------------------------------------------------------------------------
# Model values of the bins that the stage devices take at ss, 125 C, as
# ngspice's showmod prints them: nlowvt_model.30 (NFET, W 1.96 um, L 0.35 um),
# plowvt_model.28 (PFET, W 1.96 um) and plowvt_model.42 (PFET, W 0.42 um,
# whose junction and overlap values equal those of .28). delvto is the ss
# shift that the kit's subcircuit adds. Lengths in um, F/m values as fF/um
# and fF/um2. tnom is 30 C.
VDD      = 1.14
HEAT     = 125.0 - 30.0
HEAT_VTH = (125.0 + 273.15) / (30.0 + 273.15) - 1
EPS_OX   = 3.9 * 8.854e-3                  # fF/um

NFET = dict(tox=4.148e-3, dlc=0.0121071, dwc=0.026, dwj=0.026,
            vth0=0.495733, delvto=0.0301080, kt1=-0.23596, overlap=0.230831,
            cj=1.38926, tcj=0.000792, pb=0.7477, tpb=0.0012287, mj=0.42197,
            cjsw=0.0370888, tcjsw=1e-5, pbsw=0.1, tpbsw=0.0, mjsw=0.001,
            cjswg=0.206126, tcjswg=0.0, pbswg=0.79644, tpbswg=0.0, mjswg=0.8)
PFET = dict(tox=4.23e-3, dlc=-0.012, dwc=0.0, dwj=0.0,
            vth0=0.545834, delvto=0.106819, kt1=-0.677666, overlap=0.019293,
            cj=0.819287, tcj=0.0012407, pb=0.6587, tpb=0.001671, mj=0.3362,
            cjsw=0.0976941, tcjsw=0.00037357, pbsw=0.7418, tpbsw=0.001246, mjsw=0.2659,
            cjswg=0.255059, tcjswg=2e-12, pbswg=1.4338, tpbswg=0.0, mjswg=0.9274)

# N1's extracted capacitors in fF (signoff extract of the dco, layout of
# commit 2f6927f). Those to nets that swing against N1 inside its window
# count twice.
QUIET  = {"VDD": 3.03686, "VSS": 1.23354, "EN": 0.79107, "x1_mid": 1.01572, "x5_mid": 0.00301}
AGAINST = {"n5": 1.81538, "x2_x": 1.28292, "n2": 0.03947}


def junction(c0, pb, mj, volts=VDD):
    """Mean capacitance of a junction from 0 to volts of reverse bias."""
    return c0 * pb / (1 - mj) * ((1 + volts / pb) ** (1 - mj) - 1) / volts


def diffusion(model, area, perimeter, width):
    """Junction of one drain or source, with PD counting the gate edge (permod 1)."""
    edge = width - 2 * model["dwj"]
    terms = (("cj", "pb", "mj", area), ("cjsw", "pbsw", "mjsw", perimeter - edge),
             ("cjswg", "pbswg", "mjswg", edge))
    total = 0.0
    for cap, built_in, grading, size in terms:
        c0 = model[cap] * (1 + model["t" + cap] * HEAT)
        total += junction(c0, model[built_in] - model["t" + built_in] * HEAT, model[grading]) * size
    return total


def channel(model, width, length=0.35):
    """Inversion charge in fC of a device switched fully on, from the long-channel Vth."""
    vth = model["vth0"] + model["delvto"] + model["kt1"] * HEAT_VTH
    area = (width - 2 * model["dwc"]) * (length - 2 * model["dlc"])
    return EPS_OX / model["tox"] * area * (VDD - vth)


def overlap(model, width):
    return model["overlap"] * (width - 2 * model["dwc"])


def hand_n1():
    """N1's loads in fF, each over a full swing of VDD.

    gates: TG2's inverter (3 PFET and 2 NFET fingers). Each device turns
      on or off, so its gate takes its whole inversion charge, and the
      overlap to x2_x, which swings against N1, counts twice.
    drains: NAND1's pmos_a (3 fingers), pmos_b (EN) and nmos_a (4 fingers)
      with their diffusion on N1 as extracted. The junctions from 0 to VDD
      reverse bias, the overlap to N5 twice, and half the inversion charge
      of pmos_a at the end of a rise and of nmos_a at its start, which is
      the share of a device at VDS = 0.
    wiring: the capacitors of QUIET once and of AGAINST twice.
    """
    wide = 1.96
    gates = (3 * channel(PFET, wide) + 2 * channel(NFET, wide)) / VDD \
        + 3 * (3 * overlap(PFET, wide) + 2 * overlap(NFET, wide))

    # (AD or AS, PD or PS) on N1 of each finger
    pmos_a = [(0.5586, 4.49), (0.2744, 2.24), (0.2744, 2.24)]
    nmos_a = [(0.2744, 2.24)] * 4
    junctions = sum(diffusion(PFET, a, p, wide) for a, p in pmos_a) \
        + diffusion(PFET, 0.1197, 1.41, 0.42) \
        + sum(diffusion(NFET, a, p, wide) for a, p in nmos_a)
    overlaps = 2 * (3 * overlap(PFET, wide) + 4 * overlap(NFET, wide)) + overlap(PFET, 0.42)
    shares = (3 * channel(PFET, wide) + 4 * channel(NFET, wide)) / 2 / VDD
    drains = junctions + overlaps + shares

    wiring = sum(QUIET.values()) + 2 * sum(AGAINST.values())
    return {"gates": gates, "drains": drains, "wiring": wiring,
            "total": gates + drains + wiring}


def within(measured, hand):
    return LEAST <= measured / hand <= MOST


# ------------------------------------------------------------------------
# The extracted dco at ss_hot
# ------------------------------------------------------------------------
def run(command, **kwargs):
    try:
        result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True, **kwargs)
    except OSError as error:
        pytest.fail(f"{' '.join(map(str, command[:3]))} did not run: {error}")
    if result.returncode != 0:
        pytest.fail(f"{' '.join(map(str, command))} exited {result.returncode}: "
                    f"{result.stderr[-2000:]}{result.stdout[-2000:]}")
    return result.stdout


@pytest.fixture(scope="module")
def table(tmp_path_factory):
    pdk_root = os.environ.get("PDK_ROOT", "")
    if not pdk_root or not pathlib.Path(pdk_root, "sky130A/libs.tech/combined").is_dir():
        pytest.fail(f"no SKY130 models under PDK_ROOT = {pdk_root!r}")
    folder = tmp_path_factory.mktemp("load_table")
    run([SIGNOFF, "extract", "signoff/dco.toml", "dco", "--out", folder / "signoff",
         "--to", folder / "extracted"])
    header = folder / "header.spice"
    header.write_text(HEADER.read_text().replace("$PDK_ROOT", pdk_root))

    # A process of its own: the kit's library loads more slowly into a
    # library that has held a circuit before.
    figures = folder / "table.json"
    printed = run([sys.executable, "blocks/dco/load_table.py", "--netlist",
                   folder / "extracted" / "dco.spice", "--header", header, "--out",
                   folder / "run", "--json", figures],
                  env=os.environ | {"PYTHONPATH": str(ROOT)})
    print(printed)
    return json.loads(figures.read_text())


@pytest.mark.parametrize("term", ["gates", "drains", "wiring", "total"])
def test_n1_matches_the_hand_figures(table, term):
    hand = hand_n1()[term]
    measured = table["totals"]["n1"] if term == "total" else table["loads"]["n1"][term]
    assert within(measured, hand), f"N1 {term}: table {measured:.2f} fF, hand {hand:.2f} fF"


def test_n1_carries_no_bank_varactor_or_buffer(table):
    assert set(table["loads"]["n1"]) == {"gates", "drains", "wiring"}


@pytest.mark.parametrize("term", ["gates", "drains", "wiring", "total"])
def test_a_doubled_or_halved_hand_term_fails(table, term):
    hand = hand_n1()[term]
    measured = table["totals"]["n1"] if term == "total" else table["loads"]["n1"][term]
    assert not within(measured, 2 * hand)
    assert not within(measured, hand / 2)


def test_every_node_has_its_groups_and_positive_loads(table):
    for node, groups in load_table.EXPECTED.items():
        assert set(table["loads"][node]) == set(groups)
        assert all(value > 0 for value in table["loads"][node].values())
        assert table["totals"][node] == pytest.approx(sum(table["loads"][node].values()))


def test_coarse_banks_lie_near_32_units_of_the_unit_bench(table):
    # Each bank puts 31 switched units and the spare (switch gate on VSS) on
    # its node, a MIM and a plate capacitor each. The coarseunit bench puts
    # an off unit at 2.051 fF at ss_hot (document "Coarse bank unit", section 2).
    for node in ("n2", "n4"):
        assert table["counts"][node]["coarse"] == 64
        assert within(table["loads"][node]["coarse"], 32 * 2.051)


def test_rise_and_fall_agree(table):
    for node, edges in table["edges"].items():
        for group, rise in edges["rise"].items():
            assert rise == pytest.approx(edges["fall"][group], rel=0.1), (node, group)


# ------------------------------------------------------------------------
# Netlist
# ------------------------------------------------------------------------
def case(tmp_path, edit=lambda text: text):
    path = tmp_path / "dco.spice"
    path.write_text(edit(RING.read_text()))
    return path


def test_case_groups_every_terminal():
    netlist = load_table.read_netlist(RING)
    found = load_table.groups(netlist)
    names = {key: sorted(netlist.elements[index].name for index, _ in terminals)
             for key, terminals in found.items()}
    assert names[("n1", "drains")] == ["X0", "X1", "X2"]
    assert names[("n1", "gates")] == ["X4", "X5"]
    assert names[("n1", "wiring")] == ["Cw0", "Cw1"]
    assert names[("n2", "coarse")] == ["Cw3", "X24"]
    assert names[("n2", "fine")] == ["Cw4", "X28"]
    assert names[("n3", "vctrl")] == ["Cw6", "X31"]
    assert names[("n4", "wiring")] == ["Cw7"]
    assert names[("n5", "buffer")] == ["X20", "X21"]
    assert names[("n5", "gates")] == ["X0", "X2"]
    assert names[("n5", "wiring")] == ["Cw1", "Cw9"]
    assert set(found) == {(node, group) for node, groups in load_table.EXPECTED.items()
                          for group in groups}


def test_rewritten_case_hangs_every_group_from_a_source():
    netlist = load_table.read_netlist(RING)
    text = load_table.rewritten(netlist, load_table.groups(netlist))
    lines = text.splitlines()
    assert "VLT_N2_COARSE n2 n2_lt_coarse 0" in lines
    assert "X24 n2_lt_coarse plate2 sky130_fd_pr__cap_mim_m3_1 l=2.74 w=2.74" in lines
    assert "Cw1 n1_lt_wiring n5_lt_wiring 1.8e-15" in lines

    # nothing but the sources is left on a ring node
    for line in lines:
        tokens = line.split()
        if tokens and tokens[0][0] in "XC":
            assert not set(tokens) & set(load_table.RING), line


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(LoadError, match="cannot read the netlist"):
        load_table.read_netlist(tmp_path / "none.spice")


@pytest.mark.parametrize("line, message", [
    ("Cw99 n1 VSS", "cannot read the capacitor"),
    ("Cw99 n1 VSS 1e-15x", "is not a value"),
    ("Cw99 n1 VSS -1e-15", "negative capacitance"),
    ("R1 n1 VSS 10", "cannot read 'R1"),
    (".param w=1", "cannot read '.param"),
    ("X99 n1 VSS sky130_fd_pr__res_generic_po w=1 l=2", "not one of the kit devices"),
    ("X99 n1 n5 VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=1", "3 terminals"),
    ("X99 n1 n5 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1 l", "cannot read the parameters"),
])
def test_garbled_line_fails(tmp_path, line, message):
    path = case(tmp_path, lambda text: text.replace(".ends dco", f"{line}\n.ends dco"))
    with pytest.raises(LoadError, match=message):
        load_table.read_netlist(path)


def test_line_outside_the_subcircuit_fails(tmp_path):
    path = case(tmp_path, lambda text: text + "Cw99 n1 VSS 1e-15\n")
    with pytest.raises(LoadError, match="outside the .subckt dco"):
        load_table.read_netlist(path)


def test_missing_ends_fails(tmp_path):
    path = case(tmp_path, lambda text: text.replace(".ends dco", ""))
    with pytest.raises(LoadError, match="has no .ends"):
        load_table.read_netlist(path)


def test_missing_ring_node_fails(tmp_path):
    path = case(tmp_path, lambda text: text.replace(" n3 ", " n3b "))
    with pytest.raises(LoadError, match="no ring node N3"):
        load_table.groups(load_table.read_netlist(path))


@pytest.mark.parametrize("name, group, node", [
    ("X31", "vctrl", "N3"), ("X20", "buffer", "N5"), ("X26", "coarse", "N4"),
    ("Cw7", "wiring", "N4")])
def test_group_without_an_element_fails(tmp_path, name, group, node):
    def drop(text):
        lines = text.splitlines(keepends=True)
        index = next(k for k, line in enumerate(lines) if line.startswith(name + " "))
        del lines[index]
        while lines[index].startswith("+"):
            del lines[index]
        return "".join(lines)

    path = case(tmp_path, drop)
    if name == "X20":
        # the buffer's NFET is dropped too, and its PFET leaves b1 unused
        path = case(tmp_path, lambda text: drop(text).replace("X21 b1 n5", "X21 b1 VSS"))
    with pytest.raises(LoadError, match=f"no {group} element on {node}"):
        load_table.groups(load_table.read_netlist(path))


@pytest.mark.parametrize("line, message", [
    ("X99 n1 plate9 sky130_fd_pr__cap_mim_m3_1 l=2.74 w=2.74", "coarse load on N1"),
    ("X99 n5 well9 VSS sky130_fd_pr__cap_var_lvt w=2.65 l=0.18", "fine load on N5"),
    ("X99 b2 n3 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=1", "neither a device of the next"),
    ("X99 n1 n3 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=1", "not a device of the stage"),
    ("X99 OUT n2 n2 VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=1", "gate and its channel"),
    ("X99 OUT b1 VSS n4 sky130_fd_pr__nfet_01v8_lvt w=1 l=1", "body on N4"),
    ("X99 VSS n2 VSS sky130_fd_pr__cap_var_lvt w=2.65 l=0.18", "well or body on N2"),
])
def test_foreign_element_on_a_node_fails(tmp_path, line, message):
    path = case(tmp_path, lambda text: text.replace(".ends dco", f"{line}\n.ends dco"))
    with pytest.raises(LoadError, match=message):
        load_table.groups(load_table.read_netlist(path))


def test_command_reports_a_missing_netlist(tmp_path, capsys):
    code = load_table.main(["--netlist", str(tmp_path / "none.spice"), "--header", str(HEADER),
                            "--out", str(tmp_path / "run")])
    assert code == 1
    assert "cannot read the netlist" in capsys.readouterr().err


def test_header_needs_one_supply(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text("* corner\n.temp 125\n")
    with pytest.raises(LoadError, match="0 '.param vdd=' lines"):
        load_table.header_vdd(header)
    header.write_text(".param vdd=1.14\n.param vdd=1.2\n")
    with pytest.raises(LoadError, match="2 '.param vdd=' lines"):
        load_table.header_vdd(header)
    assert load_table.header_vdd(HEADER) == 1.14


# ------------------------------------------------------------------------
# Channel current and vectors
# ------------------------------------------------------------------------
@pytest.mark.parametrize("model", [load_table.NFET, load_table.PFET])
@pytest.mark.parametrize("terminal", [0, 2])
def test_channel_current_follows_the_sense_in_both_orders(model, terminal):
    # ngspice's id is the magnitude in the device's own sense, negated for a PFET
    element = load_table.Element("X1", ["d", "g", "s", "b"], model, "", 1)
    id_value = numpy.array([2e-6, 2e-6]) * (1 if model == load_table.NFET else -1)
    high, low = numpy.array([1.0, 1.0]), numpy.array([0.2, 0.2])
    into_drain = {load_table.NFET: (2e-6, -2e-6), load_table.PFET: (-2e-6, 2e-6)}[model]

    # drain above source, then below it
    found_high = load_table.dc_current(element, terminal, id_value, high, low)
    found_low = load_table.dc_current(element, terminal, id_value, low, high)
    sign = 1 if terminal == 0 else -1
    assert found_high == pytest.approx([sign * into_drain[0]] * 2)
    assert found_low == pytest.approx([sign * into_drain[1]] * 2)


class FakeSession:
    def __init__(self, vectors):
        self.vectors = vectors

    def vector(self, name):
        return self.vectors[name]


def test_unsaved_device_parameter_fails():
    session = FakeSession({"@m.x1[id]": numpy.array([1e-6]), "xdco.n1": numpy.zeros(5)})
    assert len(load_table.trace(session, "xdco.n1", 5)) == 5
    with pytest.raises(LoadError, match="1 points where the transient has 5"):
        load_table.trace(session, "@m.x1[id]", 5)


# ------------------------------------------------------------------------
# Edges and charge on made-up waveforms
# ------------------------------------------------------------------------
RAMP = 0.2e-9


def square(time, edges, vdd=1.0, low=0.0):
    """A wave that starts low and ramps between low and vdd at each edge time."""
    wave = numpy.full_like(time, low)
    level = low
    for moment in edges:
        target = vdd if level == low else low
        part = numpy.clip((time - moment + RAMP / 2) / RAMP, 0, 1)
        wave = numpy.where(time >= moment - RAMP / 2, level + (target - level) * part, wave)
        level = target
    return wave


def made_up_run(edges, capacitance, vdd=1.0, low=0.0, leak=0.0, stop=None):
    """A Run whose every group is capacitance[group] fF on the same wave at every node."""
    stop = stop or edges[-1] + 2e-9
    time = numpy.linspace(0, stop, 20001)
    wave = square(time, edges, vdd, low)
    slope = numpy.gradient(wave, time)
    waves, currents, counts = {}, {}, {}
    for node in load_table.RING:
        waves[node] = wave
        for group in load_table.EXPECTED[node]:
            currents[(node, group)] = capacitance[group] * 1e-15 * slope + leak
            counts[(node, group)] = 1
    return load_table.Run(time, waves, currents, counts, vdd)


CAPACITANCE = {"gates": 20.0, "drains": 15.0, "coarse": 60.0, "fine": 64.0, "vctrl": 12.0,
               "buffer": 2.7, "wiring": 12.0}


def periodic(period, count=6, start=1e-9):
    return [start + k * period / 2 for k in range(2 * count)]


def test_made_up_capacitances_come_back():
    table = load_table.tabulate(made_up_run(periodic(5e-9), CAPACITANCE))
    for node, groups in load_table.EXPECTED.items():
        for group in groups:
            assert table.loads[node][group] == pytest.approx(CAPACITANCE[group], rel=1e-3)
    assert table.mhz == pytest.approx(200.0, rel=1e-6)


@pytest.mark.parametrize("first, last", [(4e-9, 6e-9), (6e-9, 4e-9)])
def test_windows_follow_the_last_edge_and_period_in_both_orders(first, last):
    # four periods of the first length, then one of the last
    edges = periodic(first, count=4)
    edges += [edges[-1] + first / 2, edges[-1] + first / 2 + last / 2]
    edges += [edges[-1] + last / 2]
    time = numpy.linspace(0, edges[-1] + 3e-9, 40001)
    windows, period = load_table.edge_windows(time, square(time, edges), 1.0)
    assert period == pytest.approx(last, rel=1e-3)
    for edge, (start, stop) in windows.items():
        assert stop - start == pytest.approx(last / 2, rel=1e-3)
    assert sum(windows["rise"]) / 2 == pytest.approx(edges[-1], abs=1e-12)
    assert sum(windows["fall"]) / 2 == pytest.approx(edges[-2], abs=1e-12)


def test_too_few_periods_fail():
    edges = periodic(5e-9, count=3)
    time = numpy.linspace(0, edges[-1] + 2e-9, 8001)
    with pytest.raises(LoadError, match="rose through VDD/2 3 times"):
        load_table.edge_windows(time, square(time, edges), 1.0, "N1")


@pytest.mark.parametrize("share, fails", [(0.9, False), (1.1, True)])
def test_closure_limit(share, fails):
    # a DC leak that leaves share times the limit over one period
    edge_charge = CAPACITANCE["buffer"] * 1e-15 * 1.0
    leak = share * load_table.CLOSURE * edge_charge / 5e-9
    run = made_up_run(periodic(5e-9), CAPACITANCE, leak=leak)
    if fails:
        with pytest.raises(LoadError, match="N5 buffer.*does not act as a capacitance"):
            load_table.tabulate(run)
    else:
        load_table.tabulate(run)


@pytest.mark.parametrize("swing, fails", [(0.49, True), (0.51, False)])
def test_swing_limit(swing, fails):
    run = made_up_run(periodic(5e-9), CAPACITANCE, vdd=1.0)
    for node in load_table.RING:
        run.waves[node] = run.waves[node] * swing + 0.5 - swing / 2
    for key in run.currents:
        run.currents[key] = run.currents[key] * swing
    if fails:
        with pytest.raises(LoadError, match="less than 50% of VDD"):
            load_table.tabulate(run)
    else:
        table = load_table.tabulate(run)
        assert table.loads["n1"]["gates"] == pytest.approx(CAPACITANCE["gates"], rel=1e-3)


def test_report_lists_every_node():
    table = load_table.tabulate(made_up_run(periodic(5e-9), CAPACITANCE))
    text = load_table.rst_table(table)
    rows = [line.split() for line in text.splitlines() if line.startswith("N")]
    assert [row[0] for row in rows[1:]] == ["N1", "N2", "N3", "N4", "N5"]
    assert math.isclose(float(rows[1][-1]), sum(CAPACITANCE[g] for g in ("gates", "drains",
                                                                         "wiring")), rel_tol=1e-3)
