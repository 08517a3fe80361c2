# ------------------------------------------------------------------------
# test_stage_run.py  stage run and stage bench on good and bad input
# ------------------------------------------------------------------------
import importlib.util
import re
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
SPEC = importlib.util.spec_from_file_location("stage_run", ROOT / "blocks" / "dco" / "stage_run.py")
stage_run = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(stage_run)

DIVIDER = """\
divider
V1 IN 0 1.2
R1 IN OUT 1k
R2 OUT 0 1k
.control
set num_threads=1
op
{lines}
quit
.endc
.end
"""


def divider(lines):
    return DIVIDER.replace("{lines}", lines)


# ------------------------------------------------------------------------
# Figures that must not pass
# ------------------------------------------------------------------------
def test_reads_a_figure(tmp_path):
    deck = divider('let half = v(out)\necho "half = $&half"')
    assert stage_run.run_deck(deck, ("half",), tmp_path) == {"half": pytest.approx(0.6)}


def test_missing_figure_fails(tmp_path):
    deck = divider('echo "half = $&nothing"')
    with pytest.raises(stage_run.RunError):
        stage_run.run_deck(deck, ("half",), tmp_path)


def test_zero_figure_fails(tmp_path):
    deck = divider('echo "half = 0"')
    with pytest.raises(stage_run.RunError):
        stage_run.run_deck(deck, ("half",), tmp_path)


def test_ngspice_error_fails(tmp_path):
    deck = divider('echo "half = 0.6"').replace("R2 OUT 0 1k", "X2 OUT 0 no_such_cell")
    with pytest.raises(stage_run.RunError):
        stage_run.run_deck(deck, ("half",), tmp_path)


def test_missing_crossing_fails(tmp_path):
    bench = stage_run.BENCH.read_text().replace("td=10n fall=1 targ v(na_out)", "td=30n fall=1 targ v(na_out)")
    assert bench != stage_run.BENCH.read_text()
    patched = tmp_path / "stage.sp"
    patched.write_text(bench)
    run_folder = tmp_path / "run"
    run_folder.mkdir()
    original = stage_run.BENCH
    stage_run.BENCH = patched
    try:
        with pytest.raises(stage_run.RunError):
            stage_run.stage_delays(stage_run.sizes_at(1.96), run_folder)
    finally:
        stage_run.BENCH = original


def test_missing_pdk_fails(monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(stage_run.RunError):
        stage_run.header("no kit")


def test_unfilled_size_fails():
    sizes = stage_run.sizes_at(1.96)
    del sizes["tg.nmos_pass"]
    with pytest.raises(stage_run.RunError):
        stage_run.cells(sizes)


# ------------------------------------------------------------------------
# Bench at the recorded sizes
# ------------------------------------------------------------------------
def test_bench_at_recorded_finger_width(tmp_path):
    # stage_sizes.toml records the finger width that stage_run chose, which
    # the bench runs at its own finger counts
    text = (ROOT / "blocks" / "dco" / "stage_sizes.toml").read_text()
    found = re.search(r"stage_run\.py chose ([\d.]+) um", text)
    assert found, "stage_sizes.toml does not record stage_run's finger width"
    finger = float(found.group(1))
    assert finger in stage_run.FINGER_WIDTHS
    sizes = {name: plan if isinstance(plan, tuple) else (round(finger * plan, 6), plan)
             for name, plan in stage_run.FINGERS.items()}
    td_nand, td_tg = stage_run.stage_delays(sizes, tmp_path)
    frequency = stage_run.predicted_mhz(td_nand, td_tg)
    assert 400 < td_nand < 600
    assert 450 < td_tg < 650
    assert 190 < frequency < 210


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(stage_run.RunError):
        stage_run.cells(stage_run.sizes_at(1.96), tmp_path)


def test_netlist_without_a_device_fails(tmp_path):
    for cell in stage_run.INSTANCES:
        text = (stage_run.NETLISTS / f"{cell}.spice").read_text()
        (tmp_path / f"{cell}.spice").write_text(text.replace("XMNT ", "XMNQ "))
    with pytest.raises(stage_run.RunError):
        stage_run.cells(stage_run.sizes_at(1.96), tmp_path)
