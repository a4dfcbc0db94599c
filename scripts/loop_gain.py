#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# loop_gain.py        Loop gain figures from Tian's two injections
# ----------------------------------------------------------------------------
"""Print the loop gain figures of benches/loop_gain.sp.

For each loop NAME the deck writes NAME_v.dat (voltage injection) and
NAME_i.dat (current injection), each holding the probe's + node voltage and
the probe source's current as ngspice's wrdata writes them. The loop gain is
printed with positive feedback positive, so it is the negative of Tian's
return ratio T.
"""

import argparse
import cmath
import math
import os
import sys

from number_rows import DataError, read_rows

FAILED_ROW = 999.0


def read_injection(path):
    """Frequency, node voltage and probe current of one AC run."""
    rows = read_rows(path, 6)
    if any(row[3] != row[0] for row in rows):
        raise DataError(f"{path}: the two vectors have different frequencies")
    frequency = [row[0] for row in rows]
    voltage = [complex(row[1], row[2]) for row in rows]
    current = [complex(row[4], row[5]) for row in rows]
    return frequency, voltage, current


def loop_gain(voltage_run, current_run):
    """Loop gain over frequency, positive feedback positive."""
    frequency, voltages_1, currents_1 = voltage_run
    frequency_2, voltages_2, currents_2 = current_run
    if frequency != frequency_2:
        raise DataError("the two injections have different frequencies")
    gain = []
    for v_1, i_1, v_2, i_2 in zip(voltages_1, currents_1, voltages_2, currents_2):
        # Tian's return ratio is T = -1 / (1 - 1 / ratio) when the test
        # current goes into the probe source's + node, and the gain is -T
        ratio = 2 * (i_1 * v_2 - v_1 * i_2) + v_1 + i_2
        if ratio == 0 or ratio == 1:
            raise DataError(f"singular injection results at {frequency[len(gain)]:g} Hz")
        gain.append(1 / (1 - 1 / ratio))
    return frequency, gain


def fall_frequency(frequency, gain):
    """Frequency where |gain| first falls 3 dB under its value at the lowest
    frequency, interpolated on log frequency, or None above the sweep."""
    magnitude = [abs(value) for value in gain]
    if magnitude[0] == 0:
        return None
    level = magnitude[0] / math.sqrt(2)
    below = [k for k, value in enumerate(magnitude) if value <= level]
    if not below:
        return None
    k = below[0]
    if k == 0:
        return frequency[0]
    db_low = 20 * math.log10(magnitude[k - 1])
    db_high = 20 * math.log10(magnitude[k]) if magnitude[k] > 0 else -400.0
    db_level = 20 * math.log10(level)
    share = (db_low - db_level) / (db_low - db_high)
    log_f = math.log10(frequency[k - 1]) + share * (math.log10(frequency[k]) - math.log10(frequency[k - 1]))
    return 10 ** log_f


def read_conducting(path):
    if not os.path.isfile(path):
        raise DataError(f"{path}: missing")
    with open(path) as handle:
        for line in handle:
            fields = line.split("=")
            if len(fields) == 2 and fields[0].strip() == "conducting":
                try:
                    value = float(fields[1])
                except ValueError:
                    break
                if value not in (0.0, 1.0):
                    raise DataError(f"{path}: conducting = {value}, 0 or 1 expected")
                return value == 1.0
    raise DataError(f"{path}: no conducting line")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("loops", nargs="+", help="loop names, one NAME_v.dat and NAME_i.dat each")
    parser.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR"), help="run folder (default $SIGNOFF_DIR)")
    parser.add_argument("--prefix", default="loop_", help="file name prefix of the loops")
    parser.add_argument("--op", default="loop_gain_op.txt", help="file holding 'conducting = 0|1'")
    args = parser.parse_args(argv)
    if not args.dir:
        print("loop_gain.py: no run folder (--dir or SIGNOFF_DIR)", file=sys.stderr)
        return 2

    try:
        conducting = read_conducting(os.path.join(args.dir, args.op))
        for name in args.loops:
            if not conducting:
                print(f"loop_gain_{name} = {FAILED_ROW:g}")
                continue
            base = os.path.join(args.dir, args.prefix + name)
            frequency, gain = loop_gain(read_injection(base + "_v.dat"), read_injection(base + "_i.dat"))
            if not all(cmath.isfinite(value) for value in gain):
                raise DataError(f"{name}: loop gain not finite")
            fall = fall_frequency(frequency, gain)
            print(f"loop_gain_{name} = {max(abs(value) for value in gain):.6g}")
            print(f"lg_{name}_dc = {gain[0].real:.6g}")
            if fall is None:
                print(f"lg_{name}: no 3 dB fall below {frequency[-1]:g} Hz")
            else:
                print(f"lg_{name}_f3db_khz = {fall / 1e3:.6g}")
    except DataError as error:
        print(f"loop_gain.py: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
