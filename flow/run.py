#!/usr/bin/env python3
# Logic through the stock flow

import os
import resource
import shutil
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from flow.report import (ReportError, corner_slacks, derate_pct, design_figures,  # noqa: E402
                         route_violations, worst_by_side)

DESIGN = "mdll_logic"
PLATFORM = "sky130hd"
LIBRARY = "sky130A/libs.ref/sky130_fd_sc_hd/lib"

# Corner, its Liberty and the side whose rows take the worse of its libraries
CORNERS = {
    "slow_hot": ("sky130_fd_sc_hd__ss_100C_1v60.lib", "slow"),
    "slow_cold": ("sky130_fd_sc_hd__ss_n40C_1v60.lib", "slow"),
    "fast_cold": ("sky130_fd_sc_hd__ff_n40C_1v95.lib", "fast"),
    "fast_hot": ("sky130_fd_sc_hd__ff_100C_1v95.lib", "fast"),
}

# One thread: the bench takes one of signoff's slots
CORES = os.environ.get("FLOW_CORES", "1")
# The flow's tools run at the loop bench's priority: at the default one they got about a
# seventh of a core beside the loop's decks, and the flow's 7 CPU-minutes held a slot for 52
# minutes (run CC, doc/notes/ci-time.md). Raising a priority needs root; elsewhere the flow
# runs as started.
FLOW_NICE = -5

# Time-outs of the whole flow and of each corner's timing: reaching one fails the bench
FLOW_TIMEOUT_S = 3600
TIMING_TIMEOUT_S = 600


def log(text):
    print(f"flow: {text}", flush=True)


def need(path):
    if not path.is_file():
        raise ReportError(f"missing {path}")
    return path


def work_dir():
    base = os.environ.get("SIGNOFF_DIR")
    work = Path(base) / "flow" if base else ROOT / "build" / "flow"

    # Start from nothing, so no report of an earlier run is read
    for sub in ("logs", "objects", "reports", "results"):
        shutil.rmtree(work / sub, ignore_errors=True)
    work.mkdir(parents=True, exist_ok=True)
    return work


def flow_home():
    home = Path(os.environ.get("FLOW_HOME", "/opt/orfs/flow"))
    need(home / "Makefile")
    return home


def run(command, env, logfile, timeout):
    with open(logfile, "w") as out:
        done = subprocess.run(command, env=env, stdout=out, stderr=subprocess.STDOUT,
                              timeout=timeout, cwd=logfile.parent)
    if done.returncode != 0:
        tail = logfile.read_text(errors="replace").splitlines()[-15:]
        for line in tail:
            log(f"  {line}")
        raise ReportError(f"{command[0]} exited {done.returncode} (log {logfile})")


def written_under(folder, since):
    """Files under the flow's install changed since the run began."""
    changed = []
    for path in folder.rglob("*"):
        try:
            if path.is_file() and path.stat().st_mtime >= since:
                changed.append(path)
        except OSError:
            continue
    return changed


def ahead_of_other_runs():
    """Give this process, and so the tools it starts, FLOW_NICE where that is allowed."""
    try:
        os.setpriority(os.PRIO_PROCESS, 0, FLOW_NICE)
    except OSError:
        pass


def main():
    ahead_of_other_runs()
    home = flow_home()
    pdk = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
    work = work_dir()
    results = work / "results" / PLATFORM / DESIGN / "base"
    reports = work / "reports" / PLATFORM / DESIGN / "base"
    logs = work / "logs" / PLATFORM / DESIGN / "base"
    for lib, _ in CORNERS.values():
        need(pdk / LIBRARY / lib)

    env = dict(os.environ, MDLL_ROOT=str(ROOT), WORK_HOME=str(work), FLOW_HOME=str(home),
               NUM_CORES=CORES, PDK_ROOT=str(pdk))

    # Run by make flow, the outer make's flags would reach the flow's own make
    for name in ("MAKEFLAGS", "MFLAGS", "MAKELEVEL", "MAKEOVERRIDES"):
        env.pop(name, None)
    started = time.time()
    wall = time.monotonic()

    # Run the stock flow to the final reports
    log(f"ORFS {home} on {PLATFORM}, work folder {work}, {CORES} core(s)")
    command = ["make", "-f", str(home / "Makefile"), f"DESIGN_CONFIG={ROOT / 'flow' / 'config.mk'}",
               f"FLOW_HOME={home}", f"WORK_HOME={work}", "finish"]
    run(command, env, work / "flow.log", FLOW_TIMEOUT_S)
    log("flow finished")

    # Time each corner alone on the routed design
    slacks = {}
    for corner, (lib, _) in CORNERS.items():
        report = reports / f"6_final_timing_{corner}.rpt"
        corner_env = dict(env, FLOW_CORNER=corner, FLOW_CORNER_LIB=str(pdk / LIBRARY / lib),
                          FLOW_RESULTS=str(results), FLOW_CORNER_REPORT=str(report))
        run(["openroad", "-no_init", "-exit", "-threads", CORES, str(ROOT / "flow" / "corner_timing.tcl")],
            corner_env, work / f"timing_{corner}.log", TIMING_TIMEOUT_S)
        slacks[corner] = corner_slacks(need(report).read_text(), corner)
        log(f"{corner}: worst setup {slacks[corner][0]:.3f} ns, hold {slacks[corner][1]:.3f} ns ({report})")

    cpu = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu_s = cpu.ru_utime + cpu.ru_stime
    wall_s = time.monotonic() - wall

    # Nothing may land in the flow's install
    changed = written_under(home, started)
    if changed:
        raise ReportError(f"the run wrote into {home}: {', '.join(map(str, changed[:5]))}")

    violations = route_violations(need(logs / "5_2_route.json").read_text())
    derate = derate_pct(need(results / "6_final.sdc").read_text())
    cells, area = design_figures(need(logs / "6_report.json").read_text())

    # Each side's rows read the worse of its libraries
    figures = {"route_violations": violations}
    sides = {corner: side for corner, (_, side) in CORNERS.items()}
    for side, (setup, hold) in worst_by_side(slacks, sides).items():
        figures[f"setup_slack_{side}_ns"] = round(setup, 4)
        figures[f"hold_slack_{side}_ns"] = round(hold, 4)
    for corner, (setup, hold) in slacks.items():
        figures[f"setup_slack_{corner}_ns"] = round(setup, 4)
        figures[f"hold_slack_{corner}_ns"] = round(hold, 4)
    figures.update({
        "derate_pct": derate,
        "cells": cells,
        "area_um2": area,
        "cpu_s": round(cpu_s),
        "wall_s": round(wall_s),
    })
    for name, value in figures.items():
        print(f"{name} = {value}", flush=True)
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (ReportError, OSError, subprocess.SubprocessError) as err:
        print(f"flow: error: {err}", file=sys.stderr, flush=True)
        sys.exit(1)
