#!/usr/bin/env python3
"""Model against transistors"""

import math
import os
import re
import subprocess
import sys

from measure import MeasureError, read_checks, read_wave, threshold

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
VDD_CHAR = 1.46
SUPPLY_RAMP_END = 1.62
FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*$")

# Figures that each block deck must print
BLOCKS = {
    "reference": ["start_us", "refok_us", "ibc_na", "ibs_na", "ibr_na", "vref_1v55", "vref_1v40"],
    "reference_ramp": ["vdd_ref_min", "vdd_refok", "vdd_bias_min"],
    "divider": ["k_fall", "k_rise"],
    "comparator": ["offset_mv", "hyst_mv", "delay_ns"],
    "detector": ["trip_rise_v", "trip_fall_v"],
    "timer": ["v_schmitt", "c_timer_pf"],
    "output": ["vdd_out_min"],
}


def read_figures(text, names):
    """The named figures of a log, each printed once as a finite number."""
    found = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if not match or match.group(1) not in names:
            continue
        name, value = match.groups()
        if name in found:
            raise MeasureError(f"{name} is printed twice")
        try:
            number = float(value)
        except ValueError:
            raise MeasureError(f"{name} is not a number: {value}") from None
        if not math.isfinite(number):
            raise MeasureError(f"{name} is not finite: {value}")
        found[name] = number
    missing = [name for name in names if name not in found]
    if missing:
        raise MeasureError(f"missing figures: {', '.join(missing)}")
    return found


def log_errors(text):
    """Lines of an ngspice log that void its run."""
    return [line for line in text.splitlines()
            if re.match(r"\s*error", line, re.IGNORECASE) or "failed" in line.lower()]


def deck_text(source, header, netlist, params):
    """A block deck with the corner's header, the cells and the given parameters."""
    with open(source) as handle:
        lines = handle.read().splitlines()
    title, body = lines[0], lines[1:]
    for name in params:
        if any(re.match(rf"\.param\b.*\b{name}\s*=", line, re.IGNORECASE) for line in body):
            raise MeasureError(f"{source} sets {name} itself, which would override the bench's value")
    head = [f"* {title}", f".include {header}", f".include {netlist}"]
    head += [f".param {name}={value:.9g}" for name, value in params.items()]
    return "\n".join(head + body) + "\n"


def simulate(folder, name, source, header, netlist, params=None):
    """Run one deck in a folder of its own and return its log."""
    run_folder = os.path.join(folder, name)
    os.makedirs(run_folder, exist_ok=True)
    with open(os.path.join(run_folder, "run.sp"), "w") as handle:
        handle.write(deck_text(source, header, netlist, params or {}))
    with open(os.path.join(run_folder, ".spiceinit"), "w") as handle:
        handle.write("set num_threads=1\n")
    print(f"simulating {name}", flush=True)
    result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=run_folder, capture_output=True, text=True)
    log = result.stdout + result.stderr
    with open(os.path.join(run_folder, "run.log"), "w") as handle:
        handle.write(log)
    if result.returncode != 0:
        raise MeasureError(f"ngspice stopped with code {result.returncode} on {name}")
    errors = log_errors(log)
    if errors:
        raise MeasureError(f"{name}: {errors[0].strip()}")
    return log


def reference_line(figures):
    """vref at VDD_CHAR and its slope against the supply, from the falling ramp's two points."""
    line = (figures["vref_1v55"] - figures["vref_1v40"]) / (1.55 - 1.40)
    return figures["vref_1v40"] + line * (VDD_CHAR - 1.40), line


def model_parameters(figures):
    """Parameters of the model from the block figures."""
    vref, line = reference_line(figures)
    for name in ("ibs_na", "ibr_na", "c_timer_pf", "v_schmitt", "start_us", "delay_ns", "k_fall", "k_rise"):
        if figures[name] <= 0:
            raise MeasureError(f"{name} must be positive: {figures[name]}")
    for name in ("vdd_ref_min", "vdd_refok", "vdd_bias_min"):
        if not 0 < figures[name] <= SUPPLY_RAMP_END:
            raise MeasureError(f"{name} must lie on the ramp from 0 to {SUPPLY_RAMP_END} V: {figures[name]}")
    if not 0 < figures["trip_fall_v"] < figures["trip_rise_v"]:
        raise MeasureError(f"the detector trips fall at {figures['trip_fall_v']} V and rise at {figures['trip_rise_v']} V")
    return {
        "VREF": vref,
        "VREF_LINE": line,
        "VDD_CHAR": VDD_CHAR,
        "VDD_REF_MIN": figures["vdd_ref_min"],
        "VDD_REFOK": figures["vdd_refok"],
        "VDD_BIAS_MIN": figures["vdd_bias_min"],
        "T_REF_START": figures["start_us"] * 1e3,
        "K_FALL": figures["k_fall"],
        "K_RISE": figures["k_rise"],
        "OFFSET": figures["offset_mv"] * 1e-3,
        "HYST": figures["hyst_mv"] * 1e-3,
        "T_COMP": figures["delay_ns"],
        "TRIP_RISE": figures["trip_rise_v"],
        "TRIP_FALL": figures["trip_fall_v"],
        "C_TIMER": figures["c_timer_pf"] * 1e-12,
        "V_SCHMITT": figures["v_schmitt"],
        "I_SETTLE": figures["ibs_na"] * 1e-9,
        "I_RELEASE": figures["ibr_na"] * 1e-9,
        "VDD_OUT_MIN": figures["vdd_out_min"],
    }


def write_parameters(folder, params):
    """The model's parameter list for this corner, as an include file."""
    items = ", ".join(f".{name}({value:.9g})" for name, value in params.items())
    with open(os.path.join(folder, "leoset_params.svh"), "w") as handle:
        handle.write("// Leoset model parameters, written by tools/model_bench.py\n")
        handle.write(f"`define LEOSET_PARAMETERS {items}\n")


def run_icarus(folder, bench, names, arguments=()):
    """Compile one testbench of the model with this corner's parameters, run it and read its figures."""
    binary = os.path.join(folder, f"{bench}.vvp")
    sources = [os.path.join(ROOT, "model", f"{bench}.sv"), os.path.join(ROOT, "model", "leoset.sv")]
    print(f"running the model's {bench}", flush=True)
    compile_run = subprocess.run(["iverilog", "-g2012", "-DLEOSET_PARAMS_FILE", "-I", folder, "-o", binary] + sources,
                                 capture_output=True, text=True)
    if compile_run.returncode != 0:
        raise MeasureError(f"iverilog: {compile_run.stderr.strip()}")
    result = subprocess.run(["vvp", "-n", binary] + list(arguments), cwd=folder, capture_output=True, text=True)
    log = result.stdout + result.stderr
    with open(os.path.join(folder, f"{bench}.log"), "w") as handle:
        handle.write(log)
    if result.returncode != 0 or "error" in log.lower():
        raise MeasureError(f"the model's {bench} failed, see {bench}.log")
    return read_figures(log, names)


def run_model(folder):
    """The model's thresholds on the threshold bench's sweep."""
    return run_icarus(folder, "threshold_tb", ["model_fall_v", "model_rise_v", "model_hysteresis_mv"])


def run_ramp(folder, supply):
    """The model's release after its own rising threshold on a 1 ms ramp to the corner's supply."""
    return run_icarus(folder, "ramp_tb", ["model_rising_v", "model_release_1ms_us", "model_above_refok_us"],
                      [f"+vdd={supply:.6g}"])


def run_core(folder, header, netlist):
    """The transistor core on the threshold bench's sweep."""
    source = os.path.join(ROOT, "benches", "threshold.sp")
    with open(source) as handle:
        text = handle.read()
    text, found = re.subn(r"^\.include \$ROOT/spice/threshold_core\.spice$", "", text, count=1, flags=re.MULTILINE)
    if not found:
        raise MeasureError(f"{source} no longer includes the threshold core as the model bench expects")
    core_deck = os.path.join(folder, "threshold.sp")
    with open(core_deck, "w") as handle:
        handle.write(text)
    simulate(folder, "core", core_deck, header, netlist)
    run_folder = os.path.join(folder, "core")
    return threshold(read_wave(os.path.join(run_folder, "wave.txt")), read_checks(os.path.join(run_folder, "checks.txt")))


def main():
    try:
        folder = os.environ["SIGNOFF_DIR"]
        header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
        supply = float(os.environ["SIGNOFF_VDD"])
    except KeyError as missing:
        sys.exit(f"model_bench: {missing} is not set")
    except ValueError:
        sys.exit(f"model_bench: SIGNOFF_VDD is not a number: {os.environ['SIGNOFF_VDD']}")
    try:
        # Characterise each block at this corner
        figures = {}
        for block, names in BLOCKS.items():
            params = {}
            if block == "comparator":
                params = {"vref_char": reference_line(figures)[0], "ibias": figures["ibc_na"] * 1e-9}
            log = simulate(folder, block, os.path.join(ROOT, "benches", "model", f"{block}.sp"), header, netlist, params)
            figures.update(read_figures(log, names))
        params = model_parameters(figures)
        write_parameters(folder, params)
        for name, value in params.items():
            print(f"parameter {name} {value:.6g}")

        # Compare the model with the transistors on the same sweep
        model = run_model(folder)
        core = run_core(folder, header, netlist)

        # Power the model up on the 1 ms ramp
        ramp = run_ramp(folder, supply)
    except (MeasureError, OSError) as error:
        sys.exit(f"model_bench: {error}")
    print(f"model_fall_v = {model['model_fall_v']:.6g}")
    print(f"core_fall_v = {core['fall_v']:.6g}")
    print(f"model_hysteresis_mv = {model['model_hysteresis_mv']:.6g}")
    print(f"core_hysteresis_mv = {core['hysteresis_mv']:.6g}")
    print(f"threshold_error_mv = {1000 * abs(model['model_fall_v'] - core['fall_v']):.6g}")
    print(f"refok_us = {figures['refok_us']:.6g}")
    print(f"model_rising_v = {ramp['model_rising_v']:.6g}")
    print(f"model_release_1ms_us = {ramp['model_release_1ms_us']:.6g}")
    print(f"model_above_refok_us = {ramp['model_above_refok_us']:.6g}")


if __name__ == "__main__":
    main()
