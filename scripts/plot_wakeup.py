#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# plot_wakeup.py      Wake-up waveforms of the macro as a PNG
# ----------------------------------------------------------------------------
"""Plot en, vref, clk and ready from the wrdata file of the wakeup bench."""

import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt


def read_wrdata(path):
    with open(path) as handle:
        names = handle.readline().split()
        rows = [[float(field) for field in line.split()] for line in handle if line.strip()]
    if not rows or any(len(row) != len(names) for row in rows):
        raise ValueError(f"{path}: no data or ragged rows")
    return {name: [row[i] for row in rows] for i, name in enumerate(names)}


def main(argv):
    if len(argv) != 4:
        sys.exit("usage: plot_wakeup.py WAKEUP_DAT OUTPUT_PNG TITLE")
    data = read_wrdata(argv[1])
    time_us = [t * 1e6 for t in data["time"]]

    figure, axes = plt.subplots(4, 1, sharex=True, figsize=(7, 6))
    for axis, name, label in zip(axes, ["v(en)", "v(vref)", "v(clk)", "v(ready)"],
                                 ["en (V)", "vref (V)", "clk (V)", "ready (V)"]):
        axis.plot(time_us, data[name], linewidth=0.8)
        axis.set_ylabel(label)
        axis.grid(True, linewidth=0.3)
    axes[-1].set_xlabel("time (us)")
    axes[0].set_title(argv[3], fontsize=9)
    figure.tight_layout()
    figure.savefig(argv[2], dpi=90)


if __name__ == "__main__":
    main(sys.argv)
