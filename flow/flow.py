#!/usr/bin/env python3
"""The `flow` bench: pump5v_ctrl through the kit's stock OpenROAD flow, then its timing and
violations (docs/design.md, "The logic").

Runs ORFS ($FLOW_HOME, platform sky130hd, flow/config.mk) with NUM_CORES=2 in a folder of its own
($SIGNOFF_DIR/flow under signoff, else build/flow), then OpenSTA (flow/sta.tcl) on the routed
netlist and its extracted SPEF at the kit's slow and fast Liberty, one corner at a time, with the
5 % derate and that corner's clock-driver delays (flow/pump5v_ctrl.sdc). Prints

    setup_slack_ns = worst setup slack of the two corners (ns)
    hold_slack_ns  = worst hold slack of the two corners (ns)
    violations     = detailed-route DRC errors + antenna-violating nets + antenna-violating pins
                     (the flow's 5_2_route.json)

and exits non-zero, printing no figure, if the flow or a timer fails, or a report is missing or
can't be read, or the circuit's netlist ($SIGNOFF_NETLIST) has not the RTL's ports. Run from the project's root: python3 flow/flow.py
"""
import json
import os
import re
import shutil
import subprocess
import sys
import time

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "benches"))
import netlist  # noqa: E402

LIB_DIR = "sky130A/libs.ref/sky130_fd_sc_hd/lib"
# corner: (Liberty, CK1 to CKC ns, CK1 to CKW ns). The delays are the drivers' at the project's
# nearest transistor corner (docs/design.md, "The technique"): ss_cold for slow, ff_hot for fast.
CORNERS = {
    "slow": ("sky130_fd_sc_hd__ss_n40C_1v60.lib", 3.86, 5.71),
    "fast": ("sky130_fd_sc_hd__ff_n40C_1v95.lib", 2.64, 4.75),
}
ROUTE_KEYS = (
    "detailedroute__route__drc_errors",
    "detailedroute__antenna__violating__nets",
    "detailedroute__antenna__violating__pins",
)


class FlowError(Exception):
    """A run that failed or a report that can't be read."""


def parse_worst_slacks(text):
    """(setup, hold) in ns from OpenSTA's `report_worst_slack -max` and `-min` lines."""
    found = {}
    for kind in ("max", "min"):
        hits = re.findall(r"^worst slack %s\s+(\S+)\s*$" % kind, text, re.M)
        if len(hits) != 1:
            raise FlowError("expected one 'worst slack %s' line, found %d" % (kind, len(hits)))
        try:
            value = float(hits[0])
        except ValueError:
            raise FlowError("unreadable slack: %r" % hits[0])
        if value != value or abs(value) > 1e6:   # nan, or OpenSTA's INF when nothing is timed
            raise FlowError("no path timed: worst slack %s %s" % (kind, hits[0]))
        found[kind] = value
    return found["max"], found["min"]


def parse_route_violations(text):
    """DRC errors plus antenna-violating nets and pins from the flow's 5_2_route.json text."""
    try:
        metrics = json.loads(text)
    except ValueError as exc:
        raise FlowError("5_2_route.json is not JSON: %s" % exc)
    if not isinstance(metrics, dict):
        raise FlowError("5_2_route.json is not an object")
    total = 0
    for key in ROUTE_KEYS:
        if key not in metrics:
            raise FlowError("5_2_route.json has no %s" % key)
        value = metrics[key]
        if isinstance(value, bool) or not isinstance(value, int) or value < 0:
            raise FlowError("%s is not a count: %r" % (key, value))
        total += value
    return total


def worst(values):
    """The smallest of a corner -> slack mapping (the worst slack)."""
    if not values:
        raise FlowError("no corner timed")
    return min(values.values())


def run(cmd, log, env=None):
    with open(log, "w") as fh:
        proc = subprocess.run(cmd, stdout=fh, stderr=subprocess.STDOUT, env=env)
    if proc.returncode != 0:
        raise FlowError("%s failed (exit %d), see %s" % (cmd[0], proc.returncode, log))
    with open(log) as fh:
        return fh.read()


def main():
    flow_home = os.environ.get("FLOW_HOME")
    pdk_root = os.environ.get("PDK_ROOT")
    if not flow_home or not pdk_root:
        raise FlowError("FLOW_HOME and PDK_ROOT must be set")
    # the circuit's typed netlist must have the ports of the RTL that the flow routes
    netlist.logic_from_env()
    base = os.environ.get("SIGNOFF_DIR") or "build"
    work = os.path.abspath(os.path.join(base, "flow"))
    shutil.rmtree(work, ignore_errors=True)
    os.makedirs(work)
    env = dict(os.environ, TMPDIR="/tmp")

    t0 = time.monotonic()
    run(["make", "-f", os.path.join(flow_home, "Makefile"), "DESIGN_CONFIG=flow/config.mk",
         "WORK_HOME=" + work, "NUM_CORES=2"], os.path.join(work, "make.log"), env)
    wall = time.monotonic() - t0
    print("flow wall time: %.0f s (NUM_CORES=2)" % wall)

    results = os.path.join(work, "results/sky130hd/pump5v_ctrl/base")
    route_json = os.path.join(work, "logs/sky130hd/pump5v_ctrl/base/5_2_route.json")
    for path in (os.path.join(results, "6_final.v"), os.path.join(results, "6_final.spef"),
                 route_json):
        if not os.path.isfile(path):
            raise FlowError("missing %s" % path)

    setup, hold = {}, {}
    for corner, (lib, t_ckc, t_ckw) in CORNERS.items():
        lib_path = os.path.join(pdk_root, LIB_DIR, lib)
        if not os.path.isfile(lib_path):
            raise FlowError("missing %s" % lib_path)
        cenv = dict(env, PUMP5V_LIB=lib_path, PUMP5V_RESULTS=results,
                    PUMP5V_CKC_NS=str(t_ckc), PUMP5V_CKW_NS=str(t_ckw))
        text = run(["sta", "-no_init", "-no_splash", "-exit", "flow/sta.tcl"],
                   os.path.join(work, "sta_%s.log" % corner), cenv)
        setup[corner], hold[corner] = parse_worst_slacks(text)
        print("%s: setup %.3f ns, hold %.3f ns (%s, CKW %.1f ns)"
              % (corner, setup[corner], hold[corner], lib, t_ckw))

    with open(route_json) as fh:
        violations = parse_route_violations(fh.read())

    print("setup_slack_ns = %.4f" % worst(setup))
    print("hold_slack_ns = %.4f" % worst(hold))
    print("violations = %d" % violations)


if __name__ == "__main__":
    try:
        main()
    except (FlowError, netlist.NetlistError, OSError) as exc:
        print("flow.py: %s" % exc, file=sys.stderr)
        sys.exit(1)
