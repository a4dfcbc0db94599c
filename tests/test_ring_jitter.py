# ----------------------------------------------------------------------------
# test_ring_jitter.py  Tests of the period jitter estimate
# ----------------------------------------------------------------------------

import math
import shutil
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "scripts"))

import ring_jitter  # noqa: E402


def figures(capsys, directory=CASES, edges="ring_jitter_edges.txt", spectrum="ring_jitter_stage.dat"):
    code = ring_jitter.main(["--dir", str(directory), "--edges", edges, "--spectrum", spectrum])
    out, err = capsys.readouterr()
    values = {}
    for line in out.splitlines():
        name, value = line.split(" = ")
        values[name] = float(value)
    return code, values, err


def edited_case(tmp_path, old, new, name="ring_jitter_edges.txt"):
    shutil.copy(CASES / "ring_jitter_stage.dat", tmp_path)
    shutil.copy(CASES / "ring_jitter_edges.txt", tmp_path)
    path = tmp_path / name
    text = path.read_text()
    assert old in text
    path.write_text(text.replace(old, new))
    return tmp_path


# ---- known answers -------------------------------------------------------------

def test_known_edges_and_spectrum(capsys):
    # 10 us period of five stages, so t_d = 1 us and f_low = 50.66 kHz; the
    # 1/f density is scaled to 1 mV rms above f_low; slopes 1 and 0.5 V/us
    code, values, err = figures(capsys)
    assert code == 0, err
    assert values["stage_delay_us"] == pytest.approx(1.0, rel=1e-6)
    assert values["f_low_khz"] == pytest.approx(1e-3 / (2 * math.pi ** 2 * 1e-6), rel=1e-6)
    assert values["stage_noise_mv"] == pytest.approx(1.0, rel=1e-4)
    assert values["slope_rise_v_per_us"] == pytest.approx(1.0, rel=1e-6)
    assert values["slope_fall_v_per_us"] == pytest.approx(0.5, rel=1e-6)
    assert values["edge_jitter_rise_ns"] == pytest.approx(1.0, rel=1e-4)
    assert values["edge_jitter_fall_ns"] == pytest.approx(2.0, rel=1e-4)
    # five rising edges of 1 ns and five falling of 2 ns in quadrature
    assert values["jitter_ns"] == pytest.approx(5.0, rel=1e-4)
    assert values["jitter_ppm"] == pytest.approx(500.0, rel=1e-4)


def test_slopes_in_both_orders(capsys):
    code, values, _ = figures(capsys, edges="ring_jitter_edges_swapped.txt")
    assert code == 0
    assert values["edge_jitter_rise_ns"] == pytest.approx(2.0, rel=1e-4)
    assert values["edge_jitter_fall_ns"] == pytest.approx(1.0, rel=1e-4)
    assert values["jitter_ns"] == pytest.approx(5.0, rel=1e-4)


def test_band_power_of_white_and_falling_spectra():
    frequency = [10 ** (k / 10) for k in range(61)]
    white = [2e-6] * len(frequency)
    assert ring_jitter.band_power(frequency, white, 300.0) == pytest.approx(4e-12 * (1e6 - 300), rel=1e-9)
    falling = [1e-3 / f for f in frequency]
    # the lower limit lies between two points
    assert ring_jitter.band_power(frequency, falling, 1234.5) == pytest.approx(1e-6 * (1 / 1234.5 - 1e-6), rel=1e-9)


def test_plot_prefix_is_dropped(tmp_path, capsys):
    directory = edited_case(tmp_path, "t_rise_45 =", "tran1.t_rise_45 =")
    code, values, _ = figures(capsys, directory=directory)
    assert code == 0 and values["jitter_ns"] == pytest.approx(5.0, rel=1e-4)


# ---- runs that must fail ---------------------------------------------------------

@pytest.mark.parametrize("old, new, message", [
    ("conducting = 1.0000000000e+00", "conducting = 0.0000000000e+00", "conduct"),
    ("out_trip = 6.0010000000e-01", "out_trip = 1.1000000000e+00", "not at VDDL/2"),
    ("t_fall_55 = 1.4880000000e-05", "t_fall_55 = 1.5120000000e-05", "falling edge times"),
    ("t_rise_next = 3.0000000000e-05", "t_rise_next = 1.9000000000e-05", "rising edge times"),
    ("t_rise_45 = 1.9940000000e-05", "t_rise_45 = 1.6000000000e-05", "quarter period"),
    ("vddl_v = 1.2000000000e+00\n", "", "no vddl_v"),
    ("v_trip = 6.8496860000e-01", "v_trip = failed", "not a number"),
    ("v_trip = 6.8496860000e-01", "Error: measure v_trip failed", "not a 'name = value'"),
])
def test_bad_edges_fail(tmp_path, capsys, old, new, message):
    directory = edited_case(tmp_path, old, new)
    code, values, err = figures(capsys, directory=directory)
    assert code == 1 and values == {} and message in err


@pytest.mark.parametrize("old, new, message", [
    (" 1.0000000000e+03 ", " 1.0000000000e+06 ", "rising"),
    ("1.0000000000e+10  ", "1.0000000000e+10  -", "negative"),
])
def test_bad_spectrum_fails(tmp_path, capsys, old, new, message):
    directory = edited_case(tmp_path, old, new, name="ring_jitter_stage.dat")
    code, values, err = figures(capsys, directory=directory)
    assert code == 1 and values == {} and message in err


def test_spectrum_above_the_lower_limit_fails(tmp_path, capsys):
    shutil.copy(CASES / "ring_jitter_edges.txt", tmp_path)
    rows = (CASES / "ring_jitter_stage.dat").read_text().splitlines()
    (tmp_path / "ring_jitter_stage.dat").write_text("\n".join(rows[40:]) + "\n")
    code, values, err = figures(capsys, directory=tmp_path)
    assert code == 1 and values == {} and "outside the spectrum" in err


def test_missing_files_fail(tmp_path, capsys):
    code, values, err = figures(capsys, directory=tmp_path)
    assert code == 1 and values == {} and "missing" in err
