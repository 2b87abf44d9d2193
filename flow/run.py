#!/usr/bin/env python3
"""Sequencer through the stock OpenROAD flow, and its routed slack and violations."""

import argparse
import math
import os
import re
import resource
import shutil
import signal
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
FLOW_DIR = ROOT / "flow"
DESIGN = "tapir_sequencer"
PLATFORM = "ihp-sg13g2"
CORNERS = {
    "slow": "sg13g2_stdcell_slow_1p08V_125C.lib",
    "fast": "sg13g2_stdcell_fast_1p32V_m40C.lib",
}
FLOW_TIMEOUT_S = 3600
STA_TIMEOUT_S = 600


class FlowError(Exception):
    pass


def need(tool):
    if shutil.which(tool) is None:
        raise FlowError(f"{tool} is not on PATH")


def run_logged(command, log, env, cwd, timeout):
    # The tools run in a session of their own, so that a time-out ends the whole tree.
    with open(log, "w") as stream:
        process = subprocess.Popen(command, stdout=stream, stderr=subprocess.STDOUT, env=env, cwd=cwd,
                                   start_new_session=True)
        try:
            status = process.wait(timeout=timeout)
        except subprocess.TimeoutExpired:
            os.killpg(process.pid, signal.SIGKILL)
            process.wait()
            raise FlowError(f"{command[0]} timed out after {timeout} s (log: {log})")
    if status != 0:
        tail = log.read_text(errors="replace").splitlines()[-30:]
        print("\n".join(tail), file=sys.stderr)
        raise FlowError(f"{command[0]} exited with {status} (log: {log})")
    return log.read_text(errors="replace")


def figure(text, name, source):
    matches = re.findall(rf"^{name} = (\S+)$", text, re.MULTILINE)
    if len(matches) != 1:
        raise FlowError(f"{source}: expected one line '{name} = ...', found {len(matches)}")
    try:
        value = float(matches[0])
    except ValueError:
        raise FlowError(f"{source}: {name} = {matches[0]} is not a number")
    if not math.isfinite(value) or abs(value) > 1e6:
        raise FlowError(f"{source}: {name} = {matches[0]}, so no path was timed")
    return value


def route_violations(log, report):
    # The router logs the count after each pass; the last one is what it left.
    if not log.is_file():
        raise FlowError(f"{log} is missing")
    counts = re.findall(r"Number of violations = (\d+)", log.read_text(errors="replace"))
    if not counts:
        raise FlowError(f"{log}: no violation count from the detailed router")
    count = int(counts[-1])
    if report.is_file():
        listed = len(re.findall(r"^\s*violation type:", report.read_text(errors="replace"), re.MULTILINE))
        if listed != count:
            raise FlowError(f"{report} lists {listed} violations, the router's log {count}")
    elif count:
        raise FlowError(f"{report} is missing, while the router's log counts {count} violations")
    return count


def cell_figures(log, defs):
    # Fill cells are left out of the count, as they are of the design area.
    for path in (log, defs):
        if not path.is_file():
            raise FlowError(f"{path} is missing")
    text = log.read_text(errors="replace")
    area = re.findall(r"^Design area ([\d.]+) um\^2 (\d+)% utilization", text, re.MULTILINE)
    total = re.findall(r"^\s+Total\s+(\d+)\s+[\d.]+$", text, re.MULTILINE)
    fill = re.findall(r"^\s+Fill cell\s+(\d+)\s+[\d.]+$", text, re.MULTILINE)
    placed = defs.read_text(errors="replace")
    units = re.search(r"^UNITS DISTANCE MICRONS (\d+) ;", placed, re.MULTILINE)
    die = re.search(r"^DIEAREA \( 0 0 \) \( (\d+) (\d+) \) ;", placed, re.MULTILINE)
    if not (area and total and fill and units and die):
        raise FlowError(f"{log} or {defs}: no design area, cell count or die area")
    units = float(units.group(1))
    return {
        "cell_area_um2": float(area[-1][0]),
        "utilization_pct": int(area[-1][1]),
        "cells": int(total[-1]) - int(fill[-1]),
        "die_width_um": int(die.group(1)) / units,
        "die_height_um": int(die.group(2)) / units,
    }


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", type=Path, default=ROOT / "build" / "flow")
    args = parser.parse_args(argv)

    out = args.out.resolve()
    flow_home = Path(os.environ.get("FLOW_HOME", "/opt/orfs/flow"))
    cores = os.environ.get("NUM_CORES", "2")
    if not cores.isdigit() or int(cores) < 1:
        raise FlowError(f"NUM_CORES = {cores} is not a count of cores")
    for tool in ("make", "yosys", "openroad", "sta", "klayout"):
        need(tool)
    if not (flow_home / "Makefile").is_file():
        raise FlowError(f"{flow_home}/Makefile is missing (set FLOW_HOME)")
    platform_lib = flow_home / "platforms" / PLATFORM / "lib"

    # Fresh run folder
    if out.exists():
        shutil.rmtree(out)
    out.mkdir(parents=True)

    # Yosys's abc hangs under a long TMPDIR, so the flow gets a short one.
    env = dict(os.environ, FLOW_HOME=str(flow_home), WORK_HOME=str(out), NUM_CORES=cores,
               TMPDIR="/tmp")
    command = ["make", "-f", str(flow_home / "Makefile"), f"DESIGN_CONFIG={FLOW_DIR / 'config.mk'}",
               f"WORK_HOME={out}", f"NUM_CORES={cores}"]
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    start = time.monotonic()
    run_logged(command, out / "flow.log", env, out, FLOW_TIMEOUT_S)
    wall = time.monotonic() - start
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)

    results = out / "results" / PLATFORM / DESIGN / "base"
    logs = out / "logs" / PLATFORM / DESIGN / "base"
    reports = out / "reports" / PLATFORM / DESIGN / "base"
    for name in ("6_final.v", "6_final.spef", "6_final.gds", "6_final.odb"):
        if not (results / name).is_file():
            raise FlowError(f"the flow wrote no {results / name}")

    # Routed timing, one corner at a time
    timing = out / "timing"
    timing.mkdir()
    slack = {}
    for corner, lib in CORNERS.items():
        env_sta = dict(env, TAPIR_LIB=str(platform_lib / lib), TAPIR_NETLIST=str(results / "6_final.v"),
                       TAPIR_SPEF=str(results / "6_final.spef"), TAPIR_SDC=str(FLOW_DIR / f"{DESIGN}.sdc"),
                       TAPIR_REPORT=str(timing / f"{corner}.rpt"))
        log = timing / f"{corner}.log"
        text = run_logged(["sta", "-no_init", "-no_splash", "-exit", str(FLOW_DIR / "timing.tcl")],
                          log, env_sta, timing, STA_TIMEOUT_S)
        if re.search(r"^(Error|\[ERROR)", text, re.MULTILINE):
            raise FlowError(f"{log}: OpenSTA reported an error")
        slack[corner] = (figure(text, "setup_slack", log), figure(text, "hold_slack", log))

    violations = route_violations(logs / "5_2_route.log", reports / "5_route_drc.rpt")
    cells = cell_figures(logs / "6_report.log", results / "6_final.def")

    lines = [
        f"setup_slack_ns = {min(setup for setup, _ in slack.values()):.4f}",
        f"hold_slack_ns = {min(hold for _, hold in slack.values()):.4f}",
        f"route_violations = {violations}",
    ]
    for corner, (setup, hold) in slack.items():
        lines.append(f"setup_slack_{corner}_ns = {setup:.4f}")
        lines.append(f"hold_slack_{corner}_ns = {hold:.4f}")
    lines += [f"{name} = {value}" for name, value in cells.items()]
    lines += [
        f"flow_cpu_s = {cpu:.1f}",
        f"flow_wall_s = {wall:.1f}",
    ]
    summary = "\n".join(lines) + "\n"
    (out / "figures.txt").write_text(summary)
    if os.environ.get("SIGNOFF_DIR"):
        keep = Path(os.environ["SIGNOFF_DIR"])
        for path in [out / "figures.txt", *sorted(timing.glob("*.rpt"))]:
            shutil.copy(path, keep / path.name)
    print(summary, end="")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except FlowError as error:
        print(f"flow: {error}", file=sys.stderr)
        sys.exit(1)
