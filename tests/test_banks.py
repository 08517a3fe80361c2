# ------------------------------------------------------------------------
# test_banks.py  coarse and fine bank layouts and the fine bank's sense
# ------------------------------------------------------------------------
import pathlib
import re
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "blocks" / "dco"))
import banks  # noqa: E402
import sim_figures  # noqa: E402
from sim_figures import FigureError  # noqa: E402

from nilgiri import tech  # noqa: E402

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
    for bit in range(5):
        assert set(cell.routes[f"W{bit}"].joined) == {0, 1}


def test_fine_bank_wells_follow_their_bits(sizes):
    cell = banks.fine_bank(sizes)
    for bit in range(5):
        lines = [line.split() for line in cell.devices if f"W{bit}" in line.split()]
        fets = [line for line in lines if "fet_01v8_lvt" in " ".join(line)]
        assert len(fets) == 2 and len(lines) > 2
        assert all(line[1:3] == [f"W{bit}", f"F[{bit}]"] for line in fets)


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
