#!/usr/bin/env python3
"""The logic of sawgrass-key through the kit's stock OpenROAD flow, judged after routing.

puf_ctrl (rtl/puf_ctrl.sv, rtl/trim_fsm.sv) goes from RTL to a routed layout by ORFS ($FLOW_HOME,
default /opt/orfs/flow; platform ihp-sg13g2) with flow/config.mk and flow/constraint.sdc, on one
thread. A final STA (flow/sta.tcl) then times the routed block at the slow (1.08 V, 125 C) and fast
(1.32 V, -40 C) corners together, with a 5 % derate. It prints:

  violations = N           detailed-route DRC violations left (5_route_drc.rpt) plus the nets with
                           antenna violations after routing (ORFS's check_antennas, in the route metrics)
  setup_slack_slow_ns, setup_slack_fast_ns, hold_slack_slow_ns, hold_slack_fast_ns
  setup_slack_ns, hold_slack_ns   the worst of the two corners

Setup counts setup and recovery checks, hold counts hold and removal. ch_en and chr_en are clk gated
by sel and test; their hold check sets the tree's branch to those gates against its branch to the
registers. OpenSTA infers no clock-gating check on those gates, as they drive ports, not registers.
Everything is written under $SIGNOFF_DIR, else build/flow. A failed step, or a report that is
missing or can't be read, ends the script non-zero with one line on stderr.
"""

import math
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
FLOW = ROOT / "flow"
FLOW_HOME = Path(os.environ.get("FLOW_HOME", "/opt/orfs/flow"))
PDK_ROOT = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
LIB_DIR = PDK_ROOT / "ihp-sg13g2/libs.ref/sg13g2_stdcell/lib"
THREADS = "1"


def fail(reason):
    print(f"flow: {reason}", file=sys.stderr)
    sys.exit(1)


def run(command, log, env=None):
    with open(log, "w") as out:
        done = subprocess.run(command, stdout=out, stderr=subprocess.STDOUT, env=env, cwd=ROOT)
    if done.returncode != 0:
        lines = [line.strip() for line in open(log, errors="replace") if line.strip()]
        errors = [line for line in lines if re.search(r"\bError\b|\[ERROR|\*\*\*", line)] or lines[-1:]
        fail(f"{Path(command[0]).name} exited {done.returncode}: {errors[0] if errors else 'no output'} ({log})")


def read(path):
    if not path.is_file():
        fail(f"no report {path}")
    return path.read_text(errors="replace")


def figure(text, name, source):
    found = re.search(rf"^{name} = (\S+)$", text, re.M)
    value = float(found.group(1)) if found else math.nan
    if not math.isfinite(value) or abs(value) > 1e6:
        fail(f"no finite {name} in {source}")
    return value


def main():
    work = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build/flow").resolve()
    orfs = work / "orfs"
    shutil.rmtree(orfs, ignore_errors=True)
    orfs.mkdir(parents=True)
    tools = {name: shutil.which(name) for name in ("openroad", "yosys", "sta", "klayout")}
    if None in tools.values():
        fail("not on PATH: " + ", ".join(name for name, path in tools.items() if path is None))
    slow = LIB_DIR / "sg13g2_stdcell_slow_1p08V_125C.lib"
    fast = LIB_DIR / "sg13g2_stdcell_fast_1p32V_m40C.lib"
    for lib in (slow, fast):
        if not lib.is_file():
            fail(f"no Liberty {lib}")

    # RTL to GDS: synthesis, floorplan, placement, clock tree, routing, fill, extraction, GDS
    run(["make", "-C", str(FLOW_HOME), f"DESIGN_CONFIG={FLOW / 'config.mk'}", f"WORK_HOME={orfs}",
         f"NUM_CORES={THREADS}", f"PDK_ROOT={PDK_ROOT}", f"OPENROAD_EXE={tools['openroad']}",
         f"YOSYS_EXE={tools['yosys']}", f"OPENSTA_EXE={tools['sta']}", f"KLAYOUT_CMD={tools['klayout']}",
         "finish"], work / "orfs.log")
    base = "ihp-sg13g2/puf_ctrl/base"
    results, reports, logs = orfs / "results" / base, orfs / "reports" / base, orfs / "logs" / base

    # Routing: DRC markers of the detailed router and antenna violations after routing
    drc = len(re.findall(r"^violation type:", read(reports / "5_route_drc.rpt"), re.M))
    metrics = read(logs / "5_2_route.json")
    counts = {}
    for key in ("route__drc_errors", "antenna__violating__nets"):
        found = re.search(rf'"detailedroute__{key}":\s*(-?\d+)', metrics)
        counts[key] = int(found.group(1)) if found else -1
    if counts["route__drc_errors"] != drc or counts["antenna__violating__nets"] < 0:
        fail(f"5_2_route.json lacks a count or disagrees with the {drc} violations of 5_route_drc.rpt")
    antenna = counts["antenna__violating__nets"]

    # Final STA of the routed block
    env = dict(os.environ, RESULTS=str(results), SLOW_LIB=str(slow), FAST_LIB=str(fast),
               PUF_SDC=str(FLOW / "constraint.sdc"), STA_OUT=str(work / "sta.rpt"))
    (work / "sta.rpt").unlink(missing_ok=True)
    run([tools["openroad"], "-no_init", "-threads", THREADS, "-exit", str(FLOW / "sta.tcl")], work / "sta.log", env)
    sta = read(work / "sta.rpt")
    slack = {f"{kind}_slack_{corner}_ns": figure(sta, f"{kind}_slack_{corner}_ns", work / "sta.rpt")
             for kind in ("setup", "hold") for corner in ("slow", "fast")}

    print(f"violations = {drc + antenna}")
    for name, value in slack.items():
        print(f"{name} = {value:.4f}")
    print(f"setup_slack_ns = {min(slack['setup_slack_slow_ns'], slack['setup_slack_fast_ns']):.4f}")
    print(f"hold_slack_ns = {min(slack['hold_slack_slow_ns'], slack['hold_slack_fast_ns']):.4f}")


if __name__ == "__main__":
    main()
