# ----------------------------------------------------------------------------
# flow_report.py  sequencer flow figures from route and timing reports
# ----------------------------------------------------------------------------

import argparse
import json
import math
import sys
from pathlib import Path

SIGNED_CORNERS = ("slow", "fast")
CLOCK_PORT     = "clk"
DAC_PORTS      = {f"dac_{channel}[{bit}]" for channel in "ab" for bit in range(8)}
PHASE_PORTS    = {f"{phase}_{channel}" for phase in ("slave", "share", "reset")
                  for channel in "ab"}
ROUTE_METRIC   = "detailedroute__route__drc_errors"
COUNT_METRIC   = "finish__design__instance__count__stdcell"
AREA_METRIC    = "finish__design__instance__area__stdcell"
NS             = 1e9


class ReportError(Exception):
    pass


# ============================================================================
# Readers
# ============================================================================

def read_text(path):
    try:
        return Path(path).read_text()
    except OSError as error:
        raise ReportError(f"{path}: {error.strerror}") from None


def read_json(path):
    try:
        return json.loads(read_text(path))
    except json.JSONDecodeError as error:
        raise ReportError(f"{path}: not JSON ({error.msg}, line {error.lineno})") from None


def number(value, where):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise ReportError(f"{where}: {value!r} is not a number")
    return float(value)


# ============================================================================
# Detailed-route violations
# ============================================================================

def route_violations(report_path, metrics_path):
    """Violations listed in the router's report, which must match its metric."""
    count = 0
    for line in read_text(report_path).splitlines():
        text = line.strip()
        if not text:
            continue
        if text.startswith("violation type:"):
            count += 1
        elif not text.startswith(("srcs:", "bbox =")):
            raise ReportError(f"{report_path}: unexpected line {line!r}")
    metrics = read_json(metrics_path)
    if not isinstance(metrics, dict) or ROUTE_METRIC not in metrics:
        raise ReportError(f"{metrics_path}: no {ROUTE_METRIC}")
    metric = metrics[ROUTE_METRIC]
    if isinstance(metric, bool) or not isinstance(metric, int):
        raise ReportError(f"{metrics_path}: {ROUTE_METRIC} = {metric!r}")
    # an empty report is a clean route only if the router says so too
    if metric != count:
        raise ReportError(f"{report_path}: {count} violations listed, "
                          f"{metric} in {metrics_path}")
    return count


# ============================================================================
# Timing paths (OpenSTA report_checks -format json)
# ============================================================================

def checks(path, path_type):
    report = read_json(path)
    if not isinstance(report, dict) or not isinstance(report.get("checks"), list):
        raise ReportError(f"{path}: no list of checks")
    found = report["checks"]
    if not found:
        raise ReportError(f"{path}: no paths")
    for check in found:
        if not isinstance(check, dict):
            raise ReportError(f"{path}: a check is not an object")
        if check.get("path_type") != path_type:
            raise ReportError(f"{path}: {check.get('path_type')!r} path, "
                              f"{path_type!r} expected")
    return found


def field(check, key, path):
    if key not in check:
        raise ReportError(f"{path}: path to {check.get('endpoint')!r} has no {key}")
    return check[key]


def first_arrival(check, key, path):
    points = field(check, key, path)
    if not isinstance(points, list) or not points or not isinstance(points[0], dict):
        raise ReportError(f"{path}: path to {check.get('endpoint')!r} has an empty {key}")
    return points[0].get("pin"), number(points[0].get("arrival"), f"{path}: {key}")


def worst_slack(path, path_type):
    return min(number(field(check, "slack", path), f"{path}: slack")
               for check in checks(path, path_type)) * NS


def pin_delay(path, ports):
    """Longest clk pin to output pin delay over the ports, all of which must appear."""
    worst = {}
    for check in checks(path, "max"):
        port = field(check, "endpoint", path)
        pin, launch = first_arrival(check, "source_clock_path", path)
        if pin != CLOCK_PORT:
            raise ReportError(f"{path}: path to {port} starts at {pin!r}, not {CLOCK_PORT}")
        arrival = number(field(check, "data_arrival_time", path), f"{path}: arrival")
        worst[port] = max(worst.get(port, -math.inf), arrival - launch)
    missing = sorted(set(ports) - set(worst))
    if missing:
        raise ReportError(f"{path}: no path to {', '.join(missing)}")
    return max(worst[port] for port in ports) * NS


def input_window(path, path_type):
    """Setup (max) or hold (min) of an input at its pin against the clk pin edge."""
    worst = -math.inf
    for check in checks(path, path_type):
        _, launch = first_arrival(check, "source_path", path)
        points = field(check, "target_clock_path", path)
        if not isinstance(points, list) or not points or not isinstance(points[-1], dict):
            raise ReportError(f"{path}: path to {check.get('endpoint')!r} has no clock path")
        latency = number(points[-1].get("arrival"), f"{path}: clock latency")
        arrival = number(field(check, "data_arrival_time", path), f"{path}: arrival")
        margin = number(field(check, "margin", path), f"{path}: margin")
        crpr = number(field(check, "crpr", path), f"{path}: crpr")
        inside = arrival - launch
        if path_type == "max":
            worst = max(worst, inside - (latency - margin + crpr))
        else:
            worst = max(worst, (latency + margin - crpr) - inside)
    return worst * NS


# ============================================================================
# Figures
# ============================================================================

def figures(drc, route_metrics, final_metrics, timing):
    missing = [corner for corner in SIGNED_CORNERS if corner not in timing]
    if missing:
        raise ReportError(f"no timing reports for {', '.join(missing)}")

    result = {"route_violations": route_violations(drc, route_metrics)}

    setup = {corner: worst_slack(Path(folder, "setup.json"), "max")
             for corner, folder in timing.items()}
    hold = {corner: worst_slack(Path(folder, "hold.json"), "min")
            for corner, folder in timing.items()}
    result["setup_slack_ns"] = min(setup[corner] for corner in SIGNED_CORNERS)
    result["hold_slack_ns"] = min(hold[corner] for corner in SIGNED_CORNERS)

    for corner, folder in timing.items():
        result[f"dac_delay_{corner}_ns"] = pin_delay(Path(folder, "dac.json"), DAC_PORTS)
    for corner, folder in timing.items():
        result[f"phase_delay_{corner}_ns"] = pin_delay(Path(folder, "phase.json"), PHASE_PORTS)

    result["pd_setup_ns"] = max(input_window(Path(timing[corner], "pd_setup.json"), "max")
                                for corner in SIGNED_CORNERS)
    result["pd_hold_ns"] = max(input_window(Path(timing[corner], "pd_hold.json"), "min")
                               for corner in SIGNED_CORNERS)

    metrics = read_json(final_metrics)
    if not isinstance(metrics, dict):
        raise ReportError(f"{final_metrics}: not an object")
    for name, key in (("cell_count", COUNT_METRIC), ("cell_area_um2", AREA_METRIC)):
        if key not in metrics:
            raise ReportError(f"{final_metrics}: no {key}")
        result[name] = number(metrics[key], f"{final_metrics}: {key}")
    result["cell_count"] = int(result["cell_count"])
    return result


def corner_folder(text):
    corner, sep, folder = text.partition("=")
    if not sep or not corner or not folder:
        raise argparse.ArgumentTypeError(f"{text!r} is not CORNER=FOLDER")
    return corner, folder


def main(argv=None):
    parser = argparse.ArgumentParser(description="Figures of the sequencer flow.")
    parser.add_argument("--drc", required=True, help="detailed router's violation report")
    parser.add_argument("--route-metrics", required=True, help="metrics of the route step")
    parser.add_argument("--final-metrics", required=True, help="metrics of the final report")
    parser.add_argument("--timing", action="append", type=corner_folder, default=[],
                        metavar="CORNER=FOLDER", help="seq_sta.tcl reports of one corner")
    args = parser.parse_args(argv)

    try:
        result = figures(args.drc, args.route_metrics, args.final_metrics, dict(args.timing))
    except ReportError as error:
        print(f"flow_report: {error}", file=sys.stderr)
        return 1

    for name, value in result.items():
        print(f"{name} = {value}" if isinstance(value, int) else f"{name} = {value:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
