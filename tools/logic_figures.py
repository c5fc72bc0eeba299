#!/usr/bin/env python3
"""Counts printed by the logic benches"""

import re
import sys


def figure(text, name, finish):
    """The count that one log printed once under name, followed by its finish line."""
    lines = [line.strip() for line in text.splitlines()]
    named = [index for index, line in enumerate(lines) if re.match(rf"{re.escape(name)}\s*=", line)]
    if not named:
        raise ValueError(f"no line '{name} = N'")
    if len(named) > 1:
        raise ValueError(f"'{name}' printed {len(named)} times")
    value = re.fullmatch(rf"{re.escape(name)}\s*=\s*(\d+)", lines[named[0]])
    if not value:
        raise ValueError(f"'{lines[named[0]]}' is not a count")
    if not any(line.startswith(finish) for line in lines[named[0] + 1:]):
        raise ValueError(f"no line '{finish}' after the count, so the bench did not finish")
    return int(value[1])


def main(argv):
    if len(argv) < 4:
        sys.exit("usage: logic_figures.py NAME FINISH LOG...")
    name, finish, total = argv[1], argv[2], 0
    for path in argv[3:]:
        try:
            with open(path, errors="replace") as log:
                total += figure(log.read(), name, finish)
        except (OSError, ValueError) as error:
            sys.exit(f"logic figures: {path}: {error}")
    print(f"{name} = {total}")


if __name__ == "__main__":
    main(sys.argv)
