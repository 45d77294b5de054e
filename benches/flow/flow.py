#!/usr/bin/env python3
"""sailclock_cal through the stock OpenROAD flow."""
import json
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

BENCH = Path(__file__).resolve().parent
CONFIG = BENCH / "config.mk"
DESIGN = "sailclock_cal"
PLATFORM = "sky130hd"
STEPS = ("synth", "floorplan", "place", "cts", "route", "finish")
CORNERS = ("slow", "fast")
CHECKS = ("setup", "hold")
# Both reports round to about 0.1 ps
AGREEMENT_NS = 0.001


class FlowError(Exception):
    pass


def log(text):
    print(f"flow: {text}", flush=True)


def required_env(name):
    value = os.environ.get(name)
    if not value:
        raise FlowError(f"{name} is not set")
    return value


def flow_env(work):
    env = dict(os.environ)
    # Yosys's ABC hangs on this machine under a long TMPDIR or with TERM unset or dumb
    env.update(TMPDIR="/tmp", TERM="xterm", WORK_HOME=str(work))
    return env


def make(work, target, log_path):
    flow_home = required_env("FLOW_HOME")
    command = ["make", "-f", f"{flow_home}/Makefile", f"DESIGN_CONFIG={CONFIG}", f"WORK_HOME={work}", target]
    with open(log_path, "a") as stream:
        result = subprocess.run(command, stdout=stream, stderr=subprocess.STDOUT, env=flow_env(work))
    if result.returncode != 0:
        raise FlowError(f"make {target} failed with exit code {result.returncode}, see {log_path}")


def folders(work):
    tail = Path(PLATFORM) / DESIGN / "base"
    return {name: work / name / tail for name in ("logs", "objects", "reports", "results")}


def read_metrics(path):
    try:
        return json.loads(path.read_text())
    except FileNotFoundError:
        raise FlowError(f"missing metrics {path}") from None
    except json.JSONDecodeError as error:
        raise FlowError(f"unreadable metrics {path}: {error}") from None


def metric(metrics, key, path):
    value = metrics.get(key)
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise FlowError(f"no number for {key} in {path}")
    return value


def route_violations(logs):
    path = logs / "5_2_route.json"
    count = metric(read_metrics(path), "detailedroute__route__drc_errors", path)
    if count != int(count) or count < 0:
        raise FlowError(f"odd violation count {count} in {path}")
    return int(count)


def corner_slacks(reports):
    path = reports / "6_corners.rpt"
    if not path.is_file():
        raise FlowError(f"missing report {path}")
    slacks = {}
    for number, line in enumerate(path.read_text().splitlines(), 1):
        match = re.fullmatch(r"(\w+) (setup|hold) (-?\d+\.\d+)", line.strip())
        if not match:
            raise FlowError(f"unparsed line {number} of {path}: {line!r}")
        corner, check, value = match.groups()
        slacks[corner, check] = float(value)
    for corner in CORNERS:
        for check in CHECKS:
            if (corner, check) not in slacks:
                raise FlowError(f"no {check} slack at {corner} in {path}")
            # OpenSTA gives a huge slack where a corner has no constrained path
            if abs(slacks[corner, check]) > 1e3:
                raise FlowError(f"no {check} path timed at {corner} in {path}")
    return slacks


def check_against_metrics(slacks, logs):
    # Check the per-corner figures against the flow's own worst slacks
    path = logs / "6_report.json"
    metrics = read_metrics(path)
    for check in CHECKS:
        stock = metric(metrics, f"finish__timing__{check}__ws", path)
        ours = min(slacks[corner, check] for corner in CORNERS)
        if abs(stock - ours) > AGREEMENT_NS:
            raise FlowError(f"worst {check} slack {ours} ns in 6_corners.rpt, {stock} ns in {path}")


def check_clock_gate(results):
    path = results / "6_final.v"
    if not path.is_file():
        raise FlowError(f"missing netlist {path}")
    if not re.search(r"\bsky130_fd_sc_hd__dlclkp_\d+\s+clock_gate\b", path.read_text()):
        raise FlowError(f"clock_gate is not a dlclkp cell in {path}")


def main():
    required_env("PDK_ROOT")
    # Start from an empty work folder
    work = Path(required_env("SIGNOFF_DIR")).resolve() / "orfs"
    if work.exists():
        shutil.rmtree(work)
    work.mkdir(parents=True)
    make_log = work / "make.log"

    # Run the flow step by step
    for step in STEPS:
        log(step)
        make(work, step, make_log)

    # Read the reports
    log("reading reports")
    paths = folders(work)
    check_clock_gate(paths["results"])
    violations = route_violations(paths["logs"])
    slacks = corner_slacks(paths["reports"])
    check_against_metrics(slacks, paths["logs"])

    print(f"route_violations = {violations}")
    for corner in CORNERS:
        worst = min(slacks[corner, check] for check in CHECKS)
        print(f"{corner}_slack_ns = {worst:.4f}")


if __name__ == "__main__":
    try:
        main()
    except FlowError as error:
        print(f"flow: error: {error}", file=sys.stderr)
        sys.exit(1)
