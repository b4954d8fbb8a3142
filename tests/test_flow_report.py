# ----------------------------------------------------------------------------
# test_flow_report.py  tests of the sequencer flow figures
# ----------------------------------------------------------------------------

import importlib.util
import json
import os
import shutil
import subprocess
import sys

import pytest

ROOT  = os.path.join(os.path.dirname(__file__), "..")
CASES = os.path.join(ROOT, "tests", "cases")

spec = importlib.util.spec_from_file_location(
    "flow_report", os.path.join(ROOT, "scripts", "flow_report.py"))
flow_report = importlib.util.module_from_spec(spec)
spec.loader.exec_module(flow_report)


def case(name):
    return os.path.join(CASES, name)


def timing_copy(tmp_path, corner):
    folder = tmp_path / corner
    shutil.copytree(case(f"flow_timing_{corner}"), folder)
    return folder


def edit(path, change):
    report = json.loads(path.read_text())
    change(report["checks"])
    path.write_text(json.dumps(report))


def run(drc=None, route=None, final=None, timing=None):
    timing = timing or {"slow": case("flow_timing_slow"), "fast": case("flow_timing_fast")}
    return flow_report.figures(drc or case("flow_route_drc.rpt"),
                               route or case("flow_route_metrics.json"),
                               final or case("flow_final_metrics.json"), timing)


# ============================================================================
# Known answers
# ============================================================================

def test_figures_of_the_cases():
    result = run()
    assert result["route_violations"] == 3
    assert result["setup_slack_ns"] == pytest.approx(-0.12, abs=1e-6)
    assert result["hold_slack_ns"] == pytest.approx(0.02, abs=1e-6)
    assert result["dac_delay_slow_ns"] == pytest.approx(0.60, abs=1e-6)
    assert result["dac_delay_fast_ns"] == pytest.approx(0.30, abs=1e-6)
    assert result["pd_setup_ns"] == pytest.approx(0.22, abs=1e-6)
    assert result["pd_hold_ns"] == pytest.approx(0.07, abs=1e-6)
    assert result["cell_count"] == 597
    assert result["cell_area_um2"] == pytest.approx(9311.5)


def test_phase_delay_counts_from_its_own_edge():
    # slave_a leaves 0.74 ns after a falling edge at 1.25 ns; from the rising
    # edge it would read 1.99 ns
    result = run()
    assert result["phase_delay_slow_ns"] == pytest.approx(0.74, abs=1e-6)
    assert result["phase_delay_fast_ns"] == pytest.approx(0.35, abs=1e-6)


def test_clean_route_needs_an_empty_report_and_a_zero_metric(tmp_path):
    report = tmp_path / "drc.rpt"
    report.write_text("")
    metrics = tmp_path / "route.json"
    metrics.write_text(json.dumps({"detailedroute__route__drc_errors": 0}))
    assert flow_report.route_violations(report, metrics) == 0


def test_typ_corner_adds_delays_but_no_slack(tmp_path):
    typ = timing_copy(tmp_path, "slow")
    edit(typ / "setup.json", lambda checks: checks[0].update(slack=-5e-9))
    result = run(timing={"slow": case("flow_timing_slow"), "typ": str(typ),
                         "fast": case("flow_timing_fast")})
    assert result["setup_slack_ns"] == pytest.approx(-0.12, abs=1e-6)
    assert result["dac_delay_typ_ns"] == pytest.approx(0.60, abs=1e-6)


# ============================================================================
# Worst of unequal values, in both orders
# ============================================================================

def test_worst_is_the_same_with_corners_exchanged():
    forward = run()
    backward = run(timing={"slow": case("flow_timing_fast"), "fast": case("flow_timing_slow")})
    for name in ("setup_slack_ns", "hold_slack_ns", "pd_setup_ns", "pd_hold_ns"):
        assert backward[name] == pytest.approx(forward[name], abs=1e-9)
    assert backward["dac_delay_slow_ns"] == pytest.approx(0.30, abs=1e-6)


def test_worst_is_the_same_with_paths_reversed(tmp_path):
    slow = timing_copy(tmp_path, "slow")
    for name in ("setup.json", "hold.json", "dac.json", "phase.json"):
        edit(slow / name, lambda checks: checks.reverse())
    result = run(timing={"slow": str(slow), "fast": case("flow_timing_fast")})
    assert result["setup_slack_ns"] == pytest.approx(-0.12, abs=1e-6)
    assert result["dac_delay_slow_ns"] == pytest.approx(0.60, abs=1e-6)
    assert result["phase_delay_slow_ns"] == pytest.approx(0.74, abs=1e-6)


# ============================================================================
# Missing or garbled input fails
# ============================================================================

def test_missing_corner_fails():
    with pytest.raises(flow_report.ReportError, match="fast"):
        run(timing={"slow": case("flow_timing_slow")})


def test_missing_report_fails(tmp_path):
    slow = timing_copy(tmp_path, "slow")
    (slow / "hold.json").unlink()
    with pytest.raises(flow_report.ReportError, match="hold.json"):
        run(timing={"slow": str(slow), "fast": case("flow_timing_fast")})


def test_garbled_json_fails(tmp_path):
    slow = timing_copy(tmp_path, "slow")
    text = (slow / "dac.json").read_text()
    (slow / "dac.json").write_text(text[: len(text) // 2])
    with pytest.raises(flow_report.ReportError, match="not JSON"):
        run(timing={"slow": str(slow), "fast": case("flow_timing_fast")})


def test_empty_path_list_fails(tmp_path):
    slow = timing_copy(tmp_path, "slow")
    edit(slow / "setup.json", lambda checks: checks.clear())
    with pytest.raises(flow_report.ReportError, match="no paths"):
        run(timing={"slow": str(slow), "fast": case("flow_timing_fast")})


def test_port_without_a_path_fails(tmp_path):
    slow = timing_copy(tmp_path, "slow")

    def drop_port(checks):
        checks[:] = [check for check in checks if check["endpoint"] != "dac_b[3]"]

    edit(slow / "dac.json", drop_port)
    with pytest.raises(flow_report.ReportError, match=r"dac_b\[3\]"):
        run(timing={"slow": str(slow), "fast": case("flow_timing_fast")})


def test_hold_paths_in_the_setup_report_fail(tmp_path):
    slow = timing_copy(tmp_path, "slow")
    shutil.copy(slow / "hold.json", slow / "setup.json")
    with pytest.raises(flow_report.ReportError, match="'max' expected"):
        run(timing={"slow": str(slow), "fast": case("flow_timing_fast")})


def test_path_not_from_the_clock_pin_fails(tmp_path):
    slow = timing_copy(tmp_path, "slow")
    edit(slow / "phase.json", lambda checks: checks[0]["source_clock_path"][0].update(pin="cmp_a"))
    with pytest.raises(flow_report.ReportError, match="cmp_a"):
        run(timing={"slow": str(slow), "fast": case("flow_timing_fast")})


def test_slack_that_is_not_a_number_fails(tmp_path):
    slow = timing_copy(tmp_path, "slow")
    edit(slow / "hold.json", lambda checks: checks[0].update(slack="INF"))
    with pytest.raises(flow_report.ReportError, match="not a number"):
        run(timing={"slow": str(slow), "fast": case("flow_timing_fast")})


def test_unknown_line_in_the_route_report_fails(tmp_path):
    report = tmp_path / "drc.rpt"
    report.write_text(open(case("flow_route_drc.rpt")).read() + "[ERROR DRT-0001] stopped\n")
    with pytest.raises(flow_report.ReportError, match="unexpected line"):
        run(drc=str(report))


def test_route_report_and_metric_must_agree(tmp_path):
    report = tmp_path / "drc.rpt"
    report.write_text("")
    with pytest.raises(flow_report.ReportError, match="0 violations listed, 3"):
        run(drc=str(report))


def test_missing_cell_count_fails(tmp_path):
    final = tmp_path / "final.json"
    final.write_text(json.dumps({"finish__design__instance__area__stdcell": 10.0}))
    with pytest.raises(flow_report.ReportError, match="count"):
        run(final=str(final))


# ============================================================================
# Command line
# ============================================================================

def command(*extra):
    return [sys.executable, os.path.join(ROOT, "scripts", "flow_report.py"),
            "--drc", case("flow_route_drc.rpt"),
            "--route-metrics", case("flow_route_metrics.json"),
            "--final-metrics", case("flow_final_metrics.json"), *extra]


def test_command_prints_figures():
    result = subprocess.run(command("--timing", f"slow={case('flow_timing_slow')}",
                                    "--timing", f"fast={case('flow_timing_fast')}"),
                            capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    lines = dict(line.split(" = ") for line in result.stdout.splitlines())
    assert lines["route_violations"] == "3"
    assert float(lines["dac_delay_slow_ns"]) == pytest.approx(0.60)


def test_command_fails_without_a_report(tmp_path):
    result = subprocess.run(command("--timing", f"slow={case('flow_timing_slow')}",
                                    "--timing", f"fast={tmp_path}"),
                            capture_output=True, text=True)
    assert result.returncode != 0
    assert result.stdout == ""
