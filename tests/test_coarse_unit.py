# ------------------------------------------------------------------------
# test_coarse_unit.py  coarse bank unit, hand calculation against Magic
# ------------------------------------------------------------------------
import os
import pathlib
import re
import shutil
import subprocess
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "blocks" / "dco"))
import coarse_unit  # noqa: E402
import sim_figures  # noqa: E402
from coarse_unit import NODE, HandError, Rect  # noqa: E402

CONFIG = "signoff/dco.toml"
BENCH = "coarseunit"
FAULTS = ROOT / "tests" / "faults"
SIZES = ROOT / "blocks" / "dco" / "sizes.toml"
CASE = ROOT / "tests" / "cases" / "coarse_unit_variants.tech"


@pytest.fixture(scope="module")
def hand():
    return coarse_unit.hand()


@pytest.fixture(scope="module")
def rules():
    return coarse_unit.magic_rules(coarse_unit.kit()["tech"])


def fake_kit(tmp_path, changed):
    """A PDK tree of links to the real kit, with the files in changed replaced."""
    real = pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A" / "libs.tech"
    root = tmp_path / "pdk"
    for folder in ("magic", "combined/continuous"):
        (root / "sky130A" / "libs.tech" / folder).mkdir(parents=True)
    for source in [real / "magic" / "sky130A.tech",
                   *sorted((real / "combined" / "continuous").glob("*.spice"))]:
        link = root / "sky130A" / "libs.tech" / source.relative_to(real)
        link.symlink_to(source)
    for name, text in changed.items():
        path = root / "sky130A" / "libs.tech" / name
        path.unlink()
        if text is not None:
            path.write_text(text)
    return root


def real_text(name):
    real = pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A" / "libs.tech"
    return (real / name).read_text()


# ------------------------------------------------------------------------
# Comparison
# ------------------------------------------------------------------------
@pytest.mark.parametrize("hand_ff, extracted_ff", [(10.0, 7.0), (10.0, 14.5), (10.0, 12.0),
                                                   (12.0, 10.0)])
def test_compare_passes_inside_the_limits(hand_ff, extracted_ff):
    assert coarse_unit.compare("x", hand_ff, extracted_ff) == pytest.approx(extracted_ff / hand_ff)


@pytest.mark.parametrize("hand_ff, extracted_ff", [(10.0, 6.99), (10.0, 14.51),
                                                   (14.51, 10.0), (6.89, 10.0)])
def test_compare_fails_just_past_the_limits(hand_ff, extracted_ff):
    with pytest.raises(HandError, match="outside 0.7 to 1.45"):
        coarse_unit.compare("x", hand_ff, extracted_ff)


@pytest.mark.parametrize("value", [0.0, -2.0, float("nan"), float("inf"), None, "12", True])
def test_compare_refuses_a_garbled_figure(value):
    with pytest.raises(HandError, match="not a positive number"):
        coarse_unit.compare("x", value, 10.0)
    with pytest.raises(HandError, match="not a positive number"):
        coarse_unit.compare("x", 10.0, value)


def test_bench_figures_refuse_a_missing_figure():
    assert coarse_unit.bench_figures({"on_ff": 15.0, "cp_ff": 2.0}) == (15.0, 2.0)
    with pytest.raises(HandError, match="no cp_ff"):
        coarse_unit.bench_figures({"on_ff": 15.0, "cp_ff_x": 2.0})
    with pytest.raises(sim_figures.FigureError, match="cannot read"):
        sim_figures.parse("coarseunit tt: on_ff=15.0, cp_ff 2.0\n", BENCH, "tt")


# ------------------------------------------------------------------------
# Magic's rules on small cases
# ------------------------------------------------------------------------
def test_area_over_met1_is_the_overlap_rule(rules):
    shapes = [Rect("m3", NODE, 0, 0, 2, 2), Rect("m1", "VSS", 0, 0, 2, 2)]
    terms = coarse_unit.wiring(shapes, rules)
    assert terms[("VSS", "area")] == pytest.approx(rules.overlap[("m3", "m1")] * 4)
    assert terms[("substrate", "area")] == pytest.approx(0)


def test_met2_between_shields_the_area_below(rules):
    shapes = [Rect("m3", NODE, 0, 0, 2, 2), Rect("m1", "VSS", 0, 0, 2, 2),
              Rect("m2", "bit", 0, 0, 1, 2)]
    terms = coarse_unit.wiring(shapes, rules)
    assert terms[("VSS", "area")] == pytest.approx(rules.overlap[("m3", "m1")] * 2)
    assert terms[("bit", "area")] == pytest.approx(rules.overlap[("m3", "m2")] * 2)


@pytest.mark.parametrize("order", [1, -1])
def test_sidewall_goes_to_the_nearest_shape_in_either_order(rules, order):
    others = [Rect("m3", "near", 3.0, 0, 4.0, 2), Rect("m3", "far", 5.0, 0, 6.0, 2)][::order]
    terms = coarse_unit.wiring([Rect("m3", NODE, 0, 0, 2, 2)] + others, rules)
    value, offset = rules.sidewall["m3"]
    assert terms[("near", "sidewall")] == pytest.approx(value * 2 / (1.0 + offset))
    assert ("far", "sidewall") not in terms


def test_fringe_falls_off_with_distance(rules):
    def fringe(gap):
        shapes = [Rect("m3", NODE, 0, 0, 2, 2), Rect("m2", "bit", 2 + gap, 0, 2.26 + gap, 2)]
        return coarse_unit.wiring(shapes, rules)[("bit", "fringe")]
    assert fringe(0.4) > fringe(0.8) > fringe(1.6) > 0


# ------------------------------------------------------------------------
# Kit and size files
# ------------------------------------------------------------------------
def test_missing_pdk_refuses(tmp_path):
    with pytest.raises(HandError, match="no tech file"):
        coarse_unit.hand(pdk_root=tmp_path)


def test_missing_technology_file_refuses(tmp_path):
    root = fake_kit(tmp_path, {"magic/sky130A.tech": None})
    with pytest.raises(HandError, match="no tech file"):
        coarse_unit.hand(pdk_root=root)


@pytest.mark.parametrize("old, new, says", [
    (r"(defaultsidewall\s+allm3\s+metal3\s+)74\.0", r"\g<1>7x.0", "cannot read line"),
    (r"(?m)^\s*defaultoverlap\s+allm3\s+metal3\s+allm1\s+metal1\s+34\.54\s*$", "",
     "no overlap value for \\('m3', 'm1'\\)"),
    (r"(?m)^\s*sidehalo.*$", "", "no sidehalo"),
    (r"(?m)^\s*extract\s*$", " extracted", "no extract section"),
])
def test_garbled_technology_file_refuses(tmp_path, old, new, says):
    text, count = re.subn(old, new, real_text("magic/sky130A.tech"), count=1)
    assert count == 1
    root = fake_kit(tmp_path, {"magic/sky130A.tech": text})
    with pytest.raises(HandError, match=says):
        coarse_unit.hand(pdk_root=root)


@pytest.mark.parametrize("name, old, new, says", [
    ("combined/continuous/parameters_cap_nom.spice", r"\.param sw_cap_mim_ca", ".param xx",
     "no sw_cap_mim_ca"),
    ("combined/continuous/models_capacitors.spice", r"sw_cap_mim_ca\*wc\*lc",
     "sw_cap_mim_ca*wc", "is not C = ca"),
    ("combined/continuous/parameters_fet_tt.spice", r"\.param sw_nsd_pw_cj = \{[^}]*\}",
     ".param sw_nsd_pw_cj = {0.00135+}", "cannot read the expression"),
    ("combined/continuous/models_global.spice", r"\+ sw_func_nsd_pw_cj = ", "+ xx = ",
     "sw_func_nsd_pw_cj is not defined"),
])
def test_garbled_model_file_refuses(tmp_path, name, old, new, says):
    text, count = re.subn(old, new, real_text(name), count=1)
    assert count == 1
    root = fake_kit(tmp_path, {name: text})
    with pytest.raises(HandError, match=says):
        coarse_unit.hand(pdk_root=root)


def test_missing_model_file_refuses(tmp_path):
    root = fake_kit(tmp_path, {"combined/continuous/models_fet.spice": None})
    with pytest.raises(HandError, match="cannot read"):
        coarse_unit.hand(pdk_root=root)


def test_switch_size_without_a_model_bin_refuses():
    with pytest.raises(HandError, match="no bin"):
        coarse_unit.switch_model(coarse_unit.kit()["combined"], 0.42, 100.0)


@pytest.mark.parametrize("old, new, says", [
    (r"(?m)^(coarse\.mim .*w = )", r"\g<1>-", "coarse.mim.w"),
    (r"(?m)^coarse\.switch .*$", "", "coarse.switch is missing"),
    (r"(?m)^coarse\.mim .*$", "coarse.mim = {w = 2.3, l = ", "cannot read"),
])
def test_garbled_sizes_file_refuses(tmp_path, old, new, says):
    text, count = re.subn(old, new, SIZES.read_text(), count=1)
    assert count == 1
    path = tmp_path / "sizes.toml"
    path.write_text(text)
    with pytest.raises(HandError, match=says):
        coarse_unit.hand(path)


def test_missing_sizes_file_refuses(tmp_path):
    with pytest.raises(HandError, match="cannot read"):
        coarse_unit.hand(tmp_path / "sizes.toml")


# ------------------------------------------------------------------------
# Wiring at the technology file's variants
# ------------------------------------------------------------------------
def edited_case(tmp_path, old, new):
    text, count = re.subn(old, new, CASE.read_text(), count=1)
    assert count == 1
    path = tmp_path / "case.tech"
    path.write_text(text)
    return path


def test_kit_factors_lie_inside_the_statement_ratios():
    path = coarse_unit.kit()["tech"]
    values = {variant: coarse_unit.statements(path, variant) for variant in coarse_unit.VARIANTS}
    nominal = values["nominal"]
    ratios = {variant: [numbers[0] / nominal[key][0] for key, numbers in values[variant].items()
                        if key in nominal and nominal[key][0] > 0]
              for variant in ("high", "low")}
    factors = coarse_unit.wiring_factors()
    assert factors["tt"] == 1.0
    assert min(ratios["high"]) <= factors["ss_hot"] <= max(ratios["high"])
    assert min(ratios["low"]) <= factors["ff_cold"] <= max(ratios["low"])
    assert factors["ff_cold"] < 1.0 < factors["ss_hot"]


def test_kit_groups_add_up_to_the_total():
    ratios = coarse_unit.wiring_ratios()
    for corner in ("high", "low"):
        for parts in (("AC ground", "N"), coarse_unit.KINDS):
            total = sum(ratios[group]["nominal_ff"] * ratios[group][corner] for group in parts)
            assert total == pytest.approx(ratios["total"]["nominal_ff"] * ratios["total"][corner])


def test_nominal_variant_is_the_hand_calculation(hand):
    ratios = coarse_unit.wiring_ratios()
    assert ratios["AC ground"]["nominal_ff"] == pytest.approx(hand["plate_wiring"])
    assert ratios["N"]["nominal_ff"] == pytest.approx(hand["n_wiring"])


def test_case_file_gives_its_exact_factors():
    factors = coarse_unit.wiring_factors(CASE)
    assert factors == pytest.approx({"tt": 1.0, "ss_hot": 1.25, "ff_cold": 0.8}, rel=1e-12)
    ratios = coarse_unit.wiring_ratios(CASE)
    assert "fringe" not in ratios and "perimeter" not in ratios
    for row in ratios.values():
        assert (row["high"], row["low"]) == pytest.approx((1.25, 0.8), rel=1e-12)


def test_case_file_reads_the_first_style_only():
    rules = coarse_unit.magic_rules(CASE, "high")
    assert rules.area["m3"] == 15.0
    assert rules.sidewall["m3"] == (100.0, 0.4)
    assert rules.halo == 8.0


def test_command_prints_the_factors(capsys):
    assert coarse_unit.main(["--factors", "--tech", str(CASE)]) == 0
    assert "factors: tt 1.0, ss_hot 1.2500, ff_cold 0.8000" in capsys.readouterr().out


@pytest.mark.parametrize("section, name", [("(hrhc),(lrhc)", "high"), ("(hrlc),(lrlc)", "low"),
                                           ("(),(orig),(si)", "nominal")])
def test_missing_variant_section_refuses(tmp_path, section, name):
    path = edited_case(tmp_path, rf"(?m)^variants {re.escape(section)}\n(?= defaultsidewall)",
                       "variants (none)\n")
    with pytest.raises(HandError, match=rf"no capacitances .* \({name}\)"):
        coarse_unit.wiring_factors(path)
    assert coarse_unit.main(["--factors", "--tech", str(path)]) == 1


@pytest.mark.parametrize("old, new", [
    (r"(?m)^( defaultoverlap\s+allm4 metal4 allm3 metal3\s+)64$", r"\g<1>"),
    (r"(?m)^( defaultsidewall\s+allm1 metal1\s+)50 0.25$", r"\g<1>"),
    (r"(?m)^( defaultareacap\s+allm3 metal3\s+)9.6$", r"\g<1>9.6x"),
    (r"(?m)^( defaultareacap\s+allm5 metal5\s+)60$", r"\g<1>nan"),
    (r"(?m)^( defaultperimeter\s+allm2 metal2\s+)0$", r"\g<1>-1"),
])
def test_statement_without_a_number_refuses(tmp_path, old, new):
    path = edited_case(tmp_path, old, new)
    with pytest.raises(HandError, match="cannot read line"):
        coarse_unit.wiring_factors(path)


def test_statement_missing_from_one_variant_refuses(tmp_path):
    path = edited_case(tmp_path, r"(?m)^ defaultoverlap\s+allm3 metal3 allm1 metal1\s+40\n", "")
    with pytest.raises(HandError, match="the high variant has no overlap value"):
        coarse_unit.wiring_factors(path)


def test_unknown_variant_refuses():
    with pytest.raises(HandError, match="unknown variant 'typical'"):
        coarse_unit.magic_rules(CASE, "typical")


def test_missing_technology_file_refuses_the_factors(tmp_path):
    with pytest.raises(HandError, match="cannot read"):
        coarse_unit.wiring_factors(tmp_path / "none.tech")


# ------------------------------------------------------------------------
# The extracted coarse bank at tt
# ------------------------------------------------------------------------
def built(folder):
    for path in (folder / "gds" / "coarse_bank.gds", folder / "netlist" / "coarse_bank.spice"):
        if not path.exists():
            pytest.fail(f"{path} is missing; run make first")
    layout = folder / "gds" / "coarse_bank.gds"
    sources = [SIZES, ROOT / "blocks" / "dco" / "banks.py", *sorted((ROOT / "nilgiri").glob("*.py"))]
    for source in sources:
        if layout.stat().st_mtime < source.stat().st_mtime:
            pytest.fail(f"{layout} is older than {source.relative_to(ROOT)}; run make first")


@pytest.fixture(scope="module")
def extracted():
    built(ROOT / "build")
    return coarse_unit.bench_figures(sim_figures.simulate(CONFIG, BENCH, "tt", cwd=ROOT))


def test_on_capacitance_matches_the_extracted_unit(hand, extracted):
    coarse_unit.compare("on capacitance", hand["on"], extracted[0])


def test_plate_capacitance_matches_the_extracted_unit(hand, extracted):
    coarse_unit.compare("bottom-plate capacitance", hand["cp"], extracted[1])


# ------------------------------------------------------------------------
# Planted faults
# ------------------------------------------------------------------------
def run(command, cwd, env=None):
    try:
        result = subprocess.run(command, cwd=cwd, env=env, capture_output=True, text=True,
                                timeout=300)
    except (OSError, subprocess.TimeoutExpired) as error:
        pytest.fail(f"{' '.join(map(str, command))} did not finish: {error}")
    if result.returncode != 0:
        pytest.fail(f"{' '.join(map(str, command))} exited {result.returncode}: "
                    f"{result.stdout[-600:]}{result.stderr[-600:]}")


def faulted(tmp_path, patch):
    """The coarseunit figures of a copy of the project with patch applied."""
    copy = tmp_path / "copy"
    shutil.copytree(ROOT, copy, symlinks=True,
                    ignore=shutil.ignore_patterns("build", ".git", ".venv", "__pycache__",
                                                  ".pytest_cache"))
    run(["patch", "-p1", "--batch", "--forward", "-i", str(FAULTS / patch)], copy)
    env = dict(os.environ, PYTHONPATH=str(copy))
    run([sys.executable, "blocks/dco/banks.py", "--out", "build", "coarse_bank"], copy, env)
    run(["make", "-s", f"PYTHON={sys.executable}", "build/netlist/coarse_bank.spice"], copy, env)
    return coarse_unit.bench_figures(sim_figures.simulate(CONFIG, BENCH, "tt", cwd=copy))


@pytest.mark.parametrize("patch, figure", [
    ("mim_halved.patch", "on"),
    pytest.param("bitlines_under_plate.patch", "cp", marks=pytest.mark.xfail(
        strict=True,
        reason="listed miss at 9525c0b: with coarse.mim 2.74 um the bit lines under the "
               "plate raise the extracted bottom-plate capacitance at tt from 2.246 fF to "
               "3.130 fF, against 2.257 fF by hand, a ratio of 1.387, inside the limit of 1.45")),
])
def test_planted_fault_fails_its_comparison(tmp_path, hand, patch, figure):
    on_ff, cp_ff = faulted(tmp_path, patch)
    value = {"on": on_ff, "cp": cp_ff}[figure]
    try:
        ratio = coarse_unit.compare(figure, hand[figure], value)
    except HandError:
        return
    pytest.fail(f"{patch}: {figure} extracted {value:.4g} fF over hand {hand[figure]:.4g} fF "
                f"is {ratio:.3f}, which the comparison passes")
