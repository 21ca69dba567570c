#!/usr/bin/env python3
"""Sactick calibration logic through the kit's stock OpenROAD flow (ORFS, ihp-sg13g2).

Usage: python3 flow/flow.py [RUN_DIR]   (default: $SIGNOFF_DIR, else build/flow)

Runs `make -f $FLOW_HOME/Makefile DESIGN_CONFIG=flow/config.mk` in RUN_DIR/orfs (emptied
first) on one thread, then prints the figures as `name = number`, read from the flow's own
reports (6_report.json, 6_finish.rpt, 5_2_route.log, 5_route_drc.rpt).
Exits non-zero when the flow fails or a report is missing or can't be read.
"""
import json
import os
import re
import shutil
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
FLOW_HOME = Path(os.environ.get("FLOW_HOME", "/opt/orfs/flow"))

# Run-time hooks for the platform's Tcl (written into the run folder, never committed).
MAKE_TRACKS = "".join(
    f"make_tracks {m} -x_offset 0.0 -x_pitch 0.48 -y_offset 0.0 -y_pitch 0.42\n"
    for m in ("Metal1", "Metal2", "Metal3", "Metal4", "Metal5")) + \
    "make_tracks TopMetal1 -x_offset 1.46 -x_pitch 2.28 -y_offset 1.46 -y_pitch 2.28\n" \
    "make_tracks TopMetal2 -x_offset 2.0 -x_pitch 4.0 -y_offset 2.0 -y_pitch 4.0\n"
FASTROUTE = (
    "set_global_routing_layer_adjustment $::env(MIN_ROUTING_LAYER)-$::env(MAX_ROUTING_LAYER) 0.3\n"
    "set_routing_layers -signal $::env(MIN_ROUTING_LAYER)-$::env(MAX_ROUTING_LAYER)\n")


def fail(msg):
    print(f"flow: {msg}", file=sys.stderr)
    sys.exit(1)


def main():
    run = Path(sys.argv[1] if len(sys.argv) > 1 else
               os.environ.get("SIGNOFF_DIR", ROOT / "build" / "flow")).resolve()
    work = run / "orfs"
    shutil.rmtree(work, ignore_errors=True)   # a fresh run: make would keep stale stages
    work.mkdir(parents=True)
    (work / "make_tracks.tcl").write_text(MAKE_TRACKS)
    (work / "fastroute.tcl").write_text(FASTROUTE)

    cmd = ["make", "-f", str(FLOW_HOME / "Makefile"),
           f"DESIGN_CONFIG={ROOT / 'flow' / 'config.mk'}", f"WORK_HOME={work}",
           f"FLOW_HOME={FLOW_HOME}"]
    t0 = time.time()
    with open(run / "flow.log", "w") as log:
        rc = subprocess.run(cmd, cwd=FLOW_HOME, stdout=log, stderr=subprocess.STDOUT).returncode
    flow_s = time.time() - t0
    if rc != 0:
        fail(f"the flow stopped (status {rc}); see {run / 'flow.log'}")
    for name, value in figures(work).items():
        print(f"{name} = {value}")
    print(f"flow_s = {flow_s:.0f}")


def read(path):
    if not path.is_file():
        fail(f"missing report {path}")
    return path.read_text()


def number(text, pattern, what, last=False):
    found = re.findall(pattern, text, re.M)
    if not found:
        fail(f"no {what} in the flow's report")
    return float(found[-1] if last else found[0])


def figures(work):
    sub = Path("ihp-sg13g2") / "sactick_logic" / "base"
    logs, reports = work / "logs" / sub, work / "reports" / sub
    metrics = json.loads(read(logs / "6_report.json"))

    def metric(key):
        if key not in metrics:
            fail(f"no {key} in 6_report.json")
        return float(metrics[key])

    fig = {}
    # Worst slack over both corners (slow and fast Liberty) and all clocks, routed, with the
    # flow's own parasitics (OpenRCX on the routed database).
    fig["setup_slack_ns"] = round(metric("finish__timing__setup__ws"), 4)
    fig["hold_slack_ns"] = round(metric("finish__timing__hold__ws"), 4)

    # Violations: detailed routing's DRC markers (5_route_drc.rpt), the antenna checker's nets
    # after routing (5_2_route.log), and the final max slew, capacitance and fanout violators.
    route_log = read(logs / "5_2_route.log")
    drc = number(route_log, r"Number of violations = (\d+)", "DRC count", last=True)
    drc_markers = read(reports / "5_route_drc.rpt").count("violation type")
    antenna = number(route_log, r"ANT-0002\] Found (\d+) net violations", "antenna count", last=True)
    finish = read(reports / "6_finish.rpt")
    drv = sum(number(finish, rf"^max {k} violation count (\d+)", f"max {k} count")
              for k in ("slew", "cap", "fanout"))
    fig["drc_violations"] = int(max(drc, drc_markers))
    fig["antenna_violations"] = int(antenna)
    fig["drv_violations"] = int(drv)
    fig["violations"] = int(max(drc, drc_markers) + antenna + drv)

    # Size: standard cells without fill (taps, clock tree and repair buffers included).
    fig["logic_area_um2"] = round(metric("finish__design__instance__area__stdcell"), 1)
    fig["logic_cells"] = int(metric("finish__design__instance__count__stdcell"))
    fig["core_area_um2"] = round(metric("finish__design__core__area"), 1)
    fig["die_area_um2"] = round(metric("finish__design__die__area"), 1)

    # Power: the flow's report_power at the fast corner (1.32 V, -40 C, the larger of its two),
    # every clock running at its SDC period and the flow's default activity on the data.
    power = finish[finish.find("report_power"):]
    m = re.search(r"^Corner: fast\s.*?^Total\s+\S+\s+\S+\s+\S+\s+(\S+)", power, re.M | re.S)
    if not m:
        fail("no fast-corner power in 6_finish.rpt")
    p_w = float(m.group(1))
    fig["p_logic_uw"] = round(p_w * 1e6, 1)
    fig["i_vdd_ua"] = round(p_w / 1.32 * 1e6, 1)
    return fig


if __name__ == "__main__":
    main()
