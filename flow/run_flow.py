#!/usr/bin/env python3
# ==============================================================================
# run_flow.py -- stock OpenROAD flow of the search controller
# ==============================================================================

import json
import math
import os
import re
import shutil
import subprocess
import sys
import time
import xml.etree.ElementTree as ElementTree
from pathlib import Path

ROOT   = Path(__file__).resolve().parent.parent
WORK   = ROOT / "build" / "flow"
CONFIG = ROOT / "flow" / "config.mk"
SDC    = ROOT / "flow" / "geode_search.sdc"
DESIGN = "geode_search"
STAGE  = Path("sky130hd") / DESIGN / "base"

RESULTS = WORK / "results" / STAGE
REPORTS = WORK / "reports" / STAGE
LOGS    = WORK / "logs" / STAGE

CORNER_TCL = """\
read_liberty $::env(CORNER_LIB)
read_db $::env(RESULTS)/6_final.odb
read_sdc $::env(SDC)
read_spef $::env(RESULTS)/6_final.spef
set_propagated_clock [all_clocks]

write_sdc $::env(CORNER_DIR)/read_back.sdc
check_setup -verbose
report_checks -path_delay max -format full_clock_expanded -fields {slew cap fanout}
report_checks -path_delay min -format full_clock_expanded -fields {slew cap fanout}

puts "setup_slack_ns = [worst_slack -max]"
puts "hold_slack_ns = [worst_slack -min]"
"""


class FlowError(Exception):
    pass


def read_text(path):
    if not path.is_file():
        raise FlowError(f"{path} is missing")
    return path.read_text(errors="replace")


def finite(text, where):
    try:
        value = float(text)
    except ValueError:
        raise FlowError(f"{where}: '{text}' is not a number")
    if not math.isfinite(value) or abs(value) > 1e6:
        raise FlowError(f"{where}: {value} is not a timed slack")
    return value


# ------------------------------------------------------------------------------
# Flow
# ------------------------------------------------------------------------------

def run_flow(environment):
    for folder in ("logs", "objects", "results", "reports", "sta"):
        shutil.rmtree(WORK / folder, ignore_errors=True)
    WORK.mkdir(parents=True, exist_ok=True)

    command = ["make", "-C", environment["FLOW_HOME"],
               f"DESIGN_CONFIG={CONFIG}", f"WORK_HOME={WORK}", "NUM_CORES=2"]
    start = time.monotonic()
    with open(WORK / "make.log", "w") as log:
        for target in ("finish", "drc"):
            done = subprocess.run(command + [target], stdout=log,
                                  stderr=subprocess.STDOUT, env=environment)
            if done.returncode != 0:
                raise FlowError(f"make {target} failed with {done.returncode}, "
                                f"see {WORK / 'make.log'}")
    return time.monotonic() - start


# ------------------------------------------------------------------------------
# Slack, one corner loaded at a time
# ------------------------------------------------------------------------------

def corner_libraries():
    # the flow's own read_liberty lines, so STA sees what repair saw
    text = read_text(LOGS / "6_report.log")
    libraries = {}
    for corner, path in re.findall(r"^read_liberty -corner (\w+) (\S+)$", text, re.M):
        libraries.setdefault(corner, []).append(path)
    if sorted(libraries) != ["fast", "slow"]:
        raise FlowError(f"6_report.log reads corners {sorted(libraries)}, not slow and fast")
    return libraries


def corner_slack(corner, libraries, environment):
    folder = WORK / "sta" / corner
    folder.mkdir(parents=True, exist_ok=True)
    script = folder / "corner.tcl"
    script.write_text(CORNER_TCL)

    if len(libraries) != 1:
        raise FlowError(f"corner {corner} has {len(libraries)} Liberty files, expected one")
    local = dict(environment, CORNER_LIB=libraries[0], RESULTS=str(RESULTS),
                 SDC=str(SDC), CORNER_DIR=str(folder))
    log = folder / "sta.log"
    with open(log, "w") as output:
        done = subprocess.run(["openroad", "-no_init", "-no_splash", "-exit",
                               "-threads", "1", str(script)],
                              stdout=output, stderr=subprocess.STDOUT, env=local)
    if done.returncode != 0:
        raise FlowError(f"OpenSTA at {corner} failed with {done.returncode}, see {log}")

    # the derate must have come through the SDC
    constraints = read_text(folder / "read_back.sdc")
    for edge, factor in (("early", 0.95), ("late", 1.05)):
        match = re.search(rf"^set_timing_derate -{edge} (\S+)$", constraints, re.M)
        if not match or abs(float(match.group(1)) - factor) > 1e-6:
            raise FlowError(f"{corner}: no {edge} derate of {factor} in the SDC as read")

    text = read_text(log)
    slack = {}
    for check in ("setup", "hold"):
        lines = re.findall(rf"^{check}_slack_ns = (\S+)$", text, re.M)
        if len(lines) != 1:
            raise FlowError(f"{log}: {len(lines)} lines of {check} slack, expected one")
        slack[check] = finite(lines[0], f"{log} {check} slack")
    return min(slack.values())


# ------------------------------------------------------------------------------
# Violations
# ------------------------------------------------------------------------------

def route_violations():
    # an empty report is a clean route, so the metric must agree with it
    text = read_text(REPORTS / "5_route_drc.rpt")
    count = len(re.findall(r"^violation type:", text, re.M))
    if text.strip() and count == 0:
        raise FlowError("5_route_drc.rpt holds text but no violation entries")
    metrics = json.loads(read_text(LOGS / "5_2_route.json"))
    metric = metrics.get("detailedroute__route__drc_errors")
    if not isinstance(metric, int) or metric != count:
        raise FlowError(f"5_route_drc.rpt lists {count} violations, "
                        f"5_2_route.json says {metric}")
    return count


def antenna_violations():
    # the last check_antennas of the detailed route step
    text = read_text(LOGS / "5_2_route.log")
    nets = re.findall(r"\[INFO ANT-0002\] Found (\d+) net violations\.", text)
    if not nets:
        raise FlowError("5_2_route.log has no antenna check")
    return int(nets[-1])


def layout_violations():
    path = REPORTS / "6_drc.lyrdb"
    try:
        tree = ElementTree.parse(path)
    except (OSError, ElementTree.ParseError) as error:
        raise FlowError(f"{path} can't be read: {error}")
    root = tree.getroot()
    if root.tag != "report-database" or root.findtext("top-cell") != DESIGN:
        raise FlowError(f"{path} is not a DRC report of {DESIGN}")
    items = root.find("items")
    if items is None:
        raise FlowError(f"{path} has no items section")
    return len(items.findall("item"))


# ------------------------------------------------------------------------------
# Main
# ------------------------------------------------------------------------------

def keep_reachable():
    target = Path(os.environ.get("SIGNOFF_DIR", WORK))
    if target == WORK:
        return
    target.mkdir(parents=True, exist_ok=True)
    for name, source in (("orfs_logs", LOGS), ("orfs_reports", REPORTS),
                         ("orfs_sta", WORK / "sta")):
        link = target / name
        if link.is_symlink() or link.exists():
            link.unlink()
        link.symlink_to(source)
    for source in (WORK / "make.log", REPORTS / "6_finish.rpt"):
        if source.is_file():
            shutil.copy(source, target)


def main():
    environment = dict(os.environ)
    for name in ("FLOW_HOME", "PDK_ROOT"):
        if not environment.get(name):
            raise FlowError(f"{name} is not set")

    try:
        seconds = run_flow(environment)
        print(f"flow took {seconds:.0f} s", file=sys.stderr)

        libraries = corner_libraries()
        counts = {"route": route_violations(), "antenna": antenna_violations(),
                  "layout": layout_violations()}
        print("violations by source: " + ", ".join(f"{name} {count}" for name, count
                                                  in counts.items()), file=sys.stderr)
        figures = {
            "slack_slow_ns": corner_slack("slow", libraries["slow"], environment),
            "slack_fast_ns": corner_slack("fast", libraries["fast"], environment),
            "violations":    sum(counts.values()),
        }
    finally:
        keep_reachable()

    for name, value in figures.items():
        print(f"{name} = {value:.4f}" if isinstance(value, float) else f"{name} = {value}")


if __name__ == "__main__":
    try:
        main()
    except FlowError as error:
        print(f"run_flow: {error}", file=sys.stderr)
        sys.exit(1)
