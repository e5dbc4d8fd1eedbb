import os
import re
import subprocess
import sys

import pytest

TESTS = os.path.dirname(os.path.abspath(__file__))
RULES = os.path.join(TESTS, "..", "layout", "rules.py")
sys.path.insert(0, os.path.join(TESTS, "cases"))

from make_rules_cases import write  # noqa: E402

FIGURE = re.compile(r"^(\w+) = (-?\d+\.\d+)$", re.MULTILINE)


def run(tmp_path, case, metals="Metal1", *options):
    path = tmp_path / f"{case}.gds"
    write(case, str(path))
    return check(str(path), metals, *options)


def check(path, metals, *options):
    result = subprocess.run([sys.executable, RULES, path, "--metals", metals, *options],
                            capture_output=True, text=True)
    figures = {name: float(value) for name, value in FIGURE.findall(result.stdout)}
    return result, figures


# LU.b


@pytest.mark.parametrize("case, worst", [
    ("lub_holds", 19.99),
    ("lub_breaks", 20.01),
    ("lub_diagonal", 12 * 2 ** 0.5),
    ("lub_far_last", 18.0),
    ("lub_far_first", 18.0),
    ("lub_nwell", 8.0),
])
def test_lub_worst_distance(tmp_path, case, worst):
    result, figures = run(tmp_path, case)
    assert figures["lub_worst_um"] == pytest.approx(worst, abs=0.005)
    assert figures["lub_margin_um"] == pytest.approx(20 - worst, abs=0.005)
    assert result.returncode == (0 if worst < 20 else 1)
    assert ("every margin is positive" in result.stdout) == (worst < 20)


def test_lub_nplus_without_tie_fails(tmp_path):
    result, figures = run(tmp_path, "lub_no_tie")
    assert result.returncode == 1
    assert "no substrate tie" in result.stdout
    assert "lub_worst_um" not in figures


def test_lub_without_nplus_is_stated(tmp_path):
    result, figures = run(tmp_path, "lub_no_nplus")
    assert result.returncode == 0
    assert "lub: no N+ active outside NWell" in result.stdout
    assert "lub_margin_um" not in figures


@pytest.mark.parametrize("case, message", [
    ("lub_no_psd", "layer pSD 14/0 is missing"),
    ("lub_empty_activ", "layer Activ 1/0 is empty"),
])
def test_lub_layer_missing_or_empty_fails(tmp_path, case, message):
    result, figures = run(tmp_path, case)
    assert result.returncode == 2
    assert message in result.stderr
    assert not figures


# wide-line space

# a figure of None is a rule with no wide line and neighbour within reach
@pytest.mark.parametrize("case, metals, spaces", [
    ("metal1_holds", "Metal1", {"metal1_wide_022": 0.23, "metal1_wide_060": None}),
    ("metal1_breaks", "Metal1", {"metal1_wide_022": 0.21, "metal1_wide_060": None}),
    ("metal1_run_under", "Metal1", {"metal1_wide_022": None, "metal1_wide_060": None}),
    ("metal1_run_over", "Metal1", {"metal1_wide_022": 0.21, "metal1_wide_060": None}),
    ("metal1_width_at_limit", "Metal1", {"metal1_wide_022": None, "metal1_wide_060": None}),
    ("metal1_near_above", "Metal1", {"metal1_wide_022": 0.25, "metal1_wide_060": None}),
    ("metal1_near_below", "Metal1", {"metal1_wide_022": 0.25, "metal1_wide_060": None}),
    ("metal1_very_wide_holds", "Metal1", {"metal1_wide_022": None, "metal1_wide_060": 0.61}),
    ("metal1_very_wide_breaks", "Metal1", {"metal1_wide_022": None, "metal1_wide_060": 0.59}),
    ("metal1_very_wide_run_under", "Metal1", {"metal1_wide_022": None, "metal1_wide_060": None}),
    ("metal1_very_wide_run_over", "Metal1", {"metal1_wide_022": None, "metal1_wide_060": 0.59}),
    ("metal2_holds", "Metal2", {"metal2_wide_024": 0.25, "metal2_wide_060": None}),
    ("metal2_breaks", "Metal2", {"metal2_wide_024": 0.23, "metal2_wide_060": None}),
    ("metal2_two_wide_holds", "Metal2", {"metal2_wide_024": 0.25, "metal2_wide_060": None}),
    ("metal2_two_wide_breaks", "Metal2", {"metal2_wide_024": 0.23, "metal2_wide_060": None}),
    ("metal2_wide_left", "Metal2", {"metal2_wide_024": 0.23, "metal2_wide_060": None}),
    ("metal2_wide_right", "Metal2", {"metal2_wide_024": 0.23, "metal2_wide_060": None}),
    ("metal2_notch_breaks", "Metal2", {"metal2_wide_024": 0.23, "metal2_wide_060": None}),
    ("metal2_to_5", "Metal2,Metal3,Metal4,Metal5",
     {"metal2_wide_024": 0.26, "metal3_wide_024": 0.27, "metal4_wide_024": 0.28, "metal5_wide_024": 0.29}),
    ("topmetal2_holds", "TopMetal2", {"topmetal2_wide_500": 5.01}),
    ("topmetal2_breaks", "TopMetal2", {"topmetal2_wide_500": 4.99}),
    ("topmetal2_run_under", "TopMetal2", {"topmetal2_wide_500": None}),
    ("topmetal2_run_over", "TopMetal2", {"topmetal2_wide_500": 4.99}),
])
def test_wide_line_space(tmp_path, case, metals, spaces):
    result, figures = run(tmp_path, case, metals)
    passing = True
    for rule, space in spaces.items():
        limit = int(rule[-3:]) / 100
        if space is None:
            assert f"{rule}: no wide line with a neighbour within {2 * limit:.3f} um" in result.stdout
            assert f"{rule}_space_um" not in figures and f"{rule}_margin_um" not in figures
            continue
        assert figures[f"{rule}_space_um"] == pytest.approx(space, abs=1e-6)
        assert figures[f"{rule}_margin_um"] == pytest.approx(space - limit, abs=1e-6)
        passing = passing and space > limit
    assert figures["lub_worst_um"] == pytest.approx(2.0, abs=0.005)
    assert result.returncode == (0 if passing else 1)
    assert ("every margin is positive" in result.stdout) == passing


@pytest.mark.parametrize("case, message", [
    ("metal2_missing", "layer Metal2 10/0 is missing"),
    ("metal2_empty", "layer Metal2 10/0 is empty"),
])
def test_listed_metal_missing_or_empty_fails(tmp_path, case, message):
    result, figures = run(tmp_path, case, "Metal1,Metal2")
    assert result.returncode == 2
    assert message in result.stderr
    assert not figures


def test_unknown_metal_fails(tmp_path):
    result, figures = run(tmp_path, "metal1_holds", "Metal1,Metal9")
    assert result.returncode == 2
    assert "no wide-metal rule for Metal9" in result.stderr


# files and cells


def test_missing_file_fails(tmp_path):
    result, figures = check(str(tmp_path / "missing.gds"), "Metal1")
    assert result.returncode == 2
    assert "no such file" in result.stderr
    assert not figures


def test_unreadable_file_fails(tmp_path):
    path = tmp_path / "garbage.gds"
    path.write_bytes(b"not a layout\n" * 8)
    result, figures = check(str(path), "Metal1")
    assert result.returncode == 2
    assert "cannot read" in result.stderr
    assert not figures


def test_two_top_cells_need_a_name(tmp_path):
    result, figures = run(tmp_path, "two_tops")
    assert result.returncode == 2
    assert "name one with --top" in result.stderr
    result, figures = run(tmp_path, "two_tops", "Metal1", "--top", "rules")
    assert result.returncode == 0
    assert figures["metal1_wide_022_space_um"] == pytest.approx(0.23, abs=1e-6)
