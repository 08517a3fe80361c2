# ------------------------------------------------------------------------
# test_cpu_report.py  CPU time report of a signoff run
# ------------------------------------------------------------------------
import pathlib
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import cpu_report  # noqa: E402

GOOD = "min_step_pct = 1.5\nmeasured_codes = 32\nwindow_retries = 0\n" \
       "load_cpu_s = 0.800\ncpu_s_per_code = 2.0000\n"


def run_folder(tmp_path, runs):
    for (bench, run), text in runs.items():
        folder = tmp_path / "spec" / bench / run
        folder.mkdir(parents=True)
        if text is not None:
            (folder / "command.log").write_text(text)
    return tmp_path


def test_cpu_time_of_a_run_is_load_and_codes():
    values = {"measured_codes": 32, "load_cpu_s": 0.8, "cpu_s_per_code": 2.0}
    assert cpu_report.cpu_s(values) == pytest.approx(64.8)


def test_runs_read_commands_and_list_decks(tmp_path):
    folder = run_folder(tmp_path, {("coarse", "tt"): GOOD, ("stage", "tt"): None})
    found = cpu_report.runs(folder)
    assert [(bench, run) for bench, run, _ in found] == [("coarse", "tt"), ("stage", "tt")]
    assert found[0][2]["measured_codes"] == 32
    assert found[1][2] is None


def test_samples_are_listed_in_number_order(tmp_path):
    runs = {("coarse", f"tt_sample_{number}"): GOOD for number in (10, 2, 1)}
    runs["coarse", "tt"] = GOOD
    found = cpu_report.runs(run_folder(tmp_path, runs))
    assert [run for _, run, _ in found] == ["tt", "tt_sample_1", "tt_sample_2", "tt_sample_10"]


@pytest.mark.parametrize("text, says", [
    (GOOD.replace("cpu_s_per_code = 2.0000\n", ""), "gives no cpu_s_per_code"),
    (GOOD.replace("load_cpu_s = 0.800", "load_cpu_s = fast"), "is not a number"),
    (GOOD.replace("load_cpu_s = 0.800", "load_cpu_s = nan"), "is not a CPU figure"),
    (GOOD.replace("load_cpu_s = 0.800", "load_cpu_s = -1"), "is not a CPU figure"),
    (GOOD + "measured_codes = 31\n", "printed twice"),
    ("", "gives no"),
])
def test_garbled_or_short_logs_fail(tmp_path, text, says):
    folder = run_folder(tmp_path, {("coarse", "tt"): text})
    with pytest.raises(cpu_report.ReportError, match=says):
        cpu_report.runs(folder)


def test_missing_spec_folder_fails(tmp_path):
    with pytest.raises(cpu_report.ReportError, match="no spec folder"):
        cpu_report.runs(tmp_path)


def test_empty_spec_folder_fails(tmp_path):
    (tmp_path / "spec").mkdir()
    with pytest.raises(cpu_report.ReportError, match="no bench run"):
        cpu_report.runs(tmp_path)


def test_main_exits_non_zero_on_a_missing_folder(tmp_path, capsys):
    assert cpu_report.main([str(tmp_path / "nothing")]) == 1
    assert "no spec folder" in capsys.readouterr().err


def test_main_prints_each_bench_total(tmp_path, capsys):
    folder = run_folder(tmp_path, {("coarse", "tt"): GOOD, ("coarse", "ss_hot"): GOOD})
    assert cpu_report.main([str(folder)]) == 0
    out = capsys.readouterr().out
    assert "cpu time of bench coarse: 130 s" in out
