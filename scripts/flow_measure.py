#!/usr/bin/env python3
# ============================================================================
# flow_measure.py    figures of the logic's OpenROAD flow run
# ============================================================================
#
# Usage: python3 scripts/flow_measure.py WORK_DIR     (the folder of flow/run.sh)

import json
import re
import sys
from pathlib import Path

import numpy as np

STAGE_PATH = Path("sky130hd") / "tislope_ctrl" / "base"
CORNERS = ("slow", "fast")

SLACK_LINE = re.compile(r"^\s*(-?\d+(?:\.\d+)?)\s+slack \((MET|VIOLATED)\)\s*$")


class FlowError(Exception):
    pass


# ----------------------------------------------------------------------------
# Readers
# ----------------------------------------------------------------------------

def read_text(path):
    try:
        return Path(path).read_text()
    except OSError as error:
        raise FlowError(f"cannot read {path}: {error.strerror}") from None


def worst_slack(path, corner):
    """Worst slack of an OpenSTA report_checks report, over its path groups."""
    text = read_text(path)
    slacks = []
    for line in text.splitlines():
        if "slack (" not in line:
            continue
        match = SLACK_LINE.match(line)
        if not match:
            raise FlowError(f"{path}: cannot read slack line '{line.strip()}'")
        value = float(match.group(1))
        # A slack whose sign disagrees with its verdict is a garbled report
        if (value < 0) != (match.group(2) == "VIOLATED"):
            raise FlowError(f"{path}: slack {value} marked {match.group(2)}")
        slacks.append(value)

    corners = set(re.findall(r"^(?:Corner|Scene): (\S+)", text, re.MULTILINE))
    if not slacks:
        raise FlowError(f"{path}: no path with a slack")
    if corners != {corner}:
        raise FlowError(f"{path}: paths of corners {sorted(corners)}, not {corner}")
    return float(np.min(slacks))


def metric(path, key):
    """One number from a metrics file of the flow."""
    try:
        metrics = json.loads(read_text(path))
    except json.JSONDecodeError as error:
        raise FlowError(f"{path}: not JSON ({error.msg})") from None
    value = metrics.get(key) if isinstance(metrics, dict) else None
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise FlowError(f"{path}: no number under {key}")
    return value


def count(path):
    """A count file that holds one whole number, such as KLayout's DRC count."""
    text = read_text(path).strip()
    if not re.fullmatch(r"\d+", text):
        raise FlowError(f"{path}: not a count: '{text[:40]}'")
    return int(text)


# ----------------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------------

def figures(work):
    work = Path(work)
    logs = work / "logs" / STAGE_PATH
    reports = work / "reports" / STAGE_PATH

    # run.sh writes this last, after every stage has ended without an error
    elapsed = re.search(r"flow took (\d+) s", read_text(work / "elapsed.txt"))
    if not elapsed:
        raise FlowError(f"{work / 'elapsed.txt'}: no run time")

    # Violations: the router's DRC count and its antenna nets after repair,
    # then KLayout's DRC count on the final GDS
    route_drc = metric(logs / "5_2_route.json", "detailedroute__route__drc_errors")
    antenna_nets = metric(logs / "5_2_route.json", "detailedroute__antenna__violating__nets")
    klayout_drc = count(reports / "6_drc_count.rpt")

    result = {"violations": int(route_drc + antenna_nets + klayout_drc),
              "route_drc": int(route_drc),
              "antenna_nets": int(antenna_nets),
              "klayout_drc": klayout_drc}

    for check in ("setup", "hold"):
        slacks = [worst_slack(reports / f"sta_{check}_{corner}.rpt", corner) for corner in CORNERS]
        for corner, slack in zip(CORNERS, slacks):
            result[f"{check}_slack_{corner}_ns"] = slack
        result[f"{check}_slack_ns"] = float(np.min(slacks))

    # Standard cells without fill, tap cells included
    result["area_um2"] = metric(logs / "6_report.json", "finish__design__instance__area__stdcell")
    result["cell_count"] = int(metric(logs / "6_report.json", "finish__design__instance__count__stdcell"))
    result["flow_s"] = int(elapsed.group(1))
    return result


def main(argv):
    if len(argv) != 2:
        print("usage: flow_measure.py WORK_DIR", file=sys.stderr)
        return 2
    try:
        result = figures(argv[1])
    except FlowError as error:
        print(f"flow_measure: {error}", file=sys.stderr)
        return 1

    for name, value in result.items():
        text = f"{value:.4f}" if isinstance(value, float) else str(value)
        print(f"{name} = {text}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
