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
    """{row: {corner: [values]}} from the run's values.csv."""
    if not os.path.isfile(values_path):
        raise TableError(f"{values_path} is missing")
    found = {}
    with open(values_path, newline="") as stream:
        reader = csv.DictReader(stream)
        if reader.fieldnames is None or not {"row", "where", "value"} <= set(reader.fieldnames):
            raise TableError(f"{values_path} lacks the columns row, where and value")
        for number, line in enumerate(reader, start=2):
            try:
                value = float(line["value"])
            except (TypeError, ValueError):
                raise TableError(f"{values_path}:{number} has no number in value") from None
            corner = line["where"].split()[0] if line["where"] else ""
            found.setdefault(line["row"], {}).setdefault(corner, []).append(value)
    return found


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


def table(rows, corners, values):
    lines = ["| Row | Limit | " + " | ".join(corners) + " | Status |", "|---" * (len(corners) + 3) + "|"]
    for row in rows:
        measured = values.get(row["name"], {})
        cells, worst = [], []
        for corner in corners:
            numbers = measured.get(corner, [])
            if numbers:
                pick = min(numbers, key=lambda value: margin(row, value))
                worst.append(pick)
                cells.append(f"{pick:.4g}" + (f" ({len(numbers)} samples)" if len(numbers) > 1 else ""))
            else:
                cells.append("")
        if not worst:
            status = "not measured"
        else:
            status = "met" if all(margin(row, value) >= 0 for value in worst) else "missed"
            if len(worst) < len(corners) and not row.get("corners"):
                status += ", corners missing"
        if row.get("stretch"):
            status += " (stretch)"
        lines.append(f"| {row['name']} | {limit_text(row)} | " + " | ".join(cells) + f" | {status} |")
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
        body = table(rows, corners, read_values(argv[2]))
        note = f"Run: {argv[4]}. Schematic netlists; no layout is extracted yet."
        update(argv[3], f"{note}\n\n{body}")
    except (TableError, tomllib.TOMLDecodeError, KeyError) as error:
        sys.exit(f"results_table: {error}")
    print(f"updated {argv[3]}")


if __name__ == "__main__":
    main(sys.argv)
