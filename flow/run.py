#!/usr/bin/env python3
"""Runs the stock OpenROAD flow on the SAR logic and prints its routing and timing figures."""

import os
import re
import resource
import shutil
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
CONFIG = ROOT / "flow" / "config.mk"
PLATFORM = "ihp-sg13g2"
DESIGN = "sar_logic"
THREADS = 2

# The platform's tracks miss the cell grid, which slows detailed routing a lot
MAKE_TRACKS = """\
foreach layer {Metal1 Metal2 Metal3 Metal4 Metal5} {
    make_tracks $layer -x_offset 0 -x_pitch 0.48 -y_offset 0 -y_pitch 0.42
}
"""

FASTROUTE = """\
set_global_routing_layer_adjustment $::env(MIN_ROUTING_LAYER)-$::env(MAX_ROUTING_LAYER) 0.3
set_routing_layers -signal $::env(MIN_ROUTING_LAYER)-$::env(MAX_ROUTING_LAYER)
"""

# The SDC is read again with the tree built, so the port delays take their reference pin
POST_CTS = """\
set ::clock_tree_built 1
source $::env(SAR_LOGIC_SDC)
estimate_parasitics -placement
repair_timing_helper
detailed_placement
check_placement -verbose
"""

HOOKS = {
    "make_tracks.tcl": MAKE_TRACKS,
    "fastroute.tcl": FASTROUTE,
    "post_cts.tcl": POST_CTS,
}

SLACK_LINE = re.compile(r"^\s*(-?\d+(?:\.\d+)?)\s+slack \((MET|VIOLATED)\)\s*$")
CORNER_LINE = re.compile(r"^Corner:\s*(\S+)\s*$")
VIOLATIONS_LINE = re.compile(r"\[INFO DRT-0199\]\s+Number of violations = (\d+)\.")


class ReportError(Exception):
    pass


def section(text, title):
    """Lines of one titled section of an ORFS metrics report."""
    lines = text.splitlines()
    for index, line in enumerate(lines):
        if line.strip() == title:
            body = []
            for later in lines[index + 2:]:
                if later.startswith("====="):
                    break
                body.append(later)
            return body
    raise ReportError(f"no section '{title}'")


def worst_slack(text, title):
    """Worst slack of the paths in one report_checks section, each timed at the slow or fast corner."""
    slacks, corners = [], []
    for line in section(text, title):
        corner = CORNER_LINE.match(line)
        if corner:
            corners.append(corner.group(1))
        slack = SLACK_LINE.match(line)
        if slack:
            value = float(slack.group(1))
            # a slack that misses by less than the report's 10 ps prints as zero, yet it must fail
            if slack.group(2) == "VIOLATED" and value >= 0:
                value = -0.01
            slacks.append(value)
    if not slacks:
        raise ReportError(f"no slack in '{title}'")
    if len(corners) != len(slacks) or not set(corners) <= {"slow", "fast"}:
        raise ReportError(f"paths in '{title}' are not each timed at the slow or fast corner")
    return min(slacks)


def timing_figures(text):
    setup = worst_slack(text, "finish report_checks -path_delay max")
    hold = worst_slack(text, "finish report_checks -path_delay min")
    return setup, hold


def route_violations(text):
    """Violations after the last iteration of detailed routing."""
    counts = VIOLATIONS_LINE.findall(text)
    if not counts or "Complete detail routing." not in text:
        raise ReportError("detailed routing did not report its violations")
    return int(counts[-1])


def write_hooks(work):
    folder = work / "hooks"
    folder.mkdir(parents=True)
    for name, body in HOOKS.items():
        (folder / name).write_text(body)


def run_flow(work):
    flow_home = os.environ.get("FLOW_HOME", "")
    if not (Path(flow_home) / "Makefile").is_file():
        raise ReportError(f"FLOW_HOME ({flow_home or 'unset'}) holds no OpenROAD flow")
    if not os.environ.get("PDK_ROOT"):
        raise ReportError("PDK_ROOT is unset")
    command = [
        "make", "-C", flow_home,
        f"DESIGN_CONFIG={CONFIG}",
        f"WORK_HOME={work}",
        f"NUM_CORES={THREADS}",
    ]
    # A make that calls this script passes its job flags down, and the flow is not safe in parallel.
    environment = {name: value for name, value in os.environ.items()
                   if name not in ("MAKEFLAGS", "MFLAGS", "MAKELEVEL", "MAKEOVERRIDES")}
    log = work / "flow.log"
    start = time.monotonic()
    with log.open("w") as out:
        result = subprocess.run(command, stdout=out, stderr=subprocess.STDOUT, cwd=work, env=environment)
    wall = time.monotonic() - start
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"flow run: {wall:.0f} s wall, {usage.ru_utime + usage.ru_stime:.0f} s CPU", file=sys.stderr)
    if result.returncode != 0:
        tail = log.read_text(errors="replace").splitlines()[-30:]
        print("\n".join(tail), file=sys.stderr)
        raise ReportError(f"the flow failed (exit {result.returncode}), see {log}")


def read_report(path):
    if not path.is_file():
        raise ReportError(f"missing report {path}")
    return path.read_text(errors="replace")


def main():
    work = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "flow").resolve()
    work.mkdir(parents=True, exist_ok=True)

    # start from an empty run, so no stale stage is reused
    for name in ("hooks", "logs", "objects", "reports", "results", "flow.log"):
        target = work / name
        if target.is_dir():
            shutil.rmtree(target)
        elif target.exists():
            target.unlink()

    try:
        write_hooks(work)
        run_flow(work)
        stage = f"{PLATFORM}/{DESIGN}/base"
        violations = route_violations(read_report(work / "logs" / stage / "5_2_route.log"))
        setup, hold = timing_figures(read_report(work / "reports" / stage / "6_finish.rpt"))
    except (ReportError, OSError) as error:
        print(f"flow: {error}", file=sys.stderr)
        return 1

    print(f"route_violations = {violations}")
    print(f"setup_slack_ns = {setup:.2f}")
    print(f"hold_slack_ns = {hold:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
