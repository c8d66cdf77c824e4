#!/usr/bin/env python3
import argparse
import json
import os
import re
import resource
import shutil
import subprocess
import sys
import time
import xml.etree.ElementTree as ElementTree
from pathlib import Path

FLOW = Path(__file__).resolve().parent
ROOT = FLOW.parent
NUMBER = r"(-?\d+(?:\.\d+)?(?:[eE][-+]?\d+)?)"


class FlowError(Exception):
    pass


def run(command, log, env, cwd):
    with open(log, "w") as out:
        result = subprocess.run(command, stdout=out, stderr=subprocess.STDOUT, env=env, cwd=cwd)
    if result.returncode:
        raise FlowError(f"{' '.join(map(str, command[:3]))} ... exited with {result.returncode}, see {log}")


def read(path):
    if not path.is_file():
        raise FlowError(f"missing report {path}")
    return path.read_text(errors="replace")


def figure(text, pattern, source):
    found = re.findall(pattern, text, re.MULTILINE)
    if len(found) != 1:
        raise FlowError(f"{source}: expected one match of '{pattern}', found {len(found)}")
    return found[0]


def route_violations(report, metrics):
    # the router leaves an empty report when it ends clean, so its own count
    # must agree
    listed = len(re.findall(r"^violation type:", read(report), re.MULTILINE))
    try:
        counted = json.loads(read(metrics))["detailedroute__route__drc_errors"]
    except (ValueError, KeyError) as error:
        raise FlowError(f"no routing violation count in {metrics}: {error}")
    if counted != listed:
        raise FlowError(f"the router counted {counted} violations and listed {listed}")
    return listed


def klayout_violations(deck, gds, report, log, env, cwd):
    if not gds.is_file():
        raise FlowError(f"missing layout {gds}")
    # Density rules are left out because the block has no metal fill of its
    # own, and density is met on the chip that holds the column.
    run(["klayout", "-b", "-r", deck, "-rd", f"in_gds={gds}", "-rd", f"report_file={report}",
         "-rd", "densityRules=false", "-rd", "threads=1"], log, env, cwd)
    try:
        database = ElementTree.parse(report).getroot()
    except (OSError, ElementTree.ParseError) as error:
        raise FlowError(f"unreadable DRC report {report}: {error}")
    items = database.find("items")
    if items is None:
        raise FlowError(f"DRC report {report} has no item list")
    return len(items.findall("item"))


def main():
    parser = argparse.ArgumentParser(description="stock ORFS flow of the conversion logic on sg13g2")
    parser.add_argument("--rtl", type=Path, default=ROOT / "rtl" / "ctrl.sv")
    parser.add_argument("--work", type=Path, default=ROOT / "build" / "flow")
    parser.add_argument("--threads", type=int, default=2)
    args = parser.parse_args()

    flow_home = os.environ.get("FLOW_HOME")
    if not flow_home or not Path(flow_home, "Makefile").is_file():
        raise FlowError("FLOW_HOME does not point at the OpenROAD flow")
    work = args.work.resolve()
    if not work.is_relative_to(ROOT / "build"):
        raise FlowError(f"{work} is outside the project's build folder")

    if not args.rtl.is_file():
        raise FlowError(f"missing {args.rtl}")

    # the flow starts clean from a copy of the logic as it is now
    shutil.rmtree(work, ignore_errors=True)
    work.mkdir(parents=True)
    rtl = work / "ctrl.sv"
    shutil.copyfile(args.rtl, rtl)

    env = dict(os.environ,
               DESIGN_CONFIG=str(FLOW / "config.mk"),
               WORK_HOME=str(work),
               FLOW_VARIANT="base",
               FLOW_DIR=str(FLOW),
               CTRL_RTL=str(rtl),
               NUM_CORES=str(args.threads),
               OMP_NUM_THREADS=str(args.threads))
    make = ["make", "-f", str(Path(flow_home, "Makefile"))]
    results = work / "results" / "ihp-sg13g2" / "ctrl" / "base"
    reports = work / "reports" / "ihp-sg13g2" / "ctrl" / "base"
    logs = work / "logs" / "ihp-sg13g2" / "ctrl" / "base"

    start = time.monotonic()
    run(make + ["finish"], work / "flow.log", env, work)
    run(make + ["run", f"RUN_SCRIPT={FLOW / 'report.tcl'}", "RUN_LOG_NAME_STEM=7_signoff"],
        work / "report.log", env, work)

    timing = read(logs / "7_signoff.log")
    if "report complete" not in timing:
        raise FlowError(f"the timing report stopped early, see {logs / '7_signoff.log'}")
    setup = [float(figure(timing, rf"^figure setup {corner} {NUMBER}$", "timing")) for corner in ("slow", "fast")]
    hold = [float(figure(timing, rf"^figure hold {corner} {NUMBER}$", "timing")) for corner in ("slow", "fast")]
    if any(abs(slack) > 1e3 for slack in setup + hold):
        raise FlowError("a corner has no constrained path")
    antennas = int(figure(timing, rf"^figure antenna (\d+)$", "timing"))

    routing = route_violations(reports / "5_route_drc.rpt", logs / "5_2_route.json")
    deck = Path(flow_home, "platforms", "ihp-sg13g2", "drc", "sg13g2_minimal.lydrc")
    layout = klayout_violations(deck, results / "6_final.gds", reports / "6_drc.lyrdb",
                                work / "drc.log", env, work)

    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"routing {routing}, antenna {antennas}, layout DRC {layout}; "
          f"setup slow {setup[0]:.3f} fast {setup[1]:.3f}, hold slow {hold[0]:.3f} fast {hold[1]:.3f} ns",
          file=sys.stderr)
    print(f"wall {time.monotonic() - start:.0f} s, CPU {usage.ru_utime + usage.ru_stime:.0f} s", file=sys.stderr)
    print(f"violations = {routing + antennas + layout}")
    print(f"setup_slack_ns = {min(setup):.4f}")
    print(f"hold_slack_ns = {min(hold):.4f}")


if __name__ == "__main__":
    try:
        main()
    except FlowError as error:
        print(f"flow: {error}", file=sys.stderr)
        sys.exit(1)
