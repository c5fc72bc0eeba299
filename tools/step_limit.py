#!/usr/bin/env python3
"""Time-step limit for a bench window"""

import sys


def corners(start_us, stop_us, spacing_ns):
    if not (start_us < stop_us and spacing_ns > 0):
        raise ValueError("needs start < stop and a positive spacing")
    count = int(round((stop_us - start_us) * 1000 / spacing_ns))
    return [(start_us + k * spacing_ns / 1000, k % 2) for k in range(count + 1)]


def deck_lines(name, start_us, stop_us, spacing_ns):
    points = [(0.0, 0)] + corners(start_us, stop_us, spacing_ns)
    words = [f"{time:.4f}u {level}" for time, level in points]
    lines = [f"* {name}: written by tools/step_limit.py, corners every {spacing_ns:g} ns "
             f"from {start_us:g} us to {stop_us:g} us",
             f"v{name} {name} 0 PWL({words[0]}"]
    for first in range(1, len(words), 8):
        lines.append("+ " + " ".join(words[first:first + 8]))
    lines[-1] += ")"
    lines.append(f"r{name} {name} 0 1meg")
    return "\n".join(lines) + "\n"


def main(argv):
    if len(argv) != 5:
        sys.exit("usage: step_limit.py NAME START_US STOP_US SPACING_NS")
    sys.stdout.write(deck_lines(argv[1], float(argv[2]), float(argv[3]), float(argv[4])))


if __name__ == "__main__":
    main(sys.argv)
