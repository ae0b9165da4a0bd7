#!/usr/bin/env python3
"""Logic bench: the cocotb cases around the loop model, then the Icarus reset test."""

import argparse
import os
import re
import subprocess
import sys
import time
from pathlib import Path
from xml.etree import ElementTree

ROOT = Path(__file__).resolve().parents[1]
RTL = ROOT / "rtl"
TB = ROOT / "tb"
TOP = "mdll_logic"


def log(text):
    print(f"logic: {text}", flush=True)


def sources():
    files = sorted(RTL.glob("*.sv"))
    package = [f for f in files if f.name == "mdll_pkg.sv"]
    if not package or len(files) < 2:
        raise RuntimeError(f"RTL missing under {RTL}")
    return package + [f for f in files if f not in package]


def work_dir():
    base = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "logic"))
    base.mkdir(parents=True, exist_ok=True)
    return base


def run_cocotb(work):
    """Build the logic for cocotb and run every case; returns (cases, failures)."""
    from cocotb_tools.runner import get_results, get_runner

    runner = get_runner("icarus")
    build_dir = work / "sim_build"
    log("building for cocotb (Icarus)")
    runner.build(sources=sources(), hdl_toplevel=TOP, build_args=["-g2012"],
                 timescale=("1ns", "1ps"), build_dir=build_dir, always=True,
                 log_file=work / "build.log")

    # The runner passes sys.path on: the test module and the model import from the project
    results = work / "results.xml"
    if results.exists():
        results.unlink()
    for path in (str(ROOT), str(TB)):
        if path not in sys.path:
            sys.path.insert(0, path)
    env = {"LOGIC_ROOT": str(ROOT)}
    log("running the cases (log in sim.log)")
    try:
        runner.test(test_module="test_logic", hdl_toplevel=TOP, build_dir=build_dir,
                    test_dir=work, extra_env=env, results_xml=str(results),
                    log_file=work / "sim.log", seed=1)
    except Exception as err:
        # Failed cases are counted from the results; a run with no results is an error
        log(f"runner: {err}")
    if not results.exists():
        raise RuntimeError("the simulator wrote no results (crash or build failure)")
    cases, failures = get_results(results)
    for case in ElementTree.parse(results).iter("testcase"):
        failed = case.find("failure")
        if failed is None:
            failed = case.find("error")
        message = "" if failed is None else f" ({failed.get('message', '')})"
        log(f"case {case.get('name')}: {'FAIL' if failed is not None else 'pass'}{message}")
    if cases == 0:
        raise RuntimeError("no case ran")
    return cases, failures


def run_reset(work):
    """Icarus reset test; returns the count of unknown output bits."""
    out = work / "reset"
    out.mkdir(exist_ok=True)
    image = out / "reset.vvp"
    log("building the reset test")
    build = subprocess.run(["iverilog", "-g2012", "-s", "mdll_reset_tb", "-o", str(image)]
                           + [str(f) for f in sources()] + [str(TB / "mdll_reset_tb.sv")],
                           capture_output=True, text=True)
    (out / "build.log").write_text(build.stdout + build.stderr)
    if build.returncode != 0:
        raise RuntimeError(f"iverilog failed:\n{build.stderr}")
    log("running the reset test")
    sim = subprocess.run(["vvp", "-n", str(image)], capture_output=True, text=True,
                         timeout=300)
    (out / "sim.log").write_text(sim.stdout + sim.stderr)
    if sim.returncode != 0:
        raise RuntimeError(f"vvp failed:\n{sim.stderr}")
    for line in sim.stdout.splitlines():
        if line.endswith(" unknown") and not line.endswith(": 0 unknown"):
            log(line)
    return parse_reset(sim.stdout)


def parse_reset(text):
    """Unknown output bits summed over the reset test's checks; its total must match them."""
    counts = [int(m) for m in re.findall(r"^[^:\n]+:.*: (\d+) unknown$", text, flags=re.M)]
    checks = re.findall(r"^reset_checks = (\d+)$", text, flags=re.M)
    unknowns = re.findall(r"^reset_unknowns = (\d+)$", text, flags=re.M)
    if len(checks) != 1 or len(unknowns) != 1:
        raise RuntimeError("the reset test printed no single result")
    if int(checks[0]) == 0 or int(checks[0]) != len(counts):
        raise RuntimeError(f"the reset test reports {checks[0]} checks, {len(counts)} printed")
    if int(unknowns[0]) != sum(counts):
        raise RuntimeError(f"the reset test reports {unknowns[0]} unknowns, checks add to "
                           f"{sum(counts)}")
    return int(unknowns[0])


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    part = parser.add_mutually_exclusive_group()
    part.add_argument("--cocotb", action="store_true", help="the cocotb bench alone")
    part.add_argument("--reset", action="store_true", help="the reset test alone")
    args = parser.parse_args()

    work = work_dir()
    start = time.monotonic()
    figures = []
    try:
        if not args.reset:
            cases, failures = run_cocotb(work)
            figures += [("failures", failures), ("cases", cases)]
        if not args.cocotb:
            figures.append(("reset_unknowns", run_reset(work)))
    except Exception as err:
        print(f"logic: error: {err}", file=sys.stderr, flush=True)
        return 1
    log(f"wall time {time.monotonic() - start:.0f} s")
    for name, value in figures:
        print(f"{name} = {value}", flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
