"""Model bench tests"""

import os
import subprocess
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "tools"))

from measure import MeasureError  # noqa: E402
from model_bench import deck_text, log_errors, model_parameters, read_figures, run_ramp, write_parameters  # noqa: E402

ROOT = os.path.join(os.path.dirname(__file__), "..")
CASES = os.path.join(os.path.dirname(__file__), "cases", "model")
REFERENCE = ["start_us", "refok_us", "ibc_na", "ibs_na", "ibr_na", "vref_1v55", "vref_1v40"]
RAMP = ["vdd_ref_min", "vdd_refok", "vdd_bias_min"]

# Block figures of a typical corner
FIGURES = {
    "start_us": 17.0, "ibc_na": 800.0, "ibs_na": 160.0, "ibr_na": 64.0,
    "vref_1v55": 0.3580, "vref_1v40": 0.3565, "vdd_ref_min": 0.95, "vdd_refok": 0.91, "vdd_bias_min": 0.89,
    "k_fall": 0.25, "k_rise": 0.24, "offset_mv": -0.5, "hyst_mv": 0.4, "delay_ns": 600.0,
    "trip_rise_v": 1.07, "trip_fall_v": 1.03, "v_schmitt": 0.9, "c_timer_pf": 2.0, "vdd_out_min": 0.42,
}


def read_case(name):
    with open(os.path.join(CASES, name)) as handle:
        return handle.read()


def test_figures_from_a_log():
    figures = read_figures(read_case("reference.log"), REFERENCE)
    assert figures["start_us"] == pytest.approx(4.05101)
    assert figures["refok_us"] == pytest.approx(5.20152)
    assert figures["ibs_na"] == pytest.approx(172.97)
    assert figures["vref_1v40"] == pytest.approx(0.357227)


def test_ramp_figures_from_a_log():
    figures = read_figures(read_case("reference_ramp.log"), RAMP)
    assert figures["vdd_ref_min"] == pytest.approx(0.920016)
    assert figures["vdd_refok"] == pytest.approx(0.915121)
    assert figures["vdd_bias_min"] == pytest.approx(0.892056)


def test_failed_ramp_measure_voids_the_run():
    errors = log_errors(read_case("reference_ramp_failed.log"))
    assert len(errors) == 2
    assert "t_refok" in errors[0]
    assert log_errors(read_case("reference_ramp.log")) == []


def test_ramp_figure_missing_fails():
    text = read_case("reference_ramp.log").replace("vdd_refok = 0.915121\n", "")
    with pytest.raises(MeasureError, match="missing figures: vdd_refok"):
        read_figures(text, RAMP)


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
    assert params["VDD_REF_MIN"] == pytest.approx(0.95)
    assert params["VDD_REFOK"] == pytest.approx(0.91)
    assert params["VDD_BIAS_MIN"] == pytest.approx(0.89)


@pytest.mark.parametrize("name, value", [("vdd_refok", -1.0), ("vdd_refok", 1.7), ("vdd_ref_min", 0.0),
                                         ("vdd_bias_min", -1.0)])
def test_ramp_supply_off_the_ramp_fails(name, value):
    with pytest.raises(MeasureError, match=f"{name} must lie on the ramp"):
        model_parameters(dict(FIGURES, **{name: value}))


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


# Timers of 12.5 us (settle) and 25 us (release), a fast comparator and a 4 us start
RAMP_TIMING = {"C_TIMER": 2e-12, "V_SCHMITT": 1.0, "I_SETTLE": 160e-9, "I_RELEASE": 80e-9, "T_COMP": 1.0,
               "T_REF_START": 4000.0}


def ramp_figures(tmp_path, supply=1.8, **changes):
    """The model's 1 ms ramp, with the given parameters."""
    params = model_parameters(FIGURES)
    params.update(RAMP_TIMING)
    params.update(changes)
    tmp_path.mkdir(exist_ok=True)
    write_parameters(str(tmp_path), params)
    return run_ramp(str(tmp_path), supply)


def test_ramp_release_is_the_release_delay(tmp_path):
    figures = ramp_figures(tmp_path, VDD_REF_MIN=0.95, VDD_REFOK=0.9, VDD_BIAS_MIN=0.85)
    assert figures["model_release_1ms_us"] == pytest.approx(25.0, abs=0.2)
    # Above and refok together from 0.9 V plus 4 us to 0.95 V: 50 mV at 1.8 V/ms less the start
    assert figures["model_above_refok_us"] == pytest.approx(50 / 1.8 - 4.0, abs=0.2)


def test_ramp_runs_to_the_corner_supply(tmp_path):
    low = ramp_figures(tmp_path / "low", supply=1.62, VDD_REF_MIN=0.95, VDD_REFOK=0.9, VDD_BIAS_MIN=0.85)
    high = ramp_figures(tmp_path / "high", supply=1.98, VDD_REF_MIN=0.95, VDD_REFOK=0.9, VDD_BIAS_MIN=0.85)
    assert low["model_above_refok_us"] == pytest.approx(50 / 1.62 - 4.0, abs=0.2)
    assert high["model_above_refok_us"] == pytest.approx(50 / 1.98 - 4.0, abs=0.2)


def test_low_refok_holds_reset_while_vref_is_low(tmp_path):
    # The comparator reads above from 0.6 V with vref near zero up to 1.2 V, for longer than the release delay
    figures = ramp_figures(tmp_path, VDD_REF_MIN=1.2, VDD_REFOK=1.25, VDD_BIAS_MIN=0.6)
    assert figures["model_release_1ms_us"] == pytest.approx(25.0, abs=0.2)
    assert figures["model_above_refok_us"] == 0.0


def test_early_refok_releases_before_the_crossing(tmp_path):
    figures = ramp_figures(tmp_path, VDD_REF_MIN=1.2, VDD_REFOK=0.7, VDD_BIAS_MIN=0.6)
    # refok is up by 0.71 V, so the release delay runs from the detector's trip, long before the rising crossing
    expected = 1000 * FIGURES["trip_rise_v"] / 1.8 + 25.0 - 1000 * figures["model_rising_v"] / 1.8
    assert figures["model_release_1ms_us"] == pytest.approx(expected, abs=0.3)
    assert figures["model_release_1ms_us"] < -100
    assert figures["model_above_refok_us"] == pytest.approx(500 / 1.8 - 4.0, abs=0.5)


def test_ramp_without_a_release_fails(tmp_path):
    with pytest.raises(MeasureError, match="ramp_tb failed"):
        ramp_figures(tmp_path, VDD_REFOK=1.9)


DIP_BENCH = """
`timescale 1ns / 1ps
`include "leoset_params.svh"
module dip_tb;
  real vdd = 0.0;
  logic en = 1'b1;
  wire rst_n;
  integer step;
  leoset #(`LEOSET_PARAMETERS) monitor (.vdd(vdd), .en(en), .rst_n(rst_n));
  initial begin
    for (step = 1; step <= 100; step = step + 1) begin
      #100;
      vdd = 1.8 * step / 100;
    end
    #200000;
    $display("released = %0d", rst_n === 1'b1);
    vdd = 1.65;
    #10;
    $display("after_dip = %0d", rst_n === 1'b1);
    $finish;
  end
endmodule
"""


@pytest.mark.parametrize("refok_supply, kept", [(1.7, 0), (1.6, 1)])
def test_refok_loss_asserts_reset_at_once_when_armed(tmp_path, refok_supply, kept):
    # A dip to 1.65 V stays above the falling threshold, so only refok can assert reset
    params = model_parameters(FIGURES)
    params.update(RAMP_TIMING, VDD_REFOK=refok_supply)
    write_parameters(str(tmp_path), params)
    (tmp_path / "dip_tb.sv").write_text(DIP_BENCH)
    binary = str(tmp_path / "dip.vvp")
    subprocess.run(["iverilog", "-g2012", "-I", str(tmp_path), "-o", binary, str(tmp_path / "dip_tb.sv"),
                    os.path.join(ROOT, "model", "leoset.sv")], check=True)
    output = subprocess.run(["vvp", "-n", binary], check=True, capture_output=True, text=True).stdout
    figures = read_figures(output, ["released", "after_dip"])
    assert figures["released"] == 1
    assert figures["after_dip"] == kept


@pytest.mark.parametrize("supply, message", [(None, "SIGNOFF_VDD' is not set"), ("1,8", "SIGNOFF_VDD is not a number")])
def test_bench_without_the_corner_supply_fails(tmp_path, supply, message):
    environment = dict(os.environ, SIGNOFF_DIR=str(tmp_path), SIGNOFF_HEADER="h.spice", SIGNOFF_NETLIST="c.spice")
    environment.pop("SIGNOFF_VDD", None)
    if supply is not None:
        environment["SIGNOFF_VDD"] = supply
    result = subprocess.run([sys.executable, os.path.join(ROOT, "tools", "model_bench.py")], env=environment,
                            capture_output=True, text=True)
    assert result.returncode != 0
    assert message in result.stderr
