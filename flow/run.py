#!/usr/bin/env python3
"""sar_trim through the stock ORFS flow on ihp-sg13g2, with its violations and worst slack."""

import json
import os
import resource
import shutil
import subprocess
import sys
import time
import xml.etree.ElementTree as ElementTree
from pathlib import Path

FLOW_DIR = Path(__file__).resolve().parent
DESIGN_PATH = "ihp-sg13g2/sar_trim/base"
CORNERS = ("slow", "fast")

# The kit's minimal deck also checks layer density over the whole layout. A block of about
# 100 um can't meet it alone (the flow has no Activ or GatPoly fill) and the chip's own fill
# settles it, so these findings are printed apart and left out of the count.
DENSITY_RULES = {
    "AFil.g/g1", "AFil.g2/g3", "GFil.g",
    "M1.j/k", "M2.j/k", "M3.j/k", "M4.j/k", "M5.j/k",
    "M1Fil.h/k", "M2Fil.h/k", "M3Fil.h/k", "M4Fil.h/k", "M5Fil.h/k",
    "TM1.c/d", "TM2.c/d", "LBE.i",
}

# the flow's own worst slack and the per-corner report must agree this closely (ns)
AGREEMENT_NS = 0.002


class FlowError(Exception):
    pass


def metric(path, key):
    try:
        metrics = json.loads(Path(path).read_text())
    except (OSError, ValueError) as error:
        raise FlowError(f"cannot read {path}: {error}")
    if key not in metrics:
        raise FlowError(f"{path} has no {key}")
    value = metrics[key]
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise FlowError(f"{path}: {key} is {value!r}, not a number")
    return value


def count(path, key):
    value = metric(path, key)
    if value != int(value) or value < 0:
        raise FlowError(f"{path}: {key} is {value}, not a count")
    return int(value)


def klayout_findings(path):
    """Findings of the KLayout deck's report: (counted, density)."""
    try:
        root = ElementTree.parse(path).getroot()
    except (OSError, ElementTree.ParseError) as error:
        raise FlowError(f"cannot read {path}: {error}")
    items = root.find("items")
    if root.find("categories") is None or items is None:
        raise FlowError(f"{path} is not a KLayout report database")
    counted = density = 0
    for item in items.findall("item"):
        category = (item.findtext("category") or "").strip().strip("'")
        if not category:
            raise FlowError(f"{path}: a finding with no rule")
        if category in DENSITY_RULES:
            density += 1
        else:
            counted += 1
    return counted, density


def corner_slack(path):
    """{(check, corner): ns} from the report that corner_slack.tcl writes."""
    try:
        lines = Path(path).read_text().splitlines()
    except OSError as error:
        raise FlowError(f"cannot read {path}: {error}")
    slack = {}
    for line in lines:
        fields = line.split()
        if len(fields) != 3 or fields[0] not in ("setup", "hold") or fields[1] not in CORNERS:
            raise FlowError(f"{path}: unexpected line {line!r}")
        try:
            value = float(fields[2])
        except ValueError:
            raise FlowError(f"{path}: unexpected line {line!r}")
        if value != value or abs(value) > 1e6:
            raise FlowError(f"{path}: no slack in {line!r}")
        slack[(fields[0], fields[1])] = value
    for check in ("setup", "hold"):
        for corner in CORNERS:
            if (check, corner) not in slack:
                raise FlowError(f"{path} has no {check} slack at {corner}")
    return slack


def flow_figures(reports, logs):
    reports, logs = Path(reports), Path(logs)
    figures = {}

    # routing and antennas after detailed routing
    if not (reports / "5_route_drc.rpt").is_file():
        raise FlowError("the detailed router wrote no DRC report")
    route = logs / "5_2_route.json"
    figures["route_drc_errors"] = count(route, "detailedroute__route__drc_errors")
    figures["antenna_nets"] = count(route, "detailedroute__antenna__violating__nets")

    # electrical limits on the final layout
    final = logs / "6_report.json"
    figures["electrical_violations"] = sum(
        count(final, f"finish__timing__drv__{limit}") for limit in ("max_slew", "max_cap", "max_fanout"))

    figures["drc_findings"], figures["density_findings"] = klayout_findings(reports / "6_drc.lyrdb")

    # slack at each corner, checked against the flow's own worst over both
    slack = corner_slack(reports / "6_corner_slack.rpt")
    for check in ("setup", "hold"):
        worst = min(slack[(check, corner)] for corner in CORNERS)
        flow_worst = metric(final, f"finish__timing__{check}__ws")
        if abs(worst - flow_worst) > AGREEMENT_NS:
            raise FlowError(f"worst {check} slack {worst} ns at the corners, {flow_worst} ns in the flow's metrics")
        for corner in CORNERS:
            figures[f"{check}_slack_{corner}_ns"] = slack[(check, corner)]
        figures[f"{check}_slack_ns"] = worst

    figures["violations"] = (figures["route_drc_errors"] + figures["antenna_nets"]
                             + figures["electrical_violations"] + figures["drc_findings"])
    return figures


def run_flow(out):
    flow_home = os.environ.get("FLOW_HOME")
    if not flow_home or not Path(flow_home, "Makefile").is_file():
        raise FlowError("FLOW_HOME does not point at ORFS's flow folder")

    # ORFS skips a step whose log exists, even from a failed run, so every run starts empty
    work = out / "orfs"
    shutil.rmtree(work, ignore_errors=True)
    work.mkdir(parents=True)
    command = ["make", "-C", flow_home, f"DESIGN_CONFIG={FLOW_DIR / 'config.mk'}",
               f"WORK_HOME={work}", "FLOW_VARIANT=base", "finish", "drc"]
    with open(out / "flow.log", "w") as log:
        status = subprocess.run(command, stdout=log, stderr=subprocess.STDOUT).returncode
    if status != 0:
        tail = (out / "flow.log").read_text().splitlines()[-30:]
        raise FlowError("ORFS stopped with status %d:\n%s" % (status, "\n".join(tail)))
    return work / "reports" / DESIGN_PATH, work / "logs" / DESIGN_PATH


def main():
    if len(sys.argv) != 2:
        sys.exit("usage: flow/run.py OUT_DIR")
    out = Path(sys.argv[1]).resolve()
    out.mkdir(parents=True, exist_ok=True)
    started = time.time()
    try:
        figures = flow_figures(*run_flow(out))
    except FlowError as error:
        print(f"flow failed: {error}", file=sys.stderr)
        sys.exit(1)
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)

    for name in ("route_drc_errors", "antenna_nets", "electrical_violations", "drc_findings",
                 "density_findings"):
        print(f"{name} = {figures[name]}")
    for check in ("setup", "hold"):
        for corner in CORNERS:
            print(f"{check}_slack_{corner}_ns = {figures[f'{check}_slack_{corner}_ns']:.4f}")
    print(f"run time {usage.ru_utime + usage.ru_stime:.1f} s CPU, {time.time() - started:.1f} s wall")
    print(f"violations = {figures['violations']}")
    print(f"setup_slack_ns = {figures['setup_slack_ns']:.4f}")
    print(f"hold_slack_ns = {figures['hold_slack_ns']:.4f}")


if __name__ == "__main__":
    main()
