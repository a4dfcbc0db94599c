#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# plot_slew.py        vref's error against VDDH slew, from the slew curve's CSV
# ----------------------------------------------------------------------------
# usage: scripts/plot_slew.py CURVE_CSV OUT_PNG TITLE
# Draws one line for each corner and direction from the CSV that
# scripts/slew_curve.py writes; a tripped run is drawn hollow.
import csv
import sys

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402


def main(path, out, title):
    with open(path) as f:
        rows = list(csv.DictReader(f))
    if not rows:
        raise SystemExit(f"{path}: no runs")
    fig, ax = plt.subplots(figsize=(5.6, 3.6), dpi=100)
    for corner, colour in (("tt", "C0"), ("slow", "C1"), ("fast", "C2")):
        for direction, style in (("up", "-"), ("down", "--")):
            pts = sorted((float(r["slew_v_per_us"]), float(r["err_pct"]), r["ready_held"] == "1")
                         for r in rows if r["corner"] == corner and r["direction"] == direction)
            if not pts:
                raise SystemExit(f"{path}: no {corner} {direction} runs")
            xs, ys = [p[0] for p in pts], [p[1] for p in pts]
            ax.plot(xs, ys, style, color=colour, label=f"{corner}, {'rise' if direction == 'up' else 'fall'}")
            for x, y, held in pts:
                ax.plot(x, y, "o", color=colour, mfc=colour if held else "white", ms=4)
    ax.axhline(1.0, color="k", lw=0.8)
    ax.set_xscale("log")
    ax.set_xlabel("VDDH slew (V/us)")
    ax.set_ylabel("vref from its line (%)")
    ax.set_title(title, fontsize=8)
    ax.legend(fontsize=6, ncol=2)
    ax.grid(True, which="both", lw=0.3)
    fig.tight_layout()
    fig.savefig(out)


if __name__ == "__main__":
    if len(sys.argv) != 4:
        raise SystemExit(__doc__ or "usage: plot_slew.py CURVE_CSV OUT_PNG TITLE")
    main(*sys.argv[1:])
