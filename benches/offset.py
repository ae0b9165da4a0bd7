"""REF offset sweep over +-T/2, run by the inject bench"""

import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import injring as ir  # noqa: E402
from model import measure, sweeps  # noqa: E402

TAG = "offset"
T0_S = 12e-9
# Offsets as (fraction, of what): the reference period Tref or the ring period Tring
REDUCED = [(-0.4, "ref"), (-0.2, "ref"), (-0.3, "ring"), (-0.1, "ring"), (0.1, "ring"),
           (0.3, "ring"), (0.2, "ref"), (0.4, "ref")]
FULL = ([(k / 20, "ref") for k in range(-9, 10) if k]
        + [(k / 20, "ring") for k in range(-10, 11) if k])
# Early REF within this share of the ring period lies inside the window at every corner
# (a / T from 0.216 at ss, div bench), so it must be compared and give UP.
EARLY_INSIDE = 0.2
DEAD_S = 20e-12


def run_setting(label, band, vc, fref, offsets):
    tref = 1.0 / fref
    tring = tref / 8
    deltas = [f * (tref if unit == "ref" else tring) for f, unit in offsets]

    # Build REF: three normal edges, then each offset edge followed by a normal one
    rises = [T0_S + k * tref for k in range(3)]
    tests = []
    for d in deltas:
        rises.append(rises[-1] + tref + d)
        tests.append((len(rises) - 1, d))
        rises.append(rises[-1] + tref)
    t_stop = rises[-1] + 0.6 * tref
    t_a0 = T0_S - 4e-9
    t_al = T0_S + 2e-9
    sources = "\n".join([
        f"VVC vc 0 {vc:.4f}", ir.band_source(band),
        ir.step_source("VINJ", "inj", [(t_a0 + 2e-9, 1)]),
        ir.step_source("VAL", "align", [(t_a0, 1), (t_al, 0)]),
        ir.ref_source(rises, tref, t_stop)])
    name = f"sweep{label}"
    probes = ["v(xdl.m)", "v(xdl.rp)", "v(xdl.d4n)", "v(sel)", "v(up)", "v(dn)", "v(xdv.to)"]
    names = ["m", "rp", "d4n", "sel", "up", "dn", "to"]
    ir.log(TAG, f"{label} MHz setting: {len(deltas)} offsets, {t_stop * 1e9:.0f} ns")
    ir.ngspice(TAG, name, ir.deck(f"{name} offset sweep", sources, t_stop, probes))
    w = measure.read_wrdata(str(ir.WORK / f"{name}.dat"), names, single_scale=True)
    t = w["t"]
    half = ir.VDD / 2

    # Edges after alignment
    t_start = rises[2] - 0.5 * tref
    m_rise = measure.crossings(t, w["m"], half)
    ref_rise = measure.crossings(t, w["rp"], half)
    fb_rise = measure.crossings(t, w["d4n"], half)
    sel_rise = measure.crossings(t, w["sel"], half)
    sel_rise = sel_rise[sel_rise > t_start]
    if sel_rise.size < len(deltas):
        raise RuntimeError(f"{name}: {sel_rise.size} SEL rises for {len(rises)} REF edges")
    counts = sweeps.counts_between(m_rise, sel_rise)
    bad_windows = int((counts != 8).sum())
    keep = t > t_start
    runt = sweeps.runts(t[keep], w["m"][keep], ir.VDD, tring / 4)
    timeouts = measure.crossings(t, w["to"], half).size

    # Zero offset: REF minus the nearest natural edge at the normal edges of the sweep. The
    # ring after an injection does not run eight free periods, so this is not zero.
    zero = []
    for k, _ in tests:
        r = ref_rise[abs(ref_rise - rises[k + 1]) < 1e-9]
        if r.size:
            near = fb_rise[abs(fb_rise - r[0]) < tring / 2]
            if near.size:
                zero.append(r[0] - near[0])
    if len(zero) < len(tests) // 2:
        steps = np.diff(m_rise[m_rise > t_start])
        steps = steps[steps < 1.5 * tring]
        rate = f"{1e-6 / np.median(steps):.0f} MHz" if steps.size else "no steady rate"
        raise RuntimeError(f"{name}: natural edge within Tring/2 of REF at {len(zero)} of "
                           f"{len(tests)} normal REF edges; the ring ran at {rate} against "
                           f"{8e-6 * fref:.0f} MHz (band {band}, VC {vc:.4f} V)")
    off0 = sorted(zero)[len(zero) // 2]

    # PFD pulses per reference period
    up = sweeps.pulses(t, w["up"], half)
    dn = sweeps.pulses(t, w["dn"], half)
    extra = 0
    late_dn = 0.0
    for k in range(3, len(rises)):
        n_up, n_dn, _, dn_w = sweeps.pfd_period(up, dn, rises[k] - 0.5 * tref,
                                                rises[k] + 0.5 * tref)
        extra += max(0, n_up - 1) + max(0, n_dn - 1)
        if n_dn == 1:
            late_dn = max(late_dn, dn_w)
    wrong = 0
    rows = []
    for k, d in tests:
        off = d + off0
        n_up, n_dn, up_w, dn_w = sweeps.pfd_period(up, dn, rises[k] - 0.5 * tref,
                                                   rises[k] + 0.5 * tref)
        judged = off > 0 or -off < EARLY_INSIDE * tring
        ok = sweeps.sign_ok(off, up_w, dn_w, DEAD_S) if judged else True
        if judged and n_up == 0 and n_dn == 0 and abs(off) > DEAD_S:
            ok = False
        wrong += 0 if ok else 1
        rows.append((off, n_up, n_dn, up_w, dn_w, ok))
        ir.log(TAG, f"{label} MHz: offset {off * 1e12:8.1f} ps  UP {n_up} x {up_w * 1e12:7.1f} ps"
               f"  DN {n_dn} x {dn_w * 1e12:7.1f} ps  {'ok' if ok else 'WRONG'}")
    ir.log(TAG, f"{label} MHz: zero offset {off0 * 1e12:.1f} ps, windows {counts.tolist()}, "
           f"runts {runt}, time-outs {timeouts}")
    return {"bad_windows": bad_windows, "runts": runt, "timeouts": timeouts, "extra": extra,
            "wrong": wrong, "late_dn": late_dn, "off0": off0}
