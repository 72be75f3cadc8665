#!/usr/bin/env python3
# dac10_ctrl through the kit's OpenROAD flow

import argparse
import os
import re
import shutil
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
CONFIG = ROOT / "flow" / "config.mk"
STAGE = Path("sky130hd/dac10_ctrl/base")
DEFAULT_WORK = "build/flow"
DEFAULT_CORES = 3

SLACK = re.compile(r"^\s*(-?\d+(?:\.\d+)?)\s+slack \((?:MET|VIOLATED)\)\s*$")
SLACK_WORD = re.compile(r"\bslack\b")
ROUTE_DONE = re.compile(r"\[INFO DRT-0198\] Complete detail routing\.")
ROUTE_VIOLATIONS = re.compile(r"\[INFO DRT-0199\]\s+Number of violations = (\d+)\.")
ANTENNA_NETS = re.compile(r"\[INFO ANT-0002\] Found (\d+) net violations\.")
UNROUTED_NETS = re.compile(r"^dac10 post-route check: (\d+) unrouted nets$")


class FlowReportError(RuntimeError):
    """A report of the flow that is missing, incomplete or unreadable."""


class Work:
    """Folders and files of one run of the flow."""

    def __init__(self, folder):
        self.folder = Path(folder).resolve()
        self.results = self.folder / "results" / STAGE
        self.final_report = self.folder / "reports" / STAGE / "6_finish.rpt"
        self.route_log = self.folder / "logs" / STAGE / "5_2_route.log"
        self.make_log = self.folder / "make.log"


def read(path):
    """Text of one of the flow's reports or logs."""
    path = Path(path)
    if not path.is_file():
        raise FlowReportError(f"{path} is missing")
    return path.read_text()


def section(report_text, title):
    """Lines of the final report's section with this exact title, up to the next rule."""
    lines = report_text.splitlines()
    for start, line in enumerate(lines):
        if line.strip() == title:
            body = []
            for line in lines[start + 1:]:
                if line.startswith("====="):
                    break
                body.append(line)
            return body
    raise FlowReportError(f"the final report has no section '{title}'")


def worst_slack(report_text, delay):
    """Worst slack in ns of the final report's paths of one delay type, max (setup) or min (hold)."""
    title = f"finish report_checks -path_delay {delay}"
    slacks = []
    for line in section(report_text, title):
        if not SLACK_WORD.search(line):
            continue
        found = SLACK.match(line)
        if not found:
            raise FlowReportError(f"the section '{title}' of the final report has an unreadable slack line: {line.strip()}")
        slacks.append(float(found.group(1)))
    if not slacks:
        raise FlowReportError(f"the section '{title}' of the final report gives no slack")
    return min(slacks)


def last_count(log_text, pattern, what):
    """Count on the last line of a log that matches the pattern."""
    counts = [int(found.group(1)) for found in map(pattern.search, log_text.splitlines()) if found]
    if not counts:
        raise FlowReportError(f"the route log gives no count of {what}")
    return counts[-1]


def route_violations(log_text):
    """Detailed-route DRC, antenna and unrouted-net counts of the route log."""
    if not ROUTE_DONE.search(log_text):
        raise FlowReportError("the route log does not say that detailed routing completed")
    return {
        "route DRC": last_count(log_text, ROUTE_VIOLATIONS, "detailed-route DRC violations"),
        "antenna": last_count(log_text, ANTENNA_NETS, "antenna net violations"),
        "unrouted": last_count(log_text, UNROUTED_NETS, "unrouted nets"),
    }


def run_flow(work, cores):
    """Run the stock flow from a clean work folder through the final stage and the CDL netlist."""
    flow_home = os.environ.get("FLOW_HOME")
    if not flow_home:
        raise FlowReportError("FLOW_HOME is not set, so the kit's flow cannot be found")

    # Clear the last run, whose reports would otherwise be read.
    # The flow's own make tracks the RTL but not this configuration.
    for folder in ("logs", "objects", "reports", "results"):
        shutil.rmtree(work.folder / folder, ignore_errors=True)
    work.folder.mkdir(parents=True, exist_ok=True)

    # Run the flow into its log
    command = [
        "make", "-f", str(Path(flow_home) / "Makefile"),
        f"DESIGN_CONFIG={CONFIG}", f"WORK_HOME={work.folder}", f"NUM_CORES={cores}",
        "finish", str(work.results / "6_final.cdl"),
    ]
    print("flow: " + " ".join(command), flush=True)
    print(f"flow: log in {work.make_log}", flush=True)
    wall_start = time.monotonic()
    cpu_start = os.times()
    with open(work.make_log, "w") as log:
        status = subprocess.run(command, stdout=log, stderr=subprocess.STDOUT, cwd=ROOT).returncode
    wall = time.monotonic() - wall_start
    cpu_end = os.times()
    cpu = (cpu_end.children_user - cpu_start.children_user) + (cpu_end.children_system - cpu_start.children_system)

    # Check its outcome and products
    if status != 0:
        print("".join(work.make_log.read_text().splitlines(keepends=True)[-40:]), end="", file=sys.stderr)
        raise FlowReportError(f"the flow failed with status {status} after {wall:.0f} s, see {work.make_log}")
    for product in ("6_final.v", "6_final.cdl"):
        if not (work.results / product).is_file():
            raise FlowReportError(f"the flow finished without {work.results / product}")
    print(f"flow: routed in {wall:.0f} s wall and {cpu:.0f} s CPU on {cores} cores", flush=True)


def report(work):
    """Print the worst slacks of both corners and the violation count of one run."""
    print(f"flow: reading {work.final_report} and {work.route_log}", flush=True)

    # Read the worst of both corners and the route's counts
    final_text = read(work.final_report)
    setup = worst_slack(final_text, "max")
    hold = worst_slack(final_text, "min")
    counts = route_violations(read(work.route_log))
    print("flow: " + ", ".join(f"{count} {kind}" for kind, count in counts.items()))

    # Print the figures
    print(f"setup_slack_ns = {setup:.3f}")
    print(f"hold_slack_ns = {hold:.3f}")
    print(f"violations = {sum(counts.values())}")


def main(arguments):
    parser = argparse.ArgumentParser(prog="flow/run.py", description="Run dac10_ctrl through the OpenROAD flow and read its figures.")
    parser.add_argument("step", nargs="?", choices=("run", "report", "all"), default="all")
    parser.add_argument("--work", default=os.environ.get("DAC10_FLOW_WORK", DEFAULT_WORK),
                        help=f"work folder of the run (default $DAC10_FLOW_WORK or {DEFAULT_WORK})")
    parser.add_argument("--cores", type=int, default=DEFAULT_CORES, help=f"NUM_CORES of the flow (default {DEFAULT_CORES})")
    options = parser.parse_args(arguments)

    os.chdir(ROOT)
    work = Work(options.work)
    try:
        if options.step in ("run", "all"):
            run_flow(work, options.cores)
        if options.step in ("report", "all"):
            report(work)
    except FlowReportError as error:
        print(f"flow: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
