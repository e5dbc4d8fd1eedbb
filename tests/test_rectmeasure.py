import os
import subprocess
import sys

import numpy as np
import pytest

TESTS = os.path.dirname(os.path.abspath(__file__))
BENCHES = os.path.join(TESTS, "..", "benches")
CASES = os.path.join(TESTS, "cases")
POST = os.path.join(BENCHES, "rect_post.py")
sys.path[:0] = [BENCHES, TESTS, CASES]

from make_rect_cases import RUNS  # noqa: E402
from rectmeasure import MeasureError, Record, charges, measure, measure_folder  # noqa: E402
from rectwave import (CRAIL, NS, PERIOD, RLOAD, SWITCH, build, current_at_open, forward_charge,  # noqa: E402
                      open_share, sparse_grid, switch, tail_charge, turn_off_error, turn_off_slew, write)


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


# the current at the opening sits on a corner of iout, so these waves are
# sampled on a grid that holds every corner
def exact(side_a, side_b):
    return build(side_a=side_a, side_b=side_b, t=sparse_grid(5, side_a, side_b))


# late: opening less the switch current's zero; early: minus the current at
# the opening over its fall in the last nanosecond, which on a straight fall
# is the opening less the zero
@pytest.mark.parametrize("opens, expected, currents", [
    ({"a": 25.5, "b": 20.0}, {"a": 1.5, "b": -4.0}, {"a": -2181.818, "b": 5818.182}),
    ({"a": 20.8, "b": 24.7}, {"a": -3.2, "b": 0.7}, {"a": 4654.545, "b": -1018.182}),
], ids=["b worse", "a worse"])
def test_turn_off_error_early_and_late(opens, expected, currents):
    sides = {name: switch(open=value) for name, value in opens.items()}
    figures = measure(exact(sides["a"], sides["b"]), RLOAD, CRAIL)
    for name, side in sides.items():
        assert turn_off_error(side) == pytest.approx(expected[name])
        assert figures[f"toff_error_{name}_ns"] == pytest.approx(expected[name], abs=1e-3)
        assert figures[f"i_open_{name}_ua"] == pytest.approx(currents[name], rel=1e-5)
    assert figures["toff_error_ns"] == pytest.approx(max(expected.values(), key=abs), abs=1e-3)


# the coil current has reversed but the switch current has not, so the
# opening is still early
def test_opening_after_the_coil_current_reversed_is_early():
    side_a = switch(open=23.0, coil_zero=22.0)
    figures = measure(exact(side_a, switch(open=26.0)), RLOAD, CRAIL)
    assert figures["toff_error_a_ns"] == pytest.approx(-1.0, abs=1e-3)
    assert figures["i_open_a_ua"] == pytest.approx(1454.545, rel=1e-5)
    assert figures["toff_error_b_ns"] == pytest.approx(2.0, abs=1e-3)


# the same 2 mA at the opening and the same fall from the peak to it, but one
# side falls twice as fast over its last 2.5 ns
@pytest.mark.parametrize("order", ["a steeper", "b steeper"])
def test_twice_the_slope_halves_the_early_error(order):
    gentle = switch(open=22.0, height=5.5e-3)
    steep = switch(open=22.0, zero=23.0, height=5.5e-3, knee=(20.5, 5e-3))
    names = ("a", "b") if order == "a steeper" else ("b", "a")
    sides = dict(zip(names, (steep, gentle)))
    figures = measure(exact(sides["a"], sides["b"]), RLOAD, CRAIL)
    assert figures[f"toff_error_{names[0]}_ns"] == pytest.approx(-1.0, abs=1e-3)
    assert figures[f"toff_error_{names[1]}_ns"] == pytest.approx(-2.0, abs=1e-3)
    assert figures["toff_error_ns"] == pytest.approx(-2.0, abs=1e-3)
    for name in names:
        assert figures[f"i_open_{name}_ua"] == pytest.approx(2000, rel=1e-5)
    assert figures["i_open_pct"] == pytest.approx(36.3636, rel=1e-5)


def test_twice_the_current_at_twice_the_slope_keeps_the_error():
    figures = measure(exact(switch(open=22.0), switch(open=22.0, height=16e-3)), RLOAD, CRAIL)
    assert (figures["toff_error_a_ns"], figures["toff_error_b_ns"]) == pytest.approx((-2.0, -2.0), abs=1e-3)
    assert (figures["i_open_a_ua"], figures["i_open_b_ua"]) == pytest.approx((2909.091, 5818.182), rel=1e-5)
    assert figures["i_open_pct"] == pytest.approx(36.3636, rel=1e-5)


# each side against its own peak, and the larger share of either sign
@pytest.mark.parametrize("side_a, side_b, share", [
    (switch(open=22.0), switch(open=20.0, height=2e-3), 72.7273),
    (switch(open=20.0, height=2e-3), switch(open=22.0), 72.7273),
    (switch(open=23.0), switch(open=25.5), -27.2727),
    (switch(open=25.5), switch(open=23.0), -27.2727),
], ids=["b larger share", "a larger share", "b larger reversed", "a larger reversed"])
def test_current_at_the_opening_picks_the_larger_share(side_a, side_b, share):
    figures = measure(exact(side_a, side_b), RLOAD, CRAIL)
    assert figures["i_open_pct"] == pytest.approx(share, rel=1e-5)
    assert max(open_share(side_a), open_share(side_b), key=abs) == pytest.approx(share, rel=1e-5)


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
                     "toff_error_a_ns", "toff_error_b_ns", "i_open_a_ua", "i_open_b_ua", "i_open_pct",
                     "i_overhead_ua", "closures_max", "closures_min",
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


@pytest.mark.parametrize("column", ["gate_b", "iout"])
def test_missing_column_fails(tmp_path, column):
    write(tmp_path, build(cycles=3))
    path = tmp_path / "rect_wave.txt"
    path.write_text(path.read_text().replace(column, "unknown", 1))
    with pytest.raises(MeasureError, match=f"missing column {column}"):
        measure_folder(str(tmp_path))


@pytest.mark.parametrize("wave, message", [
    (build(cycles=2), "2 whole cycles, at least 3 needed"),
    (build(side_b=switch(height=0.0, open=24.0)), "side b has no forward charge"),
], ids=["two cycles", "no forward charge"])
def test_measurement_that_cannot_run_fails(wave, message):
    with pytest.raises(MeasureError, match=message):
        measure(wave, RLOAD, CRAIL)


# the gate opens on the rise, where no zero lies ahead on the current's slope
def test_opening_before_the_current_falls_fails():
    with pytest.raises(MeasureError, match="side a half-cycle 1: switch current is not falling at turn-off"):
        measure(build(side_a=switch(gate_open=17.0)), RLOAD, CRAIL)


def test_switch_that_never_opens_fails():
    wave = build()
    wave["gate_a"] = np.zeros_like(wave["time"])
    with pytest.raises(MeasureError, match="side a half-cycle 1: no switch turn-off"):
        measure(wave, RLOAD, CRAIL)


# figures at the opening in the generated cases
@pytest.mark.parametrize("name", list(RUNS))
def test_case_gives_the_current_at_the_opening(name):
    run = subprocess.run([sys.executable, POST], capture_output=True, text=True,
                         env={**os.environ, "SIGNOFF_DIR": os.path.join(CASES, name)})
    assert run.returncode == 0, run.stderr
    figures = {key: float(value) for key, value in (line.split(" = ") for line in run.stdout.splitlines())}
    sides = {"a": RUNS[name]["side_a"], "b": RUNS[name]["side_b"]}
    for side_name, side in sides.items():
        assert figures[f"i_open_{side_name}_ua"] == pytest.approx(1e6 * current_at_open(side), rel=2e-3)
    share = max((open_share(side) for side in sides.values()), key=abs)
    assert figures["i_open_pct"] == pytest.approx(share, rel=2e-3)


def test_case_without_the_switch_current_fails():
    run = subprocess.run([sys.executable, POST], capture_output=True, text=True,
                         env={**os.environ, "SIGNOFF_DIR": os.path.join(CASES, "rect_no_iout")})
    assert run.returncode == 1
    assert run.stdout == ""
    assert "rect_wave.txt: missing column iout" in run.stderr
