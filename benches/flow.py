#!/usr/bin/env python3
"""Stock OpenROAD flow of ss_control: route violations and the worst slack of its two corners."""

import json
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "flow" / "run.sh"
WORK = ROOT / "build" / "flow"
CORNERS = ("slow", "fast")
MINUTES = 25


class FlowError(RuntimeError):
    pass


def design_folder(work, kind):
    return work / kind / "sky130hd" / "ss_control" / "base"


def route_violations(path):
    """Violations left after the last iteration of the detailed router, from its metrics."""
    try:
        metrics = json.loads(path.read_text())
    except (OSError, ValueError) as error:
        raise FlowError(f"no route metrics in {path}: {error}") from None
    value = metrics.get("detailedroute__route__drc_errors") if isinstance(metrics, dict) else None
    if not isinstance(value, int) or isinstance(value, bool) or value < 0:
        raise FlowError(f"{path} has no count of route violations")
    return value


def corner_slack(text):
    """Setup and hold slack of each corner in the flow's corner report, in ns."""
    corners = {}
    current = None
    for number, line in enumerate(text.splitlines(), 1):
        fields = line.split()
        if not fields:
            continue
        if fields[0] == "corner" and len(fields) == 2:
            current = fields[1]
            if current in corners:
                raise FlowError(f"corner {current} appears twice")
            corners[current] = {}
            continue
        if current is None or len(fields) != 2 or not re.fullmatch(r"-?\d+(\.\d+)?", fields[1]):
            raise FlowError(f"line {number} of the corner report is garbled: {line!r}")
        if fields[0] in corners[current]:
            raise FlowError(f"{fields[0]} appears twice for corner {current}")
        corners[current][fields[0]] = float(fields[1])

    for corner in CORNERS:
        for name in ("setup_slack_ns", "hold_slack_ns"):
            if name not in corners.get(corner, {}):
                raise FlowError(f"the corner report has no {name} for corner {corner}")
    return corners


def worst_slack(corners):
    return {name: min(corners[corner][name] for corner in CORNERS)
            for name in ("setup_slack_ns", "hold_slack_ns")}


def read_reports(work):
    try:
        text = (design_folder(work, "reports") / "6_corner_slack.rpt").read_text()
    except OSError as error:
        raise FlowError(f"no corner report: {error}") from None
    result = worst_slack(corner_slack(text))
    result["route_violations"] = route_violations(design_folder(work, "logs") / "5_2_route.json")
    return result


def run_flow(work, log):
    # The flow's make rules do not follow every setting, so each run starts empty.
    shutil.rmtree(work, ignore_errors=True)
    work.mkdir(parents=True)
    try:
        with open(log, "w") as output:
            done = subprocess.run(["bash", str(SCRIPT), str(work)], stdout=output, stderr=subprocess.STDOUT,
                                  timeout=MINUTES * 60)
    except (OSError, subprocess.TimeoutExpired) as error:
        raise FlowError(f"the flow did not run: {error}") from None
    if done.returncode != 0:
        raise FlowError(f"the flow exited with {done.returncode}; see {log}")


def main():
    record = Path(os.environ.get("SIGNOFF_DIR") or WORK)
    try:
        run_flow(WORK, WORK / "flow.log")
        result = read_reports(WORK)
    except FlowError as error:
        print(f"flow bench failed: {error}", file=sys.stderr)
        return 1
    if record != WORK:
        record.mkdir(parents=True, exist_ok=True)
        for report in ("6_corner_slack.rpt", "6_corner_paths.rpt", "6_finish.rpt"):
            shutil.copy(design_folder(WORK, "reports") / report, record)
        shutil.copy(WORK / "flow.log", record)
    for name in ("route_violations", "setup_slack_ns", "hold_slack_ns"):
        print(f"{name} = {result[name]}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
