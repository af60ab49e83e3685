#!/usr/bin/env python3
"""The controller flow's three figures, read from its reports (scripts/flow.sh).

route_violations: detailed routing's violations after its last iteration, counted in the
  router's DRC report (one 'violation type:' entry each) and read from the route step's
  metrics (detailedroute__route__drc_errors); the two must agree.
setup_slack_ns, hold_slack_ns: the worst slack in a log of flow/report_slack.tcl (one
  corner's Liberty, the 5% derate): the least over every path's 'slack (MET|VIOLATED)' line,
  which must agree with the log's own 'worst slack max|min' line within 0.01 ns (the timer
  keeps times in single precision: about 4 ps at half the 100 us period).
Anything missing, garbled or inconsistent raises FigureError: no figure is printed then.
"""
import argparse
import json
import math
import re
import sys

DRC_METRIC = "detailedroute__route__drc_errors"


class FigureError(Exception):
    """A report is missing, garbled or disagrees with itself."""


def route_violations(drc_report: str, metrics_json: str) -> int:
    """Violations left by detailed routing; the report's count and the metric must agree."""
    try:
        metrics = json.loads(metrics_json)
    except json.JSONDecodeError as err:
        raise FigureError(f"route metrics are not JSON: {err}") from None
    if not isinstance(metrics, dict) or DRC_METRIC not in metrics:
        raise FigureError(f"route metrics have no {DRC_METRIC}")
    value = metrics[DRC_METRIC]
    if isinstance(value, bool) or not isinstance(value, int) or value < 0:
        raise FigureError(f"{DRC_METRIC} is {value!r}, not a count")
    entries = [line for line in drc_report.splitlines() if line.strip()]
    counted = sum(1 for line in entries if line.startswith("violation type:"))
    for line in entries:
        if not (line.startswith("violation type:") or line.startswith(("\tsrcs:", "\tbbox", "  srcs:", "  bbox"))):
            raise FigureError(f"DRC report line not understood: {line!r}")
    if counted != value:
        raise FigureError(f"DRC report lists {counted} violations, the metric says {value}")
    return counted


_SLACK = re.compile(r"^\s*(\S+)\s+slack \((MET|VIOLATED)\)\s*$")
_WORST = re.compile(r"^worst slack (max|min) (\S+)\s*$")


def judged(log: str) -> dict:
    """What a report_slack.tcl log judged: its liberty, odb, spef and sdc paths."""
    found = dict(re.findall(r"^report_slack: (liberty|odb|spef|sdc) (\S+)$", log, re.M))
    missing = {"liberty", "odb", "spef", "sdc"} - found.keys()
    if missing:
        raise FigureError(f"the slack report does not name its {', '.join(sorted(missing))}")
    return found


def worst_slack(log: str, check: str, corner: str, tolerance: float = 0.01) -> float:
    """Worst slack (ns) of a report_slack.tcl log for check 'max' (setup) or 'min' (hold),
    whose one Liberty must be the corner's ('slow' or 'fast' in its file name)."""
    if check not in ("max", "min"):
        raise ValueError(check)
    if "report_slack: done" not in log:
        raise FigureError("the slack report did not finish")
    liberty = judged(log)["liberty"].rsplit("/", 1)[-1]
    if corner not in liberty:
        raise FigureError(f"the {check} report read {liberty}, not the {corner} Liberty")
    header = re.search(r"^report_slack: derate early 0\.95 late 1\.05, check (\w+)$", log, re.M)
    if not header or header.group(1) != check:
        raise FigureError(f"the log is not a {check} report with the 5% derate")
    slacks = []
    for line in log.splitlines():
        m = _SLACK.match(line)
        if not m:
            continue
        value = _number(m.group(1))
        if (m.group(2) == "VIOLATED") != (value < 0):
            raise FigureError(f"slack {value} marked {m.group(2)}")
        slacks.append(value)
    if not slacks:
        raise FigureError("no path in the slack report")
    worst_lines = [m for m in map(_WORST.match, log.splitlines()) if m]
    if len(worst_lines) != 1 or worst_lines[0].group(1) != check:
        raise FigureError(f"no single 'worst slack {check}' line")
    stated = _number(worst_lines[0].group(2))
    worst = min(slacks)
    if abs(worst - stated) > tolerance:
        raise FigureError(f"worst path slack {worst} differs from the stated {stated}")
    return worst


def _number(text: str) -> float:
    try:
        value = float(text)
    except ValueError:
        raise FigureError(f"not a number: {text!r}") from None
    if not math.isfinite(value):
        raise FigureError(f"not a finite number: {text!r}")
    return value


def _read(path: str) -> str:
    try:
        with open(path, encoding="utf-8") as handle:
            return handle.read()
    except OSError as err:
        raise FigureError(f"cannot read {path}: {err.strerror}") from None


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--drc-report", required=True, help="the router's DRC report (5_route_drc.rpt)")
    parser.add_argument("--route-metrics", required=True, help="the route step's metrics (5_2_route.json)")
    parser.add_argument("--setup", required=True, help="report_slack.tcl log, slow Liberty, check max")
    parser.add_argument("--hold", required=True, help="report_slack.tcl log, fast Liberty, check min")
    args = parser.parse_args(argv)
    try:
        violations = route_violations(_read(args.drc_report), _read(args.route_metrics))
        setup_log, hold_log = _read(args.setup), _read(args.hold)
        setup = worst_slack(setup_log, "max", "slow")
        hold = worst_slack(hold_log, "min", "fast")
    except FigureError as err:
        print(f"flow_figures: FAILED: {err}", file=sys.stderr)
        return 1
    for name, log in (("setup", setup_log), ("hold", hold_log)):
        seen = judged(log)
        print(f"note: {name} slack from {seen['odb']} with {seen['liberty']} alone, "
              f"{seen['spef']}, {seen['sdc']} and a derate of 0.95 early, 1.05 late")
    print(f"route_violations = {violations}")
    print(f"setup_slack_ns = {setup:.4f}")
    print(f"hold_slack_ns = {hold:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
