# ------------------------------------------------------------------------
# test_levers.py  lever study of the oscillator's sizing
# ------------------------------------------------------------------------
import pathlib
import sys
import tomllib

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "blocks" / "dco"))
import levers  # noqa: E402
import stages  # noqa: E402


@pytest.mark.parametrize("multiple,counts", [
    (1,   {"nand.pmos_a": 2, "nand.nmos_a": 3, "tg.nmos_inv": 1, "tg.pmos_pass": 2}),
    (1.5, {"nand.pmos_a": 3, "nand.nmos_a": 4, "tg.nmos_inv": 2, "tg.pmos_pass": 3}),
    (2,   {"nand.pmos_a": 4, "nand.nmos_a": 6, "tg.nmos_inv": 2, "tg.pmos_pass": 4}),
])
def test_stage_multiples_keep_the_finger(tmp_path, multiple, counts):
    path = levers.stage_file(multiple, tmp_path)
    sizes = stages.load_sizes(path)
    for name, count in counts.items():
        group, device = name.split(".")
        width, length, fingers = sizes[group][device]
        assert fingers == count
        assert width == pytest.approx(levers.FINGER * count)
        assert length == 0.35
    assert sizes["nand"]["pmos_b"] == (0.42, 0.35, 1)


# the stages of the study: 1.96 um fingers, before the wider fingers and
# the doubled EN device of the fast-end work (Oscillator sizing, section 14)
STUDY = {"nand": {"pmos_a": 3, "nmos_a": 4, "nmos_b": 4},
         "tg": {"pmos_inv": 3, "nmos_inv": 2, "pmos_pass": 3, "nmos_pass": 3}}


def study_stages():
    found = {group: {device: (round(1.96 * count, 6), 0.35, count)
                     for device, count in devices.items()} for group, devices in STUDY.items()}
    found["nand"]["pmos_b"] = (0.42, 0.35, 1)
    return found


def test_kept_multiple_is_the_study_stages(tmp_path):
    path = levers.stage_file(1.5, tmp_path)
    assert stages.load_sizes(path) == study_stages()


def test_kept_arrangement_is_the_study_stages(tmp_path):
    name, counts = levers.ARRANGEMENTS[0]
    assert name == "kept"
    assert stages.load_sizes(levers.arrangement_file(name, counts, tmp_path)) == study_stages()


def test_lever_sizes_change_only_what_they_name():
    before = levers.lever_sizes({})
    after = levers.lever_sizes({"unit": 4.1, "switch": 1.68})
    assert after["coarse.mim"] == {"w": 4.1, "l": 4.1}
    assert after["coarse.switch"]["w"] == 1.68
    for entry in ("fine.varactor", "control.varactor", "buffer.pmos_out"):
        assert after[entry] == before[entry]
    assert before["coarse.mim"]["w"] == levers.BEFORE["unit"]


def test_every_lever_names_its_change():
    names = [lever[0] for lever in levers.LEVERS]
    assert len(names) == len(set(names))
    for name, words, changes, multiple, drop, add in levers.LEVERS:
        assert words and multiple in levers.MULTIPLES
        assert set(changes) <= set(levers.BEFORE)


def test_unknown_lever_fails(capsys):
    assert levers.main(["--only", "no_such_lever"]) == 1
    assert "no_such_lever" in capsys.readouterr().err
