import filecmp
import os
import subprocess
import sys
from pathlib import Path

import pytest

TESTS = Path(__file__).resolve().parent
CASES = TESTS / "cases"
POST = TESTS.parent / "benches" / "rect_post.py"
sys.path[:0] = [str(TESTS), str(CASES)]

from make_rect_cases import CYCLES, RUNS  # noqa: E402
from rectwave import (NS, forward_charge, input_power, output_power, tail_charge, turn_off_error,  # noqa: E402
                      turn_off_slew)


def post(name):
    return subprocess.run([sys.executable, str(POST)], capture_output=True, text=True,
                          env={**os.environ, "SIGNOFF_DIR": str(CASES / name)})


# answers from the pulse shapes alone
def expected(side_a, side_b, rail):
    sides = {"a": side_a, "b": side_b}
    toff = {name: turn_off_error(side) for name, side in sides.items()}
    on, off = {}, {}
    for name, side in sides.items():
        forward = forward_charge(side)
        on[name] = 100 * side["dip"] * NS / forward
        off[name] = 100 * tail_charge(side) / forward if toff[name] > 0 else 0.0
    closures = [1 + len(side["extra"]) for side in sides.values()]
    return {
        "pce_pct": 100 * output_power(rail, CYCLES) / input_power((2.2, 2.2), 0.5e-3),
        "vrail_v": (rail[0] + rail[1]) / 2,
        "vin_pk_v": 2.2,
        "qrev_pct": max(on[name] + off[name] for name in sides),
        "qrev_on_pct": max(on.values()),
        "qrev_off_pct": max(off.values()),
        "toff_error_ns": max(toff.values(), key=abs),
        "toff_error_a_ns": toff["a"],
        "toff_error_b_ns": toff["b"],
        "closures_max": max(closures),
        "closures_min": min(closures),
        "cycles": CYCLES,
        "ipeak_a_ma": 1e3 * side_a["height"],
        "ipeak_b_ma": 1e3 * side_b["height"],
        "conduction_a_ns": side_a["open"] - side_a["close"],
        "conduction_b_ns": side_b["open"] - side_b["close"],
        "toff_slew_a_mv_ns": turn_off_slew(side_a, 2.2, rail, CYCLES),
        "toff_slew_b_mv_ns": turn_off_slew(side_b, 2.2, rail, CYCLES),
    }


@pytest.mark.parametrize("name", list(RUNS))
def test_case_gives_the_known_figures(name):
    run = post(name)
    assert run.returncode == 0, run.stderr
    figures = dict(line.split(" = ") for line in run.stdout.splitlines())
    for figure, value in expected(**RUNS[name]).items():
        if isinstance(value, int):
            assert int(figures[figure]) == value, figure
        else:
            assert float(figures[figure]) == pytest.approx(value, rel=2e-3, abs=2e-4), figure


# every worst-side pick must see unequal sides in both orders
def test_swapped_case_exchanges_unequal_sides():
    clean, swapped = RUNS["rect_clean"], RUNS["rect_swapped"]
    assert (clean["side_a"], clean["side_b"]) == (swapped["side_b"], swapped["side_a"])
    for key in ("open", "dip", "extra"):
        assert clean["side_a"][key] != clean["side_b"][key], key


@pytest.mark.parametrize("name, message", [
    ("rect_missing_column", "rect_wave.txt: missing column gate_b"),
    ("rect_text_line", "rect_wave.txt line 101: not a number"),
    ("rect_truncated", "rect_wave.txt line 201: 4 fields, header has 12"),
    ("rect_short", "rect_wave.txt: covers"),
    ("rect_no_params", "rect_params.txt: cannot read"),
    ("rect_no_vpk", "rect_params.txt: no vpk"),
    ("rect_off_vpk", "input peak 2.2000 V is not within 1% of vpk 2.2500 V"),
])
def test_damaged_case_fails_without_figures(name, message):
    run = post(name)
    assert run.returncode != 0
    assert message in run.stderr
    assert "Traceback" not in run.stderr
    assert run.stdout == ""
    assert " = " not in run.stderr


def case_files(root):
    return sorted(path.relative_to(root) for path in root.glob("rect_*/*"))


def test_cases_match_their_generator(tmp_path):
    subprocess.run([sys.executable, str(CASES / "make_rect_cases.py"), str(tmp_path)], check=True)
    committed = case_files(CASES)
    assert committed == case_files(tmp_path)
    _, mismatch, errors = filecmp.cmpfiles(CASES, tmp_path, [str(path) for path in committed], shallow=False)
    assert mismatch == errors == []


def test_case_files_are_small():
    files = case_files(CASES)
    assert files
    for path in files:
        assert (CASES / path).stat().st_size < 100_000, path
