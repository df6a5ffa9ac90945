#!/usr/bin/env python3
"""Stohold controller through the stock flow"""

import json
import math
import os
import re
import resource
import signal
import subprocess
import time
from pathlib import Path

import blocks
from blocks import BenchError

ROOT = Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "flow" / "stohold_ctrl.sh"
STAGES = Path("sky130hd") / "stohold_ctrl" / "base"
CORNERS = ("slow", "fast")
CHECKS = ("setup", "hold")
TIMEOUT = 25 * 60
# The corner report rounds to 0.1 ps, the flow's metrics keep more digits.
AGREEMENT_NS = 1e-3

SLACK_LINE = re.compile(r"^(\w+) (setup|hold) (-?\d+(?:\.\d+)?)$")
VIOLATION_LINE = re.compile(r"^violation type: \S.*$")
DETAIL_LINE = re.compile(r"^\s+(srcs:|bbox = )")


def parse_corner_slack(text, corners=CORNERS):
    """Worst setup and hold slack in ns at each corner, from lines "CORNER CHECK SLACK"."""
    slack = {}
    for line in text.splitlines():
        if not line.strip():
            continue
        match = SLACK_LINE.match(line.strip())
        if not match:
            raise BenchError(f"unreadable line in the corner slack report: {line!r}")
        corner, check, value = match.group(1), match.group(2), float(match.group(3))
        if (corner, check) in slack:
            raise BenchError(f"{check} slack at {corner} reported twice")
        slack[(corner, check)] = value
    missing = [f"{check} at {corner}" for corner in corners for check in CHECKS if (corner, check) not in slack]
    if missing:
        raise BenchError("the corner slack report lacks " + ", ".join(missing))
    extra = sorted({corner for corner, _ in slack} - set(corners))
    if extra:
        raise BenchError("the corner slack report has unexpected corners: " + ", ".join(extra))
    return slack


def worst_slack(slack, check):
    """The least slack of one check over every corner."""
    values = [value for (_, name), value in slack.items() if name == check]
    if not values:
        raise BenchError(f"no {check} slack")
    return min(values)


def count_route_violations(text):
    """Violations listed in detailed routing's DRC report; an empty report has none."""
    count = 0
    for line in text.splitlines():
        if not line.strip():
            continue
        if VIOLATION_LINE.match(line):
            count += 1
        elif not (count and DETAIL_LINE.match(line)):
            raise BenchError(f"unreadable line in the route DRC report: {line!r}")
    return count


def metric(metrics, name):
    """One finite number from a stage's metrics."""
    if name not in metrics:
        raise BenchError(f"the flow's metrics lack {name}")
    value = metrics[name]
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise BenchError(f"metric {name} is not a finite number: {value!r}")
    return float(value)


def check_against_metrics(slack, metrics):
    """The worst of the corners must be the flow's own worst slack."""
    for check in CHECKS:
        flow_value = metric(metrics, f"finish__timing__{check}__ws")
        if abs(worst_slack(slack, check) - flow_value) > AGREEMENT_NS:
            raise BenchError(f"worst {check} slack {worst_slack(slack, check):.4f} ns over the corners "
                             f"differs from the flow's {flow_value:.4f} ns")


def read_text(path):
    if not path.is_file():
        raise BenchError(f"the flow wrote no {path}")
    return path.read_text()


def read_metrics(path):
    try:
        return json.loads(read_text(path))
    except json.JSONDecodeError as error:
        raise BenchError(f"{path} is not JSON: {error}") from None


def run_flow(work):
    """Run the flow script in its own process group, so a time-out stops every tool."""
    environment = dict(os.environ, STOHOLD_FLOW_WORK=str(work))
    print(f"flow: {SCRIPT.relative_to(ROOT)} into {work}", flush=True)
    process = subprocess.Popen([str(SCRIPT)], cwd=ROOT, env=environment, start_new_session=True)
    try:
        status = process.wait(timeout=TIMEOUT)
    except subprocess.TimeoutExpired:
        os.killpg(process.pid, signal.SIGTERM)
        process.wait()
        raise BenchError(f"the flow ran past {TIMEOUT} s") from None
    if status != 0:
        raise BenchError(f"the flow script exited with {status}")


def main():
    # yield the cores to the loop benches, the longest path of a sign-off run
    os.nice(10)
    work = Path(os.environ["SIGNOFF_DIR"]) / "flow" if os.environ.get("SIGNOFF_DIR") else ROOT / "build" / "flow"
    with blocks.core_token():
        start = time.monotonic()
        run_flow(work)
        wall = time.monotonic() - start

    # Slack at each corner
    reports, logs = work / "reports" / STAGES, work / "logs" / STAGES
    slack = parse_corner_slack(read_text(reports / "6_corner_slack.rpt"))
    check_against_metrics(slack, read_metrics(logs / "6_report.json"))

    # Routing
    drc = count_route_violations(read_text(reports / "5_route_drc.rpt"))
    route_metrics = read_metrics(logs / "5_2_route.json")
    if drc != metric(route_metrics, "detailedroute__route__drc_errors"):
        raise BenchError(f"the route DRC report lists {drc} violations and the flow's metrics "
                         f"{metric(route_metrics, 'detailedroute__route__drc_errors'):.0f}")
    antenna = metric(route_metrics, "detailedroute__antenna__violating__nets")
    if antenna < 0:
        raise BenchError("the antenna check after routing did not run")

    # Figures
    figures = {"setup_slack_ns": worst_slack(slack, "setup"), "hold_slack_ns": worst_slack(slack, "hold")}
    for corner in CORNERS:
        for check in CHECKS:
            figures[f"{check}_slack_{corner}_ns"] = slack[(corner, check)]
    for name, value in figures.items():
        print(f"{name} = {value:.4f}")
    print(f"route_violations = {drc + antenna:.0f}")
    print(f"route_drc_violations = {drc}")
    print(f"antenna_violations = {antenna:.0f}")
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"cpu_s = {children.ru_utime + children.ru_stime:.0f}")
    print(f"wall_s = {wall:.0f}")


if __name__ == "__main__":
    blocks.run_bench(main, "flow")
