# ------------------------------------------------------------------------
# test_extracted.py  candidate cells joined under the schematic top level
# ------------------------------------------------------------------------
import pathlib
import shutil
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "blocks" / "dco"))
import extracted  # noqa: E402
import stages  # noqa: E402

SCHEMATIC = """* dco
.subckt dco OUT N2 VSS
XC2 N2 C[4] C[3] C[2] C[1] C[0] VSS coarse_bank
.ends
.subckt coarse_bank N C[4] C[3] C[2] C[1] C[0] VSS
XC0 N plate0 sky130_fd_pr__cap_mim_m3_1 W=2 L=2 MF=1 m=1
.ends
"""

BANK = """* coarse_bank, extracted by Magic
.subckt coarse_bank N C[4] C[3] C[2] C[1] C[0] VSS
X0 N net_1 sky130_fd_pr__cap_mim_m3_1 l=2 w=2
X1 net_1 C[0] VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.35
Cw0 net_1 VSS 1e-15
Cw1 N net_1 2e-15
Cw2 N VSS 4e-15
.ends coarse_bank
"""


def write(tmp_path, schematic=SCHEMATIC, bank=BANK):
    (tmp_path / "dco.spice").write_text(schematic)
    (tmp_path / "coarse_bank.spice").write_text(bank)
    return tmp_path / "dco.spice", {"coarse_bank": tmp_path / "coarse_bank.spice"}


def values(text):
    return {line.split()[0]: float(line.split()[3]) for line in text.splitlines()
            if line.startswith("Cw")}


# ------------------------------------------------------------------------
# Joined netlist
# ------------------------------------------------------------------------
def test_extracted_cell_replaces_the_schematic_one(tmp_path):
    schematic, cells = write(tmp_path)
    text = extracted.joined(schematic, cells, tmp_path / "out.spice").read_text()
    assert "plate0" not in text and "X0 N net_1" in text
    assert "XC2 N2" in text


def test_each_wiring_line_takes_its_own_scale(tmp_path):
    schematic, cells = write(tmp_path)
    bottom = extracted.plates(BANK)
    scale = extracted.plate_factor(bottom, 2.0, 1.25, 1.5)
    text = extracted.joined(schematic, cells, tmp_path / "out.spice", 3.0,
                            {"coarse_bank": scale}).read_text()
    found = values(text)
    assert found["Cw0"] == pytest.approx(1.25e-15)
    assert found["Cw1"] == pytest.approx(4e-15)
    assert found["Cw2"] == pytest.approx(6e-15)


def test_one_factor_scales_every_line(tmp_path):
    schematic, cells = write(tmp_path)
    found = values(extracted.joined(schematic, cells, tmp_path / "out.spice", 0.5).read_text())
    assert found == pytest.approx({"Cw0": 0.5e-15, "Cw1": 1e-15, "Cw2": 2e-15})


def test_ports_in_another_order_fail(tmp_path):
    schematic, cells = write(tmp_path, bank=BANK.replace("N C[4] C[3]", "N C[3] C[4]", 1))
    with pytest.raises(extracted.ExtractError, match="ports"):
        extracted.joined(schematic, cells, tmp_path / "out.spice")


def test_a_cell_missing_from_the_schematic_fails(tmp_path):
    schematic, cells = write(tmp_path, schematic=SCHEMATIC.replace(".subckt coarse_bank",
                                                                   ".subckt other_bank"))
    with pytest.raises(extracted.ExtractError, match="no .subckt coarse_bank"):
        extracted.joined(schematic, cells, tmp_path / "out.spice")


def test_an_extraction_without_devices_fails(tmp_path):
    bare = "\n".join(line for line in BANK.splitlines() if not line.startswith("X"))
    schematic, cells = write(tmp_path, bank=bare)
    with pytest.raises(extracted.ExtractError, match="with devices"):
        extracted.joined(schematic, cells, tmp_path / "out.spice")


def test_garbled_wiring_value_fails():
    with pytest.raises(extracted.ExtractError, match="unreadable"):
        extracted.scaled_wiring("Cw0 A B 1e-15x\n", 1.2)


def test_a_bank_without_units_on_its_top_node_fails():
    with pytest.raises(extracted.ExtractError, match="no MIM unit"):
        extracted.plates(BANK.replace("X0 N net_1", "X0 VSS net_1"))


# ------------------------------------------------------------------------
# Stage schematics
# ------------------------------------------------------------------------
def test_stage_schematic_takes_the_sizes():
    sizes = stages.load_sizes()
    sizes["nand"]["nmos_a"] = (9.8, 0.35, 5)
    text = (ROOT / "blocks" / "dco" / "nand_stage.sch").read_text()
    written = extracted.stage_schematic(text, "nand_stage", sizes)
    block = written[written.index("{name=MNA"):]
    block = block[:block.index("}")]
    assert "\nW=9.8\n" in block and "\nnf=5\n" in block


def test_stage_schematic_without_a_device_fails():
    text = (ROOT / "blocks" / "dco" / "tg_stage.sch").read_text().replace("name=MPT", "name=MPX")
    with pytest.raises(extracted.ExtractError, match="MPT"):
        extracted.stage_schematic(text, "tg_stage", stages.load_sizes())


def test_stage_schematics_follow_the_sizes_file(tmp_path):
    for cell in extracted.STAGE_DEVICES:
        shutil.copy(extracted.HERE / f"{cell}.sch", tmp_path)
    sizes = tmp_path / "stage_sizes.toml"
    sizes.write_text(extracted.stages.SIZES.read_text().replace("w = 19.12", "w = 21.0"))
    extracted.write_stage_schematics(sizes, tmp_path)
    assert "W=21\n" in (tmp_path / "nand_stage.sch").read_text()


def test_stage_schematic_rewrite_without_its_sizes_fails(tmp_path, capsys):
    assert extracted.main(["--stage-sizes", str(tmp_path / "none.toml")]) == 1
    assert "cannot read stage sizes" in capsys.readouterr().err
