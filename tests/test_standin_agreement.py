# ------------------------------------------------------------------------
# test_standin_agreement.py  stand-in with C-only cells against the flat dco
# ------------------------------------------------------------------------
"""The R+C stand-in must not flatter the design: built from cells extracted
with C only, it must give the flat extraction's fastest code at ss_hot
within 0.5 %. A plain composition of the schematic top level with the
extracted cells read 6 % fast on the first layout. Built from the R and C
cells with every resistor scaled to a thousandth, it must give the C-only
stand-in's figure within 0.05 %, which holds where the R networks attach.
"""

import os
import pathlib
import re
import subprocess

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
SIGNOFF = os.environ.get("SIGNOFF", "signoff")
CONFIG  = "tests/cases/standin_agree.toml"
LIMIT   = 0.5     # %
SMALL_R = 0.05    # %, stand-in with shorted resistors against the C-only one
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
    for name in ("flat_mhz", "standin_mhz", "diff_pct", "small_r_mhz", "small_r_diff_pct"):
        if name not in values:
            raise AgreeError(f"the agree bench printed no {name}: {found[0]}")
    return values


def judge(values, limit=LIMIT, small=SMALL_R):
    """The two differences in %, checked against their frequencies and limits."""
    flat, mine, shorted = values["flat_mhz"], values["standin_mhz"], values["small_r_mhz"]
    if not (flat > 0 and mine > 0 and shorted > 0):
        raise AgreeError(f"no frequency: flat {flat}, stand-in {mine}, shorted {shorted} MHz")
    difference = (mine / flat - 1) * 100
    if abs(difference - values["diff_pct"]) > 0.01:
        raise AgreeError(f"diff_pct {values['diff_pct']} does not follow from {flat} and {mine}")
    topology = (shorted / mine - 1) * 100
    if abs(topology - values["small_r_diff_pct"]) > 0.01:
        raise AgreeError(f"small_r_diff_pct {values['small_r_diff_pct']} does not follow from "
                         f"{mine} and {shorted}")
    if abs(difference) > limit:
        raise AgreeError(f"the stand-in with C-only cells runs at {mine:.2f} MHz against the flat "
                         f"extraction's {flat:.2f} MHz, {difference:+.3f} %, over {limit} %")
    if abs(topology) > small:
        raise AgreeError(f"the stand-in with shorted resistors runs at {shorted:.3f} MHz against "
                         f"{mine:.3f} MHz with C-only cells, {topology:+.4f} %, over {small} %")
    return difference, topology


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
def line(flat=200.0, mine=199.2, shorted=199.21, **changed):
    values = {"flat_mhz": flat, "standin_mhz": mine, "diff_pct": (mine / flat - 1) * 100,
              "small_r_mhz": shorted, "small_r_diff_pct": (shorted / mine - 1) * 100}
    values.update(changed)
    return "agree ss_hot: " + ", ".join(f"{key}={value}" for key, value in values.items())


def test_judge_accepts_differences_inside_the_limits():
    difference, topology = judge(figures(line()))
    assert difference == pytest.approx(-0.4)
    assert topology == pytest.approx(0.00502, abs=1e-4)


@pytest.mark.parametrize("flat, mine", [(200.0, 198.98), (198.98, 200.0)])
def test_judge_refuses_a_difference_just_past_the_limit_in_both_senses(flat, mine):
    with pytest.raises(AgreeError, match="over 0.5 %"):
        judge(figures(line(flat, mine, mine)))


@pytest.mark.parametrize("shorted", [199.2 * 1.00051, 199.2 * 0.99949])
def test_judge_refuses_shorted_resistors_just_past_their_limit_in_both_senses(shorted):
    with pytest.raises(AgreeError, match="over 0.05 %"):
        judge(figures(line(shorted=shorted)))


@pytest.mark.parametrize("output", [
    "",
    "agree ss_hot: flat_mhz=200.0, diff_pct=0",
    line().replace("standin_mhz=199.2,", "standin_mhz=abc,"),
    line() + "\n" + line(),
    line().replace("small_r_mhz", "other_mhz"),
])
def test_missing_or_garbled_output_fails(output):
    with pytest.raises(AgreeError):
        judge(figures(output))


def test_a_difference_that_does_not_follow_from_the_frequencies_fails():
    with pytest.raises(AgreeError, match="does not follow"):
        judge(figures(line(diff_pct=0.1)))


# ------------------------------------------------------------------------
# Stand-in against the flat extraction
# ------------------------------------------------------------------------
def test_standin_gives_the_flat_fastest_code_and_its_resistors_attach_where_drawn(tmp_path):
    output = run([SIGNOFF, "sim", CONFIG, "agree", "--corner", "ss_hot", "--out",
                  str(tmp_path / "sim")])
    judge(figures(output))
