#!/usr/bin/env python3
"""README results table from a sign-off run"""

import csv
import os
import sys
import tomllib

BEGIN, END = "<!-- results begin -->", "<!-- results end -->"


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


def table(rows, corners, values, netlists):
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
        body = table(rows, corners, values, netlists)
        note = (f"Run: {argv[4]}. The Netlist column names what each row's benches simulated, as the run "
                "reported it. A sample that gave no figure is void and counts as a miss.")
        update(argv[3], f"{note}\n\n{body}")
    except (TableError, tomllib.TOMLDecodeError, KeyError) as error:
        sys.exit(f"results_table: {error}")
    print(f"updated {argv[3]}")


if __name__ == "__main__":
    main(sys.argv)
