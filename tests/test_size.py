# ------------------------------------------------------------------------
# test_size.py  sizing script of the oscillator
# ------------------------------------------------------------------------
import math
import pathlib
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "blocks" / "dco"))
import bank_schematics  # noqa: E402
import size  # noqa: E402

# ------------------------------------------------------------------------
# Figures of a candidate
# ------------------------------------------------------------------------
def table(step=0.2):
    return {(coarse, fine): (1e3 / (2.6 + step * coarse + 0.01 * fine), 120.0)
            for coarse in (0, 8, 9, 10, 11, 12, 31) for fine in (0, 16, 31)}


def test_overlap_in_coarse_steps():
    figures = table()
    step = figures[(8, 0)][0] - figures[(9, 0)][0]
    assert size.overlap(figures, 8) == pytest.approx((figures[(8, 0)][0] - figures[(8, 31)][0]) / step)


def test_overlap_of_a_step_that_does_not_fall_fails():
    figures = table()
    figures[(9, 0)] = figures[(8, 0)]
    with pytest.raises(size.SizingError, match="does not lower"):
        size.overlap(figures, 8)


def report(fast=215.0, slow=185.0, overlap=1.45, steps=(0.5, 0.5, 0.5, 0.5), idd=200.0,
           schematic=197.0, gains=(7.0, 5.5, 9.0), fine=0.2, nominal=206.0, cold=1.3):
    corners = ("tt", "ss_hot", "ff_cold", "ss_cold")
    found = {corner: {"fast": 300.0, "slow": 120.0, "overlap": 2.0, "overlap_at": 0,
                      "least_step_pct": step, "least_step_at": 3}
             for corner, step in zip(corners, steps)}
    found["ss_hot"].update(fast=fast, overlap=overlap)
    found["ff_cold"]["slow"] = slow
    found["ss_cold"]["overlap"] = cold
    found["nominal_ss_fast"] = nominal
    found["found"] = {"code": (12, 16), "mhz": 200.0, "idd_ua": idd, "largest_fine_pct": 0.3,
                      "least_fine_pct": fine}
    found["schematic_ff_slow"] = schematic
    found["gain"] = {corner: ((10, 16), gain) for corner, gain in zip(corners[:3], gains)}
    found["uncalibrated"] = {}
    return found


def test_a_corner_without_200_mhz_is_named():
    found = report()
    found["uncalibrated"] = {"ss_hot": "200 MHz is above the fastest code"}
    del found["gain"]["ss_hot"]
    assert [line for line in size.misses(found) if "no code at ss_hot" in line]


def test_a_candidate_inside_every_target_misses_nothing():
    assert size.misses(report()) == []


@pytest.mark.parametrize("change,words", [
    ({"fast": 209.9}, "fastest code at ss_hot"),
    ({"slow": 190.1}, "slowest code at ff_cold"),
    ({"overlap": 1.399}, "least fine range"),
    ({"steps": (0.5, -0.01, 0.5, 0.5)}, "does not lower the frequency at ss_hot"),
    ({"steps": (0.0, 0.5, 0.5, 0.5)}, "does not lower the frequency at tt"),
    ({"idd": 250.1}, "supply current"),
    ({"fine": -0.001}, "fine step"),
    ({"schematic": 200.0}, "schematic"),
    ({"gains": (7.0, 4.99, 9.0)}, "VCTRL gain"),
    ({"gains": (40.01, 6.0, 9.0)}, "VCTRL gain"),
    ({"nominal": 204.9}, "nominal wiring"),
    ({"cold": 1.199}, "fine range at ss_cold"),
    ({"steps": (0.5, 0.5, 0.5, -0.01)}, "does not lower the frequency at ss_cold"),
])
def test_a_target_just_missed_is_named(change, words):
    found = size.misses(report(**change))
    assert len(found) == 1 and words in found[0], found


def test_margins_take_each_extreme_corner():
    margin_ss, margin_ff = size.margins(report(fast=220.0, slow=170.0))
    assert margin_ss == pytest.approx(10.0)
    assert margin_ff == pytest.approx(15.0)


# ------------------------------------------------------------------------
# Netlist edits
# ------------------------------------------------------------------------
NETLIST_TEXT = """.subckt dco OUT EN C[4] C[3] C[2] C[1] C[0] VSS
X1 N5 EN N1 VDD VSS nand_stage
XC2 N2 C[4] C[3] C[2] C[1] C[0] VSS coarse_bank
XC4 N4 C[4] C[3] C[2] C[1] C[0] VSS coarse_bank
XF1 N2 F[4] F[3] F[2] F[1] F[0] VDD VSS fine_bank
XCV3_0 N3 VCTRL VSS sky130_fd_pr__cap_var_lvt W=2.94 L=0.18
.ends
"""


def test_bankless_netlist_keeps_the_varactor(tmp_path):
    path = tmp_path / "dco.spice"
    path.write_text(NETLIST_TEXT)
    text = size.edited(path, tmp_path / "out.spice", size.BANKS, ()).read_text()
    assert "XC2 " not in text and "XC4 " not in text and "XF1 " not in text
    assert "XCV3_0 N3" in text and "X1 N5" in text


def test_added_instance_goes_into_the_dco_subcircuit(tmp_path):
    path = tmp_path / "dco.spice"
    path.write_text(NETLIST_TEXT + ".subckt other A\n.ends\n")
    line = "XC1 N1 C[4] C[3] C[2] C[1] C[0] VSS coarse_bank"
    text = size.edited(path, tmp_path / "out.spice", (), [line]).read_text()
    assert text.index(line) < text.index(".ends")


def test_adding_without_a_dco_subcircuit_fails(tmp_path):
    path = tmp_path / "dco.spice"
    path.write_text(NETLIST_TEXT.replace(".subckt dco ", ".subckt other "))
    with pytest.raises(size.SizingError, match="no .subckt dco"):
        size.edited(path, tmp_path / "out.spice", (), ["XC1 N1 VSS coarse_bank"])


# ------------------------------------------------------------------------
# Measured wiring
# ------------------------------------------------------------------------
CASES    = ROOT / "tests" / "cases" / "wiring_measured"
MEASURED = {"N1": 1.39, "N2": 5.24, "N3": 6.12, "N4": 4.36, "N5": 5.86}


@pytest.fixture
def no_allowance(monkeypatch):
    def refused(*args, **kwargs):
        raise AssertionError("wiring.allowance() ran in place of the measured wiring")
    monkeypatch.setattr(size.wiring, "allowance", refused)


def case_extraction(dco):
    def extract(folder, cells, cores=1):
        paths = {cell: CASES / "cells" / f"{cell}.spice" for cell in size.extracted.CELLS}
        return {"dco": CASES / dco, **paths}
    return extract


def test_measured_table_is_used_as_given(no_allowance):
    candidate = size.Candidate.__new__(size.Candidate)
    candidate.node_wiring = size.top_wiring("unused.spice", "unused", dict(MEASURED))
    candidate.factors = {"tt": 1.0, "ss_hot": 1.3848}
    assert candidate.node_wiring == MEASURED
    lines = candidate.extra("ss_hot").splitlines()
    assert lines[2] == f"CWN3 XDCO.N3 0 {6.12 * 1.3848:.4g}f"
    assert candidate.extra("tt").splitlines()[0] == "CWN1 XDCO.N1 0 1.39f"


@pytest.mark.parametrize("change,words", [
    ({"N3": None}, "gives nothing for N3"),
    ({"N5": -0.2}, "N5 is -0.2"),
    ({"N2": float("nan")}, "N2 is nan"),
    ({"N6": 1.0}, "N6, which are not ring nodes"),
])
def test_faulty_measured_table_fails(no_allowance, change, words):
    table = {**MEASURED, **change}
    table = {node: value for node, value in table.items() if value is not None}
    with pytest.raises(size.SizingError, match=words):
        size.top_wiring("unused.spice", "unused", table)


def test_measured_wiring_takes_the_extracted_figures(tmp_path, monkeypatch, no_allowance):
    monkeypatch.setattr(size.wiring_measured, "extract", case_extraction("dco_known.spice"))
    found = size.measured_wiring(tmp_path, netlist=CASES / "schematic.spice")
    assert found == pytest.approx({"N1": 0.70, "N2": 3.70, "N3": 1.25, "N4": 2.30, "N5": 1.80})


def test_node_missing_from_the_extraction_fails(tmp_path, monkeypatch, no_allowance):
    monkeypatch.setattr(size.wiring_measured, "extract", case_extraction("dco_missing_node.spice"))
    with pytest.raises(size.SizingError, match="has no net N3"):
        size.measured_wiring(tmp_path, netlist=CASES / "schematic.spice")


def test_failed_extraction_fails(tmp_path, monkeypatch, no_allowance):
    def extract(folder, cells, cores=1):
        raise size.wiring_measured.MeasureError("signoff extract failed for dco")
    monkeypatch.setattr(size.wiring_measured, "extract", extract)
    with pytest.raises(size.SizingError, match="signoff extract failed for dco"):
        size.measured_wiring(tmp_path, netlist=CASES / "schematic.spice")


def test_measured_wiring_is_named_in_the_summary():
    candidate = size.Candidate.__new__(size.Candidate)
    candidate.node_wiring, candidate.measured = dict(MEASURED), True
    candidate.factors = {"ss_hot": 1.3848, "ff_cold": 0.7836}
    candidate.plate_factors = {"ss_hot": (2.096, 1.2), "ff_cold": (0.699, 0.81)}
    corner = {"fast": 210.0, "slow": 190.0, "overlap": 1.5, "overlap_at": 0,
              "least_step_pct": 1.6}
    found = {name: dict(corner) for name in ("tt", "ss_hot", "ff_cold", "ss_cold")}
    found.update(bankless_ss_hot=300.0, nominal_ss_fast=230.0, schematic_ff_slow=197.0,
                 schematic_ss_fast=240.0, gain={}, uncalibrated={}, cpu_s=1.0)
    model = {"nand": (20.0, 3.4), "currents": {"up_ih_ua": 200.0, "up_il_ua": 100.0,
                                               "down_ih_ua": 200.0, "down_il_ua": 100.0}}
    first = size.summary(model, candidate, found, "abc1234")[0]
    assert "N3 6.1, N4 4.4, N5 5.9 fF measured on the build's dco layout" in first
    assert "wiring_measured.py at abc1234" in first and "allowance" not in first


# ------------------------------------------------------------------------
# Units and files
# ------------------------------------------------------------------------
@pytest.mark.parametrize("side", [1.6, 2.26, 4.0])
def test_mim_side_inverts_mim_capacitance(side):
    assert size.mim_side(size.mim_ff(side)) == pytest.approx(side)


def test_mim_side_stops_at_the_smallest_unit():
    assert size.mim_side(0.1) == 1.0


def test_written_sizes_read_back(tmp_path):
    sizes = size.sizes_from(2.12, 2.85, 11.76)
    path = tmp_path / "sizes.toml"
    size.write_sizes(path, sizes, ["note line"])
    assert bank_schematics.load_sizes(path) == {
        entry: {key: (float(value) if key != "nf" else value) for key, value in table.items()}
        for entry, table in sizes.items()}
    assert path.read_text().splitlines()[3] == "# note line"


def test_committed_sizes_say_how_they_were_made():
    text = bank_schematics.SIZES.read_text()
    assert "Generated by blocks/dco/size.py" in text
    bank_schematics.load_sizes()


@pytest.mark.parametrize("corner,files", [
    ("tt",      ["parameters_fet_tt", "res_typical__cap_typical.spice"]),
    ("ss_hot",  ["parameters_fet_ss", "parameters_cap_high", "res_high__cap_high.spice"]),
    ("ff_cold", ["parameters_fet_ff", "parameters_res_low", "res_low__cap_low__lin"]),
])
def test_header_takes_the_corner_files(tmp_path, corner, files):
    text = size.header(corner, tmp_path).read_text()
    for name in files:
        assert name in text, name
    assert f".temp {size.CORNERS[corner]['temp']:g}" in text
    assert f".param vdd={size.CORNERS[corner]['vdd']:g}" in text


def test_header_without_the_kit_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "nokit"))
    with pytest.raises(size.SizingError, match="no combined model library"):
        size.header("tt", tmp_path)


# ------------------------------------------------------------------------
# Hand calculation
# ------------------------------------------------------------------------
def test_nand_delay_per_ff_agrees_with_vdd_over_two_ieff(tmp_path, capsys):
    model = size.stage_delays(tmp_path)
    hand = size.hand_slope_ps_per_ff(model["currents"])
    simulated = model["nand"][1]
    with capsys.disabled():
        print(f"\nnand: {simulated:.3f} ps/fF simulated, {hand:.3f} ps/fF from VDD / (2 Ieff)")
    # close enough to catch a factor of 2 or a current read from the wrong edge
    assert 0.7 < simulated / hand < 1.45
    assert not math.isclose(simulated, 0.0)


def test_corners_are_the_specification_s():
    assert size.CORNERS["ss_hot"] == {"process": "ss", "vdd": 1.14, "temp": 125.0,
                                      "res": "high", "cap": "high"}
    assert size.CORNERS["tt"]["res"] == "nom" and size.CORNERS["ff_cold"]["cap"] == "low"


def test_corners_missing_one_fail(tmp_path):
    path = tmp_path / "limits.toml"
    path.write_text('[[corner]]\nname = "tt"\nprocess = "tt"\nvdd = 1.2\ntemp = 27\n')
    with pytest.raises(size.SizingError, match="not tt, ss_hot and ff_cold"):
        size.corners(path)


def test_garbled_corner_fails(tmp_path):
    path = tmp_path / "limits.toml"
    path.write_text('[[corner]]\nname = "tt"\nvdd = 1.2\n')
    with pytest.raises(size.SizingError, match="lacks"):
        size.corners(path)
