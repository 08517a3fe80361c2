# ------------------------------------------------------------------------
# test_dco_schematic.py  oscillator schematic, its script and netlist
# ------------------------------------------------------------------------
import pathlib
import re
import subprocess
import sys

import pytest

ROOT    = pathlib.Path(__file__).resolve().parents[1]
DCO     = ROOT / "blocks" / "dco"
NETLIST = ROOT / "build" / "netlist" / "dco.spice"
SCRIPT  = DCO / "dco_schematic.py"
sys.path.insert(0, str(DCO))
import bank_schematics  # noqa: E402
import dco_schematic  # noqa: E402

PORTS = ["OUT", "EN", "C[4]", "C[3]", "C[2]", "C[1]", "C[0]",
         "F[4]", "F[3]", "F[2]", "F[1]", "F[0]", "VCTRL", "VDD", "VSS"]
CODE = " ".join(f"C[{bit}]" for bit in reversed(range(5)))
FINE = " ".join(f"F[{bit}]" for bit in reversed(range(5)))


@pytest.fixture(scope="module")
def top():
    if not NETLIST.is_file():
        pytest.fail(f"no {NETLIST}; run make first")
    text = NETLIST.read_text().replace("\n+", " ")
    body = text.split(".subckt dco ", 1)[1].split(".ends", 1)[0]
    lines = [line.split() for line in body.splitlines() if line.strip() and line[0] not in "*."]
    return body.splitlines()[0].split(), {line[0]: line for line in lines}


def parameters(line):
    return dict(item.split("=", 1) for item in line if re.match(r"^[A-Za-z]+=", item))


def test_ports_in_symbol_order(top):
    assert top[0] == PORTS


def test_ring_order(top):
    devices = top[1]
    assert devices["X1"][1:] == ["N5", "EN", "N1", "VDD", "VSS", "nand_stage"]
    assert devices["X2"][1:] == ["N1", "N2", "VDD", "VSS", "tg_stage"]
    assert devices["X3"][1:] == ["N2", "EN", "N3", "VDD", "VSS", "nand_stage"]
    assert devices["X4"][1:] == ["N3", "N4", "VDD", "VSS", "tg_stage"]
    assert devices["X5"][1:] == ["N4", "EN", "N5", "VDD", "VSS", "nand_stage"]


def test_banks_and_varactor_on_their_nodes(top):
    devices = top[1]
    assert " ".join(devices["XC2"][1:]) == f"N2 {CODE} VSS coarse_bank"
    assert " ".join(devices["XC4"][1:]) == f"N4 {CODE} VSS coarse_bank"
    assert " ".join(devices["XF1"][1:]) == f"N2 {FINE} VDD VSS fine_bank"
    control = [name for name in devices if name.startswith("XCV3_")]
    assert control
    for name in control:
        assert devices[name][1:5] == ["N3", "VCTRL", "VSS", "sky130_fd_pr__cap_var_lvt"]


def test_no_base_load_and_the_buffer(top):
    devices = top[1]
    assert not [name for name in devices if name.startswith("XCB")]
    assert devices["XMBP1"][1:5] == ["B1", "N5", "VDD", "VDD"]
    assert devices["XMBN1"][1:5] == ["B1", "N5", "VSS", "VSS"]
    assert devices["XMBP2"][1:5] == ["OUT", "B1", "VDD", "VDD"]
    assert devices["XMBN2"][1:5] == ["OUT", "B1", "VSS", "VSS"]


def test_sizes_follow_the_sizes_file(top):
    sizes = bank_schematics.load_sizes()
    devices = top[1]
    control = [parameters(line) for name, line in devices.items() if name.startswith("XCV3_")]
    assert sum(float(found["W"]) for found in control) == pytest.approx(sizes["control.varactor"]["w"])
    assert all(float(found["W"]) <= 4.0 + 1e-9 for found in control)
    assert all(float(found["L"]) == pytest.approx(sizes["control.varactor"]["l"]) for found in control)
    checks = [("XMBP1", "buffer.pmos_in"), ("XMBN1", "buffer.nmos_in"),
              ("XMBP2", "buffer.pmos_out"), ("XMBN2", "buffer.nmos_out")]
    for name, entry in checks:
        found = parameters(devices[name])
        assert float(found["W"]) == pytest.approx(sizes[entry]["w"]), name
        assert float(found["L"]) == pytest.approx(sizes[entry]["l"]), name
        if "nf" in sizes[entry]:
            assert int(found["nf"]) == sizes[entry]["nf"], name


def test_every_subcircuit_is_in_the_netlist():
    text = NETLIST.read_text()
    for cell in ("dco", "nand_stage", "tg_stage", "coarse_bank", "fine_bank"):
        assert re.search(rf"(?m)^\.subckt {cell} ", text), cell
    assert "IS MISSING" not in text


def test_committed_schematic_is_what_the_script_writes(tmp_path):
    run = subprocess.run([sys.executable, str(SCRIPT), "--out", str(tmp_path)],
                         capture_output=True, text=True)
    assert run.returncode == 0, run.stderr
    for name in ("dco.sch", "dco.sym"):
        assert (tmp_path / name).read_text() == (DCO / name).read_text(), name


def test_missing_entry_fails(tmp_path):
    text = bank_schematics.SIZES.read_text()
    path = tmp_path / "sizes.toml"
    path.write_text(re.sub(r"^control\.varactor .*\n", "", text, flags=re.M))
    run = subprocess.run([sys.executable, str(SCRIPT), "--sizes", str(path), "--out", str(tmp_path / "out")],
                         capture_output=True, text=True)
    assert run.returncode != 0
    assert "control.varactor" in run.stderr
    assert not (tmp_path / "out" / "dco.sch").exists()


def test_symbol_without_pins_fails(tmp_path):
    path = tmp_path / "empty.sym"
    path.write_text("v {xschem version=3.4.7 file_version=1.2}\nG {}\n")
    with pytest.raises(bank_schematics.SizeError, match="no pins"):
        dco_schematic.pin_places(path)


def test_symbol_with_other_pins_fails(tmp_path):
    sheet = bank_schematics.Sheet("probe", "test sheet")
    with pytest.raises(bank_schematics.SizeError, match="tg_stage.sym has pins"):
        dco_schematic.place_cell(sheet, DCO, "tg_stage", "X9", 0, 0, {"A": "N1", "Y": "N2"})
