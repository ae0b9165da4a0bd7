"""Block characterisation for the loop model."""

import math
import os
import re
import subprocess
import sys
import threading
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from model import measure

N_MULT = 8
HOLD_CODES = ("00", "01", "10")
ICP_NOMINAL = 3
TRIM_STEP = 8
# REF leads of the charge deck's copies. At ff the charge's slope is 1.2 Idn from 30 ps to 5 ps
# of REF lag, 0.8 Idn beyond 40 ps and 0.45 Iup from 5 to 20 ps of lead (scratch scan of 18
# copies, ff), so copies 15 ps either side of zero read 1.12 Idn for the whole DN side.
# The model interpolates these copies, which cover a 100 ps step from lock.
CHARGE_OFFSETS_S = tuple(x * 1e-12 for x in (-120, -80, -40, -20, -10, 0, 10, 20, 40))
CHARGE_DECKS = 2
RING_DECKS = 2
# REF comes this much after the ring's natural edge in the window deck, so that the ring waits
# and the window closes as it does near lock
LATE_PROBE_S = 120e-12

# Every transient deck here names the KLU solver (.options klu), as the pfd and deadzone
# benches do; ngspice 45 otherwise takes Sparse 1.3. Here it gained little: the model bench at
# tt took 969 s against 989 s, its figures within 0.05 % (runs k/model_tt and W/model_tt).
SPICEINIT = """set num_threads=1
set ng_nomodcheck
set norefvalue
set numdgt=10
set ngbehavior=hsa
"""


def log(message):
    print(f"characterise: {message}".replace("=", ":"), file=sys.stderr, flush=True)


class DesignFailure(RuntimeError):
    """A block measured as not doing its job: the simulation ran, the design failed."""


class Corner:
    """Header, cells, supply and work folder of one signoff run."""

    def __init__(self, header, netlist, vdd_v, work, name="tt"):
        self.header = Path(header).resolve()
        self.netlist = Path(netlist).resolve()
        self.vdd = float(vdd_v)
        self.work = Path(work).resolve()
        self.name = name
        for path in (self.header, self.netlist):
            if not path.is_file():
                raise RuntimeError(f"{path}: no such file")
        self.work.mkdir(parents=True, exist_ok=True)
        self.wall = {}

    @classmethod
    def from_env(cls):
        def need(key):
            value = os.environ.get(key)
            if not value:
                raise RuntimeError(f"${key} is not set (run through signoff)")
            return value
        return cls(need("SIGNOFF_HEADER"), need("SIGNOFF_NETLIST"), need("SIGNOFF_VDD"),
                   need("SIGNOFF_DIR"), os.environ.get("SIGNOFF_CORNER", "?"))

    def preamble(self, title):
        return f"* {title}\n.include {self.header}\n.include {self.netlist}\n" + block_includes()

    def run(self, name, deck):
        """Run one deck in batch and return its log; any error line fails it."""
        write_whole(self.work / ".spiceinit", SPICEINIT)
        (self.work / f"{name}.sp").write_text(deck)
        out = self.work / f"{name}.log"
        start = time.time()
        result = subprocess.run(["ngspice", "-b", "-o", str(out), f"{name}.sp"], cwd=self.work,
                                stdout=subprocess.DEVNULL, stderr=subprocess.STDOUT)
        text = out.read_text(errors="replace") if out.exists() else ""
        self.wall[name] = time.time() - start
        log(f"{name}: ngspice exit {result.returncode} after {self.wall[name]:.0f} s")
        bad = [line for line in text.splitlines()
               if line.lower().startswith(("error", "fatal"))
               or "timestep too small" in line.lower()]
        if result.returncode != 0 or bad:
            raise RuntimeError(f"{name}: ngspice failed ({result.returncode}): "
                               + "; ".join(bad[:3]) + f" (see {out})")
        return text


# The blocks built of the kit's standard cells. They are not listed cells of the sign-off
# configuration, so that their kit cells come in as laid out; every deck includes them.
BLOCKS = ("pfd", "dline", "div8")


def block_includes():
    cells = Path(__file__).resolve().parents[1] / "cells"
    return "".join(f".include {cells / name}.spice\n" for name in BLOCKS)


def write_whole(path, text):
    """Write text to path under another name and move it into place: decks run side by side
    (side_by_side), and an ngspice starting must never read its .spiceinit half written."""
    path = Path(path)
    tmp = path.with_name(f"{path.name}.{os.getpid()}.{threading.get_ident()}")
    tmp.write_text(text)
    os.replace(tmp, path)


def side_by_side(*calls):
    """Run the (function, args...) calls in threads (each runs its own ngspice deck) and
    return their results in order; the first error is raised once all have ended. Decks that
    need nothing of each other run so, which shortens the bench, not its work."""
    with ThreadPoolExecutor(len(calls)) as pool:
        futures = [pool.submit(c[0], *c[1:]) for c in calls]
    return [f.result() for f in futures]


def _interleaved(items, n):
    """items dealt into at most n non-empty groups, every n-th item in turn, for decks that
    run side by side."""
    return [g for g in (items[j::n] for j in range(n)) if g]


def _bits(code, width):
    return [(code >> k) & 1 for k in reversed(range(width))]


def _echo_values(text, tag):
    """Numbers of the log lines that begin with tag, in order."""
    rows = []
    for line in text.splitlines():
        if line.startswith(tag + " "):
            try:
                rows.append([float(x) for x in line.split()[1:]])
            except ValueError:
                raise RuntimeError(f"unreadable line '{line}'") from None
    if not rows:
        raise RuntimeError(f"no '{tag}' line in the log")
    return rows


# --- loop filter values from the netlist

def filter_values(corner):
    """C1, C2 and R of the lf cell from small-signal runs of the cell alone at this corner.

    The kit's MIM capacitor and high-po resistor carry their corner and perimeter terms in the
    model, so the drawn sizes would miss both. VCP driven with VC open gives C1 + C2; VC driven
    with VCP held gives 1/R + jw C2."""
    deck = corner.preamble("loop filter values") + """Xa vpa vca 0 lf
Vpa vpa 0 DC 0.85 AC 1
Xb vpb vcb 0 lf
Vpb vpb 0 DC 0.85
Vcb vcb 0 DC 0.85 AC 1
.control
ac lin 1 1meg 1meg
let ya = -i(vpa)
let ca = imag(ya) / (2 * pi * 1e6)
let yb = -i(vcb)
let gb = real(yb)
let cb = imag(yb) / (2 * pi * 1e6)
echo "lf $&ca $&gb $&cb"
.endc
.end
"""
    text = corner.run("filter", deck)
    c_total, g_vc, c2 = _echo_values(text, "lf")[0]
    if not (c_total > 0 and g_vc > 0 and 0 < c2 < c_total):
        raise DesignFailure(f"filter: C1 + C2 {c_total} F, 1/R {g_vc} S, C2 {c2} F make no filter")
    return {"c1_f": c_total - c2, "c2_f": c2, "r_ohm": 1.0 / g_vc}


# --- hold levels and pump currents from operating points

PUMP_CODES = tuple(range(8))
PUMP_OP_VC_V = (0.5, 0.85, 1.2)
IREF_A = 20e-6


def _pump_line(k, icp, side, trim, vdd, iref, vcp="vsw"):
    up = vdd if side == "up" else 0.0
    dn = vdd if side == "dn" else 0.0
    icp_nodes = " ".join("vdd" if b else "0" for b in _bits(icp, 3))
    trim_nodes = " ".join("vdd" if b else "0" for b in _bits(trim & 31, 5))
    return [
        f"Xp{k} u{k} ub{k} d{k} db{k} o{k} {iref} {trim_nodes} {icp_nodes} 0 vhold vdd 0 cp",
        f"Vu{k} u{k} 0 {up:g}", f"Vub{k} ub{k} 0 {vdd - up:g}",
        f"Vd{k} d{k} 0 {dn:g}", f"Vdb{k} db{k} 0 {vdd - dn:g}",
        f"Va{k} o{k} {vcp} 0",
    ]


def _bias_scale(corner, hold_levels):
    """Hold levels and the corner's IREF over 20 uA, from one operating point of the bias
    blocks: a pump on its own bias block against the same pump on a 20 uA source."""
    vdd = corner.vdd
    lines = [f"Vdd vdd 0 {vdd:g}", "Vsw vsw 0 0.85", "Vvh vhold 0 0.85",
             "Xb vdd 0 vdd irb vbrb vbbb vhob vdd 0 bias", f"Is irs 0 {IREF_A:g}"]
    lines += _pump_line(0, ICP_NOMINAL, "up", 0, vdd, "irb")
    lines += _pump_line(1, ICP_NOMINAL, "up", 0, vdd, "irs")
    shows = "$&i(va0) $&i(va1)"
    if hold_levels:
        for code in HOLD_CODES:
            h1, h0 = (vdd * int(b) for b in code)
            lines += [f"Xh{code} vdd hh{code}1 hh{code}0 vdd hvbr{code} hvbb{code} vh{code} "
                      f"vdd 0 bias", f"Vhh{code}1 hh{code}1 0 {h1:g}",
                      f"Vhh{code}0 hh{code}0 0 {h0:g}"]
        shows += " $&v(vh00) $&v(vh01) $&v(vh10)"
    control = [".control", "op", f'echo "bias {shows}"', ".endc", ".end"]
    text = corner.run("bias", corner.preamble("hold levels and IREF") +
                      "\n".join(lines + control) + "\n")
    values = _echo_values(text, "bias")[0]
    scale = values[0] / values[1]
    if not 0.5 < scale < 2:
        raise DesignFailure(f"bias: the bias block's IREF gives {scale:.3f} of the 20 uA "
                           "currents (bias not started?)")
    if not hold_levels:
        return scale, [0.65 * vdd / 1.8, 0.85 * vdd / 1.8, 1.05 * vdd / 1.8]
    hold = values[2:]
    if not all(0.3 < v < vdd for v in hold) or not hold[0] < hold[1] < hold[2]:
        raise DesignFailure(f"bias: hold levels {hold} V are not three rising levels")
    return scale, hold


def pump_currents(corner, codes=PUMP_CODES, hold_levels=True):
    """Hold levels, and the UP and DN currents of each ICP code over the control range.

    Operating points of one pump alone, with UP or DN steered to a VCP source: every code
    given at 0.85 V, and ICP 3 also at 0.5 and 1.2 V, whose ratios carry the others over the
    control range (the ICP DAC scales the reference side alone). The pump runs on a 20 uA
    IREF source, scaled to the corner's IREF by a separate deck of the bias blocks, because a
    bias block in an operating point costs several times a pump. Codes left out of `codes`
    are interpolated from their neighbours."""
    vdd = corner.vdd
    codes = sorted(set(codes) | {ICP_NOMINAL})
    scale, hold = _bias_scale(corner, hold_levels)
    mid = PUMP_OP_VC_V.index(0.85)

    # Pumps: each code both ways at 0.85 V, ICP 3 over the range, the trim step
    cases = [(icp, side, 0, 0.85) for icp in codes for side in ("up", "dn")]
    cases += [(ICP_NOMINAL, side, 0, vc) for vc in PUMP_OP_VC_V if vc != 0.85
              for side in ("up", "dn")]
    cases += [(ICP_NOMINAL, "up", TRIM_STEP, 0.85), (ICP_NOMINAL, "up", -TRIM_STEP, 0.85)]
    # One pump, its pins on sources, the cases in sequence. The 22 pumps of one operating point
    # held 6 GB (about 0.27 GB an extracted pump) and took 138 s in halves at tt; this deck gave
    # the same currents to six digits in 18 s and 0.5 GB (scratch runs, tt).
    lines = [f"Vdd vdd 0 {vdd:g}", "Vvh vhold 0 0.85", f"Ib ir 0 {IREF_A:g}",
             "Xp u ub d db o ir t4 t3 t2 t1 t0 c2 c1 c0 0 vhold vdd 0 cp",
             "Vu u 0 0", f"Vub ub 0 {vdd:g}", "Vd d 0 0", f"Vdb db 0 {vdd:g}",
             "Va o vs 0", "Vs vs 0 0.85"]
    lines += [f"Vt{k} t{k} 0 0" for k in range(5)] + [f"Vc{k} c{k} 0 0" for k in range(3)]
    control = [".control"]
    for icp, side, trim, vc in cases:
        up = vdd if side == "up" else 0.0
        dn = vdd if side == "dn" else 0.0
        control += [f"alter vu dc = {up:g}", f"alter vub dc = {vdd - up:g}",
                    f"alter vd dc = {dn:g}", f"alter vdb dc = {vdd - dn:g}",
                    f"alter vs dc = {vc:g}"]
        control += [f"alter vt{k} dc = {vdd * b:g}"
                    for k, b in zip((4, 3, 2, 1, 0), _bits(trim & 31, 5))]
        control += [f"alter vc{k} dc = {vdd * b:g}"
                    for k, b in zip((2, 1, 0), _bits(icp, 3))]
        # a failed op must leave no current behind to be read as this case's
        control += ["destroy all", "op", 'echo "pump $&i(va)"']
    control += [".endc", ".end"]
    text = corner.run("pump", corner.preamble("pump currents, one case at a time")
                      + "\n".join(lines + control) + "\n")
    row = [values[0] for values in _echo_values(text, "pump")]
    if len(row) != len(cases):
        raise RuntimeError(f"pump: {len(row)} currents read, {len(cases)} expected")
    current = {case: value * scale for case, value in zip(cases, row)}

    # Carry each code over the control range by ICP 3's ratios
    shape_up = np.array([current[(ICP_NOMINAL, "up", 0, vc)] for vc in PUMP_OP_VC_V])
    shape_dn = np.array([-current[(ICP_NOMINAL, "dn", 0, vc)] for vc in PUMP_OP_VC_V])
    if np.any(shape_up <= 0.5e-6) or np.any(shape_dn <= 0.5e-6):
        raise DesignFailure("pump: an ICP 3 current is under 0.5 uA or of the wrong sign")
    shape_up, shape_dn = shape_up / shape_up[mid], shape_dn / shape_dn[mid]
    at_mid_up = np.array([current[(c, "up", 0, 0.85)] for c in codes])
    at_mid_dn = np.array([-current[(c, "dn", 0, 0.85)] for c in codes])
    if np.any(at_mid_up <= 0.5e-6) or np.any(at_mid_dn <= 0.5e-6):
        raise DesignFailure("pump: an UP or DN current is under 0.5 uA or of the wrong sign")
    if np.any(np.diff(at_mid_up) <= 0) or np.any(np.diff(at_mid_dn) <= 0):
        raise DesignFailure("pump: current does not rise with the ICP code")
    every = np.arange(8)
    up = np.outer(np.interp(every, codes, at_mid_up), shape_up)
    dn = np.outer(np.interp(every, codes, at_mid_dn), shape_dn)
    trim_a = (current[(ICP_NOMINAL, "up", TRIM_STEP, 0.85)]
              - current[(ICP_NOMINAL, "up", -TRIM_STEP, 0.85)]) / (2 * TRIM_STEP)
    log(f"hold levels {hold[0]:.3f} / {hold[1]:.3f} / {hold[2]:.3f} V; IREF scale "
        f"{scale:.4f}; trim {trim_a * 1e9:.1f} nA a code; UP / DN at 0.85 V by ICP: "
        + ", ".join(f"{c} {up[c, mid] * 1e6:.1f}/{dn[c, mid] * 1e6:.1f}" for c in every)
        + " uA")
    return {"hold_v": list(hold), "pump_vc_v": list(PUMP_OP_VC_V), "pump_up_a": up.tolist(),
            "pump_dn_a": dn.tolist(), "trim_a_per_code": float(trim_a),
            "iref_scale": float(scale), "pump_measured_codes": list(codes)}


# --- ring frequency

RING_LOADS = """* Loads as the top level makes them: the phases to the counter, the selects, the taps and
* the window to the PFD (wire and the PFD's gate inputs), the outputs to the output buffer
CWph7 ph7 0 5f
CWph6 ph6 0 5f
CWph5 ph5 0 5f
CWph4 ph4 0 5f
CWph3 ph3 0 5f
CWph2 ph2 0 5f
CWph1 ph1 0 5f
CWph0 ph0 0 5f
CWsel sel 0 5f
CWselb selb 0 5f
CWrefo refo 0 12f
CWfbo fbo 0 12f
CWwin win 0 12f
CWoutp outp 0 13f
CWoutn outn 0 13f
CLckd ckd 0 2f
CLslip slip 0 2f
"""


def _ring_core(vdd, band, vc, ref_source, inj, align="0"):
    b3, b2, b1, b0 = (vdd * b for b in _bits(band, 4))
    return f"""Vdd vdd 0 {vdd:g}
Xbias vdd 0 vdd vdd vbr vbbuf vhold vdd 0 bias
{ref_source}
Rref refs ref 50
Cref ref 0 100f
Vvc vcs 0 {vc:.4f}
Rvc vcs vc 30k
Cvc vc 0 0.15p
Vb3 b3 0 {b3:g}
Vb2 b2 0 {b2:g}
Vb1 b1 0 {b1:g}
Vb0 b0 0 {b0:g}
Xd ref vc b3 b2 b1 b0 sel selb vbr outp outn ph7 ph6 ph5 ph4 ph3 ph2 ph1 ph0 refo fbo vdd 0 dline
Vinj injs 0 {inj}
Rinj injs inj 1k
Valn alns 0 {align}
Raln alns align 1k
Xdiv ph7 ph6 ph5 ph4 ph3 ph2 ph1 ph0 refo inj align sel selb win ckd slip vdd 0 div8
{RING_LOADS}"""


def ring_points(corner, points, guesses_hz, name="ring", slack=0.3):
    """Free-running ring frequency (Hz) at each (band, vc) point, from RING_DECKS ngspice runs
    side by side, each taking every RING_DECKS-th point in turn.

    The ring runs free (INJ low, the counter on its phases) with REF held low; the operating
    point is found with SELB low, the ring stalled, and the counter's gate starts it at t = 0.
    Each run is long enough for five PH0 rises at (1 - slack) of its guess, so a guess off by
    less than that needs no second run. The first two rises are dropped and the next two
    periods timed."""
    groups = _interleaved(list(enumerate(zip(points, guesses_hz))), RING_DECKS)
    side_by_side(*[(_ring_runs, corner, group, f"{name}{j}" if len(groups) > 1 else name, name,
                    slack) for j, group in enumerate(groups)])
    vdd = corner.vdd
    result = []
    for k, (band, vc) in enumerate(points):
        w = measure.read_wrdata(str(corner.work / f"{name}_{k}.dat"), ("ph0",),
                                single_scale=True)
        rises = measure.crossings(w["t"], w["ph0"], vdd / 2)
        rises = rises[rises > 0.1e-9]
        if rises.size < 5:
            raise DesignFailure(f"ring: band {band} at {vc:.3f} V made {rises.size} PH0 rises "
                               f"in {w['t'][-1] * 1e9:.2f} ns, five expected (guess "
                               f"{guesses_hz[k] / 1e6:.0f} MHz): the ring stopped or runs "
                               f"under {(1 - slack) * guesses_hz[k] / 1e6:.0f} MHz")
        result.append(2.0 / (rises[4] - rises[2]))
    return result


def _ring_runs(corner, group, deck_name, name, slack):
    """One ring deck: a run for each (index, ((band, vc), guess)) of group, its PH0 written to
    name_index.dat."""
    vdd = corner.vdd
    control = [".control", "set wr_singlescale", "set numdgt=12"]
    for k, ((band, vc), guess_hz) in group:
        stop = 0.3e-9 + 4.8 / (guess_hz * (1 - slack))
        step = 1.0 / (guess_hz * (1 + slack)) / 50
        for bit, level in zip((3, 2, 1, 0), _bits(band, 4)):
            control.append(f"alter @vb{bit}[dc] = {vdd * level:g}")
        control.append(f"alter @vvc[dc] = {vc:.4f}")
        control.append(f"tran {step:.4g} {stop:.4g} 0 {step:.4g}")
        control.append(f"wrdata {name}_{k}.dat v(ph0)")
        control.append("destroy all")
    control += [".endc", ".end"]
    (_, ((band0, vc0), _)) = group[0]
    deck = corner.preamble("ring frequency points") + _ring_core(
        vdd, band0, vc0, "Vref refs 0 0", "0") + \
        ".ic v(selb)=0\n.options klu reltol=1e-3 method=trap\n" + "\n".join(control) + "\n"
    corner.run(deck_name, deck)


# --- select window and PFD pulses in the injected ring

def _pwl_clock(name, node, vdd, edges_s, high_s, edge_s=100e-12):
    points = [(0.0, 0.0)]
    for t in edges_s:
        points += [(t - edge_s / 1.2, 0.0), (t + edge_s / 1.2, vdd),
                   (t + high_s - edge_s / 1.2, vdd), (t + high_s + edge_s / 1.2, 0.0)]
    body = " ".join(f"{t:.6e} {v:g}" for t, v in points)
    return f"{name} {node} 0 PWL({body})"


# Six REF edges: at ss with the counter as of 05:58 UTC the ring still ran through the third
# edge without a window (run model, ss)
WINDOW_EDGES = 6


def window_timing(corner, band, vc_v, ring_hz, late_s=LATE_PROBE_S):
    """Window and PFD timing of the ring injected by a REF that comes late_s after its edge.

    Ring, counter and PFD at the band and VC given, INJ high, the reference period eight ring
    periods plus late_s, so the ring waits at every window. Measured in the last period: the
    window's opening ahead of FB, its close after FB and after REF, the DN width, and the
    offset of FB from eight ring periods, as the ring runs in this deck, after the previous
    injected edge: the injected cycle's length less a free-running one."""
    vdd = corner.vdd
    tref = N_MULT / ring_hz + late_s
    t0 = 0.5e-9
    # DN rises about 790 ps after FB at ss and lasts 1.5 ns for a late REF (run model, ss)
    edges = [t0 + k * tref for k in range(WINDOW_EDGES)]
    stop = edges[-1] + 2.8e-9
    ref = _pwl_clock("Vref", "refs", vdd, edges, tref / 2)
    # Start with the time-out cleared and INJ high: by the last REF edge the ring waits at
    # every window, whatever state the counter powered up in. ALIGN's release would take two
    # more reference periods.
    deck = corner.preamble("select window and PFD pulses") + _ring_core(
        vdd, band, vc_v, ref, f"{vdd:g}", "0") + f"""Xpfd refo fbo win up upb dn dnb early wide vdd 0 pfd
CLup up 0 16f
CLupb upb 0 16f
CLdn dn 0 16f
CLdnb dnb 0 16f
CLea early 0 2f
CLwi wide 0 2f
.ic v(selb)=0 v(sel)=0 v(xdiv.tn)=0 v(xdiv.to)=0 v(xdiv.nto)={vdd:g}
.options klu reltol=1e-3 method=trap
.tran {1 / ring_hz / 50:.4g} {stop:.4e} {edges[-2] - 1e-9:.4e} {1 / ring_hz / 50:.4g}
.control
set wr_singlescale
set numdgt=12
run
wrdata window.dat v(refo) v(fbo) v(win) v(up) v(dn)
.endc
.end
"""
    corner.run("window", deck)
    w = measure.read_wrdata(str(corner.work / "window.dat"), ("refo", "fbo", "win", "up", "dn"),
                            single_scale=True)
    t, half = w["t"], vdd / 2
    refo = measure.crossings(t, w["refo"], half)
    last = refo[refo > edges[-1] - 0.5e-9]
    previous = refo[(refo > edges[-2] - 0.5e-9) & (refo < edges[-1] - 0.5e-9)]
    if last.size < 1 or previous.size < 1:
        raise DesignFailure("window: no REFO edge in the last two periods (REF source or "
                           "splitter)")
    t_ref = float(last[0])

    # Name a stuck window or a missing comparison before timing anything
    span = (t > edges[-1] - 0.5 * tref) & (t < t_ref + 0.5e-9)
    win_top = float(np.max(w["win"][span]))
    if win_top < half:
        raise DesignFailure(f"window: WIN stayed low over the last period (largest "
                           f"{win_top * 1e3:.0f} mV), so the PFD makes no comparison")
    pulse_top = max(float(np.max(w["up"][t > edges[-1] - 0.5 * tref])),
                    float(np.max(w["dn"][t > edges[-1] - 0.5 * tref])))
    if pulse_top < half:
        raise DesignFailure(f"window: no UP or DN pulse in the last period (largest "
                           f"{pulse_top * 1e3:.0f} mV), so the PFD makes no comparison")

    def before(edges_s, limit, what):
        sel = edges_s[(edges_s < limit) & (edges_s > limit - 0.5 * tref)]
        if sel.size < 1:
            raise DesignFailure(f"window: no {what} in the last period")
        return float(sel[-1])

    def after(edges_s, limit, what):
        sel = edges_s[(edges_s > limit) & (edges_s < limit + 0.5 * tref)]
        if sel.size < 1:
            raise DesignFailure(f"window: no {what} in the last period")
        return float(sel[0])

    t_fb = before(measure.crossings(t, w["fbo"], half), t_ref + 1e-12, "FBO edge")
    win_up = before(measure.crossings(t, w["win"], half), t_fb, "window opening")
    win_down = after(measure.crossings(t, w["win"], half, rising=False), t_fb, "window close")
    dn_up = after(measure.crossings(t, w["dn"], half), t_fb - 100e-12, "DN pulse")
    dn_down = after(measure.crossings(t, w["dn"], half, rising=False), dn_up, "DN pulse end")
    late = t_ref - t_fb
    # The ring's period from its own last seven FBO cycles in this deck: ring_hz comes from the
    # ring deck, which read 0.3 % apart from this one, 30 ps over a reference period, all of it
    # landing in the offset (37 ps at tt, against 5 ps of DJ in the transistor loop: runs model
    # and loop, tt)
    fbo_all = measure.crossings(t, w["fbo"], half)
    cycle = fbo_all[(fbo_all > float(previous[0])) & (fbo_all <= t_fb + 1e-12)]
    if cycle.size < N_MULT:
        raise DesignFailure(f"window: {cycle.size} FBO edges from the previous REFO edge to FB, "
                           f"{N_MULT} expected: the previous REF edge was not injected")
    period = (cycle[-1] - cycle[-N_MULT]) / (N_MULT - 1)
    offset = t_fb - float(previous[0]) - N_MULT * period
    if abs(offset) > 0.25 / ring_hz:
        raise DesignFailure(f"window: FB came {(t_fb - float(previous[0])) * 1e9:.3f} ns after "
                           f"the previous REFO edge, against {N_MULT / ring_hz * 1e9:.3f} ns for "
                           "eight ring periods: the previous REF edge was not injected")
    if late < 0.3 * late_s:
        raise DesignFailure(f"window: REF only {late * 1e12:.0f} ps after FB, the ring did not "
                           "wait for it")
    figures = {"window_lead_s": t_fb - win_up, "close_after_fb_s": win_down - t_fb,
               "close_after_ref_s": win_down - t_ref, "dn_late_s": dn_down - dn_up,
               "late_s": late,
               "inject_offset_s": offset}
    log("window: " + ", ".join(f"{k} {v * 1e12:.1f} ps" for k, v in figures.items()))
    if figures["window_lead_s"] <= 0 or figures["close_after_fb_s"] <= 0:
        raise DesignFailure(f"window: timing makes no window ({figures})")
    return figures


# --- charge of one comparison

# REF's source ramps over the same 100 ps as FB's (_pwl_clock ramps over 2 edge_s / 1.2). With
# REF ramping over 167 ps its gated edge came 12 ps after FB's when REF led by 8 ps, so the
# charge at zero offset read -0.55 fC and EARLY read 0 from -8 to +8 ps at tt (run model, tt);
# REFO and FBO are matched taps in the loop.
SAME_EDGE_S = 60e-12

def pfd_charge(corner, window, iref_a, offsets_s=CHARGE_OFFSETS_S):
    """Charge into the filter at each REF lead, PFD and pump at ICP 3 and TRIM 0, VCP 0.85 V.

    REF, FB and WIN each come through 50 ohm and 100 fF, with WIN timed as window_timing found
    it: open ahead of FB by the lead, and closed after FB when a late REF found it closed
    (the comparison is cut), else after the later edge. The charge is the
    integral of the filter's ground current; UP and DN widths are read at zero offset."""
    offsets_s = sorted(offsets_s)
    if 0.0 not in offsets_s:
        raise RuntimeError("charge: the offsets hold no copy at zero")
    charges, widths = _charge_deck(corner, window, iref_a, offsets_s)
    up_on, dn_on = widths

    # The filter's ground current flows out of the pump's charge: UP makes it positive
    log("charge: " + ", ".join(f"{o * 1e12:+.0f} ps {q * 1e15:.3f} fC"
                               for o, q in zip(offsets_s, charges))
        + f"; UP {up_on * 1e12:.1f} ps, DN {dn_on * 1e12:.1f} ps at zero offset")
    return {"offsets_s": list(offsets_s), "charges_c": list(charges), "up_on_s": up_on,
            "dn_on_s": dn_on}


def _charge_deck(corner, window, iref_a, offsets_s):
    """Charges at each offset, and the UP and DN widths at zero offset, from one copy of PFD,
    pump and filter run once for each offset.

    The copy is moved from offset to offset by alterparam and reset. Three copies a deck, three
    decks side by side, had held about 1.8 GB each; at tt this deck gave the same charges within
    0.002 fC and the same widths in 113 s and 0.8 GB, against 401 s for the three decks in
    sequence (scratch run with the window of run h/loop_tt)."""
    vdd = corner.vdd
    lead_s = window["window_lead_s"]
    capped = window["close_after_ref_s"] < 0
    t_fb = 0.8e-9
    edge = SAME_EDGE_S / 1.2
    icp_nodes = " ".join("vdd" if b else "0" for b in _bits(ICP_NOMINAL, 3))
    circuit = f"""Vdd vdd 0 {vdd:g}
Vvh vhold 0 0.85
.param charge_tref={t_fb:.5e} charge_tclose={t_fb:.5e}
Vr rs 0 PWL(0 0 {{charge_tref - {edge:.5e}}} 0 {{charge_tref + {edge:.5e}}} {vdd:g} {{charge_tref + {3e-9 - edge:.5e}}} {vdd:g} {{charge_tref + {3e-9 + edge:.5e}}} 0)
Rr rs r 50
Cr r 0 100f
Vf fs 0 PWL(0 0 {t_fb - 50e-12:.5e} 0 {t_fb + 50e-12:.5e} {vdd:g})
Rf fs f 50
Cf f 0 100f
Vw ws 0 PWL(0 0 {t_fb - lead_s - 50e-12:.5e} 0 {t_fb - lead_s + 50e-12:.5e} {vdd:g} {{charge_tclose - 50e-12}} {vdd:g} {{charge_tclose + 50e-12}} 0)
Rw ws w 50
Cw w 0 100f
Xq r f w up upb dn dnb ea wi vdd 0 pfd
Cea ea 0 2f
Cwi wi 0 2f
CLu up 0 6f
CLub upb 0 6f
CLd dn 0 6f
CLdb dnb 0 6f
Xc up upb dn dnb vcp ir 0 0 0 0 0 {icp_nodes} 0 vhold vdd 0 cp
Ii ir 0 {iref_a:.6g}
Xf vcp vc g lf
Vg g 0 0
.ic v(vcp)=0.85 v(vc)=0.85
.options klu reltol=1e-4 rshunt=1e12 method=trap
"""
    # The offsets' runs are independent (each from its own operating point, on its own time
    # grid), so they run in CHARGE_DECKS decks side by side, interleaved, with the same charges
    # and widths as in one deck: the charge deck was the longest of the model bench's chain.
    groups = _interleaved(list(enumerate(offsets_s)), CHARGE_DECKS)
    texts = side_by_side(*[(_charge_runs, corner, circuit, group, window, capped, t_fb,
                            f"charge{j}") for j, group in enumerate(groups)])
    text = "\n".join(texts)
    rows = sorted(_echo_values(text, "charge"), key=lambda r: r[0])
    if [int(r[0]) for r in rows] != list(range(len(offsets_s))) or any(len(r) != 2 for r in rows):
        raise RuntimeError(f"charge: {len(rows)} charges read, {len(offsets_s)} expected")
    charges = [r[1] for r in rows]
    up_on, dn_on = _echo_values(text, "widths")[0]
    if not (0 < up_on < 2e-9 and 0 < dn_on < 2e-9):
        raise DesignFailure(f"charge: UP and DN widths {up_on} {dn_on} s at zero offset")
    return charges, (up_on, dn_on)


def _charge_runs(corner, circuit, group, window, capped, t_fb, name):
    """One charge deck: the circuit run once for each (index, offset) of group; its log."""
    vdd = corner.vdd
    control = [".control"]
    for k, offset in group:
        t_ref = t_fb - offset
        if capped:
            t_close = t_fb + window["close_after_fb_s"]
        else:
            t_close = max(t_fb, t_ref) + window["close_after_ref_s"]
        # The filter's ground current nets to zero once the pulses have ended (C1 and C2 only
        # share their charge through R), so each run stops 3.2 ns after the edges (2.2 ns left
        # the pulses unfinished at ss with the kit's cells as laid out, whose detector outputs
        # come about 1 ns after the edges and last about 0.94 ns there)
        stop = t_fb + abs(offset) + 3.2e-9
        control += [f"alterparam charge_tref = {t_ref:.5e}", f"alterparam charge_tclose = {t_close:.5e}",
                    "reset", f"tran 0.1p {stop:.4e} 0 2p",
                    f"meas tran q{k} integ i(vg) from=0.2n to={stop:.4e}",
                    f'echo "charge {k} $&q{k}"']
        if offset == 0.0:
            control += [f"meas tran upw trig v(up) val={vdd / 2:g} rise=1 targ v(up) "
                        f"val={vdd / 2:g} fall=1",
                        f"meas tran dnw trig v(dn) val={vdd / 2:g} rise=1 targ v(dn) "
                        f"val={vdd / 2:g} fall=1",
                        'echo "widths $&upw $&dnw"']
        control.append("destroy all")
    control += [".endc", ".end"]
    return corner.run(name, corner.preamble("charge per comparison, one copy")
                      + circuit + "\n".join(control) + "\n")


def pfd_lost(corner, window):
    """DN width when REF comes 1 ns after the window closed (a lost REF), on one PFD copy.

    DN then lasts from FB until the stretched window has fallen, so the run is 3 ns longer
    than the close. The window closes after FB as the window deck saw it near lock; the
    counter may close it at another time for a REF that late."""
    vdd = corner.vdd
    t_fb = 0.8e-9
    t_close = t_fb + window["close_after_fb_s"]
    lines = [f"Vdd vdd 0 {vdd:g}"]
    lines += _pfd_copy(0, vdd, t_fb, -(window["close_after_fb_s"] + 1e-9),
                       window["window_lead_s"], t_close)
    half = vdd / 2
    control = [".options klu reltol=1e-3 method=trap", f".tran 0.5p {t_close + 3e-9:.4e} 0 2p",
               ".control", "run",
               f"meas tran dnw trig v(dn0) val={half:g} rise=1 targ v(dn0) val={half:g} fall=1",
               "meas tran upmax max v(up0)", 'echo "lost $&dnw $&upmax"', ".endc", ".end"]
    text = corner.run("lost", corner.preamble("lost REF") + "\n".join(lines + control) + "\n")
    width, up_top = _echo_values(text, "lost")[0]
    if up_top > half or not 0 < width < 5e-9:
        raise DesignFailure(f"lost: a REF after the window gave DN {width * 1e12:.0f} ps and UP "
                           f"up to {up_top:.2f} V")
    log(f"lost REF: DN {width * 1e12:.0f} ps")
    return width


# --- EARLY flip point and WIDE threshold

# The scans are coarse because 12 PFD copies took 333-363 s at ss and ff (runs model)
EARLY_OFFSETS_S = (-8e-12, -2.5e-12, 2.5e-12, 8e-12)
FLAGS_FIRST_S = 5e-9      # the preconditioning comparison comes this long before the measured one
# WIDE is read with REF lagging FB by these (ff toggled at 60 ps already, run model, ff). With
# REF leading, the window's opening clips the comparison: at ss the window opens 121 ps before
# FB, and REF leading by 240 ps reached the detector's flops 20 ps before FB (scratch copy of
# the flags deck, ss), so WIDE toggled at no lead up to 240 ps (run model, ss). A REF that
# early slips instead (SLIP), which the logic reads as well.
WIDE_OFFSETS_S = (30e-12, 60e-12, 120e-12, 240e-12)
FLAGS_MAXSTEP_S = 10e-12


def flip_point(offsets_s, flags):
    """Offset at which a 0/1 flag goes from 0 to 1, mid-way between the two copies around it.

    The flag must be 0 at every offset below the flip and 1 at every one above."""
    pairs = sorted(zip(offsets_s, flags))
    values = [f for _, f in pairs]
    if any(f not in (0, 1) for f in values):
        raise ValueError(f"flags {values} are not 0/1")
    if values[0] != 0 or values[-1] != 1:
        raise ValueError(f"the flag does not change over {pairs[0][0] * 1e12:+.0f} to "
                         f"{pairs[-1][0] * 1e12:+.0f} ps ({values})")
    first = values.index(1)
    if not all(values[first:]):
        raise ValueError(f"the flag is not monotone in the offset ({values})")
    return 0.5 * (pairs[first - 1][0] + pairs[first][0])


def _pfd_copy(k, vdd, t_fb, offset, lead_s, t_close, first=None):
    """One PFD copy: REF, FB and WIN through 50 ohm and 100 fF, one comparison with REF
    leading FB by offset. first = (t_fb0, t_close0) adds a comparison at zero offset before it,
    so that the copy's flops hold what a running loop leaves in them, not the operating point's
    arbitrary states."""
    t_ref = t_fb - offset
    refs, fbs, wins = [t_ref], [t_fb], [(t_fb - lead_s, t_close)]
    if first is not None:
        t0, c0 = first
        refs, fbs, wins = [t0] + refs, [t0] + fbs, [(t0 - lead_s, c0)] + wins
    win_pts = ["0 0"]
    for t_open, t_shut in wins:
        win_pts.append(f"{t_open - 50e-12:.5e} 0 {t_open + 50e-12:.5e} {vdd:g} "
                       f"{t_shut - 50e-12:.5e} {vdd:g} {t_shut + 50e-12:.5e} 0")
    return [
        _pwl_clock(f"Vr{k}", f"rs{k}", vdd, refs, 2e-9 if first else 3e-9, SAME_EDGE_S),
        f"Rr{k} rs{k} r{k} 50", f"Cr{k} r{k} 0 100f",
        _pwl_clock(f"Vf{k}", f"fs{k}", vdd, fbs, 2e-9 if first else 1e-6, SAME_EDGE_S),
        f"Rf{k} fs{k} f{k} 50", f"Cf{k} f{k} 0 100f",
        f"Vw{k} ws{k} 0 PWL({' '.join(win_pts)})",
        f"Rw{k} ws{k} w{k} 50", f"Cw{k} w{k} 0 100f",
        f"Xq{k} r{k} f{k} w{k} up{k} upb{k} dn{k} dnb{k} ea{k} wi{k} vdd 0 pfd",
        f"Cea{k} ea{k} 0 2f", f"Cwi{k} wi{k} 0 2f",
    ] + [f"CL{n}{k} {n}{k} 0 16f" for n in ("up", "upb", "dn", "dnb")]


def pfd_flags(corner, window):
    """EARLY after one comparison at small offsets, and WIDE's toggle at larger ones.

    PFD copies alone, loaded as in the window deck, with REF, FB and WIN timed as in
    pfd_charge. Returns the EARLY flip point (REF leading positive) and the WIDE threshold,
    read with REF lagging."""
    vdd = corner.vdd
    capped = window["close_after_ref_s"] < 0
    offsets = list(EARLY_OFFSETS_S) + [-w for w in WIDE_OFFSETS_S]
    # The WIDE samplers came out of the operating point holding 1 at tt and ss, which their
    # clear pulse at WIN's rise did not undo, so WIDE never toggled (runs model, tt, ss): each
    # copy first makes one comparison at zero offset, as the loop before it would.
    t_fb0 = 0.8e-9
    t_fb = t_fb0 + FLAGS_FIRST_S
    close0 = t_fb0 + (window["close_after_fb_s"] if capped else window["close_after_ref_s"])
    # WIDE's samplers are clocked by the detector outputs, which come about 1 ns after the
    # edges at ss with the kit's cells as laid out, and the toggle flop follows them
    stop = t_fb + max(offsets) + 3.0e-9
    near = offsets.index(-2.5e-12)
    half = vdd / 2

    def deck(name, ks):
        """The copies ks (indices into offsets) on one grid: EARLY's and WIDE's run as two
        decks side by side, four copies each, so that the flags take about half the wall time
        of one deck of eight: 93-102 s each in runs h/model2_* (three corners side by side),
        against 336 s for the deck of eight in CI run Y2 under more load, so the two do not
        compare exactly. The model bench's peak stayed near 3.1 GB; the deck of eight alone
        had held 2.1 GB."""
        lines = [f"Vdd vdd 0 {vdd:g}"]
        for k in ks:
            offset = offsets[k]
            if capped:
                t_close = t_fb + window["close_after_fb_s"]
            else:
                t_close = max(t_fb, t_fb - offset) + window["close_after_ref_s"]
            lines += _pfd_copy(k, vdd, t_fb, offset, window["window_lead_s"], t_close,
                               first=(t_fb0, close0))
        reads = []
        for k in ks:
            for node in ("ea", "wi"):
                reads.append(f"meas tran {node}{k}a find v({node}{k}) at={t_fb - 1.5e-9:.4e}")
                reads.append(f"meas tran {node}{k}b find v({node}{k}) at={stop - 50e-12:.4e}")
        if near in ks:
            reads.append(f"meas tran dnw trig v(dn{near}) val={half:g} rise=2 targ v(dn{near}) "
                         f"val={half:g} fall=2")
        first = " ".join(f"$&ea{k}a $&wi{k}a" for k in ks)
        last = " ".join(f"$&ea{k}b $&wi{k}b" for k in ks)
        # Keep only the nodes read: with every node of the eight copies kept at each time point
        # the deck held 2.5 GB (run h/model_ss)
        saved = " ".join(f"v(ea{k}) v(wi{k})" for k in ks)
        if near in ks:
            saved += f" v(dn{near})"
        # A 10 ps largest step: the edges keep their own steps by the truncation error, and the
        # 5 ns between the two comparisons no longer runs in 2 ps steps (at 2 ps each deck took
        # about four times the CPU for the same EARLY and WIDE reads; doc/notes/ci-time.md)
        control = [".options klu reltol=1e-3 method=trap", f".save {saved}",
                   f".tran 0.5p {stop:.4e} 0 {FLAGS_MAXSTEP_S:g}", ".control",
                   "run", *reads, f'echo "before {first}"', f'echo "after {last}"']
        if near in ks:
            control.append('echo "near $&dnw"')
        control += [".endc", ".end"]
        return corner.run(name, corner.preamble("EARLY and WIDE") + "\n".join(lines + control)
                          + "\n")

    n_early = len(EARLY_OFFSETS_S)
    groups = (list(range(n_early)), list(range(n_early, len(offsets))))
    texts = side_by_side((deck, "flags", groups[0]), (deck, "flags_wide", groups[1]))
    before, after = [], []
    for text, ks in zip(texts, groups):
        b = _echo_values(text, "before")[0]
        a = _echo_values(text, "after")[0]
        if len(b) != 2 * len(ks) or len(a) != 2 * len(ks):
            raise RuntimeError("flags: EARLY and WIDE were not read at every copy")
        before += b
        after += a
    text = texts[0]

    # EARLY as held after the comparison, WIDE as toggled by it
    dn_near = _echo_values(text, "near")[0][0] - 2.5e-12
    early = [int(after[2 * k] > half) for k in range(n_early)]
    toggled = [int((before[2 * k + 1] > half) != (after[2 * k + 1] > half))
               for k in range(n_early, len(offsets))]
    # A scan of two copies leaves the threshold between them, or below or above both
    try:
        flip = flip_point(EARLY_OFFSETS_S, early)
        wide = flip_point([0.0] + list(WIDE_OFFSETS_S) + [1e-9], [0] + toggled + [1])
    except ValueError as err:
        raise DesignFailure(f"flags: EARLY {early}, WIDE toggles {toggled}: {err}") from None
    if wide >= 1e-9 / 2 or wide <= WIDE_OFFSETS_S[0] / 2:
        raise DesignFailure(f"flags: WIDE toggles {toggled} at {WIDE_OFFSETS_S} s put the "
                           "threshold outside the scan")
    log(f"flags: EARLY {early} flips at {flip * 1e12:+.1f} ps; WIDE toggles {toggled}, "
        f"threshold {wide * 1e12:.0f} ps")
    return {"early_flip_s": flip, "wide_s": wide, "dn_near_s": dn_near}


# --- select time-out

def select_timeout(corner):
    """Time from PH2's last fall in a stall to the time-out latch, on the counter alone.

    The phases are held as a stalled ring leaves them (PH0-3 low, PH4-7 high) with INJ high
    and ALIGN low, and the time-out capacitor starts discharged."""
    vdd = corner.vdd
    phases = {7: vdd, 5: vdd, 4: vdd, 3: 0, 1: 0, 0: 0}
    lines = [f"Vdd vdd 0 {vdd:g}", f"Vinj inj 0 {vdd:g}", "Valn align 0 0", "Vrefo refo 0 0",
             f"Vph2 ph2 0 PWL(0 {vdd:g} 2n {vdd:g} 2.1n 0)",
             # Clock ALIGN's release flops twice, else AL may hold the capacitor discharged.
             # Half-periods of 0.5 ns, as the slowest ring makes them: at ss, -40 C the flops
             # missed 150 ps pulses and AL stayed high for the whole run.
             f"Vph6 ph6 0 PWL(0 {vdd:g} 0.2n {vdd:g} 0.25n 0 0.7n 0 0.75n {vdd:g} 1.2n {vdd:g} "
             f"1.25n 0 1.7n 0 1.75n {vdd:g})"]
    lines += [f"Vph{k} ph{k} 0 {v:g}" for k, v in phases.items()]
    lines += ["Xdiv ph7 ph6 ph5 ph4 ph3 ph2 ph1 ph0 refo inj align sel selb win ckd slip vdd 0 "
              "div8", "Csel sel 0 5f", "Cselb selb 0 5f", "Cwin win 0 12f", "Cckd ckd 0 2f",
              "Cslip slip 0 2f"]
    control = [f".ic v(xdiv.tn)=0 v(xdiv.to)=0 v(xdiv.nto)={vdd:g}",
               ".options klu reltol=1e-3 method=trap", ".tran 20p 61n 0 100p", ".control", "run",
               f"meas tran tto when v(xdiv.to)={vdd / 2:g} rise=1", 'echo "timeout $&tto"',
               ".endc", ".end"]
    deck = corner.preamble("select time-out") + "\n".join(lines + control) + "\n"
    text = corner.run("timeout", deck)
    t_to = _echo_values(text, "timeout")[0][0] - 2.05e-9
    if not 2e-9 < t_to < 58e-9:
        raise DesignFailure(f"timeout: the latch set {t_to * 1e9:.1f} ns after PH2 fell")
    log(f"timeout: {t_to * 1e9:.2f} ns from PH2's fall to TO")
    return t_to


# --- every parameter of the loop model at one corner

REFS_HZ = [80e6, 85e6, 90e6, 95e6, 100e6]
BANDS = range(16)
BASIS_BANDS = (0, 1, 2, 4, 8)
# Band 0 at the middle hold level, from runs model at each corner; the ring points run long
# enough for a frequency 30 % under the guess
BAND0_GUESS_HZ = {"tt": 1.07e9, "ss": 0.81e9, "ff": 1.45e9}
HOLD_RATIO = (0.87, 1.0, 1.07)


def guess(process, band, level=1):
    f0 = BAND0_GUESS_HZ.get(process, BAND0_GUESS_HZ["tt"])
    return f0 / (1 + 0.058 * band) * HOLD_RATIO[level]


def band_table(basis_hz):
    """Every band's frequency from bands 0, 1, 2, 4 and 8: the ring's period is linear in each
    band bit, because each bit switches its own capacitor onto the stages."""
    f = dict(zip(BASIS_BANDS, basis_hz))
    steps = [1 / f[1 << bit] - 1 / f[0] for bit in range(4)]
    if any(s <= 0 for s in steps):
        raise DesignFailure(f"ring: a band bit does not slow the ring ({f})")
    return [1 / (1 / f[0] + sum(s for bit, s in enumerate(steps) if band >> bit & 1))
            for band in BANDS]


def stretch_table(middle_hz, band0_hz, band15_hz):
    """Every band's frequency at another control voltage from bands 0 and 15 there: the band
    capacitors' share of the period scales by one factor, that of the bias current."""
    span = 1 / middle_hz[15] - 1 / middle_hz[0]
    factor = (1 / band15_hz - 1 / band0_hz) / span
    if not factor > 0:
        raise DesignFailure(f"ring: band 15 is not slower than band 0 ({band0_hz / 1e6:.0f} / "
                           f"{band15_hz / 1e6:.0f} MHz)")
    return [1 / (1 / band0_hz + factor * (1 / f - 1 / middle_hz[0])) for f in middle_hz]


def hold_cover(table, low_hz=640e6, high_hz=800e6):
    """1 when the bands' ranges between the low and high hold levels (each row of table is a
    band's rates from VL up to VH) join into one range over low_hz to high_hz, else 0."""
    reach = low_hz
    for _ in table:
        reach = max([reach] + [row[-1] for row in table if row[0] <= reach])
    return int(reach >= high_hz)


def search_bands(base, ring_mid, refs):
    """Bands the logic's search lands on at each reference, by CKD counts on the model with
    the frequencies at VM (the search reads HLEV 1 alone)."""
    from model import sampled
    trial = {**base, "ring_vc_v": [0.5, base["hold_v"][1], 1.2],
             "ring_hz": [[0.8 * f, f, 1.2 * f] for f in ring_mid]}
    provisional = sampled.LoopParams.from_dict(trial, "search")
    return sorted({sampled.search_band(provisional, fref) for fref in refs})


def _process(corner):
    return os.environ.get("SIGNOFF_PROCESS", corner.name)


def _charge_figures(window, charge, pump, icp=ICP_NOMINAL):
    """Charge slopes over the pump's DC currents at ICP 3 and VCP 0.85 V, from zero offset to
    the farthest copy each way, and the late error beyond which the charge no longer grows
    (the lost REF's charge). The model interpolates the copies themselves."""
    offsets, charges = charge["offsets_s"], charge["charges_c"]
    zero = offsets.index(0.0)
    if zero in (0, len(offsets) - 1):
        raise RuntimeError(f"charge: no copy on one side of zero offset ({offsets})")
    mid = list(pump["pump_vc_v"]).index(0.85)
    i_up, i_dn = pump["pump_up_a"][icp][mid], pump["pump_dn_a"][icp][mid]
    gain_up = (charges[-1] - charges[zero]) / offsets[-1] / i_up
    gain_dn = (charges[zero] - charges[0]) / -offsets[0] / i_dn
    if not (gain_up > 0 and gain_dn > 0):
        raise DesignFailure(f"charge does not rise with REF's lead ({charges})")
    close = charge["dn_lost_s"] - charge["dn_near_s"]
    if not close > 0:
        raise DesignFailure(f"a lost REF's DN ({charge['dn_lost_s'] * 1e12:.0f} ps) is not "
                           f"longer than a near one ({charge['dn_near_s'] * 1e12:.0f} ps)")
    return {"pump_gain_up": gain_up, "pump_gain_dn": gain_dn,
            "pump_q0_c": charges[zero], "pump_q0_vc_v": 0.85,
            "pump_charges_c": charges, "pump_offsets_s": offsets,
            "up_on_s": charge["up_on_s"], "dn_on_s": charge["dn_on_s"],
            "trim_c_per_code": pump["trim_a_per_code"] * charge["up_on_s"],
            "window_lead_s": window["window_lead_s"], "window_close_s": close}


def _pfd_figures(corner, band, vc_v, ring_hz, pump, flags=True):
    window = window_timing(corner, band, vc_v, ring_hz)
    if flags:
        return _pfd_flag_figures(corner, band, vc_v, window, pump)
    # A small step needs neither the flags nor the lost REF's clip
    charge = pfd_charge(corner, window, IREF_A * pump["iref_scale"])
    charge["dn_lost_s"] = window["close_after_fb_s"] + charge["dn_on_s"]
    charge["dn_near_s"] = charge["dn_on_s"]
    return {**_charge_figures(window, charge, pump),
            "window_probe": {"band": band, "vc_v": vc_v, **window},
            "inject_offset_s": window["inject_offset_s"], "early_flip_s": 0.0,
            "wide_s": 50e-12}


def _pfd_flag_figures(corner, band, vc_v, window, pump):
    """_pfd_figures with the flags and the lost REF's DN: the charge, flag and lost decks
    need only the window, so they run side by side."""
    # A flag that cannot be read is a design failure; the bench fails on it after the loop
    # figures have been logged, and the file names the design values used instead
    failures = []

    def flags_or_failure():
        try:
            return pfd_flags(corner, window)
        except RuntimeError as err:
            failures.append(str(err))
            return None

    charge, flags, lost = side_by_side(
        (pfd_charge, corner, window, IREF_A * pump["iref_scale"]), (flags_or_failure,),
        (pfd_lost, corner, window))
    charge["dn_lost_s"] = lost
    if flags is None:
        flags = {"early_flip_s": 0.0, "wide_s": 50e-12, "dn_near_s": charge["dn_on_s"]}
    charge["dn_near_s"] = flags["dn_near_s"]
    return {**_charge_figures(window, charge, pump), "dn_lost_s": charge["dn_lost_s"],
            "failures": failures,
            "design_values": ["early_flip_s", "wide_s"] if failures else [],
            "window_probe": {"band": band, "vc_v": vc_v, **window},
            "inject_offset_s": window["inject_offset_s"],
            "early_flip_s": flags["early_flip_s"], "wide_s": flags["wide_s"]}


def loop_parameters(corner, refs=REFS_HZ):
    """Measure every block figure the model needs; returns the parameter dictionary."""
    lf = filter_values(corner)
    pump = pump_currents(corner)
    hold = pump["hold_v"]

    # Ring: bands 0, 1, 2, 4 and 8 at VM; bands 0 and 15 at VL, VH and halfway from VM to
    # each. Kv is the secant between neighbouring levels, and with VL, VM and VH alone a lock
    # just above VM took the whole VM-VH secant, half the slope below VM (doc/notes/
    # loop-dj-ss-crossings-bias.md).
    process = _process(corner)
    levels = [hold[0], (hold[0] + hold[1]) / 2, hold[1], (hold[1] + hold[2]) / 2, hold[2]]
    outer = (0, 1, 3, 4)
    points = [(b, hold[1]) for b in BASIS_BANDS]
    points += [(b, levels[k]) for k in outer for b in (0, 15)]
    guesses = [guess(process, b, 1) for b in BASIS_BANDS]
    guesses += [guess(process, b, 0 if k < 2 else 2) for k in outer for b in (0, 15)]
    freqs = ring_points(corner, points, guesses)
    n = len(BASIS_BANDS)
    middle = band_table(freqs[:n])
    columns = {2: middle}
    for j, k in enumerate(outer):
        columns[k] = stretch_table(middle, freqs[n + 2 * j], freqs[n + 2 * j + 1])
    table = [[columns[k][b] for k in range(len(levels))] for b in BANDS]
    for b, row in enumerate(table):
        if not all(x < y for x, y in zip(row, row[1:])):
            raise DesignFailure(f"ring: band {b} does not speed up with VC ({row})")
    log("ring at VL/VM/VH: " + ", ".join(
        f"{b}: {row[0] / 1e6:.0f}/{row[2] / 1e6:.0f}/{row[4] / 1e6:.0f}"
        for b, row in enumerate(table)) + " MHz")

    # Window and PFD at the searched band nearest 800 MHz at VM
    base = {"corner": corner.name, "generated_by": "search", "vdd_v": corner.vdd, **lf,
            "hold_v": hold, "pump_vc_v": pump["pump_vc_v"], "pump_up_a": pump["pump_up_a"],
            "pump_dn_a": pump["pump_dn_a"], "pump_gain_up": 1.0, "pump_gain_dn": 1.0,
            "pump_q0_c": 0.0, "pump_q0_vc_v": 0.85, "up_on_s": 1e-10, "dn_on_s": 1e-10,
            "trim_c_per_code": 0.0, "window_lead_s": 1e-10, "window_close_s": 1e-10,
            "wide_s": 5e-11, "early_flip_s": 0.0, "timeout_s": 2e-8, "icp_thresh": [9] * 7}
    chosen = search_bands(base, [row[2] for row in table], refs)
    log(f"searched bands {chosen}")
    band_w = min(chosen, key=lambda b: abs(table[b][2] - 800e6))
    pfd = _pfd_figures(corner, band_w, hold[1], table[band_w][2], pump)
    try:
        timeout = select_timeout(corner)
    except RuntimeError as err:
        pfd["failures"].append(str(err))
        pfd["design_values"] = pfd["design_values"] + ["timeout_s"]
        timeout = 20e-9

    params = {
        "corner": corner.name,
        "generated_by": f"python3 benches/model.py (bench model, corner {corner.name})",
        "vdd_v": corner.vdd,
        "ring_vc_v": levels, "ring_hz": table,
        "ring_points": [[b, v, f] for (b, v), f in zip(points, freqs)],
        "searched_bands": chosen,
        "hold_v": hold,
        "pump_vc_v": pump["pump_vc_v"], "pump_up_a": pump["pump_up_a"],
        "pump_dn_a": pump["pump_dn_a"], "pump_measured_codes": pump["pump_measured_codes"],
        **pfd,
        "timeout_s": timeout,
        **lf,
        "icp_thresh": [0] * 7,
    }
    from model import sampled
    provisional = sampled.LoopParams.from_dict({**params, "icp_thresh": [9] * 7})
    # The loop picks ICP by the logic's own table; the table this corner's pump would want is
    # logged beside it, so a corner the table does not suit shows
    params["icp_thresh"] = logic_icp_thresholds()
    log(f"ICP thresholds: the logic's {params['icp_thresh']}, this corner's pump would want "
        f"{sampled.icp_thresholds(provisional)}")
    return params


LOGIC_TOP = Path(__file__).resolve().parents[1] / "rtl" / "mdll_logic.sv"
ICP_TABLE = re.compile(r"parameter\s+logic\s*\[55:0\]\s*IcpThresh\s*=\s*\{([^}]*)\}")


def logic_icp_thresholds(path=LOGIC_TOP):
    """The logic's ICP table (IcpThresh in the RTL's top), highest first as the model reads it.
    The parameter lists its bytes lowest first, so its last entry is IcpThresh[7:0]."""
    found = ICP_TABLE.search(Path(path).read_text())
    if not found:
        raise RuntimeError(f"{path}: no IcpThresh parameter")
    entries = [e.strip() for e in found.group(1).split(",")]
    values = []
    for entry in entries:
        m = re.fullmatch(r"8'd(\d+)", entry)
        if not m:
            raise RuntimeError(f"{path}: IcpThresh entry {entry!r} is not 8'dN")
        values.append(int(m.group(1)))
    if len(values) != 7 or values != sorted(values):
        raise RuntimeError(f"{path}: IcpThresh must be seven ascending entries ({values})")
    return values[::-1]


# --- the few figures a step response needs

STEP_VC_DELTA_V = 0.05


def loop_parameters_for(corner, band, icp, vc_v):
    """Parameters for sampled.step_response at one band, ICP code and control voltage.

    Measures the filter, the pump at ICP 3 and the code given, the ring in that band at vc_v
    and 50 mV either side, the window and injection offset there, and the charge of one
    comparison. Left at design values because a small step does not reach them (listed in
    "design_values"): the hold levels, the other bands (the measured one scaled by a fixed
    band ratio), the EARLY flip (0), WIDE (50 ps), the time-out (20 ns), and the late clip
    (the window's close after FB plus one DN width). icp_thresh is all zero."""
    lf = filter_values(corner)
    pump = pump_currents(corner, codes=(icp,), hold_levels=False)
    process = _process(corner)
    vcs = [vc_v - STEP_VC_DELTA_V, vc_v, vc_v + STEP_VC_DELTA_V]
    first = guess(process, band)
    freqs = ring_points(corner, [(band, v) for v in vcs], [first] * 3, slack=0.35)
    if not freqs[0] < freqs[1] < freqs[2]:
        raise DesignFailure(f"ring: band {band} does not speed up with VC ({freqs})")
    table = [[f * (1 + 0.058 * band) / (1 + 0.058 * b) for f in freqs] for b in BANDS]
    pfd = _pfd_figures(corner, band, vc_v, freqs[1], pump, flags=False)
    return {
        "corner": corner.name,
        "generated_by": f"model.characterise.loop_parameters_for(band {band}, ICP {icp}, "
                        f"VC {vc_v:.3f} V), corner {corner.name}",
        "vdd_v": corner.vdd, "ring_vc_v": vcs, "ring_hz": table,
        "ring_measured_band": band, "hold_v": pump["hold_v"],
        "pump_vc_v": pump["pump_vc_v"], "pump_up_a": pump["pump_up_a"],
        "pump_dn_a": pump["pump_dn_a"], "pump_measured_codes": pump["pump_measured_codes"],
        **pfd, "timeout_s": 20e-9, **lf, "icp_thresh": [0] * 7,
        "design_values": ["hold_v", "ring_hz of other bands", "early_flip_s", "wide_s",
                          "timeout_s", "window_close_s"],
    }
