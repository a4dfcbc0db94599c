#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# model_check.py      Model wake-up against the transistors, each corner
# ----------------------------------------------------------------------------

import argparse
import subprocess
import sys
from pathlib import Path

from model_bench import MODEL_SOURCES, ROOT, BenchError, parse_figures

CORNERS = ("tt", "slow", "fast")
# VDDH points away from the typical file's own 2.0 V, with its parameters
VDDH_POINTS = (1.6, 3.3)
MODEL_FIGURES = ("t_ready_us", "vref_ready_v", "vref_error_at_ready_pct", "f_ring_khz")
RING_FIGURES = ("vco_error_pct", "f_ring_khz")
WAKEUP_FIGURES = ("t_ready_us", "vref_rdy", "vref_error_at_ready_pct")
WAKEUP_CLOCK = ("f_clk_khz",)


def read_parameters(path):
    """The reference point of a parameter file: VDDH, VDDL and temperature."""
    try:
        lines = Path(path).read_text().splitlines()
    except OSError as error:
        raise BenchError(f"cannot read {path}: {error.strerror}")
    values = {}
    for line in lines:
        fields = line.split("#", 1)[0].split()
        if len(fields) >= 2:
            values[fields[0]] = fields[1]
    try:
        return {name: float(values[name]) for name in ("vddh_ref", "vddl_ref", "temp_ref")}
    except KeyError as error:
        raise BenchError(f"{path} has no {error.args[0]}")
    except ValueError:
        raise BenchError(f"{path} holds a garbled reference point")


def read_log(path, names):
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise BenchError(f"cannot read {path}: {error.strerror}")
    try:
        return parse_figures(text, names)
    except BenchError as error:
        raise BenchError(f"{path}: {error}")


def run_model(simulation, parameters, log, vddh=None):
    """The model's wake-up at the file's own point, or at another VDDH."""
    point = read_parameters(parameters)
    if vddh is None:
        vddh = point["vddh_ref"]
    command = ["vvp", "-n", str(simulation), f"+params={parameters}",
               f"+vddh={vddh:g}", f"+vddl={point['vddl_ref']:g}",
               f"+temp={point['temp_ref']:g}"]
    result = subprocess.run(command, capture_output=True, text=True, check=False, timeout=600)
    Path(log).write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise BenchError(f"model wake-up exited with {result.returncode}, see {log}")
    return read_log(log, MODEL_FIGURES)


def summary(rows, model_runs, wakeup_runs):
    lines = [
        "Model against transistors: enable to ready, and vref when ready rises",
        f"Transistors: signoff sim wakeup, {wakeup_runs}",
        f"Model: parameters and ring from signoff sim model, {model_runs},",
        "       wake-up of model/wakeup_tb.sv in Icarus at each file's own corner,",
        "       and with the typical file at VDDH " + " and ".join(f"{v:g}" for v in VDDH_POINTS)
        + " V (ring against the wakeup bench's clock)",
        "",
        f"{'point':<10}{'t_ready model':>15}{'transistors':>13}{'difference':>12}"
        f"{'vref model':>12}{'transistors':>13}{'f model':>10}{'f ring':>10}{'vco error':>11}",
        f"{'':<10}{'us':>15}{'us':>13}{'%':>12}{'V':>12}{'V':>13}{'kHz':>10}{'kHz':>10}{'%':>11}",
    ]
    for corner, model, ring, wakeup in rows:
        difference = (model["t_ready_us"] - wakeup["t_ready_us"]) / wakeup["t_ready_us"] * 100
        lines.append(
            f"{corner:<10}{model['t_ready_us']:>15.1f}{wakeup['t_ready_us']:>13.1f}"
            f"{difference:>+12.2f}{model['vref_ready_v']:>12.4f}{wakeup['vref_rdy']:>13.4f}"
            f"{model['f_ring_khz']:>10.2f}{ring['f_ring_khz']:>10.2f}{ring['vco_error_pct']:>11.2f}")
    return "\n".join(lines) + "\n"


def ring_against_clock(model, wakeup):
    """Ring figures of a point with no model bench run: the wakeup bench's clock after ready."""
    clock = wakeup["f_clk_khz"]
    if clock <= 0:
        raise BenchError("the wakeup run measured no clock after ready")
    return {"f_ring_khz": clock, "vco_error_pct": abs(model["f_ring_khz"] - clock) / clock * 100}


def signoff_runs(config, folder, bench, points):
    """One signoff sim of bench at each (label, corner, options), all at once, each on one core."""
    runs = []
    for label, corner, options in points:
        out = folder / bench / label
        command = (["signoff", "sim", str(config), bench, "--corner", corner, "--out", str(out),
                    "-j", "1"] + options)
        log = open(folder / f"{bench}_{label}.log", "w")
        runs.append((subprocess.Popen(command, stdout=log, stderr=subprocess.STDOUT), log))
    for process, log in runs:
        process.wait()
        log.close()


def run_folder(folder, bench, label, corner):
    """The one run folder of a bench at a point, whatever --at added to its name."""
    found = sorted((folder / bench / label / "spec" / bench).glob(f"{corner}*"))
    if len(found) != 1:
        raise BenchError(f"expected one {bench} run at {label}, found {len(found)}")
    return found[0]


def vddh_label(vddh):
    return f"tt_{vddh:g}V".replace(".", "v")


def main():
    parser = argparse.ArgumentParser(description="Model wake-up against the wakeup bench")
    parser.add_argument("config", type=Path, help="the signoff configuration")
    parser.add_argument("folder", type=Path, help="where the runs and summary.txt go")
    arguments = parser.parse_args()
    folder = arguments.folder
    folder.mkdir(parents=True, exist_ok=True)

    try:
        # ---- transistor runs
        # The wakeup bench gets the model bench's own VDDL, so that the slow
        # corner runs once and not also at its VDDL crossing.
        signoff_runs(arguments.config, folder, "model",
                     [(corner, corner, []) for corner in CORNERS])
        vddl = {corner: read_parameters(run_folder(folder, "model", corner, corner)
                                        / "model_params.txt")["vddl_ref"]
                for corner in CORNERS}
        points = [(corner, corner, ["--at", f"vddl={vddl[corner]:g}"]) for corner in CORNERS]
        points += [(vddh_label(vddh), "tt", ["--at", f"vdd={vddh:g}", "--at", f"vddl={vddl['tt']:g}"])
                   for vddh in VDDH_POINTS]
        signoff_runs(arguments.config, folder, "wakeup", points)

        # ---- model wake-up at each corner
        simulation = folder / "wakeup_tb.vvp"
        sources = [str(ROOT / source) for source in MODEL_SOURCES]
        result = subprocess.run(["iverilog", "-g2012", "-o", str(simulation)] + sources,
                                capture_output=True, text=True, check=False)
        if result.returncode != 0:
            raise BenchError(f"iverilog failed: {result.stderr.strip()}")

        rows = []
        for corner in CORNERS:
            model_run = run_folder(folder, "model", corner, corner)
            wakeup_run = run_folder(folder, "wakeup", corner, corner)
            model = run_model(simulation, model_run / "model_params.txt",
                              folder / f"model_wakeup_{corner}.log")
            ring = read_log(model_run / "command.log", RING_FIGURES)
            wakeup = read_log(wakeup_run / "run.log", WAKEUP_FIGURES)
            rows.append((corner, model, ring, wakeup))

        # ---- typical parameters at other VDDH
        typical = run_folder(folder, "model", "tt", "tt") / "model_params.txt"
        for vddh in VDDH_POINTS:
            label = vddh_label(vddh)
            wakeup_run = run_folder(folder, "wakeup", label, "tt")
            model = run_model(simulation, typical, folder / f"model_wakeup_{label}.log", vddh)
            wakeup = read_log(wakeup_run / "run.log", WAKEUP_FIGURES + WAKEUP_CLOCK)
            rows.append((label, model, ring_against_clock(model, wakeup), wakeup))
    except (BenchError, OSError, subprocess.TimeoutExpired) as error:
        print(f"model check: {error}", file=sys.stderr)
        return 1

    text = summary(rows, folder / "model", folder / "wakeup")
    (folder / "summary.txt").write_text(text)
    print(text, end="")
    return 0


if __name__ == "__main__":
    sys.exit(main())
