#!/usr/bin/env python3
"""model bench of gavotte-mdll."""

import json
import math
import sys
import time
from pathlib import Path

ROOT = Path.cwd()
sys.path.insert(0, str(ROOT))
from model import characterise, sampled  # noqa: E402


def log(message):
    print(f"model: {message}".replace("=", ":"), file=sys.stderr, flush=True)


def cells_seen(corner):
    """Modification times of the cells, as this run read them."""
    stamps = []
    for path in sorted((ROOT / "cells").glob("*.spice")):
        stamp = time.strftime("%H:%M:%S", time.gmtime(path.stat().st_mtime))
        stamps.append(f"{path.stem} {stamp}")
    return "cells (UTC mtime): " + ", ".join(stamps)


def row_text(r):
    late = "none" if r["lock_late_s"] is None else f"{r['lock_late_s'] * 1e6:.3f} us"
    early = "none" if r["lock_early_s"] is None else f"{r['lock_early_s'] * 1e6:.3f} us"
    return (f"{r['fref_hz'] / 1e6:g} MHz: band {r['band']}, d {r['d']}, ICP {r['icp']}, TRIM "
            f"{r['trim']}, VC {r['vc_lock_v']:.3f} V, error {r['err_lock_s'] * 1e12:.1f} ps, "
            f"kappa {r['kappa_per_v']:.3f} /V, G {r['gain']:.3f}, BW "
            f"{r['bw_hz'] / 1e6:.2f} MHz, peaking {r['peaking_db']:.3f} dB, lock {late} "
            f"(late), {early} (early)")


def main():
    start = time.time()
    corner = characterise.Corner.from_env()
    log(cells_seen(corner))
    # A block that fails at this corner is a design failure: it is counted and printed, and
    # the loop figures that would rest on it are left out, so their rows fail as missing
    try:
        params = characterise.loop_parameters(corner)
    except characterise.DesignFailure as err:
        log(f"error: {err}")
        print("failures = 1")
        print(f"wall_s = {time.time() - start:.0f}")
        return 0
    params["cells_seen"] = cells_seen(corner)
    p = sampled.LoopParams.from_dict(params, "characterisation")
    (corner.work / "model_params.json").write_text(json.dumps(params, indent=1))
    log(f"C1 {p.c1_f * 1e15:.1f} fF, C2 {p.c2_f * 1e15:.1f} fF, R {p.r_ohm / 1e3:.2f} kohm, "
        f"ripple pole {1 / (2 * math.pi * p.tau_s) / 1e6:.1f} MHz; charge slope "
        f"{p.pump_gain_up:.3f} / {p.pump_gain_dn:.3f} of Iup / Idn to the outer copies; "
        f"EARLY flip {p.early_flip_s * 1e12:+.1f} ps; WIDE {p.wide_s * 1e12:.0f} ps; time-out "
        f"{p.timeout_s * 1e9:.1f} ns; injection offset {p.inject_offset_s * 1e12:+.1f} ps; "
        f"ICP thresholds {p.icp_thresh}")
    characterised = time.time() - start

    # Run the loop at each reference
    rows, failed = [], []
    for fref in characterise.REFS_HZ:
        try:
            r = sampled.figures_at(p, fref)
        except sampled.CalibrationError as err:
            failed.append(str(err))
            log(f"{fref / 1e6:g} MHz: {err}")
            continue
        rows.append(r)
        log(row_text(r))
    (corner.work / "model_rows.json").write_text(json.dumps(rows, indent=1, default=float))

    # Design failures: a flag not read (the loop then ran on design values, so no loop
    # figure is printed), a reference that no band holds or that does not calibrate (the
    # figures then cover the other references), a step the loop does not lock from (no lock
    # time is printed)
    for failure in params["failures"]:
        log(f"error: {failure} (the loop above used the design values of "
            + ", ".join(params["design_values"]) + ")")
    if failed:
        log(f"error: {len(failed)} of {len(characterise.REFS_HZ)} references fail on the "
            "model (a reference contained in no band is second review case R2-2)")
    locks = [t for r in rows for t in (r["lock_late_s"], r["lock_early_s"])]
    unlocked = sum(t is None for t in locks)
    if unlocked:
        log(f"error: the model does not lock from a quarter-period step in {unlocked} cases")
    print(f"failures = {len(params['failures']) + len(failed) + unlocked}")

    # Hold cover from the ring table: bands 0 and 15 measured at VL and VH, the others scaled
    print(f"hold_cover = {characterise.hold_cover(params['ring_hz'])}")
    if params["failures"] or not rows:
        print(f"wall_s = {time.time() - start:.0f}")
        return 0
    print(f"bw_min_mhz = {min(r['bw_hz'] for r in rows) / 1e6:.4f}")
    print(f"bw_max_mhz = {max(r['bw_hz'] for r in rows) / 1e6:.4f}")
    print(f"peaking_db = {max(r['peaking_db'] for r in rows):.4f}")
    if not unlocked:
        print(f"lock_time_us = {max(locks) * 1e6:.4f}")
    print(f"gain_min = {min(r['gain'] for r in rows):.4f}")
    print(f"gain_max = {max(r['gain'] for r in rows):.4f}")
    print(f"early_flip_ps = {p.early_flip_s * 1e12:.2f}")
    print(f"wide_ps = {p.wide_s * 1e12:.1f}")
    print(f"timeout_ns = {p.timeout_s * 1e9:.2f}")
    print(f"inject_offset_ps = {p.inject_offset_s * 1e12:.1f}")
    print(f"characterise_s = {characterised:.0f}")
    print(f"wall_s = {time.time() - start:.0f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (RuntimeError, ValueError) as err:
        print(f"model: error: {err}".replace("=", ":"), file=sys.stderr)
        sys.exit(1)
