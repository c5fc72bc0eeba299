"""Wake records tests"""

import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "tools"))

from measure import MeasureError  # noqa: E402
from wake_records import counts, run  # noqa: E402

CYCLES = 150


def records(tmp_path, parameters=""):
    """Counts of a short run with some parameters changed."""
    params = None
    if parameters:
        params = tmp_path / "leoset_params.svh"
        params.write_text(f"`define LEOSET_PARAMETERS {parameters}\n")
    return counts(run(str(tmp_path / "run"), CYCLES, 7, str(params) if params else None), CYCLES)


def test_model_defaults_pass(tmp_path):
    figures = records(tmp_path)
    assert figures["false_releases"] == 0
    assert figures["missed_assertions"] == 0
    assert figures["deep_sags"] > 0


def test_valid_time_is_the_settle_time(tmp_path):
    # 2 pF to 1 V at 100 nA is 20 us
    figures = records(tmp_path, ".C_TIMER(2e-12), .V_SCHMITT(1.0), .I_SETTLE(100e-9)")
    assert figures["worst_valid_us"] == pytest.approx(20.0, abs=0.1)


def test_slow_comparator_misses_assertions(tmp_path):
    figures = records(tmp_path, ".T_COMP(5000.0)")
    assert figures["missed_assertions"] > 0


def test_short_release_delay_is_a_false_release(tmp_path):
    # 2 pF to 1 V at 1 uA is 2 us, well under the shortest delay
    figures = records(tmp_path, ".C_TIMER(2e-12), .V_SCHMITT(1.0), .I_RELEASE(1e-6), .I_SETTLE(1e-6)")
    assert figures["false_releases"] > 0


def test_unfinished_run_fails():
    with pytest.raises(MeasureError, match="did not finish"):
        counts("wakes = 150\nfalse_releases = 0\n", CYCLES)


def test_short_run_fails():
    log = "\n".join(f"{name} = 1" for name in ["wakes", "timed_wakes", "sags", "deep_sags", "sleep_dips",
                                                  "slow_ramps", "fast_ramps", "false_releases", "missed_assertions",
                                                  "false_assertions", "kept_through_dips", "worst_valid_us",
                                                  "simulated_ms"])
    with pytest.raises(MeasureError, match="1 wakes for 150 cycles"):
        counts(log + "\nwake records finished\n", CYCLES)


def test_late_refok_resets_at_wake(tmp_path):
    # refok 20 us after en, later than the settle time of 11.4 us, so a wake asserts reset
    figures = records(tmp_path, ".T_REF_START(20000.0)")
    assert figures["false_assertions"] > 0
    assert figures["missed_assertions"] == 0
