#!/usr/bin/env python3
import json
import math
import os
import shutil
import subprocess
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CONFIG = os.path.join(ROOT, "flow", "stim_seq", "config.mk")
WORK = os.path.join(ROOT, "build", "flow")
PLATFORM = "sky130hd"
DESIGN = "stim_seq"


class FlowError(Exception):
    pass


def metric(path, key):
    try:
        with open(path) as handle:
            metrics = json.load(handle)
    except OSError as error:
        raise FlowError(f"cannot read {path}: {error.strerror}")
    except ValueError:
        raise FlowError(f"{path} is not a metrics report")
    if not isinstance(metrics, dict) or key not in metrics:
        raise FlowError(f"{path} has no {key}")
    value = metrics[key]
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise FlowError(f"{path}: {key} is {value!r}, not a number")
    return value


def figures(work):
    logs = os.path.join(work, "logs", PLATFORM, DESIGN, "base")
    finish = os.path.join(logs, "6_report.json")
    route = os.path.join(logs, "5_2_route.json")

    # the finish stage times both corners with the extracted parasitics
    setup = metric(finish, "finish__timing__setup__ws")
    hold = metric(finish, "finish__timing__hold__ws")
    violations = metric(route, "detailedroute__route__drc_errors")
    if violations != int(violations) or violations < 0:
        raise FlowError(f"{route}: violation count {violations} is not a count")
    return {"setup_slack_ns": setup, "hold_slack_ns": hold, "route_violations": int(violations)}


def run_flow(work):
    flow_home = os.environ.get("FLOW_HOME") or "/opt/orfs/flow"
    env = dict(os.environ, FLOW_HOME=flow_home, PDK_ROOT=os.environ.get("PDK_ROOT") or "/opt/pdk")

    # every run starts from RTL, so no figure comes from an older layout
    for folder in ("logs", "objects", "reports", "results"):
        shutil.rmtree(os.path.join(work, folder, PLATFORM, DESIGN), ignore_errors=True)
    os.makedirs(work, exist_ok=True)

    log_path = os.path.join(work, "flow.log")
    command = ["make", "-f", os.path.join(flow_home, "Makefile"),
               f"DESIGN_CONFIG={CONFIG}", f"WORK_HOME={work}"]
    with open(log_path, "w") as log:
        status = subprocess.call(command, cwd=work, env=env, stdout=log, stderr=subprocess.STDOUT)
    if status != 0:
        with open(log_path) as log:
            sys.stderr.writelines(log.readlines()[-30:])
        raise FlowError(f"the flow stopped with status {status} (see {log_path})")


def main():
    try:
        run_flow(WORK)
        results = figures(WORK)
    except FlowError as error:
        print(f"seq_flow: {error}", file=sys.stderr)
        return 1
    print(f"setup_slack_ns = {results['setup_slack_ns']:.4f}")
    print(f"hold_slack_ns = {results['hold_slack_ns']:.4f}")
    print(f"route_violations = {results['route_violations']}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
