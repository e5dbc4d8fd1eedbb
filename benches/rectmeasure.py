import os

import numpy as np

COLUMNS = ("time", "vinp", "vinn", "vrail", "iinp", "iinn", "iout", "ivdd", "gate_a", "gate_b")
SIDES = ("a", "b")
INPUTS = {"a": "vinp", "b": "vinn"}
SLEW_SPAN = (1.2e-9, 0.2e-9)
SLOPE_SPAN = 1e-9
COVER = 1e-9


class MeasureError(Exception):
    pass


def read_wave(path):
    try:
        with open(path) as stream:
            lines = [(number, line.split()) for number, line in enumerate(stream, 1) if line.strip()]
    except OSError as error:
        raise MeasureError(f"{path}: cannot read ({error.strerror})")
    except UnicodeDecodeError:
        raise MeasureError(f"{path}: not a text file")
    if len(lines) < 2:
        raise MeasureError(f"{path}: no data rows")

    names = lines[0][1]
    missing = [name for name in COLUMNS if name not in names]
    if missing:
        raise MeasureError(f"{path}: missing column {', '.join(missing)}")

    rows = []
    for number, fields in lines[1:]:
        if len(fields) != len(names):
            raise MeasureError(f"{path} line {number}: {len(fields)} fields, header has {len(names)}")
        try:
            rows.append([float(field) for field in fields])
        except ValueError:
            raise MeasureError(f"{path} line {number}: not a number")
    data = np.array(rows)

    wave = {name: data[:, names.index(name)] for name in COLUMNS}
    for name, values in wave.items():
        if not np.all(np.isfinite(values)):
            raise MeasureError(f"{path}: NaN or infinite value in {name}")
    if np.any(np.diff(wave["time"]) < 0):
        raise MeasureError(f"{path}: time goes backwards")
    return wave


def read_params(path):
    params = {}
    try:
        with open(path) as stream:
            for number, line in enumerate(stream, 1):
                if "=" not in line:
                    continue
                name, value = (part.strip() for part in line.split("=", 1))
                try:
                    params[name] = float(value)
                except ValueError:
                    raise MeasureError(f"{path} line {number}: {name} = {value} is not a number")
    except OSError as error:
        raise MeasureError(f"{path}: cannot read ({error.strerror})")
    except UnicodeDecodeError:
        raise MeasureError(f"{path}: not a text file")

    for name in ("rload", "crail", "vpk", "window_start", "window_end"):
        if name not in params:
            raise MeasureError(f"{path}: no {name}")
    if not params["rload"] > 0 or not params["crail"] >= 0 or not params["vpk"] > 0:
        raise MeasureError(f"{path}: rload and vpk must be positive and crail not negative")
    if not params["window_end"] > params["window_start"]:
        raise MeasureError(f"{path}: window_end must lie after window_start")
    return params


# a file cut at a row boundary still parses, so its span is checked
def check_span(path, wave, params):
    first, last = wave["time"][0], wave["time"][-1]
    if first > params["window_start"] + COVER or last < params["window_end"] - COVER:
        raise MeasureError(f"{path}: covers {first * 1e6:.4f} to {last * 1e6:.4f} us, the window is "
                           f"{params['window_start'] * 1e6:.4f} to {params['window_end'] * 1e6:.4f} us")


# times where y goes below zero and where it comes back
def edges(t, y):
    below = y < 0
    i = np.flatnonzero(below[:-1] != below[1:])
    times = t[i] + (t[i + 1] - t[i]) * y[i] / (y[i] - y[i + 1])
    return times[below[i + 1]], times[below[i]]


def zero_crossings(t, vd):
    # a crossing counts only once vd has gone on to 10% of its peak, so that
    # chatter around zero cannot split a half-cycle
    index = np.arange(len(vd))
    level = 0.1 * np.max(np.abs(vd))
    state = np.sign(vd) * (np.abs(vd) > level)
    state = state[np.maximum.accumulate(np.where(state != 0, index, 0))]
    turn = np.flatnonzero((state[1:] != state[:-1]) & (state[:-1] != 0)) + 1

    below = vd < 0
    last = np.maximum.accumulate(np.where(below[:-1] != below[1:], index[:-1], 0))
    i = last[turn - 1]
    times = t[i] + (t[i + 1] - t[i]) * vd[i] / (vd[i] - vd[i + 1])
    rising = state[turn] > 0
    return times[rising], times[~rising]


def window(t, start, end):
    return slice(np.searchsorted(t, start), np.searchsorted(t, end, side="right"))


def peak_index(t, values, start, end):
    span = window(t, start, end)
    return span.start + np.argmax(values[span])


class Record:
    def __init__(self, wave):
        self.wave = wave
        t = self.t = wave["time"]
        vd = self.vd = wave["vinp"] - wave["vinn"]
        rises, falls = zero_crossings(t, vd)
        if len(rises) < 4:
            raise MeasureError(f"{max(len(rises) - 1, 0)} whole cycles, at least 3 needed")
        falls = falls[(falls > rises[0]) & (falls < rises[-1])]
        self.rises = rises
        self.start, self.end = rises[0], rises[-1]

        # gate events and reverse charge are taken over cells that reach to the
        # middle of the other side's half-cycles, so that those just outside
        # the half-cycle still count
        self.half_cycles = {"a": (rises[:-1], falls), "b": (falls, rises[1:])}
        self.cells = {
            "a": np.r_[rises[0], (falls[:-1] + rises[1:-1]) / 2, rises[-1]],
            "b": np.r_[rises[0], (rises[1:-1] + falls[1:]) / 2, rises[-1]],
        }
        self.gates = {side: wave[f"gate_{side}"] - wave["vrail"] / 2 for side in SIDES}
        self.switch_edges = {side: edges(t, gate) for side, gate in self.gates.items()}
        self.current_edges = edges(t, wave["iout"])
        self.peaks = {
            side: np.array([peak_index(t, wave["iout"], start, end) for start, end in zip(*ends)])
            for side, ends in self.half_cycles.items()
        }

        # integrate on a grid refined by every crossing, so that each step is
        # wholly on or off and max(iout, 0) is exact for the sampled waveform
        marks = [rises, falls, *self.cells.values(), *self.current_edges]
        for pair in self.switch_edges.values():
            marks += pair
        self.grid = np.union1d(t, np.concatenate(marks))
        self.step = np.diff(self.grid)

    def fine(self, values):
        return np.interp(self.grid, self.t, values)

    def cumulative(self, values, mask=True):
        return np.r_[0, np.cumsum(0.5 * (values[1:] + values[:-1]) * self.step * mask)]

    def between(self, total, start, end):
        return total[np.searchsorted(self.grid, end)] - total[np.searchsorted(self.grid, start)]

    def average(self, values):
        return self.between(self.cumulative(self.fine(values)), self.start, self.end) / (self.end - self.start)

    def switch_on(self, side):
        level = self.fine(self.gates[side])
        return level[1:] + level[:-1] < 0


def power(record, rload, crail):
    wave = record.wave
    power_in = record.average(wave["vinp"] * wave["iinp"] + wave["vinn"] * wave["iinn"])
    if power_in <= 0:
        raise MeasureError(f"input power {power_in:.3g} W is not positive")
    rail_start, rail_end = np.interp([record.start, record.end], record.t, wave["vrail"])
    stored = crail * (rail_end**2 - rail_start**2) / (2 * (record.end - record.start))
    return 100 * (record.average(wave["vrail"] ** 2) / rload + stored) / power_in


def input_peak(record):
    cycles = [window(record.t, a, b) for a, b in zip(record.rises[:-1], record.rises[1:])]
    highs = [record.vd[cycle].max() for cycle in cycles]
    lows = [-record.vd[cycle].min() for cycle in cycles]
    return (np.mean(highs) + np.mean(lows)) / 2


# forward charge, and reverse charge before and after each iout peak
def charges(record):
    current = record.fine(record.wave["iout"])
    forward = record.cumulative(np.maximum(current, 0))
    result = {}
    for side in SIDES:
        reverse = record.cumulative(np.maximum(-current, 0), record.switch_on(side))
        peaks = record.t[record.peaks[side]]
        cells = record.cells[side]
        result[side] = {
            "forward": record.between(forward, *record.half_cycles[side]).sum(),
            "reverse_on": record.between(reverse, cells[:-1], peaks).sum(),
            "reverse_off": record.between(reverse, peaks, cells[1:]).sum(),
        }
    return result


def reverse_ratios(record):
    ratios = {}
    for side, parts in charges(record).items():
        if parts["forward"] <= 0:
            raise MeasureError(f"side {side} has no forward charge")
        ratios[side] = {key: 100 * parts[key] / parts["forward"] for key in ("reverse_on", "reverse_off")}
        ratios[side]["reverse"] = ratios[side]["reverse_on"] + ratios[side]["reverse_off"]
    return {key: max(ratio[key] for ratio in ratios.values()) for key in ("reverse", "reverse_on", "reverse_off")}


# closure and opening of the switch pulse in one cell; the opening is the one
# that ends the current pulse, so that a later re-closure does not stand in for it
def switch_pulse(record, side, number):
    closures, turn_offs = record.switch_edges[side]
    start, end = record.cells[side][number - 1:number + 1]
    peak = record.t[record.peaks[side][number - 1]]
    offs = turn_offs[(turn_offs > start) & (turn_offs <= end)]
    if not offs.size:
        raise MeasureError(f"side {side} half-cycle {number}: no switch turn-off")
    turn_off = offs[offs > peak][0] if np.any(offs > peak) else offs[-1]
    ons = closures[(closures >= start) & (closures < turn_off)]
    return (ons[-1] if ons.size else start), turn_off


# turn-off error of one pulse, negative while the switch current still flows
# forward at the opening and positive once it has reversed, with that current
# and the half-cycle's peak
def turn_off(record, side, number):
    t, current = record.t, record.wave["iout"]
    on, opening = switch_pulse(record, side, number)
    level = np.interp(opening, t, current)
    peak = current[record.peaks[side][number - 1]]

    # late: time since the switch current fell through zero after its peak
    span = window(t, on, opening)
    if span.stop > span.start:
        top = t[span.start + np.argmax(current[span])]
        falls = record.current_edges[0]
        falls = falls[(falls > top) & (falls <= opening)]
        if falls.size:
            return opening - falls[0], level, peak

    # early: time the current would still take to reach zero at the slope of
    # its last nanosecond before the gate edge
    slope = (level - np.interp(opening - SLOPE_SPAN, t, current)) / SLOPE_SPAN
    if not slope < 0:
        raise MeasureError(f"side {side} half-cycle {number}: switch current is not falling at turn-off")
    return level / slope, level, peak


# fall of the switch voltage just before the opening, ahead of the gate edge
def turn_off_slew(record, side, number):
    _, turn_off = switch_pulse(record, side, number)
    early, late = turn_off - SLEW_SPAN[0], turn_off - SLEW_SPAN[1]
    switch_voltage = record.wave[INPUTS[side]] - record.wave["vrail"]
    before, after = np.interp([early, late], record.t, switch_voltage)
    return (before - after) / (late - early)


def switch_timing(record):
    timing = {key: {} for key in ("error", "level", "share", "slew", "conduction")}
    counts = []
    for side in SIDES:
        closures = record.switch_edges[side][0]
        cells = record.cells[side]
        numbers = range(1, len(cells))
        offs = np.array([turn_off(record, side, number) for number in numbers])
        timing["error"][side] = np.mean(offs[:, 0])
        timing["level"][side] = np.mean(offs[:, 1])
        timing["share"][side] = np.mean(100 * offs[:, 1] / offs[:, 2])
        timing["slew"][side] = np.mean([turn_off_slew(record, side, number) for number in numbers])
        timing["conduction"][side] = np.mean([np.subtract(*switch_pulse(record, side, number)[::-1])
                                              for number in numbers])
        for start, end in zip(cells[:-1], cells[1:]):
            counts.append(np.count_nonzero((closures > start) & (closures <= end)))
    return timing, counts


def pulses(record):
    t, current = record.t, record.wave["iout"]
    widths, heights = [], {side: [] for side in SIDES}
    for side in SIDES:
        for number, (start, end, peak) in enumerate(zip(*record.half_cycles[side], record.peaks[side]), 1):
            height = current[peak]
            span = window(t, start, end)
            low = np.flatnonzero(current[span] < 0.1 * height) + span.start
            before, after = low[low < peak], low[low > peak]
            if height <= 0 or not before.size or not after.size:
                raise MeasureError(f"side {side} half-cycle {number}: no iout pulse within the half-cycle")
            left, right = before[-1], after[0]
            t_left = np.interp(0.1 * height, current[[left, left + 1]], t[[left, left + 1]])
            t_right = np.interp(0.1 * height, current[[right, right - 1]], t[[right, right - 1]])
            widths.append(t_right - t_left)
            heights[side].append(height)
    return np.mean(widths), {side: np.mean(values) for side, values in heights.items()}


def current_between(record):
    off = ~record.switch_on("a") & ~record.switch_on("b")
    duration = record.between(record.cumulative(np.ones_like(record.grid), off), record.start, record.end)
    if duration <= 0:
        raise MeasureError("the two switches are never off together")
    charge = record.between(record.cumulative(record.fine(record.wave["iout"]), off), record.start, record.end)
    return charge / duration


def measure(wave, rload, crail):
    record = Record(wave)
    pce = power(record, rload, crail)
    ratios = reverse_ratios(record)
    timing, closures = switch_timing(record)
    toff = timing["error"]
    width, height = pulses(record)
    figures = {
        "pce_pct": pce,
        "vrail_v": record.average(wave["vrail"]),
        "vin_pk_v": input_peak(record),
        "qrev_pct": ratios["reverse"],
        "qrev_on_pct": ratios["reverse_on"],
        "qrev_off_pct": ratios["reverse_off"],
        "toff_error_ns": 1e9 * max(toff.values(), key=abs),
        "toff_error_a_ns": 1e9 * toff["a"],
        "toff_error_b_ns": 1e9 * toff["b"],
        "i_open_a_ua": 1e6 * timing["level"]["a"],
        "i_open_b_ua": 1e6 * timing["level"]["b"],
        "i_open_pct": max(timing["share"].values(), key=abs),
        "i_overhead_ua": 1e6 * record.average(wave["ivdd"]),
        "closures_max": max(closures),
        "closures_min": min(closures),
        "pulse_width_ns": 1e9 * width,
        "pulse_peak_ma": 1e3 * np.mean(list(height.values())),
        "i_between_ua": 1e6 * current_between(record),
        "cycles": len(record.rises) - 1,
    }
    figures.update({f"ipeak_{side}_ma": 1e3 * height[side] for side in SIDES})
    figures.update({f"toff_slew_{side}_mv_ns": 1e-6 * timing["slew"][side] for side in SIDES})
    figures.update({f"conduction_{side}_ns": 1e9 * timing["conduction"][side] for side in SIDES})
    for name, value in figures.items():
        if not np.isfinite(value):
            raise MeasureError(f"{name} is not a number")
    return figures


def measure_folder(folder):
    if not folder:
        raise MeasureError("SIGNOFF_DIR is not set")
    params = read_params(os.path.join(folder, "rect_params.txt"))
    wave_path = os.path.join(folder, "rect_wave.txt")
    wave = read_wave(wave_path)
    check_span(wave_path, wave, params)
    try:
        figures = measure(wave, params["rload"], params["crail"])
    except MeasureError as error:
        raise MeasureError(f"{wave_path}: {error}")

    # the figures belong to the operating point only if the input peak is there
    if abs(figures["vin_pk_v"] / params["vpk"] - 1) > 0.01:
        raise MeasureError(f"{wave_path}: input peak {figures['vin_pk_v']:.4f} V is not within 1% of vpk {params['vpk']:.4f} V")
    return figures


def format_figure(value):
    if isinstance(value, (int, np.integer)):
        return str(value)
    return f"{value:.4f}"
