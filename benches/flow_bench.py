#!/usr/bin/env python3
"""Bench flow: the logic through the stock ORFS flow for asap7, and its routed timing at slow and fast."""
import argparse
import json
import math
import os
import resource
import shutil
import subprocess
import sys
import time

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CONFIG = os.path.join(ROOT, "flow", "config.mk")
REPORT = os.path.join(ROOT, "flow", "report.tcl")
THREADS = 2
# A slack longer than CKR's period means that nothing was timed (report.tcl starts from 1 s).
LONGEST_SLACK_NS = 2.5
CORNERS = ("slow", "fast")
REPORTS = os.path.join("reports", "asap7", "naplock", "base")
LOGS = os.path.join("logs", "asap7", "naplock", "base")

# figures that report.tcl writes for each corner
CORNER_KEYS = ("max_slack_ns", "min_slack_ns", "recovery_checks", "recovery_slack_ns",
               "removal_checks", "removal_slack_ns", "reset_paths", "crossing_paths", "gray_paths",
               "max_slew_violations", "max_capacitance_violations", "setup_warnings",
               "antenna_violations", "placement_errors", "unrouted_nets")
CORNER_VIOLATIONS = ("max_slew_violations", "max_capacitance_violations")
LAYOUT_VIOLATIONS = ("antenna_violations", "placement_errors", "unrouted_nets")


class FlowError(Exception):
    pass


def read_figures(path, keys):
    """The 'name value' lines of one corner's report, every key present and numeric."""
    if not os.path.isfile(path):
        raise FlowError(f"{path} is missing")
    figures = {}
    with open(path) as handle:
        for number, line in enumerate(handle, 1):
            if not line.strip():
                continue
            parts = line.split()
            if len(parts) != 2:
                raise FlowError(f"{path}:{number}: can't read {line.strip()!r}")
            try:
                value = float(parts[1])
            except ValueError:
                value = math.nan
            if not math.isfinite(value):
                raise FlowError(f"{path}:{number}: {parts[1]!r} is not a number")
            figures[parts[0]] = value
    missing = [key for key in keys if key not in figures]
    if missing:
        raise FlowError(f"{path} has no {', '.join(missing)}")
    return figures


def listed_violations(report_path):
    """Violations in a DRC report of the router's form, one 'violation type:' line each.

    The router writes the file when it finishes, empty when the layout is clean.
    """
    if not os.path.isfile(report_path):
        raise FlowError(f"{report_path} is missing")
    with open(report_path) as handle:
        return sum(1 for line in handle if line.lstrip().lower().startswith("violation type:"))


def count_drc(report_path, metrics_path):
    """Violations left by the detailed router, from its report, checked against its own metric."""
    listed = listed_violations(report_path)
    if not os.path.isfile(metrics_path):
        raise FlowError(f"{metrics_path} is missing")
    try:
        with open(metrics_path) as handle:
            metric = json.load(handle)["detailedroute__route__drc_errors"]
    except (ValueError, KeyError) as error:
        raise FlowError(f"{metrics_path}: no DRC count ({error})") from None
    if int(metric) != listed:
        raise FlowError(f"the router counted {metric} violations and its report lists {listed}")
    return listed


def judge(corners, drc, recheck):
    """Figures of the bench from the two corners' reports, the router's DRC count and the recheck's markers."""
    for corner, figures in corners.items():
        for check in ("recovery_checks", "removal_checks", "reset_paths", "crossing_paths", "gray_paths"):
            if figures[check] < 1:
                raise FlowError(f"{corner}: no {check.replace('_', ' ')}, so the reset or the crossings went untimed")
        for key in ("max_slack_ns", "min_slack_ns", "recovery_slack_ns", "removal_slack_ns"):
            if figures[key] > LONGEST_SLACK_NS:
                raise FlowError(f"{corner}: {key} is {figures[key]:g}, so no path was timed")
        if figures["setup_warnings"] > 0:
            raise FlowError(f"{corner}: check_setup found unclocked or unconstrained points")
    first = corners[CORNERS[0]]
    violations = drc + sum(int(first[key]) for key in LAYOUT_VIOLATIONS)
    violations += sum(int(figures[key]) for figures in corners.values() for key in CORNER_VIOLATIONS)
    result = {"violations": violations, "drc_violations": drc, "recheck_drc_markers": recheck}
    for key in LAYOUT_VIOLATIONS:
        result[key] = int(first[key])
    for corner, figures in corners.items():
        result[f"slack_{corner}_ns"] = min(figures["max_slack_ns"], figures["min_slack_ns"])
        result[f"setup_slack_{corner}_ns"] = figures["max_slack_ns"]
        result[f"hold_slack_{corner}_ns"] = figures["min_slack_ns"]
        result[f"recovery_slack_{corner}_ns"] = figures["recovery_slack_ns"]
        result[f"removal_slack_{corner}_ns"] = figures["removal_slack_ns"]
    return result


def make(flow_home, work, log, *arguments, environment=None):
    command = ["make", "-C", flow_home, f"DESIGN_CONFIG={CONFIG}", f"NAPLOCK_ROOT={ROOT}",
               f"WORK_HOME={work}", f"NUM_CORES={THREADS}", *arguments]
    with open(log, "w") as handle:
        return subprocess.run(command, stdout=handle, stderr=subprocess.STDOUT,
                              env=environment or os.environ.copy()).returncode


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--run", default=os.environ.get("SIGNOFF_DIR", os.path.join(ROOT, "build", "flow")))
    parser.add_argument("--reports-only", action="store_true", help="report again on the run's last flow")
    args = parser.parse_args()

    flow_home = os.environ.get("FLOW_HOME", "")
    if not os.path.isfile(os.path.join(flow_home, "Makefile")):
        print(f"flow: no ORFS flow at FLOW_HOME={flow_home!r}", file=sys.stderr)
        sys.exit(1)
    run = os.path.abspath(args.run)
    work = os.path.join(run, "orfs")
    start = time.time()

    if not args.reports_only:
        shutil.rmtree(work, ignore_errors=True)
        os.makedirs(work)
        if make(flow_home, work, os.path.join(run, "flow.log")) != 0:
            print(f"flow: the ORFS flow failed, see {os.path.join(run, 'flow.log')}", file=sys.stderr)
            sys.exit(1)
    for name in [f"timing_{corner}.txt" for corner in CORNERS] + ["timing_slow.txt.drc"]:
        if os.path.exists(os.path.join(run, name)):
            os.remove(os.path.join(run, name))
    for corner in CORNERS:
        environment = dict(os.environ, NAPLOCK_CORNER=corner,
                           NAPLOCK_REPORT=os.path.join(run, f"timing_{corner}.txt"))
        code = make(flow_home, work, os.path.join(run, f"report_{corner}.log"), "run",
                    f"RUN_SCRIPT={REPORT}", f"RUN_LOG_NAME_STEM=naplock_{corner}", environment=environment)
        if code != 0:
            print(f"flow: the {corner} report failed, see report_{corner}.log", file=sys.stderr)
            sys.exit(1)

    try:
        corners = {corner: read_figures(os.path.join(run, f"timing_{corner}.txt"), CORNER_KEYS)
                   for corner in CORNERS}
        drc = count_drc(os.path.join(work, REPORTS, "5_route_drc.rpt"), os.path.join(work, LOGS, "5_2_route.json"))
        recheck = listed_violations(os.path.join(run, "timing_slow.txt.drc"))
        result = judge(corners, drc, recheck)
    except FlowError as error:
        print(f"flow: {error}", file=sys.stderr)
        sys.exit(1)

    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    for name, value in result.items():
        print(f"{name} = {value:.4f}" if isinstance(value, float) else f"{name} = {value}")
    print(f"flow_cpu_minutes = {(usage.ru_utime + usage.ru_stime) / 60:.2f}")
    print(f"flow_wall_minutes = {(time.time() - start) / 60:.2f}")


if __name__ == "__main__":
    main()
