#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# ring_jitter.py      Period jitter estimate from stage noise and slopes
# ----------------------------------------------------------------------------
"""Print the period jitter estimate of benches/ring_jitter.sp.

This is an estimate from .noise, because ngspice's devices are silent in a
transient. The output noise of one stage held at its trip point is
integrated from f_low = 1 / (2 pi^2 t_d) upward, t_d being the stage delay
(period over twice the stage count). For the 1/f^2 part of the spectrum this
equals white current noise integrated on the node for t_d, which is the
charge a ring edge gathers before it crosses VDDL/2. Slower noise moves the
trip point over many periods, which is frequency wander, not period jitter.
Each edge's voltage noise is divided by its slope at VDDL/2 in the running
ring, and the edges of one period are summed in quadrature as independent.
"""

import argparse
import bisect
import math
import os
import sys

from number_rows import DataError, read_rows

EDGE_FIGURES = ("conducting", "vddl_v", "v_trip", "out_trip",
                "t_rise_45", "t_rise_50", "t_rise_55", "t_rise_next",
                "t_fall_55", "t_fall_50", "t_fall_45")
TRIP_TOLERANCE = 0.03
SLOPE_SPAN = 0.1


def read_figures(path):
    if not os.path.isfile(path):
        raise DataError(f"{path}: missing")
    values = {}
    with open(path) as handle:
        for number, line in enumerate(handle, 1):
            if not line.strip():
                continue
            fields = line.split("=")
            if len(fields) != 2:
                raise DataError(f"{path}:{number}: not a 'name = value' line: {line.strip()}")
            # ngspice names a vector of another plot as plot.name
            name = fields[0].strip().split(".")[-1]
            try:
                value = float(fields[1])
            except ValueError:
                raise DataError(f"{path}:{number}: {name} is not a number")
            if not math.isfinite(value):
                raise DataError(f"{path}:{number}: {name} is not finite")
            values[name] = value
    for name in EDGE_FIGURES:
        if name not in values:
            raise DataError(f"{path}: no {name}")
    return values


def read_spectrum(path):
    """Frequency and output noise density (V/sqrt(Hz)) as wrdata writes them."""
    rows = read_rows(path, 2)
    frequency = [row[0] for row in rows]
    density = [row[1] for row in rows]
    if any(value <= 0 for value in density):
        raise DataError(f"{path}: a noise density is zero or negative")
    return frequency, density


def band_power(frequency, density, low):
    """Integral of density^2 from low to the last frequency, each interval
    taken as a power law between its ends."""
    if low < frequency[0] or low >= frequency[-1]:
        raise DataError(f"lower limit {low:g} Hz outside the spectrum, {frequency[0]:g} to {frequency[-1]:g} Hz")
    power = [value ** 2 for value in density]
    k = bisect.bisect_right(frequency, low) - 1
    slope = math.log(power[k + 1] / power[k]) / math.log(frequency[k + 1] / frequency[k])
    f_a, p_a = low, power[k] * (low / frequency[k]) ** slope
    total = 0.0
    for f_b, p_b in zip(frequency[k + 1:], power[k + 1:]):
        exponent = math.log(p_b / p_a) / math.log(f_b / f_a)
        if abs(exponent + 1) < 1e-9:
            total += p_a * f_a * math.log(f_b / f_a)
        else:
            total += p_a * f_a / (exponent + 1) * ((f_b / f_a) ** (exponent + 1) - 1)
        f_a, p_a = f_b, p_b
    return total


def edge_slopes(edges):
    """Period and the slopes (V/s) of one rising and one falling edge, each
    taken between 45 % and 55 % of VDDL."""
    order = ["t_rise_45", "t_rise_50", "t_rise_55", "t_rise_next"]
    if any(edges[a] >= edges[b] for a, b in zip(order, order[1:])):
        raise DataError("rising edge times out of order: " + ", ".join(f"{n} {edges[n]:g}" for n in order))
    order = ["t_fall_55", "t_fall_50", "t_fall_45"]
    if any(edges[a] >= edges[b] for a, b in zip(order, order[1:])):
        raise DataError("falling edge times out of order: " + ", ".join(f"{n} {edges[n]:g}" for n in order))
    period = edges["t_rise_next"] - edges["t_rise_50"]
    span = SLOPE_SPAN * edges["vddl_v"]
    rise = edges["t_rise_55"] - edges["t_rise_45"]
    fall = edges["t_fall_45"] - edges["t_fall_55"]
    if rise > period / 4 or fall > period / 4:
        raise DataError("a 45 to 55 % crossing pair spans more than a quarter period")
    return period, span / rise, span / fall


def jitter(edges, frequency, density, stages):
    if edges["conducting"] != 1:
        raise DataError("a core did not conduct at the operating point")
    half = edges["vddl_v"] / 2
    if half <= 0 or abs(edges["out_trip"] - half) > TRIP_TOLERANCE * half:
        raise DataError(f"held stage output {edges['out_trip']:g} V, not at VDDL/2 = {half:g} V")
    period, rise, fall = edge_slopes(edges)

    delay = period / (2 * stages)
    low = 1 / (2 * math.pi ** 2 * delay)
    sigma_v = math.sqrt(band_power(frequency, density, low))
    edge_rise = sigma_v / rise
    edge_fall = sigma_v / fall
    sigma_period = math.sqrt(stages * edge_rise ** 2 + stages * edge_fall ** 2)
    return {
        "stage_delay_us": delay * 1e6,
        "f_low_khz": low / 1e3,
        "stage_noise_mv": sigma_v * 1e3,
        "edge_jitter_rise_ns": edge_rise * 1e9,
        "edge_jitter_fall_ns": edge_fall * 1e9,
        "period_us": period * 1e6,
        "slope_rise_v_per_us": rise * 1e-6,
        "slope_fall_v_per_us": fall * 1e-6,
        "jitter_ns": sigma_period * 1e9,
        "jitter_ppm": sigma_period / period * 1e6,
    }


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR"), help="run folder (default $SIGNOFF_DIR)")
    parser.add_argument("--stages", type=int, default=5, help="stages of the ring")
    parser.add_argument("--edges", default="ring_jitter_edges.txt")
    parser.add_argument("--spectrum", default="ring_jitter_stage.dat")
    args = parser.parse_args(argv)
    if not args.dir:
        print("ring_jitter.py: no run folder (--dir or SIGNOFF_DIR)", file=sys.stderr)
        return 2
    try:
        edges = read_figures(os.path.join(args.dir, args.edges))
        frequency, density = read_spectrum(os.path.join(args.dir, args.spectrum))
        figures = jitter(edges, frequency, density, args.stages)
    except DataError as error:
        print(f"ring_jitter.py: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
