#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# core_minutes.py     Core time of each bench in a signoff spec folder
# ----------------------------------------------------------------------------
"""Print the core-minutes that each bench of a signoff run took.

usage: core_minutes.py SPEC_DIR [--threads BENCH=N ...]

SPEC_DIR is the spec folder of a `signoff run` or `signoff sim`, which holds a
folder for each bench and in it a folder for each run.
"""

import argparse
import re
import subprocess
import sys
from pathlib import Path

# ---- run folders ----------------------------------------------------------------
# A deck run leaves run.log.cmd and run.log, a command bench command.log.cmd
# and command.log. signoff writes the .cmd file when it queues a run, which
# can be a whole run ahead of its start, so a run starts when its log is
# created. It ends at the last write of any of its files, which covers data
# files written after the last line of the log.

LOGS = {"run.log.cmd": "run.log", "command.log.cmd": "command.log"}
NGSPICE_CIRCUIT = re.compile(r"^Circuit: ", re.MULTILINE)
NGSPICE_END = "Note: Simulation executed from .control section"
FIGURE = re.compile(r"^\s*[A-Za-z_]\w*\s*=\s*[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?(?:\s|$)",
                    re.MULTILINE)


class TimeError(Exception):
    pass


def creation_times(paths):
    """Creation times of files (s), from GNU stat, as ext4 and most Linux file systems keep them."""
    try:
        result = subprocess.run(["stat", "--format=%.9W", "--", *map(str, paths)],
                                capture_output=True, text=True, check=False)
    except FileNotFoundError:
        raise TimeError("stat is not installed") from None
    if result.returncode != 0:
        raise TimeError(f"stat failed: {result.stderr.strip()}")
    fields = result.stdout.split()
    if len(fields) != len(paths):
        raise TimeError(f"stat gave {len(fields)} times for {len(paths)} files")

    times = []
    for path, field in zip(paths, fields):
        try:
            value = float(field)
        except ValueError:
            raise TimeError(f"{path}: unreadable creation time {field!r}") from None
        if value <= 0:
            raise TimeError(f"{path}: the file system keeps no creation time")
        times.append(value)
    return times


def read_run(folder):
    """The log of one run folder, checked, and the time of the folder's last write."""
    commands = [name for name in LOGS if (folder / name).is_file()]
    if len(commands) != 1:
        raise TimeError(f"{folder}: {len(commands)} command lines, expected one")
    log = folder / LOGS[commands[0]]
    if not log.is_file():
        raise TimeError(f"{folder}: no {log.name}, the run never started")

    try:
        text = log.read_bytes().decode("utf-8")
    except UnicodeDecodeError:
        raise TimeError(f"{log}: garbled, not text") from None
    if commands[0] == "run.log.cmd":
        if not NGSPICE_CIRCUIT.search(text):
            raise TimeError(f"{log}: garbled, not the output of ngspice")
        if NGSPICE_END not in text:
            raise TimeError(f"{log}: ngspice did not finish the deck")
    elif not FIGURE.search(text):
        raise TimeError(f"{log}: no figure printed, the command did not finish")

    end = max(path.stat().st_mtime_ns for path in folder.iterdir() if path.is_file()) / 1e9
    return log, end


# ---- table ------------------------------------------------------------------------

def bench_minutes(spec, threads=None):
    """{bench: (runs, core-minutes)} of a spec folder. Every run counts one core,
    or the bench's entry in threads."""
    threads = threads or {}
    if not spec.is_dir():
        raise TimeError(f"{spec}: no such folder")
    benches = sorted(path for path in spec.iterdir() if path.is_dir())
    if not benches:
        raise TimeError(f"{spec}: no bench folders")

    runs = []
    for bench in benches:
        folders = sorted(path for path in bench.iterdir() if path.is_dir())
        if not folders:
            raise TimeError(f"{bench}: no run folders")
        for folder in folders:
            log, end = read_run(folder)
            runs.append((bench.name, folder, log, end))
    unknown = set(threads) - {bench.name for bench in benches}
    if unknown:
        raise TimeError(f"--threads names benches that did not run: {', '.join(sorted(unknown))}")

    table = {}
    starts = creation_times([log for _, _, log, _ in runs])
    for (bench, folder, _, end), start in zip(runs, starts):
        if end < start:
            raise TimeError(f"{folder}: last written before its log was created")
        count, minutes = table.get(bench, (0, 0.0))
        table[bench] = (count + 1, minutes + (end - start) / 60 * threads.get(bench, 1))
    return table


def format_table(table):
    # Sorted on the minutes as printed, so that benches which show the same
    # figure stand in name order; the times come from the file system at
    # nanosecond steps and two equal runs can differ in the last of them.
    rows = sorted(table.items(), key=lambda item: (-round(item[1][1], 1), item[0]))
    total_runs = sum(count for count, _ in table.values())
    total_minutes = sum(minutes for _, minutes in table.values())
    width = max(len("Bench"), len("total"), *(len(bench) for bench in table))
    lines = [f"| {'Bench':<{width}} | Runs | Core-minutes |",
             f"|{'-' * (width + 2)}|-----:|-------------:|"]
    for bench, (count, minutes) in rows:
        lines.append(f"| {bench:<{width}} | {count:>4} | {minutes:>12.1f} |")
    lines.append(f"| {'total':<{width}} | {total_runs:>4} | {total_minutes:>12.1f} |")
    return "\n".join(lines)


def thread_count(text):
    match = re.fullmatch(r"(\w+)=(\d+)", text)
    if not match or int(match.group(2)) < 1:
        raise argparse.ArgumentTypeError(f"not BENCH=N with N at least 1: {text!r}")
    return match.group(1), int(match.group(2))


def main(argv=None):
    parser = argparse.ArgumentParser(description="Core-minutes of each bench in a signoff spec folder")
    parser.add_argument("spec", type=Path)
    parser.add_argument("--threads", type=thread_count, action="append", default=[],
                        metavar="BENCH=N", help="cores that each run of BENCH holds (default 1)")
    arguments = parser.parse_args(argv)
    try:
        table = bench_minutes(arguments.spec, dict(arguments.threads))
    except TimeError as error:
        print(f"core_minutes: {error}", file=sys.stderr)
        return 1
    print(format_table(table))
    return 0


if __name__ == "__main__":
    sys.exit(main())
