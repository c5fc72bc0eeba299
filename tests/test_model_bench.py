"""Model bench tests"""

import os
import subprocess
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "tools"))

from measure import MeasureError  # noqa: E402
from model_bench import deck_text, log_errors, model_parameters, read_figures, write_parameters  # noqa: E402

ROOT = os.path.join(os.path.dirname(__file__), "..")
CASES = os.path.join(os.path.dirname(__file__), "cases", "model")
REFERENCE = ["start_us", "ibc_na", "ibs_na", "ibr_na", "vref_1v55", "vref_1v40", "vdd_ref_min"]

# Block figures of a typical corner
FIGURES = {
    "start_us": 17.0, "ibc_na": 800.0, "ibs_na": 160.0, "ibr_na": 64.0,
    "vref_1v55": 0.3580, "vref_1v40": 0.3565, "vdd_ref_min": 0.95,
    "k_fall": 0.25, "k_rise": 0.24, "offset_mv": -0.5, "hyst_mv": 0.4, "delay_ns": 600.0,
    "trip_rise_v": 1.07, "trip_fall_v": 1.03, "v_schmitt": 0.9, "c_timer_pf": 2.0, "vdd_out_min": 0.42,
}


def read_case(name):
    with open(os.path.join(CASES, name)) as handle:
        return handle.read()


def test_figures_from_a_log():
    figures = read_figures(read_case("reference.log"), REFERENCE)
    assert figures["start_us"] == pytest.approx(17.089)
    assert figures["ibs_na"] == pytest.approx(172.97)
    assert figures["vref_1v40"] == pytest.approx(0.357228)


def test_missing_figure_fails():
    with pytest.raises(MeasureError, match="missing figures: k_rise"):
        read_figures(read_case("failed_measure.log"), ["k_fall", "k_rise"])


def test_garbled_figure_fails():
    with pytest.raises(MeasureError, match="ibs_na is not finite"):
        read_figures(read_case("garbled.log"), REFERENCE)


def test_figure_printed_twice_fails():
    with pytest.raises(MeasureError, match="printed twice"):
        read_figures("k_fall = 0.24\nk_fall = 0.25\n", ["k_fall"])


def test_failed_measure_voids_the_run():
    assert len(log_errors(read_case("failed_measure.log"))) == 2
    assert log_errors(read_case("reference.log")) == []


def test_parameters_from_figures():
    params = model_parameters(FIGURES)
    assert params["VREF_LINE"] == pytest.approx(0.01)
    assert params["VREF"] == pytest.approx(0.3565 + 0.01 * 0.06)
    assert params["OFFSET"] == pytest.approx(-0.0005)
    assert params["I_SETTLE"] == pytest.approx(160e-9)
    assert params["I_RELEASE"] == pytest.approx(64e-9)
    assert params["T_REF_START"] == pytest.approx(17000.0)


def test_swapped_detector_trips_fail():
    swapped = dict(FIGURES, trip_rise_v=1.03, trip_fall_v=1.07)
    with pytest.raises(MeasureError, match="detector trips"):
        model_parameters(swapped)


def test_negative_current_fails():
    with pytest.raises(MeasureError, match="ibr_na must be positive"):
        model_parameters(dict(FIGURES, ibr_na=-64.0))


def test_deck_carries_header_cells_and_parameters(tmp_path):
    source = tmp_path / "block.sp"
    source.write_text("Block title\nvsup vdd 0 1.8\n.end\n")
    text = deck_text(str(source), "/h/header.spice", "/h/cells.spice", {"ibias": 8e-7})
    lines = text.splitlines()
    assert lines[:4] == ["* Block title", ".include /h/header.spice", ".include /h/cells.spice", ".param ibias=8e-07"]
    assert "vsup vdd 0 1.8" in lines


def run_sweep(tmp_path, **changes):
    """The model's thresholds on the sweep, with the given parameters."""
    params = model_parameters(FIGURES)
    params.update(changes)
    write_parameters(str(tmp_path), params)
    binary = str(tmp_path / "sweep.vvp")
    subprocess.run(["iverilog", "-g2012", "-DLEOSET_PARAMS_FILE", "-I", str(tmp_path), "-o", binary,
                    os.path.join(ROOT, "model", "threshold_tb.sv"), os.path.join(ROOT, "model", "leoset.sv")], check=True)
    output = subprocess.run(["vvp", "-n", binary], check=True, capture_output=True, text=True).stdout
    return read_figures(output, ["model_fall_v", "model_rise_v", "model_hysteresis_mv"])


def test_model_thresholds_follow_their_equations(tmp_path):
    figures = run_sweep(tmp_path, VREF=0.36, VREF_LINE=0.0, OFFSET=0.002, HYST=0.0, T_COMP=1.0)
    assert figures["model_fall_v"] == pytest.approx(0.362 / 0.25, abs=1e-4)
    assert figures["model_rise_v"] == pytest.approx(0.362 / 0.24, abs=1e-4)


def test_model_offset_sign_and_delay(tmp_path):
    figures = run_sweep(tmp_path, VREF=0.36, VREF_LINE=0.0, OFFSET=-0.002, HYST=0.0, T_COMP=10000.0)
    # 10 us at 0.3 V/ms lowers the falling decision by 3 mV and raises the rising one by 3 mV
    assert figures["model_fall_v"] == pytest.approx(0.358 / 0.25 - 0.003, abs=1e-4)
    assert figures["model_rise_v"] == pytest.approx(0.358 / 0.24 + 0.003, abs=1e-4)


def test_deck_that_sets_a_given_parameter_fails(tmp_path):
    source = tmp_path / "block.sp"
    source.write_text("Block title\n.param vref_char=0.357 ibias=0.8u\n.end\n")
    with pytest.raises(MeasureError, match="sets vref_char itself"):
        deck_text(str(source), "h.spice", "c.spice", {"vref_char": 0.355, "ibias": 8.7e-7})


def test_comparator_deck_takes_the_bench_parameters():
    text = deck_text(os.path.join(ROOT, "benches", "model", "comparator.sp"), "h.spice", "c.spice",
                     {"vref_char": 0.355, "ibias": 8.7e-7})
    assert [line for line in text.splitlines() if line.startswith(".param")] == [".param vref_char=0.355",
                                                                                 ".param ibias=8.7e-07"]


def test_false_operating_point_voids_the_run():
    assert log_errors('Error: the divider draws 2345.6 uA, a false operating point\n')
