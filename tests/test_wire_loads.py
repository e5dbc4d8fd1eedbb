import re
import subprocess
import sys
from pathlib import Path

import pytest

TESTS = Path(__file__).resolve().parent
CASES = TESTS / "cases" / "wire_loads"
SCRIPT = TESTS.parent / "layout" / "wire_loads.py"


def run(tmp_path, extracted, schematic="schematic.spice"):
    output = tmp_path / "wired.spice"
    result = subprocess.run([sys.executable, str(SCRIPT), str(CASES / extracted), str(CASES / schematic), str(output)],
                            capture_output=True, text=True)
    return result, output.read_text() if output.exists() else ""


def loads(text):
    return {match.group(1): match.group(2) for match in re.finditer(r"^xcw_(\S+) \1 vss cparasitic c=(\S+)$", text, re.M)}


# m: 2 fF to ground and 1 fF to y; y: that 1 fF and 0.26 fF to vdd, rounded
# to 1.5 fF; a: 0.2 fF, which rounds to nothing; supplies and nets inside a
# gate's own subcircuit get none
def test_sums_each_net_and_rounds(tmp_path):
    result, text = run(tmp_path, "extracted.spice")
    assert result.returncode == 0, result.stderr
    assert loads(text) == {"m": "3f", "y": "1.5f"}


def test_loads_sit_inside_the_path_and_say_how_they_were_made(tmp_path):
    _, text = run(tmp_path, "extracted.spice")
    assert text.startswith("* path schematic with estimated wire loads")
    path = text[text.index(".subckt path "):text.index(".ends path")]
    assert "xcw_m m vss cparasitic c=3f" in path
    assert ".subckt path_inv" in text and "xcw_" not in text[text.index(".subckt path_inv"):]


@pytest.mark.parametrize("extracted, message", [
    ("garbled.spice", "not a number"),
    ("stranger.spice", "q"),
    ("bare.spice", "no wiring capacitance"),
    ("absent.spice", "cannot read"),
])
def test_bad_input_fails(tmp_path, extracted, message):
    result, text = run(tmp_path, extracted)
    assert result.returncode != 0 and message in result.stderr and not text
