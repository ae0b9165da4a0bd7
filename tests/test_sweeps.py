"""Tests of model.sweeps on synthetic edges with known answers."""

import numpy as np
import pytest

from model import sweeps

PS = 1e-12
NS = 1e-9
VDD = 1.8


def square(edges, t, vdd=VDD, rise=20 * PS):
    """Waveform low at start, toggling at each edge time with a linear ramp."""
    points = [(0.0, 0.0)]
    level = 0.0
    for e in edges:
        points += [(e - rise / 2, level), (e + rise / 2, vdd - level)]
        level = vdd - level
    tp, vp = zip(*points)
    return np.interp(t, tp, vp)


T = np.arange(0, 20 * NS, 5 * PS)


# --- pulses

def test_pulses_pairs_rise_with_fall():
    v = square([1 * NS, 3 * NS, 5 * NS, 5.4 * NS], T)
    got = sweeps.pulses(T, v, VDD / 2)
    assert len(got) == 2
    assert got[0] == pytest.approx((1 * NS, 3 * NS), abs=1 * PS)
    assert got[1][1] - got[1][0] == pytest.approx(0.4 * NS, abs=1 * PS)


def test_pulses_open_at_end():
    v = square([2 * NS], T)
    (r, f), = sweeps.pulses(T, v, VDD / 2)
    assert r == pytest.approx(2 * NS, abs=1 * PS) and f == float("inf")


# --- runts

def test_runts_none_in_clean_clock():
    v = square([k * 0.625 * NS for k in range(1, 30)], T)
    assert sweeps.runts(T, v, VDD, 0.3 * NS) == 0


def test_runts_narrow_high_and_low():
    clean = [k * 0.625 * NS for k in range(1, 20)]
    # a 100 ps high pulse and a 100 ps low gap
    v = square(sorted(clean + [13.0 * NS, 13.1 * NS, 14.0 * NS, 14.1 * NS]), T)
    assert sweeps.runts(T, v, VDD, 0.3 * NS) >= 2


def test_runts_half_swing_edge():
    v = square([1 * NS, 2 * NS], T)
    # a bump that crosses 0.3 VDD but not 0.7 VDD
    v = v + 0.4 * VDD * np.exp(-((T - 8 * NS) / (0.2 * NS)) ** 2)
    assert sweeps.runts(T, v, VDD, 0.1 * NS) == 1


def test_runts_bad_width():
    with pytest.raises(ValueError):
        sweeps.runts(T, np.zeros_like(T), VDD, 0)


# --- counts_between

def test_counts_between_eight_and_nine():
    edges = np.arange(1, 18) * 1.0 * NS + 0.5 * NS
    marks = [1 * NS, 9 * NS, 18 * NS]
    assert sweeps.counts_between(edges, marks).tolist() == [8, 9]


def test_counts_between_bad_marks():
    with pytest.raises(ValueError):
        sweeps.counts_between([1.0], [1.0])
    with pytest.raises(ValueError):
        sweeps.counts_between([1.0], [2.0, 1.0])


# --- pfd_period and sign

UP = [(10 * NS, 10.3 * NS), (20 * NS, 20.05 * NS)]
DN = [(10.2 * NS, 10.3 * NS), (19.4 * NS, 20.05 * NS)]


def test_pfd_period_counts_and_widths():
    n_up, n_dn, up_w, dn_w = sweeps.pfd_period(UP, DN, 5 * NS, 15 * NS)
    assert (n_up, n_dn) == (1, 1)
    assert up_w == pytest.approx(300 * PS) and dn_w == pytest.approx(100 * PS)
    n_up, n_dn, up_w, dn_w = sweeps.pfd_period(UP, DN, 15 * NS, 25 * NS)
    assert dn_w == pytest.approx(650 * PS) and up_w == pytest.approx(50 * PS)


def test_pfd_period_empty_span():
    with pytest.raises(ValueError):
        sweeps.pfd_period(UP, DN, 5 * NS, 5 * NS)


def test_sign_early_needs_up_late_needs_dn():
    assert sweeps.sign_ok(-200 * PS, 300 * PS, 100 * PS, 20 * PS)
    assert not sweeps.sign_ok(-200 * PS, 100 * PS, 300 * PS, 20 * PS)
    assert sweeps.sign_ok(200 * PS, 100 * PS, 300 * PS, 20 * PS)
    assert not sweeps.sign_ok(200 * PS, 300 * PS, 100 * PS, 20 * PS)


def test_sign_dead_band_and_no_comparison_pass():
    assert sweeps.sign_ok(10 * PS, 300 * PS, 100 * PS, 20 * PS)
    assert sweeps.sign_ok(500 * PS, 0, 0, 20 * PS)
