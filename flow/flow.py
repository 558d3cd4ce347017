#!/usr/bin/env python3
"""Stock OpenROAD flow for the pixel logic and the trim engine"""

import argparse
import os
import shutil
import subprocess
import sys
import tempfile
import time

FLOW_DIR = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(FLOW_DIR)
sys.path.insert(0, FLOW_DIR)

from figures import FigureError, judge_figures, route_violations  # noqa: E402

PLATFORM = "ihp-sg13g2"
DESIGNS = ("pixel_logic", "trim_engine")
SOURCES = {"pixel_logic": "rtl/pixel_logic.sv", "trim_engine": "rtl/trim_engine.sv"}
STAGES = ("synth", "floorplan", "place", "cts", "route", "finish")
CORNERS = {
    "slow": "sg13g2_stdcell_slow_1p08V_125C.lib",
    "fast": "sg13g2_stdcell_fast_1p32V_m40C.lib",
}


class FlowError(Exception):
    pass


def say(text):
    print(f"flow: {text}", flush=True)


def run(command, log_path, env=None):
    with open(log_path, "w") as log:
        result = subprocess.run(command, stdout=log, stderr=subprocess.STDOUT, env=env)
    if result.returncode != 0:
        with open(log_path) as log:
            tail = log.readlines()[-15:]
        sys.stderr.write("".join(tail))
        raise FlowError(f"{' '.join(command[:2])} failed, see {os.path.relpath(log_path, ROOT)}")


def check_tools():
    flow_home = os.environ.get("FLOW_HOME")
    if not flow_home or not os.path.isfile(os.path.join(flow_home, "Makefile")):
        raise FlowError("FLOW_HOME does not point at OpenROAD-flow-scripts")
    for tool in ("make", "yosys", "openroad"):
        if shutil.which(tool) is None:
            raise FlowError(f"missing tool: {tool}")
    return flow_home


def build(design, flow_home, work):
    source = os.path.join(ROOT, SOURCES[design])
    if not os.path.isfile(source):
        raise FlowError(f"missing {SOURCES[design]}")

    # Start from a clean folder every run
    shutil.rmtree(work, ignore_errors=True)
    os.makedirs(work)

    # Every core that this process may use: the detailed router of the trim engine takes
    # 1,062 s on 2 threads and 478 s on 8, with the same wires, vias and slacks
    make = ["make", "-C", flow_home,
            f"DESIGN_CONFIG={os.path.join(FLOW_DIR, design, 'config.mk')}",
            f"WORK_HOME={work}", f"NUM_CORES={len(os.sched_getaffinity(0))}"]

    # The finish stage starts KLayout, so give it a TMPDIR that no other KLayout run shares
    scratch = tempfile.mkdtemp(prefix=f"flow_{design}_")
    env = dict(os.environ, TMPDIR=scratch)
    try:
        for stage in STAGES:
            say(f"{design}: {stage}")
            started = time.time()
            run(make + [stage], os.path.join(work, f"{stage}.log"), env)
            say(f"{design}: {stage} done in {time.time() - started:.0f} s")
    finally:
        shutil.rmtree(scratch, ignore_errors=True)


def judge(design, work, flow_home):
    results = os.path.join(work, "results", PLATFORM, design, "base")
    logs = os.path.join(work, "logs", PLATFORM, design, "base")
    figures = {}

    # Router's final count
    route_log = os.path.join(logs, "5_2_route.log")
    if not os.path.isfile(route_log):
        raise FlowError(f"{design}: no detailed routing log")
    with open(route_log) as log:
        figures["route_violations"] = route_violations(log.read())

    # Each corner alone
    for name in ("6_final.odb", "6_final.sdc", "6_final.spef"):
        if not os.path.isfile(os.path.join(results, name)):
            raise FlowError(f"{design}: missing {name}")
    for corner, liberty in CORNERS.items():
        say(f"{design}: timing at the {corner} corner")
        env = dict(os.environ,
                   JUDGE_LIBERTY=os.path.join(flow_home, "platforms", PLATFORM, "lib", liberty),
                   JUDGE_ODB=os.path.join(results, "6_final.odb"),
                   JUDGE_SDC=os.path.join(results, "6_final.sdc"),
                   JUDGE_SPEF=os.path.join(results, "6_final.spef"))
        log_path = os.path.join(work, f"judge_{corner}.log")
        run(["openroad", "-no_init", "-exit", os.path.join(FLOW_DIR, "judge.tcl")], log_path, env)
        with open(log_path) as log:
            figures[corner] = judge_figures(log.read())
    return figures


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("designs", nargs="*", metavar="design",
                        help="pixel_logic or trim_engine (default: both)")
    args = parser.parse_args()
    for design in args.designs:
        if design not in DESIGNS:
            parser.error(f"unknown design {design}")
    designs = args.designs or list(DESIGNS)
    started = time.time()

    try:
        flow_home = check_tools()
        results = {}
        for design in designs:
            work = os.path.join(ROOT, "build", "flow", design)
            build(design, flow_home, work)
            results[design] = judge(design, work, flow_home)
    except (FlowError, FigureError) as error:
        say(f"FAILED: {error}")
        return 1

    # Figures
    slacks = []
    lines = [f"route_violations = {sum(r['route_violations'] for r in results.values())}"]
    for design, figures in results.items():
        for corner in CORNERS:
            slacks += [figures[corner]["setup_slack_ns"], figures[corner]["hold_slack_ns"]]
    lines.append(f"worst_slack_ns = {min(slacks):.4f}")
    for design, figures in results.items():
        lines.append(f"{design}_route_violations = {figures['route_violations']}")
        for corner in CORNERS:
            lines.append(f"{design}_setup_slack_{corner}_ns = {figures[corner]['setup_slack_ns']:.4f}")
            lines.append(f"{design}_hold_slack_{corner}_ns = {figures[corner]['hold_slack_ns']:.4f}")
        area = figures["slow"]
        lines.append(f"{design}_area_um2 = {area['die_area_um2']:.1f}")
        lines.append(f"{design}_core_area_um2 = {area['core_area_um2']:.1f}")
        lines.append(f"{design}_cell_area_um2 = {area['cell_area_um2']:.1f}")
        lines.append(f"{design}_cells = {int(area['cells'])}")
    lines.append(f"flow_minutes = {(time.time() - started) / 60:.1f}")
    print("\n".join(lines), flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
