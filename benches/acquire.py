#!/usr/bin/env python3
"""Acquisition on the whole transistor MDLL (command bench `acquire`)."""

import math
import os
import sys
import time

import numpy as np

import loop
from model import loopmeasure, measure

# Free running with HOLD high before ALIGN, ALIGN for two reference periods, then acquisition;
# every control changes CONTROL_DELAY_S after a REF rise, as the REF-domain sequencer does.
FREE_RUN_S = 60e-9
ALIGN_PERIODS = 2
CONTROL_DELAY_S = 0.6e-9
ACQUIRE_PERIODS = int(os.environ.get("ACQUIRE_PERIODS", "64"))
REF_T0_S = 5e-9
# An injected edge reaches the multiplexer output within this time of the REF leg's rise (the
# leg and the output stage, 100-200 ps across the corners).
INJECT_DELAY_S = 400e-12
# The loop's columns (loopmeasure.COLUMNS), then the multiplexer's REF leg, select and output
LOOP_VECTORS = "v(xmdll.refo) v(xmdll.fbo) v(clkl) v(vc) i(vdd_analog)"
MUX_VECTORS = "v(xmdll.xdl.rp) v(xmdll.sel) v(xmdll.xdl.m)"
MUX_COLUMNS = ("rp", "sel", "m")


def log(msg):
    print(f"acquire: {msg}".replace("=", ":"), file=sys.stderr, flush=True)


def sequence():
    """ALIGN, INJ and HOLD sources, and the release time (ALIGN's fall)."""
    k = math.ceil((FREE_RUN_S - REF_T0_S) / loop.TREF_S)
    t_align = REF_T0_S + k * loop.TREF_S + CONTROL_DELAY_S
    t_release = t_align + ALIGN_PERIODS * loop.TREF_S
    edge = 100e-12
    vdd = loop.VDD
    align = (f"Valign align 0 PWL(0 0 {t_align:.6e} 0 {t_align + edge:.6e} {vdd:g} "
             f"{t_release:.6e} {vdd:g} {t_release + edge:.6e} 0)")
    inj = f"PWL(0 0 {t_release:.6e} 0 {t_release + edge:.6e} {vdd:g})"
    hold = f"PWL(0 {vdd:g} {t_release:.6e} {vdd:g} {t_release + edge:.6e} 0)"
    return align, inj, hold, t_release


def acquisition_run(band, icp, trim):
    """The whole transistor MDLL from the operating point at the middle hold level, through
    free running, ALIGN and acquisition, at loop.DJ_STEPS steps a ring cycle."""
    align, inj, hold, t_release = sequence()
    n = math.ceil((t_release - REF_T0_S) / loop.TREF_S) + ACQUIRE_PERIODS
    t_stop = REF_T0_S + n * loop.TREF_S + 4e-9
    deck = loop.preamble("acquisition from the logic's start") + loop.top(
        loop.ref_pwl(n + 1, n + 9, 0.0, t0=REF_T0_S), align) \
        + loop.controls(band, icp, trim, hold, "01", inj) + f"""
{loop.STALL_IC} {loop.hold_ic("01")}
.options klu method=trap reltol=1e-3
.tran 10p {t_stop:g} 0 {loop.MAXSTEP_S:g}
.save {LOOP_VECTORS} {MUX_VECTORS}
.control
set wr_singlescale
set numdgt=15
run
wrdata acquire.dat {LOOP_VECTORS}
wrdata acquire_mux.dat {MUX_VECTORS}
.endc
.end
"""
    loop.ngspice("acquire", deck)
    return loop.WORK / "acquire.dat", t_release


def main():
    t0 = time.time()
    # The band search's decks start from the stalled MDLL's operating point, as on the loop bench
    loop.mdll_nodeset()
    band, measured = loop.band_search()
    vc_lock, _, icp, _ = loop.lock_voltage(band, measured)
    trim, _ = loop.trim_preset(vc_lock, icp)
    log(f"band {band}, ICP {icp}, TRIM {trim}, lock voltage {vc_lock:.4f} V between the hold "
        "levels; start at the middle hold level")

    path, t_release = acquisition_run(band, icp, trim)
    level = loop.VDD / 2
    mux = measure.read_wrdata(str(loop.WORK / "acquire_mux.dat"), MUX_COLUMNS, single_scale=True)
    rp = measure.crossings(mux["t"], mux["rp"], level)
    rp = rp[rp > t_release]
    sel_high = np.interp(rp, mux["t"], mux["sel"]) > level
    missed = measure.missed_injections(rp, sel_high, measure.crossings(mux["t"], mux["m"], level),
                                       INJECT_DELAY_S)
    log(f"REF edges after the release: {rp.size}, not injected: "
        + (" ".join(f"{t * 1e9:.2f} ns" for t in missed) or "none"))

    w = measure.read_wrdata(str(path), loopmeasure.COLUMNS, single_scale=True)
    ref = measure.crossings(w["t"], w["ref"], level)
    fbo = measure.crossings(w["t"], w["fbo"], level)
    state = measure.lock_state(ref, fbo, loop.LOCK_WINDOW_S, last_n=loopmeasure.LOCK_PERIODS)
    after = state.t_ref_s > t_release
    err = state.phase_err_s[after]
    log("errors at the PFD after the release (ps): " + " ".join(f"{e * 1e12:.0f}" for e in err))
    outside = np.flatnonzero(np.abs(err) > loop.LOCK_WINDOW_S)
    k_in = 0 if outside.size == 0 else int(outside[-1]) + 1
    span = state.t_ref_s[-loopmeasure.LOCK_PERIODS:]
    vc = measure.settled(w["t"], w["vc"], span[0], loopmeasure.VC_TOL_V)
    locked = int(state.locked == 1 and vc.settled == 1)
    log(f"VC over the last {loopmeasure.LOCK_PERIODS} periods: {vc.vc_pp_v * 1e3:.1f} mV peak to peak")
    # The period pattern is read only on a locked run: unlocked, a reference period need not
    # hold eight output periods
    figures = None
    if locked:
        figures = loopmeasure.measure_loop(str(path), loop.FREF_HZ, loop.LOCK_WINDOW_S,
                                           loop.VDD, single_scale=True)

    print(f"windows_judged = {rp.size}")
    print(f"windows_missed = {len(missed)}")
    print(f"locked = {locked:d}")
    print(f"phase_err_last_ps = {err[-1] * 1e12:.3f}")
    print(f"vc_pp_mv = {vc.vc_pp_v * 1e3:.3f}")
    if figures is not None:
        print(f"dj_pp_ps = {figures['dj_pp_ps']:.3f}")
        print(f"vc_v = {figures['vc_v']:.4f}")
    if k_in < err.size:
        print(f"lock_time_us = {(state.t_ref_s[after][k_in] - t_release) * 1e6:.4f}")
    print(f"band = {band}")
    print(f"icp_code = {icp}")
    print(f"trim_code = {trim}")
    print(f"wall_s = {time.time() - t0:.0f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (RuntimeError, ValueError) as err:
        print(f"acquire: error: {err}".replace("=", ":"), file=sys.stderr)
        sys.exit(1)
