import math
import os
import re
import subprocess
import sys
import time
from pathlib import Path

RESULTS = Path("results/ihp-sg13g2/lusmac_learn/base")
REPORTS = Path("reports/ihp-sg13g2/lusmac_learn/base")
LOGS = Path("logs/ihp-sg13g2/lusmac_learn/base")
CORNERS = ("slow", "fast")
NUMBER = r"(-?\d+(?:\.\d+)?(?:[eE][-+]?\d+)?)"
# beyond this a slack means that nothing was timed
LARGEST_SLACK_NS = 1e3


# PARSERS

def only(pattern, text, what):
    found = re.findall(pattern, text, re.MULTILINE)
    if len(found) != 1:
        raise ValueError(f"expected one line of {what}, found {len(found)}")
    return found[0]


def slacks(text):
    """(setup, hold) worst slack in ns from flow/sta.tcl's log; check_setup must list nothing."""
    if re.search(r"^\[ERROR|^Error", text, re.MULTILINE):
        raise ValueError("the timing session reported an error")
    listed = only(r"^check_setup begin\n(.*?)^check_setup end$", text, "check_setup markers")
    if listed.strip():
        raise ValueError(f"check_setup lists: {listed.strip().splitlines()[0]}")
    setup = float(only(rf"^worst slack max {NUMBER}$", text, "setup worst slack"))
    hold = float(only(rf"^worst slack min {NUMBER}$", text, "hold worst slack"))
    for slack in (setup, hold):
        if not math.isfinite(slack) or abs(slack) > LARGEST_SLACK_NS:
            raise ValueError(f"slack {slack} ns: no path was timed")
    return setup, hold


def worst(setup, hold):
    return min(setup, hold)


def routing_violations(report, log):
    """Detailed-routing violations: the entries of the DRC report, which must agree with the
    router's last count in its log."""
    counts = re.findall(r"^\[INFO DRT-0199\]\s+Number of violations = (\d+)\.$", log, re.MULTILINE)
    if not counts:
        raise ValueError("the routing log has no count of violations")
    entries = len(re.findall(r"^\s*violation type:", report, re.MULTILINE))
    if report.strip() and not entries:
        raise ValueError("the DRC report holds lines but no violation entries")
    if entries != int(counts[-1]):
        raise ValueError(f"the DRC report lists {entries} violations, the router's log {counts[-1]}")
    return entries


def antenna_violations(log):
    """Net and pin antenna violations of the last check after detailed routing."""
    nets = re.findall(r"^\[INFO ANT-0002\] Found (\d+) net violations\.$", log, re.MULTILINE)
    pins = re.findall(r"^\[INFO ANT-0001\] Found (\d+) pin violations\.$", log, re.MULTILINE)
    if not nets or not pins:
        raise ValueError("the routing log has no antenna check")
    return int(nets[-1]) + int(pins[-1])


def read(path):
    if not path.is_file():
        raise FileNotFoundError(f"{path} not found")
    return path.read_text()


# MAIN

def main():
    work = Path(os.environ.get("SIGNOFF_DIR") or "build/flow").resolve() / "flow"
    start = time.monotonic()
    with open(work.parent / "flow.log", "w") as log:
        code = subprocess.run(["flow/run.sh", str(work)], stdout=log, stderr=subprocess.STDOUT).returncode
    if code:
        raise RuntimeError(f"flow/run.sh exited with {code}, see {work.parent / 'flow.log'}")
    figures = {}
    for corner in CORNERS:
        setup, hold = slacks(read(work / f"sta_{corner}.log"))
        figures[f"setup_{corner}_ns"] = setup
        figures[f"hold_{corner}_ns"] = hold
    route_log = read(work / LOGS / "5_2_route.log")
    drc = routing_violations(read(work / REPORTS / "5_route_drc.rpt"), route_log)
    antenna = antenna_violations(route_log)
    print(f"flow and timing took {time.monotonic() - start:.0f} s of wall time")
    for name, value in figures.items():
        print(f"{name} = {value:.4f}")
    print(f"drc = {drc}")
    print(f"antenna = {antenna}")
    for corner in CORNERS:
        print(f"slack_{corner}_ns = {worst(figures[f'setup_{corner}_ns'], figures[f'hold_{corner}_ns']):.4f}")
    print(f"violations = {drc + antenna}")


if __name__ == "__main__":
    try:
        main()
    except (OSError, ValueError, RuntimeError) as error:
        sys.exit(f"flow.py failed: {error}")
