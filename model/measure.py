"""Measurements on simulated waveforms and edge trains of the MDLL.

Small, pure functions: each takes arrays (SI units, the unit in the name) and returns a figure
or a small named tuple, and raises ValueError with a clear message when its input is missing,
empty, garbled or too short to give the figure. None of them returns 0, NaN or a pass in place
of a figure that could not be measured.

Conventions
- Times in s, voltages in V, currents in A, charges in C, power in W.
- An edge is a rising crossing of the logic threshold (VDD/2) unless a function says otherwise.
- Phase error at the PFD is t_fb - t_ref: positive when REF leads FB (ring slow, the pump's UP
  pulse is the longer one), negative when FB leads REF (DN).
"""

import math
import os
from typing import NamedTuple

import numpy as np


# --- input checks --------------------------------------------------------------------------

def _vector(x, name, min_len=1):
    """x as a finite 1-D float array of at least min_len values, else ValueError."""
    if x is None:
        raise ValueError(f"{name}: missing (None)")
    try:
        a = np.asarray(x, dtype=float)
    except (TypeError, ValueError) as err:
        raise ValueError(f"{name}: not numeric ({err})") from None
    if a.ndim != 1:
        raise ValueError(f"{name}: expected a 1-D array, got shape {a.shape}")
    if a.size < min_len:
        raise ValueError(f"{name}: {a.size} values, at least {min_len} needed")
    if not np.all(np.isfinite(a)):
        k = int(np.flatnonzero(~np.isfinite(a))[0])
        raise ValueError(f"{name}: non-finite value {a[k]} at index {k}")
    return a


def _increasing(a, name):
    """Raise unless a is strictly increasing."""
    d = np.diff(a)
    if np.any(d <= 0):
        k = int(np.flatnonzero(d <= 0)[0])
        raise ValueError(f"{name}: not strictly increasing at index {k + 1} "
                         f"({a[k]:.10g} then {a[k + 1]:.10g})")
    return a


def _scalar(x, name, positive=False, nonnegative=False):
    try:
        v = float(x)
    except (TypeError, ValueError):
        raise ValueError(f"{name}: not a number ({x!r})") from None
    if not math.isfinite(v):
        raise ValueError(f"{name}: not finite ({v})")
    if positive and v <= 0:
        raise ValueError(f"{name}: must be > 0, got {v}")
    if nonnegative and v < 0:
        raise ValueError(f"{name}: must be >= 0, got {v}")
    return v


def _count(x, name):
    if isinstance(x, bool) or not isinstance(x, (int, np.integer)) or x < 1:
        raise ValueError(f"{name}: must be an integer >= 1, got {x!r}")
    return int(x)


def _waveform(t, y, yname):
    """Check a sampled waveform: t strictly increasing, y the same length, both finite."""
    t = _increasing(_vector(t, "t", 2), "t")
    y = _vector(y, yname, 2)
    if y.size != t.size:
        raise ValueError(f"{yname}: {y.size} samples but t has {t.size}")
    return t, y


def _span(t, t_from, t_to, what):
    a = _scalar(t_from, f"{what}: start time")
    b = _scalar(t_to, f"{what}: stop time")
    if not a < b:
        raise ValueError(f"{what}: span start {a:.10g} s is not before its stop {b:.10g} s")
    if a < t[0] or b > t[-1]:
        raise ValueError(f"{what}: span {a:.10g}..{b:.10g} s is outside the record "
                         f"{t[0]:.10g}..{t[-1]:.10g} s")
    return a, b


def _integral(t, y, a, b):
    """Trapezoid integral of y(t) from a to b, with y linearly interpolated at a and b."""
    inside = (t > a) & (t < b)
    tt = np.concatenate(([a], t[inside], [b]))
    yy = np.concatenate(([np.interp(a, t, y)], y[inside], [np.interp(b, t, y)]))
    return float(np.sum(0.5 * (yy[1:] + yy[:-1]) * np.diff(tt)))


# --- reading ngspice output ----------------------------------------------------------------

def read_wrdata(path, names, single_scale=None):
    """Read an ngspice `wrdata` text file into {'t': t, name: values, ...}.

    Layouts (one row a time point, whitespace-separated numbers, no header line):
    - pairs (ngspice's default): t v1 t v2 ... tn vn, 2n columns; every t column must agree;
    - single scale (`set wr_singlescale`): t v1 v2 ... vn, n + 1 columns.
    single_scale=True or False demands one layout; None takes whichever the column count
    fits (the two coincide for one vector). Write with `set numdgt=15`: at ngspice's default
    8 digits, two close time points can print equal. Rows whose printed time equals the next
    row's are dropped (the later row is kept); a time that goes back raises.

    Raises ValueError naming the path for a missing or unreadable file, an empty file, a row
    with the wrong column count, a non-numeric or non-finite token, a blank line between data
    rows, pair time columns that disagree, fewer than two time points, or time going back.
    """
    path = os.fspath(path)
    names = list(names) if names is not None else []
    if not names or not all(isinstance(n, str) and n for n in names):
        raise ValueError(f"{path}: names must be a non-empty list of vector names")
    if "t" in names or len(set(names)) != len(names):
        raise ValueError(f"{path}: names must be distinct and must not use 't': {names}")
    n = len(names)
    try:
        with open(path, encoding="ascii", errors="strict") as f:
            text = f.read()
    except FileNotFoundError:
        raise ValueError(f"{path}: wrdata file not found") from None
    except (OSError, UnicodeDecodeError) as err:
        raise ValueError(f"{path}: cannot read wrdata file ({err})") from None

    lines = text.splitlines()
    while lines and not lines[-1].strip():
        lines.pop()
    first = 0
    while first < len(lines) and not lines[first].strip():
        first += 1
    if first == len(lines):
        raise ValueError(f"{path}: empty wrdata file")

    ncol = len(lines[first].split())
    if single_scale is None:
        if ncol == n + 1:
            single_scale = True
        elif ncol == 2 * n:
            single_scale = False
        else:
            raise ValueError(f"{path}:{first + 1}: {ncol} columns, expected {n + 1} (single "
                             f"scale) or {2 * n} (t,v pairs) for {n} vectors {names}")
    want = n + 1 if single_scale else 2 * n
    layout = "single scale" if single_scale else "t,v pairs"

    rows = []
    for k in range(first, len(lines)):
        tokens = lines[k].split()
        if not tokens:
            raise ValueError(f"{path}:{k + 1}: blank line inside the data "
                             f"(more than one data set?)")
        if len(tokens) != want:
            raise ValueError(f"{path}:{k + 1}: {len(tokens)} columns, expected {want} "
                             f"({layout}, {n} vectors {names})")
        row = []
        for tok in tokens:
            try:
                x = float(tok)
            except ValueError:
                raise ValueError(f"{path}:{k + 1}: non-numeric token {tok!r}") from None
            if not math.isfinite(x):
                raise ValueError(f"{path}:{k + 1}: non-finite value {tok!r}")
            row.append(x)
        rows.append(row)
    data = np.array(rows, dtype=float)

    if single_scale:
        t = data[:, 0]
        cols = [data[:, 1 + j] for j in range(n)]
    else:
        t = data[:, 0]
        for j in range(1, n):
            tj = data[:, 2 * j]
            if not np.array_equal(tj, t):
                k = int(np.flatnonzero(tj != t)[0])
                raise ValueError(f"{path}:{first + k + 1}: time column of vector "
                                 f"{names[j]!r} differs from the first "
                                 f"({tj[k]:.10g} vs {t[k]:.10g})")
        cols = [data[:, 2 * j + 1] for j in range(n)]

    d = np.diff(t)
    if np.any(d < 0):
        k = int(np.flatnonzero(d < 0)[0])
        raise ValueError(f"{path}:{first + k + 2}: time goes back "
                         f"({t[k]:.10g} then {t[k + 1]:.10g})")
    keep = np.concatenate((d > 0, [True]))
    t = t[keep]
    if t.size < 2:
        raise ValueError(f"{path}: fewer than two time points")
    out = {"t": t}
    for name, col in zip(names, cols):
        out[name] = col[keep]
    return out


def read_op_dump(path):
    """Node voltages at the first time point of an ngspice `wrdata` dump written with `set
    wr_vecnames` and `set wr_singlescale` (a header of vector names, then one row a time point),
    as {node: volts}. Branch currents, device-internal nodes (names with '#') and '@' vectors
    are left out; v(node) is keyed as node.

    Raises ValueError naming the path for a missing file, a header and first row of different
    lengths, or a non-numeric value."""
    path = os.fspath(path)
    try:
        with open(path, encoding="ascii", errors="strict") as f:
            rows = f.read().split("\n")
    except (OSError, UnicodeDecodeError) as err:
        raise ValueError(f"{path}: cannot read the dump ({err})") from None
    if len(rows) < 2:
        raise ValueError(f"{path}: no row after the header")
    names, values = rows[0].split(), rows[1].split()
    if not names or len(names) != len(values):
        raise ValueError(f"{path}: {len(names)} names and {len(values)} values in the first row")
    volts = {}
    for name, value in zip(names, values):
        node = name[2:-1] if name.startswith("v(") and name.endswith(")") else name
        if node == "time" or "#" in node or node.startswith("@"):
            continue
        try:
            volts[node] = float(value)
        except ValueError:
            raise ValueError(f"{path}: {name} = {value!r} is not a number") from None
    return volts


# --- edges, periods, frequency -------------------------------------------------------------

def crossings(t, v, level, rising=True):
    """Times at which v(t) crosses level, linearly interpolated between samples.

    A sample is 'high' when v >= level. A rising crossing lies between samples k and k+1 where
    sample k is low and k+1 is high; a falling one where k is high and k+1 is low. Its time is
    t_k + (level - v_k) (t_k+1 - t_k) / (v_k+1 - v_k). Returns a (possibly empty) array.
    """
    t, v = _waveform(t, v, "v")
    level = _scalar(level, "level")
    high = v >= level
    if rising:
        k = np.flatnonzero(~high[:-1] & high[1:])
    else:
        k = np.flatnonzero(high[:-1] & ~high[1:])
    t0, t1, v0, v1 = t[k], t[k + 1], v[k], v[k + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def pulse_widths(t, v, level, t_from, t_to):
    """Widths of the high pulses of v(t) that both rise and fall inside [t_from, t_to] (s).

    Edges are crossings of level (see crossings); a pulse cut by either end of the span is left
    out. Returns a (possibly empty) array in time order.
    """
    t, v = _waveform(t, v, "v")
    a, b = _span(t, t_from, t_to, "pulse_widths")
    up = crossings(t, v, level, rising=True)
    down = crossings(t, v, level, rising=False)
    up = up[(up >= a) & (up <= b)]
    widths = []
    for r in up:
        k = np.searchsorted(down, r, side="right")
        if k < down.size and down[k] <= b:
            widths.append(down[k] - r)
    return np.asarray(widths, dtype=float)


def periods(edges):
    """Periods between successive edges: p_k = e_k+1 - e_k (s). Needs two or more edges."""
    e = _increasing(_vector(edges, "edges", 2), "edges")
    return np.diff(e)


def frequency_hz(edges):
    """Mean frequency of an edge train: (number of periods) / (last edge - first edge) (Hz)."""
    e = _vector(edges, "edges", 2)
    p = periods(e)
    return float(p.size / (e[-1] - e[0]))


def missed_injections(ref_leg_edges, sel_high, mux_edges, max_delay_s):
    """REF edges that the ring did not take: the REF leg's rises r at which the select was low
    (sel_high false), or after which the multiplexer output did not rise within
    [r, r + max_delay_s]. Returns those r (s), in time order."""
    ref = _increasing(_vector(ref_leg_edges, "ref_leg_edges", 1), "ref_leg_edges")
    sel = np.asarray(sel_high)
    if sel.dtype != bool or sel.shape != ref.shape:
        raise ValueError(f"sel_high: {sel.size} booleans expected, one for each REF edge "
                         f"({ref.size}), got {sel.dtype} of shape {sel.shape}")
    mux = _increasing(_vector(mux_edges, "mux_edges", 0), "mux_edges")
    max_delay_s = _scalar(max_delay_s, "max_delay_s", positive=True)
    nxt = np.append(mux, np.inf)[np.searchsorted(mux, ref, side="left")]
    taken = sel & (nxt - ref <= max_delay_s)
    return ref[~taken]


# --- lock at the PFD -----------------------------------------------------------------------

class LockState(NamedTuple):
    phase_err_s: np.ndarray   # t_fb - t_ref at each compared REF edge (s)
    t_ref_s: np.ndarray       # the compared REF edges (s)
    locked: int               # 1 if |error| <= window at each of the last last_n comparisons


def lock_state(t_ref_edges, t_fb_edges, window_s, last_n=16):
    """Phase error at the PFD each reference period, and whether the loop holds lock.

    For each REF rising edge r, the PFD pairs it with the FB rising edge nearest in time, f (the
    ring's natural edge that the injection replaces; the other FB edges of the period lie about a
    ring period away). Phase error e = f - r: positive when REF leads (UP), negative when FB
    leads (DN). An FB edge equally far on both sides pairs with the earlier one. Only REF edges
    with FB edges on both sides (first FB <= r <= last FB) are compared, so the nearest edge
    is never one cut off by the record's ends.

    locked = 1 when |e| <= window_s for each of the last last_n compared REF edges, else 0.
    Raises ValueError when fewer than last_n REF edges can be compared.
    """
    ref = _increasing(_vector(t_ref_edges, "t_ref_edges", 1), "t_ref_edges")
    fb = _increasing(_vector(t_fb_edges, "t_fb_edges", 2), "t_fb_edges")
    window_s = _scalar(window_s, "window_s", positive=True)
    last_n = _count(last_n, "last_n")
    r = ref[(ref >= fb[0]) & (ref <= fb[-1])]
    if r.size < last_n:
        raise ValueError(f"lock_state: {r.size} REF edges lie within the FB edge record "
                         f"({fb[0]:.10g}..{fb[-1]:.10g} s), {last_n} needed")
    k = np.clip(np.searchsorted(fb, r, side="left"), 1, fb.size - 1)
    before, after = fb[k - 1], fb[k]
    f = np.where(r - before <= after - r, before, after)
    err = f - r
    locked = int(np.all(np.abs(err[-last_n:]) <= window_s))
    return LockState(phase_err_s=err, t_ref_s=r, locked=locked)


class Settled(NamedTuple):
    vc_pp_v: float    # peak-to-peak of vc from t_from to the end of the record (V)
    settled: int      # 1 if vc_pp_v <= tol_v


def settled(t, vc, t_from, tol_v):
    """Control voltage settled: peak-to-peak of vc over [t_from, end of record] <= tol_v.

    vc at t_from is interpolated; every later sample counts.
    """
    t, vc = _waveform(t, vc, "vc")
    t_from, _ = _span(t, t_from, t[-1], "settled")
    tol_v = _scalar(tol_v, "tol_v", nonnegative=True)
    span = np.concatenate(([np.interp(t_from, t, vc)], vc[t > t_from]))
    pp = float(np.max(span) - np.min(span))
    return Settled(vc_pp_v=pp, settled=int(pp <= tol_v))


def mean_value(t, y, t_from, t_to):
    """Time average of y over [t_from, t_to]: (1 / (t_to - t_from)) * integral of y dt."""
    t, y = _waveform(t, y, "y")
    a, b = _span(t, t_from, t_to, "mean_value")
    return _integral(t, y, a, b) / (b - a)


# --- deterministic jitter ------------------------------------------------------------------

class DjPattern(NamedTuple):
    period_s: np.ndarray    # the n output periods averaged by position (s)
    dj_pp_s: float          # largest minus smallest of period_s (s)
    n_ref_periods: int      # reference periods averaged


def dj_pattern(clk_edges, ref_edges, n=8, delay_s=0.0):
    """Deterministic jitter of the injected cycle: the output period pattern that repeats every
    reference period, and its peak to peak.

    Each pair of successive reference edges (r_j, r_j+1) is one reference period. Its output
    edges c_0 .. c_n-1 are the clock rising edges with r_j + delay_s <= c < r_j+1 + delay_s
    (exactly n of them, or ValueError), and c_n is the first clock edge at or after
    r_j+1 + delay_s. Position i is the period c_i+1 - c_i. With delay_s = 0, position 0 starts at
    the first output edge at or after the reference edge (the injected edge as it reaches the
    clock) and position n-1 ends at the next one, so it carries the static phase offset of the
    injection. period_s[i] is the mean of position i over all reference periods given;
    dj_pp_s = max(period_s) - min(period_s). The figure does not depend on which position is
    called 0, only on the grouping; delay_s (see mid_gap_delay_s) moves the boundary away from
    clock edges that lie close to the reference edges, where jitter would move an edge across it.

    Every reference period given must be complete: a clock record that starts or stops inside
    one leaves fewer than n edges in it (ValueError), and it must reach r_last + delay_s.
    """
    clk = _increasing(_vector(clk_edges, "clk_edges", 2), "clk_edges")
    ref = _increasing(_vector(ref_edges, "ref_edges", 2), "ref_edges")
    n = _count(n, "n")
    delay_s = _scalar(delay_s, "delay_s")
    bound = ref + delay_s
    if clk[-1] < bound[-1]:
        raise ValueError(f"dj_pattern: no clock edge at or after the last reference edge "
                         f"{ref[-1]:.10g} s + delay {delay_s:.10g} s")
    first = np.searchsorted(clk, bound, side="left")   # index of the first clock edge >= bound
    count = np.diff(first)
    if np.any(count != n):
        j = int(np.flatnonzero(count != n)[0])
        raise ValueError(f"dj_pattern: reference period {j} ({ref[j]:.10g}..{ref[j + 1]:.10g} s, "
                         f"delay {delay_s:.10g} s) holds {count[j]} clock edges, expected {n}")
    rows = np.array([np.diff(clk[first[j]:first[j] + n + 1]) for j in range(ref.size - 1)])
    mean = rows.mean(axis=0)
    return DjPattern(period_s=mean, dj_pp_s=float(mean.max() - mean.min()),
                     n_ref_periods=int(rows.shape[0]))


def mid_gap_delay_s(clk_edges, ref_edges, period_s):
    """Delay after each reference edge that falls midway between output edges, for dj_pattern.

    For each reference edge r_j the offset of the first clock edge at or after it,
    o_j = c - r_j, is taken as a phase 2 pi o_j / period_s; their circular mean o (in
    [0, period_s)) gives delay = o - period_s / 2, in [-period_s / 2, period_s / 2): the group
    boundary then lies half an output period before the typical first edge. Reference edges with
    no later clock edge are skipped; none left raises.
    """
    clk = _increasing(_vector(clk_edges, "clk_edges", 1), "clk_edges")
    ref = _increasing(_vector(ref_edges, "ref_edges", 1), "ref_edges")
    period_s = _scalar(period_s, "period_s", positive=True)
    ref = ref[ref <= clk[-1]]
    if ref.size == 0:
        raise ValueError("mid_gap_delay_s: no clock edge at or after any reference edge")
    off = clk[np.searchsorted(clk, ref, side="left")] - ref
    phase = 2 * np.pi * off / period_s
    o = (np.arctan2(np.mean(np.sin(phase)), np.mean(np.cos(phase))) % (2 * np.pi)) \
        * period_s / (2 * np.pi)
    return float(o - period_s / 2)


# --- pump charge and dead zone -------------------------------------------------------------

def charge_per_comparison(t, i, t_start, t_stop):
    """Charge delivered by current i(t) from t_start to t_stop: Q = integral of i dt (C),
    trapezoid rule, i interpolated at the span's ends. The sign is the current's."""
    t, i = _waveform(t, i, "i")
    a, b = _span(t, t_start, t_stop, "charge_per_comparison")
    return _integral(t, i, a, b)


def dead_zone_gain(offsets_s, charges_c, icp_a):
    """Least charge gain between adjacent phase steps, over the pump current:
    min over k of ((Q_k+1 - Q_k) / (dt_k+1 - dt_k)) / Icp.

    offsets_s: REF-minus-FB lead of each comparison (positive: REF first, UP), strictly
    increasing; charges_c: the charge into the filter at each (positive: UP). A pump without a
    dead zone gives about 1; a flat spot gives about 0; a reversed sign gives a negative figure.
    """
    off = _increasing(_vector(offsets_s, "offsets_s", 2), "offsets_s")
    q = _vector(charges_c, "charges_c", 2)
    if q.size != off.size:
        raise ValueError(f"charges_c: {q.size} values but offsets_s has {off.size}")
    icp_a = _scalar(icp_a, "icp_a", positive=True)
    return float(np.min(np.diff(q) / np.diff(off) / icp_a))


# --- power ---------------------------------------------------------------------------------

def mean_power_w(t, i_supply, vdd, t_from, t_to, tref_s=None):
    """Mean supply power over [t_from, t_to]: P = vdd * (1 / (t_to - t_from)) * integral of
    i_supply dt (W).

    i_supply is the current drawn from the supply (positive when the source supplies it; an
    ngspice source current i(vdd) is the negative of this). Pass reference edges as t_from and
    t_to so the span is whole reference periods; with tref_s given, a span that is not a whole
    number (>= 1) of periods within 0.1 % raises. A negative mean current raises (the sign is
    reversed).
    """
    t, i = _waveform(t, i_supply, "i_supply")
    vdd = _scalar(vdd, "vdd", positive=True)
    a, b = _span(t, t_from, t_to, "mean_power_w")
    if tref_s is not None:
        tref_s = _scalar(tref_s, "tref_s", positive=True)
        m = (b - a) / tref_s
        if round(m) < 1 or abs(m - round(m)) > 1e-3:
            raise ValueError(f"mean_power_w: span {b - a:.10g} s is {m:.4f} reference periods, "
                             f"not a whole number")
    i_mean = _integral(t, i, a, b) / (b - a)
    if i_mean < 0:
        raise ValueError(f"mean_power_w: mean supply current {i_mean:.10g} A is negative: pass "
                         f"the current drawn from the supply (an ngspice i(source) negated)")
    return vdd * i_mean


# --- model against transistors -------------------------------------------------------------

def step_response_error(model_err, tran_err, step_s):
    """Largest |model - transistor| phase error over the periods, as a share of the step (%):
    100 * max_k |m_k - x_k| / |step_s|. Both arrays give the phase error at the PFD each
    reference period after the same phase step, period by period."""
    m = _vector(model_err, "model_err", 1)
    x = _vector(tran_err, "tran_err", 1)
    if m.size != x.size:
        raise ValueError(f"model_err has {m.size} periods but tran_err has {x.size}")
    step_s = _scalar(step_s, "step_s")
    if step_s == 0:
        raise ValueError("step_s: must not be 0")
    return float(100.0 * np.max(np.abs(m - x)) / abs(step_s))
