"""Tests of model.measure and model.loopmeasure on synthetic signals with known answers.

Each known answer is tight enough to catch a factor of 2, a swapped edge or a swapped sign;
each worst-case pick is checked with unequal values in both orders; each function is fed a
missing, empty or garbled input and must raise. Input files are in tests/cases/ (written by
tests/cases/make_cases.py, whose docstring gives their known answers).
"""

import math
import os
import re
import subprocess
import sys

import numpy as np
import pytest

from model import loopmeasure
from model import measure as m

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CASES = os.path.join(ROOT, "tests", "cases")
PS = 1e-12
NS = 1e-9


def case(name):
    return os.path.join(CASES, name)


def pwl(points, t):
    """Piecewise-linear waveform through (t, v) corners, held outside them."""
    tp, vp = zip(*points)
    return np.interp(t, tp, vp)


# --- read_wrdata ---------------------------------------------------------------------------

T4 = [0.0, 1e-9, 2e-9, 3e-9]
A4 = [0.0, 0.5, 1.0, 1.5]
B4 = [1.8, 1.2, -0.3, 2.5e-3]


@pytest.mark.parametrize("name, flag", [("wrdata_single.txt", True), ("wrdata_single.txt", None),
                                        ("wrdata_pairs.txt", False), ("wrdata_pairs.txt", None)])
def test_read_wrdata_layouts(name, flag):
    d = m.read_wrdata(case(name), ["a", "b"], single_scale=flag)
    assert sorted(d) == ["a", "b", "t"]
    np.testing.assert_array_equal(d["t"], T4)
    np.testing.assert_array_equal(d["a"], A4)
    np.testing.assert_array_equal(d["b"], B4)


def test_read_wrdata_names_follow_column_order():
    d = m.read_wrdata(case("wrdata_single.txt"), ["b", "a"])
    np.testing.assert_array_equal(d["b"], A4)
    np.testing.assert_array_equal(d["a"], B4)


def test_read_wrdata_wrong_layout_flag():
    with pytest.raises(ValueError, match=r"wrdata_pairs\.txt:1: 4 columns, expected 3"):
        m.read_wrdata(case("wrdata_pairs.txt"), ["a", "b"], single_scale=True)
    with pytest.raises(ValueError, match=r"wrdata_single\.txt:1: 3 columns, expected 4"):
        m.read_wrdata(case("wrdata_single.txt"), ["a", "b"], single_scale=False)


def test_read_wrdata_wrong_vector_count():
    with pytest.raises(ValueError, match=r"wrdata_single\.txt:1: 3 columns"):
        m.read_wrdata(case("wrdata_single.txt"), ["a", "b", "c"])


def test_read_wrdata_repeated_time_keeps_later_row():
    d = m.read_wrdata(case("wrdata_duptime.txt"), ["a", "b"])
    np.testing.assert_array_equal(d["t"], T4)
    assert d["a"][1] == 0.7 and d["b"][1] == 1.0


@pytest.mark.parametrize("name, message", [
    ("no_such_file.txt", "not found"),
    ("wrdata_empty.txt", "empty wrdata file"),
    ("wrdata_blank.txt", "empty wrdata file"),
    ("wrdata_columns.txt", r":3: 2 columns, expected 3"),
    ("wrdata_token.txt", r":3: non-numeric token 'x1.5'"),
    ("wrdata_nan.txt", r":3: non-finite value 'nan'"),
    ("wrdata_backwards.txt", r":3: time goes back"),
    ("wrdata_gap.txt", r":3: blank line inside the data"),
    ("wrdata_onerow.txt", "fewer than two time points"),
    ("wrdata_pairs_skew.txt", r":3: time column of vector 'b' differs"),
])
def test_read_wrdata_bad_files(name, message):
    with pytest.raises(ValueError, match=re.escape(name) + ".*" + message):
        m.read_wrdata(case(name), ["a", "b"])


@pytest.mark.parametrize("names", [[], None, ["a", "a"], ["t", "b"], ["a", ""]])
def test_read_wrdata_bad_names(names):
    with pytest.raises(ValueError, match="names"):
        m.read_wrdata(case("wrdata_single.txt"), names)


def test_read_wrdata_directory_is_an_error():
    with pytest.raises(ValueError, match="cannot read"):
        m.read_wrdata(CASES, ["a", "b"])


# --- crossings -----------------------------------------------------------------------------

def pulse_wave():
    """0 V, ramp to 1.8 V over 1.00-1.10 ns, high, ramp down over 3.00-3.10 ns; sampled every
    7 ps so that no sample falls on a crossing."""
    t = np.arange(0, 5 * NS, 7 * PS)
    v = pwl([(0, 0), (1.00 * NS, 0), (1.10 * NS, 1.8), (3.00 * NS, 1.8), (3.10 * NS, 0)], t)
    return t, v


def test_crossings_rising_and_falling_differ():
    t, v = pulse_wave()
    np.testing.assert_allclose(m.crossings(t, v, 0.9), [1.05 * NS], rtol=0, atol=1e-18)
    np.testing.assert_allclose(m.crossings(t, v, 0.9, rising=False), [3.05 * NS],
                               rtol=0, atol=1e-18)


def test_crossings_follow_the_level():
    t, v = pulse_wave()
    np.testing.assert_allclose(m.crossings(t, v, 0.45), [1.025 * NS], rtol=0, atol=1e-18)
    np.testing.assert_allclose(m.crossings(t, v, 0.45, rising=False), [3.075 * NS],
                               rtol=0, atol=1e-18)


def test_crossings_sample_on_level_counts_once():
    t = np.array([0.0, 1.0, 2.0, 3.0, 4.0])
    v = np.array([0.0, 0.9, 1.8, 0.9, 0.0])
    np.testing.assert_array_equal(m.crossings(t, v, 0.9), [1.0])
    np.testing.assert_array_equal(m.crossings(t, v, 0.9, rising=False), [3.0])


def test_crossings_none_is_empty():
    t, v = pulse_wave()
    assert m.crossings(t, v, 2.0).size == 0


@pytest.mark.parametrize("t, v, level", [
    ([0.0, 1.0, 2.0], [0.0, 1.0], 0.5),          # lengths differ
    ([0.0, 2.0, 1.0], [0.0, 1.0, 0.0], 0.5),     # time not increasing
    ([0.0, 1.0, 1.0], [0.0, 1.0, 0.0], 0.5),     # repeated time
    ([0.0, 1.0, 2.0], [0.0, np.nan, 0.0], 0.5),  # garbled value
    ([0.0], [0.0], 0.5),                         # one sample
    ([], [], 0.5),                               # empty
    (None, [0.0, 1.0], 0.5),                     # missing
    ([0.0, 1.0], [0.0, 1.0], float("nan")),      # no level
    ([0.0, 1.0], ["0", "x"], 0.5),               # non-numeric
])
def test_crossings_bad_input(t, v, level):
    with pytest.raises(ValueError):
        m.crossings(t, v, level)


# --- periods, frequency ---------------------------------------------------------------------

def test_periods_keep_order_and_size():
    e = np.cumsum([1e-6, 1.0 * NS, 2.0 * NS, 3.0 * NS])
    np.testing.assert_allclose(m.periods(e), [1 * NS, 2 * NS, 3 * NS], rtol=1e-12)


def test_frequency_800mhz():
    e = 5 * NS + 1250 * PS * np.arange(9)
    assert m.frequency_hz(e) == pytest.approx(800e6, rel=1e-12)
    assert m.frequency_hz([0.0, 1250 * PS]) == pytest.approx(800e6, rel=1e-12)


@pytest.mark.parametrize("edges", [[], [1e-9], [2e-9, 1e-9], [1e-9, 1e-9], [0.0, np.inf],
                                   None, [[0.0, 1.0]]])
def test_periods_and_frequency_bad_input(edges):
    with pytest.raises(ValueError):
        m.periods(edges)
    with pytest.raises(ValueError):
        m.frequency_hz(edges)


# --- lock_state ----------------------------------------------------------------------------

TREF = 10 * NS
T_RING = 1250 * PS


def loop_edges(errors, r0=5 * NS):
    """REF edges r_j = r0 + j Tref; in period j the ring restarts at r_j and runs at
    T_j = (Tref + e_j) / 8, so FB rises at r_j + k T_j (k = 1..8): its natural edge is
    r_j+1 + e_j; after the last REF edge the ring runs one more period of T_RING.
    Returns (ref, fb); comparison j+1 carries e_j."""
    ref = r0 + TREF * np.arange(len(errors) + 1)
    fb = np.concatenate([ref[j] + (TREF + e) / 8 * np.arange(1, 9)
                         for j, e in enumerate(errors)] + [[ref[-1] + T_RING]])
    return ref, fb


def test_lock_error_and_sign():
    ref, fb = loop_edges([20 * PS] * 20)
    st = m.lock_state(ref, fb, 50 * PS)
    assert st.t_ref_s.size == 20                      # r_0 precedes every FB edge: dropped
    np.testing.assert_array_equal(st.t_ref_s, ref[1:])
    np.testing.assert_allclose(st.phase_err_s, 20 * PS, rtol=0, atol=1e-16)
    assert st.locked == 1
    ref, fb = loop_edges([-20 * PS] * 20)            # FB leads: negative
    np.testing.assert_allclose(m.lock_state(ref, fb, 50 * PS).phase_err_s, -20 * PS,
                               rtol=0, atol=1e-16)


def test_lock_window():
    ref, fb = loop_edges([20 * PS] * 20)
    assert m.lock_state(ref, fb, 20.5 * PS).locked == 1
    assert m.lock_state(ref, fb, 19.5 * PS).locked == 0
    ref, fb = loop_edges([-20 * PS] * 20)            # |error| against the window
    assert m.lock_state(ref, fb, 20.5 * PS).locked == 1
    assert m.lock_state(ref, fb, 19.5 * PS).locked == 0


def test_lock_pairs_nearest_fb_edge_not_previous_or_next():
    # 500 ps late: the previous FB edge is 750 ps before REF; 500 ps early: the next is 750
    # after. Nearest gives +500 / -500; previous or next would give -750 / +750.
    for e in (500 * PS, -500 * PS):
        ref, fb = loop_edges([e] * 4)
        st = m.lock_state(ref, fb, 50 * PS, last_n=4)
        np.testing.assert_allclose(st.phase_err_s, e, rtol=0, atol=1e-16)
        assert st.locked == 0


@pytest.mark.parametrize("where, locked", [(-17, 1), (-16, 0), (-1, 0)])
def test_lock_last_n_span(where, locked):
    errors = [20 * PS] * 20
    errors[where] = 60 * PS       # comparison `where` (counted from the end) is outside
    ref, fb = loop_edges(errors)
    st = m.lock_state(ref, fb, 50 * PS, last_n=16)
    assert st.phase_err_s[where] == pytest.approx(60 * PS, abs=1e-16)
    assert st.locked == locked


def test_lock_outlier_first_or_last_of_span():
    for where in (-16, -1):
        errors = [20 * PS] * 20
        errors[where] = -60 * PS
        ref, fb = loop_edges(errors)
        assert m.lock_state(ref, fb, 50 * PS).locked == 0


def test_lock_too_few_comparisons():
    ref, fb = loop_edges([20 * PS] * 15)      # 15 comparable REF edges, 16 needed
    with pytest.raises(ValueError, match="15 REF edges"):
        m.lock_state(ref, fb, 50 * PS)
    assert m.lock_state(ref, fb, 50 * PS, last_n=15).locked == 1


@pytest.mark.parametrize("ref, fb, window, last_n", [
    ([], [1.0, 2.0], 1e-12, 1),
    (None, [1.0, 2.0], 1e-12, 1),
    ([1.5], [1.0], 1e-12, 1),
    ([1.5], [2.0, 1.0], 1e-12, 1),
    ([1.5, 1.4], [1.0, 2.0], 1e-12, 1),
    ([1.5], [1.0, np.nan], 1e-12, 1),
    ([1.5], [1.0, 2.0], 0.0, 1),
    ([1.5], [1.0, 2.0], -1e-12, 1),
    ([1.5], [1.0, 2.0], np.nan, 1),
    ([1.5], [1.0, 2.0], 1e-12, 0),
    ([1.5], [1.0, 2.0], 1e-12, 1.0),
])
def test_lock_bad_input(ref, fb, window, last_n):
    with pytest.raises(ValueError):
        m.lock_state(ref, fb, window, last_n)


# --- settled, mean_value ---------------------------------------------------------------------

def vc_wave():
    """1.0 V falling to 0.9 V over 0-50 ns, then 0.9 V with 4 mV pp ripple (+2 / -2 mV)."""
    pts = [(0.0, 1.0), (50 * NS, 0.9)]
    for k in range(5):
        t0 = 55 * NS + 10 * k * NS
        pts += [(t0, 0.9), (t0 + 1 * NS, 0.902), (t0 + 2 * NS, 0.9), (t0 + 3 * NS, 0.898),
                (t0 + 4 * NS, 0.9)]
    t = np.arange(0, 110 * NS, 0.5 * NS)
    return t, pwl(pts, t)


def test_settled_ripple_against_tolerance():
    t, vc = vc_wave()
    s = m.settled(t, vc, 52 * NS, 5e-3)
    assert s.vc_pp_v == pytest.approx(4e-3, abs=1e-9)
    assert s.settled == 1
    assert m.settled(t, vc, 52 * NS, 3e-3).settled == 0


def test_settled_counts_from_t_from():
    t, vc = vc_wave()
    s = m.settled(t, vc, 40.25 * NS, 5e-3)     # between samples, still on the ramp (0.9195 V)
    assert s.vc_pp_v == pytest.approx(0.9195 - 0.898, abs=1e-9)
    assert s.settled == 0


@pytest.mark.parametrize("t_from, tol", [(-1 * NS, 1e-3), (109.5 * NS, 1e-3),
                                         (200 * NS, 1e-3), (52 * NS, -1e-3),
                                         (np.nan, 1e-3), (52 * NS, np.nan)])
def test_settled_bad_span_or_tol(t_from, tol):
    t, vc = vc_wave()
    with pytest.raises(ValueError):
        m.settled(t, vc, t_from, tol)


def test_settled_garbled_wave():
    t, vc = vc_wave()
    vc[100] = np.nan
    with pytest.raises(ValueError, match="vc: non-finite"):
        m.settled(t, vc, 52 * NS, 5e-3)
    with pytest.raises(ValueError):
        m.settled(t[:-1], vc, 52 * NS, 5e-3)
    with pytest.raises(ValueError):
        m.settled([], [], 0.0, 5e-3)


def test_mean_value_is_time_weighted():
    t = np.array([0.0, 1.0, 1.1, 10.0])           # dense samples near the peak
    y = np.array([0.0, 1.0, 1.0, 1.0])
    assert m.mean_value(t, y, 0.0, 10.0) == pytest.approx(0.95, abs=1e-15)
    assert m.mean_value(t, y, 0.5, 1.0) == pytest.approx(0.75, abs=1e-15)
    with pytest.raises(ValueError):
        m.mean_value(t, y, 1.0, 1.0)


# --- dj_pattern ----------------------------------------------------------------------------

def clock_edges(patterns, r0=5 * NS, d=200 * PS):
    """Reference periods built from output period patterns: in period j the clock rises at
    r_j + d_j + cumulative sum of pattern j; r_j+1 = r_j + sum(pattern j). d is one delay or
    one for each period and one for after the last reference edge, where the clock runs on
    for eight more periods of the last pattern."""
    ds = np.broadcast_to(np.asarray(d, dtype=float), (len(patterns) + 1,))
    ref = [r0]
    clk = []
    for p, dj in zip(patterns, ds):
        c = ref[-1] + dj + np.concatenate(([0.0], np.cumsum(p)[:-1]))
        clk += list(c)
        ref.append(ref[-1] + float(np.sum(p)))
    clk += list(ref[-1] + ds[-1] + np.concatenate(([0.0], np.cumsum(patterns[-1])[:-1])))
    return np.array(clk), np.array(ref)


def pattern(changes):
    p = np.full(8, T_RING)
    for pos, dt in changes.items():
        p[pos] += dt
    return p


@pytest.mark.parametrize("pos", [0, 3, 7])
def test_dj_one_long_period_is_10ps(pos):
    clk, ref = clock_edges([pattern({pos: 10 * PS})] * 8)
    dj = m.dj_pattern(clk, ref)
    assert dj.dj_pp_s == pytest.approx(10 * PS, abs=1e-16)
    assert dj.n_ref_periods == 8
    assert int(np.argmax(dj.period_s)) == pos
    assert dj.period_s[pos] == pytest.approx(T_RING + 10 * PS, abs=1e-16)
    assert dj.period_s[(pos + 1) % 8] == pytest.approx(T_RING, abs=1e-16)


def test_dj_worst_pick_both_orders():
    for changes in ({0: 6 * PS, 7: -4 * PS}, {0: -4 * PS, 7: 6 * PS},
                    {2: 6 * PS, 5: -4 * PS}, {2: -4 * PS, 5: 6 * PS}):
        clk, ref = clock_edges([pattern(changes)] * 4)
        assert m.dj_pattern(clk, ref).dj_pp_s == pytest.approx(10 * PS, abs=1e-16)


def test_dj_averages_over_reference_periods():
    # +10 ps at position 3 in two of four reference periods: mean +5 ps (max would give 10,
    # a sum over periods 20)
    pats = [pattern({3: 10 * PS}), pattern({}), pattern({3: 10 * PS}), pattern({})]
    clk, ref = clock_edges(pats)
    dj = m.dj_pattern(clk, ref)
    assert dj.dj_pp_s == pytest.approx(5 * PS, abs=1e-16)
    assert dj.n_ref_periods == 4


def test_dj_position_zero_starts_at_the_reference_edge():
    # the clock lags REF by 1 ns: position 0 is still the first period after the REF edge
    clk, ref = clock_edges([pattern({0: 10 * PS})] * 3, d=1 * NS)
    assert int(np.argmax(m.dj_pattern(clk, ref).period_s)) == 0


def test_dj_wrong_count_in_a_reference_period():
    clk, ref = clock_edges([pattern({})] * 4)
    extra = np.sort(np.append(clk, ref[2] + 900 * PS))      # a runt edge: 9 in period 2
    with pytest.raises(ValueError, match="reference period 2 .* holds 9 clock edges"):
        m.dj_pattern(extra, ref)
    missing = np.delete(clk, 12)                             # 7 in period 1
    with pytest.raises(ValueError, match="reference period 1 .* holds 7 clock edges"):
        m.dj_pattern(missing, ref)
    with pytest.raises(ValueError, match="expected 4"):
        m.dj_pattern(clk, ref, n=4)


def test_dj_incomplete_reference_periods():
    clk, ref = clock_edges([pattern({})] * 4)
    with pytest.raises(ValueError, match="reference period 0 .* holds 7 clock edges"):
        m.dj_pattern(clk[1:], ref)
    with pytest.raises(ValueError, match="no clock edge at or after the last"):
        m.dj_pattern(clk[clk < ref[-1]], ref)
    with pytest.raises(ValueError, match="no clock edge at or after the last"):
        m.dj_pattern(clk[clk < ref[-1] - 2 * NS], ref, delay_s=-200 * PS)
    with pytest.raises(ValueError, match="no clock edge at or after the last"):
        m.dj_pattern(clk[clk < ref[-1] + 300 * PS], ref, delay_s=400 * PS)


def test_dj_clock_edges_at_the_reference_edges():
    # the clock edge that starts each group lands 1 ps after, then 1 ps before, the reference
    # edge: grouping at the reference edge miscounts; grouping half a period away does not.
    pats = [pattern({3: 10 * PS})] * 4
    clk, ref = clock_edges(pats, d=[1 * PS, -1 * PS, 1 * PS, -1 * PS, 1 * PS])
    with pytest.raises(ValueError, match="holds 9 clock edges"):
        m.dj_pattern(clk, ref)
    delay = m.mid_gap_delay_s(clk, ref, T_RING)
    assert abs(delay) == pytest.approx(T_RING / 2, abs=2 * PS)
    dj = m.dj_pattern(clk, ref, delay_s=delay)
    assert dj.dj_pp_s == pytest.approx(10 * PS, abs=1e-16)
    assert dj.n_ref_periods == 4


def test_dj_delay_keeps_the_pattern():
    clk, ref = clock_edges([pattern({0: 6 * PS, 7: -4 * PS})] * 4)
    for delay in (-425 * PS, 0.0, 300 * PS):
        assert m.dj_pattern(clk, ref, delay_s=delay).dj_pp_s == \
            pytest.approx(10 * PS, abs=1e-16)


@pytest.mark.parametrize("d, delay", [(200 * PS, -425 * PS), (1100 * PS, 475 * PS),
                                      (625 * PS, 0.0)])
def test_mid_gap_delay(d, delay):
    clk, ref = clock_edges([pattern({})] * 4, d=d)
    assert m.mid_gap_delay_s(clk, ref, T_RING) == pytest.approx(delay, abs=1e-15)


@pytest.mark.parametrize("clk, ref, period", [([1.0, 2.0], [3.0], 1.0), ([], [1.0], 1.0),
                                              ([1.0, 2.0], [0.5], 0.0),
                                              ([1.0, 2.0], [np.nan], 1.0)])
def test_mid_gap_delay_bad_input(clk, ref, period):
    with pytest.raises(ValueError):
        m.mid_gap_delay_s(clk, ref, period)


@pytest.mark.parametrize("clk, ref, n", [([], [0.0, 1.0], 8), ([0.0, 1.0], [0.5], 1),
                                         ([0.0, 1.0], None, 1), ([0.0, 0.5, 1.0], [0.0, 1.0], 0),
                                         ([0.0, np.nan, 1.0], [0.0, 1.0], 2),
                                         ([0.0, 0.6, 0.5], [0.0, 1.0], 2)])
def test_dj_bad_input(clk, ref, n):
    with pytest.raises(ValueError):
        m.dj_pattern(clk, ref, n)


# --- charge_per_comparison -----------------------------------------------------------------

def pump_pulse(sign=1.0):
    """64 uA for 100 ps flat with 10 ps ramps: 64 uA x 110 ps = 7.04 fC."""
    t = np.arange(0, 1 * NS, 3 * PS)
    i = pwl([(0, 0), (200 * PS, 0), (210 * PS, 64e-6), (310 * PS, 64e-6), (320 * PS, 0)], t)
    return t, sign * i


def test_charge_up_and_down():
    t, i = pump_pulse()
    assert m.charge_per_comparison(t, i, 0.0, t[-1]) == pytest.approx(7.04e-15, rel=1e-9)
    t, i = pump_pulse(-1.0)
    assert m.charge_per_comparison(t, i, 0.0, t[-1]) == pytest.approx(-7.04e-15, rel=1e-9)


def test_charge_span_interpolated():
    t, i = pump_pulse()
    # from 260.5 ps (mid flat, between samples) to the end: 64 uA x 54.5 ps
    assert m.charge_per_comparison(t, i, 260.5 * PS, 500 * PS) == \
        pytest.approx(64e-6 * 54.5 * PS, rel=1e-9)


@pytest.mark.parametrize("a, b", [(0.5 * NS, 0.2 * NS), (0.2 * NS, 0.2 * NS),
                                  (-1 * PS, 0.5 * NS), (0.0, 2 * NS), (np.nan, 0.5 * NS)])
def test_charge_bad_span(a, b):
    t, i = pump_pulse()
    with pytest.raises(ValueError):
        m.charge_per_comparison(t, i, a, b)


def test_charge_garbled_current():
    t, i = pump_pulse()
    i[5] = np.inf
    with pytest.raises(ValueError, match="i: non-finite"):
        m.charge_per_comparison(t, i, 0.0, 0.5 * NS)
    with pytest.raises(ValueError):
        m.charge_per_comparison(t, i[:-2], 0.0, 0.5 * NS)
    with pytest.raises(ValueError):
        m.charge_per_comparison([], [], 0.0, 0.5 * NS)


# --- dead_zone_gain ------------------------------------------------------------------------

OFFSETS = np.arange(-5, 6) * PS
ICP = 64e-6


def charges(step_gains):
    """Charge at each offset from the gain of each adjacent step (Q = 0 at -5 ps)."""
    return np.concatenate(([0.0], np.cumsum(np.asarray(step_gains) * ICP * 1 * PS)))


def test_dead_zone_linear_pump_is_one():
    assert m.dead_zone_gain(OFFSETS, ICP * OFFSETS, ICP) == pytest.approx(1.0, rel=1e-9)
    # a pump current read twice too large halves the ratio
    assert m.dead_zone_gain(OFFSETS, ICP * OFFSETS, 2 * ICP) == pytest.approx(0.5, rel=1e-9)


def test_dead_zone_reversed_sign_is_negative():
    assert m.dead_zone_gain(OFFSETS, -ICP * OFFSETS, ICP) == pytest.approx(-1.0, rel=1e-9)


def test_dead_zone_flat_spot_is_zero():
    g = [1.0] * 10
    g[5] = 0.0                       # charge equal at 0 and +1 ps
    assert m.dead_zone_gain(OFFSETS, charges(g), ICP) == pytest.approx(0.0, abs=1e-9)


def test_dead_zone_least_gain_both_orders():
    first = [0.6] + [1.0] * 9
    last = [1.0] * 9 + [0.6]
    mid = [1.0, 1.2, 0.8, 0.6, 1.0, 0.9, 1.1, 1.0, 0.7, 1.3]
    for g in (first, last, mid, mid[::-1]):
        assert m.dead_zone_gain(OFFSETS, charges(g), ICP) == pytest.approx(0.6, rel=1e-9)


@pytest.mark.parametrize("off, q, icp", [
    ([-1e-12, -1e-12, 0.0], [0.0, 1e-16, 2e-16], ICP),     # repeated offset
    ([0.0, -1e-12, 1e-12], [0.0, 1e-16, 2e-16], ICP),      # out of order
    ([0.0, 1e-12, 2e-12], [0.0, 1e-16], ICP),              # lengths differ
    ([0.0], [0.0], ICP),                                   # one point
    ([], [], ICP),
    ([0.0, 1e-12], [0.0, np.nan], ICP),
    ([0.0, 1e-12], [0.0, 1e-16], 0.0),
    ([0.0, 1e-12], [0.0, 1e-16], -ICP),
    ([0.0, 1e-12], None, ICP),
])
def test_dead_zone_bad_input(off, q, icp):
    with pytest.raises(ValueError):
        m.dead_zone_gain(off, q, icp)


# --- mean_power_w --------------------------------------------------------------------------

def supply_current(t):
    """2 mA plus a 1 mA trapezoid (corners at 1.0, 1.1, 2.9, 3.0 ns) each 10 ns: 2.19 mA mean
    over whole periods."""
    pts = [(0.0, 2e-3)]
    for k in range(6):
        r = k * TREF
        pts += [(r + 1.0 * NS, 2e-3), (r + 1.1 * NS, 3e-3), (r + 2.9 * NS, 3e-3),
                (r + 3.0 * NS, 2e-3)]
    return pwl(pts, t)


def test_power_whole_periods():
    t = np.arange(0, 60 * NS, 0.05 * NS)
    i = supply_current(t)
    p = m.mean_power_w(t, i, 1.8, 10 * NS, 40 * NS, tref_s=TREF)
    assert p == pytest.approx(1.8 * 2.19e-3, rel=1e-9)
    assert m.mean_power_w(t, 0 * i + 1e-3, 1.8, 0.0, 50 * NS) == pytest.approx(1.8e-3, rel=1e-12)


def test_power_rejects_partial_periods_and_reversed_sign():
    t = np.arange(0, 60 * NS, 0.05 * NS)
    i = supply_current(t)
    with pytest.raises(ValueError, match="not a whole number"):
        m.mean_power_w(t, i, 1.8, 10 * NS, 35 * NS, tref_s=TREF)
    with pytest.raises(ValueError, match="negative"):
        m.mean_power_w(t, -i, 1.8, 10 * NS, 40 * NS)


@pytest.mark.parametrize("vdd, a, b", [(0.0, 0.0, 10 * NS), (-1.8, 0.0, 10 * NS),
                                       (np.nan, 0.0, 10 * NS), (1.8, 10 * NS, 0.0),
                                       (1.8, 0.0, 100 * NS)])
def test_power_bad_input(vdd, a, b):
    t = np.arange(0, 60 * NS, 0.05 * NS)
    with pytest.raises(ValueError):
        m.mean_power_w(t, supply_current(t), vdd, a, b)
    with pytest.raises(ValueError):
        m.mean_power_w([], [], 1.8, 0.0, 10 * NS)


# --- step_response_error -------------------------------------------------------------------

def test_step_error_largest_difference_both_orders():
    model = np.zeros(4)
    for tran in ([0, 1, -3, 2], [-3, 1, 2, 0], [0, 2, 1, -3]):
        e = m.step_response_error(model, np.array(tran) * PS, 10 * PS)
        assert e == pytest.approx(30.0, rel=1e-12)
    assert m.step_response_error(model, np.array([0, 1, -3, 2]) * PS, -10 * PS) == \
        pytest.approx(30.0, rel=1e-12)


def test_step_error_uses_signed_difference():
    # |1 - (-1)| = 2 ps, not |1| - |-1| = 0
    e = m.step_response_error(np.array([1, 0.5]) * PS, np.array([-1, 0.5]) * PS, 10 * PS)
    assert e == pytest.approx(20.0, rel=1e-12)


@pytest.mark.parametrize("mod, tran, step", [([0.0, 1.0], [0.0], 1.0), ([], [], 1.0),
                                              ([0.0], [0.0], 0.0), ([0.0], [np.nan], 1.0),
                                              (None, [0.0], 1.0), ([0.0], [0.0], np.inf)])
def test_step_error_bad_input(mod, tran, step):
    with pytest.raises(ValueError):
        m.step_response_error(mod, tran, step)


# --- loopmeasure (command line) ------------------------------------------------------------

GOOD = ["locked = 1", "dj_pp_ps = 19.000", "power_mw = 4.8420",
        "phase_err_last_ps = 12.000", "vc_v = 0.8504"]
ARGS = ["--fref", "100e6", "--window-s", "50e-12", "--vdd", "1.8"]
FIGURE_LINE = re.compile(r"^\s*[A-Za-z_][\w.]*\s*=\s*\S")


def run_main(capsys, argv):
    rc = loopmeasure.main(argv)
    out, err = capsys.readouterr()
    return rc, out, err


def test_cli_known_answers_as_a_command():
    p = subprocess.run([sys.executable, "-m", "model.loopmeasure", case("loop_single.txt")]
                       + ARGS, cwd=ROOT, capture_output=True, text=True, timeout=60)
    assert p.returncode == 0, p.stderr
    assert p.stdout.splitlines() == GOOD
    assert p.stderr == ""


def test_cli_window(capsys):
    rc, out, _ = run_main(capsys, [case("loop_single.txt"), "--fref", "100e6",
                                   "--window-s", "15e-12", "--vdd", "1.8"])
    assert rc == 0
    assert out.splitlines() == ["locked = 0"] + GOOD[1:]


def test_cli_vc_not_settled(capsys):
    rc, out, _ = run_main(capsys, [case("loop_single.txt")] + ARGS + ["--vc-tol-v", "0.003"])
    assert rc == 0
    assert out.splitlines() == ["locked = 0"] + GOOD[1:]
    rc, out, _ = run_main(capsys, [case("loop_single.txt")] + ARGS + ["--vc-tol-v", "0.005"])
    assert out.splitlines()[0] == "locked = 1"


@pytest.mark.parametrize("argv, message", [
    ([case("loop_garbled.txt")] + ARGS, "150: 5 columns"),
    ([case("loop_flatref.txt")] + ARGS, "v(ref_at_mux) has 0 rising edges"),
    ([case("loop_short.txt")] + ARGS, "7 rising edges"),
    ([case("no_such_loop.txt")] + ARGS, "not found"),
    ([case("wrdata_empty.txt")] + ARGS, "empty"),
    ([case("loop_single.txt"), "--fref", "90e6", "--window-s", "50e-12", "--vdd", "1.8"],
     "not 1/fref"),
    ([case("loop_single.txt")] + ARGS + ["--layout", "pairs"], "expected 10"),
    ([case("loop_single.txt"), "--fref", "100e6", "--window-s", "nan", "--vdd", "1.8"],
     "--window-s: not finite"),
    ([case("loop_single.txt"), "--fref", "100e6", "--window-s", "50e-12", "--vdd", "0"],
     "--vdd: must be > 0"),
    ([case("loop_single.txt"), "--fref", "100e6", "--window-s", "50e-12", "--vdd", "4.0"],
     "0 rising edges"),
])
def test_cli_bad_input_fails_and_prints_no_figure(capsys, argv, message):
    rc, out, err = run_main(capsys, argv)
    assert rc != 0
    assert not any(FIGURE_LINE.match(line) for line in out.splitlines())
    assert out == ""
    assert message in err


def test_cli_missing_argument(capsys):
    with pytest.raises(SystemExit) as exc:
        loopmeasure.main([case("loop_single.txt"), "--fref", "100e6", "--vdd", "1.8"])
    assert exc.value.code != 0
    out, err = capsys.readouterr()
    assert out == "" and "--window-s" in err


# --- pulse_widths --------------------------------------------------------------------------

def test_pulse_widths_known_pulses():
    t = np.linspace(0, 10 * NS, 10001)
    v = pwl([(0, 0), (1 * NS, 0), (1.01 * NS, 1.8), (1.27 * NS, 1.8), (1.28 * NS, 0),
             (5 * NS, 0), (5.01 * NS, 1.8), (5.13 * NS, 1.8), (5.14 * NS, 0)], t)
    w = m.pulse_widths(t, v, 0.9, 0.5 * NS, 9 * NS)
    np.testing.assert_allclose(w, [270 * PS, 130 * PS], atol=0.5 * PS)


def test_pulse_widths_cut_pulse_left_out():
    t = np.linspace(0, 10 * NS, 10001)
    v = pwl([(0, 0), (1 * NS, 0), (1.01 * NS, 1.8), (3 * NS, 1.8), (3.01 * NS, 0)], t)
    assert m.pulse_widths(t, v, 0.9, 2 * NS, 9 * NS).size == 0
    assert m.pulse_widths(t, v, 0.9, 0.5 * NS, 2 * NS).size == 0


def test_pulse_widths_inverted_signal_gives_gaps():
    t = np.linspace(0, 10 * NS, 10001)
    v = pwl([(0, 1.8), (1 * NS, 1.8), (1.01 * NS, 0), (1.21 * NS, 0), (1.22 * NS, 1.8)], t)
    w = m.pulse_widths(t, 1.8 - v, 0.9, 0.5 * NS, 9 * NS)
    np.testing.assert_allclose(w, [210 * PS], atol=0.5 * PS)
    assert m.pulse_widths(t, v, 0.9, 0.5 * NS, 9 * NS).size == 0


@pytest.mark.parametrize("t_from, t_to", [(5 * NS, 2 * NS), (-1 * NS, 2 * NS), (1 * NS, 20 * NS)])
def test_pulse_widths_bad_span(t_from, t_to):
    t = np.linspace(0, 10 * NS, 101)
    with pytest.raises(ValueError):
        m.pulse_widths(t, np.zeros_like(t), 0.9, t_from, t_to)


def test_pulse_widths_garbled():
    with pytest.raises(ValueError):
        m.pulse_widths([0, 1, 2], [0, float("nan"), 1], 0.5, 0, 2)
    with pytest.raises(ValueError):
        m.pulse_widths(None, [0, 1], 0.5, 0, 1)


# --- the loop's two runs ---------------------------------------------------------------------

def write_lock_deck(path, step_s, up_w, dn_w, early_level, inject_ps=20.0, n_ref=12, k0=2,
                    drop_clock=None, gain=0.2):
    """A synthetic record of a short transistor run: REF at 100 MHz, FB off REF by err[k]: REF
    moved late by step_s at edge k0 meets FB step_s early, then FB follows it late by
    step_s * gain * (1 - gain)^(k - k0 - 1); eight clock edges a period with the injected one
    inject_ps short (the edge of period drop_clock, if given, left out), UP and DN pulses after
    each REF edge, flat VC, a supply current of 1 mA."""
    tref, edge = 10 * NS, 20 * PS
    err = np.zeros(n_ref)
    if step_s:
        err[k0] = -step_s
        for k in range(k0 + 1, n_ref):
            err[k] = step_s * gain * (1 - gain) ** (k - k0 - 1)
    pts = {n: [(0.0, 0.0)] for n in ("ref", "fbo", "clk", "up", "dn")}
    for k in range(n_ref):
        r = 5 * NS + k * tref
        for name, t0, width in (("ref", r, tref / 2), ("fbo", r + err[k], tref / 2),
                                ("up", r + 0.2 * NS, up_w), ("dn", r + 0.2 * NS, dn_w)):
            pts[name] += [(t0, 0.0), (t0 + edge, 1.8), (t0 + width, 1.8), (t0 + width + edge, 0.0)]
        t0 = r + 0.3 * NS
        cycle = (tref + inject_ps * PS) / 8
        for i in range(8):
            if k == drop_clock and i == 3:
                continue
            c = t0 + i * cycle - (inject_ps * PS if i == 7 else 0.0)
            pts["clk"] += [(c, 0.0), (c + edge, 1.8), (c + cycle / 2, 1.8), (c + cycle / 2 + edge, 0.0)]
    t = np.arange(0, 5 * NS + n_ref * tref, 5 * PS)
    cols = [t] + [pwl(pts[n], t) for n in ("ref", "fbo", "clk")] \
        + [np.full_like(t, 0.8), np.full_like(t, 0.8)] \
        + [pwl(pts[n], t) for n in ("up", "dn")] + [np.full_like(t, early_level), np.full_like(t, -1e-3)]
    np.savetxt(path, np.column_stack(cols), fmt="%.15e")


def locked_runs(tmp_path, step_s, up_w=250 * PS, dn_w=200 * PS, early_level=1.8, gain=0.2,
                **held):
    write_lock_deck(tmp_path / "held.dat", 0.0, up_w, dn_w, early_level, **held)
    write_lock_deck(tmp_path / "step.dat", step_s, up_w, dn_w, early_level, gain=gain)
    return loopmeasure.measure_locked_runs(str(tmp_path / "held.dat"), str(tmp_path / "step.dat"),
                                           100e6, 50 * PS, 1.8, 2, step_s, 850e-15, 150e-15,
                                           single_scale=True)


def test_locked_runs_known_figures(tmp_path):
    run = locked_runs(tmp_path, 100 * PS)
    assert run["count_ok"] == 1
    assert run["held_in_window"] == 1
    assert run["correction_ok"] == 1
    np.testing.assert_allclose(run.response_s[:3], [-100 * PS, 20 * PS, 16 * PS], atol=0.2 * PS)
    assert run.response_s.size >= 9
    assert run["up_width_ps"] == pytest.approx(250, abs=1)
    assert run["dn_width_ps"] == pytest.approx(200, abs=1)
    assert run["early_share"] == 1.0
    assert run["net_charge_fc"] == pytest.approx(0, abs=1e-6)
    assert run["power_mw"] == pytest.approx(1.8, rel=1e-3)
    assert run["dj_pp_ps"] == pytest.approx(20, abs=0.5)


def test_locked_runs_swapped_pulses_and_early(tmp_path):
    run = locked_runs(tmp_path, -100 * PS, up_w=200 * PS, dn_w=250 * PS, early_level=0.0)
    assert run.response_s[0] == pytest.approx(100 * PS, abs=0.2 * PS)
    assert run["correction_ok"] == 1
    assert run["up_width_ps"] < run["dn_width_ps"]
    assert run["early_share"] == 0.0


def test_locked_runs_missing_clock_edge(tmp_path):
    run = locked_runs(tmp_path, 100 * PS, drop_clock=6)
    assert run["count_ok"] == 0
    assert math.isnan(run["dj_pp_ps"])


def test_locked_runs_wrong_sign(tmp_path):
    # after the step FB comes early again: the pump sped the ring up
    assert locked_runs(tmp_path, 100 * PS, gain=-0.2)["correction_ok"] == 0
    # the step not seen at its edge
    write_lock_deck(tmp_path / "held.dat", 0.0, 250 * PS, 200 * PS, 1.8)
    run = loopmeasure.measure_locked_runs(str(tmp_path / "held.dat"), str(tmp_path / "held.dat"),
                                          100e6, 50 * PS, 1.8, 2, 100 * PS, 850e-15, 150e-15,
                                          single_scale=True)
    assert run["correction_ok"] == 0


def test_locked_runs_too_short(tmp_path):
    with pytest.raises(ValueError):
        locked_runs(tmp_path, 100 * PS, n_ref=6)


def test_locked_runs_garbled(tmp_path):
    path = tmp_path / "lock.dat"
    path.write_text("0 1 2\n1 2 x\n")
    with pytest.raises(ValueError):
        loopmeasure.measure_locked_runs(str(path), str(path), 100e6, 50 * PS, 1.8, 2, 100 * PS,
                                        850e-15, 150e-15, single_scale=True)


def write_settle(path, errs_s, vc):
    """A synthetic settling-run record: REF at 100 MHz, FB off by errs_s[k], VC by vc[k]."""
    tref, edge = 10 * NS, 20 * PS
    pts = {n: [(0.0, 0.0)] for n in ("ref", "fbo")}
    for k, e in enumerate(errs_s):
        r = 5 * NS + k * tref
        for name, t0 in (("ref", r), ("fbo", r + e)):
            pts[name] += [(t0, 0.0), (t0 + edge, 1.8), (t0 + tref / 2, 1.8), (t0 + tref / 2 + edge, 0.0)]
    t = np.arange(0, 5 * NS + len(errs_s) * tref, 5 * PS)
    vcw = np.interp(t, 5 * NS + np.arange(len(vc)) * tref, vc)
    np.savetxt(path, np.column_stack([t, pwl(pts["ref"], t), pwl(pts["fbo"], t), vcw,
                                      np.zeros_like(t)]), fmt="%.15e")


def test_settle_run_locked(tmp_path):
    errs = [300 * PS * 0.8 ** k for k in range(40)]
    vc = [0.80 + 0.05 * 0.8 ** k for k in range(40)]
    write_settle(tmp_path / "s.dat", errs, vc)
    run = loopmeasure.measure_settle_run(str(tmp_path / "s.dat"), 100e6, 50 * PS, 1.8,
                                         single_scale=True)
    assert run["locked"] == 1
    assert run["phase_err_ps"] == pytest.approx(np.mean(errs[-16:]) * 1e12, abs=0.5)
    assert run["vc_v"] == pytest.approx(0.80, abs=1e-3)


def test_settle_run_not_settled(tmp_path):
    errs = [300 * PS * 0.9 ** k for k in range(30)]
    write_settle(tmp_path / "s.dat", errs, [0.8] * 30)
    run = loopmeasure.measure_settle_run(str(tmp_path / "s.dat"), 100e6, 50 * PS, 1.8,
                                         single_scale=True)
    assert run["locked"] == 0
    errs = [0.0] * 30
    write_settle(tmp_path / "s.dat", errs, [0.8 + 0.002 * k for k in range(30)])
    run = loopmeasure.measure_settle_run(str(tmp_path / "s.dat"), 100e6, 50 * PS, 1.8,
                                         single_scale=True)
    assert run["locked"] == 0



# --- band search ---------------------------------------------------------------------------

def plain_sar(table, target):
    band = 0
    for bit in (3, 2, 1, 0):
        if table[band | 1 << bit] >= target:
            band |= 1 << bit
    return band


def test_sar_band_known_answer():
    # 1.2 GHz at band 0, 40 MHz slower a band: band 10 is the slowest at or above 800 MHz
    table = [1.2e9 - 40e6 * b for b in range(16)]
    asked = []

    def rates_of(bands):
        asked.append(bands)
        return [table[b] for b in bands]

    band, rates = loopmeasure.sar_band(rates_of, 800e6)
    assert band == 10
    assert asked == [(4, 8, 12), (9, 10, 11)]
    assert rates[10] == table[10]


@pytest.mark.parametrize("seed", range(5))
def test_sar_band_matches_bitwise_sar(seed):
    # unequal rates in every order, monotone or not
    table = list(np.random.default_rng(seed).uniform(0.6e9, 1.0e9, 16))
    band, _ = loopmeasure.sar_band(lambda bands: [table[b] for b in bands], 800e6)
    assert band == plain_sar(table, 800e6)


def test_sar_band_bad_rates_fail():
    with pytest.raises(ValueError):
        loopmeasure.sar_band(lambda bands: [1e9, 1e9], 800e6)
    with pytest.raises(ValueError):
        loopmeasure.sar_band(lambda bands: [1e9, float("nan"), 1e9], 800e6)
    with pytest.raises(ValueError):
        loopmeasure.sar_band(lambda bands: None, 800e6)


# --- injections taken at the multiplexer ----------------------------------------------------

def injection_edges():
    """Five REF-leg rises 10 ns apart; the multiplexer follows 150 ps after each but the third,
    where the ring's own edge came 600 ps early and nothing follows REF."""
    ref = 5 * NS + 10 * NS * np.arange(5)
    mux = np.sort(np.concatenate([ref[[0, 1, 3, 4]] + 150 * PS, [ref[2] - 600 * PS],
                                  ref[0] + 1.25 * NS * np.arange(1, 8)]))
    return ref, mux


def test_injections_all_taken():
    ref, mux = injection_edges()
    mux = np.sort(np.concatenate([mux[mux != ref[2] - 600 * PS], [ref[2] + 150 * PS]]))
    sel = np.ones(ref.size, dtype=bool)
    assert m.missed_injections(ref, sel, mux, 400 * PS).size == 0


def test_injections_late_or_missing_mux_edge():
    ref, mux = injection_edges()
    sel = np.ones(ref.size, dtype=bool)
    missed = m.missed_injections(ref, sel, mux, 400 * PS)
    assert missed.size == 1 and missed[0] == pytest.approx(ref[2])
    # the delay bound counts: 100 ps reaches none of the 150 ps followers, 300 ps all of them
    assert m.missed_injections(ref, sel, mux, 100 * PS).size == ref.size
    assert m.missed_injections(ref, sel, mux, 300 * PS).size == 1


def test_injections_select_low_is_a_miss():
    ref, mux = injection_edges()
    sel = np.array([True, False, True, True, True])
    missed = m.missed_injections(ref, sel, mux, 400 * PS)
    assert list(missed) == pytest.approx([ref[1], ref[2]])


def test_injections_swapped_edges_miss():
    # the multiplexer edge before the REF edge (swapped order) is not an injection
    ref = np.array([5 * NS])
    assert m.missed_injections(ref, np.array([True]), ref - 150 * PS, 400 * PS).size == 1
    assert m.missed_injections(ref, np.array([True]), ref + 150 * PS, 400 * PS).size == 0


def test_injections_no_mux_edges():
    ref, _ = injection_edges()
    assert m.missed_injections(ref, np.ones(ref.size, dtype=bool), [], 400 * PS).size == ref.size


@pytest.mark.parametrize("ref, sel, mux, delay", [
    ([], [], [1e-9], 400 * PS),
    ([2e-9, 1e-9], [True, True], [1e-9], 400 * PS),
    ([1e-9], [1], [1e-9], 400 * PS),
    ([1e-9], [True, True], [1e-9], 400 * PS),
    ([1e-9], [True], [2e-9, 1e-9], 400 * PS),
    ([1e-9], [True], [float("nan")], 400 * PS),
    ([1e-9], [True], [1e-9], 0.0),
    (None, [True], [1e-9], 400 * PS),
])
def test_injections_bad_input(ref, sel, mux, delay):
    with pytest.raises(ValueError):
        m.missed_injections(ref, np.asarray(sel), mux, delay)


def test_read_op_dump_keeps_node_voltages(tmp_path):
    p = tmp_path / "dump"
    p.write_text("time v(vdd) xdiv.q vdd#branch m.x1.msky#body @m1[id] v(xdut.m)\n"
                 "0 1.8 0.25 -0.0012 0.7 1e-6 0\n1e-12 1.8 0.26 -0.0012 0.7 1e-6 0\n")
    assert m.read_op_dump(p) == {"vdd": 1.8, "xdiv.q": 0.25, "xdut.m": 0.0}


@pytest.mark.parametrize("text", ["", "time v(a)\n", "time v(a) v(b)\n0 1\n", "time v(a)\n0 x\n"])
def test_read_op_dump_garbled_raises(tmp_path, text):
    p = tmp_path / "dump"
    p.write_text(text)
    with pytest.raises(ValueError):
        m.read_op_dump(p)


def test_read_op_dump_missing_raises(tmp_path):
    with pytest.raises(ValueError):
        m.read_op_dump(tmp_path / "none")
