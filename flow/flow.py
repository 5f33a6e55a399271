#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# flow.py    stock OpenROAD flow of the FSM, and its figures
# ----------------------------------------------------------------------------

import os
import re
import resource
import shutil
import subprocess
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
WORK = os.path.join(ROOT, "build", "flow")
PLATFORM = "ihp-sg13g2"
DESIGN = "cyclic_fsm"
CORNERS = ("slow", "fast")
CORES = 2

# Slack that OpenSTA gives an endpoint set with no constrained path
UNCONSTRAINED_NS = 1e20


class FlowError(Exception):
    pass


def read(path):
    try:
        with open(path) as handle:
            return handle.read()
    except OSError as error:
        raise FlowError(f"cannot read {path}: {error.strerror}")


def run_flow(flow_home):
    shutil.rmtree(WORK, ignore_errors=True)
    os.makedirs(WORK)
    command = ["make", "-f", os.path.join(flow_home, "Makefile"),
               f"FLOW_HOME={flow_home}",
               f"DESIGN_CONFIG={ROOT}/flow/config.mk",
               f"PROJECT_ROOT={ROOT}",
               f"WORK_HOME={WORK}",
               f"NUM_CORES={CORES}",
               "finish"]
    log = os.path.join(WORK, "flow.log")
    with open(log, "w") as handle:
        status = subprocess.run(command, cwd=WORK, stdout=handle,
                                stderr=subprocess.STDOUT).returncode
    if status != 0:
        tail = read(log).splitlines()[-20:]
        raise FlowError(f"the flow stopped with status {status}; see {log}\n"
                        + "\n".join(tail))


def route_violations(logs, reports):
    """Violations of the last detailed-routing pass, and antenna violations."""
    route_log = read(os.path.join(logs, "5_2_route.log"))
    counts = re.findall(r"Number of violations = (\d+)\.", route_log)
    if not counts:
        raise FlowError("5_2_route.log holds no count of routing violations")
    listed = read(os.path.join(reports, "5_route_drc.rpt")).count("violation type")
    routing = max(int(counts[-1]), listed)

    # The last check follows the antenna repair after detailed routing.
    nets = re.findall(r"Found (\d+) net violations\.", route_log)
    pins = re.findall(r"Found (\d+) pin violations\.", route_log)
    if not nets or not pins:
        raise FlowError("5_2_route.log holds no antenna check")
    return routing + int(nets[-1]) + int(pins[-1])


def corner_slack(reports):
    """Worst setup and hold slack over both corners, in ns."""
    path = os.path.join(reports, "6_corner_slack.rpt")
    slack = {}
    for number, line in enumerate(read(path).splitlines(), 1):
        match = re.fullmatch(r"(setup|hold) (\w+) (-?[0-9.]+(?:e[-+]?\d+)?)", line.strip())
        if not match:
            raise FlowError(f"{path}:{number}: cannot read '{line}'")
        check, corner, value = match.group(1), match.group(2), float(match.group(3))
        if (check, corner) in slack:
            raise FlowError(f"{path}:{number}: {check} at {corner} given twice")
        if abs(value) >= UNCONSTRAINED_NS:
            raise FlowError(f"{path}:{number}: no constrained {check} path at {corner}")
        slack[check, corner] = value
    missing = [f"{check} at {corner}" for check in ("setup", "hold") for corner in CORNERS
               if (check, corner) not in slack]
    if missing:
        raise FlowError(f"{path}: no slack for {', '.join(missing)}")
    return (min(slack["setup", corner] for corner in CORNERS),
            min(slack["hold", corner] for corner in CORNERS))


def main():
    flow_home = os.environ.get("FLOW_HOME")
    if not flow_home or not os.path.isfile(os.path.join(flow_home, "Makefile")):
        raise FlowError("FLOW_HOME does not point at the OpenROAD flow")

    run_flow(flow_home)
    used = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"flow CPU time {used.ru_utime + used.ru_stime:.0f} s, user and system")

    logs = os.path.join(WORK, "logs", PLATFORM, DESIGN, "base")
    reports = os.path.join(WORK, "reports", PLATFORM, DESIGN, "base")
    violations = route_violations(logs, reports)
    setup, hold = corner_slack(reports)
    print(f"route_violations = {violations}")
    print(f"setup_slack_ns = {setup:.4f}")
    print(f"hold_slack_ns = {hold:.4f}")


if __name__ == "__main__":
    try:
        main()
    except FlowError as error:
        print(f"flow: {error}", file=sys.stderr)
        sys.exit(1)
