#!/usr/bin/env python3
"""Print the routed sequencer's worst slack and violation count from the flow's build."""

import argparse
import json
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
TCL = ROOT / "flow" / "seq_flow.tcl"
SDC = ROOT / "flow" / "sequencer.sdc"
CONFIG = ROOT / "flow" / "config.mk"
DESIGN = Path("results/sky130hd/sequencer/base")
LOGS = Path("logs/sky130hd/sequencer/base")
REPORTS = Path("reports/sky130hd/sequencer/base")


class FlowError(Exception):
    pass


def config_value(name):
    # expand $(NAME) from the config's own assignments and the environment
    values = {"PDK_ROOT": os.environ.get("PDK_ROOT", "/opt/pdk")}
    for line in CONFIG.read_text().splitlines():
        match = re.match(r"(?:export\s+)?(\w+)\s*:?=\s*(.*)$", line.strip())
        if match:
            values[match.group(1)] = match.group(2).strip()

    def expand(text, depth=0):
        if depth > 10:
            raise FlowError(f"{CONFIG}: {name} does not expand")
        return re.sub(r"\$\((\w+)\)", lambda m: expand(values.get(m.group(1), ""), depth + 1), text)

    if name not in values:
        raise FlowError(f"{CONFIG} does not set {name}")
    files = expand(values[name]).split()
    if len(files) != 1 or not Path(files[0]).is_file():
        raise FlowError(f"{name} must name exactly one Liberty file, got {files}")
    return files[0]


def read_metric(path, key):
    try:
        metrics = json.loads(path.read_text())
    except (OSError, json.JSONDecodeError) as error:
        raise FlowError(f"cannot read metrics {path}: {error}")
    value = metrics.get(key)
    if not isinstance(value, int) or value < 0:
        raise FlowError(f"{path} has no count {key} (found {value!r})")
    return value


def read_report(path):
    try:
        return path.read_text()
    except OSError as error:
        raise FlowError(f"cannot read report {path}: {error.strerror}")


def route_violations(work):
    route_metrics = work / LOGS / "5_2_route.json"
    drc = read_metric(route_metrics, "detailedroute__route__drc_errors")
    antenna = read_metric(route_metrics, "detailedroute__antenna__violating__nets")

    # the reports must agree with the metrics
    listed = len(re.findall(r"^\s*violation type:", read_report(work / REPORTS / "5_route_drc.rpt"), re.M))
    if listed != drc:
        raise FlowError(f"5_route_drc.rpt lists {listed} violations, the metrics {drc}")
    antenna_report = read_report(work / REPORTS / "drt_antennas.log")
    if bool(antenna_report.strip()) != bool(antenna):
        raise FlowError(f"drt_antennas.log disagrees with the metrics' {antenna} antenna nets")
    return drc, antenna


def timing(work, log):
    environment = dict(os.environ,
                       SEQ_FLOW_RESULTS=str(work / DESIGN),
                       SEQ_SLOW_LIB=config_value("SLOW_LIB_FILES"),
                       SEQ_FAST_LIB=config_value("FAST_LIB_FILES"),
                       SEQ_SDC=str(SDC))
    command = ["openroad", "-exit", "-no_init", "-no_splash", "-threads", "1", str(TCL)]
    result = subprocess.run(command, capture_output=True, text=True, env=environment)
    text = result.stdout + result.stderr
    log.write_text(text)
    if result.returncode != 0:
        raise FlowError(f"openroad exited with {result.returncode}, see {log}")

    setup = re.search(r"check_setup begin\n(.*)check_setup end", text, re.S)
    if setup is None:
        raise FlowError(f"no check_setup result in {log}")
    if setup.group(1).strip():
        raise FlowError(f"check_setup is not clean, see {log}")

    slack = {}
    for kind in ("max", "min"):
        match = re.search(rf"^worst slack {kind} (-?\d+(?:\.\d+)?)$", text, re.M)
        if match is None:
            raise FlowError(f"no worst {kind} slack in {log}")
        slack[kind] = float(match.group(1))
    unrouted = re.search(r"^unrouted nets (\d+)$", text, re.M)
    routed = re.search(r"^routed nets (\d+)$", text, re.M)
    if unrouted is None or routed is None or int(routed.group(1)) == 0:
        raise FlowError(f"no net count in {log}")
    return slack, int(unrouted.group(1))


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--work", default="build/flow", help="the flow's WORK_HOME")
    parser.add_argument("--log", default=None, help="openroad log (default: in SIGNOFF_DIR or the work folder)")
    args = parser.parse_args(argv)

    work = Path(args.work).resolve()
    log = Path(args.log or Path(os.environ.get("SIGNOFF_DIR", work)) / "seq_flow_sta.log")
    try:
        if not (work / LOGS / "6_report.log").is_file():
            raise FlowError(f"the flow did not finish in {work}, run flow/run_flow.sh")
        drc, antenna = route_violations(work)
        slack, unrouted = timing(work, log)
    except FlowError as error:
        print(f"seq_flow: {error}", file=sys.stderr)
        return 1

    print(f"setup slack {slack['max']} ns, hold slack {slack['min']} ns, "
          f"drc {drc}, antenna nets {antenna}, unrouted nets {unrouted}", file=sys.stderr)
    print(f"worst_slack_ns = {min(slack.values())}")
    print(f"violations = {drc + antenna + unrouted}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
