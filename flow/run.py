#!/usr/bin/env python3
"""The controller through the stock OpenROAD flow on sky130hd, in build/flow: prints the routed violations and
the worst setup and hold slack at the slow and fast corners for the flow bench."""

import os
import re
import resource
import shutil
import subprocess
import sys
import time
import xml.etree.ElementTree as ElementTree
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CONFIG = ROOT / "flow" / "config.mk"
CHECKS = ROOT / "flow" / "final_checks.tcl"
MAX_CORES = 2


class FlowError(Exception):
    pass


def run_logged(command, log, env, cwd):
    with open(log, "w") as out:
        result = subprocess.run(command, stdout=out, stderr=subprocess.STDOUT, env=env, cwd=cwd)
    if result.returncode != 0:
        tail = log.read_text(errors="replace").splitlines()[-20:]
        raise FlowError(f"{' '.join(map(str, command[:2]))} exited {result.returncode}, see {log}\n" + "\n".join(tail))


def count_klayout_markers(database):
    if not database.is_file():
        raise FlowError(f"no KLayout DRC report {database}")
    root = ElementTree.parse(database).getroot()
    categories = root.findall("categories/category")
    items = root.find("items")
    if root.tag != "report-database" or not categories or items is None:
        raise FlowError(f"KLayout DRC report {database} has no rule categories or no item list")
    return len(items.findall("item"))


def count_router_markers(report):
    if not report.is_file():
        raise FlowError(f"no routing DRC report {report}")
    return sum(1 for line in report.read_text().splitlines() if line.startswith("violation type:"))


def main():
    for name in ("FLOW_HOME", "PDK_ROOT"):
        if not os.environ.get(name):
            raise FlowError(f"{name} is not set")
    run = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "flow").resolve()
    run.mkdir(parents=True, exist_ok=True)

    # FRESH WORK FOLDER
    for folder in ("logs", "objects", "reports", "results"):
        shutil.rmtree(run / folder, ignore_errors=True)

    cores = min(os.cpu_count() or 1, MAX_CORES)
    env = dict(os.environ, NUM_CORES=str(cores), TMPDIR="/tmp", WORK_HOME=str(run))
    make = ["make", "-f", f"{os.environ['FLOW_HOME']}/Makefile", f"DESIGN_CONFIG={CONFIG}", f"WORK_HOME={run}"]
    start = time.monotonic()

    # STOCK FLOW AND KLAYOUT DRC
    run_logged(make + ["finish"], run / "flow.log", env, run)
    run_logged(make + ["drc"], run / "drc.log", env, run)

    # FINAL CHECKS
    # The Liberty lists and result folders come from the flow's own variables.
    variables = subprocess.run(make + ["print-RESULTS_DIR", "print-REPORTS_DIR", "print-PLATFORM_DIR",
                                       "print-SLOW_LIB_FILES", "print-FAST_LIB_FILES"],
                               capture_output=True, text=True, env=env, cwd=run)
    found = dict(re.findall(r"^(\w+): (.*)$", variables.stdout, re.MULTILINE))
    needed = ("RESULTS_DIR", "REPORTS_DIR", "PLATFORM_DIR", "SLOW_LIB_FILES", "FAST_LIB_FILES")
    if variables.returncode != 0 or any(not found.get(name, "").strip() for name in needed):
        raise FlowError("could not read the flow's variables:\n" + variables.stdout + variables.stderr)
    env.update({name: found[name].strip() for name in needed})
    results = Path(env["RESULTS_DIR"])
    reports = Path(env["REPORTS_DIR"])
    if not (results / "6_final.odb").is_file():
        raise FlowError(f"no final design in {results}")

    checks_log = run / "final_checks.log"
    run_logged(["openroad", "-no_init", "-no_splash", "-exit", str(CHECKS)], checks_log, env, run)
    log = checks_log.read_text(errors="replace")

    slack = {}
    for corner, setup, hold in re.findall(r"^slack (\w+) setup (\S+) hold (\S+)$", log, re.MULTILINE):
        slack[corner] = (float(setup), float(hold))
    if sorted(slack) != ["fast", "slow"] or "checks done" not in log:
        raise FlowError(f"slack of the slow and fast corners missing from {checks_log}")
    if any(abs(value) > 1e3 for pair in slack.values() for value in pair):
        raise FlowError(f"no constrained path at some corner, see {checks_log}")
    antenna = re.findall(r"^antenna_nets (\d+)$", log, re.MULTILINE)
    if len(antenna) != 1:
        raise FlowError(f"antenna count missing from {checks_log}")
    unchecked = (reports / "final_check_setup.rpt").read_text().strip()
    if unchecked:
        raise FlowError(f"check_setup found unconstrained or unclocked paths:\n{unchecked}")

    router = count_router_markers(reports / "final_drc.rpt")
    klayout = count_klayout_markers(reports / "6_drc.lyrdb")
    children = resource.getrusage(resource.RUSAGE_CHILDREN)

    # FIGURES
    for corner, (setup, hold) in sorted(slack.items()):
        print(f"{corner} corner: setup slack {setup:.3f} ns, hold slack {hold:.3f} ns")
    print(f"routing DRC {router}, KLayout DRC {klayout}, antenna nets {antenna[0]}")
    print(f"flow on {cores} cores: {time.monotonic() - start:.0f} s wall, "
          f"{children.ru_utime + children.ru_stime:.0f} s CPU")
    print(f"violations = {router + klayout + int(antenna[0])}")
    print(f"setup_slack_ns = {min(setup for setup, _ in slack.values()):.4f}")
    print(f"hold_slack_ns = {min(hold for _, hold in slack.values()):.4f}")


if __name__ == "__main__":
    try:
        main()
    except (FlowError, OSError, ElementTree.ParseError) as error:
        print(f"flow: {error}", file=sys.stderr)
        sys.exit(1)
