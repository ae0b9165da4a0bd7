"""Figures of the transistor loop from its ngspice wrdata file.

    python3 -m model.loopmeasure DATAFILE --fref HZ --window-s S --vdd V [--vc-tol-v V]
                                 [--layout auto|single|pairs]

DATAFILE holds, in this order, the vectors the loop deck writes:
    v(ref_at_mux)   REFO, the reference at the multiplexer's REF leg
    v(fbo)          FBO, the ring's natural edge at the multiplexer's FB leg
    v(clk)          the output at the PHY load
    v(vc)           the control voltage
    i(vdd_analog)   current of the analog supply source (ngspice sign: negative when supplying)
either as one time column and five vectors (`set wr_singlescale`) or as five t,v pairs.

Edges are rising crossings of vdd/2. Printed, one a line, only when every figure was measured:
    locked            1 when |phase error| <= window at each of the last 16 reference edges
                      and VC's peak to peak from 16 reference periods before the last compared
                      edge to the end of the record is <= --vc-tol-v, else 0
    dj_pp_ps          largest minus smallest output period, averaged by position within the
                      reference period, over the last 8 whole reference periods (ps); the
                      periods are grouped from half an output period before the typical first
                      clock edge after each reference edge (measure.mid_gap_delay_s)
    power_mw          vdd x mean current drawn from the analog supply over the last 4 reference
                      periods (mW)
    phase_err_last_ps FB minus REF at the last compared reference edge (ps; positive: REF leads)
    vc_v              mean VC over the 16 reference periods of the lock span (V)
Any bad input prints a message on stderr, nothing in name = value form, and exits with 1.
"""

import argparse
import math
import sys

import numpy as np

from model import measure

COLUMNS = ("ref", "fbo", "clk", "vc", "i_vdd")
LOCK_PERIODS = 16    # the specification's lock row: the last 16 reference periods
DJ_PERIODS = 8       # reference periods averaged for the period pattern
DJ_POSITIONS = 8     # output periods per reference period (x8)
POWER_PERIODS = 4    # reference periods averaged for power
FREF_TOL = 0.01      # each measured reference period within 1 % of 1/fref
VC_TOL_V = 0.01      # default settling tolerance of VC, peak to peak


def measure_loop(path, fref_hz, window_s, vdd_v, vc_tol_v=VC_TOL_V, single_scale=None):
    """Return the figures (dict, in print order) of one loop run; ValueError on bad input."""
    fref_hz = measure._scalar(fref_hz, "--fref", positive=True)
    window_s = measure._scalar(window_s, "--window-s", positive=True)
    vdd_v = measure._scalar(vdd_v, "--vdd", positive=True)
    vc_tol_v = measure._scalar(vc_tol_v, "--vc-tol-v", nonnegative=True)
    tref_s = 1.0 / fref_hz

    w = measure.read_wrdata(path, COLUMNS, single_scale=single_scale)
    t = w["t"]
    level = vdd_v / 2
    ref = measure.crossings(t, w["ref"], level)
    fbo = measure.crossings(t, w["fbo"], level)
    clk = measure.crossings(t, w["clk"], level)
    for name, edges, need in (("v(ref_at_mux)", ref, LOCK_PERIODS + 1),
                              ("v(fbo)", fbo, 2), ("v(clk)", clk, 2)):
        if edges.size < need:
            raise ValueError(f"{path}: {name} has {edges.size} rising edges at {level} V, "
                             f"at least {need} needed")
    p_ref = measure.periods(ref)
    bad = np.abs(p_ref / tref_s - 1) > FREF_TOL
    if np.any(bad):
        k = int(np.flatnonzero(bad)[0])
        raise ValueError(f"{path}: reference period {k} is {p_ref[k]:.10g} s, not 1/fref = "
                         f"{tref_s:.10g} s within {FREF_TOL:.0%} (wrong column or --fref?)")

    lock = measure.lock_state(ref, fbo, window_s, last_n=LOCK_PERIODS)
    k_last = int(np.searchsorted(ref, lock.t_ref_s[-1]))
    if k_last < LOCK_PERIODS:
        raise ValueError(f"{path}: {k_last} reference periods before the last compared edge, "
                         f"{LOCK_PERIODS} needed for the lock span")
    t_lock = ref[k_last - LOCK_PERIODS]
    vc_settle = measure.settled(t, w["vc"], t_lock, vc_tol_v)
    vc_v = measure.mean_value(t, w["vc"], t_lock, ref[k_last])
    locked = int(lock.locked == 1 and vc_settle.settled == 1)

    delay_s = measure.mid_gap_delay_s(clk, ref[-(DJ_PERIODS + 1):], tref_s / DJ_POSITIONS)
    ref_dj = ref[ref + delay_s <= clk[-1]][-(DJ_PERIODS + 1):]
    if ref_dj.size < DJ_PERIODS + 1:
        raise ValueError(f"{path}: {ref_dj.size - 1} whole reference periods with clock edges, "
                         f"{DJ_PERIODS} needed for DJ")
    dj = measure.dj_pattern(clk, ref_dj, n=DJ_POSITIONS, delay_s=delay_s)

    p_w = measure.mean_power_w(t, -w["i_vdd"], vdd_v, ref[-(POWER_PERIODS + 1)], ref[-1],
                               tref_s=tref_s)

    figures = {
        "locked": locked,
        "dj_pp_ps": dj.dj_pp_s * 1e12,
        "power_mw": p_w * 1e3,
        "phase_err_last_ps": float(lock.phase_err_s[-1]) * 1e12,
        "vc_v": vc_v,
    }
    for name, value in figures.items():
        if not math.isfinite(value):
            raise ValueError(f"{path}: {name} is not finite ({value})")
    return figures


def format_figures(figures):
    """The figures as `name = value` lines."""
    return "\n".join([
        f"locked = {figures['locked']:d}",
        f"dj_pp_ps = {figures['dj_pp_ps']:.3f}",
        f"power_mw = {figures['power_mw']:.4f}",
        f"phase_err_last_ps = {figures['phase_err_last_ps']:.3f}",
        f"vc_v = {figures['vc_v']:.4f}",
    ])


def main(argv=None):
    ap = argparse.ArgumentParser(
        prog="python3 -m model.loopmeasure",
        description="Lock, DJ, power, last phase error and VC of the transistor loop "
                    "from its ngspice wrdata file.")
    ap.add_argument("datafile", help="wrdata file: time, v(ref_at_mux), v(fbo), v(clk), "
                                     "v(vc), i(vdd_analog)")
    ap.add_argument("--fref", type=float, required=True, help="reference frequency (Hz)")
    ap.add_argument("--window-s", type=float, required=True, help="lock window (s)")
    ap.add_argument("--vdd", type=float, required=True, help="supply voltage (V)")
    ap.add_argument("--vc-tol-v", type=float, default=VC_TOL_V,
                    help=f"VC settling tolerance, peak to peak (V; default {VC_TOL_V})")
    ap.add_argument("--layout", choices=("auto", "single", "pairs"), default="auto",
                    help="wrdata layout: one time column (wr_singlescale) or t,v pairs")
    args = ap.parse_args(argv)
    single = {"auto": None, "single": True, "pairs": False}[args.layout]
    try:
        figures = measure_loop(args.datafile, args.fref, args.window_s, args.vdd,
                               vc_tol_v=args.vc_tol_v, single_scale=single)
    except ValueError as err:
        print(f"loopmeasure: error: {err}", file=sys.stderr)
        return 1
    print(format_figures(figures))
    return 0


if __name__ == "__main__":
    sys.exit(main())


# --- the lock deck: lock, step response, pulse widths, EARLY ---------------------------------

LOCK_COLUMNS = ("ref", "fbo", "clk", "vc", "vcp", "up", "dn", "early", "i_vdd")
SETTLE_COLUMNS = ("ref", "fbo", "vc", "early")


class LockRun(dict):
    """Figures of a loop run; a dict with the arrays kept as attributes."""


def measure_settle_run(path, fref_hz, window_s, vdd_v, vc_tol_v=VC_TOL_V, single_scale=None):
    """Lock of the settling run (behavioural ring and select counter, transistor PFD, pump,
    filter and bias): the phase error at the PFD each reference edge (FBO's natural edge less
    REFO's), locked = 1 when each of the last LOCK_PERIODS errors is inside window_s and VC's
    peak to peak over those periods is within vc_tol_v, and the mean VC and error there."""
    fref_hz = measure._scalar(fref_hz, "fref_hz", positive=True)
    w = measure.read_wrdata(path, SETTLE_COLUMNS, single_scale=single_scale)
    t = w["t"]
    level = vdd_v / 2
    ref = measure.crossings(t, w["ref"], level)
    fbo = measure.crossings(t, w["fbo"], level)
    state = measure.lock_state(ref, fbo, window_s, last_n=LOCK_PERIODS)
    edges, err = state.t_ref_s, state.phase_err_s
    span = edges[-LOCK_PERIODS:]
    vc_settle = measure.settled(t, w["vc"], span[0], vc_tol_v)
    run = LockRun(
        locked=int(state.locked == 1 and vc_settle.settled == 1),
        phase_err_ps=float(np.mean(err[-LOCK_PERIODS:])) * 1e12,
        vc_pp_mv=vc_settle.vc_pp_v * 1e3,
        vc_v=measure.mean_value(t, w["vc"], span[0], span[-1]),
    )
    for name, value in run.items():
        if not math.isfinite(value):
            raise ValueError(f"{path}: {name} is not finite ({value})")
    run.error_s = err
    run.edges_s = edges
    return run


def _errors(w, level, window_s):
    ref = measure.crossings(w["t"], w["ref"], level)
    fbo = measure.crossings(w["t"], w["fbo"], level)
    state = measure.lock_state(ref, fbo, window_s, last_n=1)
    return state.t_ref_s, state.phase_err_s


def measure_locked_runs(path_held, path_step, fref_hz, window_s, vdd_v, step_edge, step_s,
                        c1_f, c2_f, single_scale=None):
    """The two short transistor runs, started in lock: one held, one with REF moved at the
    reference edge step_edge (counted from the first compared edge).

    From the held run, over its last DJ_PERIODS periods: the count of output cycles in each
    reference period (count_ok = 1 when every one holds DJ_POSITIONS), DJ (as measure_loop), the
    mean error, UP and DN widths, net charge per period into the filter (c1_f dVCP + c2_f dVC),
    the share of periods whose EARLY, half a period after the edge, is 1, and power over the
    last POWER_PERIODS. held_in_window = 1 when each of those errors is inside window_s.
    The response is the stepped run's error less the held run's at the same edge, from the step
    on, so that what both runs share (what is left of their start) drops out. REF moved late by
    step_s > 0 meets a natural edge step_s early (the first error, -step_s), injects, and so
    resets the ring's phase; what the pump did with that comparison shows in the next: FB
    comes late by part of the step (the pump slowed the ring). correction_ok = 1 when the first
    error is the step (within 20 %) and the second has the step's sign and is smaller than it."""
    fref_hz = measure._scalar(fref_hz, "fref_hz", positive=True)
    tref_s = 1.0 / fref_hz
    level = vdd_v / 2
    w = measure.read_wrdata(path_held, LOCK_COLUMNS, single_scale=single_scale)
    t = w["t"]
    edges, err = _errors(w, level, window_s)
    if edges.size < DJ_PERIODS + 2:
        raise ValueError(f"{path_held}: {edges.size} compared edges, {DJ_PERIODS + 2} needed")
    span = edges[-(DJ_PERIODS + 1):]
    span_err = err[-(DJ_PERIODS + 1):]
    clk = measure.crossings(t, w["clk"], level)
    delay_s = measure.mid_gap_delay_s(clk, span, tref_s / DJ_POSITIONS)
    if span[-1] + delay_s > clk[-1]:
        raise ValueError(f"{path_held}: the clock record ends before the DJ span does")
    first = np.searchsorted(clk, span + delay_s, side="left")
    count_ok = int(np.all(np.diff(first) == DJ_POSITIONS))
    dj = measure.dj_pattern(clk, span, n=DJ_POSITIONS, delay_s=delay_s) if count_ok else None
    up = measure.pulse_widths(t, w["up"], level, span[0], span[-1])
    dn = measure.pulse_widths(t, w["dn"], level, span[0], span[-1])
    if up.size == 0 or dn.size == 0:
        raise ValueError(f"{path_held}: no whole UP or DN pulse in the DJ span")
    dvcp = np.interp(span[-1], t, w["vcp"]) - np.interp(span[0], t, w["vcp"])
    dvc = np.interp(span[-1], t, w["vc"]) - np.interp(span[0], t, w["vc"])
    q_net = (c1_f * dvcp + c2_f * dvc) / (span.size - 1)
    early = np.interp(span[:-1] + tref_s / 2, t, w["early"]) > level
    p_w = measure.mean_power_w(t, -w["i_vdd"], vdd_v, span[-(POWER_PERIODS + 1)], span[-1],
                               tref_s=tref_s)

    ws = measure.read_wrdata(path_step, LOCK_COLUMNS, single_scale=single_scale)
    edges_s, err_s = _errors(ws, level, window_s)
    n = min(err.size, err_s.size)
    if step_edge < 1 or n - step_edge < 4:
        raise ValueError(f"{path_step}: {n} compared edges, the step at {step_edge} leaves "
                         f"under four to respond")
    response = err_s[step_edge:n] - err[step_edge:n]
    step_s = measure._scalar(step_s, "step_s")
    seen, corrected = response[0] / step_s, response[1] / step_s
    run = LockRun(
        count_ok=count_ok,
        held_in_window=int(np.all(np.abs(span_err) <= window_s)),
        correction_ok=int(-1.2 < seen < -0.8 and 0 < corrected < 1),
        dj_pp_ps=dj.dj_pp_s * 1e12 if dj else float("nan"),
        power_mw=p_w * 1e3,
        phase_err_lock_ps=float(np.mean(span_err)) * 1e12,
        up_width_ps=float(np.mean(up)) * 1e12,
        dn_width_ps=float(np.mean(dn)) * 1e12,
        net_charge_fc=float(q_net) * 1e15,
        early_share=float(np.mean(early)),
        vc_v=measure.mean_value(t, w["vc"], span[0], span[-1]),
    )
    run.response_s = response
    run.dj_periods_s = dj.period_s if dj else np.array([])
    run.error_s = err
    run.error_step_s = err_s
    return run


# --- the band search ---------------------------------------------------------------------------

def sar_band(rates_of, target_hz):
    """The logic's SAR search of the 4-bit BAND: the slowest band whose ring reaches target_hz,
    and every rate read, keyed by band.

    rates_of(bands) returns the ring's rates (Hz) at those bands, in order. Each call asks for
    every band that the SAR's next two decisions can need (bands 4, 8 and 12 decide bits 3 and
    2, then the three bands above those bits decide bits 1 and 0), so that the caller can run
    them side by side; the decisions are the SAR's own, bit by bit."""
    target_hz = measure._scalar(target_hz, "target_hz", positive=True)
    rates = {}
    band = 0
    for high, low in ((3, 2), (1, 0)):
        trials = (band | 1 << low, band | 1 << high, band | 1 << high | 1 << low)
        found = measure._vector(rates_of(trials), "band rates", len(trials))
        if found.size != len(trials):
            raise ValueError(f"band rates: {found.size} rates for bands {trials}")
        rates.update(zip(trials, (float(f) for f in found)))
        for bit in (high, low):
            if rates[band | 1 << bit] >= target_hz:
                band |= 1 << bit
    return band, rates
