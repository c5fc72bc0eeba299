# Bench measurements on signals with known answers

import math
import os
import subprocess
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "tools"))
import measure  # noqa: E402

STEP = 1e-8


def timeline(stop):
    return np.arange(0.0, stop, STEP)


def pwl(time, points):
    times, values = zip(*points)
    return np.interp(time, times, values)


def quiet(time):
    """A monitor supply current of 4 uA."""
    return np.full(time.shape, 4e-6)


def logic(time, vdd, edges, start_high=False):
    """A vdd-level signal that toggles at each edge time."""
    high = np.full(time.shape, start_high)
    for edge in edges:
        high ^= time >= edge
    return np.where(high, vdd, 0.0)


# Primitives

def test_crossing_rising_and_falling():
    time = timeline(1e-5)
    wave = pwl(time, [(0, 0), (5e-6, 1), (1e-5, 0)])
    assert measure.crossings(time, wave, 0.5, "rise") == pytest.approx([2.5e-6], abs=1e-9)
    assert measure.crossings(time, wave, 0.5, "fall") == pytest.approx([7.5e-6], abs=1e-9)


def test_last_moment_is_the_last_not_the_first():
    time = timeline(1e-5)
    dips = pwl(time, [(0, 1), (2e-6, 1), (2.1e-6, 0), (3e-6, 0), (3.1e-6, 1), (6e-6, 1), (6.1e-6, 0), (7e-6, 0), (7.1e-6, 1), (1e-5, 1)])
    assert measure.last_moment(time, dips, 0.5, True, 0, 1e-5) == pytest.approx(7.05e-6, abs=1e-9)
    assert measure.last_moment(time, dips[::-1], 0.5, True, 0, 1e-5) == pytest.approx(7.95e-6, abs=1e-9)
    assert measure.last_moment(time, dips, 0.5, False, 0, 6.5e-6) == pytest.approx(6.05e-6, abs=1e-9)
    assert measure.last_moment(time, dips, 2.0, False, 0, 1e-5) == 0


# Threshold sweep

def sweep(fall_v, rise_v):
    time = timeline(2e-3)
    vdd = pwl(time, [(0, 1.6), (1e-3, 1.3), (2e-3, 1.6)])
    down = 1e-3 * (1.6 - fall_v) / 0.3
    up = 1e-3 + 1e-3 * (rise_v - 1.3) / 0.3
    wave = {"time": time, "vdd": vdd, "above": logic(time, vdd, [down, up], start_high=True),
            "vref": np.full(time.shape, 0.355), "imon": quiet(time)}
    return wave, [["sweep_start", "0"], ["sweep_turn", "1e-3"]]


def test_threshold_known_answer():
    figures = measure.threshold(*sweep(1.46, 1.50))
    assert figures["fall_v"] == pytest.approx(1.46, abs=1e-3)
    assert figures["hysteresis_mv"] == pytest.approx(40.0, abs=1.0)


@pytest.mark.parametrize("column", ["vref", "imon"])
def test_threshold_needs_the_reference_and_the_supply_current(column):
    wave, checks = sweep(1.46, 1.50)
    del wave[column]
    with pytest.raises(measure.MeasureError):
        measure.threshold(wave, checks)


def test_reference_swing_known_answer():
    wave, checks = sweep(1.46, 1.50)
    time = wave["time"]
    wave["vref"] = 0.355 + 0.002 * np.sin(2 * math.pi * time / 100e-6)
    assert measure.threshold(wave, checks)["vref_swing_mv"] == pytest.approx(4.0, abs=0.05)


def test_reference_swing_leaves_out_the_decisions_only():
    wave, checks = sweep(1.46, 1.50)
    time = wave["time"]
    down = 1e-3 * (1.6 - 1.46) / 0.3
    kicked = 0.355 + 0.050 * ((time > down + 2e-6) & (time < down + 5e-6))
    wave["vref"] = kicked
    assert measure.threshold(wave, checks)["vref_swing_mv"] == pytest.approx(0.0, abs=1e-9)
    wave["vref"] = 0.355 + 0.050 * ((time > down + 12e-6) & (time < down + 15e-6))
    assert measure.threshold(wave, checks)["vref_swing_mv"] == pytest.approx(50.0, abs=1e-6)


def test_reference_swing_in_both_orders():
    wave, checks = sweep(1.46, 1.50)
    time = wave["time"]
    wave["vref"] = pwl(time, [(0, 0.352), (2e-3, 0.358)])
    rising = measure.threshold(wave, checks)["vref_swing_mv"]
    wave["vref"] = pwl(time, [(0, 0.358), (2e-3, 0.352)])
    falling = measure.threshold(wave, checks)["vref_swing_mv"]
    assert rising == pytest.approx(6.0, abs=0.01)
    assert falling == pytest.approx(6.0, abs=0.01)


def test_threshold_reads_the_reference_at_each_decision():
    wave, checks = sweep(1.46, 1.50)
    wave["vref"] = np.where(wave["time"] < 1e-3, 0.350, 0.354)
    figures = measure.threshold(wave, checks)
    assert figures["vref_fall_v"] == pytest.approx(0.350, abs=1e-6)
    assert figures["vref_rise_v"] == pytest.approx(0.354, abs=1e-6)


def test_threshold_sign_of_hysteresis():
    figures = measure.threshold(*sweep(1.50, 1.46))
    assert figures["hysteresis_mv"] == pytest.approx(-40.0, abs=1.0)


def test_threshold_refuses_a_false_operating_point():
    wave, checks = sweep(1.46, 1.50)
    wave["imon"] = np.where(wave["time"] > 1.5e-3, -1.9e-3, 4e-6)
    with pytest.raises(measure.MeasureError, match="false operating point"):
        measure.threshold(wave, checks)


def test_threshold_accepts_the_charge_of_a_falling_step():
    wave, checks = sweep(1.46, 1.50)
    time = wave["time"]
    wave["imon"] = np.where((time > 1.5e-3) & (time < 1.501e-3), -40e-6, 4e-6)
    assert measure.threshold(wave, checks)["fall_v"] == pytest.approx(1.46, abs=1e-3)


def test_threshold_refuses_a_steady_back_flow():
    wave, checks = sweep(1.46, 1.50)
    wave["imon"] = np.where(wave["time"] > 1.5e-3, -30e-6, 4e-6)
    with pytest.raises(measure.MeasureError, match="false operating point"):
        measure.threshold(wave, checks)


def test_threshold_without_decision_fails():
    wave, checks = sweep(1.46, 1.50)
    wave["above"] = np.full(wave["time"].shape, 1.6)
    with pytest.raises(measure.MeasureError):
        measure.threshold(wave, checks)


# Power-up ramp

def power_up(release_after, bumps=()):
    """Slow ramp finds 1.50 V, supply back to zero, 10 us ramp to 1.8 V, release after the crossing."""
    time = timeline(2.5e-4)
    vdd = pwl(time, [(0, 0), (2e-5, 1.4), (1.2e-4, 1.6), (1.3e-4, 0), (1.5e-4, 0), (1.6e-4, 1.8), (2.5e-4, 1.8)])
    slow_cross = 2e-5 + (1.5 - 1.4) / 0.2 * 1e-4
    fast_cross = 1.5e-4 + 1e-5 * 1.5 / 1.8
    above = logic(time, vdd, [slow_cross, 1.25e-4, fast_cross])
    rst_n = logic(time, vdd, [fast_cross + release_after])
    for moment, share in bumps:
        rst_n = np.where(np.abs(time - moment) < 2e-7, share * vdd, rst_n)
    wave = {"time": time, "vdd": vdd, "rst_n": rst_n, "above": above, "imon": quiet(time)}
    checks = [["slow_start", "2e-5"], ["slow_end", "1.2e-4"], ["fast_start", "1.4e-4"]]
    return wave, checks


def test_ramp_release_and_level():
    figures = measure.ramp(*power_up(30e-6, bumps=[(1.55e-4, 0.04)]))
    assert figures["rising_v"] == pytest.approx(1.5, abs=2e-3)
    assert figures["release_us"] == pytest.approx(30.0, abs=0.1)
    assert figures["asserted_peak_pct"] == pytest.approx(4.0, abs=0.2)


def test_ramp_peak_is_the_highest_in_both_orders():
    early_high = measure.ramp(*power_up(30e-6, bumps=[(1.55e-4, 0.07), (1.60e-4, 0.03)]))
    late_high = measure.ramp(*power_up(30e-6, bumps=[(1.55e-4, 0.03), (1.60e-4, 0.07)]))
    assert early_high["asserted_peak_pct"] == pytest.approx(7.0, abs=0.2)
    assert late_high["asserted_peak_pct"] == pytest.approx(7.0, abs=0.2)


def test_ramp_early_release_is_negative_and_seen():
    figures = measure.ramp(*power_up(-2e-6))
    assert figures["release_us"] == pytest.approx(-2.0, abs=0.1)
    assert figures["asserted_peak_pct"] > 90


def test_ramp_without_release_has_no_value():
    figures = measure.ramp(*power_up(1.0))
    assert math.isnan(figures["release_us"])


# Held between the thresholds

def test_held_takes_the_highest_window_in_both_orders():
    time = timeline(1e-4)
    vdd = np.full(time.shape, 1.48)
    rst_n = np.where((time > 2e-5) & (time < 2.1e-5), 0.3, 0.0) + np.where((time > 7e-5) & (time < 7.1e-5), 0.1, 0.0)
    wave = {"time": time, "vdd": vdd, "rst_n": rst_n, "imon": quiet(time)}
    first_high = measure.held(wave, [["window", "1e-5", "4e-5"], ["window", "6e-5", "9e-5"]])
    second_high = measure.held(dict(wave, rst_n=rst_n[::-1]), [["window", "1e-5", "4e-5"], ["window", "6e-5", "9e-5"]])
    assert first_high["asserted_peak_pct"] == pytest.approx(100 * 0.3 / 1.48, abs=0.1)
    assert second_high["asserted_peak_pct"] == pytest.approx(100 * 0.3 / 1.48, abs=0.1)
    assert measure.held(wave, [["window", "6e-5", "9e-5"]])["asserted_peak_pct"] == pytest.approx(100 * 0.1 / 1.48, abs=0.1)


def test_held_needs_its_windows():
    time = timeline(1e-5)
    wave = {"time": time, "vdd": np.ones(time.shape), "rst_n": np.zeros(time.shape), "imon": quiet(time)}
    with pytest.raises(measure.MeasureError):
        measure.held(wave, [["window", "1e-6"]])
    with pytest.raises(measure.MeasureError):
        measure.held(wave, [])


# Brown-out

def step_down(response, release_at=None):
    time = timeline(1e-4)
    vdd = pwl(time, [(0, 1.8), (1e-5, 1.8), (1.1e-5, 1.3), (1e-4, 1.3)])
    crossing = 1e-5 + 1e-6 * (1.8 - 1.535) / 0.5
    edges = [crossing + response] + ([release_at] if release_at else [])
    rst_n = logic(time, vdd, edges, start_high=True)
    return {"time": time, "vdd": vdd, "rst_n": rst_n, "imon": quiet(time)}, [["step_start", "9e-6"], ["hold_end", "9e-5"]]


def test_brownout_response():
    assert measure.brownout(*step_down(2e-6))["response_us"] == pytest.approx(2.0, abs=0.05)
    assert measure.brownout(*step_down(1e-6))["response_us"] == pytest.approx(1.0, abs=0.05)


def test_brownout_release_during_hold_fails_the_figure():
    assert measure.brownout(*step_down(1e-6, release_at=5e-5))["response_us"] > 70


def test_brownout_needs_a_release_first():
    wave, checks = step_down(2e-6)
    wave["rst_n"] = np.zeros(wave["time"].shape)
    with pytest.raises(measure.MeasureError):
        measure.brownout(wave, checks)


# Supply step inside the range

def stepping(dip=None, depth=0.0, refok_dip=None, refok_depth=0.0):
    """1.98 V to 1.62 V in 1 us at 20 us; above and refok at the supply, less depth (a share) for 2 us from a dip."""
    time = timeline(8e-5)
    vdd = pwl(time, [(0, 1.98), (2e-5, 1.98), (2.1e-5, 1.62), (8e-5, 1.62)])
    above = vdd.copy()
    if dip is not None:
        above = np.where((time >= dip) & (time < dip + 2e-6), (1.0 - depth) * vdd, above)
    refok = vdd.copy()
    if refok_dip is not None:
        refok = np.where((time >= refok_dip) & (time < refok_dip + 2e-6), (1.0 - refok_depth) * vdd, refok)
    checks = [["step_start", "1.9e-5"], ["hold_end", "7.9e-5"]]
    return {"time": time, "vdd": vdd, "above": above, "refok": refok, "imon": quiet(time)}, checks


def test_supply_step_quiet_reset():
    assert measure.supply_step(*stepping())["low_pct"] == pytest.approx(100.0, abs=0.01)


def test_supply_step_reads_a_dip_after_the_step():
    assert measure.supply_step(*stepping(2.5e-5, 0.5))["low_pct"] == pytest.approx(50.0, abs=0.01)
    assert measure.supply_step(*stepping(2.5e-5, 0.95))["low_pct"] == pytest.approx(5.0, abs=0.01)


def test_supply_step_ignores_a_dip_before_the_step():
    assert measure.supply_step(*stepping(1e-5, 0.5))["low_pct"] == pytest.approx(100.0, abs=0.01)


def test_supply_step_reads_refok_apart_from_above():
    figures = measure.supply_step(*stepping(3e-5, 0.2, refok_dip=4e-5, refok_depth=0.6))
    assert figures["low_pct"] == pytest.approx(80.0, abs=0.01)
    assert figures["refok_low_pct"] == pytest.approx(40.0, abs=0.01)
    figures = measure.supply_step(*stepping(3e-5, 0.6, refok_dip=4e-5, refok_depth=0.2))
    assert figures["low_pct"] == pytest.approx(40.0, abs=0.01)
    assert figures["refok_low_pct"] == pytest.approx(80.0, abs=0.01)


def test_supply_step_ignores_a_refok_dip_before_the_step():
    assert measure.supply_step(*stepping(refok_dip=1e-5, refok_depth=0.9))["refok_low_pct"] == pytest.approx(100.0, abs=0.01)


def test_supply_step_needs_refok():
    wave, checks = stepping()
    del wave["refok"]
    with pytest.raises(measure.MeasureError):
        measure.supply_step(wave, checks)
    wave, checks = stepping()
    wave["refok"] = np.zeros(wave["time"].shape)
    with pytest.raises(measure.MeasureError):
        measure.supply_step(wave, checks)


def test_supply_step_needs_above_first():
    wave, checks = stepping()
    wave["above"] = np.zeros(wave["time"].shape)
    with pytest.raises(measure.MeasureError):
        measure.supply_step(wave, checks)


def test_supply_step_needs_its_window():
    wave, checks = stepping()
    with pytest.raises(measure.MeasureError):
        measure.supply_step(wave, [["step_start", "1.9e-5"]])
    with pytest.raises(measure.MeasureError):
        measure.supply_step(wave, [["step_start", "1.9e-5"], ["hold_end", "2e-4"]])


# Reference check on a slow ramp

def ramping(above_between, refok_from, refok_until=None):
    """0 to 1.62 V in 900 us and held; above high between pairs of supply levels, refok high from a level."""
    time = timeline(1e-3)
    vdd = pwl(time, [(0, 0.0), (9e-4, 1.62), (1e-3, 1.62)])
    at = lambda level: level / 1.62 * 9e-4
    edges = []
    for low, high in above_between:
        edges += [at(low), at(high)]
    above = logic(time, vdd, edges)
    refok_edges = [at(refok_from)] + ([at(refok_until)] if refok_until else [])
    refok = logic(time, vdd, refok_edges)
    checks = [["hold_end", "9.9e-4"]]
    return {"time": time, "vdd": vdd, "above": above, "refok": refok, "imon": quiet(time)}, checks


def test_refok_ramp_known_answer():
    # both high from 1.0 V to 1.1 V: 0.1 V at 1.8 V/ms is 55.6 us
    figures = measure.refok_ramp(*ramping([(0.7, 1.1)], 1.0))
    assert figures["rise_v"] == pytest.approx(1.0, abs=0.002)
    assert figures["both_high_us"] == pytest.approx(55.56, abs=0.1)


def test_refok_ramp_quiet_when_above_waits():
    figures = measure.refok_ramp(*ramping([(0.7, 0.9), (1.5, 1.6)], 1.2))
    assert figures["rise_v"] == pytest.approx(1.2, abs=0.002)
    assert figures["both_high_us"] == 0.0


def test_refok_ramp_takes_the_longest_overlap_in_either_order():
    # overlaps of 0.02 V (11.1 us) and 0.05 V (27.8 us)
    first_short = measure.refok_ramp(*ramping([(1.0, 1.02), (1.1, 1.15)], 0.9))
    first_long = measure.refok_ramp(*ramping([(1.0, 1.05), (1.1, 1.12)], 0.9))
    assert first_short["both_high_us"] == pytest.approx(27.78, abs=0.1)
    assert first_long["both_high_us"] == pytest.approx(27.78, abs=0.1)


def test_refok_ramp_counts_only_below_1v385():
    figures = measure.refok_ramp(*ramping([(1.3, 1.5)], 0.9))
    assert figures["both_high_us"] == pytest.approx(0.085 / 1.62 * 900, abs=0.1)


def test_refok_ramp_takes_the_last_rise():
    wave, checks = ramping([], 0.5, refok_until=0.8)
    with pytest.raises(measure.MeasureError):
        measure.refok_ramp(wave, checks)
    wave["refok"] = logic(wave["time"], wave["vdd"], [0.5 / 1.62 * 9e-4, 0.8 / 1.62 * 9e-4, 1.25 / 1.62 * 9e-4])
    assert measure.refok_ramp(wave, checks)["rise_v"] == pytest.approx(1.25, abs=0.002)


def test_refok_ramp_needs_its_inputs():
    wave, checks = ramping([], 1.0)
    del wave["refok"]
    with pytest.raises(measure.MeasureError):
        measure.refok_ramp(wave, checks)
    wave, checks = ramping([], 1.0)
    with pytest.raises(measure.MeasureError):
        measure.refok_ramp(wave, [["hold_end", "2e-3"]])
    with pytest.raises(measure.MeasureError):
        measure.refok_ramp(wave, [])


# Wake

def waking(settle, late_dip=None, tau=2e-6, overshoot=0.0, refok_delay=4e-6, sags=()):
    """Sleep from 10 us, wake at 50 us; vref off in sleep and rising with time constant tau, or falling back from a share of overshoot.

    Each sag (start, level) holds rst_n at that share of the supply for 1 us.
    """
    time = timeline(1.2e-4)
    vdd = pwl(time, [(0, 1.62), (8e-5, 1.62), (8.1e-5, 1.3), (1.2e-4, 1.3)])
    en = logic(time, vdd, [1e-5, 5e-5], start_high=True)
    sdone = logic(time, vdd, [5e-5 + settle])
    edges = [8.1e-5]
    if late_dip:
        edges = [late_dip, late_dip + 1e-6] + edges
    rst_n = logic(time, vdd, edges, start_high=True)
    for start, level in sags:
        rst_n = np.where((time >= start) & (time < start + 1e-6), level * vdd, rst_n)
    checks = [["sleep_start", "1e-5"], ["sleep_end", "5e-5"], ["step_start", "7.9e-5"], ["hold_end", "1.15e-4"]]
    since = np.maximum(time - 5e-5, 0.0)
    start = overshoot if overshoot else -1.0
    vref = np.where(time < 5e-5, 0.0, 0.357 * (1.0 + start * np.exp(-since / tau)))
    vref = np.where(time < 1.1e-5, 0.357, vref)
    refok = logic(time, vdd, [1e-5, 5e-5 + refok_delay], start_high=True)
    return {"time": time, "vdd": vdd, "en": en, "sdone": sdone, "rst_n": rst_n, "vref": vref, "refok": refok,
            "imon": quiet(time)}, checks


def test_wake_valid_is_the_settle_time_when_quiet():
    figures = measure.wake(*waking(12e-6))
    assert figures["valid_us"] == pytest.approx(12.0, abs=0.05)
    assert figures["armed_response_us"] < 1.0


def test_wake_valid_sees_a_false_reset():
    figures = measure.wake(*waking(12e-6, late_dip=7e-5))
    assert figures["valid_us"] == pytest.approx(21.0, abs=0.05)


def test_wake_keeps_reset_released_when_quiet():
    assert measure.wake(*waking(12e-6))["released_low_pct"] == pytest.approx(100.0, abs=0.01)


def test_wake_sees_the_reset_that_it_asserted():
    figures = measure.wake(*waking(12e-6, late_dip=6.2e-5))
    assert figures["released_low_pct"] == pytest.approx(0.0, abs=0.01)
    assert figures["valid_us"] == pytest.approx(13.0, abs=0.05)


def test_wake_released_level_takes_the_lowest_sag_in_either_order():
    first_low = measure.wake(*waking(12e-6, sags=[(3e-5, 0.3), (6.5e-5, 0.6)]))
    second_low = measure.wake(*waking(12e-6, sags=[(3e-5, 0.6), (6.5e-5, 0.3)]))
    assert first_low["released_low_pct"] == pytest.approx(30.0, abs=0.01)
    assert second_low["released_low_pct"] == pytest.approx(30.0, abs=0.01)


def test_wake_released_level_ignores_the_supply_step():
    # the brown-out step at 80 us asserts reset, and a sag before sleep is no part of the wake
    figures = measure.wake(*waking(12e-6, sags=[(5e-6, 0.2)]))
    assert figures["released_low_pct"] == pytest.approx(100.0, abs=0.01)
    assert figures["armed_response_us"] < 1.0


def test_wake_valid_waits_for_the_reference():
    # 1 % of the final value is reached after tau * ln(100)
    figures = measure.wake(*waking(12e-6, tau=3e-6))
    assert figures["vref_us"] == pytest.approx(3.0 * math.log(100.0), abs=0.05)
    assert figures["valid_us"] == pytest.approx(3.0 * math.log(100.0), abs=0.05)
    assert figures["settle_us"] == pytest.approx(12.0, abs=0.05)


def test_wake_valid_takes_the_later_of_settle_and_reference():
    early = measure.wake(*waking(16e-6, tau=2e-6))
    assert early["valid_us"] == pytest.approx(16.0, abs=0.05)
    assert early["vref_us"] == pytest.approx(2.0 * math.log(100.0), abs=0.05)
    late = measure.wake(*waking(8e-6, tau=3e-6))
    assert late["valid_us"] == pytest.approx(3.0 * math.log(100.0), abs=0.05)


def test_wake_reference_settling_from_above():
    # from 5 % above, 1 % is reached after tau * ln(5)
    figures = measure.wake(*waking(4e-6, tau=4e-6, overshoot=0.05))
    assert figures["vref_us"] == pytest.approx(4.0 * math.log(5.0), abs=0.05)
    assert figures["valid_us"] == pytest.approx(4.0 * math.log(5.0), abs=0.05)


def test_wake_reference_judged_against_its_value_before_sleep():
    # 1 % below the value before sleep, still there at the step: valid only at the step
    wave, checks = waking(4e-6, tau=1e-6)
    wave["vref"] = np.where(wave["time"] >= 5.5e-5, 0.98 * 0.357, wave["vref"])
    figures = measure.wake(wave, checks)
    assert figures["vref_us"] == pytest.approx(29.0, abs=0.05)


def test_wake_refok_margin_before_the_settle_time():
    figures = measure.wake(*waking(12e-6, refok_delay=5e-6))
    assert figures["refok_us"] == pytest.approx(5.0, abs=0.05)
    assert figures["refok_margin_us"] == pytest.approx(7.0, abs=0.05)
    late = measure.wake(*waking(8e-6, refok_delay=10e-6))
    assert late["refok_margin_us"] == pytest.approx(-2.0, abs=0.05)


def test_wake_needs_refok():
    wave, checks = waking(12e-6)
    del wave["refok"]
    with pytest.raises(measure.MeasureError):
        measure.wake(wave, checks)
    wave, checks = waking(12e-6)
    wave["refok"] = np.where(wave["time"] < 1e-5, wave["vdd"], 0.0)
    with pytest.raises(measure.MeasureError):
        measure.wake(wave, checks)


def test_wake_needs_rst_n():
    wave, checks = waking(12e-6)
    del wave["rst_n"]
    with pytest.raises(measure.MeasureError):
        measure.wake(wave, checks)


def test_wake_needs_a_reference():
    wave, checks = waking(12e-6)
    del wave["vref"]
    with pytest.raises(measure.MeasureError):
        measure.wake(wave, checks)
    wave, checks = waking(12e-6)
    wave["vref"] = np.zeros(wave["time"].shape)
    with pytest.raises(measure.MeasureError):
        measure.wake(wave, checks)


# Power cycle

def frames(words, release_at):
    time = timeline(2e-5)
    vdd = np.full(time.shape, 1.8)
    wave = {"time": time, "vdd": vdd, "rst_n": logic(time, vdd, [release_at]), "imon": quiet(time)}
    for bit in range(32):
        wave[f"command_{bit}"] = np.where(time < 1e-5, 1.8 * (words[0] >> bit & 1), 1.8 * (words[1] >> bit & 1))
    return wave


def test_power_cycle_counts_wrong_bits_and_missing_events():
    wave = frames([0xA0000000, 0xA2B40007], release_at=5e-6)
    checks = [["frame", "8e-6", "A0000000"], ["frame", "1.5e-5", "A2B40001"], ["release", "2e-6", "9e-6"]]
    assert measure.power_cycle(wave, checks)["frame_errors"] == 2
    late = frames([0xA0000000, 0xA0000000], release_at=1.2e-5)
    assert measure.power_cycle(late, [["release", "2e-6", "9e-6"], ["assert", "1.3e-5", "1.9e-5"]])["frame_errors"] == 2


def test_power_cycle_sees_a_release_while_held():
    wave = frames([0, 0], release_at=1.2e-5)
    assert measure.power_cycle(wave, [["held", "2e-6", "1.1e-5"]])["frame_errors"] == 0
    assert measure.power_cycle(wave, [["held", "2e-6", "1.3e-5"]])["frame_errors"] == 1


def test_power_cycle_reads_a_frame_between_samples_and_not_past_the_run():
    wave = frames([0xA0000000, 0xA360034B], release_at=5e-6)
    assert measure.power_cycle(wave, [["frame", "1.50000004e-5", "A360034B"]])["frame_errors"] == 0
    with pytest.raises(measure.MeasureError):
        measure.power_cycle(wave, [["frame", "3e-5", "A360034B"]])


def test_power_cycle_rejects_an_unknown_check():
    with pytest.raises(measure.MeasureError):
        measure.power_cycle(frames([0, 0], 5e-6), [["frames", "1e-6", "0"]])


# Supply check

def test_a_false_operating_point_voids_the_run():
    wave, checks = step_down(2e-6)
    wave["imon"] = np.where(wave["time"] > 5e-5, -2.2e-3, 4e-6)
    with pytest.raises(measure.MeasureError, match="false operating point"):
        measure.brownout(wave, checks)
    wave["imon"] = np.where(wave["time"] > 5e-5, 2.2e-3, 4e-6)
    with pytest.raises(measure.MeasureError, match="false operating point"):
        measure.brownout(wave, checks)


def test_a_short_charging_spike_is_no_false_state():
    wave, checks = step_down(2e-6)
    wave["imon"] = np.where((wave["time"] > 5e-5) & (wave["time"] < 5.01e-5), 50e-6, 4e-6)
    assert measure.brownout(wave, checks)["response_us"] == pytest.approx(2.0, abs=0.05)


def test_the_supply_current_is_required():
    wave, checks = step_down(2e-6)
    del wave["imon"]
    with pytest.raises(measure.MeasureError):
        measure.brownout(wave, checks)


# Files

def test_missing_and_garbled_inputs_fail(tmp_path):
    with pytest.raises(measure.MeasureError):
        measure.read_wave(str(tmp_path / "wave.txt"))
    (tmp_path / "wave.txt").write_text("time v(vdd)\n0 1.8\n1e-9 1.8 7\n")
    with pytest.raises(measure.MeasureError):
        measure.read_wave(str(tmp_path / "wave.txt"))
    (tmp_path / "wave.txt").write_text("time vdd\n0 1.8\n1e-9 x\n")
    with pytest.raises(measure.MeasureError):
        measure.read_wave(str(tmp_path / "wave.txt"))


def test_command_line_fails_without_files(tmp_path):
    script = os.path.join(os.path.dirname(__file__), "..", "tools", "measure.py")
    done = subprocess.run([sys.executable, script, "brownout", str(tmp_path)], capture_output=True, text=True)
    assert done.returncode != 0
    assert "missing" in done.stderr


def test_command_line_prints_figures(tmp_path):
    wave, checks = step_down(2e-6)
    rows = np.column_stack([wave["time"], wave["vdd"], wave["rst_n"], wave["imon"]])
    np.savetxt(tmp_path / "wave.txt", rows, header="time vdd rst_n imon", comments="")
    (tmp_path / "checks.txt").write_text("\n".join(" ".join(words) for words in checks) + "\n")
    script = os.path.join(os.path.dirname(__file__), "..", "tools", "measure.py")
    done = subprocess.run([sys.executable, script, "brownout", str(tmp_path)], capture_output=True, text=True)
    assert done.returncode == 0, done.stderr
    name, _, value = done.stdout.strip().partition(" = ")
    assert name == "response_us" and float(value) == pytest.approx(2.0, abs=0.01)


# Dip search

def save_wave(path, wave):
    names = list(wave)
    np.savetxt(path, np.column_stack([wave[name] for name in names]), header=" ".join(names), comments="")


def dipping(hold, assert_after=None, glitch=None):
    """Dip from 1.8 V to 1.3 V at 10 us with 1 us edges; reset asserts assert_after the start, or dips to glitch (a share)."""
    time = timeline(4e-5)
    vdd = pwl(time, [(0, 1.8), (1e-5, 1.8), (1.1e-5, 1.3), (1.1e-5 + hold, 1.3), (1.2e-5 + hold, 1.8), (4e-5, 1.8)])
    rst_n = logic(time, vdd, [1e-5 + assert_after] if assert_after else [], start_high=True)
    if glitch is not None:
        rst_n = np.where((time > 1.15e-5) & (time < 1.25e-5), glitch * vdd, rst_n)
    return {"time": time, "vdd": vdd, "rst_n": rst_n, "imon": quiet(time)}


def write_dip(folder, kind, hold, wave):
    save_wave(folder / f"wave_{kind}.txt", wave)
    (folder / f"checks_{kind}.txt").write_text(f"dip_start 1e-5\nhold {hold}\n")


def test_dip_known_answer(tmp_path):
    write_dip(tmp_path, "assert", 6e-7, dipping(6e-7, assert_after=1.4e-6))
    write_dip(tmp_path, "clear", 5.8e-7, dipping(5.8e-7, glitch=0.4))
    figures = measure.dip(str(tmp_path))
    assert figures["assert_hold_us"] == pytest.approx(0.6)
    assert figures["assert_response_us"] == pytest.approx(1.4, abs=0.02)
    assert figures["clear_hold_us"] == pytest.approx(0.58)
    assert figures["clear_low_pct"] == pytest.approx(40.0, abs=0.1)


def test_dip_asserting_at_no_hold_needs_no_clear_run(tmp_path):
    write_dip(tmp_path, "assert", 0, dipping(0, assert_after=0.9e-6))
    figures = measure.dip(str(tmp_path))
    assert figures["assert_hold_us"] == 0
    assert "clear_hold_us" not in figures


def test_dip_needs_the_clear_run(tmp_path):
    write_dip(tmp_path, "assert", 6e-7, dipping(6e-7, assert_after=1.4e-6))
    with pytest.raises(measure.MeasureError, match="missing"):
        measure.dip(str(tmp_path))


@pytest.mark.parametrize("assert_run, clear_run", [
    ((6e-7, None, None), (5.8e-7, None, 0.4)),
    ((6e-7, 1.4e-6, None), (5.8e-7, 1.2e-6, None)),
    ((6e-7, 1.4e-6, None), (6.2e-7, None, 0.4)),
])
def test_dip_refuses_runs_that_contradict_the_search(tmp_path, assert_run, clear_run):
    for kind, (hold, after, glitch) in (("assert", assert_run), ("clear", clear_run)):
        write_dip(tmp_path, kind, hold, dipping(hold, assert_after=after, glitch=glitch))
    with pytest.raises(measure.MeasureError):
        measure.dip(str(tmp_path))


def test_dip_needs_a_release_before_the_dip(tmp_path):
    wave = dipping(6e-7, assert_after=1.4e-6)
    wave["rst_n"] = np.zeros(wave["time"].shape)
    write_dip(tmp_path, "assert", 6e-7, wave)
    with pytest.raises(measure.MeasureError, match="not released"):
        measure.dip(str(tmp_path))


# Supply current against the supply

def staircase(currents, drift=0.0):
    """Two levels of 100 us, en high for the first 60 us of each; currents[(level, en)] in A, drift in A/s."""
    time = timeline(2e-4)
    vdd = pwl(time, [(0, 1.0), (9.9e-5, 1.0), (1e-4, 1.8), (2e-4, 1.8)])
    enabled = ((time % 1e-4) < 6e-5)
    en = np.where(enabled, vdd, 0.0)
    imon = np.zeros(time.shape)
    for (level, state), current in currents.items():
        chosen = (np.abs(vdd - level) < 1e-6) & (enabled == (state == "on"))
        imon[chosen] = current + drift * time[chosen]
    rst_n = np.where(time > 1.3e-4, vdd, 0.0)
    checks = [["on", "1.00", "2e-5", "6e-5"], ["off", "1.00", "7e-5", "9.9e-5"],
              ["on", "1.80", "1.2e-4", "1.6e-4"], ["off", "1.80", "1.7e-4", "1.99e-4"]]
    return {"time": time, "vdd": vdd, "rst_n": rst_n, "en": en, "imon": imon}, checks


CURRENTS = {(1.0, "on"): 3e-6, (1.0, "off"): 0.1e-6, (1.8, "on"): 8e-6, (1.8, "off"): 0.15e-6}


def test_supply_points_known_answer():
    points = measure.supply_points(*staircase(CURRENTS))
    found = {(point["vdd_v"], point["en"]): point for point in points}
    assert found[(1.8, "on")]["idd_ua"] == pytest.approx(8.0, rel=1e-3)
    assert found[(1.8, "off")]["idd_ua"] == pytest.approx(0.15, rel=1e-3)
    assert found[(1.0, "on")]["idd_ua"] == pytest.approx(3.0, rel=1e-3)
    assert found[(1.0, "on")]["rst_n"] == "asserted"
    assert found[(1.8, "on")]["rst_n"] == "released"
    assert measure.point_name(found[(1.8, "off")]) == "idd_off_1p80_ua"


def test_average_weighs_by_time_not_by_sample():
    time = np.concatenate([np.linspace(0, 1e-6, 1001), np.linspace(1.1e-6, 2e-6, 10)])
    values = np.where(time < 1e-6 + 1e-12, 1.0, 3.0)
    assert measure.average(time, values, 0, 2e-6) == pytest.approx(2.0, abs=0.06)


def test_supply_points_refuse_an_unsettled_current():
    with pytest.raises(measure.MeasureError, match="not settled"):
        measure.supply_points(*staircase(CURRENTS, drift=0.01))


def test_supply_points_check_en_and_the_level():
    wave, checks = staircase(CURRENTS)
    with pytest.raises(measure.MeasureError, match="en is at"):
        measure.supply_points(wave, [["off", "1.00", "2e-5", "6e-5"]])
    with pytest.raises(measure.MeasureError, match="supply averages"):
        measure.supply_points(wave, [["on", "1.10", "2e-5", "6e-5"]])


@pytest.mark.parametrize("line", [["on", "1.00", "2e-5"], ["up", "1.00", "2e-5", "6e-5"], ["on", "one", "2e-5", "6e-5"]])
def test_supply_points_refuse_a_garbled_window(line):
    wave, _ = staircase(CURRENTS)
    with pytest.raises(measure.MeasureError):
        measure.supply_points(wave, [line])


def test_supply_current_writes_its_table(tmp_path):
    wave, checks = staircase(CURRENTS)
    save_wave(tmp_path / "wave.txt", wave)
    (tmp_path / "checks.txt").write_text("\n".join(" ".join(words) for words in checks) + "\n")
    figures = measure.supply_current(str(tmp_path))
    assert figures["idd_en_1p00_ua"] == pytest.approx(3.0, rel=1e-3)
    lines = (tmp_path / "supply_current.csv").read_text().split()
    assert lines[0] == "vdd_v,en,idd_ua,rst_n"
    level, state, current, reset = lines[3].split(",")
    assert (level, state, reset) == ("1.800", "on", "released")
    assert float(current) == pytest.approx(8.0, rel=1e-3)


def test_supply_current_fails_without_its_wave(tmp_path):
    with pytest.raises(measure.MeasureError, match="missing"):
        measure.supply_current(str(tmp_path))
