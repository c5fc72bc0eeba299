#!/usr/bin/env python3
"""Wake records of the model"""

import argparse
import os
import subprocess
import sys

from measure import MeasureError
from model_bench import read_figures

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
COUNTS = ["wakes", "timed_wakes", "sags", "deep_sags", "sleep_dips", "slow_ramps", "fast_ramps",
          "false_releases", "missed_assertions", "false_assertions", "kept_through_dips", "worst_valid_us",
          "simulated_ms"]
FINISHED = "wake records finished"


def run(folder, cycles, seed, params=None):
    """Compile and run the wake sequence; return its log."""
    os.makedirs(folder, exist_ok=True)
    binary = os.path.abspath(os.path.join(folder, "wake_tb.vvp"))
    command = ["iverilog", "-g2012", "-o", binary]
    if params:
        command += ["-DLEOSET_PARAMS_FILE", "-I", os.path.dirname(os.path.abspath(params))]
    command += [os.path.join(ROOT, "model", "wake_tb.sv"), os.path.join(ROOT, "model", "leoset.sv")]
    compiled = subprocess.run(command, capture_output=True, text=True)
    if compiled.returncode != 0:
        raise MeasureError(f"iverilog: {compiled.stderr.strip()}")
    result = subprocess.run(["vvp", "-n", binary, f"+cycles={cycles}", f"+seed={seed}"],
                            cwd=folder, capture_output=True, text=True)
    log = result.stdout + result.stderr
    with open(os.path.join(folder, "wake.log"), "w") as handle:
        handle.write(log)
    if result.returncode != 0:
        raise MeasureError(f"vvp stopped with code {result.returncode}")
    return log


def counts(log, cycles):
    """Counts of a finished run that covered every cycle."""
    if FINISHED not in log:
        raise MeasureError("the wake sequence did not finish")
    figures = read_figures(log, COUNTS)
    if figures["wakes"] != cycles:
        raise MeasureError(f"{figures['wakes']:.0f} wakes for {cycles} cycles")
    return figures


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--cycles", type=int, default=10000)
    parser.add_argument("--seed", type=int, default=20261221)
    parser.add_argument("--params", help="leoset_params.svh of a model bench run; the model's defaults otherwise")
    parser.add_argument("--out", help="run folder; build/wake_records/ and the corner of --params otherwise")
    args = parser.parse_args()
    if args.params and os.path.basename(args.params) != "leoset_params.svh":
        sys.exit("wake_records: --params must name a leoset_params.svh")
    corner = os.path.basename(os.path.dirname(os.path.abspath(args.params))) if args.params else "defaults"
    args.out = args.out or os.path.join("build", "wake_records", corner)
    print(f"running {args.cycles} wake cycles with seed {args.seed}", flush=True)
    try:
        figures = counts(run(args.out, args.cycles, args.seed, args.params), args.cycles)
    except (MeasureError, OSError) as error:
        sys.exit(f"wake_records: {error}")
    print(f"parameters = {args.params or 'model defaults'}")
    for name in COUNTS:
        print(f"{name} = {figures[name]:g}")
    if figures["false_releases"] or figures["missed_assertions"]:
        sys.exit("wake_records: the model failed; see wake.log")


if __name__ == "__main__":
    main()
