#!/usr/bin/env python3
"""ctrl through the kit's stock OpenROAD flow: slack at the slow and fast corners, and routing violations.

Runs in $SIGNOFF_DIR/flow (build/ctrl/flow without signoff) and prints the figures of bench ctrl_flow.
"""

import json
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

HERE = Path(__file__).resolve().parent
CONFIG = HERE / "config.mk"
ROOT = HERE.parents[1]
CORNERS = ("slow", "fast")
CHECKS = {"setup": "max", "hold": "min"}
DERATE = 0.05
CORES = 2

SLACK = re.compile(r"^\s*(-?\d+(?:\.\d+)?)\s+slack \((MET|VIOLATED)\)\s*$")
CORNER = re.compile(r"^Corner:\s*(\S+)\s*$")
PATH_TYPE = re.compile(r"^Path Type:\s*(\S+)\s*$")


class FlowError(Exception):
    pass


def worst_slack(text, corner, delay):
    """Least slack in one report_checks report, which must be of that corner and path type."""
    corners = [match.group(1) for match in map(CORNER.match, text.splitlines()) if match]
    types = [match.group(1) for match in map(PATH_TYPE.match, text.splitlines()) if match]
    slacks = [float(match.group(1)) for match in map(SLACK.match, text.splitlines()) if match]
    if not slacks:
        raise FlowError(f"no slack in the {corner} {delay} report")
    if len(corners) != len(slacks) or set(corners) != {corner}:
        raise FlowError(f"the {corner} {delay} report holds corners {corners}")
    if len(types) != len(slacks) or set(types) != {delay}:
        raise FlowError(f"the {corner} {delay} report holds path types {types}")
    return min(slacks)


def route_violations(metrics):
    """Violations left by the detailed router, from the flow's metrics of its route step."""
    key = "detailedroute__route__drc_errors"
    if key not in metrics:
        raise FlowError(f"{key} is not in the route metrics")
    value = metrics[key]
    if isinstance(value, bool) or not isinstance(value, int) or value < 0:
        raise FlowError(f"{key} is {value!r}")
    return value


def derates(sdc_text):
    """Early and late derate factors of the SDC that the flow wrote last."""
    found = {}
    for line in sdc_text.splitlines():
        match = re.fullmatch(r"\s*set_timing_derate\s+-(early|late)\s+(\d+(?:\.\d+)?)\s*", line)
        if match:
            found.setdefault(match.group(1), []).append(float(match.group(2)))
    if set(found) != {"early", "late"} or any(len(values) != 1 for values in found.values()):
        raise FlowError(f"the final SDC's derates are {found}")
    return found["early"][0], found["late"][0]


def run(work):
    flow_home = os.environ.get("FLOW_HOME")
    if not flow_home or not (Path(flow_home) / "Makefile").is_file():
        raise FlowError("FLOW_HOME does not hold the stock flow")
    shutil.rmtree(work, ignore_errors=True)
    work.mkdir(parents=True)
    command = ["make", "-f", str(Path(flow_home) / "Makefile"), f"DESIGN_CONFIG={CONFIG}", f"NUM_CORES={CORES}"]
    with open(work / "flow.log", "w") as log:
        result = subprocess.run(command, cwd=work, stdout=log, stderr=subprocess.STDOUT)
    if result.returncode != 0:
        tail = (work / "flow.log").read_text().splitlines()[-20:]
        raise FlowError("the flow failed:\n" + "\n".join(tail))


def figures(work):
    reports = work / "reports" / "ihp-sg13g2" / "ctrl" / "base"
    results = work / "results" / "ihp-sg13g2" / "ctrl" / "base"
    logs = work / "logs" / "ihp-sg13g2" / "ctrl" / "base"

    early, late = derates((results / "6_final.sdc").read_text())
    if early > 1 - DERATE or late < 1 + DERATE:
        raise FlowError(f"derates {early} and {late} are less than {DERATE:.0%}")

    values = {}
    for check, delay in CHECKS.items():
        for corner in CORNERS:
            text = (reports / f"6_final_{check}_{corner}.rpt").read_text()
            values[f"{check}_slack_{corner}_ns"] = worst_slack(text, corner, delay)
    values["route_violations"] = route_violations(json.loads((logs / "5_2_route.json").read_text()))
    return values


def main():
    work = Path(os.environ["SIGNOFF_DIR"]) / "flow" if "SIGNOFF_DIR" in os.environ else ROOT / "build" / "ctrl" / "flow"
    try:
        run(work.resolve())
        values = figures(work.resolve())
    except (FlowError, OSError, ValueError) as error:
        print(f"ctrl_flow: {error}", file=sys.stderr)
        return 1
    for name, value in values.items():
        print(f"{name} = {value:.3f}" if isinstance(value, float) else f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
