#!/usr/bin/env python3
"""Bench figures from waveforms"""

import math
import os
import sys

import numpy as np

US = 1e6


class MeasureError(Exception):
    pass


# Waveform files

def read_wave(path):
    """Columns of an ngspice wrdata file written with wr_singlescale and wr_vecnames."""
    if not os.path.isfile(path):
        raise MeasureError(f"{path} is missing")
    with open(path) as stream:
        header = stream.readline().split()
        rows = []
        for number, line in enumerate(stream, start=2):
            words = line.split()
            if not words:
                continue
            if len(words) != len(header):
                raise MeasureError(f"{path}:{number} has {len(words)} columns, not {len(header)}")
            try:
                rows.append([float(word) for word in words])
            except ValueError:
                raise MeasureError(f"{path}:{number} is not a row of numbers") from None
    if len(rows) < 2:
        raise MeasureError(f"{path} holds fewer than two rows")
    data = np.array(rows)
    names = [name.lower() for name in header]
    if names[0] != "time":
        raise MeasureError(f"{path} does not start with a time column")
    if np.any(np.diff(data[:, 0]) < 0):
        raise MeasureError(f"{path}: time runs backwards")
    return {name: data[:, index] for index, name in enumerate(names)}


def read_checks(path):
    """Lines of 'name value ...' that a deck wrote beside its waveform."""
    if not os.path.isfile(path):
        raise MeasureError(f"{path} is missing")
    entries = []
    with open(path) as stream:
        for line in stream:
            words = line.split()
            if words:
                entries.append(words)
    return entries


def setting(entries, name):
    found = [words for words in entries if words[0] == name]
    if len(found) != 1 or len(found[0]) != 2:
        raise MeasureError(f"the checks file needs exactly one line '{name} VALUE'")
    try:
        return float(found[0][1])
    except ValueError:
        raise MeasureError(f"'{name}' is not a number: {found[0][1]}") from None


def signal(wave, name):
    if name not in wave:
        raise MeasureError(f"no column {name} (there are {', '.join(wave)})")
    return wave[name]


# Primitives

def crossings(time, values, level, edge, start=-math.inf, stop=math.inf):
    """Times at which values cross level (a number or an array), rising or falling, by linear interpolation."""
    if edge not in ("rise", "fall"):
        raise ValueError(edge)
    excess = values - level
    if edge == "fall":
        excess = -excess
    before, after = excess[:-1], excess[1:]
    found = np.nonzero((before < 0) & (after >= 0))[0]
    times = []
    for index in found:
        share = -before[index] / (after[index] - before[index])
        moment = time[index] + share * (time[index + 1] - time[index])
        if start <= moment <= stop:
            times.append(moment)
    return times


def first(times, what):
    if not times:
        raise MeasureError(f"no {what}")
    return times[0]


def value_at(time, values, moment):
    return float(np.interp(moment, time, values))


def within_run(time, moment):
    if not time[0] <= moment <= time[-1]:
        raise MeasureError(f"{moment:g} s lies outside the run")


def window(time, start, stop):
    inside = (time >= start) & (time <= stop)
    if not inside.any():
        raise MeasureError(f"no sample between {start:g} s and {stop:g} s")
    return inside


def average(time, values, start, stop):
    """Time average over [start, stop] by trapezoids, since the samples are not evenly spaced."""
    window(time, start, stop)
    inside = (time > start) & (time < stop)
    moments = np.concatenate([[start], time[inside], [stop]])
    levels = np.concatenate([[value_at(time, values, start)], values[inside], [value_at(time, values, stop)]])
    return float(np.sum(np.diff(moments) * 0.5 * (levels[1:] + levels[:-1])) / (stop - start))


def last_moment(time, values, level, below, start, stop):
    """Last moment in [start, stop] at which values lie below level (or not below it), interpolated; start where never."""
    window(time, start, stop)
    if (value_at(time, values, stop) < level) == below:
        return stop
    edge = "rise" if below else "fall"
    found = crossings(time, values, level, edge, start, stop)
    return found[-1] if found else start


def share_of_supply(rst_n, vdd):
    return 100.0 * rst_n / np.maximum(vdd, 1e-3)


def check_supply(wave, low=-20e-6, high=200e-6, span=5e-6):
    """The monitor's own supply current, averaged over any span, stays in range.

    A false operating point of the poly resistor models shows as milliamperes flowing
    back out of the supply pin, and every figure of such a run is void. The low bound
    leaves room for the charge that the monitor's capacitors return on a falling step.
    """
    time, current = wave["time"], signal(wave, "imon")
    charge = np.concatenate([[0.0], np.cumsum(np.diff(time) * 0.5 * (current[1:] + current[:-1]))])
    ends = time + span
    usable = ends <= time[-1]
    if not usable.any():
        raise MeasureError("the run is shorter than the span of the supply check")
    average = (np.interp(ends[usable], time, charge) - charge[usable]) / span
    worst = average[np.argmax(np.abs(average - 0.5 * (low + high)))]
    if not low <= worst <= high:
        raise MeasureError(f"the monitor's supply current averages {worst * 1e6:.4g} uA over {span * 1e6:g} us, "
                           "outside its range: a false operating point")


# Figures

def swing(time, values, start, quiet_after, settle):
    """Peak to peak of values from start to the end, leaving out settle seconds after each moment in quiet_after."""
    keep = time >= start
    for moment in quiet_after:
        keep &= ~((time >= moment) & (time <= moment + settle))
    if not keep.any():
        raise MeasureError("nothing is left of the sweep once the decisions are left out")
    return float(np.max(values[keep]) - np.min(values[keep]))


def threshold(wave, checks):
    """Falling threshold, hysteresis and the reference's swing from a sweep down and back up, with the select on the comparator."""
    check_supply(wave)
    time, vdd, above, vref = wave["time"], signal(wave, "vdd"), signal(wave, "above"), signal(wave, "vref")
    start, turn = setting(checks, "sweep_start"), setting(checks, "sweep_turn")
    falls = crossings(time, above, 0.5 * vdd, "fall", start, turn)
    rises = crossings(time, above, 0.5 * vdd, "rise", turn)
    fall_at = first(falls, "falling decision on the way down")
    rise_at = first(rises, "rising decision on the way up")
    fall_v, rise_v = value_at(time, vdd, fall_at), value_at(time, vdd, rise_at)
    decisions = crossings(time, above, 0.5 * vdd, "fall", start) + crossings(time, above, 0.5 * vdd, "rise", start)
    return {"fall_v": fall_v, "rise_v": rise_v, "hysteresis_mv": 1000 * (rise_v - fall_v),
            "decisions": len(falls) + len(rises),
            "vref_fall_v": value_at(time, vref, fall_at), "vref_rise_v": value_at(time, vref, rise_at),
            "vref_swing_mv": 1000 * swing(time, vref, start, decisions, 10e-6)}


def ramp(wave, checks):
    """Reset level and release time on a power-up ramp, timed from the static rising threshold."""
    check_supply(wave)
    time, vdd, rst_n, above = wave["time"], signal(wave, "vdd"), signal(wave, "rst_n"), signal(wave, "above")
    slow_start, slow_end, fast_start = (setting(checks, name) for name in ("slow_start", "slow_end", "fast_start"))
    rising_v = value_at(time, vdd, first(crossings(time, above, 0.5 * vdd, "rise", slow_start, slow_end),
                                         "comparator decision on the slow ramp"))
    crossing = first(crossings(time, vdd, rising_v, "rise", fast_start), "crossing of the rising threshold on the fast ramp")
    powered = first(crossings(time, vdd, 0.9, "rise", fast_start), "crossing of 0.9 V on the fast ramp")
    inside = window(time, powered, crossing + 15e-6)
    peak = float(np.max(share_of_supply(rst_n, vdd)[inside]))
    releases = crossings(time, rst_n, 0.5 * vdd, "rise", powered)
    figures = {"rising_v": rising_v, "asserted_peak_pct": peak}
    figures["release_us"] = (releases[0] - crossing) * US if releases else math.nan
    return figures


def held(wave, checks):
    """Highest reset level, as a share of the supply, over every window in which reset must stay asserted."""
    check_supply(wave)
    time, vdd, rst_n = wave["time"], signal(wave, "vdd"), signal(wave, "rst_n")
    windows = [words for words in checks if words[0] == "window"]
    if not windows or any(len(words) != 3 for words in windows):
        raise MeasureError("the checks file needs lines 'window START STOP'")
    peak = 0.0
    for words in windows:
        inside = window(time, float(words[1]), float(words[2]))
        peak = max(peak, float(np.max(share_of_supply(rst_n, vdd)[inside])))
    return {"asserted_peak_pct": peak}


def assertion_time(time, vdd, rst_n, start, stop):
    """Seconds from start until reset is asserted for good within [start, stop]."""
    return last_moment(time, share_of_supply(rst_n, vdd), 10.0, False, start, stop) - start


def require_release(time, vdd, rst_n, moment, what):
    """A response means nothing unless reset was released before the event."""
    if value_at(time, share_of_supply(rst_n, vdd), moment) < 90.0:
        raise MeasureError(f"reset was not released {what}")


def brownout(wave, checks):
    check_supply(wave)
    time, vdd, rst_n = wave["time"], signal(wave, "vdd"), signal(wave, "rst_n")
    step, hold_end = setting(checks, "step_start"), setting(checks, "hold_end")
    require_release(time, vdd, rst_n, step, "before the step")
    crossing = first(crossings(time, vdd, 1.535, "fall", step, hold_end), "falling crossing of 1.535 V")
    return {"response_us": assertion_time(time, vdd, rst_n, crossing, hold_end) * US}


def supply_step(wave, checks):
    """Lowest level of the comparator's output and of refok, in % of the supply, through a step that stays inside the range."""
    check_supply(wave)
    time, vdd, above = wave["time"], signal(wave, "vdd"), signal(wave, "above")
    refok = signal(wave, "refok")
    step, hold_end = setting(checks, "step_start"), setting(checks, "hold_end")
    if value_at(time, share_of_supply(above, vdd), step) < 90.0:
        raise MeasureError("the comparator did not read above before the step")
    if value_at(time, share_of_supply(refok, vdd), step) < 90.0:
        raise MeasureError("refok was not high before the step")
    within_run(time, hold_end)
    inside = window(time, step, hold_end)
    return {"low_pct": float(np.min(share_of_supply(above, vdd)[inside])),
            "refok_low_pct": float(np.min(share_of_supply(refok, vdd)[inside]))}


def refok_ramp(wave, checks):
    """Supply at which refok last rises, and the longest time that above and refok are both high below 1.385 V."""
    check_supply(wave)
    time, vdd = wave["time"], signal(wave, "vdd")
    above, refok = share_of_supply(signal(wave, "above"), vdd), share_of_supply(signal(wave, "refok"), vdd)
    hold_end = setting(checks, "hold_end")
    within_run(time, hold_end)
    start = first(crossings(time, vdd, 0.3, "rise"), "rise of the supply through 0.3 V")
    low_end = first(crossings(time, vdd, 1.385, "rise"), "rise of the supply through 1.385 V")
    if value_at(time, refok, hold_end) < 90.0:
        raise MeasureError("refok is not high at the end of the hold")
    rise = last_moment(time, refok, 50.0, True, start, hold_end)
    both = np.minimum(above, refok) - 50.0
    longest, since = 0.0, None
    inside = window(time, start, low_end)
    for moment, level in zip(time[inside], both[inside]):
        if level >= 0.0 and since is None:
            since = moment
        elif level < 0.0 and since is not None:
            longest, since = max(longest, moment - since), None
    if since is not None:
        longest = max(longest, low_end - since)
    return {"rise_v": value_at(time, vdd, rise), "both_high_us": longest * US}


def wake(wave, checks):
    """Valid time after enable: the latest of the settle time, the last moment reset was not released, and vref back within 1% of its value before sleep.

    The lowest level of rst_n from the start of sleep to the supply step shows a reset that the
    wake asserted while the supply stayed steady.
    """
    check_supply(wave)
    time, vdd, rst_n = wave["time"], signal(wave, "vdd"), signal(wave, "rst_n")
    en, settled, vref = signal(wave, "en"), signal(wave, "sdone"), signal(wave, "vref")
    sleep_start, sleep_end, step, hold_end = (setting(checks, name) for name in ("sleep_start", "sleep_end", "step_start", "hold_end"))
    require_release(time, vdd, rst_n, sleep_start, "before sleep")
    enable = first(crossings(time, en, 0.5 * vdd, "rise", sleep_end - 5e-6, step), "rise of en")
    settle = first(crossings(time, settled, 0.5 * vdd, "rise", enable, step), "end of the settle time")
    last = last_moment(time, share_of_supply(rst_n, vdd), 90.0, True, enable, step)
    final = value_at(time, vref, sleep_start)
    if not 0.2 < final < 0.6:
        raise MeasureError(f"vref reads {final:g} V before sleep, no reference")
    error = np.abs(vref - final) - 0.01 * final
    reference = last_moment(time, error, 0.0, False, enable, step)
    refok = first(crossings(time, signal(wave, "refok"), 0.5 * vdd, "rise", enable, step), "rise of refok")
    crossing = first(crossings(time, vdd, 1.535, "fall", step, hold_end), "falling crossing of 1.535 V")
    steady = window(time, sleep_start, step)
    return {"valid_us": (max(settle, last, reference) - enable) * US, "settle_us": (settle - enable) * US,
            "released_low_pct": float(np.min(share_of_supply(rst_n, vdd)[steady])),
            "vref_us": (reference - enable) * US, "refok_us": (refok - enable) * US,
            "refok_margin_us": (settle - refok) * US,
            "armed_response_us": assertion_time(time, vdd, rst_n, crossing, hold_end) * US}


def frame_at(wave, moment, width=32):
    """The register's command word at a moment, each bit read against half the supply."""
    time, vdd = wave["time"], signal(wave, "vdd")
    half = 0.5 * value_at(time, vdd, moment)
    word = 0
    for bit in range(width):
        if value_at(time, signal(wave, f"command_{bit}"), moment) > half:
            word |= 1 << bit
    return word


def power_cycle(wave, checks):
    """Wrong bits at each check, plus every release or assertion that did not come in its window."""
    check_supply(wave)
    time, vdd, rst_n = wave["time"], signal(wave, "vdd"), signal(wave, "rst_n")
    errors, checked = 0, 0
    for words in checks:
        kind = words[0]
        if kind == "frame":
            if len(words) != 3:
                raise MeasureError(f"'frame' takes a time and a word: {' '.join(words)}")
            moment, expected = float(words[1]), int(words[2], 16)
            within_run(time, moment)
            errors += bin(frame_at(wave, moment) ^ expected).count("1")
        elif kind == "held":
            if len(words) != 3:
                raise MeasureError(f"'held' takes a window: {' '.join(words)}")
            inside = window(time, float(words[1]), float(words[2]))
            errors += int(bool(np.any(share_of_supply(rst_n, vdd)[inside] >= 10.0)))
        elif kind in ("release", "assert"):
            if len(words) != 3:
                raise MeasureError(f"'{kind}' takes a window: {' '.join(words)}")
            start, stop = float(words[1]), float(words[2])
            window(time, start, stop)
            share = share_of_supply(rst_n, vdd)
            inside = (time >= start) & (time <= stop)
            reached = (share >= 90.0) if kind == "release" else (share < 10.0)
            errors += 0 if (reached & inside).any() else 1
        else:
            raise MeasureError(f"unknown check '{kind}'")
        checked += 1
    if not checked:
        raise MeasureError("the checks file holds no check")
    return {"frame_errors": errors, "checks": checked}


# Datasheet benches

def dip_run(wave, checks):
    """Hold, lowest reset level in % of the supply from the dip's start to the end, and the time to assertion (nan if none)."""
    check_supply(wave)
    time, vdd, rst_n = wave["time"], signal(wave, "vdd"), signal(wave, "rst_n")
    start, hold = setting(checks, "dip_start"), setting(checks, "hold")
    require_release(time, vdd, rst_n, start, "before the dip")
    share = share_of_supply(rst_n, vdd)
    inside = window(time, start, time[-1])
    asserted = crossings(time, share, 10.0, "fall", start)
    return hold, float(np.min(share[inside])), (asserted[0] - start if asserted else math.nan)


def dip(folder):
    """Check the dip search on the two runs its deck kept: the shortest hold that asserted reset and the longest that did not."""
    hold, low, response = dip_run(read_wave(os.path.join(folder, "wave_assert.txt")),
                                  read_checks(os.path.join(folder, "checks_assert.txt")))
    if math.isnan(response):
        raise MeasureError(f"the dip held {hold * US:.4g} us, kept as asserting, leaves rst_n at {low:.3g}% of the supply")
    figures = {"assert_hold_us": hold * US, "assert_response_us": response * US}
    clear_paths = [os.path.join(folder, name) for name in ("wave_clear.txt", "checks_clear.txt")]

    # Expect no clear run where a dip with no hold already asserts
    if hold == 0 and not any(os.path.exists(path) for path in clear_paths):
        return figures
    clear_hold, clear_low, clear_response = dip_run(read_wave(clear_paths[0]), read_checks(clear_paths[1]))
    if not math.isnan(clear_response):
        raise MeasureError(f"the dip held {clear_hold * US:.4g} us, kept as clear, takes rst_n below 10% of the supply")
    if clear_hold >= hold:
        raise MeasureError(f"the clear hold of {clear_hold * US:.4g} us is not shorter than the asserting one of {hold * US:.4g} us")
    return figures | {"clear_hold_us": clear_hold * US, "clear_low_pct": clear_low}


def reset_state(share):
    if share > 90.0:
        return "released"
    return "asserted" if share < 10.0 else "between"


def supply_points(wave, checks):
    """Average supply current of the monitor over each window 'on|off LEVEL START STOP' of a staircase, en high or low."""
    check_supply(wave)
    time, vdd, rst_n, en, current = (signal(wave, name) for name in ("time", "vdd", "rst_n", "en", "imon"))
    points, seen = [], set()
    for words in checks:
        if len(words) != 4 or words[0] not in ("on", "off"):
            raise MeasureError(f"not a window 'on|off LEVEL START STOP': {' '.join(words)}")
        try:
            level, start, stop = (float(word) for word in words[1:])
        except ValueError:
            raise MeasureError(f"not a window of numbers: {' '.join(words)}") from None
        if (words[0], level) in seen:
            raise MeasureError(f"two windows {words[0]} at {level:g} V")
        seen.add((words[0], level))
        within_run(time, stop)

        # Check the conditions of the window
        supply = average(time, vdd, start, stop)
        if abs(supply - level) > 0.005:
            raise MeasureError(f"the supply averages {supply:.4g} V in the window of {level:g} V")
        enabled = 100.0 * average(time, en, start, stop) / supply
        if (words[0] == "on" and enabled < 90.0) or (words[0] == "off" and enabled > 10.0):
            raise MeasureError(f"en is at {enabled:.3g}% of the supply in the window {words[0]} at {level:g} V")

        # Average in two halves, which must agree
        middle = 0.5 * (start + stop)
        first, second = average(time, current, start, middle), average(time, current, middle, stop)
        mean = 0.5 * (first + second)
        if abs(first - second) > 0.02 * abs(mean) + 1e-9:
            raise MeasureError(f"the current {words[0]} at {level:g} V moves from {first * US:.4g} to {second * US:.4g} uA "
                               "within its window: not settled")
        state = reset_state(value_at(time, share_of_supply(rst_n, vdd), stop))
        points.append({"vdd_v": level, "en": words[0], "idd_ua": mean * US, "rst_n": state})
    if not points:
        raise MeasureError("the checks file holds no window")
    return points


def point_name(point):
    return f"idd_{'en' if point['en'] == 'on' else 'off'}_{point['vdd_v']:.2f}_ua".replace(".", "p")


def write_points(path, points):
    with open(path, "w") as stream:
        stream.write("vdd_v,en,idd_ua,rst_n\n")
        for point in points:
            stream.write(f"{point['vdd_v']:.3f},{point['en']},{point['idd_ua']:.6g},{point['rst_n']}\n")


def supply_current(folder):
    """Supply current at each level, en high and low, printed and written to supply_current.csv beside the run."""
    points = supply_points(read_wave(os.path.join(folder, "wave.txt")), read_checks(os.path.join(folder, "checks.txt")))
    write_points(os.path.join(folder, "supply_current.csv"), points)
    return {point_name(point): point["idd_ua"] for point in points}


FIGURES = {"threshold": threshold, "ramp": ramp, "held": held, "brownout": brownout, "supply_step": supply_step, "refok_ramp": refok_ramp, "wake": wake, "power_cycle": power_cycle}
RUN_FIGURES = {"dip": dip, "supply_current": supply_current}


def main(argv):
    if len(argv) not in (2, 3) or argv[1] not in (*FIGURES, *RUN_FIGURES):
        sys.exit(f"usage: measure.py {'|'.join([*FIGURES, *RUN_FIGURES])} [FOLDER]")
    folder = argv[2] if len(argv) == 3 else os.environ.get("SIGNOFF_DIR", ".")
    try:
        if argv[1] in RUN_FIGURES:
            figures = RUN_FIGURES[argv[1]](folder)
        else:
            wave = read_wave(os.path.join(folder, "wave.txt"))
            checks = read_checks(os.path.join(folder, "checks.txt"))
            figures = FIGURES[argv[1]](wave, checks)
    except MeasureError as error:
        sys.exit(f"measure {argv[1]}: {error}")
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    main(sys.argv)
