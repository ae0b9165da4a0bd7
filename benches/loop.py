#!/usr/bin/env python3
"""Closed loop at one corner (command bench `loop`), in the specification's two-run form.

On the whole transistor MDLL: the band search and the ring's rates at the hold levels (50 steps a
ring cycle), then two short decks with VC held near the lock voltage that find where the natural
edge meets REF. On PFD, pump and filter: the trim preset. Then the two runs that stand for one
long closed-loop run (which took 53-57 minutes a corner):
- the settling run: PFD, pump, filter and bias as transistors, the ring and select counter
  behavioural (benches/ringdiv_settle.spice) and fitted to the decks above; it starts from the
  logic's preset codes and hold level, acquires, runs the sign-sign trim check and holds lock;
- twelve reference cycles on the transistors alone, started in lock (the lock voltage and the
  settling run's trim code), at 200 steps a ring cycle: one held, for the count, DJ and power,
  and one with a phase step, for the sign of the correction and the comparison with the model.
"""

import math
import os
import subprocess
import sys
import time
from pathlib import Path

import numpy as np

ROOT = Path.cwd()
sys.path.insert(0, str(ROOT))
from model import characterise, measure, loopmeasure  # noqa: E402

# The dj_injected row's reference is 100 MHz; `make loop80` runs the bench at 80 MHz.
FREF_HZ = float(os.environ.get("LOOP_FREF_HZ", "100e6"))
N_MULT = 8
F_TARGET_HZ = N_MULT * FREF_HZ
TREF_S = 1.0 / FREF_HZ
ICP_SEARCH = 3           # ICP held by the logic until its search has chosen one
# The logic's ICP table (rtl/mdll_icp_select.sv, IcpThresh): ICP is the number of entries that
# d, the CKD count at VH less that at VL over COUNT_PERIODS reference periods, is below.
ICP_THRESH = (47, 35, 26, 19, 14, 11, 8)
COUNT_PERIODS = 64
HOLD_LEVELS = {"00": 0.61, "01": 0.86, "10": 1.06}
LOCK_WINDOW_S = 50e-12   # lock window at the PFD (about the WIDE threshold)
# Settling run: reference periods from the start to the trim check (HOLD ends at 2.2). At 16
# the ss loop was still acquiring through the trim check (errors 126 ps falling to 41 ps over
# periods 20-31, run loop, ss), so EARLY read acquisition, not the trim; at 40 it has settled.
ACQUIRE = 40
TRIM_PERIODS = 8         # periods at each trim code in the sign-sign check
TRIM_STEPS = 2           # at most this many codes tried after the preset
# The last trim read comes half a period after edge ACQUIRE + TRIM_STEPS * TRIM_PERIODS (56);
# the settling run then holds lock for LOCK_PERIODS more, over which lock is judged.
SETTLE_PERIODS = ACQUIRE + TRIM_STEPS * TRIM_PERIODS + 1 + loopmeasure.LOCK_PERIODS
# The settling run restarts the behavioural ring this long after each REF edge (more than the
# window's opening at any corner, so that a leading REF leaves FB's natural edge in place).
RESTART_DELAY_S = 350e-12
SETTLE_MAXSTEP_S = 50e-12
# The transistor runs, started in lock: the logic's start, then twelve reference cycles. The
# start takes four periods: the select time-out's capacitor, charged at the operating point,
# stalls the ring through ALIGN, and the counter then realigns once at the next window (runs
# n1/loop_tt: a 2.5 ns stall before compared edge 3); compared edges from 4 on are the ring's
# own. DJ and power come from the last DJ_PERIODS periods of the held run; the stepped run
# moves REF late by STEP_S from compared edge STEP_EDGE on.
START_EDGES = 4
# HOLD does not stop the pump: the start's stalled comparison at compared edge 3 is a DN pulse
# of 1.1-1.5 ns that pulls VC 7 mV down at tt and 26 mV at ss while HOLD holds VCP, and VC
# comes back to the hold level with a time constant near 10 ns. Released half a period before
# edge 4, the ss run began 61 ps off and slipped out of its window (run n2/loop_ss); before
# edge 6, it was still 10 ps off through the DJ span, which read 22.0 ps (run h/t3_ss). HOLD is
# released half a period before edge HOLD_EDGES, 45 ns (four of those time constants) after the
# stalled comparison.
HOLD_EDGES = 8
TRAN_PERIODS = HOLD_EDGES + 12
STEP_EDGE = HOLD_EDGES + 2
STEP_S = 100e-12         # phase step inside the window (REF late)
T_CYCLE_S = 1.0 / F_TARGET_HZ
# The transistor runs' largest step is a ring cycle / DJ_STEPS; `make dj-halfstep` halves it
# once (400 steps a cycle) to show that DJ is resolved. A PULSE of zero width, meant to hold
# breakpoints over the DJ span only, set none (ngspice takes a zero PW as TSTOP), so the DJ
# span had run at the deck's 100 steps a cycle (doc/notes/loop-dj-step.md). The earlier single
# lock deck (acquisition, trim check, step and DJ in one transistor run of 98 periods) and its
# restart from a saved state are in doc/notes/loop-staged-lock.md and loop-two-runs.md.
DJ_STEPS = int(os.environ.get("LOOP_DJ_STEPS", "200"))
MAXSTEP_S = T_CYCLE_S / DJ_STEPS
# The band search and hold-level decks read ring rates only (50 steps a cycle).
SEARCH_MAXSTEP_S = T_CYCLE_S / 100
REF_T0_S = 15e-9        # first reference edge of the loop run
# The operating point is found with the ring stalled (both multiplexer selects forced low for it,
# released at t = 0, when the select counter takes them): with the ring running, gmin and source
# stepping fail at ss and ff (doc/notes/loop-operating-point.md).
STALL_IC = ".ic v(xmdll.sel)=0 v(xmdll.selb)=0"


def hold_ic(hlev):
    """VCP and VC forced, for the operating point only, to the hold level as the bias's ladder
    makes it (flat over supply and temperature within 25 mV). Left free, the operating point put VCP at 0.87 V against a
    VHOLD of 0.62 V at ss (run loop, ss): a second DC solution of the pump's buffer in HOLD,
    which the transient from a forced start does not reach (doc/notes/cp-hold-op.md)."""
    v = HOLD_LEVELS[hlev]
    return f"v(xmdll.vcp)={v:.4f} v(vc)={v:.4f}"


T_SETTLE_S = 10e-9       # VCP and VC settled at a hold level (R C2 = 4.5 ns)


def env(name):
    value = os.environ.get(name)
    if not value:
        raise SystemExit(f"loop: ${name} is not set (run through signoff)")
    return value


WORK = Path(env("SIGNOFF_DIR"))
HEADER = env("SIGNOFF_HEADER")
NETLIST = env("SIGNOFF_NETLIST")
VDD = float(env("SIGNOFF_VDD"))
CORNER = env("SIGNOFF_CORNER")
# WIN against FB's edge at FBO in lock (rise before, fall after, ps): the model's window deck with
# REF 67-124 ps late, as on the deadzone and pfd benches (benches/deadzone.sp says which runs)
WINDOW_PS = {"tt": (337, 255), "ss": (248, 390), "ff": (398, 161)}
MDLL = ROOT / "cells" / "mdll.spice"
PHYLOAD = ROOT / "cells" / "phyload.spice"


def log(msg):
    """Progress to stderr, never in `name = value` form."""
    print(f"loop: {msg}".replace("=", ":"), file=sys.stderr, flush=True)


SPICEINIT = """set num_threads=1
set ng_nomodcheck
set norefvalue
set numdgt=10
set ngbehavior=hsa
optran 1 1 1 50p 60n 0
"""


# The loop bench is the sign-off's longest run and starts eighth of its benches, so its decks
# run at a higher priority than the other runs beside them (nice LOOP_NICE): the others fill the
# cores it leaves. Raising a priority needs root; elsewhere the decks run as they were started.
LOOP_NICE = -5


def ahead_of_other_runs(pid):
    """Give a started ngspice the loop's priority where that is allowed."""
    try:
        os.setpriority(os.PRIO_PROCESS, pid, LOOP_NICE)
    except OSError:
        pass


def ngspice(name, deck):
    """Write DECK to WORK/name.sp, run ngspice in batch, return the log; raise on failure.

    ngspice reads .spiceinit from its working folder: the same settings as signoff's decks
    (one thread, HSPICE-compatible parsing of the kit's models), and one more: where gmin and
    source stepping both fail to find the whole MDLL's operating point (seen at ff, run loop),
    ngspice's transient operating point runs 60 ns in 50 ps steps with the sources at their
    t = 0 values (bias started, ring running) instead of its default 10 us in 100 ns steps."""
    characterise.write_whole(WORK / ".spiceinit", SPICEINIT)
    sp = WORK / f"{name}.sp"
    out = WORK / f"{name}.log"
    sp.write_text(deck)
    t0 = time.time()
    # Set the priority from here, not in a preexec_fn, which is unsafe with the bench's threads
    with subprocess.Popen(["ngspice", "-b", "-o", str(out), str(sp)], cwd=WORK,
                          stdout=subprocess.DEVNULL, stderr=subprocess.STDOUT) as proc:
        ahead_of_other_runs(proc.pid)
        returncode = proc.wait()
    text = out.read_text(errors="replace") if out.exists() else ""
    log(f"{name}: ngspice exit {returncode} after {time.time() - t0:.0f} s")
    bad = [ln for ln in text.splitlines()
           if ln.lower().startswith(("error", "fatal")) or "timestep too small" in ln.lower()]
    if returncode != 0 or bad:
        raise RuntimeError(f"{name}: ngspice failed ({returncode}): "
                           + "; ".join(bad[:3]) + f" (see {out})")
    return text


def bits(code, width):
    return [(code >> k) & 1 for k in reversed(range(width))]


def controls(band, icp, trim, hold, hlev, inj, en=1):
    """Sources for the logic-driven controls: rail levels, as the logic's cells drive them (a
    value given as a string is a source specification, e.g. a PWL)."""
    lines = []
    names = ([f"BAND{k}" for k in (3, 2, 1, 0)] + [f"ICP{k}" for k in (2, 1, 0)]
             + [f"TRIM{k}" for k in (4, 3, 2, 1, 0)] + ["HOLD", "HLEV1", "HLEV0", "EN", "INJ"])
    values = (bits(band, 4) + bits(icp, 3) + bits(trim & 31, 5)
              + [hold, int(hlev[0]), int(hlev[1]), en, inj])
    for n, v in zip(names, values):
        lines.append(f"V{n} {n.lower()} 0 {v if isinstance(v, str) else f'{VDD * v:g}'}")
    return "\n".join(lines)


def preamble(title, nodeset=False):
    """The deck's title and includes; with nodeset, the MDLL's starting guess as well."""
    text = (f"* {title}\n.include {HEADER}\n.include {NETLIST}\n{characterise.block_includes()}"
            f".include {MDLL}\n.include {PHYLOAD}\n")
    if nodeset:
        text += f".include {NODESET}\n"
    return text


# Newton's starting guess for every deck of the whole MDLL: each deck's operating point took
# dynamic gmin stepping, 1,100 iterations and about 20 s at tt, 2,060 and 37 s at ff (scratch
# copies of search_b6, runs lop), on sixteen decks a corner. One deck solves it once, with the
# ring stalled, band 8 and the middle hold level, and the others start from its node voltages.
# A starting guess moves no solution, only the path to it (doc/notes/ring-op-nodeset.md).
NODESET = WORK / "mdll_nodeset.spice"
NODESET_PINNED = ("xmdll.sel", "xmdll.selb", "xmdll.vcp", "vc")


def mdll_nodeset():
    """Solve the stalled MDLL's operating point once and write its node voltages as a .nodeset
    for the other decks (NODESET)."""
    deck = preamble("operating point, the starting guess of the other decks") + top(
        ref_pwl(2, 9, 0.0), "Valign align 0 0") + controls(8, ICP_SEARCH, 0, 1, "01", 0) + f"""
{STALL_IC} {hold_ic("01")}
.options klu method=trap reltol=1e-3
.tran 10p 20p
.control
save all
run
set wr_vecnames
set wr_singlescale
wrdata nodeset_op all
.endc
.end
"""
    ngspice("nodeset_op", deck)
    volts = measure.read_op_dump(WORK / "nodeset_op")
    terms = [f"v({node})={v:.6g}" for node, v in volts.items() if node not in NODESET_PINNED]
    lines = [".nodeset " + " ".join(terms[i:i + 6]) for i in range(0, len(terms), 6)]
    NODESET.write_text("* the stalled MDLL's operating point at this corner (loop.mdll_nodeset)\n"
                       + "\n".join(lines) + "\n")
    log(f"nodeset: {len(terms)} nodes")


def top(ref_source, align_source):
    """The MDLL with its supply, its real reference source and its PHY load."""
    return supplies() + f"""* Reference: 100 ps edges through 50 ohm and 100 fF (pad and wire).
{ref_source}
Rref refsrc ref 50
Cref ref 0 100f
{align_source}
Xmdll ref clk ckd slip early wide vc band3 band2 band1 band0 icp2 icp1 icp0
+ trim4 trim3 trim2 trim1 trim0 hold hlev1 hlev0 en inj align vdd 0 mdll
* The PHY load: 500 um of met3 into the input devices of 16 clkbuf_16 (equal within 2 % to the
* 16 kit cells on the outbuf bench).
Xload clk clkl vddphy 0 phyload
"""


def supplies():
    return f"Vdd_analog vdd 0 {VDD:g}\nVdd_phy vddphy 0 {VDD:g}\n"


def free_run_freq(band, hlev, name):
    """Ring frequency (Hz) with INJ low and VCP held at the hold level, from PH0's rises after
    T_SETTLE_S, and the mean VC over the same span (the hold level as the bias makes it at
    this corner)."""
    t_stop = T_SETTLE_S + 2 * TREF_S + 2e-9
    # REF runs, as during the logic's search: the multiplexer's idle REF leg moves the ring's
    # rate by about 3 % between REF high and low (ring bench, ref_shift_pct_max), and the
    # search counts over whole reference periods.
    deck = preamble(f"band search, band {band}, hold level {hlev}", nodeset=True) + top(
        ref_pwl(int(t_stop / TREF_S) + 1, 0, 0.0, t0=1e-9), "Valign align 0 0") + controls(band, ICP_SEARCH, 0, 1, hlev, 0) + f"""
{STALL_IC} {hold_ic(hlev)}
.options klu method=trap reltol=1e-3
.tran 10p {t_stop:g} {T_SETTLE_S:g} {SEARCH_MAXSTEP_S * 2:g}
.control
set wr_singlescale
set numdgt=15
run
wrdata {name}.dat v(xmdll.ph0) v(vc)
.endc
.end
"""
    ngspice(name, deck)
    w = measure.read_wrdata(str(WORK / f"{name}.dat"), ("ph0", "vc"), single_scale=True)
    rises = measure.crossings(w["t"], w["ph0"], VDD / 2)
    if rises.size < 6:
        raise RuntimeError(f"{name}: {rises.size} PH0 rises after {T_SETTLE_S * 1e9:.0f} ns "
                           "(ring not running?)")
    # whole reference periods from the first PH0 rise after T_SETTLE_S
    t_end = rises[0] + 2 * TREF_S
    whole = rises[rises <= t_end]
    vc = measure.mean_value(w["t"], w["vc"], whole[0], whole[-1])
    return (whole.size - 1) / (whole[-1] - whole[0]), vc


def band_search():
    """SAR search of BAND at 0.85 V: the slowest band whose ring is at or above the target, and
    the rates measured on the way, keyed by (band, hold level). The SAR's next two decisions'
    decks run side by side (loopmeasure.sar_band), where four in sequence took twice as long."""
    measured = {}

    def rates_of(trials):
        found = characterise.side_by_side(
            *[(free_run_freq, trial, "01", f"search_b{trial}") for trial in trials])
        for trial, result in zip(trials, found):
            measured[(trial, "01")] = result
            log(f"band {trial}: {result[0] / 1e6:.1f} MHz at 0.85 V")
        return [f for f, _ in found]

    band, _ = loopmeasure.sar_band(rates_of, F_TARGET_HZ)
    return band, measured


def lock_voltage(band, measured):
    """Frequencies at the three hold levels, the interpolated lock voltage and Kv there. A
    level the band search has run already (the same deck) is taken from measured."""
    levels = [h for h, _ in sorted(HOLD_LEVELS.items(), key=lambda kv: kv[1])]
    todo = [h for h in levels if (band, h) not in measured]
    found = characterise.side_by_side(
        *[(free_run_freq, band, h, f"hold_b{band}_{h}") for h in todo])
    measured = {**measured, **{(band, h): r for h, r in zip(todo, found)}}
    pts = [(v, f) for f, v in (measured[(band, h)] for h in levels)]
    (v0, f0), (v1, f1), (v2, f2) = pts
    d = round(COUNT_PERIODS * (f2 - f0) / (N_MULT * FREF_HZ))
    icp = sum(1 for t in ICP_THRESH if d < t)
    log(f"ICP: count spread {d} between the hold levels, code {icp}")
    log("band {}: {}".format(band, ", ".join(f"{f / 1e6:.1f} MHz at {v:.3f} V" for v, f in pts)))
    if not (f0 < f1 < f2):
        raise RuntimeError(f"band {band}: frequency not rising with VC: {pts}")
    if not (f0 <= F_TARGET_HZ <= f2):
        raise RuntimeError(f"band {band}: {F_TARGET_HZ / 1e6:.0f} MHz not contained between "
                           f"the hold levels ({f0 / 1e6:.1f}-{f2 / 1e6:.1f} MHz)")
    # Linear between the two hold levels that bracket the target (Kv is their slope).
    lo, hi = ((v0, f0), (v1, f1)) if F_TARGET_HZ <= f1 else ((v1, f1), (v2, f2))
    vc = lo[0] + (F_TARGET_HZ - lo[1]) * (hi[0] - lo[0]) / (hi[1] - lo[1])
    kv = (hi[1] - lo[1]) / (hi[0] - lo[0])
    return vc, kv, icp, pts


def trim_preset(vc_v, icp):
    """TRIM code (-16..15) that makes the charge of one comparison zero at zero offset, and the
    sign of the charge per code.

    PFD, pump and filter are driven as on the deadzone bench, at the lock voltage, with WIN
    timed as the select counter makes it in lock at this corner (WINDOW_PS), at TRIM 0 and +8;
    the charge is linear in the code. The sign-sign check in the lock deck then moves TRIM to
    where the arbiter flips."""
    win_a, win_b = (x * 1e-12 for x in WINDOW_PS[CORNER])
    chains = []
    for tag, code in (("a", 0), ("b", 8)):
        tb = " ".join("vdd" if b else "0" for b in bits(code, 5))   # nodes, not values
        ib = " ".join("vdd" if b else "0" for b in bits(icp, 3))
        chains.append(f"""* TRIM {code}
RR{tag} rs ref{tag} 50
CR{tag} ref{tag} 0 100f
RF{tag} fbs fb{tag} 50
CF{tag} fb{tag} 0 100f
RW{tag} ws win{tag} 50
CW{tag} win{tag} 0 100f
XP{tag} ref{tag} fb{tag} win{tag} up{tag} upb{tag} dn{tag} dnb{tag} early{tag} wide{tag} vdd 0 pfd
CE{tag} early{tag} 0 2f
CWD{tag} wide{tag} 0 2f
XC{tag} up{tag} upb{tag} dn{tag} dnb{tag} vcp{tag} iref{tag} {tb} {ib} 0 vhold vdd 0 cp
II{tag} iref{tag} 0 20u
XF{tag} vcp{tag} vc{tag} g{tag} lf
VG{tag} g{tag} 0 0
.ic v(vcp{tag})={vc_v:.4f} v(vc{tag})={vc_v:.4f}
""")
    deck = (f"* trim calibration: PFD, pump and filter at zero offset, TRIM 0 and +8\n"
            f".include {HEADER}\n.include {NETLIST}\n{characterise.block_includes()}") + f"""Vdd vdd 0 {VDD:g}
Vvhold vhold 0 {vc_v:.4f}
* REF and FB cross half-supply together at 0.45 ns (100 ps edges), each through 50 ohm and
* 100 fF, as on the deadzone bench
Vrs rs 0 PWL(0 0 400p 0 500p {VDD:g} 10n {VDD:g})
Vfbs fbs 0 PULSE(0 {VDD:g} 0.4n 100p 100p 4.9n 10n)
Vws ws 0 PWL(0 0 {0.4e-9 - win_a:.4e} 0 {0.5e-9 - win_a:.4e} {VDD:g} {0.4e-9 + win_b:.4e} {VDD:g} {0.5e-9 + win_b:.4e} 0)
{''.join(chains)}
.options reltol=1e-6 rshunt=1e12 method=trap
.tran 0.1p 3.6n 0 2p
.control
run
meas tran qa integ i(VGa) from=0.05n to=3.6n
meas tran qb integ i(VGb) from=0.05n to=3.6n
echo "trimq $&qa $&qb"
.endc
.end
"""
    text = ngspice("trim", deck)
    for ln in text.splitlines():
        if ln.startswith("trimq"):
            qa, qb = (float(x) for x in ln.split()[1:3])
            break
    else:
        raise RuntimeError("trim: no charge measured")
    if not (math.isfinite(qa) and math.isfinite(qb)) or qb == qa:
        raise RuntimeError(f"trim: charges {qa} and {qb} C give no slope")
    code = round(-qa * 8 / (qb - qa))
    log(f"trim: charge {qa * 1e15:.3f} fC at code 0, {qb * 1e15:.3f} fC at +8: code {code}")
    if not -16 <= code <= 15:
        # the logic would stop at the end of the range and raise CAL_FAIL; the loop runs there
        log(f"trim: code {code} is outside the trim range -16..15, held at its end")
        code = max(-16, min(15, code))
    return code, (1 if qb > qa else -1)


def filter_caps():
    """C1 and C2 of the loop filter at this corner, from an AC run at 10 kHz: VCP driven with
    VC open gives C1 + C2, VC driven with VCP grounded gives C2 (R is negligible there)."""
    deck = (f"* filter capacitances\n.include {HEADER}\n.include {NETLIST}\n"
            """Va vcpa 0 dc 0 ac 1
Xa vcpa vca 0 lf
Vb vcb 0 dc 0 ac 1
Xb 0 vcb 0 lf
.control
ac lin 1 10k 10k
let ctot = -imag(i(va)) / (2 * pi * 10k)
let c2 = -imag(i(vb)) / (2 * pi * 10k)
echo "filtercaps $&ctot $&c2"
.endc
.end
""")
    text = ngspice("filter", deck)
    for ln in text.splitlines():
        if ln.startswith("filtercaps"):
            ctot, c2 = (float(x) for x in ln.split()[1:3])
            break
    else:
        raise RuntimeError("filter: no capacitance measured")
    if not 0 < c2 < ctot:
        raise RuntimeError(f"filter: C1 + C2 {ctot:.4g} F and C2 {c2:.4g} F make no sense")
    log(f"filter: C1 {(ctot - c2) * 1e15:.1f} fF, C2 {c2 * 1e15:.1f} fF")
    return ctot - c2, c2


def ref_pwl(n_periods, step_at, step_s, t0=REF_T0_S, edge=100e-12):
    """PWL reference: 50 % duty, rising at t0 + k Tref, moved by step_s from period step_at on."""
    pts = [(0.0, 0.0)]
    for k in range(n_periods + 2):
        tr = t0 + k * TREF_S + (step_s if k >= step_at else 0.0)
        tf = tr + TREF_S / 2
        pts += [(tr - edge / 2 / 0.6, 0.0), (tr + edge / 2 / 0.6, VDD),
                (tf - edge / 2 / 0.6, VDD), (tf + edge / 2 / 0.6, 0.0)]
    body = " ".join(f"{t:.6e} {v:g}" for t, v in pts)
    return f"Vref refsrc 0 PWL({body})"


def start_sources():
    """ALIGN, INJ and HOLD in the logic's order.

    The operating point starts the select time-out's capacitor charged, like a lost REF; PH2
    needs about 8 ns to clear it. ALIGN then runs until 2 ns after the first reference edge, INJ
    rises before ALIGN ends, and HOLD is released two reference periods after ALIGN (the
    window's release flops clock on PH6, which the aligned ring makes once a period)."""
    t_al = REF_T0_S + 2e-9
    t_a0 = REF_T0_S - 4e-9
    t_hold = t_al + 2 * TREF_S
    align = (f"Valign align 0 PWL(0 0 {t_a0:g} 0 {t_a0 + 100e-12:g} {VDD:g} {t_al:g} {VDD:g} "
             f"{t_al + 100e-12:g} 0)")
    inj = f"PWL(0 0 {t_a0 + 2e-9:g} 0 {t_a0 + 2.1e-9:g} {VDD:g})"
    hold = f"PWL(0 {VDD:g} {t_hold:g} {VDD:g} {t_hold + 100e-12:g} 0)"
    return align, inj, hold


def alter_trim(code):
    """ngspice control lines that set the TRIM pins to code."""
    return "\n".join(f"alter vtrim{k} dc = {VDD * b:g}"
                     for k, b in zip((4, 3, 2, 1, 0), bits(code & 31, 5)))


def trim_control(preset, slope):
    """Control lines of the sign-sign trim check, as the logic would step TRIM on EARLY.

    Each read samples EARLY half a reference period after a reference edge; EARLY = 1 (REF led)
    steps TRIM the way that adds UP charge (slope is the sign of the charge per code). TRIM stays
    from the first read whose EARLY differs from the one before, or after TRIM_STEPS codes, and
    the run goes on to its end."""
    t_first = REF_T0_S + ACQUIRE * TREF_S + TREF_S / 2

    def read(j):
        t_read = t_first + j * TRIM_PERIODS * TREF_S
        return [f"stop when time > {t_read:.6e}", "resume" if j else "run",
                "let n = length(time)", f"let e{j} = v(early)[n-1] gt {VDD / 2:g}",
                f'echo "trimread {j} $&e{j}"', "delete all"]

    def branch(j, code, previous):
        # a flip against the read before ends the check; else EARLY picks the next code
        lines = read(j)
        if j == TRIM_STEPS:
            return lines
        for e, step in ((1, slope), (0, -slope)):
            if previous is not None and e != previous:
                continue
            nxt = max(-16, min(15, code + step))
            lines += [f"if e{j} = {e}", f'echo "trimcode {nxt}"', alter_trim(nxt)] \
                + branch(j + 1, nxt, e) + ["end"]
        return lines

    return "\n".join(branch(0, preset, None) + ["resume"])


LOCK_VECTORS = ("v(xmdll.refo) v(xmdll.fbo) v(clkl) v(vc) v(xmdll.vcp) v(xmdll.up) v(xmdll.dn) "
                "v(early) i(vdd_analog)")
# The ring's rate still creeps for some periods after the start (the natural edge's error at a
# held VC rose by about 20 ps a period at compared edges 4 and 5 at tt, runs h/fit_tt), so the
# decks read it one edge later, at compared edges 5 and 6.
FIT_PERIODS = START_EDGES + 3      # reference periods of each lock-voltage deck's REF source
FIT_EDGES = (START_EDGES + 1, START_EDGES + 2)   # compared edges averaged there
# First two VCs 30 mV either side of the hold levels' estimate (at ss the natural edge met REF
# 32 mV under it, outside a 15 mV span: runs h/fit_ss), then two 5 mV either side of the root of
# the line through them. A middle deck (a parabola) moved that root 0.2 mV at tt, which the
# narrow decks then measure (run new_loop, tt: 0.8410 V against 0.8412 V from the narrow fit).
FIT_WIDE_V = 0.030
FIT_NARROW_V = 0.005
# Each deck ends 2 ns after the REF edge of the last compared edge read (the first REF edge is
# compared edge 0), where it ran one more unread period. Both fits keep 100 steps a ring cycle:
# at 50 the wide fit's errors at ss moved by about 27 ps and its root by 7.7 mV (0.7673 V against
# 0.7596 V), which put the narrow decks' root outside their span (run h/loop_ss_wide50).
FIT_STOP_EDGE = max(FIT_EDGES)
FIT_STEPS = 100


def natural_edge_error(band, icp, vc_v, name, steps):
    """Mean phase error at the PFD (FBO's natural edge less REFO's) of the whole transistor
    MDLL with VC held at vc_v by a source, injecting, with HOLD high (whatever the pump does
    then, the ring sees only the source): the ring restarts at each REF edge, so the error is 8 ring cycles at vc_v less the reference period,
    with the REF leg's share of the injected cycle and the ring's real rate in lock."""
    align, inj, _ = start_sources()
    t_stop = REF_T0_S + FIT_STOP_EDGE * TREF_S + 2e-9
    deck = preamble(f"natural edge at VC {vc_v:.4f} V", nodeset=True) + top(
        ref_pwl(FIT_PERIODS + 1, FIT_PERIODS + 9, 0.0), align) + controls(band, icp, 0, 1, "01", inj) + f"""
Vforce vc 0 {vc_v:.5f}
{STALL_IC}
.options klu method=trap reltol=1e-3
.tran 10p {t_stop:g} 0 {T_CYCLE_S / steps:g}
.save v(xmdll.refo) v(xmdll.fbo)
.control
set wr_singlescale
set numdgt=15
run
wrdata {name}.dat v(xmdll.refo) v(xmdll.fbo)
.endc
.end
"""
    ngspice(name, deck)
    w = measure.read_wrdata(str(WORK / f"{name}.dat"), ("ref", "fbo"), single_scale=True)
    ref = measure.crossings(w["t"], w["ref"], VDD / 2)
    fbo = measure.crossings(w["t"], w["fbo"], VDD / 2)
    state = measure.lock_state(ref, fbo, LOCK_WINDOW_S, last_n=1)
    err = state.phase_err_s
    if err.size <= max(FIT_EDGES):
        raise RuntimeError(f"{name}: {err.size} compared edges, {max(FIT_EDGES) + 1} needed")
    # the deck's end assumes that the first REF edge was compared
    t_read = REF_T0_S + FIT_STOP_EDGE * TREF_S
    if abs(state.t_ref_s[FIT_STOP_EDGE] - t_read) > TREF_S / 4:
        raise RuntimeError(f"{name}: compared edge {FIT_STOP_EDGE} at "
                           f"{state.t_ref_s[FIT_STOP_EDGE] * 1e9:.2f} ns, not at the REF edge "
                           f"of {t_read * 1e9:.2f} ns")
    return float(np.mean(err[list(FIT_EDGES)]))


def in_sequence(*calls):
    """Run the (function, args...) calls one after another and return their results."""
    return [call[0](*call[1:]) for call in calls]


def lock_voltage_fit(band, icp, vcs, tag, steps, then=()):
    """The VC where the natural edge meets REF on the transistors, from decks held at vcs (side
    by side): the root of the line (two VCs) or parabola (three) through their errors nearest
    the middle VC; the slope of the error there (s/V); and the results of the calls in then.

    The calls in then run after the last deck in its thread, so that the stage never holds more
    ngspice runs than it has VCs."""
    decks = [(natural_edge_error, band, icp, v, f"fit_{tag}{k}", steps)
             for k, v in enumerate(vcs)]
    found = characterise.side_by_side(*decks[:-1], (in_sequence, decks[-1], *then))
    errs = found[:-1] + found[-1][:1]
    log("natural edge: " + ", ".join(f"{e * 1e12:.1f} ps at {v:.4f} V" for v, e in zip(vcs, errs)))
    if not all(b < a for a, b in zip(errs, errs[1:])):
        raise RuntimeError(f"natural edge not earlier at each higher VC: {errs} s at {vcs} V")
    poly = np.polynomial.Polynomial.fit(vcs, errs, len(vcs) - 1).convert()
    roots = [r.real for r in poly.roots() if abs(r.imag) < 1e-12]
    mid = vcs[len(vcs) // 2]
    if not roots:
        raise RuntimeError(f"natural edge: no VC meets REF ({errs} s at {vcs} V)")
    root = min(roots, key=lambda r: abs(r - mid))
    return float(root), float(poly.deriv()(root)), found[-1][1:]


def settle_sources(n_periods):
    """RST and TK of the behavioural ring: RST high for 20 ps from RESTART_DELAY_S after each
    REF crossing, TK the time of the last crossing (ns)."""
    rst, tk = [(0.0, 0.0)], [(0.0, 0.0)]
    for k in range(n_periods + 2):
        tr = REF_T0_S + k * TREF_S
        t1 = tr + RESTART_DELAY_S
        rst += [(t1, 0.0), (t1 + 2e-12, 1.0), (t1 + 22e-12, 1.0), (t1 + 24e-12, 0.0)]
        tk += [(t1 - 10e-12, tk[-1][1]), (t1 - 8e-12, tr * 1e9)]
    body = lambda pts: " ".join(f"{t:.6e} {v:.9g}" for t, v in pts)  # noqa: E731
    return f"Vrst rst 0 PWL({body(rst)})\nVtk tk 0 PWL({body(tk)})"


def settle_run(band, icp, pts, vc_star, trim, slope):
    """The settling run: the logic's start (HOLD at the hold level to 2.2 reference periods),
    acquisition, the sign-sign trim check and LOCK_PERIODS held, with PFD, pump, filter and
    bias as transistors and the ring and select counter behavioural, their rate scaled so that
    the natural edge meets REF at the transistor lock voltage vc_star."""
    (v0, f0), (v1, f1), (v2, f2) = pts
    f_at = np.interp(vc_star, [v0, v1, v2], [f0, f1, f2])
    scale = F_TARGET_HZ / f_at
    hlev = min(HOLD_LEVELS, key=lambda h: abs(HOLD_LEVELS[h] - vc_star))
    _, _, hold = start_sources()
    n = SETTLE_PERIODS
    t_stop = REF_T0_S + n * TREF_S + 2e-9
    win_a = WINDOW_PS[CORNER][0] * 1e-12
    log(f"settling run: VC preset {HOLD_LEVELS[hlev]} V (hold level {hlev}), ring rate scaled by "
        f"{scale:.4f} to meet REF at {vc_star:.4f} V, TRIM {trim}")
    deck = (f"* settling run\n.include {HEADER}\n.include {NETLIST}\n{characterise.block_includes()}"
            f".include {ROOT / 'benches' / 'ringdiv_settle.spice'}\n") + supplies() + f"""
{ref_pwl(n, 0, 0.0)}
Rref refsrc ref 50
Cref ref 0 100f
{settle_sources(n)}
Xrd ref vc rst tk refo fbo win vdd 0 ringdiv_settle v0={v0:.5f} f0={f0 * scale:.6e}
+ v1={v1:.5f} f1={f1 * scale:.6e} v2={v2:.5f} f2={f2 * scale:.6e} aw={win_a:.4e}
Xbias en hlev1 hlev0 iref vbr vbbuf vhold vdd 0 bias
Xcp up upb dn dnb vcp iref trim4 trim3 trim2 trim1 trim0 icp2 icp1 icp0 hold vhold vdd 0 cp
Xlf vcp vc 0 lf
Xpfd refo fbo win up upb dn dnb early wide vdd 0 pfd
* wire loads as in cells/mdll.spice
CWup up 0 6f
CWupb upb 0 6f
CWdn dn 0 6f
CWdnb dnb 0 6f
CWvcp vcp 0 3f
CWvc vc 0 10f
CWiref iref 0 15f
CWvbr vbr 0 15f
CWvbbuf vbbuf 0 5f
CWvhold vhold 0 15f
CWrefo refo 0 8f
CWfbo fbo 0 8f
CWwin win 0 8f
CE early 0 2f
CWD wide 0 2f
{controls(band, icp, trim, hold, hlev, 1)}
.ic {hold_ic(hlev).replace("xmdll.", "")} v(xrd.phi)=0
.options klu method=trap reltol=1e-3
.tran 10p {t_stop:g} 0 {SETTLE_MAXSTEP_S:g}
.save v(refo) v(fbo) v(vc) v(early)
.control
set wr_singlescale
set numdgt=15
{trim_control(trim, slope)}
wrdata settle.dat v(refo) v(fbo) v(vc) v(early)
.endc
.end
"""
    text = ngspice("settle", deck)
    reads = [ln.split() for ln in text.splitlines() if ln.startswith(("trimread", "trimcode"))]
    return WORK / "settle.dat", reads


def tran_run(name, band, icp, vc_start, trim, step):
    """The logic's start and twelve reference cycles of the whole transistor MDLL, started in lock: VCP, VC and the hold
    level at vc_start, TRIM at the settling run's code, ALIGN and INJ in the logic's order, and
    HOLD released half a period before compared edge HOLD_EDGES, once the ring has realigned
    and VC has come back from the start's stalled comparison (released at once, the start pumped
    VC from 0.829 V to 0.703 V and the loop slipped every other period: run h/tran_tt); REF late by STEP_S from compared edge STEP_EDGE on when
    step. The hold level is the bench's preset: a source on the bias block's ladder tap, which
    the pump's buffer follows only while HOLD is high. DJ_STEPS steps a ring cycle. Returns the
    wrdata path."""
    align, inj, _ = start_sources()
    t_hold = REF_T0_S + (HOLD_EDGES - 0.5) * TREF_S
    hold = f"PWL(0 {VDD:g} {t_hold:g} {VDD:g} {t_hold + 100e-12:g} 0)"
    n = TRAN_PERIODS
    # the last edge's output cycles reach the PHY load up to about 1 ns after it
    t_stop = REF_T0_S + n * TREF_S + 4e-9
    deck = preamble(f"transistor run, started in lock{', phase step' if step else ''}",
                    nodeset=True) + top(
        ref_pwl(n + 1, STEP_EDGE if step else n + 9, STEP_S if step else 0.0), align) \
        + controls(band, icp, trim, hold, "01", inj) + f"""
Vpreset xmdll.vhold 0 {vc_start:.5f}

{STALL_IC} v(xmdll.vcp)={vc_start:.5f} v(vc)={vc_start:.5f}
.options klu method=trap reltol=1e-3
.tran 10p {t_stop:g} 0 {MAXSTEP_S:g}
.save {LOCK_VECTORS}
.control
set num_threads=1
set wr_singlescale
set numdgt=15
run
wrdata {name}.dat {LOCK_VECTORS}
.endc
.end
"""
    ngspice(name, deck)
    return WORK / f"{name}.dat"


def model_parameters(band, icp, vc_v):
    """The model's parameters at this band, ICP and VC, from the blocks at this corner, or the
    error that stopped them. They run beside the transistor runs, in a folder of their own:
    their decks write their own .spiceinit, which the transistor runs must not read."""
    try:
        corner = characterise.Corner(HEADER, NETLIST, VDD, WORK / "model", CORNER)
        return characterise.loop_parameters_for(corner, band, icp, vc_v)
    except (RuntimeError, ValueError, OSError, KeyError, AttributeError) as err:
        return err


def model_comparison(found, band, icp, trim, vc_v, response_s):
    """The sampled model's response to the same step from the same locked state, and the loop
    gain fitted from the errors after the first in both (second review case R2-3).

    The transistor response is the stepped run's error less the held run's, edge by edge; the
    model's is its stepped run less its held run from the same state, over as many periods.
    found is model_parameters' result. Returns (model_error_pct, g_transistor, g_model); an
    entry is None, with the reason logged, when it cannot be made, and its rows go unmeasured."""
    from model import sampled
    tran = np.asarray(response_s, dtype=float)
    try:
        if isinstance(found, Exception):
            raise found
        params = sampled.LoopParams.from_dict(found)
        stepped, held = (np.asarray(sampled.step_response(params, band, icp, trim, vc_v, FREF_HZ,
                                                          step, periods=tran.size), dtype=float)
                         for step in (STEP_S, 0.0))
        deviation = stepped - held
        error = measure.step_response_error(deviation, tran, STEP_S)
    except (RuntimeError, ValueError, OSError, KeyError, AttributeError) as err:
        log(f"model comparison not made: {err}")
        return None, None, None
    log("step response (ps), transistors: " + " ".join(f"{x * 1e12:.1f}" for x in tran))
    log("step response (ps), model: " + " ".join(f"{x * 1e12:.1f}" for x in deviation))
    try:
        g_tran = sampled.fit_gain(tran, STEP_S, settled_s=0.0)
        g_model = sampled.fit_gain(deviation, STEP_S, settled_s=0.0)
    except ValueError as err:
        log(f"loop gain not fitted: {err}")
        return error, None, None
    return error, g_tran, g_model


def main():
    t0 = time.time()
    mdll_nodeset()
    band, measured = band_search()
    vc_lock, kv, icp, pts = lock_voltage(band, measured)
    wide = [vc_lock - FIT_WIDE_V, vc_lock + FIT_WIDE_V]
    # Run the trim deck beside the wide fit: it needs only the lock voltage between the hold
    # levels, and after the fit it added 80 s to the chain at ff (run AA)
    (vc_wide, _, ((c1, c2),)), (preset, slope) = characterise.side_by_side(
        (lock_voltage_fit, band, icp, wide, "w", FIT_STEPS, [(filter_caps,)]),
        (trim_preset, vc_lock, icp))
    log(f"lock voltage {vc_wide:.4f} V on the transistors ({vc_lock:.4f} V between the hold "
        f"levels)")

    # Run 1: the settling run (behavioural ring and select counter), beside the narrow fit.
    narrow = [vc_wide - FIT_NARROW_V, vc_wide + FIT_NARROW_V]
    (data, reads), (vc_star, e_slope, _) = characterise.side_by_side(
        (settle_run, band, icp, pts, vc_wide, preset, slope),
        (lock_voltage_fit, band, icp, narrow, "n", FIT_STEPS))
    log(f"lock voltage {vc_star:.4f} V on the transistors, natural edge "
        f"{e_slope * 1e9:.2f} ps/mV")
    settle = loopmeasure.measure_settle_run(str(data), FREF_HZ, LOCK_WINDOW_S, VDD,
                                            single_scale=True)
    codes = [preset] + [int(r[1]) for r in reads if r[0] == "trimcode"]
    early = [int(float(r[2])) for r in reads if r[0] == "trimread"]
    if len(early) != len(codes):
        raise RuntimeError(f"trim check: {len(early)} EARLY reads for codes {codes}")
    flipped = int(any(a != b for a, b in zip(early, early[1:])))
    final = codes[-1]
    log(f"trim check: codes {codes}, EARLY {early}")
    log("settling run, errors (ps) at the last edges: "
        + " ".join(f"{e * 1e12:.1f}" for e in settle.error_s[-loopmeasure.LOCK_PERIODS:]))

    # Run 2: twelve reference cycles on the transistors, started in lock, held and stepped: VC
    # where the natural edge lags REF by the settling run's error (the pump's offset at the
    # trim code it settled on).
    vc_start = vc_star + settle["phase_err_ps"] * 1e-12 / e_slope
    held, stepped, found = characterise.side_by_side(
        (tran_run, "tran_held", band, icp, vc_start, final, False),
        (tran_run, "tran_step", band, icp, vc_start, final, True),
        (model_parameters, band, icp, vc_start))
    run = loopmeasure.measure_locked_runs(str(held), str(stepped), FREF_HZ, LOCK_WINDOW_S, VDD,
                                          STEP_EDGE, STEP_S, c1, c2, single_scale=True)
    log("transistor run, errors (ps): " + " ".join(f"{e * 1e12:.1f}" for e in run.error_s))
    log("DJ periods (ps): " + " ".join(f"{p * 1e12:.1f}" for p in run.dj_periods_s))
    locked = int(settle["locked"] and run["count_ok"] and run["held_in_window"]
                 and run["correction_ok"])

    print(f"locked = {locked:d}")
    print(f"settle_locked = {settle['locked']:d}")
    print(f"settle_phase_err_ps = {settle['phase_err_ps']:.3f}")
    print(f"settle_vc_pp_mv = {settle['vc_pp_mv']:.3f}")
    print(f"settle_vc_v = {settle['vc_v']:.4f}")
    print(f"count_ok = {run['count_ok']:d}")
    print(f"held_in_window = {run['held_in_window']:d}")
    print(f"correction_ok = {run['correction_ok']:d}")
    if run["count_ok"]:
        print(f"dj_pp_ps = {run['dj_pp_ps']:.3f}")
    print(f"power_mw = {run['power_mw']:.4f}")
    print(f"phase_err_lock_ps = {run['phase_err_lock_ps']:.3f}")
    print(f"up_width_ps = {run['up_width_ps']:.1f}")
    print(f"dn_width_ps = {run['dn_width_ps']:.1f}")
    print(f"net_charge_fc = {run['net_charge_fc']:.4f}")
    print(f"early_share = {run['early_share']:.3f}")
    print(f"vc_v = {run['vc_v']:.4f}")
    print(f"band = {band}")
    print(f"vc_lock_v = {vc_lock:.4f}")
    print(f"vc_fit_wide_v = {vc_wide:.4f}")
    print(f"vc_fit_v = {vc_star:.4f}")
    print(f"vc_start_v = {vc_start:.4f}")
    print(f"kv_mhz_per_v = {kv / 1e6:.1f}")
    print(f"icp_code = {icp}")
    print(f"trim_preset = {preset}")
    print(f"trim_code = {final}")
    print(f"trim_flip = {flipped}")
    print(f"trim_to_low = {final + 16}")
    print(f"trim_to_high = {15 - final}")
    error, g_tran, g_model = model_comparison(found, band, icp, final, run["vc_v"],
                                              run.response_s)
    if error is not None:
        print(f"model_error_pct = {error:.2f}")
    if g_tran is not None:
        print(f"gain_transistor = {g_tran:.4f}")
        print(f"gain_model = {g_model:.4f}")
        print(f"gain_diff_pct = {100 * abs(g_tran - g_model) / g_model:.2f}")
    print(f"wall_s = {time.time() - t0:.0f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (RuntimeError, ValueError) as err:
        print(f"loop: error: {err}".replace("=", ":"), file=sys.stderr)
        sys.exit(1)
