#!/usr/bin/env python3
"""Supply and reset plot of a bench run"""

import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

from measure import MeasureError, read_wave  # noqa: E402


def plot(wave_path, image_path, title):
    wave = read_wave(wave_path)
    for name in ("vdd", "rst_n"):
        if name not in wave:
            raise MeasureError(f"{wave_path} has no column {name}")
    figure, axis = plt.subplots(figsize=(7, 3.2), dpi=100)
    time_us = wave["time"] * 1e6
    axis.plot(time_us, wave["vdd"], label="vdd", color="tab:blue")
    axis.plot(time_us, wave["rst_n"], label="rst_n", color="tab:red")
    axis.set_xlabel("time (us)")
    axis.set_ylabel("V")
    axis.set_title(title)
    axis.grid(alpha=0.3)
    axis.legend(loc="lower right")
    figure.tight_layout()
    figure.savefig(image_path)


def main(argv):
    if len(argv) not in (3, 4):
        sys.exit("usage: plot.py WAVE.txt IMAGE.png [TITLE]")
    try:
        plot(argv[1], argv[2], argv[3] if len(argv) == 4 else "")
    except MeasureError as error:
        sys.exit(f"plot: {error}")
    print(f"wrote {argv[2]}")


if __name__ == "__main__":
    main(sys.argv)
