#!/usr/bin/env python3
"""rrs_bist through the stock OpenROAD flow on sky130hd, in build/bist_flow."""
import json
import os
import re
import shutil
import subprocess
import sys
import time

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
WORK = os.path.join(ROOT, "build", "bist_flow")
RESULTS = os.path.join(WORK, "results", "sky130hd", "rrs_bist", "base")
REPORTS = os.path.join(WORK, "reports", "sky130hd", "rrs_bist", "base")
LOGS = os.path.join(WORK, "logs", "sky130hd", "rrs_bist", "base")
LIBDIR = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"),
                      "sky130A", "libs.ref", "sky130_fd_sc_hd", "lib")
# the libraries of flow/config.mk's CORNERS
CORNERS = {"slow": "sky130_fd_sc_hd__ss_n40C_1v60.lib",
           "fast": "sky130_fd_sc_hd__ff_100C_1v95.lib"}


def die(msg):
    print(f"bist_flow: {msg}", file=sys.stderr)
    sys.exit(1)


def need(path):
    if not os.path.isfile(path):
        die(f"missing {path}")
    return path


def main():
    flow_home = os.environ.get("FLOW_HOME")
    if not flow_home or not os.path.isfile(os.path.join(flow_home, "Makefile")):
        die("FLOW_HOME does not hold the flow's Makefile")
    shutil.rmtree(WORK, ignore_errors=True)
    home = os.path.join(WORK, "home")  # the tools' history and caches stay in build/
    os.makedirs(home)
    env = dict(os.environ, BIST_ROOT=ROOT, HOME=home, NUM_CORES="2")

    t0 = time.monotonic()
    with open(os.path.join(WORK, "flow.log"), "w") as log:
        run = subprocess.run(
            ["make", "-f", os.path.join(flow_home, "Makefile"),
             f"DESIGN_CONFIG={ROOT}/flow/config.mk", f"WORK_HOME={WORK}", "finish", "drc"],
            cwd=WORK, env=env, stdout=log, stderr=subprocess.STDOUT)
    wall = time.monotonic() - t0
    if run.returncode != 0:
        die(f"the flow ended with code {run.returncode} (build/bist_flow/flow.log)")

    # router's DRC, KLayout's DRC of the GDS, and antenna violations after repair
    with open(need(os.path.join(REPORTS, "5_route_drc.rpt"))) as f:
        route_drc = len(re.findall(r"^\s*violation type:", f.read(), re.M))
    with open(need(os.path.join(REPORTS, "6_drc_count.rpt"))) as f:
        text = f.read().strip()
    if not text.isdigit():
        die(f"unread KLayout DRC count: {text!r}")
    klayout_drc = int(text)
    with open(need(os.path.join(LOGS, "5_2_route.json"))) as f:
        route = json.load(f)
    key = "detailedroute__antenna__violating__nets"
    if key not in route:
        die(f"{key} missing from 5_2_route.json")
    antenna = int(route[key])
    with open(need(os.path.join(LOGS, "6_report.json"))) as f:
        report = json.load(f)
    cells = {k.split(":")[-1]: v for k, v in report.items()
             if k.startswith("finish__design__instance__count__class:")}

    slack = {}
    for corner, lib in CORNERS.items():
        sta_env = dict(env, BIST_LIB=need(os.path.join(LIBDIR, lib)), BIST_RESULTS=RESULTS,
                       BIST_SDC=need(os.path.join(ROOT, "flow", "rrs_bist.sdc")))
        need(os.path.join(RESULTS, "6_final.odb"))
        need(os.path.join(RESULTS, "6_final.spef"))
        log_path = os.path.join(WORK, f"sta_{corner}.log")
        with open(log_path, "w") as log:
            sta = subprocess.run(["openroad", "-exit", "-no_init", "-threads", "1",
                                  os.path.join(ROOT, "flow", "sta.tcl")],
                                 cwd=WORK, env=sta_env, stdout=log, stderr=subprocess.STDOUT)
        with open(log_path) as f:
            text = f.read()
        found = {k: re.findall(rf"^sta_{k}_slack_ns (\S+)$", text, re.M) for k in ("setup", "hold")}
        if sta.returncode != 0 or any(len(v) != 1 for v in found.values()):
            die(f"timing at {corner} did not report both slacks ({log_path})")
        slack[corner] = {k: float(v[0]) for k, v in found.items()}
        print(f"{corner} ({lib}): setup slack {slack[corner]['setup']:.3f} ns, "
              f"hold slack {slack[corner]['hold']:.3f} ns")

    logic = sum(v for k, v in cells.items() if k not in ("fill_cell", "tap_cell"))
    print(f"cells: {logic} placed besides {cells.get('tap_cell', 0)} taps and "
          f"{cells.get('fill_cell', 0)} fillers; flow wall time {wall:.0f} s")
    print(f"route DRC {route_drc}, KLayout DRC {klayout_drc}, antenna nets {antenna}")
    print(f"violations = {route_drc + klayout_drc + antenna}")
    print(f"setup_slack_ns = {min(s['setup'] for s in slack.values()):.4f}")
    print(f"hold_slack_ns = {min(s['hold'] for s in slack.values()):.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
