#!/usr/bin/env python3
"""loop bench of gavotte-mdll: the closed loop on transistors at one corner.

A command bench (signoff runs it once a corner, from the project's root, with every leaf block in
`cell`). Each step is a plain ngspice deck that includes the corner's $SIGNOFF_HEADER, the leaf
cells of $SIGNOFF_NETLIST and cells/mdll.spice, run in $SIGNOFF_DIR with one thread:

0. Every transient starts from ngspice's operating point with HOLD on, VCP and VC forced to
   the hold level and the ring stalled for it (STALL_IC, hold_ic), released at t = 0; nothing
   is measured before T_SETTLE_S.
1. Band search, as the logic does it (architecture, Logic): the whole MDLL with INJ low (ring
   free-running) and HOLD on (the pump's buffer holds VCP at VHOLD); the ring's frequency read
   from its phase PH0. A successive-approximation search over BAND[3:0] at VM = 0.85 V finds
   the slowest band still at or above 8 x fref, then the hold levels 0.65 and 1.05 V place the
   lock voltage (containment: the target must lie between them).
2. Trim preset, as the logic's sign-sign trim on EARLY would settle it: PFD, pump and filter
   driven at the arbiter's flip point (zero offset: deadzone bench, early_flip_ps), TRIM at 0
   and +8; the code where the comparison's charge crosses zero (second review case R2-4).
3. The loop, in the logic's order: the ring free with HOLD on at the hold level nearest the lock
   voltage (the VC preset, off the lock voltage by up to 0.1 V), ALIGN starting the ring on a
   reference edge, INJ on, HOLD released; then a reference phase step of a quarter reference
   period (REF late), run until settled; model.loopmeasure reads the record.

Printed (name = value, judged by the loop rows): locked, dj_pp_ps, power_mw; and for the record
band, vc_lock_v, trim_code, kv_mhz_per_v, phase_err_last_ps, vc_v, wall_s. Any failed
simulation or measurement exits non-zero, printing no figure of that step.
"""

import math
import os
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path.cwd()
sys.path.insert(0, str(ROOT))
from model import measure, loopmeasure  # noqa: E402

FREF_HZ = 100e6          # the dj_injected row's reference
N_MULT = 8
F_TARGET_HZ = N_MULT * FREF_HZ
TREF_S = 1.0 / FREF_HZ
ICP_CODE = 3             # nominal pump current
HOLD_LEVELS = {"00": 0.65, "01": 0.85, "10": 1.05}
LOCK_WINDOW_S = 50e-12   # lock window at the PFD (about the WIDE threshold)
PHASE_STEP_S = TREF_S / 4   # the quarter-period phase error (REF late: its edge moves later)
N_REF_PERIODS = 56       # simulated reference periods: the step at 5, lock within 25 (run loop, tt), 16 held
T_STEP_AT = 5            # the reference period from which REF steps (HOLD ends at 2.2)
MAXSTEP_S = 1250e-12 / 100   # 100 steps a ring cycle (frequency needs 50, jitter 200)
REF_T0_S = 15e-9        # first reference edge of the loop run
# The operating point is found with the ring stalled (both multiplexer selects forced low for it,
# released at t = 0, when the select counter takes them): with the ring running, gmin and source
# stepping fail at ss and ff (doc/notes/loop-operating-point.md).
STALL_IC = ".ic v(xmdll.sel)=0 v(xmdll.selb)=0"


def hold_ic(hlev):
    """VCP and VC forced, for the operating point only, to the hold level as the bias's ladder
    makes it (it follows the supply). Left free, the operating point put VCP at 0.87 V against a
    VHOLD of 0.62 V at ss (run loop, ss): a second DC solution of the pump's buffer in HOLD,
    which the transient from a forced start does not reach (doc/notes/cp-hold-op.md)."""
    v = HOLD_LEVELS[hlev] * VDD / 1.8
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


def ngspice(name, deck):
    """Write DECK to WORK/name.sp, run ngspice in batch, return the log; raise on failure.

    ngspice reads .spiceinit from its working folder: the same settings as signoff's decks
    (one thread, HSPICE-compatible parsing of the kit's models), and one more: where gmin and
    source stepping both fail to find the whole MDLL's operating point (seen at ff, run loop),
    ngspice's transient operating point runs 60 ns in 50 ps steps with the sources at their
    t = 0 values (bias started, ring running) instead of its default 10 us in 100 ns steps."""
    (WORK / ".spiceinit").write_text(SPICEINIT)
    sp = WORK / f"{name}.sp"
    out = WORK / f"{name}.log"
    sp.write_text(deck)
    t0 = time.time()
    res = subprocess.run(["ngspice", "-b", "-o", str(out), str(sp)], cwd=WORK,
                         stdout=subprocess.DEVNULL, stderr=subprocess.STDOUT)
    text = out.read_text(errors="replace") if out.exists() else ""
    log(f"{name}: ngspice exit {res.returncode} after {time.time() - t0:.0f} s")
    bad = [ln for ln in text.splitlines()
           if ln.lower().startswith(("error", "fatal")) or "timestep too small" in ln.lower()]
    if res.returncode != 0 or bad:
        raise RuntimeError(f"{name}: ngspice failed ({res.returncode}): "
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


def preamble(title):
    return (f"* {title}\n.include {HEADER}\n.include {NETLIST}\n.include {MDLL}\n"
            f".include {PHYLOAD}\n")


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
    deck = preamble(f"band search, band {band}, hold level {hlev}") + top(
        ref_pwl(int(t_stop / TREF_S) + 1, 0, 0.0, t0=1e-9), "Valign align 0 0") + controls(band, ICP_CODE, 0, 1, hlev, 0) + f"""
{STALL_IC} {hold_ic(hlev)}
.options klu method=trap reltol=1e-3
.tran 10p {t_stop:g} {T_SETTLE_S:g} {MAXSTEP_S * 2:g}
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
    """SAR search of BAND at 0.85 V: the slowest band whose ring is at or above the target."""
    band = 0
    for bit in (3, 2, 1, 0):
        trial = band | (1 << bit)
        f, _ = free_run_freq(trial, "01", f"search_b{trial}")
        log(f"band {trial}: {f / 1e6:.1f} MHz at 0.85 V")
        if f >= F_TARGET_HZ:
            band = trial
    return band


def lock_voltage(band):
    """Frequencies at the three hold levels, the interpolated lock voltage and Kv there."""
    pts = []
    for hlev, _ in sorted(HOLD_LEVELS.items(), key=lambda kv: kv[1]):
        f, v = free_run_freq(band, hlev, f"hold_b{band}_{hlev}")
        pts.append((v, f))
    (v0, f0), (v1, f1), (v2, f2) = pts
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
    return vc, kv


def trim_preset():
    """TRIM code (-16..15) that makes the charge of one comparison zero where the arbiter flips.

    The logic's sign-sign trim steps TRIM on EARLY until the loop's phase error sits at the
    arbiter's flip point; there the pump's net charge per comparison must be zero. The deadzone
    bench shows the flip within +-1 ps of zero offset at every corner (own row
    deadzone_early_flip), so this calibration drives PFD, pump and filter as that bench does, at
    zero offset, with TRIM at 0 and at +8, and takes the code where the charge, linear in the
    code, crosses zero."""
    chains = []
    for tag, code in (("a", 0), ("b", 8)):
        tb = " ".join("vdd" if b else "0" for b in bits(code, 5))   # nodes, not values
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
XC{tag} up{tag} upb{tag} dn{tag} dnb{tag} vcp{tag} iref{tag} {tb} 0 vdd vdd 0 vhold vdd 0 cp
II{tag} iref{tag} 0 20u
XF{tag} vcp{tag} vc{tag} g{tag} lf
VG{tag} g{tag} 0 0
.ic v(vcp{tag})=0.85 v(vc{tag})=0.85
""")
    deck = (f"* trim calibration: PFD, pump and filter at zero offset, TRIM 0 and +8\n"
            f".include {HEADER}\n.include {NETLIST}\n") + f"""Vdd vdd 0 {VDD:g}
Vvhold vhold 0 0.85
* REF and FB cross half-supply together at 0.45 ns (100 ps edges); WIN from 0.15 to 1.15 ns;
* each through 50 ohm and 100 fF, as on the deadzone bench.
Vrs rs 0 PWL(0 0 400p 0 500p {VDD:g} 10n {VDD:g})
Vfbs fbs 0 PULSE(0 {VDD:g} 0.4n 100p 100p 4.9n 10n)
Vws ws 0 PULSE(0 {VDD:g} 0.1n 100p 100p 0.95n 10n)
{''.join(chains)}
.options reltol=1e-6 rshunt=1e12 method=trap
.tran 0.1p 1.8n 0 2p
.control
run
meas tran qa integ i(VGa) from=0.1n to=1.8n
meas tran qb integ i(VGb) from=0.1n to=1.8n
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
        raise RuntimeError(f"trim: code {code} is outside the trim range -16..15")
    return code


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


def loop_run(band, vc_lock, trim):
    t_stop = REF_T0_S + N_REF_PERIODS * TREF_S
    t_save = REF_T0_S + (T_STEP_AT + 2) * TREF_S
    # The logic's order (architecture, Logic): after the band search the ring runs free (INJ
    # and ALIGN low) with HOLD on, VCP held at the hold level nearest the lock voltage (the VC
    # preset). The operating point starts the select time-out's capacitor charged, like a lost
    # REF; PH2 needs about 8 ns to discharge it and clear the time-out latch. Then ALIGN until
    # 2 ns after the first reference edge (the ring follows REF), INJ high before ALIGN ends,
    # and HOLD released two reference periods after ALIGN (the window's two release flops
    # clock on PH6, which the aligned ring makes once a reference period).
    hlev = min(HOLD_LEVELS, key=lambda h: abs(HOLD_LEVELS[h] - vc_lock))
    vc0 = HOLD_LEVELS[hlev]   # nominal; the bias makes it at this corner
    t_al = REF_T0_S + 2e-9
    t_a0 = REF_T0_S - 4e-9
    t_hold = t_al + 2 * TREF_S
    align = (f"Valign align 0 PWL(0 0 {t_a0:g} 0 {t_a0 + 100e-12:g} {VDD:g} {t_al:g} {VDD:g} "
             f"{t_al + 100e-12:g} 0)")
    inj = f"PWL(0 0 {t_a0 + 2e-9:g} 0 {t_a0 + 2.1e-9:g} {VDD:g})"
    hold = f"PWL(0 {VDD:g} {t_hold:g} {VDD:g} {t_hold + 100e-12:g} 0)"
    log(f"loop: VC preset {vc0} V (hold level {hlev}), lock voltage {vc_lock:.3f} V")
    deck = preamble("closed loop") + top(ref_pwl(N_REF_PERIODS, T_STEP_AT, PHASE_STEP_S),
                                         align) + controls(band, ICP_CODE, trim, hold, hlev, inj) + f"""
{STALL_IC} {hold_ic(hlev)}
.options klu method=trap reltol=1e-3
.tran 10p {t_stop:g} {t_save:g} {MAXSTEP_S:g}
.control
set num_threads=1
set wr_singlescale
set numdgt=15
run
wrdata loop.dat v(xmdll.refo) v(xmdll.fbo) v(clkl) v(vc) i(vdd_analog)
.endc
.end
"""
    ngspice("loop", deck)
    return WORK / "loop.dat"


def main():
    t0 = time.time()
    band = band_search()
    vc_lock, kv = lock_voltage(band)
    trim = trim_preset()
    data = loop_run(band, vc_lock, trim)
    figs = loopmeasure.measure_loop(str(data), FREF_HZ, LOCK_WINDOW_S, VDD, single_scale=True)
    print(f"band = {band}")
    print(f"vc_lock_v = {vc_lock:.4f}")
    print(f"kv_mhz_per_v = {kv / 1e6:.1f}")
    print(f"trim_code = {trim}")
    print(loopmeasure.format_figures(figs))
    print(f"wall_s = {time.time() - t0:.0f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (RuntimeError, ValueError) as err:
        print(f"loop: error: {err}".replace("=", ":"), file=sys.stderr)
        sys.exit(1)
