# ------------------------------------------------------------------------
# test_standin_agreement.py  stand-in with C-only cells against the flat dco
# ------------------------------------------------------------------------
"""The R+C stand-in must not flatter the design: built from cells extracted
with C only, it must give the flat extraction's fastest code at ss_hot
within 0.5 %. A plain composition of the schematic top level with the
extracted cells read 6 % fast on the first layout.
"""

import os
import pathlib
import re
import subprocess

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
SIGNOFF = os.environ.get("SIGNOFF", "signoff")
CONFIG  = "tests/cases/standin_agree.toml"
CELLS   = ["nand_stage", "tg_stage", "coarse_bank"]
LIMIT   = 0.5     # %
TIMEOUT = 600     # s, for each signoff command

FIGURES = re.compile(r"^agree ss_hot: (.*)$", re.M)


class AgreeError(RuntimeError):
    pass


def figures(output):
    """{name: value} of the agree line that signoff sim printed."""
    found = FIGURES.findall(output)
    if len(found) != 1:
        raise AgreeError(f"expected one 'agree ss_hot:' line, found {len(found)}: {output[-400:]}")
    values = {}
    for item in found[0].split(","):
        name, _, value = item.strip().partition("=")
        try:
            values[name] = float(value)
        except ValueError:
            raise AgreeError(f"unreadable figure {item.strip()!r}") from None
    for name in ("flat_mhz", "standin_mhz", "diff_pct"):
        if name not in values:
            raise AgreeError(f"the agree bench printed no {name}: {found[0]}")
    return values


def judge(values, limit=LIMIT):
    """The difference in %, checked against the flat and stand-in figures and the limit."""
    flat, mine = values["flat_mhz"], values["standin_mhz"]
    if not (flat > 0 and mine > 0):
        raise AgreeError(f"no frequency: flat {flat} MHz, stand-in {mine} MHz")
    difference = (mine / flat - 1) * 100
    if abs(difference - values["diff_pct"]) > 0.01:
        raise AgreeError(f"diff_pct {values['diff_pct']} does not follow from {flat} and {mine}")
    if abs(difference) > limit:
        raise AgreeError(f"the stand-in with C-only cells runs at {mine:.2f} MHz against the flat "
                         f"extraction's {flat:.2f} MHz, {difference:+.3f} %, over {limit} %")
    return difference


def run(command):
    try:
        result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True, timeout=TIMEOUT)
    except (OSError, subprocess.TimeoutExpired) as error:
        pytest.fail(f"{' '.join(command[:3])} did not run: {error}")
    if result.returncode != 0:
        pytest.fail(f"{' '.join(command)} exited {result.returncode}: "
                    f"{(result.stdout + result.stderr)[-800:]}")
    return result.stdout + result.stderr


# ------------------------------------------------------------------------
# The figure's own checks
# ------------------------------------------------------------------------
def test_judge_accepts_a_difference_inside_the_limit():
    line = "agree ss_hot: flat_mhz=200.0, standin_mhz=199.2, diff_pct=-0.4, cpu_s=3"
    assert judge(figures(line)) == pytest.approx(-0.4)


@pytest.mark.parametrize("flat, mine", [(200.0, 198.98), (198.98, 200.0)])
def test_judge_refuses_a_difference_just_past_the_limit_in_both_senses(flat, mine):
    difference = (mine / flat - 1) * 100
    line = f"agree ss_hot: flat_mhz={flat}, standin_mhz={mine}, diff_pct={difference}"
    with pytest.raises(AgreeError, match="over 0.5 %"):
        judge(figures(line))


@pytest.mark.parametrize("output", [
    "",
    "agree ss_hot: flat_mhz=200.0, diff_pct=0",
    "agree ss_hot: flat_mhz=200.0, standin_mhz=abc, diff_pct=0",
    "agree ss_hot: flat_mhz=200.0, standin_mhz=199.9, diff_pct=0\n"
    "agree ss_hot: flat_mhz=200.0, standin_mhz=199.9, diff_pct=0",
])
def test_missing_or_garbled_output_fails(output):
    with pytest.raises(AgreeError):
        judge(figures(output))


def test_a_difference_that_does_not_follow_from_the_frequencies_fails():
    line = "agree ss_hot: flat_mhz=200.0, standin_mhz=199.8, diff_pct=0.1"
    with pytest.raises(AgreeError, match="does not follow"):
        judge(figures(line))


# ------------------------------------------------------------------------
# Stand-in against the flat extraction
# ------------------------------------------------------------------------
def test_standin_with_c_only_cells_gives_the_flat_fastest_code(tmp_path):
    cells = tmp_path / "cells"
    run([SIGNOFF, "extract", "signoff/dco.toml", "-D", "stagepex=c", "--out",
         str(tmp_path / "extract"), "--to", str(cells), *CELLS])
    for cell in CELLS:
        text = (cells / f"{cell}.spice").read_text()
        assert not re.search(r"^R", text, re.M), f"{cell} was extracted with resistors"
    output = run([SIGNOFF, "sim", CONFIG, "agree", "--corner", "ss_hot", "--out",
                  str(tmp_path / "sim"), "-D", "stagepex=c", "-D", f"cells={cells}"])
    judge(figures(output))
