# ----------------------------------------------------------------------
# flow.py  Tuning logic through the OpenROAD flow, with its reports
# ----------------------------------------------------------------------

import json
import math
import re
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "flow/run.sh"
WORK = ROOT / "build/flow"
DESIGN = "ihp-sg13g2/lavbiq_tune/base"
CORNERS = ("slow", "fast")
LIMIT = 1800

SLACK = re.compile(r"^corner (\S+) setup_ns (\S+) hold_ns (\S+)$")
VIOLATION = re.compile(r"^violation type:")


class FlowError(RuntimeError):
    """A flow run or report that gives no figure."""


def number(text, what):
    try:
        value = float(text)
    except ValueError:
        raise FlowError(f"{what} is not a number: {text}") from None
    if not math.isfinite(value):
        raise FlowError(f"{what} is not finite: {text}")
    return value


def metric(metrics, key, what):
    if key not in metrics:
        raise FlowError(f"{what}: no {key} in the flow's metrics")
    value = metrics[key]
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise FlowError(f"{what}: {key} is {value!r}")
    return value


def corner_slacks(text):
    """Setup and hold worst slack (ns) of each corner of the slack report."""
    found = {}
    for line in text.splitlines():
        if not line.strip():
            continue
        match = SLACK.match(line.strip())
        if not match:
            raise FlowError(f"unread line in the slack report: {line}")
        corner, setup, hold = match.groups()
        if corner in found:
            raise FlowError(f"corner {corner} is reported twice")
        found[corner] = (number(setup, f"{corner} setup slack"), number(hold, f"{corner} hold slack"))
    missing = [corner for corner in CORNERS if corner not in found]
    if missing:
        raise FlowError("no slack for corner " + ", ".join(missing))
    return found


def route_violations(report, metrics):
    """Detailed-route DRC count, which the router's report and its metric must agree on."""
    listed = sum(1 for line in report.splitlines() if VIOLATION.match(line))
    counted = metric(metrics, "detailedroute__route__drc_errors", "detailed route")
    if listed != counted:
        raise FlowError(f"the router's report lists {listed} violations and its metric {counted}")
    return counted


def antenna_violations(metrics):
    """Nets and pins that break the antenna rule after detailed routing."""
    return (metric(metrics, "detailedroute__antenna__violating__nets", "antenna check")
            + metric(metrics, "detailedroute__antenna__violating__pins", "antenna check"))


def fresh(path, start):
    """The text of a report that the flow wrote after start."""
    if not path.is_file():
        raise FlowError(f"missing report {path}")
    if path.stat().st_mtime < start:
        raise FlowError(f"{path} is older than this run")
    return path.read_text()


def figures(work, start):
    reports = work / "reports" / DESIGN
    logs = work / "logs" / DESIGN
    try:
        route = json.loads(fresh(logs / "5_2_route.json", start))
        final = json.loads(fresh(logs / "6_report.json", start))
    except json.JSONDecodeError as error:
        raise FlowError(f"unreadable metrics: {error}") from error
    slacks = corner_slacks(fresh(reports / "6_corner_slack.rpt", start))

    values = {"drc_violations": route_violations(fresh(reports / "5_route_drc.rpt", start), route),
              "antenna_violations": antenna_violations(route)}
    for corner in CORNERS:
        values[f"setup_{corner}_ns"], values[f"hold_{corner}_ns"] = slacks[corner]
    values["cells"] = metric(final, "finish__design__instance__count__stdcell", "cell count")
    values["area_um2"] = metric(final, "finish__design__instance__area__stdcell", "cell area")
    return values


def main():
    start = time.time()
    try:
        result = subprocess.run(["sh", SCRIPT], timeout=LIMIT)
    except (OSError, subprocess.TimeoutExpired) as error:
        raise FlowError(f"flow: {error}") from error
    if result.returncode != 0:
        raise FlowError(f"the flow exited with {result.returncode}, see {WORK / 'flow.log'}")
    wall = time.time() - start

    for name, value in figures(WORK, start).items():
        print(f"{name} = {value:.4f}" if isinstance(value, float) else f"{name} = {value}")
    print(f"wall_s = {wall:.0f}")


if __name__ == "__main__":
    try:
        main()
    except FlowError as error:
        print(f"flow bench: {error}", file=sys.stderr)
        sys.exit(1)
