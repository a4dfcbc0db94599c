#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# logic_bench.py      Icarus runs of the sequencer testbenches
# ----------------------------------------------------------------------------

import argparse
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
KIT_VERILOG = (Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
               / "ihp-sg13g2" / "libs.ref" / "sg13g2_stdcell" / "verilog")
GATES = ROOT / "build" / "sequencer" / "sequencer.v"

# ---- benches --------------------------------------------------------------------------
# Each run compiles the testbench with one view of the sequencer. The figure is
# the sum over the runs.

BENCHES = {
    "reset": {
        "figure":   "unknown_outputs",
        "top":      "sequencer_reset_tb",
        "sources":  ["benches/sequencer_reset_tb.sv"],
        "runs": {
            "rtl":   ["rtl/sequencer.sv"],
            "gates": [GATES, "cells"],
        },
        "plusargs": [],
    },
    "sequencer": {
        "figure":   "failures",
        "top":      "sequencer_tb",
        "sources":  ["benches/sequencer_tb.sv", "model/trickle_refclock.sv"],
        "runs": {
            "rtl": ["rtl/sequencer.sv"],
        },
        "plusargs": ["+params=tests/cases/sequencer_slow_50khz.params"],
    },
}

RESULT_LINE = re.compile(r"^result (\w+) (\d+)\s*$")
FAIL_LINE = re.compile(r"^FAIL \w+")
ERROR_LINE = re.compile(r"^(ERROR|FATAL):")


class BenchError(Exception):
    pass


# ---- kit cell models ----------------------------------------------------------------

def kit_cells(folder):
    """Copy the kit's cell models into folder, without what Icarus rejects."""
    source = KIT_VERILOG / "sg13g2_stdcell.v"
    primitives = KIT_VERILOG / "sg13g2_udp.v"
    for path in (source, primitives):
        if not path.is_file():
            raise BenchError(f"no kit cell model {path}")

    # Icarus stops on ifnone before an edge-sensitive path. The paths carry zero
    # delay, so the condition is dropped and the path kept.
    text = source.read_text(encoding="utf-8", errors="replace")
    cleaned = re.sub(r"^[ \t]*ifnone[ \t]*$", "", text, flags=re.MULTILINE)
    target = folder / "sg13g2_stdcell.v"
    target.write_text(cleaned, encoding="utf-8")
    return [target, primitives]


# ---- result ---------------------------------------------------------------------------

def parse_log(text, figure, name):
    """Return (count, failure lines) of one run's log."""
    results = []
    fails = []
    for number, line in enumerate(text.splitlines(), 1):
        if ERROR_LINE.match(line):
            raise BenchError(f"{name}: line {number}: {line.strip()}")
        if FAIL_LINE.match(line):
            fails.append(line.strip())
        match = RESULT_LINE.match(line)
        if match:
            if match.group(1) != figure:
                raise BenchError(f"{name}: line {number}: result {match.group(1)}, expected {figure}")
            results.append(int(match.group(2)))
    if len(results) != 1:
        raise BenchError(f"{name}: expected one 'result {figure}' line, found {len(results)}")
    if results[0] == 0 and fails:
        raise BenchError(f"{name}: {len(fails)} FAIL lines but a result of 0")
    return results[0], fails


# ---- runs -----------------------------------------------------------------------------

def run_bench(bench, folder):
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            raise BenchError(f"{tool} is not on PATH")
    folder.mkdir(parents=True, exist_ok=True)
    settings = BENCHES[bench]
    total = 0
    for name, design in settings["runs"].items():
        files = [ROOT / source for source in settings["sources"]]
        for entry in design:
            if entry == "cells":
                files.extend(kit_cells(folder))
                continue
            path = ROOT / entry
            if not path.is_file():
                hint = " (make sequencer builds it)" if path == GATES else ""
                raise BenchError(f"{name}: missing {path}{hint}")
            files.append(path)

        image = folder / f"{bench}_{name}.vvp"
        compiled = subprocess.run(
            ["iverilog", "-g2012", "-s", settings["top"], "-o", str(image), *map(str, files)],
            capture_output=True, text=True, cwd=ROOT, check=False)
        if compiled.returncode != 0:
            raise BenchError(f"{name}: iverilog failed:\n{compiled.stdout}{compiled.stderr}")

        ran = subprocess.run(["vvp", "-n", str(image), *settings["plusargs"]],
                             capture_output=True, text=True, cwd=ROOT, check=False)
        log = ran.stdout + ran.stderr
        (folder / f"{bench}_{name}.log").write_text(log, encoding="utf-8")
        if ran.returncode != 0:
            raise BenchError(f"{name}: vvp exited with {ran.returncode}:\n{log[-2000:]}")

        count, fails = parse_log(log, settings["figure"], name)
        for line in fails:
            print(f"{bench} {name}: {line}")
        print(f"{bench} {name}: {count} counted")
        total += count

    print(f"{settings['figure']} = {total}")
    return total


def main(argv=None):
    parser = argparse.ArgumentParser(description="Run one sequencer testbench in Icarus.")
    parser.add_argument("bench", choices=sorted(BENCHES))
    parser.add_argument("--out", help="work folder (default: $SIGNOFF_DIR, else build/logic/BENCH)")
    arguments = parser.parse_args(argv)

    folder = Path(arguments.out or os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "logic" / arguments.bench)
    try:
        run_bench(arguments.bench, folder)
    except BenchError as error:
        print(f"logic_bench: error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
