# ------------------------------------------------------------------------
# test_banks.py  coarse and fine bank layouts and the fine bank's sense
# ------------------------------------------------------------------------
import math
import os
import pathlib
import re
import subprocess
import sys

import klayout.db as kdb
import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "blocks" / "dco"))
import banks  # noqa: E402
import sim_figures  # noqa: E402
from sim_figures import FigureError  # noqa: E402

from nilgiri import tech  # noqa: E402
from nilgiri.cell import LayoutError  # noqa: E402

SIGNOFF = os.environ.get("SIGNOFF", "signoff")

GOOD = """signoff 1.6c: dco (analog, sky130)
finebank tt: c_f0_ff=32.926, c_f31_ff=58.536, increase_pct=77.777
Not a sign-off. Extracted netlists; runs in build/signoff/dco.sim.finebank/spec
"""


@pytest.fixture(scope="module")
def sizes():
    return banks.load_sizes()


def labels(cell):
    found = set()
    for spec in (tech.MET1_LABEL, tech.MET2_LABEL):
        for shape in cell.cell.shapes(cell.layer(spec)).each():
            found.add(shape.text.string)
    return found


# ------------------------------------------------------------------------
# Layouts
# ------------------------------------------------------------------------
def test_coarse_bank_ports(sizes):
    cell = banks.coarse_bank(sizes)
    assert cell.ports == ["N", "C[4]", "C[3]", "C[2]", "C[1]", "C[0]", "VSS"]
    assert labels(cell) == set(cell.ports)


def test_fine_bank_ports_and_devices(sizes):
    cell = banks.fine_bank(sizes)
    assert cell.ports == ["N", "F[4]", "F[3]", "F[2]", "F[1]", "F[0]", "VDD", "VSS"]
    assert labels(cell) == set(cell.ports)
    unit = sizes["fine.varactor"]["w"]
    for bit in range(5):
        lines = [line.split() for line in cell.devices
                 if "cap_var_lvt" in line and line.split()[2] == f"W{bit}"]
        total = sum(float(line[5][2:]) for line in lines)
        assert total == pytest.approx(unit * 2**bit, abs=1e-9), bit
        assert all(float(line[5][2:]) <= 4.0 + 1e-9 for line in lines), bit


def test_fine_bank_wells_follow_their_bits(sizes):
    cell = banks.fine_bank(sizes)
    for bit in range(5):
        lines = [line.split() for line in cell.devices if f"W{bit}" in line.split()]
        fets = [line for line in lines if "fet_01v8_lvt" in " ".join(line)]
        assert len(fets) == 2 and len(lines) > 2
        assert all(line[1:3] == [f"W{bit}", f"F[{bit}]"] for line in fets)


def ring_holes(cell, implant):
    """The inside of every closed tap ring under implant, as one Region."""
    def region(spec):
        return kdb.Region(cell.cell.begin_shapes_rec(cell.layer(spec)))

    rings = [ring for ring in region(tech.TAP).merged().each()
             if ring.holes() and (kdb.Region(ring) - region(implant)).is_empty()]
    hulls = kdb.Region([kdb.Polygon(list(ring.each_point_hull())) for ring in rings])
    return hulls - kdb.Region(rings)


def test_fine_bank_devices_sit_in_rings_of_their_kind(sizes):
    cell = banks.fine_bank(sizes)
    holes = {"ptap": ring_holes(cell, tech.PSDM), "ntap": ring_holes(cell, tech.NSDM)}
    kinds = {"varactor": "ptap", "nfet": "ptap", "pfet": "ntap"}
    found = 0
    for child, trans in cell.subcells:
        kind = getattr(child, "params", {}).get("kind")
        if kind in kinds:
            box = kdb.Region(child.bbox().transformed(trans).to_itype(cell.layout.dbu))
            assert (box - holes[kinds[kind]]).is_empty(), child.name
            found += 1
    assert found == 15


def test_fine_bank_refuses_a_driver_wider_than_its_slot(sizes):
    wide = dict(sizes, **{"fine.pmos": {"w": 6.0, "l": 0.35, "nf": 6}})
    with pytest.raises(LayoutError, match="pfet of bit 0 is wider"):
        banks.fine_bank(wide)


def test_bank_script_refuses_a_garbled_size_file(tmp_path):
    bad = tmp_path / "sizes.toml"
    text = (ROOT / "blocks" / "dco" / "sizes.toml").read_text()
    bad.write_text(re.sub(r"^(coarse\.mim .*w = )", r"\1-", text, flags=re.M))
    with pytest.raises(SystemExit, match="coarse.mim.w"):
        banks.main(["--out", str(tmp_path), "--sizes", str(bad)])


def test_bank_script_refuses_an_unknown_cell(tmp_path):
    with pytest.raises(SystemExit, match="unknown bank nokind"):
        banks.main(["--out", str(tmp_path), "nokind"])


# ------------------------------------------------------------------------
# Reading signoff sim
# ------------------------------------------------------------------------
def test_parse_reads_one_corner():
    assert sim_figures.parse(GOOD, "finebank", "tt") == {
        "c_f0_ff": 32.926, "c_f31_ff": 58.536, "increase_pct": 77.777}


@pytest.mark.parametrize("text, says", [
    ("", "no figures"),
    (GOOD.replace("finebank tt", "finebank ss_hot"), "no figures"),
    (GOOD.replace("c_f31_ff=58.536", "c_f31_ff=nan"), "is nan"),
    (GOOD.replace("c_f31_ff=58.536", "c_f31_ff=58.5.3"), "not a number"),
    (GOOD.replace("c_f31_ff=58.536", "c_f31_ff 58.536"), "cannot read"),
    (GOOD + GOOD.splitlines()[1], "printed twice"),
])
def test_parse_refuses_missing_or_garbled_output(text, says):
    with pytest.raises(FigureError, match=says):
        sim_figures.parse(text, "finebank", "tt")


def test_fine_sense_in_both_orders():
    assert sim_figures.fine_sense({"c_f0_ff": 30.0, "c_f31_ff": 30.001}) == pytest.approx(0.001)
    with pytest.raises(FigureError, match="not more than"):
        sim_figures.fine_sense({"c_f0_ff": 30.001, "c_f31_ff": 30.0})
    with pytest.raises(FigureError, match="not more than"):
        sim_figures.fine_sense({"c_f0_ff": 30.0, "c_f31_ff": 30.0})


@pytest.mark.parametrize("figures", [{"c_f0_ff": 30.0}, {"c_f31_ff": 30.0},
                                     {"c_f0_ff": 0.0, "c_f31_ff": 1.0}])
def test_fine_sense_refuses_missing_figures(figures):
    with pytest.raises(FigureError):
        sim_figures.fine_sense(figures)


# ------------------------------------------------------------------------
# The extracted fine bank at tt
# ------------------------------------------------------------------------
def test_extracted_fine_bank_adds_capacitance_with_the_code():
    if not (ROOT / "build" / "gds" / "fine_bank.gds").exists():
        pytest.fail("build/gds/fine_bank.gds is missing; run make first")
    figures = sim_figures.simulate("signoff/dco.toml", "finebank", "tt", cwd=ROOT)
    swing = sim_figures.fine_sense(figures)
    assert swing > 5.0


# ------------------------------------------------------------------------
# N's extracted wiring
# ------------------------------------------------------------------------
# Each varactor finger's own gate bus and poly bar give N about 0.25 fF to
# the finger's well and 0.12 fF to the substrate, and the four bridges
# between the wells about 0.55 fF. That is 12.30 fF, or 0.397 fF a finger,
# at the LSB of 2.45 um, and 0.413 and 0.412 fF a finger at 1.5 and 3.5 um.
# The routed layout of commit 31d191c had 0.74 fF a finger, and the same row
# with the ring at its usual clearance 0.47 fF.
FINGER_FF = 0.42
WELL_FF   = 0.30
REST_FF   = 0.1


def n_wiring(text):
    """{net: fF} of the wiring capacitors on N in Magic's netlist of fine_bank."""
    if not re.search(r"(?m)^\.subckt fine_bank\s", text):
        raise ValueError("no subcircuit fine_bank")
    wiring = {}
    for line in text.splitlines():
        if not line.startswith("Cw"):
            continue
        fields = line.split()
        try:
            farads = float(fields[3])
        except (IndexError, ValueError):
            raise ValueError(f"cannot read {line!r}") from None
        if len(fields) != 4 or not math.isfinite(farads) or farads < 0:
            raise ValueError(f"cannot read {line!r}")
        if "N" in fields[1:3]:
            net = (fields[2] if fields[1] == "N" else fields[1]).upper()
            wiring[net] = wiring.get(net, 0.0) + farads * 1e15
    if not wiring:
        raise ValueError("no wiring capacitor on N")
    return wiring


def over_bounds(wiring, fingers):
    """Where N's wiring passes its bounds, for the varactor fingers of each bit."""
    problems = []
    total = sum(wiring.values())
    if total > FINGER_FF * sum(fingers):
        problems.append(f"N has {total:.3f} fF of wiring, over {FINGER_FF} fF "
                        f"for each of {sum(fingers)} fingers")
    for bit, count in enumerate(fingers):
        well = f"W{bit}"
        if well not in wiring:
            problems.append(f"no wiring from N to {well}")
        elif wiring[well] > WELL_FF * count:
            problems.append(f"N to {well} is {wiring[well]:.3f} fF, over {WELL_FF} fF "
                            f"for each of {count} fingers")
    rest = sum(value for net, value in wiring.items()
               if net != "VSS" and not re.fullmatch(r"W\d+", net))
    if rest > REST_FF:
        problems.append(f"N to other nets is {rest:.3f} fF, over {REST_FF} fF")
    return problems


def extracted(folder, cell, signoff=SIGNOFF):
    """Magic's netlist of a fine bank written to folder, through signoff extract."""
    (folder / "netlist").mkdir(parents=True, exist_ok=True)
    (folder / "netlist" / "fine_bank.spice").write_text(cell.spice())
    command = [signoff, "extract", "signoff/dco.toml", "fine_bank", "-D", f"build={folder}",
               "--out", str(folder / "signoff"), "--to", str(folder / "extracted")]
    try:
        result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True, timeout=300)
    except (OSError, subprocess.TimeoutExpired) as error:
        pytest.fail(f"signoff extract did not run: {error}")
    path = folder / "extracted" / "fine_bank.spice"
    if result.returncode != 0 or not path.is_file():
        pytest.fail(f"signoff extract failed with exit {result.returncode}: "
                    f"{(result.stdout + result.stderr)[-600:]}")
    return path.read_text()


def written(folder, sizes):
    cell = banks.fine_bank(sizes)
    (folder / "gds").mkdir(parents=True, exist_ok=True)
    cell.write_gds(folder / "gds" / "fine_bank.gds")
    return cell


NETLIST = """.subckt fine_bank N F[4] F[3] F[2] F[1] F[0] VDD VSS
Cw0 N VSS 1.0e-15
Cw1 w0 N 2.0e-16
Cw2 N w1 4.0e-16
Cw3 F[0] w0 5.0e-16
.ends fine_bank
"""


def test_n_wiring_reads_n_in_both_places():
    assert n_wiring(NETLIST) == pytest.approx({"VSS": 1.0, "W0": 0.2, "W1": 0.4})


@pytest.mark.parametrize("text, says", [
    ("", "no subcircuit"),
    (NETLIST.replace("N VSS 1.0e-15", "N VSS"), "cannot read"),
    (NETLIST.replace("1.0e-15", "1.0e-1.5"), "cannot read"),
    (NETLIST.replace("1.0e-15", "nan"), "cannot read"),
    (NETLIST.replace("1.0e-15", "-1.0e-15"), "cannot read"),
    (NETLIST.replace(" N ", " X ").replace(" N\n", " X\n"), "no wiring capacitor on N"),
])
def test_n_wiring_refuses_missing_or_garbled_netlists(text, says):
    with pytest.raises(ValueError, match=says):
        n_wiring(text)


GOOD_WIRING = {"VSS": 0.4, "W0": 0.25, "W1": 0.5, "F[0]": 0.05}


def test_over_bounds_passes_wiring_inside_them():
    assert over_bounds(GOOD_WIRING, [1, 2]) == []


@pytest.mark.parametrize("change, says", [
    ({"VSS": 0.47}, "N has 1.270 fF of wiring, over 0.42 fF for each of 3 fingers"),
    ({"VSS": 0.0, "W1": 0.61}, "N to W1 is 0.610 fF, over 0.3 fF for each of 2 fingers"),
    ({"VSS": 0.3, "F[0]": 0.06, "VDD": 0.05}, "N to other nets is 0.110 fF, over 0.1 fF"),
    ({"W1": None}, "no wiring from N to W1"),
])
def test_over_bounds_names_each_bound_passed(change, says):
    wiring = {net: value for net, value in dict(GOOD_WIRING, **change).items()
              if value is not None}
    assert over_bounds(wiring, [1, 2]) == [says]


def test_extracted_fine_bank_keeps_n_wiring_inside_its_bounds(tmp_path, sizes):
    cell = written(tmp_path, sizes)
    wiring = n_wiring(extracted(tmp_path, cell))
    unit = sizes["fine.varactor"]["w"]
    assert over_bounds(wiring, [banks.fingers(unit * 2**bit) for bit in range(5)]) == []


def test_extraction_fails_without_signoff(tmp_path, sizes):
    cell = written(tmp_path, sizes)
    with pytest.raises(pytest.fail.Exception, match="did not run"):
        extracted(tmp_path, cell, signoff=str(tmp_path / "no-signoff"))


def test_extraction_fails_on_a_garbled_layout(tmp_path, sizes):
    cell = written(tmp_path, sizes)
    (tmp_path / "gds" / "fine_bank.gds").write_bytes(b"not a layout")
    with pytest.raises(pytest.fail.Exception, match="signoff extract failed"):
        extracted(tmp_path, cell)
