#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# run_flow.py   mode decoder through the stock OpenROAD flow
# ----------------------------------------------------------------------------
import json
import os
import re
import shutil
import subprocess
import sys
import time
from pathlib import Path

from write_mode_logic import read_netlist, write

BUILD = Path("build/flow").resolve()
CONFIG = Path("flow/config.mk").resolve()
RESULTS = BUILD / "results/sky130hd/mode_ctrl/base"
LOGS = BUILD / "logs/sky130hd/mode_ctrl/base"
GATES = {"tm1": "gate_tm1", "tm0": "gate_tm0", "bp": "gate_bp", "fc3": "gate_fc3",
         "fc2": "gate_fc2", "fc1": "gate_fc1", "fc0": "gate_fc0"}

# Worst setup and hold slack of each corner, on the routed database with the
# flow's own extraction.
SLACK_TCL = """\
source $::env(SCRIPTS_DIR)/load.tcl
load_design 6_final.odb 6_final.sdc
read_spef $::env(RESULTS_DIR)/6_final.spef
foreach corner $::env(CORNERS) {
  foreach delay {max min} {
    set slack [sta::worst_slack_scene [sta::find_scene $corner] $delay]
    puts "slack $corner $delay [format %.4f [expr {$slack * 1e9}]]"
  }
}
"""


def fail(message):
    print(f"run_flow: {message}", file=sys.stderr)
    sys.exit(1)


def make(*arguments, log):
    if not os.environ.get("FLOW_HOME"):
        fail("FLOW_HOME is not set")
    command = ["make", "-f", f"{os.environ['FLOW_HOME']}/Makefile",
               f"DESIGN_CONFIG={CONFIG}", f"WORK_HOME={BUILD}", *arguments]
    environment = dict(os.environ, TMPDIR="/tmp", NUM_CORES="2")
    with open(BUILD / log, "w") as output:
        status = subprocess.run(command, stdout=output, stderr=subprocess.STDOUT,
                                env=environment).returncode
    if status:
        tail = (BUILD / log).read_text().splitlines()[-20:]
        print("\n".join(tail), file=sys.stderr)
        fail(f"make {' '.join(arguments) or 'finish'} failed, see {BUILD / log}")
    return (BUILD / log).read_text()


def loads(netlist, net):
    instances, _ = read_netlist(netlist)
    return sorted((name, master, pin) for master, name, pins in instances
                  for pin, connected in pins.items() if connected == net)


# ----------------------------------------------------------------------------
# Flow
# ----------------------------------------------------------------------------
shutil.rmtree(BUILD, ignore_errors=True)
BUILD.mkdir(parents=True)
start = time.monotonic()
make(log="flow.log")
seconds = time.monotonic() - start

# ----------------------------------------------------------------------------
# Input nets
# ----------------------------------------------------------------------------
# Each mode and code pin must reach its own kept NAND2 alone, and EN only the
# cells that synthesis gave it, so the flow has added no buffer on any input.
final = RESULTS / "6_final.v"
for pin, gate in GATES.items():
    found = loads(final, pin)
    if found != [(gate, "sky130_fd_sc_hd__nand2_1", "B")]:
        fail(f"{pin} reaches {found}, not the B input of {gate} alone")
synthesised = {name for name, _, _ in loads(RESULTS / "1_2_yosys.v", "en")}
added = [name for name, _, _ in loads(final, "en") if name not in synthesised]
if added:
    fail(f"the flow added {', '.join(added)} on en")

# ----------------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------------
(BUILD / "slack.tcl").write_text(SLACK_TCL)
report = make("run", f"RUN_SCRIPT={BUILD / 'slack.tcl'}", log="slack.log")
slack = {}
for corner, delay, value in re.findall(r"^slack (\w+) (max|min) (\S+)$", report, re.M):
    slack.setdefault(corner, []).append(float(value))
if sorted(slack) != ["fast", "slow"] or any(len(pair) != 2 for pair in slack.values()):
    fail(f"no setup and hold slack for both corners in {BUILD / 'slack.log'}")

route = json.loads((LOGS / "5_2_route.json").read_text())
violations = (route["detailedroute__route__drc_errors"]
              + route["detailedroute__antenna__violating__nets"])

write(final, BUILD / "mode_logic.sp")

print(f"flow run time {seconds:.0f} s")
print(f"slack_slow_ns = {min(slack['slow']):.4f}")
print(f"slack_fast_ns = {min(slack['fast']):.4f}")
print(f"route_violations = {violations}")
