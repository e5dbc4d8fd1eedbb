import numpy as np

PERIOD = 1 / 13.56e6
OMEGA = 2 * np.pi / PERIOD
DELAY = 0.3 * PERIOD
NS = 1e-9
RLOAD = 18e3
CRAIL = 200e-12
EDGE = 0.4 * NS
COIL_PEAK = 9.5e-3
SLEW_SPAN = (1.2, 0.2)

# switch and pulse per half-cycle, in ns from its start: the gate closes at
# close, iout dips for 2 ns, rises to a 1 ns flat top centred on peak, falls
# through zero at zero and goes on falling until the gate opens at open. A
# knee (time in ns, current) bends the fall, whose last straight part then runs
# from the knee through zero. The coil current of the side is a sine that falls
# through zero at coil_zero, as rect.sp writes it, and is not measured.
SWITCH = dict(close=12.0, peak=18.0, zero=24.0, open=25.0, height=8e-3, dip=0.0, extra=(), extra_cycle=None,
              gate_open=None, coil_zero=22.0, knee=None)


def switch(**changes):
    return {**SWITCH, **changes}


def time_grid(cycles, seed):
    rng = np.random.default_rng(seed)
    length = DELAY + (cycles + 0.2) * PERIOD
    t = np.r_[0, np.cumsum(rng.uniform(0.01 * NS, 0.05 * NS, int(length / (0.01 * NS))))]
    return t[t <= length]


def ramp(t, centre):
    return np.clip(0.5 + (t - centre) / EDGE, 0, 1)


# start of the fall's last straight part, in ns, and iout there
def fall_corner(side):
    return side["knee"] or (side["peak"] + 0.5, side["height"])


def current_at_open(side):
    time, level = fall_corner(side)
    return level * (side["zero"] - side["open"]) / (side["zero"] - time)


# pulse corners in ns from the closure, and iout at each
def pulse_knots(side):
    corners = [(side["peak"] - 0.5, side["height"]), (side["peak"] + 0.5, side["height"])]
    if side["knee"]:
        corners.append(side["knee"])
    corners += [(side["open"], current_at_open(side)), (side["open"] + 0.3, 0)]
    times, levels = zip(*corners)
    return np.r_[0, 1, 2, np.subtract(times, side["close"])], [0, -side["dip"], 0, *levels]


def half_cycles(cycles, side_a, side_b):
    for cycle in range(-1, cycles + 1):
        for name, side, offset in (("a", side_a, 0), ("b", side_b, PERIOD / 2)):
            start = DELAY + cycle * PERIOD + offset
            intervals = [(side["close"], side["gate_open"] or side["open"])]
            if side["extra_cycle"] in (None, cycle):
                intervals += list(side["extra"])
            yield name, side, start, intervals


# A coarse grid that holds every corner of iout and of the gate ramps, so that
# those are sampled exactly and the case files stay small. The steps repeat a
# fixed pattern rather than a random draw to keep the files reproducible.
def sparse_grid(cycles, side_a, side_b, steps=(0.7, 1.1, 0.9, 1.3)):
    length = DELAY + (cycles + 0.2) * PERIOD
    background = np.cumsum(np.resize(steps, int(length / NS))) * NS
    marks = [0.0, *background]
    for name, side, start, intervals in half_cycles(cycles, side_a, side_b):
        for close, open_ in intervals:
            for centre in (close, open_):
                marks += [start + centre * NS - EDGE / 2, start + centre * NS + EDGE / 2]
        marks += list(start + (side["close"] + pulse_knots(side)[0]) * NS)
        marks += [start + side["coil_zero"] * NS]
        marks += [start + ((side["gate_open"] or side["open"]) - lead) * NS for lead in SLEW_SPAN]
    t = np.unique(marks)
    return t[(t >= 0) & (t <= length)]


def build(cycles=5, side_a=SWITCH, side_b=SWITCH, vpk=(2.2, 2.2), rail=(2.0, 2.0), iin=0.5e-3, dc=0.0,
          capacitive=0.0, seed=1, t=None):
    if t is None:
        t = time_grid(cycles, seed)
    phase = OMEGA * (t - DELAY)
    sine = np.sin(phase)
    vd = vpk[0] * np.maximum(sine, 0) + vpk[1] * np.minimum(sine, 0)
    vrail = rail[0] + (rail[1] - rail[0]) * (t - DELAY) / (cycles * PERIOD)

    on = {"a": np.zeros_like(t), "b": np.zeros_like(t)}
    iout = np.zeros_like(t)
    icoil = np.zeros_like(t)
    quiet = np.ones_like(t, dtype=bool)
    for name, side, start, intervals in half_cycles(cycles, side_a, side_b):
        half = (t >= start) & (t < start + PERIOD / 2)
        sign = 1 if name == "a" else -1
        icoil[half] = sign * COIL_PEAK * np.sin(OMEGA * (start + side["coil_zero"] * NS - t[half]))
        for close, open_ in intervals:
            on[name] += ramp(t, start + close * NS) - ramp(t, start + open_ * NS)
            quiet &= (t < start + (close - 0.5) * NS) | (t > start + (open_ + 0.8) * NS)
        knots, values = pulse_knots(side)
        iout += np.interp(t, start + (side["close"] + knots) * NS, values, left=0, right=0)

    return {
        "time": t,
        "vinp": 1 + vd / 2,
        "vinn": 1 - vd / 2,
        "vrail": vrail,
        "iinp": iin * sine,
        "iinn": -iin * sine,
        "iout": iout + dc + capacitive * np.cos(phase) * quiet,
        "ivdd": 12e-6 + 5e-6 * np.sin(3 * phase),
        "gate_a": vrail * (1 - on["a"]),
        "gate_b": vrail * (1 - on["b"]),
        "icoil": icoil,
    }


# forward charge of one pulse, also when the switch opens before iout reaches zero
def forward_charge(side):
    height = side["height"]
    rise = side["peak"] - 0.5 - side["close"] - 2
    corner, corner_level = fall_corner(side)
    upper = height * (rise / 2 + 1) + (height + corner_level) / 2 * (corner - side["peak"] - 0.5)
    if side["open"] >= side["zero"]:
        return (upper + corner_level / 2 * (side["zero"] - corner)) * NS
    level = current_at_open(side)
    return (upper + (corner_level + level) / 2 * (side["open"] - corner) + level * 0.3 / 2) * NS


def tail_charge(side):
    return 0.5 * -current_at_open(side) * (side["open"] - side["zero"]) * NS


# expected turn-off figures of one side, from the shapes above. An early
# opening is only known here when its last nanosecond lies on the straight
# fall through zero and the gate opens with the current.
def turn_off_error(side):
    if side["open"] < side["zero"]:
        assert side["gate_open"] is None and side["open"] - 1 >= fall_corner(side)[0]
    return (side["gate_open"] or side["open"]) - side["zero"]


def open_share(side):
    return 100 * current_at_open(side) / side["height"]


def turn_off_slew(side, vpk, rail, cycles):
    open_ = side["gate_open"] or side["open"]
    early, late = (OMEGA * (open_ - lead) * NS for lead in SLEW_SPAN)
    rail_slope = (rail[1] - rail[0]) / (cycles * PERIOD)
    return 1e-6 * (vpk / 2 * (np.sin(early) - np.sin(late)) / NS + rail_slope)


def input_power(vpk, iin):
    return iin * (vpk[0] + vpk[1]) / 4


def output_power(rail, cycles, rload=RLOAD, crail=CRAIL):
    load = (rail[0] ** 2 + rail[0] * rail[1] + rail[1] ** 2) / 3 / rload
    stored = crail * (rail[1] ** 2 - rail[0] ** 2) / (2 * cycles * PERIOD)
    return load + stored


def params_text(wave, vpk=2.2):
    return (f"rload = 18000\ncrail = 2e-10\nvpk = {vpk}\n"
            f"window_start = {wave['time'][0]:.8e}\nwindow_end = {wave['time'][-1]:.8e}\n")


def write(folder, wave, params=None):
    # as wrdata prints them, with the columns in another order and one more
    names = ["gate_b", "time", "iout", "vinp", "vinn", "vlogic", "vrail", "iinp", "iinn", "ivdd", "gate_a", "icoil"]
    wave = {**wave, "vlogic": np.full_like(wave["time"], 1.2)}
    np.savetxt(folder / "rect_wave.txt", np.column_stack([wave[name] for name in names]), fmt="% .8e",
               header=" " + "  ".join(names), comments="")
    (folder / "rect_params.txt").write_text(params_text(wave) if params is None else params)
    return folder
