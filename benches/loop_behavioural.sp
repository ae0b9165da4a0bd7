* gavotte-mdll behavioural loop: the whole MDLL closed on behavioural blocks
*
* Purpose: show the loop's polarity, the select window's timing and the loop gain before any
* transistor exists. Not a signoff bench; no row judges it; the only deck in which behavioural
* stand-ins (B-sources, XSPICE gates and flops, ideal switches) take the blocks' place.
* Run from the work tree root, one thread, about 2 minutes for the six cases (under 20 s each):
*     ngspice -b benches/loop_behavioural.sp
* Each case writes its table (comparison k, time, phase error e, VC at the natural edge) to
* build/behavioural/loop_<case>.txt. e is the phase error at the PFD: the natural FB edge (FBO
* rising inside WIN) minus the nearest REFO rising edge; e > 0 is FB late (ring slow), UP.
*
* What each behavioural element stands for, and what it leaves out
* - Vref, Rref, Cref: the reference, 100 ps edges through 50 ohm and 100 fF; refl is REFO scaled
*   to 0..1. Left out: the REF splitter and the replica of the last stage; both multiplexer legs
*   are delay-free here.
* - Bm: the injection multiplexer, m = SEL*REF + SELB*FB with SEL and SELB as 10 ps ramps; both
*   low holds m low. m is PH0. Left out: its delay, leg mismatch (the static offset the trim nulls).
* - Bs1..Bs4 on Cs1..Cs4: the delay stages D1..D4. Each is a ramp of slope 4*f(vc) between 0 and
*   1 that turns when its input crosses 0.5, so each stage delays T/8, T(vc) = 1/(f0 + Kv*(vc -
*   0.85)), and an edge injected at m re-times every later stage. fb = 1 - s4 is the inversion
*   that closes the ring and is FBO. PH[k] = m, s1, s2, s3 for k = 0..3 and their complements
*   for k = 4..7. The comparators inside the stages are soft (hth, 0.2 V wide), which keeps the
*   ring's timing independent of the 2.5 ps time step; they lengthen each period by 4.1 %, and
*   kcal takes that out (free ring checked at f0 800 MHz, VC 0.65/0.85/1.05 V and at f0 640 MHz,
*   VC 0.75/0.85 V: period within 0.01 % of T(vc)). A full 0-to-1 swing takes two stage delays,
*   like a ring's edges, so a pulse much shorter than T/4 does not pass the line (see the notes
*   on the window's early side). Left out: band capacitors, Kv curvature, duty error, noise.
* - aadc: adc_bridge at 0.5, the comparators from the ring to the logic. It adds up to one time
*   step of jitter; the step is held to 2.5 ps (T/500). In case pos the PFD's net pulse (UP - DN)
*   was e + 0.0 to 2.2 ps in every linear comparison.
* - div8 stand-in (XSPICE flops and gates, every delay set explicitly): a 3-bit counter of m's
*   rising edges; W1, clocked by PH6, high from the eighth cycle; W2, clocked by PH2, high from
*   the first; WIN = W1 and not W2. The window opens T/4 - 9 ps before the natural edge (a) and
*   shuts T/4 + dclose + about 6 ps after the injected edge (b). SELB = not WIN; SEL = WIN and armed,
*   armed being an SR latch set by REF low inside the window: a REF already high when the
*   window opens leaves both legs off (ring stalled, counter still) until REF falls and rises
*   again, and SLIP toggles. Left out: the SEL-hold time-out (lost REF), INJ, ALIGN, CKD, the
*   self-correcting counter, realistic flop delays (a real flop makes a = T/4 - its delay).
* - PFD: REF flop clocked by REFO AND WIN, FB flop by FBO AND WIN (matched 20 ps gates), reset
*   150 ps after both are set (143 ps AND and the flop), held in reset while WIN is low, and,
*   after its reset, held until WIN falls: one comparison a window, so the REF edge that restarts
*   a stalled ring is blanked. A REF already high at WIN's rise clocks the REF flop at that rise,
*   so a slipped window gives UP from WIN's rise to the natural edge (a, the saturated end).
*   Variants for the notes: refgate = 0 makes the REF gate the dummy AND of the interface
*   contract (REF flop on REFO alone); slipblank = 1 holds the PFD in reset through a slipped
*   window. Left out: EARLY, WIDE, the arbiter.
* - Bcp: ideal pump, +Icp on UP, -Icp on DN, 10 ps edges, no mismatch, no compliance limit.
* - C1, R1, C2: the loop filter of the architecture (C1 0.85 pF on VCP, 30 kohm, C2 0.15 pF on
*   VC), ideal. Both capacitors start at the preset vc0.
*
* Cases (one .control pass each, set by alterparam):
*   pos:    100 MHz, FB 2.5 ns after REF (REF early, ring slow), VC preset 40 mV below lock
*   neg:    100 MHz, FB 2.5 ns before REF (REF late, ring fast), VC preset 40 mV above lock
*   pos80, neg80: the same at 80 MHz (Tref/4 = 3.125 ns) on a band of f0 = 640 MHz and Kv =
*           184 MHz/V: the same kappa = Kv/f = 0.2875 /V, so G = Icp*kappa/(C*fref) = 0.230
*   posnogate:  pos with refgate = 0 (expected to fail: shows the trap)
*   neg80blank: neg80 with slipblank = 1 (expected to fail: shows the trap)
* Printed per case: locked_<case> (last 16 comparisons inside 50 ps, one a reference period, VC
* moved < 2 mV over the last 16 periods), g_fit_<case> (1 - sum e[k]e[k+1] / sum e[k]^2 over up
* to 20 pairs, from the second comparison after the last one with |e| > a, while |e| >= 10 ps),
* lock_time_ns_<case> (from the start of the run to the first comparison after which all are
* inside 50 ps), extra_edges_<case> (sum over the intervals between SEL falls of |multiplexer
* rising edges - 8|), and slips, lock_periods (comparisons counted from 1), vc_end_mv, a_ps and
* b_ps (in the second-last window; meaningless in the two failing cases), fit_from, fit_pairs.
*
* RESULTS (ngspice-45, this deck as written, run as above; behavioural blocks, no corner):
*   case        locked g_fit lock_time_ns lock_periods extra_edges slips vc_end_mv a_ps b_ps
*   pos           1    0.207     31.5          3            0        1     849.9   303  442
*   neg           1    0.199    116.4         12            0        0     849.9   303  442
*   pos80         1    0.257     39.4          3            0        1     849.6   381  520
*   neg80         1    0.246    170.5         12            0        2     849.6   381  520
*   posnogate     0     -       (fails)        -            0        3    -889.4    -    -
*   neg80blank    0     -       (fails)        -            0       25     689.5    -    -
* G from the formula is 0.184 at 100 MHz and 0.230 at 80 MHz; the fits read 8-12 % higher. The
* ripple pole (R*C1*C2/(C1+C2) = 3.8 ns) moves part of each kick into the next period:
* e[k+1] = e[k] - G*(alpha*e[k] + (1-alpha)*e[k-1]), alpha = 0.65 at 100 MHz and 0.70 at 80 MHz,
* whose slow root is 0.800 and 0.747, i.e. 0.200 and 0.253 per period (hand calculation).
* Phase error after the start (ps, comparisons 1..): pos 59.6 49.6 39.6 31.4 24.7 19.6 15.5 12.1;
* neg 231.9 316.1 200.9 226.2 182.6 146.9 116.6 92.4 73 57.9 45.8 (the 2.5 ns DN pulse of the first
* comparison moves VC by 160 mV and overshoots the ring to the slow side; neg80 overshoots past
* a and slips twice). posnogate pumps DN through the slipped window and ends in a harmonic lock
* with 8T = 2*Tref (VC -0.89 V); neg80blank slips every period with e = 603 ps and never
* corrects. extra_edges was 0 in every case.

.param fref=100e6 f0=800e6 kv=230e6 icp=64e-6 dvc=40e-3 e0=2.5e-9 refgate=1 slipblank=0
.param tref={1/fref}
* lock point of VC and the preset 40 mV off it, on the side that matches the phase error's sign
.param vlock={0.85 + (8*fref - f0)/kv}
.param vc0={vlock - sgn(e0)*dvc}
.param t0={1/(f0 + kv*(vc0 - 0.85))}
* the counter starts at 4, so the first natural edge is 3 ring cycles after the start (t0/8)
.param tdref={t0/8 + 3*t0 - e0 - 53.5e-12}
* kcal: removes the 4.1 % the soft comparators add; dopen, dclose, tg: window flop and gate delays
.param kcal=1.04126 cs=1e-12 dopen=1e-12 dclose=125e-12 tg=1e-12
.options method=trap

* soft threshold at 0.5 (about 0.2 V wide): the comparator inside each behavioural stage
.func hth(x) = 0.5*(1 + tanh((x - 0.5)/0.1))

*** reference: 100 ps edges through 50 ohm and 100 fF
Vref refs 0 PULSE(0 1.8 {tdref} 100p 100p {tref/2-100p} {tref})
Rref refs refo 50
Cref refo 0 100f
Bref refl 0 V = v(refo)/1.8

*** ring: multiplexer and four delay stages of T/8 each, inversion at the FB leg
Bm m 0 V = v(sel_a)*hth(v(refl)) + v(selb_a)*hth(v(fb))
Bs1 0 s1 I = {cs*4*kcal}*max({f0}+{kv}*(v(vc)-0.85),1e8)*(hth(v(m))*tanh(max(1-v(s1),0)/0.1) - (1-hth(v(m)))*tanh(max(v(s1),0)/0.1))
Cs1 s1 0 {cs} ic=0
Bs2 0 s2 I = {cs*4*kcal}*max({f0}+{kv}*(v(vc)-0.85),1e8)*(hth(v(s1))*tanh(max(1-v(s2),0)/0.1) - (1-hth(v(s1)))*tanh(max(v(s2),0)/0.1))
Cs2 s2 0 {cs} ic=0
Bs3 0 s3 I = {cs*4*kcal}*max({f0}+{kv}*(v(vc)-0.85),1e8)*(hth(v(s2))*tanh(max(1-v(s3),0)/0.1) - (1-hth(v(s2)))*tanh(max(v(s3),0)/0.1))
Cs3 s3 0 {cs} ic=0
Bs4 0 s4 I = {cs*4*kcal}*max({f0}+{kv}*(v(vc)-0.85),1e8)*(hth(v(s3))*tanh(max(1-v(s4),0)/0.1) - (1-hth(v(s3)))*tanh(max(v(s4),0)/0.1))
* s4 starts high (FB low) with s1..s3 low: FB rises T/8 after the start and launches the ring
Cs4 s4 0 {cs} ic=1
Bfb fb 0 V = 1 - v(s4)
Bph6 ph6 0 V = 1 - v(s2)
* PFD variant: 1 = REF flop clocked by REF AND WIN; 0 = REF AND a dummy high (the contract's)
Vmode mode 0 {1-refgate}
* 1 = the PFD held in reset through a slipped window (no correction at all while slipping)
Vblank blank 0 {slipblank}

*** comparators into the logic (adc_bridge: up to one time step of jitter)
aadc [m s2 ph6 fb refl mode blank] [d_ph0 d_ph2 d_ph6 d_fb d_ref d_mode d_blank] adcm
.model adcm adc_bridge(in_low=0.5 in_high=0.5 rise_delay=1e-12 fall_delay=1e-12)
apu one pu
.model pu d_pullup(load=0)

*** div8 stand-in: counter of ring cycles, window, arming, slip
atf0 one d_ph0 null null q0 q0b tff0
atf1 q0 d_ph0 null null q1 q1b tff0
aand01 [q0 q1] t2 andm
atf2 t2 d_ph0 null null q2 q2b tff1
.model tff0 d_tff(clk_delay=20p set_delay=5p reset_delay=5p ic=0 rise_delay=1p fall_delay=1p)
.model tff1 d_tff(clk_delay=20p set_delay=5p reset_delay=5p ic=1 rise_delay=1p fall_delay=1p)
ac7 [q0 q1 q2] c7 andm
ac0 [q0 q1 q2] c0 norm
* W1: PH6 of the eighth cycle + dopen opens the window; W2: PH2 of the first cycle + dclose shuts it
aw1 c7 d_ph6 null null w1 w1b dffo
aw2 c0 d_ph2 null null w2 w2b dffc
.model dffo d_dff(clk_delay={dopen} set_delay=1p reset_delay=1p ic=0 rise_delay=1p fall_delay=1p)
.model dffc d_dff(clk_delay={dclose} set_delay=5p reset_delay=5p ic=0 rise_delay=1p fall_delay=1p)
aswin [w1 w2b] win andm
aselb win selb invm
arefb d_ref refb invm
asset [win refb] sset andm
aarm sset selb one null null armed armedb latm
.model latm d_srlatch(sr_delay=1p enable_delay=1p set_delay=1p reset_delay=1p ic=0 rise_delay=1p fall_delay=1p)
asel [win armed] sel andm
aslip d_ref win null null slip slipb tffs
.model tffs d_tff(clk_delay=20p ic=0 rise_delay=1p fall_delay=1p)
.model andm d_and(rise_delay={tg} fall_delay={tg} input_load=0)
.model norm d_nor(rise_delay={tg} fall_delay={tg} input_load=0)
.model orm d_or(rise_delay={tg} fall_delay={tg} input_load=0)
.model invm d_inverter(rise_delay={tg} fall_delay={tg} input_load=0)

*** PFD: REF flop on REFO AND WIN, FB flop on FBO AND WIN, 150 ps reset, one comparison a window
arefen [win d_mode] refen orm
arefg [d_ref refen] refg andg
afbg [d_fb win] fbg andg
.model andg d_and(rise_delay=20p fall_delay=20p input_load=0)
aup one refg null rst up upb dffp
adn one fbg null rst dn dnb dffp
.model dffp d_dff(clk_delay=10p set_delay=5p reset_delay=5p ic=0 rise_delay=1p fall_delay=1p)
arsta [up dn] rsta andrst
.model andrst d_and(rise_delay=143p fall_delay=5p input_load=0)
* done: the one comparison of this window is over; holds the PFD in reset until WIN falls
adone one rsta null selb done doneb dffp
awind win wind bufm
.model bufm d_buffer(rise_delay=3p fall_delay=3p input_load=0)
* slipq: REF already high when the window opened (used only by the slipblank variant)
aslq d_ref wind null selb slipq slipqb dffq
.model dffq d_dff(clk_delay=2p set_delay=1p reset_delay=1p ic=0 rise_delay=1p fall_delay=1p)
ablk [slipq d_blank] blk andm
arst [rsta selb done blk] rst orm

*** back to analog: switch controls for the multiplexer, the pump, and probes
adac [up dn sel selb slip win] [up_a dn_a sel_a selb_a slip_a win_a] dacm
.model dacm dac_bridge(out_low=0 out_high=1 out_undef=0.5 t_rise=10p t_fall=10p input_load=0)
* fbw: FBO gated by WIN, the FB flop's clock, used to time the natural edge
Bfbw fbw 0 V = v(fb)*v(win_a)

*** pump and loop filter, preset at vc0
Bcp 0 vcp I = {icp}*(v(up_a) - v(dn_a))
C1 vcp 0 0.85p ic={vc0}
R1 vcp vc 30k
C2 vc 0 0.15p ic={vc0}

.control
set num_threads=1
shell mkdir -p build/behavioural
set names = ( pos neg pos80 neg80 posnogate neg80blank )
set e0s = ( 2.5e-9 -2.5e-9 3.125e-9 -3.125e-9 2.5e-9 -3.125e-9 )
set frs = ( 100e6 100e6 80e6 80e6 100e6 80e6 )
set f0s = ( 800e6 800e6 640e6 640e6 800e6 640e6 )
set kvs = ( 230e6 230e6 184e6 184e6 230e6 184e6 )
set gates = ( 1 1 1 1 0 1 )
set blanks = ( 0 0 0 0 0 1 )
set files = ( loop_pos.txt loop_neg.txt loop_pos80.txt loop_neg80.txt loop_posnogate.txt loop_neg80blank.txt )
* reference periods simulated (lock took at most 12), most pairs in the G fit
set nper = 50
set nfit = 20

foreach ic 1 2 3 4 5 6
  set cname = $names[$ic]
  alterparam e0 = $e0s[$ic]
  alterparam fref = $frs[$ic]
  alterparam f0 = $f0s[$ic]
  alterparam kv = $kvs[$ic]
  alterparam refgate = $gates[$ic]
  alterparam slipblank = $blanks[$ic]
  reset
  save v(m) v(fbw) v(refl) v(vc) v(sel_a) v(slip_a)
  let tref = 1/$frs[$ic]
  let tstop = $nper*tref
  tran 1p $&tstop 0 2.5p uic

  let ewin = 50e-12
  let np = length(time)
  let ta = time[0,np-2]
  let tb = time[1,np-1]

  * first REFO rising edge; the others follow at tref
  let xa = v(refl)[0,np-2]
  let xb = v(refl)[1,np-1]
  let rr = (xa lt 0.5)*(xb ge 0.5)
  let tr1 = vecmin(rr*(ta + (0.5-xa)*(tb-ta)/(xb-xa+1-rr)) + (1-rr))

  * natural edges: FBO rising inside WIN, one a comparison
  let xa = v(fbw)[0,np-2]
  let xb = v(fbw)[1,np-1]
  let rf = (xa lt 0.5)*(xb ge 0.5)
  let tfx = rf*(ta + (0.5-xa)*(tb-ta)/(xb-xa+1-rf)) + (1-rf)
  let nc = floor(mean(rf)*length(rf) + 0.5)

  * SEL rising and falling edges
  let xa = v(sel_a)[0,np-2]
  let xb = v(sel_a)[1,np-1]
  let rs = (xa lt 0.5)*(xb ge 0.5)
  let fs = (xa ge 0.5)*(xb lt 0.5)
  let tsr = rs*(ta + (0.5-xa)*(tb-ta)/(xb-xa+1-rs)) + (1-rs)
  let tsf = fs*(ta + (0.5-xa)*(tb-ta)/(xb-xa+1-fs)) + (1-fs)
  let nsf = floor(mean(fs)*length(fs) + 0.5)

  * multiplexer output rising edges, and SLIP toggles
  let xa = v(m)[0,np-2]
  let xb = v(m)[1,np-1]
  let rm = (xa lt 0.5)*(xb ge 0.5)
  let xa = v(slip_a)[0,np-2]
  let xb = v(slip_a)[1,np-1]
  let nslip = floor(mean((xa lt 0.5)*(xb ge 0.5) + (xa ge 0.5)*(xb lt 0.5))*length(xa) + 0.5)

  * too few comparisons to judge (the ring stopped or never reached a window): report and fail
  if nc lt 18
    echo "case $cname has only $&nc comparisons: not judged"
    echo "locked_$cname = 0"
    destroy all
    continue
  end

  * phase error per comparison, and VC at each natural edge
  let tn = vector(nc)
  let ev = vector(nc)
  let vcn = vector(nc)
  let tprev = 0
  let k = 0
  echo "case $cname: k t_ns e_ps vc_mv" > build/behavioural/$files[$ic]
  while k < nc
    let tk = vecmin(tfx + (tfx le tprev))
    let tn[k] = tk
    let ek = tk - tr1 - floor((tk - tr1)/tref + 0.5)*tref
    let ev[k] = ek
    let msk = (time ge tk)*(time lt tk + 3e-12)
    let vk = mean(v(vc)*msk)/mean(msk)
    let vcn[k] = vk
    let tkn = floor(tk*1e13 + 0.5)/1e4
    let ekp = floor(ek*1e13 + 0.5)/10
    let vkm = floor(vk*1e4 + 0.5)/10
    echo "$&k $&tkn $&ekp $&vkm" >> build/behavioural/$files[$ic]
    let tprev = tk
    let k = k + 1
  end

  * multiplexer edges between consecutive SEL falls: 8 each (7 of the ring, 1 injected)
  let extra = 0
  let tprev = vecmin(tsf)
  let k = 1
  while k < nsf
    let tk = vecmin(tsf + (tsf le tprev))
    let cnt = floor(mean(rm*(tb gt tprev)*(tb le tk))*length(rm) + 0.5)
    let extra = extra + abs(cnt - 8)
    let tprev = tk
    let k = k + 1
  end

  * a and b in the second-last window: SEL rise to the natural edge, injected edge to SEL fall
  let tnl = tn[nc-2]
  let tsrl = vecmax((tsr lt tnl)*tsr)
  let tsfl = vecmin(tsf + (tsf le tnl))
  let tinj = tr1 + floor((tnl - tr1)/tref + 0.5)*tref
  let aps = floor((tnl - tsrl)*1e12 + 0.5)
  let bps = floor((tsfl - tinj)*1e12 + 0.5)

  * lock: the last 16 comparisons inside the window, the last one in the last period, and VC
  * moved less than 2 mV over the last 16 periods
  let nin = 0
  let k = nc - 16
  while k < nc
    let ek = ev[k]
    if abs(ek) lt ewin
      let nin = nin + 1
    end
    let k = k + 1
  end
  let msk = time ge tstop - 5e-12
  let vce = mean(v(vc)*msk)/mean(msk)
  let msk = (time ge tstop - 16*tref)*(time lt tstop - 16*tref + 5e-12)
  let vc16 = mean(v(vc)*msk)/mean(msk)
  let tlast = tn[nc-1]
  let span = tlast - tn[nc-16]
  let locked = (nin eq 16)*(tlast gt tstop - tref)*(abs(span - 15*tref) lt tref/2)*(abs(vce - vc16) lt 2e-3)

  * lock time: the first comparison after which every comparison is inside the window
  let klast = -1
  let k = 0
  while k < nc
    let ek = ev[k]
    if abs(ek) ge ewin
      let klast = k
    end
    let k = k + 1
  end
  let kl = klast + 1
  if kl lt nc
    let tlock = tn[kl]
  else
    let tlock = tstop
  end
  let tlockns = floor(tlock*1e11 + 0.5)/100
  let lockper = kl + 1

  * fit e[k+1] = (1 - G) e[k] after the realign: k0 follows the last comparison whose error lay
  * outside the window's opening (|e| > a); the fit starts at k0 + 1 (VC is still moving from
  * the realign's own pulse at k0) and takes up to nfit pairs while |e| >= 10 ps
  let k0 = 0
  let k = 0
  while k < nc
    let ek = ev[k]
    if abs(ek) gt (tnl - tsrl)
      let k0 = k + 1
    end
    let k = k + 1
  end
  let sxy = 0
  let sxx = 0
  let npair = 0
  let k = k0 + 1
  let ek = ev[k]
  while (npair lt $nfit)*(k lt nc - 1)*(abs(ek) ge 10e-12)
    let ek1 = ev[k+1]
    let sxy = sxy + ek*ek1
    let sxx = sxx + ek*ek
    let npair = npair + 1
    let k = k + 1
    let ek = ev[k]
  end
  let gfit = 0
  if sxx gt 0
    let gfit = floor((1 - sxy/sxx)*1000 + 0.5)/1000
  end
  let vcem = floor(vce*1e4 + 0.5)/10

  echo "locked_$cname = $&locked"
  echo "g_fit_$cname = $&gfit"
  echo "lock_time_ns_$cname = $&tlockns"
  echo "extra_edges_$cname = $&extra"
  echo "slips_$cname = $&nslip"
  echo "lock_periods_$cname = $&lockper"
  echo "vc_end_mv_$cname = $&vcem"
  echo "a_ps_$cname = $&aps"
  echo "b_ps_$cname = $&bps"
  echo "fit_from_$cname = $&k0"
  echo "fit_pairs_$cname = $&npair"
  destroy all
end
.endc
.end
