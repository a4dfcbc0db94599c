#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# model_bench.py      Model parameters from blocks, model against ring
# ----------------------------------------------------------------------------

import math
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]

# ---- bench timing ---------------------------------------------------------------
# en rises at 10 us and falls at T_OFF. The stage chain is clocked at 80 kHz,
# the centre of the ring, and its delays are averaged over the edges of the
# last WINDOW before en falls, where the core has settled at every corner.
# The chain idles until T_CLOCK, some periods ahead of the window, because its
# edges cost most of the run's time steps and none before the window is read.

T_EN     = 10e-6
T_OFF    = 380e-6
T_END    = 392e-6
WINDOW   = 90e-6
T_CLOCK  = 257.5e-6
AVERAGE  = 20e-6
PERIOD   = 12.5e-6
SPREAD   = 0.02

TEMPS    = (0.0, 35.0, 70.0)
VDDHS    = (1.6, 3.3)
T_POINT  = 300e-6

# Both core decks load refcore with the ring's bias, as in the macro.
CORE_WITH_BIAS = """* ---- core with the ring's bias as its load ----------------------------------
xen_ctrl en core_ok pg vddl vddh 0 en_h pd_h run_h en_ctrl
xrefcore vddh 0 en_h pd_h vref ibias_core core_ok pg refcore
xls_down run_h vddl 0 run_l ls_down
vis      ibias_core ibias 0
xbias    ibias run_l vddl 0 pbias run_b vco_bias
xcvref   vref 0 cap_cmim w=18.26u l=18.26u
"""

MODEL_SOURCES = ("model/wakeup_tb.sv", "model/trickle_refclock.sv", "rtl/sequencer.sv")
RING_DECK     = "benches/vco.sp"

PARAMETERS = (
    ("vddh_ref",     "V"),
    ("vddl_ref",     "V"),
    ("temp_ref",     "C"),
    ("i_s",          "A"),
    ("i_s_per_i_p",  "1"),
    ("i_temp_exp",   "1"),
    ("i_line",       "1/V"),
    ("vref_final",   "V"),
    ("vref_tc1",     "V/K"),
    ("vref_tc2",     "V/K2"),
    ("vref_line",    "V/V"),
    ("t_core_ok",    "s"),
    ("t_ok_low",     "1/V"),
    ("t_ok_high",    "1/V"),
    ("vref_delay",   "s"),
    ("vref_tau",     "s"),
    ("pd_delay",     "s"),
    ("pd_tau",       "s"),
    ("t_rise",       "s"),
    ("t_fall",       "s"),
    ("t_rise_first", "s"),
    ("t_fall_first", "s"),
    ("vddl_present", "V"),
)


class BenchError(Exception):
    pass


# ---- numbers and figures --------------------------------------------------------

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
SI_SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3,
            "k": 1e3, "meg": 1e6, "g": 1e9, "t": 1e12}


def parse_si(text):
    """A SPICE number such as 4u, 0.5U, 20 or 1e-6."""
    match = re.fullmatch(r"(" + NUMBER + r")(meg|[fpnumkgt])?[a-z]*", text.strip().lower())
    if not match:
        raise BenchError(f"not a SPICE number: {text!r}")
    return float(match.group(1)) * SI_SCALE.get(match.group(2), 1.0)


def parse_figures(text, names):
    """Values printed as 'name = number'. Every name must appear with a finite number."""
    figures = {}
    for name in names:
        found = re.findall(r"^\s*" + re.escape(name) + r"\s*=\s*(\S+)", text, re.MULTILINE)
        if not found:
            raise BenchError(f"{name} was not printed")
        token = found[-1]
        if not re.fullmatch(NUMBER, token):
            raise BenchError(f"{name} is not a number: {token!r}")
        value = float(token)
        if not math.isfinite(value):
            raise BenchError(f"{name} is not finite: {token!r}")
        figures[name] = value
    return figures


# ---- waveforms ------------------------------------------------------------------

def read_table(path):
    """Columns of an ngspice wrdata file written with wr_singlescale and wr_vecnames."""
    try:
        lines = Path(path).read_text().splitlines()
    except OSError as error:
        raise BenchError(f"cannot read {path}: {error.strerror}")
    lines = [line for line in lines if line.strip()]
    if len(lines) < 3:
        raise BenchError(f"{path} holds no waveform")

    names = lines[0].split()
    columns = {name: [] for name in names}
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if len(fields) != len(names):
            raise BenchError(f"{path}:{number}: {len(fields)} fields, expected {len(names)}")
        try:
            values = [float(field) for field in fields]
        except ValueError:
            raise BenchError(f"{path}:{number}: not a number in {line.strip()!r}")
        if not all(math.isfinite(value) for value in values):
            raise BenchError(f"{path}:{number}: value not finite")
        for name, value in zip(names, values):
            columns[name].append(value)

    times = columns[names[0]]
    if any(later < earlier for earlier, later in zip(times, times[1:])):
        raise BenchError(f"{path}: time runs backwards")
    return columns


def crossings(times, values, level, rising):
    """Times at which values cross level upwards (rising) or downwards, interpolated."""
    found = []
    for k in range(1, len(times)):
        before, after = values[k - 1], values[k]
        if (rising and before < level <= after) or (not rising and before > level >= after):
            share = (level - before) / (after - before)
            found.append(times[k - 1] + share * (times[k] - times[k - 1]))
    return found


def first_after(edges, time):
    for edge in edges:
        if edge > time:
            return edge
    return None


def average(times, values, start, stop):
    """Time average of a waveform between start and stop (trapezoids)."""
    area = 0.0
    span = 0.0
    for k in range(1, len(times)):
        left, right = max(times[k - 1], start), min(times[k], stop)
        if right <= left:
            continue
        width = times[k] - times[k - 1]
        at_left = values[k - 1] + (values[k] - values[k - 1]) * (left - times[k - 1]) / width
        at_right = values[k - 1] + (values[k] - values[k - 1]) * (right - times[k - 1]) / width
        area += (at_left + at_right) / 2 * (right - left)
        span += right - left
    if span < 0.99 * (stop - start):
        raise BenchError(f"waveform does not cover {start:g} to {stop:g} s")
    return area / span


def stage_delays(times, v_in, v_out, level, start, stop):
    """Mean delays (output rising, output falling) of a stage, input to output at level.

    Every input edge between start and stop must be answered by an output edge
    of the other sense before the next input edge, and the delays of each kind
    must agree within SPREAD.
    """
    in_rise = crossings(times, v_in, level, True)
    in_fall = crossings(times, v_in, level, False)
    out_rise = crossings(times, v_out, level, True)
    out_fall = crossings(times, v_out, level, False)
    inputs = sorted(in_rise + in_fall)

    delays = {True: [], False: []}
    for edge in inputs:
        if not start <= edge <= stop:
            continue
        output_rises = edge in in_fall
        answer = first_after(out_rise if output_rises else out_fall, edge)
        following = first_after(inputs, edge)
        if answer is None or (following is not None and answer > following):
            raise BenchError(f"stage output did not follow its input edge at {edge * 1e6:.3f} us")
        delays[output_rises].append(answer - edge)

    means = []
    for output_rises in (True, False):
        values = delays[output_rises]
        if len(values) < 3:
            raise BenchError(f"only {len(values)} {'rising' if output_rises else 'falling'}"
                             " output edges in the window")
        mean = sum(values) / len(values)
        if (max(values) - min(values)) / mean > SPREAD:
            raise BenchError(f"stage delays spread {min(values):.4g} to {max(values):.4g} s,"
                             " the stage has not settled")
        means.append(mean)
    return tuple(means)


def last_outside(times, values, final, band, start, stop):
    """Last time in [start, stop] at which values lie outside final * (1 +- band)."""
    last = None
    for time, value in zip(times, values):
        if start <= time <= stop and abs(value - final) > band * abs(final):
            last = time
    if last is None:
        raise BenchError("waveform never left its band, so its settling can't be timed")
    return last


# ---- model equations ---------------------------------------------------------------

def fit_rise(t_half, t_settled):
    """Delay and time constant of v = V (1 - exp(-(t - d) / tau)) from its 50 % and 99 % times."""
    tau = (t_settled - t_half) / (math.log(100.0) - math.log(2.0))
    if tau <= 0:
        raise BenchError("vref settled before it reached half its value")
    return max(t_half - tau * math.log(2.0), 0.0), tau


def fit_fall(t_leave, t_low):
    """Delay and time constant of v = V exp(-(t - d) / tau) from its 99 % and 1/e times."""
    tau = (t_low - t_leave) / (1.0 - math.log(1.0 / 0.99))
    if tau <= 0:
        raise BenchError("vref fell to 1/e before it left its 1 % band")
    return max(t_low - tau, 0.0), tau


def temperature_exponent(temp_low, current_low, temp_high, current_high):
    """Exponent m of I proportional to T^m (absolute temperature) through two points."""
    if current_low <= 0 or current_high <= 0:
        raise BenchError("core current not positive at a temperature point")
    return (math.log(current_high / current_low)
            / math.log((temp_high + 273.15) / (temp_low + 273.15)))


def quadratic_about(points, centre):
    """Linear and square coefficients about centre of the parabola through three points."""
    (x0, y0), (x1, y1), (x2, y2) = points
    if len({x0, x1, x2}) != 3:
        raise BenchError("three distinct temperatures are needed")
    square = ((y2 - y0) / (x2 - x0) - (y1 - y0) / (x1 - x0)) / (x2 - x1)
    linear = (y1 - y0) / (x1 - x0) - square * (x0 + x1)
    return linear + 2 * square * centre, square


def ring_frequency(t_rise, t_fall, t_rise_first, t_fall_first, stages=5):
    """Frequency of the ring whose first stage also drives the squarer."""
    period = (stages - 1) * (t_rise + t_fall) + t_rise_first + t_fall_first
    if period <= 0:
        raise BenchError("ring period not positive")
    return 1.0 / period


def error_pct(f_model, f_ring):
    if f_ring <= 0:
        raise BenchError("transistor ring frequency not positive")
    return abs(f_model - f_ring) / f_ring * 100.0


# ---- netlists -----------------------------------------------------------------

def spice_lines(text):
    """Logical lines of a SPICE text, continuations joined and comments dropped."""
    lines = []
    for raw in text.splitlines():
        stripped = raw.strip()
        if not stripped or stripped.startswith("*"):
            continue
        if stripped.startswith("+") and lines:
            lines[-1] += " " + stripped[1:]
        else:
            lines.append(stripped)
    return lines


def subckt_names(text):
    return {line.split()[1].lower() for line in spice_lines(text)
            if line.lower().startswith(".subckt") and len(line.split()) > 1}


def mirror_ratio(text):
    """I_S over I_P from the W/L of the PMOS on pg that feed ibias and the core's nb."""
    sums = {"ibias": 0.0, "nb": 0.0}
    for line in spice_lines(text):
        fields = line.split()
        if len(fields) < 6 or not fields[0].lower().startswith("x"):
            continue
        if fields[5].lower() != "sg13_hv_pmos" or fields[2].lower() != "pg":
            continue
        ends = {fields[1].lower(), fields[3].lower()}
        if "vddh" not in ends:
            continue
        other = (ends - {"vddh"}).pop() if len(ends) == 2 else None
        if other not in sums:
            continue
        sizes = dict(field.lower().split("=", 1) for field in fields[6:] if "=" in field)
        if "w" not in sizes or "l" not in sizes:
            raise BenchError(f"no w or l on {fields[0]}")
        sums[other] += parse_si(sizes["w"]) / parse_si(sizes["l"]) * parse_si(sizes.get("m", "1"))
    if sums["nb"] <= 0 or sums["ibias"] <= 0:
        raise BenchError("the core's PMOS into nb and ibias are not in the netlist")
    return sums["ibias"] / sums["nb"]


def inline_deck(deck_text, root, defined):
    """Body of a deck, its title dropped, $ROOT resolved, and each included file
    inlined without the subcircuits that the bench's netlist already holds."""
    body = []
    for line in deck_text.splitlines()[1:]:
        if line.strip().lower() == ".end":
            break
        if not line.strip().lower().startswith(".include"):
            body.append(line.replace("$ROOT", str(root)))
            continue
        path = Path(line.split(None, 1)[1].strip().strip("'\"").replace("$ROOT", str(root)))
        try:
            included = path.read_text().splitlines()
        except OSError as error:
            raise BenchError(f"cannot read {path}: {error.strerror}")
        skipping = False
        for inner in included:
            fields = inner.split()
            if fields and fields[0].lower() == ".subckt" and fields[1].lower() in defined:
                skipping = True
            if not skipping:
                body.append(inner)
            if skipping and fields and fields[0].lower() == ".ends":
                skipping = False
    return body


# ---- decks --------------------------------------------------------------------

def stage_deck(header, netlist):
    return f"""* model bench: core, run path and one loaded starved stage
.include {header}
.include {netlist}

* ---- supplies and enable ----------------------------------------------------
vh  vddh 0 pwl(0 0 1u {{vdd}})
vl  vddl 0 pwl(0 0 1u {{vddl}})
ven en_b 0 pwl(0 0 1u {{vdd}} {T_EN * 1e6:g}u {{vdd}} {T_EN * 1e6 + 0.02:g}u 0 {T_OFF * 1e6:g}u 0 {T_OFF * 1e6 + 0.02:g}u {{vdd}})
xen_p en en_b vddh vddh sg13_hv_pmos w=4u l=0.5u ng=1
xen_n en en_b 0    0    sg13_hv_nmos w=2u l=0.6u ng=1

* ---- core and run path ------------------------------------------------------
xen_ctrl en core_ok pg vddl vddh 0 en_h pd_h run_h en_ctrl
xrefcore vddh 0 en_h pd_h vref ibias_core core_ok pg refcore
xls_down run_h vddl 0 run_l ls_down
vis      ibias_core ibias 0
xcvref   vref 0 cap_cmim w=18.26u l=18.26u
xw_ibias ibias 0 cparasitic c=6f
xw_run_l run_l 0 cparasitic c=4f

* ---- stage chain ------------------------------------------------------------
* The chain plays ring stages 4, 5, 1 and 2: the driver, the measured stage,
* the stage that also drives the squarer, and its load.
vpulse  pulse 0 pulse(0 {{vddl}} {T_CLOCK * 1e6:g}u 20n 20n {PERIOD / 2 * 1e6:g}u {PERIOD * 1e6:g}u)
xdrv_p  drive pulse vddl vddl sg13_hv_pmos w=4u l=0.5u ng=1
xdrv_n  drive pulse 0    0    sg13_hv_nmos w=2u l=0.6u ng=1
xbias   ibias run_l vddl 0 pbias run_b vco_bias
xstage4 drive n4 ibias pbias run_l run_b vddl  vddl 0 vco_stage
xstage5 n4    n5 ibias pbias run_l run_b vddl  vddl 0 vco_stage
xstage1 n5    n1 ibias pbias run_l run_b run_l vddl 0 vco_stage
xstage2 n1    n2 ibias pbias run_l run_b vddl  vddl 0 vco_stage
xsquare n1 ibias pbias run_l run_b vddl 0 clk_ring vco_squarer
xw_bias_ring  ibias 0 cparasitic c=5f
xw_pbias_ring pbias 0 cparasitic c=5f

* ---- clk_ring load, as in the vco deck --------------------------------------
xload_nor   clk_count 0 clk_ring vddl 0       sg13g2_nor2b_1
xload_and   clk_gated clk_ring 0 vddl 0       sg13g2_and2_1
xload_latch gate_open 0 clk_ring run_l vddl 0 sg13g2_dllrq_1
xw_clk      clk_ring 0 cparasitic c=4f

.control
save v(en) v(core_ok) v(vref) i(vis) v(n4) v(n5) v(n1)
tran 0.1u {T_END * 1e6:g}u
set wr_singlescale
set wr_vecnames
wrdata stage.dat v(en) v(core_ok) v(vref) i(vis) v(n4) v(n5) v(n1)
.endc

.end
"""


def vddh_tag(vddh):
    return f"vddh_{vddh:g}".replace(".", "v")


def vddh_points(vdd):
    """The VDDH points of the line fit, and the corner's own VDDH for core_ok's reference."""
    return sorted(set(VDDHS) | {round(vdd, 3)})


def points_deck(header, netlist, vdd):
    runs = []
    for vddh in vddh_points(vdd):
        runs.append(f"alterparam point_vdd = {vddh:g}\nreset\ntran 1u {T_POINT * 1e6:g}u\n"
                    + core_ok_measures(vddh_tag(vddh), vddh / 2)
                    + measures(vddh_tag(vddh)))
    runs.append(f"alterparam point_vdd = {vdd:g}\nalterparam point_vddl_start = 0\nreset\n"
                f"tran 1u {T_POINT * 1e6 + 200:g}u\n"
                "let vddl_at_run = -1\n"
                "meas tran vddl_at_run find v(vddl) when v(run_h)=$&half_h rise=1\n"
                "let vddl_present_v = vddl_at_run\nprint vddl_present_v\ndestroy all\n")
    return f"""* model bench: reference core at VDDH points and on a VDDL ramp
.include {header}
.include {netlist}

.param point_vdd = {{vdd}}
.param point_vddl_start = {{vddl}}
.csparam half_h = {{vdd / 2}}

* ---- supplies and enable ----------------------------------------------------
* VDDL is flat at its corner value except in the last run, where it starts at
* zero and ramps up once the core has settled, to find where run_h rises.
vh  vddh 0 pwl(0 0 1u {{point_vdd}})
vl  vddl 0 pwl(0 0 1u {{point_vddl_start}} {T_POINT * 1e6:g}u {{point_vddl_start}} {T_POINT * 1e6 + 200:g}u {{vddl}})
ven en_b 0 pwl(0 0 1u {{point_vdd}} 5u {{point_vdd}} 5.02u 0)
xen_p en en_b vddh vddh sg13_hv_pmos w=4u l=0.5u ng=1
xen_n en en_b 0    0    sg13_hv_nmos w=2u l=0.6u ng=1

{CORE_WITH_BIAS}
.control
save v(vref) i(vis) v(run_h) v(vddl) v(en) v(core_ok)
{"".join(runs)}.endc

.end
"""


def temperature_deck(header, netlist):
    """vref and I_S at each temperature point, one operating point each."""
    runs = []
    for point in TEMPS:
        tag = f"temp_{point:g}"
        runs.append(f"option temp = {point:g}\nop\n"
                    f"let vref_{tag} = v(vref)\nlet i_s_{tag} = i(vis)\n"
                    f"print vref_{tag} i_s_{tag}\ndestroy all\n")
    return f"""* model bench: reference core at the temperature points
.include {header}
.include {netlist}

* ---- supplies and enable ----------------------------------------------------
vh  vddh 0 {{vdd}}
vl  vddl 0 {{vddl}}
ven en_b 0 0
xen_p en en_b vddh vddh sg13_hv_pmos w=4u l=0.5u ng=1
xen_n en en_b 0    0    sg13_hv_nmos w=2u l=0.6u ng=1

{CORE_WITH_BIAS}
* ---- conducting state -------------------------------------------------------
* Each point is steered away from the zero-current state of the core, with
* en_ctrl and its Schmitt in the enabled state, without which the slow corner's
* 0 C point landed there. One that lands there all the same reads vref under
* 0.1 V, which stops the bench.
.nodeset v(pg)={{vdd-0.68}} v(xrefcore.vg)=1.06 v(xrefcore.nb)=0.55 v(vref)=0.98
.nodeset v(en_h)={{vdd}} v(pd_h)=0 v(xen_ctrl.sn)=0 v(xen_ctrl.nm)=0

.control
save v(vref) i(vis)
{"".join(runs)}.endc

.end
"""


def measures(tag):
    start, stop = (T_POINT - AVERAGE) * 1e6, T_POINT * 1e6
    return (f"let vref_{tag} = -1\nlet i_s_{tag} = -1\n"
            f"meas tran vref_{tag} avg v(vref) from={start:g}u to={stop:g}u\n"
            f"meas tran i_s_{tag} avg i(vis) from={start:g}u to={stop:g}u\n"
            f"print vref_{tag} i_s_{tag}\ndestroy all\n")


def core_ok_measures(tag, level):
    """en and core_ok crossing half of that run's VDDH, printed before the run is destroyed."""
    return (f"let t_en_{tag} = -1\nlet t_ok_{tag} = -1\n"
            f"meas tran t_en_{tag} when v(en)={level:g} rise=1\n"
            f"meas tran t_ok_{tag} when v(core_ok)={level:g} rise=1\n"
            f"print t_en_{tag} t_ok_{tag}\n")


def point_names(vdd):
    tags = [vddh_tag(vddh) for vddh in VDDHS] + [f"temp_{t:g}" for t in TEMPS]
    names = [f"{kind}_{tag}" for tag in tags for kind in ("vref", "i_s")] + ["vddl_present_v"]
    return names + [f"{kind}_{vddh_tag(vddh)}" for vddh in vddh_points(vdd) for kind in ("t_en", "t_ok")]


def core_ok_slopes(points, vdd, i_line):
    """t_ok_low and t_ok_high of the model from core_ok at each VDDH point.

    The model's core_ok time is t_core_ok / scale * (1 + t_ok_low * (vdd - V)) below
    vdd and (1 + t_ok_high * (V - vdd)) above, where scale holds the line term
    1 + i_line * (V - vdd). Each slope is fitted through its outermost point; a side
    with no point beyond the corner's VDDH gets 0.
    """
    delays = {}
    for vddh in vddh_points(vdd):
        t_en, t_ok = points[f"t_en_{vddh_tag(vddh)}"], points[f"t_ok_{vddh_tag(vddh)}"]
        if t_en <= 0 or t_ok <= t_en:
            raise BenchError(f"core_ok did not rise after en at VDDH {vddh:g} V")
        delays[vddh] = t_ok - t_en
    reference = delays[round(vdd, 3)]
    slopes = []
    for vddh in (min(delays), max(delays)):
        span = abs(vddh - vdd)
        if span < 1e-6:
            slopes.append(0.0)
            continue
        scale = 1.0 + i_line * (vddh - vdd)
        slopes.append((delays[vddh] / reference * scale - 1.0) / span)
    return tuple(slopes)


def ring_deck(header, netlist, root, defined):
    try:
        text = (root / RING_DECK).read_text()
    except OSError as error:
        raise BenchError(f"cannot read {RING_DECK}: {error.strerror}")
    body = inline_deck(text, root, defined)
    return "\n".join(["* model bench: transistor ring, from the vco deck",
                      f".include {header}", f".include {netlist}"] + body + [".end", ""])


# ---- measurement of the stage transient ----------------------------------------

def measure_stage(table, vdd, vddl):
    times = table["time"]
    en, core_ok, vref = table["v(en)"], table["v(core_ok)"], table["v(vref)"]

    t_en = first_after(crossings(times, en, vdd / 2, True), 0.0)
    t_off = first_after(crossings(times, en, vdd / 2, False), T_EN)
    if t_en is None or t_off is None:
        raise BenchError("en did not rise and fall")
    t_ok = first_after(crossings(times, core_ok, vdd / 2, True), t_en)
    if t_ok is None or t_ok > t_off:
        raise BenchError("core_ok never rose")

    final = average(times, vref, t_off - AVERAGE, t_off)
    if final <= 0.1:
        raise BenchError(f"vref settled at {final:.3f} V, the core did not start")
    t_half = first_after(crossings(times, vref, final / 2, True), t_en)
    if t_half is None:
        raise BenchError("vref never reached half its final value")
    t_settled = last_outside(times, vref, final, 0.01, t_en, t_off)
    if t_settled > t_off - AVERAGE:
        raise BenchError("vref had not settled when en fell")
    vref_delay, vref_tau = fit_rise(t_half - t_en, t_settled - t_en)

    t_leave = first_after(crossings(times, vref, 0.99 * final, False), t_off)
    t_low = first_after(crossings(times, vref, final / math.e, False), t_off)
    if t_leave is None or t_low is None:
        raise BenchError("vref was not pulled to VSS after en fell")
    pd_delay, pd_tau = fit_fall(t_leave - t_off, t_low - t_off)

    i_s = average(times, table["i(vis)"], t_off - AVERAGE, t_off)
    if i_s <= 0:
        raise BenchError("no current into the ring's bias")

    window = (t_off - WINDOW, t_off - PERIOD / 4)
    t_rise, t_fall = stage_delays(times, table["v(n4)"], table["v(n5)"], vddl / 2, *window)
    t_rise_first, t_fall_first = stage_delays(times, table["v(n5)"], table["v(n1)"], vddl / 2, *window)

    return {
        "t_core_ok": t_ok - t_en, "vref_final": final, "t_vref_settled": t_settled - t_en,
        "vref_delay": vref_delay, "vref_tau": vref_tau, "pd_delay": pd_delay, "pd_tau": pd_tau,
        "i_s": i_s, "t_rise": t_rise, "t_fall": t_fall,
        "t_rise_first": t_rise_first, "t_fall_first": t_fall_first,
    }


def model_parameters(stage, points, ratio, vdd, vddl, temp):
    for name, value in points.items():
        if name.startswith("vref_") and value < 0.1 or name.startswith("i_s_") and value <= 0:
            raise BenchError(f"{name} = {value:g}, the core did not run at that point")
    tag_low, tag_high = (vddh_tag(v) for v in VDDHS)
    i_line = ((points[f"i_s_{tag_high}"] - points[f"i_s_{tag_low}"])
              / (VDDHS[1] - VDDHS[0]) / stage["i_s"])
    vref_line = (points[f"vref_{tag_high}"] - points[f"vref_{tag_low}"]) / (VDDHS[1] - VDDHS[0])
    t_ok_low, t_ok_high = core_ok_slopes(points, vdd, i_line)
    i_temp_exp = temperature_exponent(TEMPS[0], points[f"i_s_temp_{TEMPS[0]:g}"],
                                      TEMPS[-1], points[f"i_s_temp_{TEMPS[-1]:g}"])
    vref_tc1, vref_tc2 = quadratic_about(
        [(t, points[f"vref_temp_{t:g}"]) for t in TEMPS], temp)
    if not 0.1 < points["vddl_present_v"] < vddl:
        raise BenchError(f"run_h rose at VDDL {points['vddl_present_v']:.3f} V")

    values = {
        "vddh_ref": vdd, "vddl_ref": vddl, "temp_ref": temp,
        "i_s": stage["i_s"], "i_s_per_i_p": ratio, "i_temp_exp": i_temp_exp, "i_line": i_line,
        "vref_final": stage["vref_final"], "vref_tc1": vref_tc1, "vref_tc2": vref_tc2,
        "vref_line": vref_line, "vddl_present": points["vddl_present_v"],
        "t_ok_low": t_ok_low, "t_ok_high": t_ok_high,
    }
    for name in ("t_core_ok", "vref_delay", "vref_tau", "pd_delay", "pd_tau",
                 "t_rise", "t_fall", "t_rise_first", "t_fall_first"):
        values[name] = stage[name]
    return values


def write_parameters(path, values, title):
    missing = [name for name, _ in PARAMETERS if name not in values]
    if missing:
        raise BenchError(f"parameters missing: {', '.join(missing)}")
    lines = [f"# {title}", "# name          value          unit"]
    for name, unit in PARAMETERS:
        lines.append(f"{name:<15} {values[name]:<14.6e} # {unit}")
    Path(path).write_text("\n".join(lines) + "\n")


# ---- runs ---------------------------------------------------------------------

def check_header(header_text, vdd, vddl, temp):
    """The header's supply, logic rail and temperature must be the corner's own."""
    found = {}
    for name, pattern in (("vdd", r"^\.param\s+vdd\s*=\s*(\S+)"),
                          ("vddl", r"^\.param\s+vddl\s*=\s*(\S+)"),
                          ("temp", r"^\.temp\s+(\S+)")):
        match = re.search(pattern, header_text, re.MULTILINE | re.IGNORECASE)
        if not match:
            raise BenchError(f"the header sets no {name}")
        found[name] = parse_si(match.group(1))
    for name, value in (("vdd", vdd), ("vddl", vddl), ("temp", temp)):
        if not math.isclose(found[name], value, rel_tol=1e-6, abs_tol=1e-9):
            raise BenchError(f"the header's {name} is {found[name]:g}, the corner's {value:g}")


def spice_init(header_text):
    """The run folder's .spiceinit: one thread and the kit's OSDI models."""
    match = re.search(r"^\.lib\s+(\S+)/libs\.tech/ngspice/models/", header_text, re.MULTILINE)
    if not match:
        raise BenchError("no kit model library in the header")
    osdi = Path(match.group(1)) / "libs.tech" / "ngspice" / "osdi"
    lines = ["set num_threads=1", "set ng_nomodcheck", "set numdgt=10"]
    for name in ("mosvar", "psp103", "psp103_nqs", "r3_cmc"):
        lines.append(f"osdi {osdi / (name + '.osdi')}")
    return "\n".join(lines) + "\n"


def run(command, folder, log, timeout):
    try:
        result = subprocess.run(command, cwd=folder, capture_output=True, text=True,
                                timeout=timeout, check=False)
    except FileNotFoundError:
        raise BenchError(f"{command[0]} is not installed")
    except subprocess.TimeoutExpired:
        raise BenchError(f"{' '.join(command)} ran out of time")
    text = result.stdout + result.stderr
    (Path(folder) / log).write_text(text)
    if result.returncode != 0:
        raise BenchError(f"{' '.join(command)} exited with {result.returncode}, see {log}")
    return text


def run_spice(folder, name, deck):
    (folder / f"{name}.sp").write_text(deck)
    text = run(["ngspice", "-b", f"{name}.sp"], folder, f"{name}.log", 3600)
    problems = [line for line in text.splitlines()
                if re.match(r"\s*(error|fatal)\b", line, re.IGNORECASE) or "aborted" in line]
    if problems:
        raise BenchError(f"ngspice {name}: {problems[0].strip()}")
    return text


def main():
    try:
        folder = Path(os.environ["SIGNOFF_DIR"])
        header = Path(os.environ["SIGNOFF_HEADER"])
        netlist = Path(os.environ["SIGNOFF_NETLIST"])
        vdd = float(os.environ["SIGNOFF_VDD"])
        vddl = float(os.environ["SIGNOFF_VDDL"])
        temp = float(os.environ["SIGNOFF_TEMP"])
        corner = os.environ.get("SIGNOFF_CORNER", "")
    except (KeyError, ValueError) as error:
        print(f"model bench: environment incomplete: {error}", file=sys.stderr)
        return 2

    try:
        header_text = header.read_text()
        netlist_text = netlist.read_text()
        check_header(header_text, vdd, vddl, temp)
        (folder / ".spiceinit").write_text(spice_init(header_text))

        # ---- block transient and point set
        run_spice(folder, "stage", stage_deck(header, netlist))
        stage = measure_stage(read_table(folder / "stage.dat"), vdd, vddl)
        points = parse_figures(run_spice(folder, "points", points_deck(header, netlist, vdd))
                               + run_spice(folder, "temperatures", temperature_deck(header, netlist)),
                               point_names(vdd))
        values = model_parameters(stage, points, mirror_ratio(netlist_text), vdd, vddl, temp)
        parameters = folder / "model_params.txt"
        write_parameters(parameters, values,
                         f"model bench at {corner}, VDDH {vdd:g} V, VDDL {vddl:g} V, {temp:g} C")

        # ---- model in Icarus
        sources = [str(ROOT / source) for source in MODEL_SOURCES]
        run(["iverilog", "-g2012", "-o", "wakeup_tb.vvp"] + sources, folder, "iverilog.log", 600)
        model = parse_figures(
            run(["vvp", "-n", "wakeup_tb.vvp", f"+params={parameters}", f"+vddh={vdd:g}",
                 f"+vddl={vddl:g}", f"+temp={temp:g}"], folder, "model.log", 600),
            ["f_ring_khz", "t_core_ok_us", "t_ready_us", "vref_error_at_ready_pct"])

        # ---- transistor ring
        ring = parse_figures(
            run_spice(folder, "ring", ring_deck(header, netlist, ROOT, subckt_names(netlist_text))),
            ["f_khz"])
        if ring["f_khz"] <= 0:
            raise BenchError("the transistor ring gave no frequency")
    except BenchError as error:
        print(f"model bench: {error}", file=sys.stderr)
        return 1

    f_formula = ring_frequency(stage["t_rise"], stage["t_fall"],
                               stage["t_rise_first"], stage["t_fall_first"]) / 1e3
    figures = [
        ("vco_error_pct",       error_pct(model["f_ring_khz"], ring["f_khz"])),
        ("f_model_khz",         model["f_ring_khz"]),
        ("f_ring_khz",          ring["f_khz"]),
        ("f_stage_formula_khz", f_formula),
        ("t_rise_ns",           stage["t_rise"] * 1e9),
        ("t_fall_ns",           stage["t_fall"] * 1e9),
        ("t_rise_first_ns",     stage["t_rise_first"] * 1e9),
        ("t_fall_first_ns",     stage["t_fall_first"] * 1e9),
        ("i_s_na",              stage["i_s"] * 1e9),
        ("t_core_ok_us",        stage["t_core_ok"] * 1e6),
        ("t_vref_settled_us",   stage["t_vref_settled"] * 1e6),
        ("vref_final_v",        stage["vref_final"]),
        ("model_t_ready_us",    model["t_ready_us"]),
    ]
    for name, value in figures:
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
