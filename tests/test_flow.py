import os
import re
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "bench"))

import flow  # noqa: E402

STA = """check_setup begin
check_setup end
Startpoint: rst_n (input port clocked by clk)
            9.635   slack (MET)
worst slack max {setup}
worst slack min {hold}
"""
ROUTE_LOG = """[INFO DRT-0199]   Number of violations = 7.
[INFO DRT-0199]   Number of violations = {drc}.
[INFO DRT-0198] Complete detail routing.
[INFO ANT-0002] Found 3 net violations.
[INFO ANT-0001] Found 4 pin violations.
[INFO ANT-0002] Found {nets} net violations.
[INFO ANT-0001] Found {pins} pin violations.
"""
ENTRY = "violation type: Short\n  srcs: net:_12_ net:_13_\n  bbox = ( 1.2, 3.4 ) - ( 1.4, 3.6 ) on Layer Metal2\n"


# TIMING

def test_slacks_known_answer():
    assert flow.slacks(STA.format(setup="9.6349", hold="0.3710")) == (9.6349, 0.371)
    assert flow.slacks(STA.format(setup="-0.2500", hold="1.5000")) == (-0.25, 1.5)


def test_worst_in_both_orders():
    assert flow.worst(9.6349, 0.371) == 0.371
    assert flow.worst(0.371, 9.6349) == 0.371
    assert flow.worst(-0.25, 1.5) == -0.25


@pytest.mark.parametrize("text", [
    STA.format(setup="9.6349", hold="0.3710").replace("worst slack min 0.3710\n", ""),
    STA.format(setup="INF", hold="0.3710"),
    STA.format(setup="1e30", hold="0.3710"),
    STA.format(setup="9.6349", hold="0.3710") + "worst slack min 0.2000\n",
    STA.format(setup="9.6349", hold="0.3710").replace("check_setup end\n", ""),
    STA.format(setup="9.6349", hold="0.3710").replace(
        "check_setup end", "Warning: There are 2 unconstrained endpoints.\ncheck_setup end"),
    "[ERROR STA-0001] cannot read spef\n" + STA.format(setup="9.6349", hold="0.3710"),
    "",
])
def test_slacks_refuse_garbled_logs(text):
    with pytest.raises(ValueError):
        flow.slacks(text)


# ROUTING

def test_routing_violations_known_answer():
    assert flow.routing_violations("", ROUTE_LOG.format(drc=0, nets=0, pins=0)) == 0
    assert flow.routing_violations(ENTRY * 2, ROUTE_LOG.format(drc=2, nets=0, pins=0)) == 2
    assert flow.antenna_violations(ROUTE_LOG.format(drc=0, nets=1, pins=2)) == 3
    assert flow.antenna_violations(ROUTE_LOG.format(drc=0, nets=0, pins=0)) == 0


@pytest.mark.parametrize("report, log", [
    (ENTRY, ROUTE_LOG.format(drc=0, nets=0, pins=0)),
    ("", ROUTE_LOG.format(drc=2, nets=0, pins=0)),
    ("the router stopped early\n", ROUTE_LOG.format(drc=0, nets=0, pins=0)),
    ("", "[INFO DRT-0198] Complete detail routing.\n"),
])
def test_routing_violations_refuse_garbled_reports(report, log):
    with pytest.raises(ValueError):
        flow.routing_violations(report, log)


def test_antenna_violations_need_the_check():
    with pytest.raises(ValueError):
        flow.antenna_violations("[INFO ANT-0002] Found 0 net violations.\n")


# THE COMMAND

# stands in for flow/run.sh: writes the reports that a routed run leaves
FAKE_FLOW = """#!/bin/sh
work="$1"
[ -n "$FAKE_EXIT" ] && exit "$FAKE_EXIT"
mkdir -p "$work/reports/ihp-sg13g2/lusmac_learn/base" "$work/logs/ihp-sg13g2/lusmac_learn/base"
printf '%s' "$FAKE_ROUTE_LOG" > "$work/logs/ihp-sg13g2/lusmac_learn/base/5_2_route.log"
[ -z "$FAKE_NO_DRC" ] && printf '%s' "$FAKE_DRC" > "$work/reports/ihp-sg13g2/lusmac_learn/base/5_route_drc.rpt"
printf '%s' "$FAKE_SLOW" > "$work/sta_slow.log"
printf '%s' "$FAKE_FAST" > "$work/sta_fast.log"
exit 0
"""


def run_command(tmp_path, **extra):
    project = tmp_path / "project"
    (project / "flow").mkdir(parents=True, exist_ok=True)
    script = project / "flow" / "run.sh"
    script.write_text(FAKE_FLOW)
    script.chmod(0o755)
    env = dict(os.environ, SIGNOFF_DIR=str(tmp_path / "run"), FAKE_DRC=ENTRY,
               FAKE_ROUTE_LOG=ROUTE_LOG.format(drc=1, nets=0, pins=2),
               FAKE_SLOW=STA.format(setup="9.6349", hold="0.3710"),
               FAKE_FAST=STA.format(setup="0.1000", hold="0.1274"))
    env.update(extra)
    (tmp_path / "run").mkdir(exist_ok=True)
    result = subprocess.run([sys.executable, str(ROOT / "bench/flow.py")], cwd=project, env=env,
                            capture_output=True, text=True)
    return result, {name: float(value) for name, value in re.findall(r"^(\w+) = (\S+)$", result.stdout, re.MULTILINE)}


def test_command_prints_each_corner_and_the_violations(tmp_path):
    result, figures = run_command(tmp_path)
    assert result.returncode == 0, result.stderr
    assert figures["slack_slow_ns"] == 0.371
    assert figures["slack_fast_ns"] == 0.1
    assert figures["violations"] == 3
    assert result.stdout.strip().splitlines()[-1] == "violations = 3"


@pytest.mark.parametrize("extra", [{"FAKE_EXIT": "2"}, {"FAKE_NO_DRC": "1"}, {"FAKE_FAST": ""},
                                   {"FAKE_SLOW": "worst slack max 1.0\n"}])
def test_command_fails_on_a_broken_run(tmp_path, extra):
    result, figures = run_command(tmp_path, **extra)
    assert result.returncode != 0
    assert "violations" not in figures
