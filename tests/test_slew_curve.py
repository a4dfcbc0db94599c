# ----------------------------------------------------------------------------
# test_slew_curve.py    Tests of the slew curve's reader
# ----------------------------------------------------------------------------

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "scripts"))

import slew_curve  # noqa: E402


def test_held_run_reads_its_error_and_no_trip():
    f = slew_curve.read_figures((CASES / "slew_run_held.log").read_text())
    r = slew_curve.row("tt", "up", 0.1, f)
    assert r["err_pct"] == pytest.approx(0.827)
    assert r["ready_held"] == 1 and r["trip_us"] == ""


def test_tripped_run_takes_the_larger_side_and_its_trip():
    f = slew_curve.read_figures((CASES / "slew_run_trip.log").read_text())
    r = slew_curve.row("fast", "down", 0.3, f)
    # the fall's error is the negative side; a swapped sign would read 2.7e-5
    assert r["err_pct"] == pytest.approx(0.731)
    assert r["ready_held"] == 0 and r["trip_us"] == pytest.approx(2.09)


def test_worst_side_in_both_orders():
    a = slew_curve.row("tt", "up", 1, {"err_hi": 0.4, "err_lo": -0.9, "ok_held": 1, "trip_us": 9})
    b = slew_curve.row("tt", "up", 1, {"err_hi": 0.9, "err_lo": -0.4, "ok_held": 1, "trip_us": 9})
    assert a["err_pct"] == b["err_pct"] == pytest.approx(0.9)


def test_missing_figure_fails():
    text = (CASES / "slew_run_held.log").read_text().replace("ok_held = 1.000000e+00\n", "")
    with pytest.raises(ValueError, match="ok_held"):
        slew_curve.read_figures(text)


def test_garbled_figure_fails():
    text = (CASES / "slew_run_held.log").read_text().replace("err_hi = 8.270000e-01", "err_hi = nan?")
    with pytest.raises(ValueError, match="err_hi"):
        slew_curve.read_figures(text)


def test_run_that_never_had_core_ok_fails():
    text = (CASES / "slew_run_held.log").read_text().replace("ok_before = 1.000000e+00", "ok_before = 0.000000e+00")
    with pytest.raises(ValueError, match="core_ok"):
        slew_curve.read_figures(text)


def test_empty_log_fails():
    with pytest.raises(ValueError):
        slew_curve.read_figures("")
