"""Injected ring on its real loads, shared by the align and offset benches."""

import os
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path.cwd()
sys.path.insert(0, str(ROOT))
from model import measure  # noqa: E402

VC_MAP_V = 0.85
TUNE_VC_V = (0.55, 0.75, 0.95, 1.15)
SEGMENT_S = 5.5e-9
MAP_START_S = 10e-9
SETTINGS = (("640", 80e6), ("800", 100e6))
MAXSTEP_S = 20e-12


def env(name):
    value = os.environ.get(name)
    if not value:
        raise SystemExit(f"${name} is not set (run through signoff)")
    return value


WORK = Path(env("SIGNOFF_DIR"))
HEADER = env("SIGNOFF_HEADER")
NETLIST = env("SIGNOFF_NETLIST")
VDD = float(env("SIGNOFF_VDD"))
CORNER = os.environ.get("SIGNOFF_CORNER", "?")


def log(tag, msg):
    print(f"{tag}: {msg}".replace("=", ":"), file=sys.stderr, flush=True)


SPICEINIT = """set num_threads=1
set ng_nomodcheck
set norefvalue
set numdgt=10
set ngbehavior=hsa
optran 1 1 1 50p 60n 0
"""


def ngspice(tag, name, deck):
    """Run DECK as WORK/name.sp in batch and return its log; raise on any failure."""
    (WORK / ".spiceinit").write_text(SPICEINIT)
    sp = WORK / f"{name}.sp"
    out = WORK / f"{name}.log"
    sp.write_text(deck)
    t0 = time.time()
    res = subprocess.run(["ngspice", "-b", "-o", str(out), str(sp)], cwd=WORK,
                         stdout=subprocess.DEVNULL, stderr=subprocess.STDOUT)
    text = out.read_text(errors="replace") if out.exists() else ""
    log(tag, f"{name}: ngspice exit {res.returncode} after {time.time() - t0:.0f} s")
    bad = [ln for ln in text.splitlines()
           if ln.lower().startswith(("error", "fatal")) or "timestep too small" in ln.lower()]
    if res.returncode != 0 or bad:
        raise RuntimeError(f"{name}: ngspice failed ({res.returncode}): "
                           + "; ".join(bad[:3]) + f" (see {out})")
    return text


def pwl(points):
    return "PWL(" + " ".join(f"{t:.6e} {v:g}" for t, v in points) + ")"


def step_source(name, node, changes, edge=100e-12):
    """Rail-level control stepping between 0 and VDD at the given (time, level) changes."""
    pts = [(0.0, VDD * changes[0][1])] if changes and changes[0][0] <= 0 else [(0.0, 0.0)]
    level = pts[0][1]
    for t, bit in changes:
        if t <= 0:
            continue
        pts += [(t, level), (t + edge, VDD * bit)]
        level = VDD * bit
    return f"{name} {node} 0 {pwl(pts)}"


def ref_source(rises, period, t_end, edge=100e-12):
    """REF pulses rising at the given times, high for half a period, 100 ps edges."""
    pts = [(0.0, 0.0)]
    for tr in rises:
        pts += [(tr, 0.0), (tr + edge, VDD), (tr + period / 2, VDD),
                (tr + period / 2 + edge, 0.0)]
    pts.append((max(t_end, pts[-1][0] + 1e-9), 0.0))
    return f"VREF refs 0 {pwl(pts)}"


def band_source(code):
    lines = []
    for k in range(4):
        bit = (code >> k) & 1
        lines.append(f"VB{k} b{k} 0 {VDD * bit:g}")
    return "\n".join(lines)


def band_pwl_sources(codes, t_first, segment):
    """BAND bits stepping through codes, one each segment from t_first, 20 ps edges."""
    lines = []
    for k in range(4):
        pts = [(0.0, VDD * ((codes[0] >> k) & 1))]
        for j in range(1, len(codes)):
            t = t_first + j * segment
            pts += [(t, pts[-1][1]), (t + 20e-12, VDD * ((codes[j] >> k) & 1))]
        lines.append(f"VB{k} b{k} 0 {pwl(pts)}")
    return "\n".join(lines)


def deck(title, sources, t_stop, probes, ics="", extra_control=""):
    """The ring, multiplexer, select counter and PFD on their real loads, as in the div bench."""
    return f"""* {title}
.include {HEADER}
.include {NETLIST}
VDD vdd 0 {VDD:g}
{sources}
* VBR as the bias block presents it
IBR vdd vbr 20u
XBR vbr vbr 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=9.16 ps=9.16
RREF refs ref 50
CREF ref 0 100f
XDL ref vc b3 b2 b1 b0 sel selb vbr outp outn ph7 ph6 ph5 ph4 ph3 ph2 ph1 ph0 refo fbo vdd 0 dline
XDV ph7 ph6 ph5 ph4 ph3 ph2 ph1 ph0 refo inj align sel selb win ckd slip vdd 0 div8
XPF refo fbo win up upb dn dnb early wide vdd 0 pfd
* next stages: the pump's switch lines, the logic's inputs, the output buffer's input
CU1 up 0 8f
CU2 upb 0 8f
CU3 dn 0 8f
CU4 dnb 0 8f
CU5 early 0 2f
CU6 wide 0 2f
XLC ckd 0 0 vdd vdd ckdl sky130_fd_sc_hd__buf_1
XLS slip 0 0 vdd vdd slipl sky130_fd_sc_hd__buf_1
COP outp 0 5f
CON outn 0 5f
{ics}
* loose reltol as in the loop bench: edges are read on a 20 ps grid
.options klu method=trap reltol=1e-3
.control
set wr_singlescale
set numdgt=15
tran 10p {t_stop:.6e} 0 {MAXSTEP_S:g} uic
wrdata {title.split()[0]}.dat {" ".join(probes)}
{extra_control}
.endc
.end
"""


def read(name, probes, names):
    return measure.read_wrdata(str(WORK / f"{name}.dat"), names, single_scale=True)


def ring_periods(tag, name, vc_levels, codes):
    """Free-running ring period of each (VC, band) segment, INJ low, read at PH0."""
    segments = [(v, c) for v in vc_levels for c in codes]
    vcs = [(0.0, segments[0][0])]
    for j, (v, _) in enumerate(segments[1:], 1):
        t = MAP_START_S + j * SEGMENT_S
        vcs += [(t, vcs[-1][1]), (t + 100e-12, v)]
    band_codes = [c for _, c in segments]
    t_stop = MAP_START_S + len(segments) * SEGMENT_S
    sources = "\n".join([
        f"VVC vc 0 {pwl(vcs)}",
        band_pwl_sources(band_codes, MAP_START_S, SEGMENT_S),
        "VINJ inj 0 0", "VAL align 0 0", "VREF refs 0 0"])
    ngspice(tag, name, deck(f"{name} ring map", sources, t_stop, ["v(ph0)"]))
    w = measure.read_wrdata(str(WORK / f"{name}.dat"), ["ph0"], single_scale=True)
    rises = measure.crossings(w["t"], w["ph0"], VDD / 2)
    out = []
    for j, seg in enumerate(segments):
        t1 = MAP_START_S + j * SEGMENT_S + 1.0e-9
        t2 = MAP_START_S + (j + 1) * SEGMENT_S
        r = rises[(rises > t1) & (rises < t2)]
        if r.size < 2:
            raise RuntimeError(f"{name}: {r.size} PH0 rises at VC {seg[0]} V, band {seg[1]}")
        out.append((seg, (r[-1] - r[0]) / (r.size - 1)))
    return out


def sweep_mode():
    """GAVOTTE_SWEEP: unset for the reduced set, "full", or "full:K/N" for the K-th of N slices
    of the full set (each slice stays inside the bench's time-out)."""
    value = os.environ.get("GAVOTTE_SWEEP", "")
    if not value:
        return False, 1, 1
    if value == "full":
        return True, 1, 1
    try:
        mode, part = value.split(":")
        k, n = (int(x) for x in part.split("/"))
    except ValueError:
        raise SystemExit(f"GAVOTTE_SWEEP {value!r}: expected full or full:K/N") from None
    if mode != "full" or not 1 <= k <= n:
        raise SystemExit(f"GAVOTTE_SWEEP {value!r}: expected full or full:K/N")
    return True, k, n


def tune(tag):
    """For each setting, the slowest band at or above 8 x fref at 0.85 V (the fastest band if
    none is), then VC by linear interpolation between the two tuning levels that bracket it."""
    t0 = time.time()
    table = ring_periods(tag, "map", [VC_MAP_V], list(range(16)))
    freq = {c: 1.0 / p for (_, c), p in table}
    log(tag, "map at 0.85 V: " + ", ".join(f"{c}:{freq[c] / 1e6:.0f}" for c in range(16)))
    choice = {}
    for label, fref in SETTINGS:
        above = [c for c in range(16) if freq[c] >= 8 * fref]
        pool = above if above else list(range(16))
        pick = min if above else max
        choice[label] = pick(pool, key=lambda c: freq[c])
    bands = sorted(set(choice.values()))
    table = ring_periods(tag, "tune", list(TUNE_VC_V), bands)
    per = {(v, c): p for (v, c), p in table}
    result = {}
    for label, fref in SETTINGS:
        band = choice[label]
        target = 8 * fref
        points = [(v, 1.0 / per[(v, band)]) for v in TUNE_VC_V]
        bracket = [(a, b) for a, b in zip(points, points[1:]) if a[1] <= target <= b[1]]
        if not bracket:
            raise RuntimeError(f"{label} MHz: band {band} does not reach {target / 1e6:.0f} MHz "
                               f"between VC {TUNE_VC_V[0]} and {TUNE_VC_V[-1]} V ("
                               + ", ".join(f"{f / 1e6:.0f}" for _, f in points) + " MHz)")
        (v_lo, f_lo), (v_hi, f_hi) = bracket[0]
        vc = v_lo + (target - f_lo) * (v_hi - v_lo) / (f_hi - f_lo)
        result[label] = (band, vc, fref)
        log(tag, f"{label} MHz setting: band {band}, VC {vc:.3f} V, REF {fref / 1e6:.0f} MHz")
    log(tag, f"tuning took {time.time() - t0:.0f} s")
    return result
