#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# plot_datasheet.py   Main curves of the datasheet as PNGs
# ----------------------------------------------------------------------------
"""Draw the datasheet's curves from the folders of signoff runs.

usage: plot_datasheet.py RUN_DIR SWEEP_DIR OUT_DIR

RUN_DIR is the spec folder of a whole `signoff run` (tempco.dat, line.dat and
values.csv), SWEEP_DIR holds the spec folders of the vco sweeps made by
`make datasheet-runs`.
"""

import csv
import glob
import os
import re
import sys

CORNERS = ("tt", "slow", "fast")


# ---- readers -------------------------------------------------------------------

def read_wrdata(path):
    """Columns of an ngspice wrdata file written with wr_vecnames."""
    with open(path) as handle:
        names = handle.readline().split()
        rows = []
        for number, line in enumerate(handle, start=2):
            if not line.strip():
                continue
            try:
                rows.append([float(field) for field in line.split()])
            except ValueError:
                raise ValueError(f"{path}:{number}: not a number row") from None
    if not names or not rows or any(len(row) != len(names) for row in rows):
        raise ValueError(f"{path}: no data or ragged rows")
    return {name: [row[i] for row in rows] for i, name in enumerate(names)}


def read_values(path):
    """Rows of a signoff values.csv as (row, where, value)."""
    with open(path, newline="") as handle:
        reader = csv.DictReader(handle)
        if reader.fieldnames is None or not {"row", "where", "value"} <= set(reader.fieldnames):
            raise ValueError(f"{path}: not a values.csv")
        values = []
        for record in reader:
            try:
                values.append((record["row"], record["where"], float(record["value"])))
            except (TypeError, ValueError):
                raise ValueError(f"{path}: unreadable value in {record}") from None
    if not values:
        raise ValueError(f"{path}: no values")
    return values


def samples(values, row):
    """Values of one row's mismatch samples, in sample order."""
    found = []
    for name, where, value in values:
        match = re.search(r"sample (\d+)$", where)
        if name == row and match:
            found.append((int(match.group(1)), value))
    if not found:
        raise ValueError(f"no samples of {row}")
    return [value for _, value in sorted(found)]


def printed_samples(run_dir, bench, name, corner):
    """One printed figure from each mismatch sample's run.log at one corner, in sample order."""
    found = []
    for path in glob.glob(os.path.join(run_dir, bench, f"{corner}_sample_*", "run.log")):
        number = int(re.search(r"_sample_(\d+)$", os.path.dirname(path)).group(1))
        with open(path) as handle:
            matches = re.findall(rf"^{name} = (\S+)$", handle.read(), re.MULTILINE)
        if len(matches) != 1:
            raise ValueError(f"{path}: {len(matches)} lines of {name}")
        try:
            found.append((number, float(matches[0])))
        except ValueError:
            raise ValueError(f"{path}: {name} is not a number") from None
    if not found:
        raise ValueError(f"no samples of {bench} at {corner} in {run_dir}")
    return [value for _, value in sorted(found)]


def sweep(values, row, parameter):
    """(parameter value, figure) pairs of one row, sorted by the parameter."""
    points = []
    for name, where, value in values:
        match = re.search(rf"\b{parameter}=([-0-9.e+]+)", where)
        if name == row and match and "sample" not in where:
            points.append((float(match.group(1)), value))
    if len(points) < 2:
        raise ValueError(f"fewer than two points of {row} over {parameter}")
    return sorted(points)


def corner_file(run_dir, bench, corner, name):
    """The one data file of a bench at a corner, samples excluded."""
    paths = [path for path in glob.glob(os.path.join(run_dir, bench, f"{corner}*", name))
             if "sample" not in os.path.basename(os.path.dirname(path))]
    if len(paths) != 1:
        raise ValueError(f"{bench} at {corner}: {len(paths)} files named {name}")
    return paths[0]


# ---- plots -----------------------------------------------------------------------

def plot_all(run_dir, sweep_dir, out_dir, source):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    os.makedirs(out_dir, exist_ok=True)
    values = read_values(os.path.join(run_dir, "values.csv"))

    def save(figure, name, title):
        figure.axes[0].set_title(f"{title}\n{source}", fontsize=8)
        figure.tight_layout()
        figure.savefig(os.path.join(out_dir, name), dpi=80)
        plt.close(figure)

    # vref over temperature
    figure, axis = plt.subplots(figsize=(5, 3.2))
    for corner in CORNERS:
        data = read_wrdata(corner_file(run_dir, "tempco", corner, "tempco.dat"))
        room = data["vref_curve"][data["temp_c"].index(27.0)]
        axis.plot(data["temp_c"], [(v - room) * 1e3 for v in data["vref_curve"]],
                  marker="o", markersize=3, label=f"{corner}, {room:.3f} V at 27 C")
    axis.set_xlabel("temperature (C)")
    axis.set_ylabel("vref - vref(27 C) (mV)")
    axis.grid(True, linewidth=0.3)
    axis.legend(fontsize=7)
    save(figure, "vref_temperature.png", "vref over temperature, VDDH 2.0 V, tempco bench of the CI signoff run")

    # vref over VDDH
    figure, axis = plt.subplots(figsize=(5, 3.2))
    for corner in CORNERS:
        data = read_wrdata(corner_file(run_dir, "line", corner, "line.dat"))
        if "v(vddh)" not in data or "v(vref)" not in data:
            raise ValueError(f"line.dat at {corner}: no v(vddh) or v(vref)")
        pairs = list(zip(data["v(vddh)"], data["v(vref)"]))
        low = pairs[0][1]
        axis.plot([h for h, _ in pairs], [(v / low - 1) * 100 for _, v in pairs],
                  linewidth=0.9, label=f"{corner}, {low:.3f} V at 1.6 V")
    axis.set_xlabel("VDDH (V)")
    axis.set_ylabel("vref change from 1.6 V (%)")
    axis.grid(True, linewidth=0.3)
    axis.legend(fontsize=7)
    save(figure, "vref_vddh.png", "vref over VDDH, line bench of the CI signoff run")

    # ring frequency over temperature and VDDL
    temperature = sweep(read_values(os.path.join(sweep_dir, "vco_temp", "spec", "values.csv")),
                        "vco_frequency", "temp")
    supply = sweep(read_values(os.path.join(sweep_dir, "vco_vddl", "spec", "values.csv")),
                   "vco_frequency", "vddl")
    figure, (left, right) = plt.subplots(1, 2, figsize=(6.5, 3.0), sharey=True)
    left.plot(*zip(*temperature), marker="o", markersize=3)
    left.set_xlabel("temperature (C)")
    left.set_ylabel("ring frequency (kHz)")
    right.plot(*zip(*supply), marker="o", markersize=3)
    right.set_xlabel("VDDL (V)")
    for axis in (left, right):
        axis.axhline(50, color="grey", linewidth=0.6, linestyle="--")
        axis.axhline(150, color="grey", linewidth=0.6, linestyle="--")
        axis.grid(True, linewidth=0.3)
    save(figure, "vco_sweep.png", "ring frequency at tt, vco bench of make datasheet-runs")

    # mismatch spread
    figure, (left, right) = plt.subplots(1, 2, figsize=(6.5, 3.0))
    left.hist(samples(values, "tempco_mismatch"), bins=12)
    left.axvline(250, color="red", linewidth=0.8)
    left.set_xlabel("tempco (ppm/C)")
    left.set_ylabel("samples")
    right.hist(printed_samples(run_dir, "vco", "f_khz", "tt"), bins=12)
    right.set_xlabel("ring frequency (kHz)")
    save(figure, "mismatch.png", "30 mismatch samples at tt, CI signoff run")


def main(argv):
    if len(argv) not in (4, 5):
        sys.exit("usage: plot_datasheet.py RUN_DIR SWEEP_DIR OUT_DIR [SOURCE]")
    source = argv[4] if len(argv) == 5 else "extracted refcore, other blocks schematic"
    plot_all(argv[1], argv[2], argv[3], source)


if __name__ == "__main__":
    main(sys.argv)
