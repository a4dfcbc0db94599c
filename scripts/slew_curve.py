#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# slew_curve.py       vref's error against VDDH slew, extracted refcore
# ----------------------------------------------------------------------------
# usage: scripts/slew_curve.py [--jobs N] [--out DIR] [--review]
# Runs benches/slew/vddh_slew.inc through scripts/review_run.sh with the
# extracted refcore for five slews, both directions and the three corners,
# and writes DIR/curve.csv (default build/slew). Each run ramps VDDH between
# 1.6 and 3.3 V after the core has settled; the error is vref's largest
# distance from its line while core_ok is high, and core_ok falling is the
# slew sense's trip. With --review it runs instead the review cases of the
# slew sense: ramps just under and just over its trip in each direction, from
# a settled rail and 50 us after an opposite ramp (vddh_slew_after.inc), and
# writes DIR/review.csv.
import argparse
import csv
import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor

SLEWS = (0.01, 0.03, 0.1, 0.3, 1.0)                 # V/us
CORNERS = {"tt": ("tt", "2.0", "1.2", "27"),
           "slow": ("ss", "1.6", "1.08", "0"),
           "fast": ("ff", "3.3", "1.32", "70")}
DIRECTIONS = {"up": ("1.6", "3.3"), "down": ("3.3", "1.6")}
# Slews just under and just over each trip (V/us), and the opposite ramp's
# slew before the judged one.
REVIEW = {"down": (0.05, 0.1), "up": (0.1, 0.3)}
PRE_SLEW = 0.1
FIGURES = ("err_hi", "err_lo", "ok_before", "ok_held", "trip_us")
LINE = re.compile(r"^([A-Za-z_][A-Za-z0-9_]*) = ([-+0-9.eE]+)\s*$")


def read_figures(text):
    """The figures that the deck prints, as floats. A missing one is an error."""
    found = {}
    for line in text.splitlines():
        m = LINE.match(line.strip())
        if m and m.group(1) in FIGURES:
            found[m.group(1)] = float(m.group(2))
    missing = [f for f in FIGURES if f not in found]
    if missing:
        raise ValueError("missing figures: " + ", ".join(missing))
    if found["ok_before"] != 1:
        raise ValueError("core_ok was not high when the ramp began")
    return found


def row(corner, direction, slew, figures):
    """One line of the curve: the worst error while core_ok was high."""
    err = max(abs(figures["err_hi"]), abs(figures["err_lo"]))
    held = figures["ok_held"] == 1
    return {"corner": corner, "direction": direction, "slew_v_per_us": slew,
            "err_pct": round(err, 3), "ready_held": int(held),
            "trip_us": "" if held else round(figures["trip_us"], 2)}


def deck(out, name, v_from, v_to, slew, after=False):
    path = os.path.join(out, "decks", name + ".sp")
    inc = "vddh_slew_after.inc" if after else "vddh_slew.inc"
    with open(path, "w") as f:
        f.write(f"* slew run {name}: VDDH {v_from} to {v_to} V at {slew} V/us\n")
        f.write(f".param v_from={v_from} v_to={v_to} slew={slew}e6 pre_slew={PRE_SLEW}e6\n")
        f.write(".include $ROOT/spice/refcore.spice\n")
        f.write(f".include $ROOT/benches/slew/{inc}\n.end\n")
    return path


def run(job):
    corner, direction, slew, path, name, history = job
    env = dict(os.environ, REFCORE="extracted")
    proc = subprocess.run(["scripts/review_run.sh", path, name, *CORNERS[corner]],
                          env=env, capture_output=True, text=True)
    if proc.returncode != 0:
        raise RuntimeError(f"{name}: review_run.sh failed\n{proc.stdout}{proc.stderr}")
    r = row(corner, direction, slew, read_figures(proc.stdout))
    if history:
        r["history"] = history
    return r


def main():
    ap = argparse.ArgumentParser()
    ap.add_argument("--jobs", type=int, default=4)
    ap.add_argument("--out", default="build/slew")
    ap.add_argument("--review", action="store_true")
    args = ap.parse_args()
    os.makedirs(os.path.join(args.out, "decks"), exist_ok=True)
    jobs = []
    for corner in CORNERS:
        for direction, (v_from, v_to) in DIRECTIONS.items():
            if args.review:
                for slew in REVIEW[direction]:
                    for history in ("settled", "after"):
                        name = f"slewrev_{corner}_{direction}_{slew:g}_{history}".replace(".", "p")
                        path = deck(args.out, name, v_from, v_to, slew, history == "after")
                        jobs.append((corner, direction, slew, path, name, history))
                continue
            for slew in SLEWS:
                name = f"slew_{corner}_{direction}_{slew:g}".replace(".", "p")
                jobs.append((corner, direction, slew, deck(args.out, name, v_from, v_to, slew), name, ""))
    with ThreadPoolExecutor(max_workers=args.jobs) as pool:
        rows = list(pool.map(run, jobs))
    path = os.path.join(args.out, "review.csv" if args.review else "curve.csv")
    with open(path, "w", newline="") as f:
        w = csv.DictWriter(f, fieldnames=list(rows[0]))
        w.writeheader()
        w.writerows(rows)
    for r in rows:
        print(f"{r['corner']:5s} {r['direction']:5s} {r['slew_v_per_us']:5g} V/us {r.get('history', ''):8s} "
              f"{r['err_pct']:6.3f} %  {'held' if r['ready_held'] else 'trip at ' + str(r['trip_us']) + ' us'}")
    print(f"slew_curve: {len(rows)} runs written to {path}")


if __name__ == "__main__":
    sys.exit(main())
