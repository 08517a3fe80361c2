# ------------------------------------------------------------------------
# test_wiring_measured.py  extracted ring-node wiring against the allowance
# ------------------------------------------------------------------------
import pathlib
import shutil
import sys

import pytest

ROOT  = pathlib.Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "wiring_measured"
sys.path.insert(0, str(ROOT / "blocks" / "dco"))
import wiring_measured  # noqa: E402
from wiring_measured import MeasureError  # noqa: E402

SCHEMATIC = CASES / "schematic.spice"
CELLS     = CASES / "cells"
KNOWN     = CASES / "dco_known.spice"
ALLOWANCE = CASES / "allowance.toml"

# Worked by hand from the case files: (dco, cells, wiring) in fF
HAND = {
    "N1": (4.70,  4.00,  0.70),
    "N2": (20.90, 17.20, 3.70),
    "N3": (5.25,  4.00,  1.25),
    "N4": (15.50, 13.20, 2.30),
    "N5": (6.10,  4.30,  1.80),
}
HAND_ALLOWANCE = {"N1": 1.5, "N2": 7.0, "N3": 4.1, "N4": 3.7, "N5": 5.8}


def rows(dco=KNOWN, schematic=SCHEMATIC, allowance=ALLOWANCE, cells=CELLS):
    paths = {cell: pathlib.Path(cells) / f"{cell}.spice" for cell in wiring_measured.CELLS}
    return {row.node: row for row in wiring_measured.measure(
        schematic, dco, paths, wiring_measured.read_allowance(allowance))}


def run(capsys, dco=KNOWN, schematic=SCHEMATIC, allowance=ALLOWANCE, cells=CELLS):
    code = wiring_measured.main(["--netlist", str(schematic), "--dco", str(dco),
                                 "--cells", str(cells), "--allowance", str(allowance)])
    return code, capsys.readouterr()


# ------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------
def test_known_case_gives_the_hand_figures():
    found = rows()
    for node, (total, cells, wiring) in HAND.items():
        row = found[node]
        assert row.extracted_ff == pytest.approx(total)
        assert row.cells_ff == pytest.approx(cells)
        assert row.wiring_ff == pytest.approx(wiring)
        assert row.allowance_ff == pytest.approx(HAND_ALLOWANCE[node])
        assert row.difference_ff == pytest.approx(wiring - HAND_ALLOWANCE[node])


def test_known_case_names_the_ports_and_kit_devices():
    found = rows()
    assert found["N2"].ports == ["X2.Y", "X3.A", "XC2.N", "XF1.N"]
    assert found["N5"].ports == ["X1.A", "X5.Y"]
    assert found["N3"].kit == ["XCV3_0"]
    assert found["N5"].kit == ["XMBP1", "XMBN1"]


def test_known_case_prints_the_table_and_total(capsys):
    code, output = run(capsys)
    assert code == 0, output.err
    lines = output.out.splitlines()
    assert lines[1].split()[:2] == ["N1", "X1.Y"]
    assert lines[1].split()[-3:] == ["0.70", "1.50", "-0.80"]
    assert lines[6].split() == ["total", "9.75", "22.10", "-12.35"]
    assert lines[7] == "largest difference: N5 -4.00 fF"


def test_coupling_between_ring_nodes_counts_on_both():
    known, coupled = rows(), rows(CASES / "dco_coupling.spice")
    for node in wiring_measured.RING:
        extra = 0.6 if node in ("N1", "N3") else 0.0
        assert coupled[node].extracted_ff == pytest.approx(known[node].extracted_ff + extra)
        assert coupled[node].wiring_ff == pytest.approx(known[node].wiring_ff + extra)
        assert coupled[node].cells_ff == pytest.approx(known[node].cells_ff)


@pytest.mark.parametrize("allowance, node, difference", [
    ("allowance_n2_far.toml", "N2", 2.0),
    ("allowance_n4_far.toml", "N4", -2.0),
])
def test_largest_difference_is_picked_in_either_order(capsys, allowance, node, difference):
    found = rows(allowance=CASES / allowance)
    far = wiring_measured.largest(list(found.values()))
    assert far.node == node
    assert far.difference_ff == pytest.approx(difference)
    code, output = run(capsys, allowance=CASES / allowance)
    assert code == 0, output.err
    assert output.out.splitlines()[-1] == f"largest difference: {node} {difference:+.2f} fF"


def test_small_negative_wiring_is_rounding(tmp_path):
    path = tmp_path / "dco.spice"
    path.write_text(KNOWN.read_text().replace("Cw9 n3 VSS 3.1e-15", "Cw9 n3 VSS 1.82e-15"))
    assert rows(path)["N3"].wiring_ff == pytest.approx(-0.03)


def test_names_are_compared_without_case(tmp_path):
    path = tmp_path / "dco.spice"
    path.write_text(KNOWN.read_text().replace(" n2 ", " N2 "))
    assert rows(path)["N2"].wiring_ff == pytest.approx(HAND["N2"][2])


# ------------------------------------------------------------------------
# Faults
# ------------------------------------------------------------------------
@pytest.mark.parametrize("dco, schematic, message", [
    ("dco_missing_node.spice", "schematic.spice", "has no net N3"),
    ("dco_garbled.spice",      "schematic.spice", r"dco_garbled.spice:23: unreadable capacitor"),
    ("dco_negative.spice",     "schematic.spice", "N3: the cells hold 4.000 fF"),
    ("dco_known.spice",        "schematic_extra_cell.spice",
     r"XB3 \(bias_cell\) is on N3 but has no extracted netlist"),
])
def test_faulty_case_fails(capsys, dco, schematic, message):
    with pytest.raises(MeasureError, match=message):
        rows(CASES / dco, CASES / schematic)
    code, output = run(capsys, CASES / dco, CASES / schematic)
    assert code == 1
    assert output.out == ""
    assert output.err.startswith("wiring_measured.py: ")


def test_missing_dco_netlist_fails(capsys, tmp_path):
    with pytest.raises(MeasureError, match="cannot read the netlist"):
        rows(tmp_path / "dco.spice")
    code, output = run(capsys, tmp_path / "dco.spice")
    assert code == 1 and output.out == ""


def test_missing_cell_netlist_fails(capsys, tmp_path):
    for path in CELLS.glob("*.spice"):
        if path.stem != "coarse_bank":
            shutil.copy(path, tmp_path)
    with pytest.raises(MeasureError, match="coarse_bank.spice"):
        rows(cells=tmp_path)
    code, output = run(capsys, cells=tmp_path)
    assert code == 1 and output.out == ""


def test_cell_netlist_without_its_subckt_fails(tmp_path):
    shutil.copytree(CELLS, tmp_path, dirs_exist_ok=True)
    path = tmp_path / "tg_stage.spice"
    path.write_text(path.read_text().replace("tg_stage", "tg_other"))
    with pytest.raises(MeasureError, match="has no .subckt tg_stage"):
        rows(cells=tmp_path)


def test_port_without_capacitance_fails(tmp_path):
    shutil.copytree(CELLS, tmp_path, dirs_exist_ok=True)
    path = tmp_path / "fine_bank.spice"
    path.write_text(path.read_text().replace("Cw0 N VSS 4f\n", ""))
    with pytest.raises(MeasureError, match="no capacitor on fine_bank port N"):
        rows(cells=tmp_path)


@pytest.mark.parametrize("change", [
    lambda text: text.replace("N4 = 3.7\n", ""),
    lambda text: text.replace("N4 = 3.7", "N4 = \"3.7\""),
    lambda text: text.replace("[allowance]", "[other]"),
])
def test_incomplete_allowance_fails(tmp_path, change):
    path = tmp_path / "allowance.toml"
    path.write_text(change(ALLOWANCE.read_text()))
    with pytest.raises(MeasureError):
        wiring_measured.read_allowance(path)


# ------------------------------------------------------------------------
# Extraction
# ------------------------------------------------------------------------
def test_extraction_reads_the_built_layouts(monkeypatch, capsys):
    calls = []

    def extract(folder, cells, cores=1, config=None, build=True, parasitics=None):
        calls.append((tuple(cells), cores, build, parasitics))
        folder = pathlib.Path(folder)
        paths = {}
        for cell in cells:
            source = KNOWN if cell == "dco" else CELLS / f"{cell}.spice"
            paths[cell] = folder / f"{cell}.spice"
            shutil.copy(source, paths[cell])
        return paths

    monkeypatch.setattr(wiring_measured.extracted, "extract", extract)
    code = wiring_measured.main(["--netlist", str(SCHEMATIC), "--allowance", str(ALLOWANCE),
                                 "--cores", "2"])
    output = capsys.readouterr()
    assert code == 0, output.err
    assert calls == [(("dco",) + wiring_measured.CELLS, 2, False, "c")]
    assert output.out.splitlines()[0].startswith("signoff extract signoff/dco.toml dco ")


def test_failed_extraction_fails(monkeypatch, capsys):
    def extract(folder, cells, cores=1, config=None, build=True, parasitics=None):
        raise wiring_measured.extracted.ExtractError("signoff extract failed for dco")

    monkeypatch.setattr(wiring_measured.extracted, "extract", extract)
    code = wiring_measured.main(["--netlist", str(SCHEMATIC), "--allowance", str(ALLOWANCE)])
    output = capsys.readouterr()
    assert code == 1
    assert "signoff extract failed for dco" in output.err
