# ----------------------------------------------------------------------------
# test_model_bench.py   Tests of the model bench and the model
# ----------------------------------------------------------------------------

import math
import re
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "scripts"))

import model_bench as bench  # noqa: E402
import model_check  # noqa: E402


def square_wave(edges, low=0.0, high=1.2, edge=0.1e-6, stop=None):
    """Piecewise-linear wave that crosses mid-swing at each (time, rising) edge."""
    level = high if not edges[0][1] else low
    times, values = [0.0], [level]
    for time, rising in edges:
        times += [time - edge / 2, time + edge / 2]
        values += [level, high if rising else low]
        level = values[-1]
    times.append(stop if stop is not None else edges[-1][0] + 5e-6)
    values.append(level)
    return times, values


def stage_pair(t_rise, t_fall, period=10e-6, count=8):
    """An input square wave and the inverted output, rising t_rise after an input
    fall and falling t_fall after an input rise, sampled on one time base."""
    input_edges = [(period / 2 * (k + 1), k % 2 == 0) for k in range(count)]
    output_edges = [(time + (t_fall if rising else t_rise), not rising)
                    for time, rising in input_edges]
    stop = input_edges[-1][0] + period
    t_in, v_in = square_wave(input_edges, stop=stop)
    t_out, v_out = square_wave(output_edges, stop=stop)
    times = sorted(set(t_in) | set(t_out))
    return times, resample(t_in, v_in, times), resample(t_out, v_out, times)


def resample(times, values, grid):
    out = []
    for point in grid:
        for k in range(1, len(times)):
            if times[k - 1] <= point <= times[k]:
                width = times[k] - times[k - 1]
                share = 0.0 if width == 0 else (point - times[k - 1]) / width
                out.append(values[k - 1] + share * (values[k] - values[k - 1]))
                break
    return out


# ---- stage delays -------------------------------------------------------------

def test_crossings_of_a_ramp():
    times, values = [0.0, 1.0, 2.0], [0.0, 1.0, 0.0]
    assert bench.crossings(times, values, 0.25, True) == pytest.approx([0.25])
    assert bench.crossings(times, values, 0.25, False) == pytest.approx([1.75])


def test_stage_delays_known_and_not_swapped():
    times, v_in, v_out = stage_pair(1e-6, 2e-6)
    t_rise, t_fall = bench.stage_delays(times, v_in, v_out, 0.6, 0.0, 1.0)
    assert t_rise == pytest.approx(1e-6, rel=1e-9)
    assert t_fall == pytest.approx(2e-6, rel=1e-9)

    times, v_in, v_out = stage_pair(2e-6, 1e-6)
    assert bench.stage_delays(times, v_in, v_out, 0.6, 0.0, 1.0) == pytest.approx((2e-6, 1e-6))


def test_stage_that_misses_an_edge_fails():
    times, v_in, v_out = stage_pair(1e-6, 2e-6)
    stuck = [value if time < 20e-6 else 1.2 for time, value in zip(times, v_out)]
    with pytest.raises(bench.BenchError, match="did not follow"):
        bench.stage_delays(times, v_in, stuck, 0.6, 0.0, 1.0)


def test_stage_still_drifting_fails():
    times, v_in, v_out = stage_pair(1e-6, 2e-6)
    late = [time + (0.1e-6 if time > 25e-6 else 0.0) for time in times]
    with pytest.raises(bench.BenchError, match="not settled"):
        bench.stage_delays(times, v_in, resample(late, v_out, times), 0.6, 0.0, 1.0)


def test_window_without_edges_fails():
    times, v_in, v_out = stage_pair(1e-6, 2e-6)
    with pytest.raises(bench.BenchError, match="output edges"):
        bench.stage_delays(times, v_in, v_out, 0.6, 0.0, 4e-6)


# ---- ring and error arithmetic --------------------------------------------------

def test_ring_frequency_of_five_stages():
    assert bench.ring_frequency(1e-6, 2e-6, 1e-6, 2e-6) == pytest.approx(1 / 15e-6)
    assert bench.ring_frequency(1e-6, 2e-6, 2e-6, 3e-6) == pytest.approx(1 / 17e-6)


def test_error_is_taken_against_the_ring():
    assert bench.error_pct(103.0, 100.0) == pytest.approx(3.0)
    assert bench.error_pct(100.0, 103.0) == pytest.approx(3.0 / 1.03)
    assert bench.error_pct(97.0, 100.0) == pytest.approx(3.0)
    with pytest.raises(bench.BenchError):
        bench.error_pct(100.0, 0.0)


# ---- reference and current fits -------------------------------------------------

def test_rise_fit_recovers_an_exponential():
    delay, tau = 10e-6, 8e-6
    t_half = delay + tau * math.log(2)
    t_settled = delay + tau * math.log(100)
    assert bench.fit_rise(t_half, t_settled) == pytest.approx((delay, tau))


def test_fall_fit_recovers_an_exponential():
    delay, tau = 0.1e-6, 0.05e-6
    t_leave = delay + tau * math.log(1 / 0.99)
    assert bench.fit_fall(t_leave, delay + tau) == pytest.approx((delay, tau))
    with pytest.raises(bench.BenchError):
        bench.fit_fall(delay + tau, t_leave)


def test_settling_is_the_last_exit_from_the_band():
    times = [k * 1e-6 for k in range(200)]
    values = [1.0 - math.exp(-time / 10e-6) for time in times]
    last = bench.last_outside(times, values, 1.0, 0.01, 0.0, 1.0)
    assert last == pytest.approx(10e-6 * math.log(100), abs=1e-6)


def test_temperature_exponent_and_parabola():
    current = [(temp, 1e-8 * ((temp + 273.15) / 273.15) ** 1.5) for temp in (0.0, 70.0)]
    assert bench.temperature_exponent(*current[0], *current[1]) == pytest.approx(1.5)

    def parabola(temp):
        return 1.0 + 2e-4 * (temp - 27) + 3e-6 * (temp - 27) ** 2

    points = [(temp, parabola(temp)) for temp in (0.0, 35.0, 70.0)]
    assert bench.quadratic_about(points, 27.0) == pytest.approx((2e-4, 3e-6))
    assert bench.quadratic_about(points, 0.0) == pytest.approx((2e-4 - 2 * 3e-6 * 27, 3e-6))


# ---- printed figures and files ------------------------------------------------------

def test_figures_are_read_by_name():
    text = "f_khz               =  7.9e+01 from= 1\nf_khz = 7.965e+01\nt_core_ok_us = 99.6\n"
    assert bench.parse_figures(text, ["f_khz", "t_core_ok_us"]) == {
        "f_khz": 79.65, "t_core_ok_us": 99.6}


@pytest.mark.parametrize("text", ["t_core_ok_us = 1\n", "f_khz = nan\n", "f_khz = 1.2.3\n",
                                  "f_khz = abc\n", "f_khz =\n"])
def test_missing_or_garbled_figure_fails(text):
    with pytest.raises(bench.BenchError):
        bench.parse_figures(text, ["f_khz"])


def test_waveform_table():
    table = bench.read_table(CASES / "model_wave.dat")
    assert table["time"] == [0.0, 1e-6, 2e-6]
    assert table["v(out)"] == [1.2, 0.0, 1.2]


@pytest.mark.parametrize("name", ["model_wave_garbled.dat", "no_such_file.dat"])
def test_garbled_or_missing_table_fails(name):
    with pytest.raises(bench.BenchError):
        bench.read_table(CASES / name)


def test_mirror_ratio_from_the_core_netlist():
    text = (CASES / "model_core.spice").read_text()
    assert bench.mirror_ratio(text) == pytest.approx(0.75)
    without = "\n".join(line for line in text.splitlines() if "ibias" not in line
                        and "w=6u" not in line)
    with pytest.raises(bench.BenchError):
        bench.mirror_ratio(without)


def test_header_must_match_the_corner():
    header = ".lib models.lib mos_ss\n.temp 0\n.param vdd=1.6\n.param vddl=1.08\n"
    bench.check_header(header, 1.6, 1.08, 0.0)
    with pytest.raises(bench.BenchError, match="vddl"):
        bench.check_header(header, 1.6, 1.32, 0.0)
    with pytest.raises(bench.BenchError, match="temp"):
        bench.check_header(header.replace(".temp 0\n", ""), 1.6, 1.08, 0.0)


def test_spice_numbers():
    assert bench.parse_si("4u") == pytest.approx(4e-6)
    assert bench.parse_si("2MEG") == pytest.approx(2e6)
    assert bench.parse_si("20") == 20.0
    with pytest.raises(bench.BenchError):
        bench.parse_si("u4")


def test_included_cells_already_in_the_netlist_are_dropped(tmp_path):
    (tmp_path / "top.spice").write_text(
        ".subckt leaf a b\nr1 a b 1k\n.ends leaf\n.subckt top a b\nxl a b leaf\n.ends top\n")
    deck = "* title\n.include $ROOT/top.spice\nxdut 1 0 top\n.control\nrun\n.endc\n.end\n"
    body = bench.inline_deck(deck, tmp_path, {"leaf"})
    assert ".subckt leaf a b" not in body
    assert ".subckt top a b" in body and "xdut 1 0 top" in body
    assert body[-2:] == ["run", ".endc"]


# ---- the model in Icarus ------------------------------------------------------------

@pytest.fixture(scope="module")
def model(tmp_path_factory):
    folder = tmp_path_factory.mktemp("model")
    sources = [str(ROOT / source) for source in bench.MODEL_SOURCES]
    subprocess.run(["iverilog", "-g2012", "-o", str(folder / "tb.vvp")] + sources,
                   check=True, capture_output=True, text=True)
    return folder / "tb.vvp"


def run_model(model, params, *options, vddh=2.0):
    return subprocess.run(["vvp", "-n", str(model), f"+params={params}", f"+vddh={vddh}",
                           "+vddl=1.2", *options],
                          capture_output=True, text=True, check=False, timeout=120)


def rtl_count():
    match = re.search(r"parameter\s+int\s+COUNT\s*=\s*(\d+)", (ROOT / "rtl/sequencer.sv").read_text())
    assert match, "COUNT not found in the sequencer RTL"
    return int(match.group(1))


def test_model_ring_and_wakeup(model):
    result = run_model(model, CASES / "model_params.txt")
    assert result.returncode == 0, result.stdout + result.stderr
    figures = bench.parse_figures(result.stdout, ["f_ring_khz", "t_core_ok_us", "t_ready_us",
                                                  "vref_error_at_ready_pct", "clk_before_ready"])
    period_us = 4 * (1.0 + 2.0) + 1.5 + 2.5
    assert figures["f_ring_khz"] == pytest.approx(1e3 / period_us, rel=1e-4)
    assert figures["t_core_ok_us"] == pytest.approx(50.0, abs=0.02)
    assert figures["t_ready_us"] == pytest.approx(50.0 + 2.5 + (rtl_count() + 1) * period_us,
                                                  abs=0.05)
    assert abs(figures["vref_error_at_ready_pct"]) < 0.01
    assert figures["clk_before_ready"] == 0


def test_model_ring_follows_the_current(model):
    result = run_model(model, CASES / "model_params.txt", "+temp=70")
    assert result.returncode == 0, result.stdout + result.stderr
    scale = (70 + 273.15) / (27 + 273.15)
    figures = bench.parse_figures(result.stdout, ["f_ring_khz", "t_core_ok_us"])
    assert figures["f_ring_khz"] == pytest.approx(1e3 / 16.0 * scale, rel=1e-4)
    assert figures["t_core_ok_us"] == pytest.approx(50.0 / scale, abs=0.02)


# model_params.txt: t_core_ok 50 us, t_ok_low 0.5/V, t_ok_high 0.1/V, i_line 0, so
# core_ok comes at 50 * (1 + 0.5 * 0.4) = 60 us at 1.6 V and 50 * (1 + 0.1 * 1.3)
# = 56.5 us at 3.3 V. A swapped pair of slopes gives 52 and 69.5 us.
@pytest.mark.parametrize("vddh, t_ok_us", [(1.6, 60.0), (3.3, 56.5), (2.0, 50.0)])
def test_model_core_ok_follows_vddh_on_each_side(model, vddh, t_ok_us):
    result = run_model(model, CASES / "model_params.txt", vddh=vddh)
    assert result.returncode == 0, result.stdout + result.stderr
    figures = bench.parse_figures(result.stdout, ["t_core_ok_us"])
    assert figures["t_core_ok_us"] == pytest.approx(t_ok_us, abs=0.05)


@pytest.mark.parametrize("name", ["model_params_garbled.txt", "model_params_missing.txt",
                                  "no_such_file.txt"])
def test_model_stops_on_bad_parameters(model, name):
    result = run_model(model, CASES / name)
    assert result.returncode != 0
    assert "FATAL" in result.stdout + result.stderr
    assert "f_ring_khz" not in result.stdout


# ---- model check summary ------------------------------------------------------------


def test_reference_point_of_a_parameter_file():
    assert model_check.read_parameters(CASES / "model_params.txt") == {
        "vddh_ref": 2.0, "vddl_ref": 1.2, "temp_ref": 27.0}


def test_parameter_file_without_reference_point_fails(tmp_path):
    path = tmp_path / "params.txt"
    path.write_text("vddh_ref 2.0\nvddl_ref 1.2x\ntemp_ref 27\n")
    with pytest.raises(bench.BenchError):
        model_check.read_parameters(path)
    path.write_text("vddh_ref 2.0\nvddl_ref 1.2\n")
    with pytest.raises(bench.BenchError):
        model_check.read_parameters(path)


def test_summary_row_compares_with_the_transistors():
    model = {"t_ready_us": 110.0, "vref_ready_v": 0.97, "vref_error_at_ready_pct": 0.0,
             "f_ring_khz": 80.0}
    ring = {"vco_error_pct": 0.5, "f_ring_khz": 79.6}
    wakeup = {"t_ready_us": 100.0, "vref_rdy": 0.98, "vref_error_at_ready_pct": 0.01}
    row = model_check.summary([("slow", model, ring, wakeup)], "m", "w").splitlines()[-1].split()
    assert row == ["slow", "110.0", "100.0", "+10.00", "0.9700", "0.9800", "80.00", "79.60", "0.50"]


def test_ring_at_another_vddh_is_judged_against_the_clock():
    ring = model_check.ring_against_clock({"f_ring_khz": 84.0}, {"f_clk_khz": 80.0})
    assert ring["f_ring_khz"] == 80.0
    assert ring["vco_error_pct"] == pytest.approx(5.0)
    ring = model_check.ring_against_clock({"f_ring_khz": 76.0}, {"f_clk_khz": 80.0})
    assert ring["vco_error_pct"] == pytest.approx(5.0)


def test_ring_without_a_clock_after_ready_fails():
    with pytest.raises(bench.BenchError):
        model_check.ring_against_clock({"f_ring_khz": 80.0}, {"f_clk_khz": 0.0})


def test_vddh_points_get_their_own_run_folders():
    assert model_check.vddh_label(1.6) == "tt_1v6V"
    assert model_check.vddh_label(3.3) == "tt_3v3V"


# ---- core_ok against VDDH ------------------------------------------------------------

def core_ok_points(delays):
    """en at 5 us and core_ok the given delay later, at each VDDH point."""
    points = {}
    for vddh, delay in delays.items():
        points[f"t_en_{bench.vddh_tag(vddh)}"] = 5e-6
        points[f"t_ok_{bench.vddh_tag(vddh)}"] = 5e-6 + delay
    return points


def test_core_ok_slopes_on_each_side():
    points = core_ok_points({1.6: 100e-6, 2.0: 80e-6, 3.3: 90e-6})
    low, high = bench.core_ok_slopes(points, 2.0, 0.05)
    assert low == pytest.approx((100 / 80 * (1 - 0.05 * 0.4) - 1) / 0.4)
    assert high == pytest.approx((90 / 80 * (1 + 0.05 * 1.3) - 1) / 1.3)
    points = core_ok_points({1.6: 90e-6, 2.0: 80e-6, 3.3: 100e-6})
    low, high = bench.core_ok_slopes(points, 2.0, 0.0)
    assert (low, high) == pytest.approx((0.3125, 0.25 / 1.3))


def test_core_ok_slope_without_a_point_beyond_is_zero():
    points = core_ok_points({1.6: 100e-6, 3.3: 80e-6})
    low, high = bench.core_ok_slopes(points, 1.6, 0.0)
    assert low == 0.0
    assert high == pytest.approx((0.8 - 1) / 1.7)
    assert bench.vddh_points(1.6) == [1.6, 3.3]
    assert bench.vddh_points(2.0) == [1.6, 2.0, 3.3]


def test_core_ok_that_never_rose_fails():
    points = core_ok_points({1.6: 100e-6, 2.0: 80e-6, 3.3: 80e-6})
    points["t_ok_vddh_1v6"] = -1
    with pytest.raises(bench.BenchError):
        bench.core_ok_slopes(points, 2.0, 0.0)


def test_points_deck_measures_core_ok_at_each_vddh(tmp_path):
    deck = bench.points_deck(tmp_path / "h.spice", tmp_path / "n.spice", 2.0)
    for vddh, level in ((1.6, 0.8), (2.0, 1.0), (3.3, 1.65)):
        tag = bench.vddh_tag(vddh)
        assert f"meas tran t_ok_{tag} when v(core_ok)={level:g} rise=1" in deck
        assert f"print t_en_{tag} t_ok_{tag}" in deck
    assert "t_ok_vddh_2" in bench.point_names(2.0)
    assert "t_ok_vddh_2" not in bench.point_names(1.6)


def test_temperature_deck_takes_an_operating_point_at_each_temperature(tmp_path):
    deck = bench.temperature_deck(tmp_path / "h.spice", tmp_path / "n.spice")
    control = deck.split(".control", 1)[1]
    assert "tran" not in control and control.count("\nop\n") == len(bench.TEMPS)
    for point in bench.TEMPS:
        assert f"option temp = {point:g}\nop\n" in control
        assert f"print vref_temp_{point:g} i_s_temp_{point:g}" in control
    printed = {name for line in control.splitlines() if line.startswith("print")
               for name in line.split()[1:]}
    assert printed == {name for name in bench.point_names(2.0) if "_temp_" in name}
    assert "option temp" not in bench.points_deck(tmp_path / "h.spice", tmp_path / "n.spice", 2.0)
