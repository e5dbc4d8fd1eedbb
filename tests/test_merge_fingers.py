import subprocess
import sys
from pathlib import Path

import pytest

TESTS = Path(__file__).resolve().parent
CASES = TESTS / "cases" / "merge_fingers"
SCRIPT = TESTS.parent / "layout" / "merge_fingers.py"


def run(tmp_path, case):
    output = tmp_path / "merged.spice"
    result = subprocess.run([sys.executable, str(SCRIPT), str(CASES / case), str(output)], capture_output=True, text=True)
    return result, output.read_text() if output.exists() else ""


def instances(text):
    found = {}
    for line in text.splitlines():
        fields = line.split()
        if fields and fields[0].startswith("XM"):
            params = dict(item.split("=") for item in fields[6:])
            found[tuple(fields[1:5])] = {name: float(params[name]) if name not in ("l", "pre_layout") else params[name]
                                         for name in params}
    return found


# the pair's fingers: drain a 0.19 pF a finger, source b 0.34 pF a finger,
# whichever way round each was entered
def test_parallel_fingers_join_with_each_nets_own_junctions(tmp_path):
    result, text = run(tmp_path, "fingers.spice")
    assert result.returncode == 0, result.stderr
    pair = instances(text)[("a", "g", "b", "vss")]
    assert pair["ng"] == 2 and pair["w"] == pytest.approx(2e-6)
    assert pair["ad"] == pytest.approx(0.38e-12) and pair["pd"] == pytest.approx(2.76e-6)
    assert pair["as"] == pytest.approx(0.68e-12) and pair["ps"] == pytest.approx(5.36e-6)
    assert pair["pre_layout"] == "0" and pair["l"] == "0.45u"


def test_a_lone_device_and_the_wiring_stay(tmp_path):
    _, text = run(tmp_path, "fingers.spice")
    lone = instances(text)[("a", "g", "vss", "vss")]
    assert lone["ng"] == 1 and lone["w"] == pytest.approx(1e-6) and lone["ad"] == pytest.approx(0.34e-12)
    assert "Cw0 a vss 1e-15" in text and len(instances(text)) == 2
    assert text.index("XM") < text.index(".ends pair")


@pytest.mark.parametrize("case, message", [
    ("garbled.spice", "not a number"),
    ("no_area.spice", "no as, ps"),
    ("empty.spice", "no transistor"),
    ("absent.spice", "cannot read"),
])
def test_bad_input_fails(tmp_path, case, message):
    result, text = run(tmp_path, case)
    assert result.returncode != 0 and message in result.stderr and not text
