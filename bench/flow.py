#!/usr/bin/env python3
import json
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
for variable in ("FLOW_HOME", "PDK_ROOT"):
    if not os.environ.get(variable):
        sys.exit(f"flow: {variable} is not set")
FLOW_HOME = Path(os.environ["FLOW_HOME"])
LIB_DIR = Path(os.environ["PDK_ROOT"]) / "sky130A/libs.ref/sky130_fd_sc_hd/lib"
CORNER_LIBS = {
    "slow": LIB_DIR / "sky130_fd_sc_hd__ss_100C_1v60.lib",
    "fast": LIB_DIR / "sky130_fd_sc_hd__ff_n40C_1v95.lib",
}
# The flow comes last in a sign-off run, where the ngspice runs are ending, so routing takes every core.
FLOW_THREADS = 8


def fail(message):
    print(f"flow: {message}", file=sys.stderr)
    sys.exit(1)


def run(command, log, env, timeout):
    with open(log, "w") as handle:
        result = subprocess.run(command, stdout=handle, stderr=subprocess.STDOUT, env=env, timeout=timeout)
    if result.returncode != 0:
        fail(f"{command[0]} exited with {result.returncode}; see {log}")


def route_violations(logs):
    """Routing DRC count of the final detailed-route iteration, and antenna violations."""
    route_log = (logs / "5_2_route.log").read_text()
    counts = re.findall(r"Number of violations = (\d+)", route_log)
    if not counts:
        fail("no violation count in 5_2_route.log")
    drc = int(counts[-1])

    metrics = json.loads((logs / "5_2_route.json").read_text())
    antenna = metrics.get("detailedroute__antenna__violating__nets")
    if antenna is None:
        fail("no antenna count in 5_2_route.json")
    return drc, int(antenna)


def layout_violations(report):
    """Markers in the KLayout DRC report of the final GDS."""
    if not report.is_file():
        fail(f"no DRC report {report}")
    text = report.read_text()
    if "<categories>" not in text:
        fail(f"unreadable DRC report {report}")
    return text.count("<item>")


def corner_slack(corner, check, results, work, env):
    log = work / f"sta_{corner}_{check}.log"
    corner_env = dict(env, CORNER_LIB=str(CORNER_LIBS[corner]), FINAL_ODB=str(results / "6_final.odb"),
                      FINAL_SDC=str(results / "6_final.sdc"), FINAL_SPEF=str(results / "6_final.spef"),
                      CHECK=check)
    run(["openroad", "-no_init", "-exit", str(ROOT / "flow/corner_slack.tcl")], log, corner_env, 300)
    found = re.findall(r"^worst_slack = (-?[\d.]+)", log.read_text(), re.MULTILINE)
    if len(found) != 1:
        fail(f"no worst slack in {log}")
    return float(found[0])


def main():
    work = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build/flow")).resolve()
    work.mkdir(parents=True, exist_ok=True)
    # signoff sets OMP_NUM_THREADS=1, which nproc follows, so ORFS would place and route on one thread.
    env = dict(os.environ, JERBOA_ROOT=str(ROOT), JERBOA_WORK=str(work / "orfs"), NUM_CORES=str(FLOW_THREADS))
    # A parallel make above this bench hands its job server down, and the flow's rules then run side by side and
    # fail ("No rule to make target ... 2_1_floorplan.sdc").
    for name in ("MAKEFLAGS", "MFLAGS", "MAKELEVEL"):
        env.pop(name, None)
    config = ROOT / "flow/config.mk"
    run(["make", "-C", str(FLOW_HOME), f"DESIGN_CONFIG={config}"], work / "orfs.log", env, 1500)

    base = work / "orfs"
    results = base / "results/sky130hd/jerboa_cal/base"
    logs = base / "logs/sky130hd/jerboa_cal/base"
    for name in ("6_final.odb", "6_final.sdc", "6_final.spef"):
        if not (results / name).is_file():
            fail(f"the flow wrote no {name}")

    drc, antenna = route_violations(logs)
    run(["make", "-C", str(FLOW_HOME), f"DESIGN_CONFIG={config}", "drc"], work / "drc.log", env, 600)
    layout_drc = layout_violations(base / "reports/sky130hd/jerboa_cal/base/6_drc.lyrdb")
    slack = {(corner, check): corner_slack(corner, check, results, work, env)
             for corner in CORNER_LIBS for check in ("max", "min")}

    print(f"routing_violations = {drc}")
    print(f"antenna_violations = {antenna}")
    print(f"layout_drc_violations = {layout_drc}")
    print(f"violations = {drc + antenna + layout_drc}")
    print(f"setup_slack_ns = {slack['slow', 'max']:.4f}")
    print(f"hold_slack_ns = {slack['fast', 'min']:.4f}")
    print(f"setup_slack_fast_ns = {slack['fast', 'max']:.4f}")
    print(f"hold_slack_slow_ns = {slack['slow', 'min']:.4f}")


if __name__ == "__main__":
    main()
