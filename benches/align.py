"""ALIGN release from set counter states, run by the inject bench"""

import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import injring as ir  # noqa: E402
from model import measure, sweeps  # noqa: E402

TAG = "align"
T0_S = 12e-9
T_ALIGN_S = 0.3e-9
PERIODS_AFTER = 3
# States as (Q0 Q1 Q2 Q3); 0001 is the pre-injection state that ALIGN loads
REDUCED_STATES = {"640": ["0101"], "800": ["1000"]}
REDUCED_PHASES = [0.15, 0.5, 0.85]
FULL_STATES = [format(s, "04b") for s in range(16)]
FULL_PHASES = [k / 8 + 1 / 16 for k in range(8)]


def state_ic(state):
    """.ic on the counter flops' outputs and slave latches (the supply is on from t = 0)."""
    v = {"1": ir.VDD, "0": 0.0}
    q0, q1, q2, q3 = (v[c] for c in state)
    nq = {x: ir.VDD - x for x in (q0, q1, q2, q3)}
    pairs = []
    for flop, q in (("xf0", q0), ("xf1", q1)):
        pairs += [(f"xdv.q{flop[-1]}", q), (f"xdv.{flop}.a_1108_47", q),
                  (f"xdv.{flop}.a_1283_21", nq[q])]
    pairs += [("xdv.q2", q2), ("xdv.q2b", nq[q2]), ("xdv.xf2.a_1108_47", q2),
              ("xdv.xf2.a_1283_21", nq[q2]), ("xdv.xf2.a_1847_47", q2)]
    pairs += [("xdv.q3", q3), ("xdv.q3b", nq[q3]), ("xdv.xf3.a_1429_21", q3),
              ("xdv.xf3.a_1255_47", nq[q3]), ("xdv.xf3.a_2136_47", nq[q3])]
    # Start ALIGN's flops released and their set line high, else the counter is loaded at once
    pairs += [("xdv.alignb", ir.VDD), ("xdv.alb", ir.VDD)]
    for flop, q in (("xfa1", "a1q"), ("xfa2", "al")):
        pairs += [(f"xdv.{q}", 0.0), (f"xdv.{flop}.a_1032_413", 0.0),
                  (f"xdv.{flop}.a_1182_261", ir.VDD), (f"xdv.{flop}.a_1602_47", ir.VDD)]
    return ".ic " + " ".join(f"v({n})={x:g}" for n, x in pairs)


def schedule(tref, phases):
    """ALIGN rise and fall times, and the span each release is judged over."""
    cycles = []
    edge = 0
    t_rise = T_ALIGN_S
    for phase in phases:
        # release in the second reference period after ALIGN's rise
        first = edge if T0_S + edge * tref > t_rise else edge + 1
        t_fall = T0_S + (first + 1 + phase) * tref
        last = first + 2 + 2 + PERIODS_AFTER
        t_end = T0_S + last * tref + 0.3 * tref
        cycles.append((t_rise, t_fall, t_end))
        edge = last
        t_rise = t_end
    return cycles


def judge(w, cycles, tref, rises):
    t = w["t"]
    half = ir.VDD / 2
    tring = tref / 8
    m_rise = measure.crossings(t, w["m"], half)
    sel_rise = measure.crossings(t, w["sel"], half)
    al_fall = measure.crossings(t, w["al"], half, rising=False)
    to_rise = measure.crossings(t, w["to"], half)
    rises = np.asarray(rises)
    results = []
    for t_rise, t_fall, t_end in cycles:
        why = []
        released = al_fall[(al_fall > t_fall) & (al_fall < t_end)]
        if released.size != 1:
            why.append(f"AL fell {released.size} times")
            results.append((t_fall, float("nan"), why))
            continue
        t_al = released[0]
        if t_al - t_fall > 2 * tref:
            why.append(f"AL fell {(t_al - t_fall) * 1e9:.1f} ns after ALIGN")

        # every reference period from the first edge after AL's release
        edges = rises[(rises > t_al) & (rises < t_end - 0.3 * tref)]
        if edges.size < PERIODS_AFTER:
            why.append(f"{edges.size} REF edges judged")
        else:
            cnt = sweeps.counts_between(m_rise, edges - tring / 2)
            if np.any(cnt != 8):
                why.append(f"counts {cnt.tolist()}")
            for e in edges:
                n = np.count_nonzero((sel_rise > e - tref / 2) & (sel_rise <= e + tref / 2))
                if n != 1:
                    why.append(f"{n} SEL rises at REF {e * 1e9:.1f} ns")
        keep = (t > t_al) & (t < t_end)
        runt = sweeps.runts(t[keep], w["m"][keep], ir.VDD, tring / 4)
        if runt:
            why.append(f"{runt} runts")
        fired = to_rise[(to_rise > t_rise) & (to_rise < t_end)]
        if fired.size:
            why.append("time-out fired")
        results.append((t_fall, t_al - t_fall, why))
    return results


def run(label, band, vc, fref, state, phases):
    tref = 1.0 / fref
    cycles = schedule(tref, phases)
    t_stop = cycles[-1][2]
    rises = [T0_S + k * tref for k in range(int((t_stop - T0_S) / tref) + 1)]
    align = [(c[0], 1) for c in cycles]
    align = sorted(align + [(c[1], 0) for c in cycles])
    sources = "\n".join([
        f"VVC vc 0 {vc:.4f}", ir.band_source(band),
        ir.step_source("VINJ", "inj", [(T_ALIGN_S + 2e-9, 1)]),
        ir.step_source("VAL", "align", align),
        ir.ref_source(rises, tref, t_stop)])
    name = f"al{label}_{state}"
    probes = ["v(xdl.m)", "v(sel)", "v(xdv.al)", "v(xdv.to)"]
    ir.log(TAG, f"{label} MHz, state {state}: {len(phases)} releases, {t_stop * 1e9:.0f} ns")
    ir.ngspice(TAG, name, ir.deck(f"{name} align", sources, t_stop, probes,
                                  ics=state_ic(state), maxstep=ir.scenario_step(fref)))
    w = measure.read_wrdata(str(ir.WORK / f"{name}.dat"), ["m", "sel", "al", "to"],
                            single_scale=True)
    results = judge(w, cycles, tref, rises)
    for (t_fall, lag, why), phase in zip(results, phases):
        ir.log(TAG, f"{label} MHz, state {state}, release at {phase:.3f} Tref: AL after "
               f"{lag * 1e9:.2f} ns, {'; '.join(why) if why else 'ok'}")
    return results
