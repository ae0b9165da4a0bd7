"""Injected ring on its real loads, shared by the align and offset benches."""

import os
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path.cwd()
sys.path.insert(0, str(ROOT))
from model import characterise, measure  # noqa: E402

VC_MAP_V = 0.85
TUNE_VC_V = (0.55, 0.75, 0.95, 1.15)
# First tuning levels: the map's own 0.85 V point brackets 8 fref from above for every band
# but the fastest, so one level below it usually does; the rest of TUNE_VC_V only if not.
FIRST_LEVELS_BELOW = (0.75,)
FIRST_LEVELS_ABOVE = (0.95, 1.15)
SEGMENT_S = 5.5e-9
MAP_START_S = 10e-9
# Read the ring 12 ns after a VC step because its rail bias settles with a time constant near
# 1.6 ns (0.95 V, ff). A band step settles within its first period. Read 1 ns after the step,
# the tuning set the 640 MHz setting 13 % fast at ff.
BAND_SETTLE_S = 1e-9
VC_SETTLE_S = 12e-9
TUNE_TOLERANCE = 0.01
TUNE_ROUNDS = 3
SETTINGS = (("640", 80e6), ("800", 100e6))
MAXSTEP_S = 20e-12
# The ALIGN decks step at a fiftieth of the ring cycle (31 ps at 640 MHz, 25 ps at 800 MHz), as
# for any frequency read: their cycle counts, SEL rises and AL lags matched the 20 ps run at tt.
# The offset decks keep 20 ps because at Tring/50 their late DN widths moved by up to 22 ps
# against a 1000 ps limit.
SCENARIO_STEPS = 50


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
    # Write .spiceinit only when it differs: two scenario decks may start side by side
    init = WORK / ".spiceinit"
    if not init.exists() or init.read_text() != SPICEINIT:
        init.write_text(SPICEINIT)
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


def band_pwl_sources(codes, times):
    """BAND bits stepping to codes[j] at times[j] (j >= 1), 20 ps edges."""
    lines = []
    for k in range(4):
        pts = [(0.0, VDD * ((codes[0] >> k) & 1))]
        for j in range(1, len(codes)):
            pts += [(times[j], pts[-1][1]), (times[j] + 20e-12, VDD * ((codes[j] >> k) & 1))]
        lines.append(f"VB{k} b{k} 0 {pwl(pts)}")
    return "\n".join(lines)


def scenario_step(fref):
    return 1.0 / (8 * fref) / SCENARIO_STEPS


def deck(title, sources, t_stop, probes, ics="", extra_control="", maxstep=MAXSTEP_S):
    """The ring, multiplexer, select counter and PFD on their real loads, as in the div bench."""
    return f"""* {title}
.include {HEADER}
.include {NETLIST}
{characterise.block_includes()}VDD vdd 0 {VDD:g}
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
* loose reltol as in the loop bench: edges are read on a 20-31 ps grid (maxstep)
.options klu method=trap reltol=1e-3
* Keep only the probes: with every node kept a 300 ns deck grows by about 0.45 GB. The card
* form, not a save command in .control, which ran 50 ns of the offset deck 1.5 times slower.
.save {" ".join(probes)}
.control
set wr_singlescale
set numdgt=15
tran 10p {t_stop:.6e} 0 {maxstep:g} uic
wrdata {title.split()[0]}.dat {" ".join(probes)}
{extra_control}
.endc
.end
"""


def read(name, probes, names):
    return measure.read_wrdata(str(WORK / f"{name}.dat"), names, single_scale=True)


def ring_periods(tag, name, segments):
    """Free-running ring period of each (VC, band) segment, INJ low, read at PH0."""
    changes, reads = [], []
    t = 0.0
    for j, (v, c) in enumerate(segments):
        vc_step = j == 0 or v != segments[j - 1][0]
        settle = VC_SETTLE_S if vc_step else BAND_SETTLE_S
        start = MAP_START_S if j == 0 else t
        changes.append(t)
        reads.append((start + settle, start + settle + SEGMENT_S - BAND_SETTLE_S))
        t = reads[-1][1]
    vcs = [(0.0, segments[0][0])]
    for j, (v, _) in enumerate(segments[1:], 1):
        vcs += [(changes[j], vcs[-1][1]), (changes[j] + 100e-12, v)]
    t_stop = reads[-1][1]
    sources = "\n".join([
        f"VVC vc 0 {pwl(vcs)}",
        band_pwl_sources([c for _, c in segments], changes),
        "VINJ inj 0 0", "VAL align 0 0", "VREF refs 0 0"])
    ngspice(tag, name, deck(f"{name} ring map", sources, t_stop, ["v(ph0)"]))
    w = measure.read_wrdata(str(WORK / f"{name}.dat"), ["ph0"], single_scale=True)
    rises = measure.crossings(w["t"], w["ph0"], VDD / 2)
    out = []
    for seg, (t1, t2) in zip(segments, reads):
        r = rises[(rises > t1) & (rises < t2)]
        if r.size < 2:
            raise RuntimeError(f"{name}: {r.size} PH0 rises at VC {seg[0]:.3f} V, band {seg[1]}")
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


def _bracket(points, target):
    """The two neighbouring (VC, frequency) points whose frequencies enclose target, or None."""
    known = sorted(points.items())
    for a, b in zip(known, known[1:]):
        if a[1] <= target <= b[1]:
            return a, b
    return None


def tune(tag):
    """For each setting, the slowest band at or above 8 x fref at 0.85 V (the fastest band if
    none is), then VC by interpolation between the tuning levels that bracket it, checked on a
    settled ring and corrected by the secant until within TUNE_TOLERANCE."""
    t0 = time.time()
    table = ring_periods(tag, "map", [(VC_MAP_V, c) for c in range(16)])
    freq = {c: 1.0 / p for (_, c), p in table}
    log(tag, "map at 0.85 V: " + ", ".join(f"{c}:{freq[c] / 1e6:.0f}" for c in range(16)))
    choice = {}
    for label, fref in SETTINGS:
        above = [c for c in range(16) if freq[c] >= 8 * fref]
        pool = above if above else list(range(16))
        pick = min if above else max
        choice[label] = pick(pool, key=lambda c: freq[c])
    # Ring at the first levels on each side of the map's point, the other levels if needed
    points = {c: {VC_MAP_V: freq[c]} for c in set(choice.values())}
    levels = {}
    for label, fref in SETTINGS:
        band = choice[label]
        below = freq[band] >= 8 * fref
        levels.setdefault(band, set()).update(FIRST_LEVELS_BELOW if below else FIRST_LEVELS_ABOVE)
    for round_name in ("tune", "tune2"):
        segments = [(v, c) for v in TUNE_VC_V for c in sorted(levels) if v in levels[c]]
        if not segments:
            break
        for (v, c), p in ring_periods(tag, round_name, segments):
            points[c][v] = 1.0 / p
        levels = {}
        for label, fref in SETTINGS:
            band = choice[label]
            if _bracket(points[band], 8 * fref) is None:
                rest = set(TUNE_VC_V) - set(points[band])
                if rest:
                    levels.setdefault(band, set()).update(rest)

    # Coarse VC from the bracketing levels
    vc = {}
    slope = {}
    for label, fref in SETTINGS:
        band = choice[label]
        target = 8 * fref
        known = sorted(points[band].items())
        log(tag, f"{label} MHz setting, band {band}: "
            + ", ".join(f"{f / 1e6:.0f} MHz at {v} V" for v, f in known))
        bracket = _bracket(points[band], target)
        if bracket is None:
            raise RuntimeError(f"{label} MHz: band {band} does not reach {target / 1e6:.0f} MHz "
                               f"between VC {TUNE_VC_V[0]} and {TUNE_VC_V[-1]} V ("
                               + ", ".join(f"{f / 1e6:.0f}" for _, f in known) + " MHz)")
        (v_lo, f_lo), (v_hi, f_hi) = bracket
        slope[label] = (f_hi - f_lo) / (v_hi - v_lo)
        vc[label] = v_lo + (target - f_lo) / slope[label]

    # Check on a settled ring and correct
    history = {label: [] for label, _ in SETTINGS}
    pending = [label for label, _ in SETTINGS]
    for attempt in range(1, TUNE_ROUNDS + 1):
        segments = [(vc[label], choice[label]) for label in pending]
        table = ring_periods(tag, f"check{attempt}", segments)
        still = []
        for label, (_, period) in zip(pending, table):
            target = 8 * dict(SETTINGS)[label]
            f = 1.0 / period
            history[label].append((vc[label], f))
            error = f / target - 1
            log(tag, f"{label} MHz setting, check {attempt}: {f / 1e6:.1f} MHz at VC "
                f"{vc[label]:.4f} V ({error * 100:+.2f} %)")
            if abs(error) <= TUNE_TOLERANCE:
                continue
            if len(history[label]) > 1:
                (v1, f1), (v2, f2) = history[label][-2:]
                if f2 != f1 and v2 != v1:
                    slope[label] = (f2 - f1) / (v2 - v1)
            vc[label] += (target - f) / slope[label]
            if not TUNE_VC_V[0] <= vc[label] <= TUNE_VC_V[-1]:
                raise RuntimeError(f"{label} MHz: band {choice[label]} needs VC {vc[label]:.3f} V "
                                   f"for {target / 1e6:.0f} MHz, outside {TUNE_VC_V[0]} to "
                                   f"{TUNE_VC_V[-1]} V")
            still.append(label)
        pending = still
        if not pending:
            break
    if pending:
        raise RuntimeError("ring not tuned within "
                           f"{TUNE_TOLERANCE * 100:.0f} % after {TUNE_ROUNDS} checks: "
                           + "; ".join(f"{label} MHz at " + ", ".join(
                               f"{v:.4f} V {f / 1e6:.1f} MHz" for v, f in history[label])
                               for label in pending))

    result = {}
    for label, fref in SETTINGS:
        result[label] = (choice[label], vc[label], fref)
        log(tag, f"{label} MHz setting: band {choice[label]}, VC {vc[label]:.4f} V, "
            f"REF {fref / 1e6:.0f} MHz")
    log(tag, f"tuning took {time.time() - t0:.0f} s")
    return result
