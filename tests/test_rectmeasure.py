import os
import subprocess
import sys

import numpy as np
import pytest

TESTS = os.path.dirname(os.path.abspath(__file__))
BENCHES = os.path.join(TESTS, "..", "benches")
sys.path[:0] = [BENCHES, TESTS]

from rectmeasure import MeasureError, Record, charges, measure, measure_folder  # noqa: E402
from rectwave import (CRAIL, NS, PERIOD, RLOAD, SWITCH, build, forward_charge, switch,  # noqa: E402
                      tail_charge, turn_off_error, turn_off_slew, write)


# power, rail and input


@pytest.mark.parametrize("rail", [(2.0, 2.1), (2.1, 2.0)])
def test_pce_counts_the_rail_capacitor(rail):
    figures = measure(build(rail=rail), RLOAD, CRAIL)
    duration = 5 * PERIOD
    load = (rail[0] ** 2 + rail[0] * rail[1] + rail[1] ** 2) / 3 / RLOAD
    stored = CRAIL * (rail[1] ** 2 - rail[0] ** 2) / (2 * duration)
    power_in = 0.5e-3 * 2.2 / 2
    assert figures["pce_pct"] == pytest.approx(100 * (load + stored) / power_in, rel=1e-4)
    assert figures["vrail_v"] == pytest.approx(2.05, rel=1e-5)


def test_input_peak_is_the_mean_of_both_polarities():
    assert measure(build(vpk=(2.4, 2.0)), RLOAD, CRAIL)["vin_pk_v"] == pytest.approx(2.2, rel=1e-4)


def test_overhead_current_and_cycles():
    figures = measure(build(cycles=7), RLOAD, CRAIL)
    assert figures["i_overhead_ua"] == pytest.approx(12, rel=1e-4)
    assert figures["cycles"] == 7


def test_ripple_at_the_zero_crossing_does_not_split_cycles():
    clean = measure(build(), RLOAD, CRAIL)
    wave = build()
    wave["vinp"] = wave["vinp"] + 0.05 * np.sin(2 * np.pi * wave["time"] / NS)
    figures = measure(wave, RLOAD, CRAIL)
    assert figures["cycles"] == 5
    assert figures["pce_pct"] == pytest.approx(clean["pce_pct"], rel=1e-3)


# charge


@pytest.mark.parametrize("order", ["a worse", "b worse"])
def test_reverse_charge_picks_the_worse_side_of_each_part(order):
    # one side dips at turn-on, the other has the longer tail at turn-off
    dipping = switch(dip=1e-3, open=24.5)
    tailing = switch(dip=0.2e-3, open=25.5)
    side_a, side_b = (tailing, dipping) if order == "a worse" else (dipping, tailing)
    figures = measure(build(side_a=side_a, side_b=side_b), RLOAD, CRAIL)

    forward = forward_charge(SWITCH)
    on = 100 * max(dipping["dip"], tailing["dip"]) * NS / forward
    off = 100 * max(tail_charge(dipping), tail_charge(tailing)) / forward
    worse = 100 * (tailing["dip"] * NS + tail_charge(tailing)) / forward
    assert figures["qrev_on_pct"] == pytest.approx(on, rel=2e-3)
    assert figures["qrev_off_pct"] == pytest.approx(off, rel=2e-3)
    assert figures["qrev_pct"] == pytest.approx(worse, rel=2e-3)


@pytest.mark.parametrize("dc", [0.7e-3, -0.7e-3])
def test_dc_offset_of_iout(dc):
    side = switch(open=24.0)
    wave = build(side_a=side, side_b=side, dc=dc)
    record = Record(wave)
    rise, fall = side["peak"] - 0.5 - side["close"] - 2, side["zero"] - side["peak"] - 0.5
    height = side["height"]
    if dc > 0:
        forward = forward_charge(side) + dc * PERIOD / 2
        reverse_on = reverse_off = 0
    else:
        level = -dc
        forward = (height - level) * (2 + (1 - level / height) * (rise + fall)) / 2 * NS
        reverse_on = (2 * level + 0.5 * level**2 / height * rise) * NS
        reverse_off = 0.5 * level**2 / height * fall * NS
    for parts in charges(record).values():
        assert parts["forward"] == pytest.approx(5 * forward, rel=2e-3)
        assert parts["reverse_on"] == pytest.approx(5 * reverse_on, rel=2e-3, abs=1e-16)
        assert parts["reverse_off"] == pytest.approx(5 * reverse_off, rel=2e-3, abs=1e-16)
    assert measure(wave, RLOAD, CRAIL)["i_between_ua"] == pytest.approx(1e6 * dc, rel=1e-3)


def test_capacitive_current_while_off_is_not_reverse_charge():
    side_a = switch(dip=1e-3, open=24.5)
    side_b = switch(dip=0.2e-3, open=25.5)
    result = charges(Record(build(side_a=side_a, side_b=side_b, capacitive=1e-3)))
    for name, side in (("a", side_a), ("b", side_b)):
        assert result[name]["reverse_on"] == pytest.approx(5 * side["dip"] * NS, rel=2e-3)
        assert result[name]["reverse_off"] == pytest.approx(5 * tail_charge(side), rel=2e-3)


# switch timing and pulse shape


# late: opening less the switch current's zero; early: opening less the coil
# current's zero, which is the input's next peak
@pytest.mark.parametrize("opens, expected", [
    ({"a": 25.5, "b": 19.0}, {"a": 1.5, "b": -3.0}),
    ({"a": 20.8, "b": 24.7}, {"a": -1.2, "b": 0.7}),
], ids=["b worse", "a worse"])
def test_turn_off_error_early_and_late(opens, expected):
    sides = {name: switch(open=value) for name, value in opens.items()}
    figures = measure(build(side_a=sides["a"], side_b=sides["b"]), RLOAD, CRAIL)
    for name, side in sides.items():
        assert turn_off_error(side) == pytest.approx(expected[name])
        assert figures[f"toff_error_{name}_ns"] == pytest.approx(expected[name], abs=1e-3)
    assert figures["toff_error_ns"] == pytest.approx(max(expected.values(), key=abs), abs=1e-3)


def test_early_turn_off_follows_the_coil_current():
    side_a = switch(open=19.0, coil_zero=21.0)
    side_b = switch(open=19.0, coil_zero=22.5)
    figures = measure(build(side_a=side_a, side_b=side_b), RLOAD, CRAIL)
    assert figures["toff_error_a_ns"] == pytest.approx(-2.0, abs=1e-3)
    assert figures["toff_error_b_ns"] == pytest.approx(-3.5, abs=1e-3)


# the coil current has reversed but the switch current has not: the input
# peaks at the opening
def test_opening_after_the_coil_current_reversed_reads_zero():
    figures = measure(build(side_a=switch(open=23.0), side_b=switch(open=26.0)), RLOAD, CRAIL)
    assert figures["toff_error_a_ns"] == pytest.approx(0.0, abs=1e-9)
    assert figures["toff_error_b_ns"] == pytest.approx(2.0, abs=1e-3)


@pytest.mark.parametrize("order", ["a larger", "b larger"])
def test_slew_peak_and_conduction_per_side(order):
    wide = switch(close=11.0, open=25.5, height=8e-3)
    narrow = switch(close=13.0, open=20.0, height=5e-3)
    sides = {"a": wide, "b": narrow} if order == "a larger" else {"a": narrow, "b": wide}
    vpk, rail = (2.4, 2.0), (2.0, 2.1)
    figures = measure(build(side_a=sides["a"], side_b=sides["b"], vpk=vpk, rail=rail), RLOAD, CRAIL)
    for index, (name, side) in enumerate(sides.items()):
        assert figures[f"ipeak_{name}_ma"] == pytest.approx(1e3 * side["height"], rel=1e-6)
        assert figures[f"conduction_{name}_ns"] == pytest.approx(side["open"] - side["close"], abs=1e-3)
        slew = turn_off_slew(side, vpk[index], rail, 5)
        assert figures[f"toff_slew_{name}_mv_ns"] == pytest.approx(slew, rel=2e-3)
    assert figures["toff_slew_a_mv_ns"] != pytest.approx(figures["toff_slew_b_mv_ns"], rel=0.1)


@pytest.mark.parametrize("extra_a, extra_b, most, fewest", [
    ([(4, 5)], [(4, 5), (7, 8)], 3, 2),
    ([(4, 5), (7, 8)], [(4, 5)], 3, 2),
])
def test_closures_per_half_cycle(extra_a, extra_b, most, fewest):
    figures = measure(build(side_a=switch(extra=extra_a), side_b=switch(extra=extra_b)), RLOAD, CRAIL)
    assert (figures["closures_max"], figures["closures_min"]) == (most, fewest)


def test_one_extra_closure_in_one_half_cycle():
    figures = measure(build(side_b=switch(extra=[(4, 5)], extra_cycle=2)), RLOAD, CRAIL)
    assert (figures["closures_max"], figures["closures_min"]) == (2, 1)


def test_reclosure_after_the_pulse_keeps_the_turn_off():
    figures = measure(build(side_a=switch(extra=[(30, 31)])), RLOAD, CRAIL)
    assert figures["toff_error_a_ns"] == pytest.approx(1.0, abs=1e-3)
    assert figures["closures_max"] == 2


def test_pulse_width_and_peak():
    side_a = switch(height=8e-3)
    side_b = switch(height=4e-3, close=10.0, zero=26.0, open=26.5)
    figures = measure(build(side_a=side_a, side_b=side_b), RLOAD, CRAIL)
    widths = [0.9 * (side["zero"] - side["close"] - 2) + 0.1 for side in (side_a, side_b)]
    assert figures["pulse_width_ns"] == pytest.approx(np.mean(widths), rel=1e-3)
    assert figures["pulse_peak_ma"] == pytest.approx(6, rel=1e-6)
    assert (figures["ipeak_a_ma"], figures["ipeak_b_ma"]) == pytest.approx((8, 4), rel=1e-6)


# failures and the command


def test_command_prints_every_figure(tmp_path):
    write(tmp_path, build())
    run = subprocess.run([sys.executable, os.path.join(BENCHES, "rect_post.py")], capture_output=True, text=True,
                         env={**os.environ, "SIGNOFF_DIR": str(tmp_path)})
    assert run.returncode == 0, run.stderr
    names = [line.split(" = ")[0] for line in run.stdout.splitlines()]
    assert names == ["pce_pct", "vrail_v", "vin_pk_v", "qrev_pct", "qrev_on_pct", "qrev_off_pct", "toff_error_ns",
                     "toff_error_a_ns", "toff_error_b_ns", "i_overhead_ua", "closures_max", "closures_min",
                     "pulse_width_ns", "pulse_peak_ma", "i_between_ua", "cycles", "ipeak_a_ma", "ipeak_b_ma",
                     "toff_slew_a_mv_ns", "toff_slew_b_mv_ns", "conduction_a_ns", "conduction_b_ns"]
    assert "cycles = 5" in run.stdout.splitlines()
    figures = measure(build(), RLOAD, CRAIL)
    assert float(run.stdout.splitlines()[0].split(" = ")[1]) == pytest.approx(figures["pce_pct"], abs=1e-4)


def test_command_fails_without_figures(tmp_path):
    write(tmp_path, build(cycles=2))
    run = subprocess.run([sys.executable, os.path.join(BENCHES, "rect_post.py")], capture_output=True, text=True,
                         env={**os.environ, "SIGNOFF_DIR": str(tmp_path)})
    assert run.returncode == 1
    assert run.stdout == ""
    assert "rect_wave.txt" in run.stderr and "2 whole cycles" in run.stderr


def edit_params(folder, old, new):
    path = folder / "rect_params.txt"
    path.write_text(path.read_text().replace(old, new))


# a run stopped while writing can leave whole rows only
def cut_rows(folder, count):
    path = folder / "rect_wave.txt"
    path.write_text("".join(path.read_text().splitlines(keepends=True)[:-count]))


def garble(folder, change):
    path = folder / "rect_wave.txt"
    lines = path.read_text().splitlines()
    lines[200] = change(lines[200])
    path.write_text("\n".join(lines) + "\n")


@pytest.mark.parametrize("damage, message", [
    (lambda folder: (folder / "rect_wave.txt").unlink(), r"rect_wave.txt: cannot read"),
    (lambda folder: (folder / "rect_params.txt").unlink(), r"rect_params.txt: cannot read"),
    (lambda folder: (folder / "rect_params.txt").write_text("crail = 2e-10\n"), r"rect_params.txt: no rload"),
    (lambda folder: (folder / "rect_params.txt").write_text("rload = 18k\ncrail = 2e-10\n"), r"18k is not a number"),
    (lambda folder: (folder / "rect_wave.txt").write_text(""), r"rect_wave.txt: no data rows"),
    (lambda folder: garble(folder, lambda line: line.replace("e", "x", 1)), r"rect_wave.txt line 201: not a number"),
    (lambda folder: garble(folder, lambda line: "1.0 2.0"), r"rect_wave.txt line 201: 2 fields"),
    (lambda folder: garble(folder, lambda line: " ".join(["nan"] + line.split()[1:])), r"NaN or infinite value"),
    (lambda folder: edit_params(folder, "vpk = 2.2", "vpk = 2.25"),
     r"input peak 2.2000 V is not within 1% of vpk 2.2500 V"),
    (lambda folder: edit_params(folder, "window_start", "start"), r"rect_params.txt: no window_start"),
    (lambda folder: cut_rows(folder, 100), r"rect_wave.txt: covers .* the window is"),
    (lambda folder: (folder / "rect_wave.txt").write_bytes(b"time vinp\n\xff\xfe 1\n"), r"rect_wave.txt: not a text file"),
], ids=["no wave", "no params", "no rload", "suffix", "empty", "text", "short row", "nan", "off vpk", "binary",
        "no window", "cut at a row"])
def test_damaged_input_fails(tmp_path, damage, message):
    damage(write(tmp_path, build(cycles=3)))
    with pytest.raises(MeasureError, match=message):
        measure_folder(str(tmp_path))


def test_run_folder_must_be_given():
    with pytest.raises(MeasureError, match="SIGNOFF_DIR is not set"):
        measure_folder("")


def test_missing_column_fails(tmp_path):
    write(tmp_path, build(cycles=3))
    path = tmp_path / "rect_wave.txt"
    path.write_text(path.read_text().replace("gate_b", "gate_x", 1))
    with pytest.raises(MeasureError, match="missing column gate_b"):
        measure_folder(str(tmp_path))


@pytest.mark.parametrize("wave, message", [
    (build(cycles=2), "2 whole cycles, at least 3 needed"),
    (build(side_b=switch(height=0.0, open=24.0)), "side b has no forward charge"),
], ids=["two cycles", "no forward charge"])
def test_measurement_that_cannot_run_fails(wave, message):
    with pytest.raises(MeasureError, match=message):
        measure(wave, RLOAD, CRAIL)


def test_coil_current_that_never_reverses_fails():
    wave = build(side_a=switch(open=19.0))
    wave["icoil"] = np.full_like(wave["time"], 1e-3)
    with pytest.raises(MeasureError, match="side a half-cycle 1: coil current does not reach zero after turn-off"):
        measure(wave, RLOAD, CRAIL)


def test_switch_that_never_opens_fails():
    wave = build()
    wave["gate_a"] = np.zeros_like(wave["time"])
    with pytest.raises(MeasureError, match="side a half-cycle 1: no switch turn-off"):
        measure(wave, RLOAD, CRAIL)
