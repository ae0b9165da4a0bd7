"""Tests of the sampled loop model on synthetic parameters with known answers."""

import copy
import json
import math
import os

import numpy as np
import pytest

from model import sampled as s

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CASES = os.path.join(ROOT, "tests", "cases")
PS = 1e-12


def base_dict(kv_hz_per_v=400e6, icp_a=60e-6, r_ohm=1.0):
    """A linear ring (same Kv in every band), equal flat pump currents, no offset.

    With R = 1 ohm the ripple pole sits far above fref, so the loop is first order."""
    vc = [0.5, 0.85, 1.2]
    ring = [[800e6 / (1 + 0.05 * b) + kv_hz_per_v * (v - 0.85) for v in vc] for b in range(16)]
    pump = [[icp_a * (1 + 0.1 * (c - 3))] * 3 for c in range(8)]
    return {
        "corner": "test", "generated_by": "tests/test_model.py", "vdd_v": 1.8,
        "ring_vc_v": vc, "ring_hz": ring, "hold_v": [0.65, 0.85, 1.05],
        "pump_vc_v": vc, "pump_up_a": pump, "pump_dn_a": copy.deepcopy(pump),
        "pump_gain_up": 1.0, "pump_gain_dn": 1.0, "pump_q0_c": 0.0, "pump_q0_vc_v": 0.85,
        "up_on_s": 200 * PS, "dn_on_s": 200 * PS, "trim_c_per_code": 0.2e-15,
        "window_lead_s": 300 * PS, "window_close_s": 12.5e-9, "wide_s": 50 * PS,
        "early_flip_s": 0.0, "timeout_s": 20e-9, "c1_f": 0.85e-12, "c2_f": 0.15e-12,
        "r_ohm": r_ohm, "icp_thresh": [13, 11, 10, 9, 8, 7, 7],
    }


def params(**kw):
    return s.LoopParams.from_dict(base_dict(**kw))


def locked_loop(p, band=4, icp=3, fref=100e6):
    """A loop at exact lock: VC where the band runs at 8 fref, ring aligned to REF."""
    target = s.N_MULT * fref
    row = p.ring_hz[band]
    vc = float(np.interp(target, row, p.ring_vc_v))
    loop = s.SampledLoop(p, fref_hz=fref, vc_v=vc)
    loop.period(band=band, icp=icp, hold=False, inj=True, align=True)
    loop.period(band=band, icp=icp, hold=False, inj=True)
    return loop, vc


def run(loop, periods, band=4, icp=3, trim=0):
    return [loop.period(band=band, icp=icp, trim=trim, hold=False, inj=True)
            for _ in range(periods)]


# --- first-order sampled loop

def first_order_bw(gain, fref):
    c = (2 - 2 * gain - gain * gain) / (2 * (1 - gain))
    return math.acos(c) / (2 * math.pi) * fref


def test_first_order_error_decay():
    print("first-order loop: e[k] = (1 - G)^k e0")
    p = params()
    loop, vc = locked_loop(p)
    gain = s.loop_gain(p, 4, 3, vc, 100e6)
    step = 40 * PS
    loop.step_phase(step)
    errs = [r.err_s for r in run(loop, 8)]
    assert errs[0] == pytest.approx(-step, abs=0.05 * PS)
    d = np.array(errs[1:]) / step
    expect = gain * (1 - gain) ** np.arange(d.size)
    assert d == pytest.approx(expect, rel=0.02, abs=1e-4)
    assert 0.1 < gain < 0.5


def test_first_order_bandwidth():
    print("first-order loop: -3 dB point against the closed form")
    for gain in (0.1, 0.185, 0.3):
        bw, peak = s.bandwidth_peaking(gain, 1e-15, 100e6)
        assert bw == pytest.approx(first_order_bw(gain, 100e6), rel=1e-3)
        assert peak == pytest.approx(0.0, abs=1e-6)
    half, _ = s.bandwidth_peaking(0.0925, 1e-15, 100e6)
    assert half < 0.6 * first_order_bw(0.185, 100e6)


def test_gain_formula():
    print("G = slope N Kv / (f^2 C)")
    p = params()
    f = p.ring_f(4, 0.85)
    slope = p.pump_up_a[3][1]
    expect = slope * 8 * 400e6 / (f * f * 1e-12)
    assert s.loop_gain(p, 4, 3, 0.85, 100e6) == pytest.approx(expect, rel=1e-9)


def test_pump_current_moves_bandwidth():
    print("a factor of 2 in Icp moves the bandwidth")
    one = params(icp_a=30e-6)
    two = params(icp_a=60e-6)
    g1 = s.loop_gain(one, 4, 3, 0.85, 100e6)
    g2 = s.loop_gain(two, 4, 3, 0.85, 100e6)
    assert g2 == pytest.approx(2 * g1, rel=1e-9)
    bw1, _ = s.bandwidth_peaking(g1, one.tau_s, 100e6)
    bw2, _ = s.bandwidth_peaking(g2, two.tau_s, 100e6)
    assert bw2 > 1.8 * bw1


# --- ripple pole

def test_ripple_pole_time_constant():
    print("ripple pole: R with C1 and C2 in series")
    p = params(r_ohm=30e3)
    assert p.tau_s == pytest.approx(30e3 * 0.85e-12 * 0.15e-12 / 1e-12, rel=1e-12)
    assert 1 / (2 * math.pi * p.tau_s) == pytest.approx(41.6e6, rel=2e-3)


def test_ripple_pole_filter_response():
    print("ripple pole: VC after a charge on C1")
    p = params(r_ohm=30e3)
    loop = s.SampledLoop(p, fref_hz=100e6, vc_v=0.85)
    q = 10e-15
    loop.vcp += q / p.c1_f
    loop._advance(p.tau_s, 4, False, 1, False, [])
    assert loop.vc - 0.85 == pytest.approx(q / 1e-12 * (1 - math.exp(-1)), rel=1e-6)
    assert loop.vcp - 0.85 == pytest.approx(q / 1e-12 + (q / 0.85e-12 - q / 1e-12)
                                            * math.exp(-1), rel=1e-6)


def test_ripple_pole_first_correction():
    print("ripple pole: the first correction is G (1 - (tau/T)(1 - a))")
    p = params(r_ohm=30e3)
    loop, vc = locked_loop(p)
    gain = s.loop_gain(p, 4, 3, vc, 100e6)
    step = 20 * PS
    loop.step_phase(step)
    errs = [r.err_s for r in run(loop, 3)]
    a = math.exp(-10e-9 / p.tau_s)
    expect = gain * (1 - p.tau_s / 10e-9 * (1 - a))
    assert errs[1] / step == pytest.approx(expect, rel=0.02)
    assert errs[1] / step < 0.8 * gain


def test_ripple_pole_lowers_margin():
    print("ripple pole: more peaking than the first-order loop at high G")
    _, flat = s.bandwidth_peaking(0.8, 1e-15, 100e6)
    _, peaked = s.bandwidth_peaking(0.8, 8e-9, 100e6)
    assert peaked > flat + 0.5


# --- window rules

def test_late_ref_pumps_down_and_injects():
    print("window: REF late, DN, injected at REF")
    p = params()
    loop, _ = locked_loop(p)
    loop.step_phase(500 * PS)
    first, second = run(loop, 2)
    assert first.err_s == pytest.approx(-500 * PS, abs=1 * PS)
    assert first.early == 0 and first.wide_toggled and not first.slip_toggled
    assert second.err_s > 0 and second.err_s < 500 * PS


def test_early_ref_inside_window_is_injected():
    print("window: REF early by less than the lead, UP, injected")
    p = params()
    loop, _ = locked_loop(p)
    loop.step_phase(-200 * PS)
    first, second = run(loop, 2)
    assert first.err_s == pytest.approx(200 * PS, abs=1 * PS)
    assert first.early == 1 and not first.slip_toggled
    assert second.err_s is not None and second.err_s < 0


def test_early_ref_outside_window_slips():
    print("window: REF early by more than the lead, stall, realign, SLIP")
    p = params()
    loop, _ = locked_loop(p)
    loop.step_phase(-2.5e-9)
    first, second, third = run(loop, 3)
    assert first.slip_toggled and first.early == 1 and first.err_s > p.window_lead_s
    assert second.err_s is None and not second.slip_toggled
    # The slip's UP (about the lead times Icp) leaves the ring a little fast
    assert third.err_s is not None and -p.window_lead_s < third.err_s < 0


def test_stall_times_out():
    print("window: REF stopped, the ring stalls, then runs free after the time-out")
    p = params()
    loop, _ = locked_loop(p)
    edges = loop.idle(60e-9, band=4, hold=False, inj=True)
    assert edges, "no CKD edge after the time-out"
    gaps = np.diff([0.0] + edges)
    assert max(gaps) > p.timeout_s
    assert loop.timed_out


def test_free_run_counts():
    print("INJ low: one CKD edge every eight ring cycles")
    p = params()
    loop = s.SampledLoop(p, fref_hz=100e6, vc_v=0.85)
    n = sum(len(loop.period(band=0, hold=True, inj=False).ckd_times_s) for _ in range(64))
    assert n == pytest.approx(64 * p.ring_f(0, 0.85) / 800e6, abs=1)


# --- calibration

def test_icp_choice_both_orders():
    print("ICP choice: a steep band gets a small ICP")
    thresh = [13, 11, 10, 9, 8, 7, 7]
    assert s.icp_choice(20, thresh) == 0
    assert s.icp_choice(3, thresh) == 7
    assert s.icp_choice(9, thresh) == 3
    assert s.icp_choice(10, thresh) < s.icp_choice(8, thresh)


def test_thresholds_follow_pump_current():
    print("ICP thresholds scale with 1 / Icp")
    small = s.icp_thresholds(params(icp_a=60e-6))
    large = s.icp_thresholds(params(icp_a=120e-6))
    assert small == sorted(small, reverse=True)
    assert all(a > b for a, b in zip(small, large))


def test_calibrate_contains_target():
    print("band search: the band contains the target between the hold levels")
    p = params()
    cal = s.calibrate(p, 100e6)
    assert cal["counts"][0] <= 64 <= cal["counts"][2]
    assert p.ring_f(cal["band"], 0.85) >= 800e6 - 800e6 / 64


def test_lock_index_picks_last_miss():
    print("lock: first period after the last miss")
    errs = [1e-9, None, 10 * PS] + [20 * PS] * 150
    assert s.lock_index(errs) == 2
    errs = [10 * PS] * 150 + [1e-9]
    assert s.lock_index(errs) is None


# --- gain fit and the transistor comparison

@pytest.mark.parametrize("sign", (1, -1))
def test_fit_gain_known(sign):
    print("gain fit from the errors after the first")
    step = sign * 2.5e-9
    g = 0.22
    errs = [-step] + [step * g * (1 - g) ** k for k in range(39)]
    assert s.fit_gain(errs, step, settled_s=0.0) == pytest.approx(g, abs=0.002)


def test_fit_gain_ignores_first():
    print("gain fit: the first error carries no gain")
    step = 2.5e-9
    a = [-step] + [step * 0.2 * 0.8 ** k for k in range(39)]
    b = [-0.5 * step] + a[1:]
    assert s.fit_gain(a, step, 0.0) == pytest.approx(s.fit_gain(b, step, 0.0), abs=1e-9)


def test_fit_gain_rejects_bad_input():
    print("gain fit: short or garbled input fails")
    with pytest.raises(ValueError):
        s.fit_gain([1e-9, 2e-10], 1e-9)
    with pytest.raises(ValueError):
        s.fit_gain([1e-9, float("nan"), 1e-10, 1e-11], 1e-9)
    with pytest.raises(ValueError):
        s.fit_gain([1e-9] * 10, 0.0)


def test_model_error_pct_both_orders():
    print("model against transistors: largest gap as a share of the step")
    m = [-2.5e-9, 0.5e-9, 0.4e-9]
    x = [-2.5e-9, 0.25e-9, 0.4e-9]
    assert s.model_error_pct(m, x, 2.5e-9) == pytest.approx(10.0)
    assert s.model_error_pct(x, m, 2.5e-9) == pytest.approx(10.0)
    with pytest.raises(ValueError):
        s.model_error_pct(m, x[:2], 2.5e-9)


def test_step_response_from_lock():
    print("step response: 40 periods, first equals the step")
    p = params()
    vc = float(np.interp(800e6, p.ring_hz[4], p.ring_vc_v))
    errs = s.step_response(p, 4, 3, 0, vc, 100e6, 100 * PS)
    assert len(errs) == 40
    assert errs[0] == pytest.approx(-100 * PS, abs=1 * PS)
    g = s.fit_gain(errs, 100 * PS)
    assert g == pytest.approx(s.loop_gain(p, 4, 3, vc, 100e6), rel=0.05)


# --- parameter files

def write(tmp_path, data, name="p.json"):
    path = tmp_path / name
    path.write_text(json.dumps(data) if not isinstance(data, str) else data)
    return path


@pytest.mark.parametrize("damage", [
    lambda d: d.pop("ring_hz"),
    lambda d: d.update(ring_hz=d["ring_hz"][:15]),
    lambda d: d.update(pump_gain_up="fast"),
    lambda d: d.update(c1_f=-1e-12),
    lambda d: d.update(r_ohm=float("nan")),
    lambda d: d["ring_hz"][3].reverse(),
    lambda d: d.update(icp_thresh=[7, 7, 8, 9, 10, 11, 13]),
    lambda d: d.update(icp_thresh=[13, 11, 10]),
    lambda d: d.update(hold_v=[1.05, 0.85, 0.65]),
    lambda d: d.pop("generated_by"),
])
def test_garbled_parameters_fail(tmp_path, damage):
    print("parameter file: each kind of damage fails")
    data = base_dict()
    damage(data)
    with pytest.raises(ValueError):
        s.LoopParams.from_json(write(tmp_path, data))


def test_unreadable_parameter_files_fail(tmp_path):
    print("parameter file: missing or not JSON fails")
    with pytest.raises(ValueError):
        s.LoopParams.from_json(tmp_path / "absent.json")
    with pytest.raises(ValueError):
        s.LoopParams.from_json(write(tmp_path, '{"corner": "tt", '))


def test_bad_controls_fail():
    print("controls outside their ranges fail")
    loop = s.SampledLoop(params())
    for kw in ({"band": 16}, {"icp": 8}, {"trim": 16}, {"trim": -17}, {"band": 2.0}):
        with pytest.raises(ValueError):
            loop.period(**kw)


@pytest.mark.parametrize("corner", ("tt", "ss", "ff", "outside"))
def test_committed_parameter_files_load(corner):
    print(f"committed parameter file model_{corner}.json loads")
    p = s.LoopParams.from_json(os.path.join(CASES, f"model_{corner}.json"))
    assert "benches/model.py" in p.generated_by


def test_outside_file_fails_calibration():
    print("model_outside.json: no band contains a reference from 80 to 100 MHz")
    p = s.LoopParams.from_json(os.path.join(CASES, "model_outside.json"))
    for fref in (80e6, 90e6, 100e6):
        with pytest.raises(s.CalibrationError):
            s.calibrate(p, fref)


# --- measurement helpers of the characterisation

from model import characterise as ch  # noqa: E402


def test_flip_point_known_answer():
    print("flip point: mid-way between the last 0 and the first 1, in either order")
    offsets = [-6 * PS, -3 * PS, -1 * PS, 1 * PS, 3 * PS, 6 * PS]
    flags = [0, 0, 0, 0, 1, 1]
    assert ch.flip_point(offsets, flags) == pytest.approx(2 * PS)
    assert ch.flip_point(offsets[::-1], flags[::-1]) == pytest.approx(2 * PS)


@pytest.mark.parametrize("flags", [[0, 0, 0, 0, 0, 0], [1, 1, 1, 1, 1, 1], [0, 1, 0, 1, 1, 1],
                                   [1, 1, 1, 0, 0, 0], [0, 0, 2, 1, 1, 1]])
def test_flip_point_bad_flags_fail(flags):
    print(f"flip point: flags {flags} fail")
    with pytest.raises(ValueError):
        ch.flip_point([-6, -3, -1, 1, 3, 6], flags)


def test_band_table_known_answer():
    print("band table: a period linear in the band bits is rebuilt exactly")
    period = [1.0e-9 + 0.05e-9 * b + 0.001e-9 * (b >> 3) for b in range(16)]
    basis = [1 / period[b] for b in ch.BASIS_BANDS]
    table = ch.band_table(basis)
    assert table == pytest.approx([1 / t for t in period], rel=1e-9)
    assert table[15] < table[8] < table[7] < table[0]


def test_band_table_swapped_bits_fail():
    print("band table: a band bit that speeds the ring up fails")
    basis = [1.0e9, 0.95e9, 1.02e9, 0.85e9, 0.75e9]
    with pytest.raises(RuntimeError):
        ch.band_table(basis)


def test_charge_figures_known_answer():
    print("charge figures: slopes per side and the lost REF's clip")
    i_up, i_dn = 60e-6, 50e-6
    pump = {"pump_vc_v": [0.5, 0.85, 1.2], "trim_a_per_code": 0.4e-6,
            "pump_up_a": [[i_up] * 3] * 8, "pump_dn_a": [[i_dn] * 3] * 8}
    q0 = -1.5e-15
    charge = {"offsets_s": [-15 * PS, 0.0, 15 * PS],
              "charges_c": [q0 - 0.8 * i_dn * 15 * PS, q0, q0 + 0.9 * i_up * 15 * PS],
              "dn_lost_s": 1.7e-9, "dn_near_s": 0.5e-9, "up_on_s": 450 * PS,
              "dn_on_s": 460 * PS}
    window = {"window_lead_s": 250 * PS}
    out = ch._charge_figures(window, charge, pump)
    assert out["pump_gain_up"] == pytest.approx(0.9)
    assert out["pump_gain_dn"] == pytest.approx(0.8)
    assert out["window_close_s"] == pytest.approx(1.2e-9)
    assert out["trim_c_per_code"] == pytest.approx(0.4e-6 * 450 * PS)
    swapped = dict(charge, charges_c=charge["charges_c"][::-1])
    with pytest.raises(RuntimeError):
        ch._charge_figures(window, swapped, pump)


def test_inject_offset_moves_lock_error():
    print("injection offset: FB after an injection comes that much later")
    data = base_dict()
    data["inject_offset_s"] = 30 * PS
    p = s.LoopParams.from_dict(data)
    q = params()
    vc = float(np.interp(800e6, q.ring_hz[4], q.ring_vc_v))
    errs = []
    for model in (q, p):
        loop, _ = locked_loop(model)
        errs.append(run(loop, 1)[0].err_s)
    assert errs[0] == pytest.approx(0.0, abs=0.5 * PS)
    assert errs[1] - errs[0] == pytest.approx(30 * PS, abs=0.5 * PS)


def test_stretch_table_known_answer():
    print("stretch table: band capacitors' share of the period scaled by one factor")
    middle_period = [1.0e-9 + 0.05e-9 * b for b in range(16)]
    low_period = [1.1e-9 + 1.2 * 0.05e-9 * b for b in range(16)]
    table = ch.stretch_table([1 / t for t in middle_period], 1 / low_period[0],
                             1 / low_period[15])
    assert table == pytest.approx([1 / t for t in low_period], rel=1e-9)
    with pytest.raises(RuntimeError):
        ch.stretch_table([1 / t for t in middle_period], 1 / low_period[15],
                         1 / low_period[0])


def test_charge_table_interpolated():
    print("charge table: measured copies interpolated, end segments carried on")
    data = base_dict()
    i3 = data["pump_up_a"][3][1]
    offsets = [-40 * PS, -10 * PS, 0.0, 10 * PS, 20 * PS]
    # Slopes of 0.8, 1.2, 0.5 and 0.7 of the pump current, -12 ps of it at zero
    charges = [i3 * PS * x for x in (-48.0, -24.0, -12.0, -7.0, 0.0)]
    data.update(pump_offsets_s=offsets, pump_charges_c=charges, pump_q0_c=charges[2])
    p = s.LoopParams.from_dict(data)
    for x, q in zip(offsets, charges):
        assert p.charge(x, 0.85, 3, 0) == pytest.approx(q, abs=1e-22)
    assert p.charge(-100 * PS, 0.85, 3, 0) == pytest.approx(
        charges[0] - 0.8 * i3 * 60 * PS, abs=1e-22)
    assert p.charge(50 * PS, 0.85, 3, 0) == pytest.approx(
        charges[-1] + 0.7 * i3 * 30 * PS, abs=1e-22)
    assert p.charge_slope(0.0, 0.85, 3) == pytest.approx(0.85 * i3)
    assert p.charge_slope(10 * PS, 0.85, 3) == pytest.approx(0.6 * i3)
    assert p.charge_slope(-30 * PS, 0.85, 3) == pytest.approx(0.8 * i3)
    assert p.to_dict()["pump_offsets_s"] == pytest.approx(offsets)


def test_charge_table_of_three_copies_is_two_slopes():
    print("charge table: copies at -15, 0 and +15 ps give the two-slope model")
    data = base_dict()
    i3 = data["pump_up_a"][3][1]
    q = [-1.0e-15 - 1.1 * i3 * 15 * PS, -1.0e-15, -1.0e-15 + 0.6 * i3 * 15 * PS]
    data.update(pump_q0_c=q[1], pump_gain_up=0.6, pump_gain_dn=1.1)
    slopes = s.LoopParams.from_dict(data)
    table = s.LoopParams.from_dict(dict(data, pump_offsets_s=[-15 * PS, 0.0, 15 * PS],
                                        pump_charges_c=q))
    for err in (-300, -40, -15, -3, 0, 4, 15, 90):
        for icp in (0, 3, 7):
            assert table.charge(err * PS, 0.7, icp, 5) == pytest.approx(
                slopes.charge(err * PS, 0.7, icp, 5), abs=1e-22)


def test_charge_table_without_zero_fails():
    print("charge table: offsets without a copy at zero are refused")
    data = base_dict()
    data.update(pump_offsets_s=[-15 * PS, 5 * PS, 15 * PS], pump_charges_c=[-1e-15, 0.0, 1e-15])
    with pytest.raises(ValueError):
        s.LoopParams.from_dict(data)


# --- the logic's ICP table, as the model reads it from the RTL

def test_logic_icp_table_reads_the_rtl_highest_first():
    from model import characterise
    assert characterise.logic_icp_thresholds() == [47, 35, 26, 19, 14, 11, 8]


def test_logic_icp_table_keeps_the_byte_order(tmp_path):
    from model import characterise
    rtl = tmp_path / "top.sv"
    rtl.write_text("parameter logic [55:0] IcpThresh = {8'd1, 8'd2, 8'd3, 8'd5, 8'd8, 8'd13, 8'd21}\n")
    assert characterise.logic_icp_thresholds(rtl) == [21, 13, 8, 5, 3, 2, 1]


@pytest.mark.parametrize("text", [
    "",
    "parameter logic [55:0] IcpThresh = {8'd8, 8'd11, 8'd14}\n",
    "parameter logic [55:0] IcpThresh = {8'd47, 8'd35, 8'd26, 8'd19, 8'd14, 8'd11, 8'd8}\n",
    "parameter logic [55:0] IcpThresh = {8'd8, 8'd11, 8'hE, 8'd19, 8'd26, 8'd35, 8'd47}\n",
])
def test_logic_icp_table_fails_on_garbled_rtl(tmp_path, text):
    from model import characterise
    rtl = tmp_path / "top.sv"
    rtl.write_text(text)
    with pytest.raises(RuntimeError):
        characterise.logic_icp_thresholds(rtl)


def test_hold_cover_joins_bands():
    from model import characterise
    joined = [[600e6, 650e6, 700e6], [690e6, 740e6, 790e6], [780e6, 800e6, 850e6]]
    assert characterise.hold_cover(joined) == 1
    gap = [[600e6, 650e6, 700e6], [710e6, 740e6, 790e6], [780e6, 800e6, 850e6]]
    assert characterise.hold_cover(gap) == 0
    high_low_level = [[650e6, 700e6, 900e6]]
    assert characterise.hold_cover(high_low_level) == 0
    short = [[600e6, 700e6, 790e6]]
    assert characterise.hold_cover(short) == 0
    five_levels = [[600e6, 640e6, 680e6, 720e6, 760e6], [750e6, 770e6, 790e6, 805e6, 820e6]]
    assert characterise.hold_cover(five_levels) == 1
