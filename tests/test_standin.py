# ------------------------------------------------------------------------
# test_standin.py  the R+C stand-in builder on hand-written netlists
# ------------------------------------------------------------------------
import pathlib
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "standin"
sys.path.insert(0, str(ROOT / "blocks" / "dco"))
import standin  # noqa: E402
from standin import StandinError  # noqa: E402

FF = 1e-15

# u1 and u2 of flat.spice, nets in inv2's port order (vss y a vdd)
PLACED = [("u1", "inv2", ["vss", "n1", "in", "vdd"]),
          ("u2", "inv2", ["vss", "out", "n1", "vdd"])]


def body(text):
    """The lines of the stand-in's top .subckt dco, without its header and .ends."""
    lines = text.splitlines()
    start = next(i for i, line in enumerate(lines) if line.startswith(".subckt dco "))
    end = lines.index(".ends", start)
    return lines[start + 1:end]


def capacitors(text):
    """{name: farad} of the capacitors in the stand-in's top."""
    found = {}
    for line in body(text):
        words = line.split()
        if words[0].lower().startswith("c"):
            found[words[0]] = float(words[3])
    return found


def built(flat="flat.spice", cell="cell.spice", name="inv2", placed=PLACED, routes=None,
          folder=CASES, limit=1.0):
    flat = standin.read(pathlib.Path(folder) / flat, "dco")
    cells = {name: standin.read(pathlib.Path(folder) / cell, name)}
    return standin.build(flat, cells, placed, routes, shortfall_limit=limit)


def edited(tmp_path, name, drop=(), replace=()):
    """A copy of the case file name in tmp_path: device lines named in drop left out, then
    each (old, new) of replace put in."""
    lines = (CASES / name).read_text().splitlines()
    lines = [line for line in lines if not any(line.startswith(word + " ") for word in drop)]
    text = "\n".join(lines) + "\n"
    for old, new in replace:
        assert old in text
        text = text.replace(old, new)
    (tmp_path / name).write_text(text)
    return tmp_path


# ------------------------------------------------------------------------
# Two instances of a made-up cell
# ------------------------------------------------------------------------
def test_two_instances_drop_exactly_their_devices():
    text, report = built()
    devices = [line.split()[0] for line in body(text) if line.startswith("X")]
    assert devices == ["X0", "X7", "X8"]
    # the kept devices are the flat netlist's own lines
    flat = (CASES / "flat.spice").read_text().splitlines()
    for line in body(text):
        if line.startswith("X"):
            assert line in flat
    assert [m.devices for m in report.matches] == [["X1", "X2", "X3"], ["X4", "X5", "X6"]]
    assert [m.inner for m in report.matches] == [{"m": "net_1_2"}, {"m": "net_3_4"}]


def test_two_instances_instantiate_the_rc_cell_in_port_order():
    text, _ = built()
    lines = body(text)
    assert "xu1_rc vss n1 in vdd net_1_2 inv2_rc" in lines
    assert "xu2_rc vss out n1 vdd net_3_4 inv2_rc" in lines
    assert ".subckt inv2_rc vss y a vdd m" in text.splitlines()
    # the cell's body follows, as read
    after = text.split(".subckt inv2_rc vss y a vdd m\n", 1)[1]
    assert after.splitlines()[:3] == [
        "X0 y a vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35",
        "X1 y a m vss sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.35",
        "X2 m a vss vss sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.35"]


def test_two_instances_take_the_cell_capacitance_off_the_right_pairs():
    text, report = built()
    # by hand, fF: inv2 holds y-vss 0.3, m-vss 0.2, a-y 0.1
    #   u1: n1-vss 0.1 + 0.35 - 0.3 (Cw0 to zero first, then Cw1), in-n1 0.25 - 0.1,
    #       net_1_2-vss 0.5 - 0.2
    #   u2: out-vss 2 - 0.3, n1-out 0.4 - 0.1, net_3_4-vss 0.2 - 0.2
    #   Cw7 (inner net to top) and Cw8 (no cell) stay
    hand = {"Cw1": 0.15, "Cw2": 0.15, "Cw3": 0.3, "Cw4": 1.7, "Cw5": 0.3, "Cw7": 0.05,
            "Cw8": 0.7}
    found = capacitors(text)
    assert set(found) == set(hand)                     # Cw0 and Cw6 went to zero
    for name, value in hand.items():
        assert found[name] == pytest.approx(value * FF, rel=1e-9, abs=0), name
    assert report.taken_f == pytest.approx(1.2 * FF, rel=1e-9)
    assert report.shortfalls == {}


def test_from_files_finds_the_instances_in_the_schematic():
    text, report = standin.from_files(CASES / "flat.spice", {"inv2": CASES / "cell.spice"},
                                      CASES / "schematic.spice", replaced=("inv2",))
    # the schematic's instance names keep their x, and build() puts another before them
    assert [m.instance for m in report.matches] == ["xu1", "xu2"]
    assert text == built(placed=[("x" + name, cell, nets) for name, cell, nets in PLACED])[0]
    assert "xxu1_rc vss n1 in vdd net_1_2 inv2_rc" in body(text)


def test_mos_drain_source_swap_is_accepted():
    # X5 of flat.spice is u2's X1 (y a m vss, so OUT N1 net_3_4 VSS) with drain and source
    # swapped, as net_3_4 N1 OUT VSS
    assert "X5 net_3_4 N1 OUT VSS" in (CASES / "flat.spice").read_text()
    _, report = built()
    assert "X5" in report.matches[1].devices


def test_mos_drain_source_swap_of_every_device(tmp_path):
    swapped = [("X1 N1 IN VDD VDD", "X1 VDD IN N1 VDD"),
               ("X2 N1 IN net_1_2 VSS", "X2 net_1_2 IN N1 VSS"),
               ("X3 net_1_2 IN VSS VSS", "X3 VSS IN net_1_2 VSS"),
               ("X5 net_3_4 N1 OUT VSS", "X5 OUT N1 net_3_4 VSS")]
    folder = edited(tmp_path, "flat.spice", replace=swapped)
    text, report = built(folder=folder, cell=CASES / "cell.spice")
    assert [m.devices for m in report.matches] == [["X1", "X2", "X3"], ["X4", "X5", "X6"]]
    assert capacitors(text) == capacitors(built()[0])


def test_gate_and_drain_are_not_swapped(tmp_path):
    # u1's X0 pfet (y a vdd vdd) drawn with gate and drain exchanged is another device
    folder = edited(tmp_path, "flat.spice", replace=[("X1 N1 IN VDD VDD", "X1 IN N1 VDD VDD")])
    with pytest.raises(StandinError, match=r"u1 \(inv2\): no device of the flat netlist "
                                           r"matches X0"):
        built(folder=folder, cell=CASES / "cell.spice")


# ------------------------------------------------------------------------
# Shortfall
# ------------------------------------------------------------------------
def test_cell_capacitance_above_the_flat_is_clamped_and_reported():
    text, report = built("flat_pieces.spice", "pieces.spice", "rcinv",
                         [("u1", "rcinv", ["in", "out", "vdd", "vss"])])
    # rcinv holds k-vdd 0.25 fF and the flat netlist net_k-VDD 0.1 fF
    assert "Cw3" not in capacitors(text)
    assert list(report.shortfalls) == [("net_k", "vdd")]
    assert report.shortfalls[("net_k", "vdd")] == pytest.approx(0.15 * FF, rel=1e-9)
    assert "shortfall net_k-vdd: 0.150 fF more in the cells than in the flat netlist" \
        in standin.describe(report)


@pytest.mark.parametrize("factor, fails", [(0.99, True), (1.01, False)])
def test_shortfall_just_past_its_limit_fails(factor, fails):
    # 0.15 fF lacking against 0.78 fF taken off, 19.2 %
    placed = [("u1", "rcinv", ["in", "out", "vdd", "vss"])]
    _, report = built("flat_pieces.spice", "pieces.spice", "rcinv", placed)
    share = sum(report.shortfalls.values()) / report.taken_f
    assert share == pytest.approx(0.15 / 0.78, rel=1e-6)
    if fails:
        with pytest.raises(StandinError, match="do not describe one layout"):
            built("flat_pieces.spice", "pieces.spice", "rcinv", placed, limit=share * factor)
    else:
        built("flat_pieces.spice", "pieces.spice", "rcinv", placed, limit=share * factor)


# ------------------------------------------------------------------------
# R and C cell, nets split into pieces
# ------------------------------------------------------------------------
def test_pieces_are_summed_by_net():
    text, report = built("flat_pieces.spice", "pieces.spice", "rcinv",
                         [("u1", "rcinv", ["in", "out", "vdd", "vss"])])
    # by hand, fF: y-vss 0.1 + 0.2, m-vss 0.05 + 0.15, a-y 0.1, k-vdd 0.25 (0.1 taken),
    # k-y 0.08; C7 lies between two pieces of y and is no capacitance between nets
    hand = {"Cw0": 1 - 0.3, "Cw1": 0.5 - 0.2, "Cw2": 0.3 - 0.1, "Cw4": 0.5 - 0.08}
    found = capacitors(text)
    assert set(found) == set(hand)
    for name, value in hand.items():
        assert found[name] == pytest.approx(value * FF, rel=1e-9, abs=0), name
    assert report.taken_f == pytest.approx((0.3 + 0.2 + 0.1 + 0.1 + 0.08) * FF, rel=1e-9)
    cell = standin.read(CASES / "pieces.spice", "rcinv")
    assert standin.net_capacitance(cell, {"a", "y", "vdd", "vss", "k", "m"}) == pytest.approx({
        frozenset(("y", "vss")): 0.3 * FF, frozenset(("m", "vss")): 0.2 * FF,
        frozenset(("a", "y")): 0.1 * FF, frozenset(("k", "vdd")): 0.25 * FF,
        frozenset(("k", "y")): 0.08 * FF}, rel=1e-9)


def test_pieces_inner_node_is_the_net_or_its_first_piece():
    cell = standin.read(CASES / "pieces.spice", "rcinv")
    # k exists as a node of its own; m only as m__1 and m__2 (m__2 comes first in the file)
    assert standin.inner_nodes(cell) == {"k": "k", "m": "m__1"}
    text, report = built("flat_pieces.spice", "pieces.spice", "rcinv",
                         [("u1", "rcinv", ["in", "out", "vdd", "vss"])])
    assert report.matches[0].inner == {"k": "net_k", "m": "net_m"}
    assert "xu1_rc in out vdd vss net_k net_m rcinv_rc" in body(text)
    assert ".subckt rcinv_rc a y vdd vss k m__1" in text.splitlines()
    assert "R2 m__2 m__1 20" in text.splitlines()


# ------------------------------------------------------------------------
# Inner nets that connect alike
# ------------------------------------------------------------------------
def reversed_body(source, target):
    """source with the lines inside each .subckt in reverse order."""
    out, inside = [], []
    collecting = False
    for line in source.read_text().splitlines():
        if line.startswith(".subckt"):
            out.append(line)
            collecting, inside = True, []
        elif line.startswith(".ends"):
            out.extend(reversed(inside))
            out.append(line)
            collecting = False
        elif collecting:
            inside.append(line)
        else:
            out.append(line)
    target.write_text("\n".join(out) + "\n")


@pytest.mark.parametrize("cell_reversed", [False, True])
@pytest.mark.parametrize("flat_reversed", [False, True])
def test_alike_nets_are_told_apart_by_their_capacitors(tmp_path, cell_reversed, flat_reversed):
    for name, flip in (("alike.spice", cell_reversed), ("flat_alike.spice", flat_reversed)):
        if flip:
            reversed_body(CASES / name, tmp_path / name)
        else:
            (tmp_path / name).write_text((CASES / name).read_text())
    text, report = built("flat_alike.spice", "alike.spice", "pair",
                         [("u1", "pair", ["a", "b", "c", "vss"])], folder=tmp_path)
    # n1 (1 fF to b) is q (1.1 fF to B), n2 (1 fF to c) is p (1.2 fF to C)
    assert report.matches[0].inner == {"n1": "q", "n2": "p"}
    assert "xu1_rc a b c vss q p pair_rc" in body(text)
    found = capacitors(text)
    assert found["Cw0"] == pytest.approx(0.2 * FF, rel=1e-9)
    assert found["Cw1"] == pytest.approx(0.1 * FF, rel=1e-9)
    assert report.shortfalls == {}


# Two cell ports on one flat net: their capacitors to an inner net add up,
# whichever line comes first.
@pytest.mark.parametrize("cell", ["tied_bc", "tied_cb"])
def test_alike_nets_with_two_ports_on_one_flat_net(cell):
    # n1 holds 1.1 fF to b and c together, which both lie on T, and is q (1.1 fF to T);
    # tied_bc and tied_cb differ only in the order of n1's two capacitor lines
    _, report = built("flat_tied.spice", "tied.spice", cell,
                      [("u1", cell, ["a", "t", "t", "vss"])])
    assert report.matches[0].inner == {"n1": "q", "n2": "p"}


# ------------------------------------------------------------------------
# Failures
# ------------------------------------------------------------------------
def test_device_missing_from_the_flat_netlist(tmp_path):
    # u1's X0 (y a vdd vdd) touches only ports, so its nets are all found
    folder = edited(tmp_path, "flat.spice", drop=["X1"])
    with pytest.raises(StandinError, match=r"u1 \(inv2\): no device of the flat netlist matches "
                                           r"X0 sky130_fd_pr__pfet_01v8_lvt w=1.0 l=0.35 on "
                                           r"n1 in vdd vdd"):
        built(folder=folder, cell=CASES / "cell.spice")


def test_device_on_an_inner_net_missing_from_the_flat_netlist(tmp_path):
    folder = edited(tmp_path, "flat.spice", drop=["X6"])
    with pytest.raises(StandinError, match=r"u2 \(inv2\): 1 inner nets connect like m, and 0 "
                                           r"nets of the flat netlist do"):
        built(folder=folder, cell=CASES / "cell.spice")


def test_inner_net_with_no_device():
    with pytest.raises(StandinError, match=r"u1 \(floating\): inner nets with no device.*: z$"):
        built(cell="bad_cells.spice", name="floating",
              placed=[("u1", "floating", PLACED[0][2])])


def test_wrong_port_count():
    with pytest.raises(StandinError, match=r"u2: 3 nets for the 4 ports of inv2"):
        built(placed=[PLACED[0], ("u2", "inv2", ["vss", "out", "n1"])])


@pytest.mark.parametrize("cell, message", [
    ("unknown_model", r"model sky130_fd_pr__nfet_01v8 is not one of the extracted kit devices"),
    ("garbled", r"bad_cells.spice:\d+: '0.3xf' is not a number"),
    ("three_nets", r"sky130_fd_pr__nfet_01v8_lvt with 3 nets"),
    ("empty", r".subckt empty holds no device"),
    ("no_ends", r".subckt no_ends has no .ends"),
    ("absent", r"bad_cells.spice has no .subckt absent"),
])
def test_bad_cell_file(cell, message):
    with pytest.raises(StandinError, match=message):
        standin.read(CASES / "bad_cells.spice", cell)


def test_garbled_device_size(tmp_path):
    folder = edited(tmp_path, "flat.spice", replace=[("X8 x9_x N1 VSS VSS "
                                                      "sky130_fd_pr__nfet_01v8_lvt w=0.42",
                                                      "X8 x9_x N1 VSS VSS "
                                                      "sky130_fd_pr__nfet_01v8_lvt w=0,42")])
    with pytest.raises(StandinError, match=r"flat.spice:\d+: '0,42' is not a number"):
        standin.read(folder / "flat.spice", "dco")


# ------------------------------------------------------------------------
# Routes
# ------------------------------------------------------------------------
TG_PLACED = [("u1", "tg_stage", PLACED[0][2]), ("u2", "tg_stage", PLACED[1][2])]


def test_route_is_put_between_the_stage_output_and_the_node():
    text, report = built(name="tg_stage", placed=TG_PLACED, routes={"n1": 12.5})
    lines = body(text)
    assert "xu1_rc vss n1__route in vdd net_1_2 tg_stage_rc" in lines      # u1 drives n1
    assert "xu2_rc vss out n1 vdd net_3_4 tg_stage_rc" in lines             # u2 reads n1
    assert "Rroute_n1 n1__route n1 12.5" in lines
    assert report.routes == {"n1": 12.5}
    assert "route n1: 12.50 Ohm" in standin.describe(report)


def test_route_on_a_node_no_replaced_stage_drives():
    with pytest.raises(StandinError, match=r"route in has no driving stage"):
        built(name="tg_stage", placed=TG_PLACED, routes={"in": 12.5})
    # inv2 is no stage, so it drives no route
    with pytest.raises(StandinError, match=r"route n1 has no driving stage"):
        built(routes={"n1": 12.5})


@pytest.mark.parametrize("ohm", [0, -3.0, 0.0, float("nan"), float("inf"), "12"])
def test_route_that_is_no_resistance(ohm):
    with pytest.raises(StandinError, match=r"route n1: .* Ohm is no resistance"):
        built(name="tg_stage", placed=TG_PLACED, routes={"n1": ohm})


# ------------------------------------------------------------------------
# Alike nets told apart only by their capacitance to each other
# ------------------------------------------------------------------------
CHAIN = ["p1", "p2", "p3", "p4", "p5"]


def chain_cell(order):
    """A cell of five alike inner nets coupled in a chain p1-p2-p3-p4-p5."""
    lines = [".subckt chain a vss"]
    lines += [f"X{index} {net} a vss vss sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.35"
              for index, net in enumerate(CHAIN)]
    couplings = [f"C{index} {first} {second} {0.1 * (index + 1):g}f"
                 for index, (first, second) in enumerate(zip(CHAIN, CHAIN[1:]))]
    lines += [couplings[index] for index in order]
    return "\n".join(lines + [".ends"]) + "\n"


def chain_flat(names, order):
    """The same chain in a flat netlist under other names, lines in the given order."""
    lines = [".subckt dco A VSS"]
    lines += [f"X{index} {net} A VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.35"
              for index, net in enumerate(reversed(names))]
    couplings = [f"Cw{index} {first} {second} {0.1 * (index + 1):g}f"
                 for index, (first, second) in enumerate(zip(names, names[1:]))]
    lines += [couplings[index] for index in order]
    return "\n".join(lines + [".ends"]) + "\n"


@pytest.mark.parametrize("order", [[0, 1, 2, 3], [3, 2, 1, 0]])
def test_alike_nets_coupled_only_to_each_other_keep_their_neighbours(tmp_path, order):
    # No capacitor to a port tells the five nets apart, so the assignment
    # by capacitance to mapped nets is blind; the swaps must find the chain.
    names = ["q4", "q1", "q5", "q2", "q3"]
    (tmp_path / "cell.spice").write_text(chain_cell(order))
    (tmp_path / "flat.spice").write_text(chain_flat(names, order))
    text, report = built(name="chain", placed=[("u1", "chain", ["a", "vss"])], folder=tmp_path)
    mapping = report.matches[0].inner
    assert [mapping[net] for net in CHAIN] == names
    assert report.shortfalls == {}
