import csv
import json
import math
import os
import re
import shutil
import subprocess
import sys
import time

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CONFIG = os.path.join(ROOT, "flow", "config.mk")
CORNER_TIMING = os.path.join(ROOT, "flow", "corner_timing.tcl")
CORNERS = ["slow", "fast"]
LARGEST_SLACK_NS = 1.0e3  # an unconstrained design reports an infinite slack
CHECKS = ["setup", "hold"]


class FlowError(Exception):
    pass


def route_violations(path):
    """Routing DRC errors plus nets that break the antenna rule, from the detailed route metrics."""
    try:
        with open(path) as handle:
            metrics = json.load(handle)
    except (OSError, ValueError) as error:
        raise FlowError(f"cannot read the route metrics {path}: {error}")
    if not isinstance(metrics, dict):
        raise FlowError(f"{path} holds no metrics")
    total = 0
    for key in ["detailedroute__route__drc_errors", "detailedroute__antenna__violating__nets"]:
        value = metrics.get(key)
        if isinstance(value, bool) or not isinstance(value, int) or value < 0:
            raise FlowError(f"{path} gives {key} as {value!r}")
        total += value
    return total


def corner_slack(text, name):
    """The one 'NAME value' line that corner_timing.tcl prints, in ns."""
    values = re.findall(rf"^{name} (\S+)$", text, re.MULTILINE)
    if len(values) != 1:
        raise FlowError(f"expected one {name} line, found {len(values)}")
    return finite_slack(values[0], name)


def finite_slack(value, what):
    try:
        slack = float(value)
    except ValueError:
        raise FlowError(f"{what} reads {value!r}")
    if not math.isfinite(slack) or abs(slack) > LARGEST_SLACK_NS:
        raise FlowError(f"{what} of {slack} ns means an unconstrained path")
    return slack


def group_slacks(text):
    """Worst slack of each path group, keyed by (group, check), from the group_slack_ns lines."""
    slacks = {}
    for line in text.splitlines():
        if not line.startswith("group_slack_ns"):
            continue
        match = re.fullmatch(r"group_slack_ns (setup|hold) (\S+) (\S.*)", line.strip())
        if not match:
            raise FlowError(f"cannot read the line {line!r}")
        check, value, group = match.groups()
        if (group, check) in slacks:
            raise FlowError(f"two {check} slacks for the path group {group}")
        slacks[(group, check)] = finite_slack(value, f"{check} slack of {group}")
    if not any(check == "setup" for _, check in slacks):
        raise FlowError("no path group was timed for setup")
    return slacks


def check_groups(groups, setup, hold):
    """The worst group slack of each check must be the design's worst slack."""
    for check, total in [("setup", setup), ("hold", hold)]:
        values = [slack for (_, name), slack in groups.items() if name == check]
        if not values or abs(min(values) - total) > 1.0e-3:
            raise FlowError(f"the path groups give a worst {check} slack of {min(values, default=None)} ns, "
                            f"the design {total} ns")


def group_line(name, slacks):
    parts = []
    for check in CHECKS:
        value = slacks.get(check)
        parts.append(f"{check} slack {value:.4f} ns" if value is not None else f"no {check} path")
    return f"{name}: {', '.join(parts)}"


def worst_groups(corner_groups):
    """The least slack of each path group and check over the corners."""
    worst_slacks = {}
    for groups in corner_groups.values():
        for key, slack in groups.items():
            worst_slacks[key] = min(slack, worst_slacks.get(key, slack))
    return worst_slacks


def write_groups(path, corner_groups):
    rows = [(corner, group, check, f"{slack:.4f}")
            for corner, groups in corner_groups.items()
            for (group, check), slack in sorted(groups.items())]
    rows += [("worst", group, check, f"{slack:.4f}")
             for (group, check), slack in sorted(worst_groups(corner_groups).items())]
    with open(path, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["corner", "path_group", "check", "slack_ns"])
        writer.writerows(rows)


def by_group(groups):
    named = {}
    for (group, check), slack in groups.items():
        named.setdefault(group, {})[check] = slack
    return named


def worst(slacks):
    if not slacks:
        raise FlowError("no corner was timed")
    return min(slacks.values())


def run(command, log, env=None):
    with open(log, "w") as handle:
        result = subprocess.run(command, stdout=handle, stderr=subprocess.STDOUT, env=env, cwd=ROOT)
    if result.returncode != 0:
        with open(log) as handle:
            sys.stdout.write("".join(handle.readlines()[-30:]))
        raise FlowError(f"{command[0]} stopped with status {result.returncode}, see {log}")


def make_variable(make, name):
    text = subprocess.run(make + ["-s", f"print-{name}"], capture_output=True, text=True, cwd=ROOT).stdout
    match = re.search(rf"^{name}: (\S+)\s*$", text, re.MULTILINE)
    if not match:
        raise FlowError(f"the flow gives no single {name}")
    return match.group(1)


def work_folder(environ):
    """The flow's folder inside the SIGNOFF_DIR of this run."""
    run_dir = environ.get("SIGNOFF_DIR")
    if not run_dir:
        raise FlowError("SIGNOFF_DIR is not set; run the flow through signoff, which gives each run its folder")
    return os.path.join(os.path.abspath(run_dir), "flow")


def main():
    work = work_folder(os.environ)
    flow_home = os.environ.get("FLOW_HOME", "/opt/orfs/flow")
    make = ["make", "-C", flow_home, f"DESIGN_CONFIG={CONFIG}", f"WORK_HOME={work}", "NUM_CORES=2"]

    # CLEAN BUILD
    shutil.rmtree(work, ignore_errors=True)
    os.makedirs(work)
    start = time.monotonic()
    run(make + ["finish"], os.path.join(work, "flow.log"))
    print(f"flow finished in {time.monotonic() - start:.0f} s")

    # ROUTING
    logs = os.path.join(work, "logs", "sky130hd", "sequencer", "base")
    results = os.path.join(work, "results", "sky130hd", "sequencer", "base")
    violations = route_violations(os.path.join(logs, "5_2_route.json"))

    # TIMING AT EACH CORNER
    setup = {}
    hold = {}
    corner_groups = {}
    for corner in CORNERS:
        env = dict(os.environ)
        env.update({
            "SEQUENCER_ODB": os.path.join(results, "6_final.odb"),
            "SEQUENCER_FINAL_SDC": os.path.join(results, "6_final.sdc"),
            "SEQUENCER_SPEF": os.path.join(results, "6_final.spef"),
            "SEQUENCER_LIBERTY": make_variable(make, f"{corner.upper()}_LIB_FILES"),
        })
        log = os.path.join(work, f"timing_{corner}.log")
        run(["openroad", "-no_init", "-exit", CORNER_TIMING], log, env)
        with open(log) as handle:
            text = handle.read()
        setup[corner] = corner_slack(text, "setup_slack_ns")
        hold[corner] = corner_slack(text, "hold_slack_ns")
        corner_groups[corner] = group_slacks(text)
        check_groups(corner_groups[corner], setup[corner], hold[corner])
        print(f"{corner} corner: setup slack {setup[corner]:.4f} ns, hold slack {hold[corner]:.4f} ns")
        for group, slacks in sorted(by_group(corner_groups[corner]).items()):
            print(group_line(f"{corner} corner, path group {group}", slacks))

    # PATH GROUPS OVER BOTH CORNERS
    for group, slacks in sorted(by_group(worst_groups(corner_groups)).items()):
        print(group_line(f"worst of path group {group}", slacks))
    write_groups(os.path.join(work, "path_groups.csv"), corner_groups)

    print(f"route_violations = {violations}")
    print(f"setup_slack_ns = {worst(setup):.4f}")
    print(f"hold_slack_ns = {worst(hold):.4f}")


if __name__ == "__main__":
    try:
        main()
    except FlowError as error:
        print(f"flow: {error}")
        sys.exit(1)
