#!/usr/bin/env python3
"""The sequencer through the stock OpenROAD flow: slack at each corner and routing violations."""
import argparse
import json
import math
import os
import re
import shutil
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CONFIG = ROOT / "logic" / "flow" / "config.mk"
PLATFORM = "ihp-sg13g2"
DESIGN = "sequencer"
CORNERS = ("slow", "fast")
DERATE = {"early": 0.95, "late": 1.05}
FLOW_FOLDERS = ("logs", "objects", "reports", "results")


class FlowError(Exception):
    pass


def stage_folder(work, kind):
    return Path(work) / kind / PLATFORM / DESIGN / "base"


def read_text(path):
    try:
        return Path(path).read_text()
    except OSError as error:
        raise FlowError(f"{path}: {error.strerror}")


def number(text, where):
    try:
        value = float(text)
    except ValueError:
        raise FlowError(f"{where}: '{text}' is no number")
    if not math.isfinite(value):
        raise FlowError(f"{where}: {text} is not finite")
    return value


def corner_slack(path):
    """{corner: (setup, hold)} in ns from the report written by logic/flow/corner_slack.tcl."""
    found = {}
    for line in read_text(path).splitlines():
        if not line.strip():
            continue
        match = re.fullmatch(r"corner (\w+) setup (\S+) hold (\S+)", line.strip())
        if not match:
            raise FlowError(f"{path}: unexpected line '{line.strip()}'")
        corner = match[1]
        if corner in found:
            raise FlowError(f"{path}: corner {corner} appears twice")
        found[corner] = (number(match[2], path), number(match[3], path))
    if sorted(found) != sorted(CORNERS):
        raise FlowError(f"{path}: corners {sorted(found)}, expected {sorted(CORNERS)}")
    return found


def metric(path, key):
    try:
        metrics = json.loads(read_text(path))
    except json.JSONDecodeError as error:
        raise FlowError(f"{path}: {error}")
    if not isinstance(metrics, dict) or key not in metrics:
        raise FlowError(f"{path}: no metric {key}")
    value = metrics[key]
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise FlowError(f"{path}: metric {key} is '{value}', no number")
    return number(str(value), path)


def count(path, key):
    value = metric(path, key)
    if value < 0 or value != int(value):
        raise FlowError(f"{path}: metric {key} is {value}, no count")
    return int(value)


def check_derate(path):
    """The flow's own copy of the constraints must carry the derate."""
    text = read_text(path)
    for side, factor in DERATE.items():
        found = re.findall(rf"(?m)^set_timing_derate\s+-{side}\s+(\S+)\s*$", text)
        if len(found) != 1:
            raise FlowError(f"{path}: {len(found)} set_timing_derate -{side} lines, expected one")
        if abs(number(found[0], path) - factor) > 1e-6:
            raise FlowError(f"{path}: derate -{side} is {found[0]}, expected {factor}")


def listed_violations(path):
    return sum(1 for line in read_text(path).splitlines() if line.startswith("violation type:"))


def figures(work):
    logs, reports, results = (stage_folder(work, kind) for kind in ("logs", "reports", "results"))
    check_derate(results / "6_1_fill.sdc")
    slack = corner_slack(reports / "6_corner_slack.rpt")

    # the flow's own worst slack over both corners must agree with the per-corner report
    for index, check in enumerate(("setup", "hold")):
        ours = min(slack[corner][index] for corner in CORNERS)
        flows = metric(logs / "6_report.json", f"finish__timing__{check}__ws")
        if abs(ours - flows) > 0.001:
            raise FlowError(f"worst {check} slack {ours} ns from the corner report, {flows} ns from the flow's metrics")

    route = logs / "5_2_route.json"
    drc = count(route, "detailedroute__route__drc_errors")
    listed = listed_violations(reports / "5_route_drc.rpt")
    if listed != drc:
        raise FlowError(f"{drc} routing violations in the metrics, {listed} in the report")
    antenna = count(route, "detailedroute__antenna__violating__nets")

    return {
        "slack_slow_ns": min(slack["slow"]),
        "slack_fast_ns": min(slack["fast"]),
        "route_violations": drc + antenna,
    }


def run_flow(work):
    flow_home = os.environ.get("FLOW_HOME")
    if not flow_home or not (Path(flow_home) / "Makefile").is_file():
        raise FlowError("FLOW_HOME does not point at the OpenROAD flow")
    work.mkdir(parents=True, exist_ok=True)
    for folder in FLOW_FOLDERS:
        shutil.rmtree(work / folder, ignore_errors=True)

    # Yosys's abc hangs with a long TMPDIR
    environment = os.environ | {"TMPDIR": "/tmp"}
    target = stage_folder(work, "logs") / "6_report.log"
    command = ["make", "-f", f"{flow_home}/Makefile", f"DESIGN_CONFIG={CONFIG}", f"WORK_HOME={work}",
               "NUM_CORES=1", str(target)]
    with open(work / "flow.log", "w") as log:
        done = subprocess.run(command, cwd=work, env=environment, stdout=log, stderr=subprocess.STDOUT,
                              stdin=subprocess.DEVNULL)
    if done.returncode != 0:
        raise FlowError(f"the flow exited with {done.returncode}; see {work / 'flow.log'}")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--work", type=Path, default=None,
                        help="flow folder (default: $SIGNOFF_DIR, else build/flow)")
    parser.add_argument("--reports-only", action="store_true", help="read the reports of an earlier run")
    arguments = parser.parse_args()
    work = arguments.work or Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "flow")
    work = work.resolve()

    try:
        if not arguments.reports_only:
            start = time.monotonic()
            run_flow(work)
            print(f"flow took {time.monotonic() - start:.0f} s")
        found = figures(work)
    except FlowError as error:
        print(f"flow: {error}", file=sys.stderr)
        return 1
    print(f"slack_slow_ns = {found['slack_slow_ns']:.4f}")
    print(f"slack_fast_ns = {found['slack_fast_ns']:.4f}")
    print(f"route_violations = {found['route_violations']}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
