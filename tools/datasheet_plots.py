#!/usr/bin/env python3
"""Datasheet plots"""

import csv
import os
import re
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

from measure import MeasureError, read_checks, read_wave, setting  # noqa: E402
from results_table import TableError, extracted_cells, read_rows  # noqa: E402

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CONFIG = os.path.join(ROOT, "signoff", "leoset.toml")
CORNERS = ("tt", "ss_cold", "ff_hot")
SIZE, DPI = (7, 3.2), 100
US = 1e6


class PlotError(Exception):
    pass


# Inputs

def pick(values_path, row, corners):
    """{corner: [values in sample order]} of one row of a run's values.csv, with every corner present."""
    if not os.path.isfile(values_path):
        raise PlotError(f"{values_path} is missing")
    found = {}
    with open(values_path, newline="") as stream:
        reader = csv.DictReader(stream)
        if reader.fieldnames is None or not {"row", "where", "value"} <= set(reader.fieldnames):
            raise PlotError(f"{values_path} lacks the columns row, where and value")
        for number, line in enumerate(reader, start=2):
            if line["row"] != row:
                continue
            match = re.fullmatch(r"(\w+)(?: sample (\d+))?", line["where"] or "")
            if not match:
                raise PlotError(f"{values_path}:{number} has an unreadable place: {line['where']!r}")
            try:
                value = float(line["value"])
            except (TypeError, ValueError):
                raise PlotError(f"{values_path}:{number} has no number in value") from None
            sample = int(match[2]) if match[2] else 0
            samples = found.setdefault(match[1], {})
            if sample in samples:
                raise PlotError(f"{values_path}:{number} repeats {line['where']} of {row}")
            samples[sample] = value
    missing = [corner for corner in corners if corner not in found]
    if missing:
        raise PlotError(f"{values_path} has no {row} at {', '.join(missing)}")
    return {corner: [found[corner][sample] for sample in sorted(found[corner])] for corner in corners}


def limits(row):
    """The specification's min and max of a row, from the configuration and its includes."""
    rows, _ = read_rows(CONFIG)
    for entry in rows:
        if entry["name"] == row:
            if "min" not in entry or "max" not in entry:
                raise PlotError(f"the row {row} lacks a min or a max")
            return entry["min"], entry["max"]
    raise PlotError(f"no row {row} in {CONFIG}")


def netlist(spec_path, bench):
    """Words for the netlist that a bench's runs simulated, from their cells.spice."""
    cells = extracted_cells(spec_path, bench)
    if not cells:
        return "schematic"
    return ", ".join("extracted " + cell.replace("_", " ") for cell in cells)


def read_points(table_path):
    """{en: ([vdd], [current in uA])} from the supply current table."""
    if not os.path.isfile(table_path):
        raise PlotError(f"{table_path} is missing")
    found = {}
    with open(table_path, newline="") as stream:
        reader = csv.DictReader(stream)
        if reader.fieldnames is None or not {"vdd_v", "en", "idd_ua"} <= set(reader.fieldnames):
            raise PlotError(f"{table_path} lacks the columns vdd_v, en and idd_ua")
        for number, line in enumerate(reader, start=2):
            if line["en"] not in ("on", "off"):
                raise PlotError(f"{table_path}:{number} has en {line['en']!r}, not on or off")
            try:
                level, current = float(line["vdd_v"]), float(line["idd_ua"])
            except (TypeError, ValueError):
                raise PlotError(f"{table_path}:{number} is not a row of numbers") from None
            levels, currents = found.setdefault(line["en"], ([], []))
            levels.append(level)
            currents.append(current)
    if set(found) != {"on", "off"}:
        raise PlotError(f"{table_path} needs points with en on and off")
    return found


def columns(wave, path, names):
    missing = [name for name in names if name not in wave]
    if missing:
        raise PlotError(f"{path} has no column {', '.join(missing)}")
    return [wave[name] for name in names]


# Plots

def save(figure, path):
    figure.savefig(path)
    plt.close(figure)
    print(f"wrote {path}")


def threshold_fall(spec_path):
    values = pick(os.path.join(spec_path, "values.csv"), "threshold_fall", CORNERS)
    low, high = limits("threshold_fall")
    figure, axis = plt.subplots(figsize=SIZE, dpi=DPI)
    for place, corner in enumerate(CORNERS):
        samples = values[corner]
        spread = [place + 0.25 * (index / max(len(samples) - 1, 1) - 0.5) for index in range(len(samples))]
        axis.plot(spread, samples, "o", markersize=4, color="tab:blue")
    for limit in (low, high):
        axis.axhline(limit, color="tab:red", linestyle="--", linewidth=1)
    axis.text(-0.45, high, f"{high:g} V", color="tab:red", va="top", ha="left")
    axis.text(-0.45, low, f"{low:g} V", color="tab:red", va="bottom", ha="left")
    counts = sorted({len(values[corner]) for corner in CORNERS})
    axis.set_xticks(range(len(CORNERS)), CORNERS)
    axis.set_xlim(-0.5, len(CORNERS) - 0.5)
    axis.set_ylabel("falling threshold (V)")
    axis.set_title(f"threshold, {'/'.join(map(str, counts))} mismatch samples per corner, "
                   f"{netlist(spec_path, 'threshold')}", fontsize=10)
    axis.grid(alpha=0.3)
    figure.tight_layout()
    return figure


def power_up(spec_path):
    figure, axes = plt.subplots(1, 2, figsize=SIZE, dpi=DPI)
    for axis, bench in zip(axes, ("ramp_10us", "ramp_1ms")):
        folder = os.path.join(spec_path, bench, "tt")
        wave_path = os.path.join(folder, "wave.txt")
        time, vdd, rst_n = columns(read_wave(wave_path), wave_path, ("time", "vdd", "rst_n"))
        start = setting(read_checks(os.path.join(folder, "checks.txt")), "fast_start")
        shown = time >= start
        axis.plot((time[shown] - start) * US, vdd[shown], label="vdd", color="tab:blue")
        axis.plot((time[shown] - start) * US, rst_n[shown], label="rst_n", color="tab:red")
        axis.set_xlabel(f"time from {start * US:g} us (us)")
        axis.set_ylabel("V")
        axis.set_title(f"{bench}, tt, {netlist(spec_path, bench)}", fontsize=9)
        axis.grid(alpha=0.3)
        axis.legend(loc="center right", fontsize=8)
    figure.tight_layout()
    return figure


def brownout(spec_path):
    wave_path = os.path.join(spec_path, "brownout", "tt", "wave.txt")
    time, vdd, rst_n = columns(read_wave(wave_path), wave_path, ("time", "vdd", "rst_n"))
    figure, axis = plt.subplots(figsize=SIZE, dpi=DPI)
    axis.plot(time * US, vdd, label="vdd", color="tab:blue")
    axis.plot(time * US, rst_n, label="rst_n", color="tab:red")
    axis.set_xlabel("time (us)")
    axis.set_ylabel("V")
    axis.set_title(f"brownout, tt, {netlist(spec_path, 'brownout')}", fontsize=10)
    axis.grid(alpha=0.3)
    axis.legend(loc="center right")
    figure.tight_layout()
    return figure


def supply_current(datasheet_path):
    points = read_points(os.path.join(datasheet_path, "current_supply", "tt", "supply_current.csv"))
    figure, axis = plt.subplots(figsize=SIZE, dpi=DPI)
    for state, label, color in (("on", "en high", "tab:blue"), ("off", "en low", "tab:green")):
        levels, currents = points[state]
        axis.plot(levels, currents, "o-", markersize=4, label=label, color=color)
    axis.set_yscale("log")
    axis.set_xlabel("vdd (V)")
    axis.set_ylabel("supply current (uA)")
    axis.set_title(f"current_supply, tt, 27 C, {netlist(datasheet_path, 'current_supply')}", fontsize=10)
    axis.grid(alpha=0.3, which="both")
    axis.legend(loc="center right")
    figure.tight_layout()
    return figure


def main(argv):
    if len(argv) != 4:
        sys.exit("usage: datasheet_plots.py SPEC_RUN DATASHEET_RUNS OUTPUT_FOLDER")
    spec_path, datasheet_path, output = argv[1:]
    try:
        if not os.path.isdir(output):
            raise PlotError(f"{output} is not a folder")

        # Draw every plot before writing any, so a missing input leaves the old ones in place
        figures = {"threshold_fall": threshold_fall(spec_path), "power_up": power_up(spec_path),
                   "brownout": brownout(spec_path), "supply_current": supply_current(datasheet_path)}
    except (PlotError, MeasureError, TableError) as error:
        sys.exit(f"datasheet plots: {error}")
    for name, figure in figures.items():
        save(figure, os.path.join(output, f"{name}.png"))


if __name__ == "__main__":
    main(sys.argv)
