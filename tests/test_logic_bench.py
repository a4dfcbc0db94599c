# ----------------------------------------------------------------------------
# test_logic_bench.py   Tests of the Icarus testbench runner
# ----------------------------------------------------------------------------

import importlib.util
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "scripts" / "logic_bench.py"
CASES = ROOT / "tests" / "cases"

specification = importlib.util.spec_from_file_location("logic_bench", SCRIPT)
logic_bench = importlib.util.module_from_spec(specification)
specification.loader.exec_module(logic_bench)


def case(name):
    return (CASES / name).read_text()


# ---- known logs --------------------------------------------------------------------

def test_passing_log_counts_zero():
    assert logic_bench.parse_log(case("logic_reset_pass.log"), "unknown_outputs", "gates") == (0, [])


def test_failing_log_counts_and_names_its_check():
    count, fails = logic_bench.parse_log(case("logic_reset_fail.log"), "unknown_outputs", "rtl")
    assert count == 400
    assert len(fails) == 1 and fails[0].startswith("FAIL unknown_output at 11.0 ns")


# ---- bad logs ------------------------------------------------------------------------

def test_log_without_result_fails():
    text = case("logic_reset_pass.log").replace("result unknown_outputs 0\n", "")
    with pytest.raises(logic_bench.BenchError, match="expected one 'result unknown_outputs' line, found 0"):
        logic_bench.parse_log(text, "unknown_outputs", "gates")


def test_garbled_result_fails():
    text = case("logic_reset_pass.log").replace("result unknown_outputs 0", "result unknown_outputs O")
    with pytest.raises(logic_bench.BenchError, match="found 0"):
        logic_bench.parse_log(text, "unknown_outputs", "gates")


def test_result_of_another_figure_fails():
    with pytest.raises(logic_bench.BenchError, match="result failures, expected unknown_outputs"):
        logic_bench.parse_log("result failures 0\n", "unknown_outputs", "rtl")


def test_two_results_fail():
    with pytest.raises(logic_bench.BenchError, match="found 2"):
        logic_bench.parse_log("result failures 0\nresult failures 1\n", "failures", "rtl")


def test_simulator_error_fails():
    text = "ERROR: benches/sequencer_tb.sv:40: bad\nresult failures 0\n"
    with pytest.raises(logic_bench.BenchError, match="line 1: ERROR"):
        logic_bench.parse_log(text, "failures", "rtl")


def test_fail_lines_with_zero_result_fail():
    with pytest.raises(logic_bench.BenchError, match="FAIL lines but a result of 0"):
        logic_bench.parse_log("FAIL ready_count at 3 us\nresult failures 0\n", "failures", "rtl")


# ---- runs ------------------------------------------------------------------------------

@pytest.mark.skipif(shutil.which("iverilog") is None, reason="Icarus is not installed")
def test_missing_gate_netlist_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(logic_bench, "GATES", tmp_path / "absent.v")
    monkeypatch.setitem(logic_bench.BENCHES["reset"]["runs"], "gates", [tmp_path / "absent.v"])
    assert logic_bench.main(["reset", "--out", str(tmp_path)]) == 1


def test_unknown_bench_is_refused():
    result = subprocess.run([sys.executable, str(SCRIPT), "absent"], capture_output=True, text=True)
    assert result.returncode != 0
