# ----------------------------------------------------------------------------
# test_loop_gain.py   Tests of the loop gain figures
# ----------------------------------------------------------------------------

import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "scripts"))

import loop_gain  # noqa: E402


def figures(capsys, *loops, directory=CASES, op="loop_case_op.txt", prefix="loop_case_"):
    code = loop_gain.main(["--dir", str(directory), "--prefix", prefix, "--op", op, *loops])
    out, err = capsys.readouterr()
    values = {}
    for line in out.splitlines():
        if " = " in line:
            name, value = line.split(" = ")
            values[name] = float(value)
    return code, values, out, err


# ---- known answers from ngspice ----------------------------------------------

def test_transconductance_loops_in_ngspice(tmp_path, capsys):
    ngspice = shutil.which("ngspice")
    assert ngspice, "ngspice is not on PATH"
    run = subprocess.run([ngspice, "-b", str(CASES / "loop_gain_rc.sp")], cwd=tmp_path,
                         capture_output=True, text=True, timeout=120)
    assert run.returncode == 0, run.stdout + run.stderr
    code, values, _, err = figures(capsys, "pos", "neg", directory=tmp_path,
                                   op="loop_gain_op.txt", prefix="loop_")
    assert code == 0, err
    # 0.5 uS into 0.8 Meg over 20 pF, and 1.875 uS fed back inverted over 2 pF
    assert values["loop_gain_pos"] == pytest.approx(0.4, rel=1e-3)
    assert values["lg_pos_dc"] == pytest.approx(0.4, rel=1e-3)
    assert values["lg_pos_f3db_khz"] == pytest.approx(9.947, rel=5e-3)
    assert values["loop_gain_neg"] == pytest.approx(1.5, rel=1e-3)
    assert values["lg_neg_dc"] == pytest.approx(-1.5, rel=1e-3)
    assert values["lg_neg_f3db_khz"] == pytest.approx(99.47, rel=5e-3)


# ---- the largest magnitude wherever it lies ------------------------------------

def test_peak_inside_the_sweep(capsys):
    code, values, _, _ = figures(capsys, "peak")
    assert code == 0
    # 0.3 at DC and a Q of 2 at 10 kHz; the samples reach 0.611 near 8.9 kHz
    assert values["loop_gain_peak"] == pytest.approx(0.611, abs=0.002)
    assert values["lg_peak_dc"] == pytest.approx(0.3, rel=1e-3)


def test_peak_at_each_end_and_in_both_orders(capsys):
    code, values, out, _ = figures(capsys, "flat", "rise")
    assert code == 0
    assert values["loop_gain_flat"] == pytest.approx(0.45, rel=1e-3)
    assert values["lg_flat_f3db_khz"] == pytest.approx(2.0, rel=5e-3)
    assert values["loop_gain_rise"] == pytest.approx(0.4, rel=1e-3)
    assert values["lg_rise_dc"] == pytest.approx(0.2, rel=1e-3)
    assert "lg_rise_f3db_khz" not in values and "no 3 dB fall" in out
    code, swapped, _, _ = figures(capsys, "rise", "flat")
    assert code == 0 and swapped == values


def test_fall_frequency_interpolates_on_log_frequency():
    frequency = [1.0, 10.0, 100.0]
    gain = [1.0, 1.0, 0.5]
    # -3.01 dB of a -6.02 dB step lies half way in log frequency
    assert loop_gain.fall_frequency(frequency, gain) == pytest.approx(10 ** 1.5, rel=1e-3)


# ---- the core must conduct ---------------------------------------------------------

def test_core_off_fails_the_rows(capsys):
    code, values, _, _ = figures(capsys, "flat", "peak", op="loop_case_off.txt")
    assert code == 0
    assert values == {"loop_gain_flat": 999.0, "loop_gain_peak": 999.0}


# ---- broken inputs -------------------------------------------------------------------

@pytest.mark.parametrize("loop, op", [
    ("missing", "loop_case_op.txt"),
    ("garbled", "loop_case_op.txt"),
    ("columns", "loop_case_op.txt"),
    ("peak", "loop_case_none.txt"),
    ("peak", "loop_case_garbled_v.dat"),
])
def test_broken_input_fails(capsys, loop, op):
    code, values, _, err = figures(capsys, loop, op=op)
    assert code == 1 and values == {} and "loop_gain.py:" in err


def test_injections_on_different_frequencies_fail(tmp_path, capsys):
    shutil.copy(CASES / "loop_case_flat_v.dat", tmp_path / "loop_case_mixed_v.dat")
    rows = (CASES / "loop_case_flat_i.dat").read_text().splitlines()[:-1]
    (tmp_path / "loop_case_mixed_i.dat").write_text("\n".join(rows) + "\n")
    shutil.copy(CASES / "loop_case_op.txt", tmp_path)
    code, values, _, err = figures(capsys, "mixed", directory=tmp_path)
    assert code == 1 and values == {} and "different frequencies" in err
