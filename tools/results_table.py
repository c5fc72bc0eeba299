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


def deck_text(path, root, seen=None):
    """A deck's text with the text of every project file it includes."""
    seen = seen if seen is not None else set()
    if path in seen or not os.path.isfile(path):
        return ""
    seen.add(path)
    with open(path) as stream:
        text = stream.read()
    parts = [text]
    for line in text.splitlines():
        words = line.split()
        if len(words) == 2 and words[0].lower() == ".include":
            name = words[1].replace("$ROOT", root)
            name = name if os.path.isabs(name) else os.path.join(os.path.dirname(path), name)
            parts.append(deck_text(os.path.normpath(name), root, seen))
    return "\n".join(parts)


def drawn_benches(config_path):
    """{bench: [drawn cells it instantiates]} for the benches of a configuration that lists cells with a layout."""
    root = os.path.dirname(os.path.dirname(os.path.abspath(config_path)))
    with open(config_path, "rb") as stream:
        table = tomllib.load(stream)
    drawn = [cell["name"] for cell in table.get("cell", []) if cell.get("layout")]
    found = {}
    for bench in table.get("bench", []):
        if "deck" not in bench:
            continue
        deck = os.path.join(root, bench["deck"])
        if not os.path.isfile(deck):
            raise TableError(f"{deck} is missing")
        instances = [line.split() for line in deck_text(deck, root).splitlines() if line[:1] in "xX"]
        cells = [cell for cell in drawn if any(words[-1] == cell for words in instances if words)]
        if cells:
            found[bench["name"]] = cells
    return found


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
        body = table(rows, corners, values, netlists, drawn_benches(argv[1]))
        note = (f"Run: {argv[4]}. The Netlist column names the drawn cells that each row's bench ran "
                "extracted, and otherwise the netlist that the run reported. A sample that gave no "
                "figure is void and counts as a miss.")
        update(argv[3], f"{note}\n\n{body}")
    except (TableError, tomllib.TOMLDecodeError, KeyError) as error:
        sys.exit(f"results_table: {error}")
    print(f"updated {argv[3]}")


if __name__ == "__main__":
    main(sys.argv)
