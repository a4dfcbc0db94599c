# ----------------------------------------------------------------------------
# test_core_minutes.py   Core time of the benches of a spec folder
# ----------------------------------------------------------------------------

import os
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "scripts"))

import core_minutes as core  # noqa: E402

NGSPICE_LOG = (CASES / "core_minutes_ngspice.log").read_text()
COMMAND_LOG = (CASES / "core_minutes_command.log").read_text()


def make_run(spec, bench, run, log_text, seconds, queued=3600.0, data_seconds=None):
    """A run folder whose log was created now and last written seconds later.
    The command line and deck date from queued seconds before the log."""
    folder = spec / bench / run
    folder.mkdir(parents=True)
    command = "command.log" if log_text is COMMAND_LOG else "run.log"
    (folder / f"{command}.cmd").write_text("ngspice -b run.sp\n")
    (folder / "run.sp").write_text("* deck\n")
    log = folder / command
    if isinstance(log_text, bytes):
        log.write_bytes(log_text)
    else:
        log.write_text(log_text)

    start = core.creation_times([log])[0]
    for name in (f"{command}.cmd", "run.sp"):
        os.utime(folder / name, ns=(0, int((start - queued) * 1e9)))
    os.utime(log, ns=(0, int((start + seconds) * 1e9)))
    if data_seconds is not None:
        (folder / "wave.dat").write_text("time v\n")
        os.utime(folder / "wave.dat", ns=(0, int((start + data_seconds) * 1e9)))
    return folder


@pytest.fixture
def spec(tmp_path):
    spec = tmp_path / "spec"
    make_run(spec, "line", "tt", NGSPICE_LOG, 18.0)
    make_run(spec, "tempco", "tt_vdd_2.0", NGSPICE_LOG, 60.0, data_seconds=90.0)
    make_run(spec, "tempco", "tt_vdd_2.0_sample_1", NGSPICE_LOG, 30.0)
    make_run(spec, "flow", "all", COMMAND_LOG, 120.0)
    make_run(spec, "vco", "slow_sample_1", NGSPICE_LOG, 150.0)
    (spec / "values.csv").write_text("row,where,value\n")
    return spec


# ---- known answer -------------------------------------------------------------------

def test_minutes_run_from_log_creation_to_last_write(spec):
    table = core.bench_minutes(spec)
    assert table == {
        "line":   (1, pytest.approx(0.3, abs=1e-6)),
        "tempco": (2, pytest.approx(2.0, abs=1e-6)),
        "flow":   (1, pytest.approx(2.0, abs=1e-6)),
        "vco":    (1, pytest.approx(2.5, abs=1e-6)),
    }


def test_threads_multiply_a_bench(spec):
    table = core.bench_minutes(spec, {"flow": 2})
    assert table["flow"] == (1, pytest.approx(4.0, abs=1e-6))
    assert table["vco"] == (1, pytest.approx(2.5, abs=1e-6))


def test_table_is_sorted_by_core_minutes(spec, capsys):
    assert core.main([str(spec), "--threads", "flow=2"]) == 0
    lines = capsys.readouterr().out.splitlines()
    assert lines[0] == "| Bench  | Runs | Core-minutes |"
    assert [line.split("|")[1].strip() for line in lines[2:]] == ["flow", "vco", "tempco", "line", "total"]
    assert lines[-1] == "| total  |    5 |          8.8 |"


def test_equal_minutes_sort_by_name(tmp_path):
    spec = tmp_path / "spec"
    make_run(spec, "wakeup", "tt", NGSPICE_LOG, 60.0)
    make_run(spec, "current", "tt", NGSPICE_LOG, 60.0)
    rows = core.format_table(core.bench_minutes(spec)).splitlines()[2:4]
    assert [row.split("|")[1].strip() for row in rows] == ["current", "wakeup"]


def test_minutes_that_print_alike_sort_by_name():
    # Two runs a few nanoseconds apart print the same figure and keep name order.
    table = {"wakeup": (1, 1.0 + 1e-9), "current": (1, 1.0), "line": (1, 0.3)}
    rows = core.format_table(table).splitlines()[2:5]
    assert [row.split("|")[1].strip() for row in rows] == ["current", "wakeup", "line"]


# ---- inputs that must fail -------------------------------------------------------------

def failure(spec, capsys, *options):
    assert core.main([str(spec), *options]) == 1
    return capsys.readouterr().err


def test_missing_folder_fails(tmp_path, capsys):
    assert "no such folder" in failure(tmp_path / "none", capsys)


def test_empty_spec_or_bench_folder_fails(tmp_path, capsys):
    spec = tmp_path / "spec"
    spec.mkdir()
    assert "no bench folders" in failure(spec, capsys)
    (spec / "psrr").mkdir()
    assert "no run folders" in failure(spec, capsys)


def test_run_without_log_fails(spec, capsys):
    (spec / "line" / "tt" / "run.log").unlink()
    assert "never started" in failure(spec, capsys)


def test_run_without_command_line_fails(spec, capsys):
    (spec / "line" / "tt" / "run.log.cmd").unlink()
    assert "0 command lines" in failure(spec, capsys)


@pytest.mark.parametrize("case, said", [
    ("core_minutes_truncated.log", "did not finish"),
    ("core_minutes_not_ngspice.log", "not the output of ngspice"),
])
def test_garbled_ngspice_log_fails(spec, capsys, case, said):
    (spec / "tempco" / "tt_vdd_2.0_sample_1" / "run.log").write_text((CASES / case).read_text())
    assert said in failure(spec, capsys)


def test_binary_log_fails(spec, capsys):
    (spec / "vco" / "slow_sample_1" / "run.log").write_bytes(b"Circuit: \xff\xfe\x00\x81")
    assert "not text" in failure(spec, capsys)


def test_command_log_without_figures_fails(spec, capsys):
    (spec / "flow" / "all" / "command.log").write_text("flow: ORFS stopped, see build/flow/flow.log\n")
    assert "no figure printed" in failure(spec, capsys)


def test_run_last_written_before_it_started_fails(spec, capsys):
    folder = spec / "line" / "tt"
    for path in folder.iterdir():
        os.utime(path, ns=(0, 10**9))
    assert "before its log was created" in failure(spec, capsys)


@pytest.mark.parametrize("option", ["flow", "flow=0", "=2", "flow=x"])
def test_bad_thread_count_fails(spec, option):
    with pytest.raises(SystemExit) as stop:
        core.main([str(spec), "--threads", option])
    assert stop.value.code != 0


def test_threads_of_a_bench_that_did_not_run_fail(spec, capsys):
    assert "did not run: model" in failure(spec, capsys, "--threads", "model=2")


def test_command_line_exit_status(tmp_path):
    result = subprocess.run([sys.executable, str(ROOT / "scripts" / "core_minutes.py"),
                             str(tmp_path / "none")], capture_output=True, text=True, check=False)
    assert result.returncode == 1
    assert "no such folder" in result.stderr and result.stdout == ""
