"""Edge checks of the injected ring: window counts, runts and PFD pulses."""

import numpy as np

from model import measure


def pulses(t, v, level):
    """High pulses of v as (rise, fall) pairs. A pulse still high at the end has fall = inf;
    a record that starts high drops that first fall."""
    rises = measure.crossings(t, v, level, rising=True)
    falls = measure.crossings(t, v, level, rising=False)
    out = []
    for r in rises:
        later = falls[falls > r]
        out.append((float(r), float(later[0]) if later.size else float("inf")))
    return out


def runts(t, v, vdd, min_width):
    """Pulses of v, high or low, narrower than min_width at the mid level, plus crossings of
    0.3 and 0.7 VDD that do not pair up (an edge that stops half way)."""
    if min_width <= 0:
        raise ValueError("min_width must be positive")
    mid = vdd / 2
    rises = measure.crossings(t, v, mid, rising=True)
    falls = measure.crossings(t, v, mid, rising=False)
    edges = np.sort(np.concatenate((rises, falls)))
    narrow = int(np.count_nonzero(np.diff(edges) < min_width)) if edges.size > 1 else 0
    low = measure.crossings(t, v, 0.3 * vdd, rising=True).size
    high = measure.crossings(t, v, 0.7 * vdd, rising=True).size
    return narrow + abs(low - high)


def counts_between(edges, marks):
    """Edges in each interval (marks[k], marks[k+1]]."""
    edges = np.asarray(edges, dtype=float)
    marks = np.asarray(marks, dtype=float)
    if marks.size < 2:
        raise ValueError("need two or more marks")
    if np.any(np.diff(marks) <= 0):
        raise ValueError("marks must increase")
    return np.array([np.count_nonzero((edges > a) & (edges <= b))
                     for a, b in zip(marks[:-1], marks[1:])], dtype=int)


def pfd_period(up, dn, t_from, t_to):
    """UP and DN pulses that rise in [t_from, t_to): their numbers and summed widths (s)."""
    if not t_to > t_from:
        raise ValueError("empty span")
    ups = [(r, f) for r, f in up if t_from <= r < t_to]
    dns = [(r, f) for r, f in dn if t_from <= r < t_to]
    up_w = sum(f - r for r, f in ups)
    dn_w = sum(f - r for r, f in dns)
    return len(ups), len(dns), up_w, dn_w


def sign_ok(offset_s, up_w, dn_w, dead_s):
    """REF early (offset < 0) must give more UP than DN, late the reverse. Offsets within
    dead_s of zero and periods with no comparison pass."""
    if abs(offset_s) <= dead_s or (up_w == 0 and dn_w == 0):
        return True
    net = up_w - dn_w
    return net > 0 if offset_s < 0 else net < 0
