# ----------------------------------------------------------------------------
# test_flow_report.py   Tests of the flow's slack and violation report
# ----------------------------------------------------------------------------

import json
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "scripts" / "flow_report.py"
CASES = ROOT / "tests" / "cases"
SLOW = CASES / "flow_timing_slow.rpt"
FAST = CASES / "flow_timing_fast.rpt"
ROUTE = CASES / "flow_route.json"


def run(*arguments):
    return subprocess.run([sys.executable, str(SCRIPT), *map(str, arguments)],
                          capture_output=True, text=True, check=False)


def figures(result):
    assert result.returncode == 0, result.stderr
    return {name: float(value) for name, _, value in
            (line.partition(" = ") for line in result.stdout.splitlines()) if value}


def assert_fails(result, *fragments):
    assert result.returncode != 0
    assert "flow_report: error:" in result.stderr
    for fragment in fragments:
        assert fragment in result.stderr


def timing(tmp_path, corner, setup, hold, extra=""):
    path = tmp_path / f"timing_{corner}.rpt"
    path.write_text(f"{extra}corner = {corner}\nworst slack max {setup}\nworst slack min {hold}\n")
    return path


# ---- known answers ---------------------------------------------------------------

def test_known_reports_give_worst_of_both_corners():
    result = run("--timing", SLOW, FAST, "--route", ROUTE)
    assert figures(result) == {"setup_slack_ns": 1797.8921, "hold_slack_ns": 0.1234, "route_violations": 0}


def test_worst_is_picked_in_either_order(tmp_path):
    slow = timing(tmp_path, "slow", 2.5, 0.9)
    fast = timing(tmp_path, "fast", 5.0, 0.3)
    for order in ((slow, fast), (fast, slow)):
        assert figures(run("--timing", *order, "--route", ROUTE)) == {
            "setup_slack_ns": 2.5, "hold_slack_ns": 0.3, "route_violations": 0}


def test_negative_slack_keeps_its_sign(tmp_path):
    result = run("--timing", timing(tmp_path, "slow", -0.75, 0.2), timing(tmp_path, "fast", 1.0, -0.05),
                 "--route", ROUTE)
    assert figures(result)["setup_slack_ns"] == -0.75
    assert figures(result)["hold_slack_ns"] == -0.05


def test_drc_errors_and_antenna_nets_add_up(tmp_path):
    metrics = json.loads(ROUTE.read_text())
    metrics["detailedroute__route__drc_errors"] = 3
    metrics["detailedroute__antenna__violating__nets"] = 2
    route = tmp_path / "route.json"
    route.write_text(json.dumps(metrics))
    assert figures(run("--timing", SLOW, FAST, "--route", route))["route_violations"] == 5


def test_netlist_difference_is_reported(tmp_path):
    given = tmp_path / "given.v"
    given.write_text(" sg13g2_inv_1 _1_ (.A(a),\n    .Y(y));\n sg13g2_tiehi _2_ (.L_HI(h));\n")
    routed = tmp_path / "routed.v"
    routed.write_text(" sg13g2_inv_1 _1_ (.A(a),\n    .Y(n));\n sg13g2_buf_4 clkbuf_0 (.A(n),\n    .X(y));\n")
    result = run("--timing", SLOW, FAST, "--route", ROUTE, "--synthesised", given, "--routed", routed)
    assert "added to the synthesised netlist: 1 sg13g2_buf_4\n" in result.stdout
    assert "removed from the synthesised netlist: 1 sg13g2_tiehi\n" in result.stdout


# ---- failures ---------------------------------------------------------------------

def test_missing_report_fails(tmp_path):
    assert_fails(run("--timing", SLOW, tmp_path / "absent.rpt", "--route", ROUTE), "cannot read timing report")


def test_missing_corner_fails():
    assert_fails(run("--timing", SLOW, "--route", ROUTE), "no timing report of corner fast")


def test_garbled_slack_fails(tmp_path):
    assert_fails(run("--timing", SLOW, timing(tmp_path, "fast", "1.2.3", 0.1), "--route", ROUTE),
                 "unparsed slack '1.2.3'")


def test_report_without_hold_fails(tmp_path):
    path = tmp_path / "timing_fast.rpt"
    path.write_text("corner = fast\nworst slack max 1.0\n")
    assert_fails(run("--timing", SLOW, path, "--route", ROUTE), "worst slack min")


def test_untimed_design_fails(tmp_path):
    assert_fails(run("--timing", SLOW, timing(tmp_path, "fast", "INF", "INF"), "--route", ROUTE),
                 "no path was timed")


def test_check_setup_warning_fails(tmp_path):
    warning = "Warning: There is 1 unconstrained endpoint.\n"
    assert_fails(run("--timing", SLOW, timing(tmp_path, "fast", 1.0, 0.1, warning), "--route", ROUTE),
                 "unconstrained endpoint")


def test_missing_route_metrics_fail(tmp_path):
    assert_fails(run("--timing", SLOW, FAST, "--route", tmp_path / "absent.json"), "cannot read route metrics")


def test_route_metrics_without_count_fail(tmp_path):
    route = tmp_path / "route.json"
    route.write_text(json.dumps({"detailedroute__route__drc_errors": 0}))
    assert_fails(run("--timing", SLOW, FAST, "--route", route), "detailedroute__antenna__violating__nets")


def test_garbled_route_metrics_fail(tmp_path):
    route = tmp_path / "route.json"
    route.write_text('{"detailedroute__route__drc_errors": 0,')
    assert_fails(run("--timing", SLOW, FAST, "--route", route), "garbled JSON")
