#!/usr/bin/env python3
"""README results table from a sign-off run"""

import csv
import glob
import os
import re
import sys
import tomllib

BEGIN, END = "<!-- results begin -->", "<!-- results end -->"
EXTRACTED = re.compile(r"^\* (\S+), extracted by Magic$")


class TableError(Exception):
    pass


def read_rows(config_path):
    """The [[spec]] rows of a configuration and of the files it includes, in order."""
    rows, corners = [], []
    waiting = [config_path]
    root = os.path.dirname(os.path.dirname(os.path.abspath(config_path)))
    while waiting:
        path = waiting.pop(0)
        if not os.path.isfile(path):
            raise TableError(f"{path} is missing")
        with open(path, "rb") as stream:
            table = tomllib.load(stream)
        if "include" in table:
            waiting.insert(0, os.path.join(root, table["include"]))
        rows = table.get("spec", []) + rows
        corners = corners or [corner["name"] for corner in table.get("corner", [])]
    if not rows or not corners:
        raise TableError(f"{config_path} and its includes hold no [[spec]] rows or no corners")
    return rows, corners


def extracted_cells(spec_path, bench):
    """The drawn cells that a bench's run simulated from their extracted layout, read from its cells.spice."""
    folder = os.path.join(spec_path, bench)
    paths = sorted(glob.glob(os.path.join(folder, "*", "cells.spice")))
    if not paths:
        raise TableError(f"{folder} holds no run with a cells.spice")
    cells = set()
    for path in paths:
        with open(path) as stream:
            for line in stream:
                match = EXTRACTED.match(line)
                if match:
                    cells.add(match.group(1))
    return sorted(cells)


def read_values(values_path):
    """{row: {corner: [values]}} and {row: {netlists}} from the run's values.csv."""
    if not os.path.isfile(values_path):
        raise TableError(f"{values_path} is missing")
    found, netlists = {}, {}
    with open(values_path, newline="") as stream:
        reader = csv.DictReader(stream)
        if reader.fieldnames is None or not {"row", "where", "value", "netlist"} <= set(reader.fieldnames):
            raise TableError(f"{values_path} lacks the columns row, where, value and netlist")
        for number, line in enumerate(reader, start=2):
            try:
                value = float(line["value"])
            except (TypeError, ValueError):
                raise TableError(f"{values_path}:{number} has no number in value") from None
            if not line["netlist"]:
                raise TableError(f"{values_path}:{number} names no netlist")
            corner = line["where"].split()[0] if line["where"] else ""
            found.setdefault(line["row"], {}).setdefault(corner, []).append(value)
            netlists.setdefault(line["row"], set()).add(line["netlist"])
    return found, netlists


def margin(row, value):
    bounds = [value - row["min"]] if "min" in row else []
    bounds += [row["max"] - value] if "max" in row else []
    return min(bounds) if bounds else 0.0


def limit_text(row):
    unit = f" {row['unit']}" if row.get("unit") else ""
    if "min" in row and "max" in row:
        return f"{row['min']:g} to {row['max']:g}{unit}"
    if "min" in row:
        return f">= {row['min']:g}{unit}"
    return f"<= {row['max']:g}{unit}"


def cell(row, numbers):
    """Worst value of a corner, with the range and the count of samples where the row asks for them."""
    pick = min(numbers, key=lambda value: margin(row, value))
    wanted = row.get("samples", 0)
    if not wanted:
        return pick, f"{pick:.4g}", 0, 0
    missed = sum(1 for value in numbers if margin(row, value) < 0)
    void = max(wanted - len(numbers), 0)
    text = f"{pick:.4g} ({min(numbers):.4g} to {max(numbers):.4g}, {len(numbers)} of {wanted} samples"
    text += f", {missed} missed" if missed else ""
    text += f", {void} void" if void else ""
    return pick, text + ")", missed, void


def table(rows, corners, values, netlists, drawn=None):
    lines = ["| Row | Limit | " + " | ".join(corners) + " | Netlist | Status |", "|---" * (len(corners) + 4) + "|"]
    for row in rows:
        measured = values.get(row["name"], {})
        cells, worst, void = [], [], 0
        for corner in corners:
            numbers = measured.get(corner, [])
            if numbers:
                pick, text, _, lost = cell(row, numbers)
                worst.append(pick)
                void += lost
                cells.append(text)
            elif row.get("samples") and (not row.get("corners") or corner in row["corners"]):
                void += row["samples"]
                cells.append(f"none of {row['samples']} samples")
            else:
                cells.append("")
        if not worst:
            status = "not measured"
        else:
            status = "met" if all(margin(row, value) >= 0 for value in worst) and not void else "missed"
            status += f", {void} samples void" if void else ""
            if len(worst) < len(corners) and not row.get("corners"):
                status += ", corners missing"
        if row.get("stretch"):
            status += " (stretch)"
        bench = row["figure"].split(".")[0]
        if drawn and bench in drawn:
            netlist = "extracted " + ", ".join(drawn[bench]) + ", other blocks schematic"
        else:
            netlist = ", ".join(sorted(netlists.get(row["name"], set())))
        lines.append(f"| {row['name']} | {limit_text(row)} | " + " | ".join(cells) + f" | {netlist} | {status} |")
    return "\n".join(lines)


def update(readme_path, text):
    with open(readme_path) as stream:
        readme = stream.read()
    if readme.count(BEGIN) != 1 or readme.count(END) != 1:
        raise TableError(f"{readme_path} needs one {BEGIN} and one {END}")
    head, rest = readme.split(BEGIN)
    _, tail = rest.split(END)
    with open(readme_path, "w") as stream:
        stream.write(f"{head}{BEGIN}\n{text}\n{END}{tail}")


def main(argv):
    if len(argv) != 5:
        sys.exit("usage: results_table.py CONFIG.toml values.csv README.md 'RUN NAME'")
    try:
        rows, corners = read_rows(argv[1])
        values, netlists = read_values(argv[2])
        spec_path = os.path.dirname(os.path.abspath(argv[2]))
        benches = {row["figure"].split(".")[0] for row in rows if row["name"] in values}
        drawn = {bench: extracted_cells(spec_path, bench) for bench in sorted(benches)}
        body = table(rows, corners, values, netlists, {bench: cells for bench, cells in drawn.items() if cells})
        note = (f"Run: {argv[4]}. The Netlist column names the drawn cells that each row's bench ran "
                "from their extracted layout, as its cells.spice shows, and otherwise the netlist that the run reported. A sample that gave no "
                "figure is void and counts as a miss.")
        update(argv[3], f"{note}\n\n{body}")
    except (TableError, OSError, tomllib.TOMLDecodeError, KeyError) as error:
        sys.exit(f"results_table: {error}")
    print(f"updated {argv[3]}")


if __name__ == "__main__":
    main(sys.argv)
