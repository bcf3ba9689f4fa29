#!/usr/bin/env python3
import argparse
import json
import math
import re
import sys
from pathlib import Path

STAGE = Path("sky130hd") / "adc_logic" / "base"


class ReportError(Exception):
    pass


def read_text(path):
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise ReportError(f"cannot read {path}: {error.strerror}")
    if not text.strip():
        raise ReportError(f"{path} is empty")
    return text


def read_metrics(path):
    try:
        metrics = json.loads(read_text(path))
    except json.JSONDecodeError as error:
        raise ReportError(f"{path} is not JSON: {error}")
    if not isinstance(metrics, dict):
        raise ReportError(f"{path} holds no metrics")
    return metrics


def metric_count(metrics, key, path):
    value = metrics.get(key)
    if isinstance(value, bool) or not isinstance(value, (int, float)) or value != int(value) or value < 0:
        raise ReportError(f"{path} gives no count for {key}")
    return int(value)


def last_count(text, pattern, path, what):
    found = re.findall(pattern, text, flags=re.MULTILINE)
    if not found:
        raise ReportError(f"{path} gives no {what}")
    return int(found[-1])


def route_violations(logs, reports):
    log_path = logs / "5_2_route.log"
    metrics_path = logs / "5_2_route.json"
    report_path = reports / "5_route_drc.rpt"
    count = last_count(read_text(log_path), r"\[INFO DRT-0199\]\s+Number of violations = (\d+)\.",
                       log_path, "final count of routing violations")
    metric = metric_count(read_metrics(metrics_path), "detailedroute__route__drc_errors", metrics_path)
    if metric != count:
        raise ReportError(f"{log_path} counts {count} routing violations and {metrics_path} {metric}")

    # the router leaves its report empty when it ends clean
    if not report_path.is_file():
        raise ReportError(f"{report_path} is missing")
    lines = report_path.read_text().splitlines()
    listed = sum(1 for line in lines if re.match(r"\s*violation type:", line))
    if listed != count or (count == 0 and any(line.strip() for line in lines)):
        raise ReportError(f"{report_path} lists {listed} violations, against {count} in {log_path}")
    return count


def antenna_violations(logs, reports):
    log_path = logs / "5_2_route.log"
    metrics_path = logs / "5_2_route.json"
    report_path = reports / "drt_antennas.log"
    count = last_count(read_text(log_path), r"\[INFO ANT-0002\] Found (\d+) net violations\.",
                       log_path, "count of antenna violations")
    metric = metric_count(read_metrics(metrics_path), "detailedroute__antenna__violating__nets", metrics_path)
    if metric != count:
        raise ReportError(f"{log_path} counts {count} antenna violations and {metrics_path} {metric}")
    if not report_path.is_file():
        raise ReportError(f"{report_path} is missing")
    return count


def layout_violations(reports):
    count_path = reports / "6_drc_count.rpt"
    database_path = reports / "6_drc.lyrdb"
    text = read_text(count_path).strip()
    if not re.fullmatch(r"\d+", text):
        raise ReportError(f"{count_path} holds no count: {text[:60]!r}")
    database = read_text(database_path)
    if "<report-database>" not in database or "<categories>" not in database:
        raise ReportError(f"{database_path} is not a KLayout report database")
    return int(text)


def final_design(logs, results):
    metrics_path = logs / "6_report.json"
    def_path = results / "6_final.def"
    metrics = read_metrics(metrics_path)
    electrical = sum(metric_count(metrics, f"finish__timing__drv__{kind}", metrics_path)
                     for kind in ("max_slew", "max_cap", "max_fanout"))
    cells = metric_count(metrics, "finish__design__instance__count__stdcell", metrics_path)
    match = re.search(r"^UNITS DISTANCE MICRONS (\d+) ;.*?^DIEAREA \( (-?\d+) (-?\d+) \) \( (-?\d+) (-?\d+) \) ;",
                      read_text(def_path), flags=re.MULTILINE | re.DOTALL)
    if not match:
        raise ReportError(f"{def_path} gives no units and die area")
    scale, left, bottom, right, top = (int(value) for value in match.groups())
    return electrical, cells, (right - left) / scale, (top - bottom) / scale


def corner_slack(path):
    text = read_text(path)
    slack = {}
    for name in ("setup_slack_ns", "hold_slack_ns", "check_setup_lines"):
        found = re.findall(rf"^{name} (\S+)$", text, flags=re.MULTILINE)
        if len(found) != 1:
            raise ReportError(f"{path} gives {len(found)} lines of {name}, not one")
        try:
            slack[name] = float(found[0])
        except ValueError:
            raise ReportError(f"{path} gives {name} as {found[0]!r}")
    if slack["check_setup_lines"] != 0:
        raise ReportError(f"{path}: check_setup finds unconstrained or unclocked paths")
    for name in ("setup_slack_ns", "hold_slack_ns"):
        if not math.isfinite(slack[name]) or abs(slack[name]) >= 1e6:
            raise ReportError(f"{path} gives no timed path for {name} ({slack[name]})")
    return slack["setup_slack_ns"], slack["hold_slack_ns"]


def figures(work, timing):
    work = Path(work)
    logs, reports, results = (work / folder / STAGE for folder in ("logs", "reports", "results"))
    route = route_violations(logs, reports)
    antenna = antenna_violations(logs, reports)
    layout = layout_violations(reports)
    electrical, cells, width, height = final_design(logs, results)
    if sorted(timing) != ["fast", "slow"]:
        raise ReportError(f"timing reports given for {sorted(timing)}, not for the slow and fast corners")
    slacks = {corner: corner_slack(path) for corner, path in timing.items()}

    values = [
        ("route_drc", route),
        ("antenna_nets", antenna),
        ("klayout_drc", layout),
        ("electrical", electrical),
        ("violations", route + antenna + layout + electrical),
    ]
    for corner, (setup, hold) in slacks.items():
        values += [(f"setup_slack_{corner}_ns", setup), (f"hold_slack_{corner}_ns", hold)]
    values += [
        ("setup_slack_ns", min(setup for setup, _ in slacks.values())),
        ("hold_slack_ns", min(hold for _, hold in slacks.values())),
        ("cells", cells),
        ("die_width_um", width),
        ("die_height_um", height),
    ]
    return values


def corner_path(text):
    corner, separator, path = text.partition("=")
    if not separator or not re.fullmatch(r"[a-z]+", corner) or not path:
        raise argparse.ArgumentTypeError(f"expected CORNER=PATH, got {text!r}")
    return corner, path


def main():
    parser = argparse.ArgumentParser(description="Figures of the logic's ORFS run and its timing by corner.")
    parser.add_argument("work", help="WORK_HOME of the flow run")
    parser.add_argument("--timing", nargs="+", type=corner_path, required=True, metavar="CORNER=LOG",
                        help="log of flow/time.tcl at one corner")
    args = parser.parse_args()
    try:
        values = figures(args.work, dict(args.timing))
    except ReportError as error:
        print(f"flow: {error}", file=sys.stderr)
        return 1
    for name, value in values:
        print(f"{name} = {value:.3f}" if isinstance(value, float) else f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
