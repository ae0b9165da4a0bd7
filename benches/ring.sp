* ring: the delay line closed through its multiplexer, free-running, over every band and VC
*
* DUT: cells/dline.spice, closed into a ring through its multiplexer (SEL low, SELB high: the FB
* leg selected), loaded by its real next stages: the select counter (div8, with INJ and ALIGN
* low, so that SEL stays low and the ring runs free, DR-1), the PFD on REFO, FBO and WIN, and
* the output buffer (outbuf) into its real load, with the top level's estimated wires between.
* VC comes from a source through the loop filter's 30 kohm with C2 (0.15 pF); REF is a real
* clock source (100 ps edges through 50 ohm and 100 fF).
*
* Start: ngspice's operating point of the free-running ring is its metastable mid-rail point
* (it converges, by gmin stepping, 3-10 s). Each point's transient starts instead from the ring
* stalled as with both selects low: an initial condition holds SELB low for the operating point
* (the multiplexer output low, every stage settled), and at t = 0 the counter's own select gate
* raises SELB and the ring starts. The first period is dropped (about 3 % fast).
*
* REF level: the multiplexer is a static AOI22/OAI22 pair, so the deselected REF leg's data
* device sits in parallel with the FB leg's select device and the ring runs about 3 % faster
* with REF low than with REF high (doc/notes/dline-mux-ref-level.md). Each point therefore
* times one ring period with REF high (PH0 rises 2 to 3) and, REF falling just after rise 3,
* one with REF low (rises 3 to 4). The point's frequency f is the mean of the two, the rate
* that the band search's CKD count sees over whole reference periods (REF duty 50 %).
*
* Points: VC = 0.5, 0.65, 0.85, 1.05 and 1.2 V in each band code 0..15 (80 points, one short
* transient each). The run length, the REF fall and the step (T/50, trap) come from the period
* and rise times predicted from the points before; a point whose REF fall missed its place
* (REFO must fall within 0.4 T after PH0's rise 3) or whose ring did not run is run again with
* the times just measured, and a point still unmeasured after three runs prints no figure.
* Tolerance reltol 1e-3 (in the deck): the REF-high rate at tt, band 0, 1.2 V was 1176.7 MHz
* at reltol 1e-3 and 17 ps steps against 1180.2 MHz at reltol 1e-4 and 4 ps steps (scratch
* decks of this circuit, tt); this bench's own point read 1182.0 MHz (run ring, tt).
* Wall time (runs ring, each beside one other corner's run): tt 445 s, ss 384 s, ff 876 s.
*
* Figures (f in MHz; bands ordered by f at 0.85 V; span = f(1.2 V) - f(0.5 V)):
*   f_lo_mhz          slowest band's f at VC = 0.5 V (range_low)
*   f_hi_mhz          fastest band's f at VC = 1.2 V (range_high)
*   overlap_pct       least over adjacent pairs (slower s, faster q) of
*                     (f_s(1.2 V) - f_q(0.5 V)) / min(span_s, span_q) x 100 (band_overlap)
*   f_lo_fast_mhz, f_hi_slow_mhz   the same two ends in the faster (REF low) and the slower
*                     (REF high) state, for the record
*   ref_shift_pct_max largest (f_REF-low - f_REF-high) / f x 100 over all points
*   hold_overlap_pct  the band search's containment (logic: BAND searched at 0.85 V, the lock
*                     frequency then checked between the hold levels 0.65 and 1.05 V): least
*                     over adjacent pairs (slower s, faster q) of
*                     (f_s(1.05 V) - f_q(0.65 V)) / min(hold span_s, hold span_q) x 100,
*                     hold span = f(1.05 V) - f(0.65 V)
*   hold_overlap_fpct the same overlaps as a share of f, over the pairs whose hold ranges meet
*                     or part within 640-800 MHz (the pairs a reference from 80 to 100 MHz can
*                     fall between): least of (f_s(1.05 V) - f_q(0.65 V)) / f_q(0.65 V) x 100,
*                     to set against the band search's count error (one count in the 64 of a
*                     64-reference-period CKD count at 8 x fref: 1.6 %)
*   hold_search_pct   the search's own landing: the SAR keeps the slowest band at or above the
*                     target at 0.85 V, so the faster q of a pair takes targets just above
*                     f_s(0.85 V) and contains them if f_q(0.65 V) is below: least of
*                     (f_s(0.85 V) - f_q(0.65 V)) / f_s(0.85 V) x 100 over the pairs with
*                     f_s(0.85 V) in 640-800 MHz (set against the same 1.6 %; below it, a
*                     target just above f_s(0.85 V) is contained by the slower band s instead)
*                     Neither of these two is printed when no pair qualifies.
*   hold_cover        1 when the union of the bands' 0.65-1.05 V ranges [f(0.65 V), f(1.05 V)]
*                     covers 640-800 MHz, else 0
*   f_b<n>_v05_mhz .. f_b<n>_v12_mhz   f of band n at each VC point (the per-band table)
*   kv_b<n>_v05/v085/v12_mhz_per_v     Kv = df/dVC of band n by differences of neighbouring
*                     points: (f(0.65) - f(0.5)) / 0.15, (f(1.05) - f(0.65)) / 0.4,
*                     (f(1.2) - f(1.05)) / 0.15 V (DR-4)
*   kappa_min_per_v, kappa_max_per_v   least and largest kappa = Kv / f (f at 0.5, 0.85,
*                     1.2 V) over every band and the three levels
*   kappa_ratio_max   worst kappa max / min over the three levels within a band, any band
*   kappa_ratio_hold  the same over the hold range: log-slopes of 0.65-0.85 and 0.85-1.05 V

* --- supply, and VBR as the bias block makes it: the gate of a diode-connected
* nfet_01v8 W=4 L=1 carrying 20 uA
VDD vdd 0 {vdd}
IBR vdd vbr 20u
XMBR vbr vbr 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=9.16 ps=9.16

* --- REF: 100 ps edges through 50 ohm and 100 fF (pad and wire); high from the start, its
* fall set for each point (the REF leg is not selected, but the splitter and replica run)
VREF refs 0 PULSE({vdd} 0 5n 100p 100p 1u 2u)
RREF refs ref 50
CREF ref 0 100f

* --- VC from a source through the loop filter's 30 kohm, with C2 0.15 pF on VC
VVC vcs 0 0.85
RVC vcs vc 30k
CVC vc 0 0.15p

* --- band code (logic levels, set per point)
VB3 b3 0 0
VB2 b2 0 0
VB1 b1 0 0
VB0 b0 0 0

XDUT ref vc b3 b2 b1 b0 sel selb vbr outp outn ph7 ph6 ph5 ph4 ph3 ph2 ph1 ph0 refo fbo vdd 0 dline

* --- select counter: the div8 cell on the phases and REFO; INJ and ALIGN low (logic levels
* through a logic cell's output resistance, about 1 kohm), so SEL stays low and SELB high and
* the ring runs free (DR-1); CKD and SLIP each into one logic flop input (2 fF)
VINJ injs 0 0
RINJ injs inj 1k
VALN alns 0 0
RALN alns align 1k
XDIV ph7 ph6 ph5 ph4 ph3 ph2 ph1 ph0 refo inj align sel selb win ckd slip vdd 0 div8
CLCK ckd 0 2f
CLSL slip 0 2f

* --- PFD on REFO, FBO and WIN; UP, UPB, DN and DNB each into one pump switch gate (10 fF)
* and its 60 um line (6 fF); EARLY and WIDE each into one logic flop input (2 fF)
XPFD refo fbo win up upb dn dnb early wide vdd 0 pfd
CLUP up 0 16f
CLUPB upb 0 16f
CLDN dn 0 16f
CLDNB dnb 0 16f
CLEA early 0 2f
CLWI wide 0 2f

* --- estimated wires between the blocks, as in the top level: phases to the counter 50 um
* (5 fF each), selects back 50 um (5 fF), taps and WIN to the PFD 80 um (8 fF), ring to the
* output buffer 40 um (4 fF)
CWPH7 ph7 0 5f
CWPH6 ph6 0 5f
CWPH5 ph5 0 5f
CWPH4 ph4 0 5f
CWPH3 ph3 0 5f
CWPH2 ph2 0 5f
CWPH1 ph1 0 5f
CWPH0 ph0 0 5f
CWSEL sel 0 5f
CWSELB selb 0 5f
CWREFO refo 0 8f
CWFBO fbo 0 8f
CWWIN win 0 8f
CWOUTP outp 0 4f
CWOUTN outn 0 4f

* --- output buffer: the outbuf cell on OUTP/OUTN, driving its real load, a pi of 500 um
* of met3 (50 fF, 60 ohm, 50 fF) into 16 kit clkbuf_16 inputs
XOB outp outn ob vdd 0 outbuf
CPI1 ob 0 50f
RPI ob ld 60
CPI2 ld 0 50f
XK0 ld 0 0 vdd vdd k0 sky130_fd_sc_hd__clkbuf_16
XK1 ld 0 0 vdd vdd k1 sky130_fd_sc_hd__clkbuf_16
XK2 ld 0 0 vdd vdd k2 sky130_fd_sc_hd__clkbuf_16
XK3 ld 0 0 vdd vdd k3 sky130_fd_sc_hd__clkbuf_16
XK4 ld 0 0 vdd vdd k4 sky130_fd_sc_hd__clkbuf_16
XK5 ld 0 0 vdd vdd k5 sky130_fd_sc_hd__clkbuf_16
XK6 ld 0 0 vdd vdd k6 sky130_fd_sc_hd__clkbuf_16
XK7 ld 0 0 vdd vdd k7 sky130_fd_sc_hd__clkbuf_16
XK8 ld 0 0 vdd vdd k8 sky130_fd_sc_hd__clkbuf_16
XK9 ld 0 0 vdd vdd k9 sky130_fd_sc_hd__clkbuf_16
XK10 ld 0 0 vdd vdd k10 sky130_fd_sc_hd__clkbuf_16
XK11 ld 0 0 vdd vdd k11 sky130_fd_sc_hd__clkbuf_16
XK12 ld 0 0 vdd vdd k12 sky130_fd_sc_hd__clkbuf_16
XK13 ld 0 0 vdd vdd k13 sky130_fd_sc_hd__clkbuf_16
XK14 ld 0 0 vdd vdd k14 sky130_fd_sc_hd__clkbuf_16
XK15 ld 0 0 vdd vdd k15 sky130_fd_sc_hd__clkbuf_16

* --- start: SELB held low for the operating point only (the ring stalled, multiplexer low)
.ic v(selb)=0 v(sel)=0
.options klu method=trap reltol=1e-3 noinit

.control
set num_threads=1
* supply as a number for the control block (the deck's {vdd} is not seen here)
let rvdd = @vdd[dc]
let rvmid = rvdd/2
set rvm = "$&rvmid"
let rnb = 16
* per point (index 5 x band + level): period with REF high (PH0 rises 2-3), with REF low
* (rises 3-4), and PH0's third rise; rok marks a point measured
let pth = vector(80)*0
let ptl = vector(80)*0
let pr3 = vector(80)*0
let pok = vector(80)*0
let rnbad = 0
let rtries = 0
let rdl = 0.35
let rib = 0
while rib < rnb
  let rb3 = rvdd*floor(rib/8)
  let rb2 = rvdd*(floor(rib/4) - 2*floor(rib/8))
  let rb1 = rvdd*(floor(rib/2) - 2*floor(rib/4))
  let rb0 = rvdd*(rib - 2*floor(rib/2))
  alter vb3 dc = $&rb3
  alter vb2 dc = $&rb2
  alter vb1 dc = $&rb1
  alter vb0 dc = $&rb0
  let riv = 0
  foreach rvc 0.5 0.65 0.85 1.05 1.2
    alter vvc dc = $rvc
    let ri = 5*rib + riv
    * prediction of the period rtp and of PH0's third rise rt3: from the previous band at the
    * same level, scaled by this band's step at the level before (a band's period is nearly
    * linear in its code); at 0.5 V, the previous band's period plus the last band step
    let rtp = 1.3e-9
    let rt3 = 3.5e-9
    if riv > 0
      let rj = ri - 1
      let rtp = (pth[rj] + ptl[rj])/2*1.0
      let rt3 = pr3[rj]
      if rib > 0
        let rk = ri - 5
        let rg = (pth[rk] + ptl[rk])/(pth[rk-1] + ptl[rk-1])
        let rtp = rtp*rg
        let rt3 = rt3*rg
      else
        let rtp = rtp*0.95
        let rt3 = rt3*0.95
      end
    else
      if rib > 0
        let rj = ri - 5
        let rtp = (pth[rj] + ptl[rj])/2
        let rt3 = pr3[rj]
        let rg = 1.08
        if rib > 1
          let rg = (pth[rj] + ptl[rj])/(pth[rj-5] + ptl[rj-5])
        end
        let rtp = rtp*rg
        let rt3 = rt3*rg
      end
    end
    let rtry = 0
    while rtry < 3
      * REFO to fall 0.15 T after the predicted third rise (REF leads REFO by rdl periods: the
      * splitter, the replica stage and the tap); the run ends 1.3 T after that rise
      let rtf = rt3 + (0.15 - rdl)*rtp
      let rstop = rt3 + 1.3*rtp
      let rstep = rtp/50
      let rtpp = rtp*1e12
      alter @vref[pulse] = [ $&rvdd 0 $&rtf 1e-10 1e-10 1e-6 2e-6 ]
      save ph0 refo
      tran $&rstep $&rstop
      let r1 = -1
      let r2 = -1
      let r3 = -1
      let r4 = -1
      let rrf = -1
      meas tran r1 when v(ph0)=$rvm rise=1
      meas tran r2 when v(ph0)=$rvm rise=2
      meas tran r3 when v(ph0)=$rvm rise=3
      meas tran r4 when v(ph0)=$rvm rise=4
      meas tran rrf when v(refo)=$rvm fall=1
      let rgood = 0
      if r1 > 0
        if r2 > r1
          if r3 > r2
            if r4 > r3
              let rgood = 1
            end
          end
        end
      end
      if rrf > 0
        if r4 > r3
          if r3 > 0
            let const.rdl = (rrf - rtf - 50e-12)/(r4 - r3)
          end
        end
      end
      if rgood = 1
        * REFO (the REF leg's tap, as PH0 is the multiplexer's) must fall after PH0's rise 3
        * and well before its next fall
        let rplace = (rrf - r3)/(r4 - r3)
        if rplace > 0.4
          let rgood = 2
        end
        if rplace < 0
          let rgood = 2
        end
        if rrf < 0
          let rgood = 2
        end
      end
      if rgood = 1
        let const.pth[const.ri] = r3 - r2
        let const.ptl[const.ri] = r4 - r3
        let const.pr3[const.ri] = r3
        let const.pok[const.ri] = 1
        let rph = (r3 - r2)*1e12
        let rpl = (r4 - r3)*1e12
        echo "ring: band $&const.rib vc $rvc period $&rph ps with REF high, $&rpl ps low (predicted $&const.rtpp)"
        let const.rtry = 3
      end
      if rgood = 2
        * the ring ran: retime from what was just measured
        let const.rtp = r4 - r3
        let const.rt3 = r3
        let const.rtries = const.rtries + 1
      end
      if rgood = 0
        * too short a run: lengthen it
        let const.rtp = const.rtp*1.6
        let const.rt3 = const.rt3*1.6
        let const.rtries = const.rtries + 1
      end
      destroy $curplot
      setplot const
      let rtry = rtry + 1
    end
    if pok[ri] = 0
      let rnbad = rnbad + 1
      let pth[ri] = 1
      let ptl[ri] = 1
    end
    let riv = riv + 1
  end
  let rib = rib + 1
end
echo "ring: points run again $&rtries, points unmeasured $&rnbad"

* --- figures, only if every point was measured
if rnbad > 0
  echo "ring: not every point was measured; no figures"
else
* f (MHz) by band at each level: the mean of the REF-high and REF-low rates
let fh = 1e-6/pth
let fl = 1e-6/ptl
let fm = (fh + fl)/2
let fv05 = vector(16)*0
let fv065 = vector(16)*0
let fv085 = vector(16)*0
let fv105 = vector(16)*0
let fv12 = vector(16)*0
let rj = 0
while rj < 16
  let fv05[rj] = fm[5*rj]
  let fv065[rj] = fm[5*rj + 1]
  let fv085[rj] = fm[5*rj + 2]
  let fv105[rj] = fm[5*rj + 3]
  let fv12[rj] = fm[5*rj + 4]
  let rj = rj + 1
end
* range: slowest band at 0.5 V, fastest band at 1.2 V; the same in the fast and slow REF state
let flo = vecmin(fv05)
let fhi = vecmax(fv12)
echo "f_lo_mhz = $&flo"
echo "f_hi_mhz = $&fhi"
let flof = 0
let fhis = 1e30
let rj = 0
while rj < 16
  if fm[5*rj] = flo
    let flof = fl[5*rj]
  end
  if fm[5*rj + 4] = fhi
    let fhis = fh[5*rj + 4]
  end
  let rj = rj + 1
end
echo "f_lo_fast_mhz = $&flof"
echo "f_hi_slow_mhz = $&fhis"
let rsh = vecmax((fl - fh)/fm*100)
echo "ref_shift_pct_max = $&rsh"
* bands ordered by frequency (at 0.85 V): rord[k] is the k-th slowest band
let rord = vector(16)*0
let rused = vector(16)*0
let rk = 0
while rk < 16
  let rbest = -1
  let rbf = 1e30
  let rj = 0
  while rj < 16
    if rused[rj] = 0
      if fv085[rj] < rbf
        let rbf = fv085[rj]
        let rbest = rj
      end
    end
    let rj = rj + 1
  end
  let rord[rk] = rbest
  let rused[rbest] = 1
  let rk = rk + 1
end
* overlap over 0.5-1.2 V and over the hold levels 0.65-1.05 V, least over adjacent pairs
let ovl = 1e30
let hovl = 1e30
let hovf = 1e30
let hsrc = 1e30
let nhovf = 0
let nhsrc = 0
let rk = 0
while rk < 15
  let rs = rord[rk]
  let rq = rord[rk+1]
  let rspan = fv12[rs] - fv05[rs]
  if fv12[rq] - fv05[rq] < rspan
    let rspan = fv12[rq] - fv05[rq]
  end
  let ro = (fv12[rs] - fv05[rq])/rspan*100
  if ro < ovl
    let ovl = ro
  end
  let rspan = fv105[rs] - fv065[rs]
  if fv105[rq] - fv065[rq] < rspan
    let rspan = fv105[rq] - fv065[rq]
  end
  let ro = (fv105[rs] - fv065[rq])/rspan*100
  if ro < hovl
    let hovl = ro
  end
  * pairs met by the references: the joint of the two hold ranges within 640-800 MHz
  let rlo = fv065[rq]
  let rhi = fv105[rs]
  if rhi < rlo
    let rlo = fv105[rs]
    let rhi = fv065[rq]
  end
  if rlo <= 800
    if rhi >= 640
      let ro = (fv105[rs] - fv065[rq])/fv065[rq]*100
      let nhovf = nhovf + 1
      if ro < hovf
        let hovf = ro
      end
    end
  end
  if fv085[rs] >= 640
    if fv085[rs] <= 800
      let ro = (fv085[rs] - fv065[rq])/fv085[rs]*100
      let nhsrc = nhsrc + 1
      if ro < hsrc
        let hsrc = ro
      end
    end
  end
  let rk = rk + 1
end
echo "overlap_pct = $&ovl"
echo "hold_overlap_pct = $&hovl"
* a figure over no pair is not printed (its row, if any, then fails)
if nhovf > 0
  echo "hold_overlap_fpct = $&hovf"
else
  echo "ring: no adjacent pair joins within 640-800 MHz, hold_overlap_fpct not printed"
end
if nhsrc > 0
  echo "hold_search_pct = $&hsrc"
else
  echo "ring: no band has its 0.85 V point within 640-800 MHz, hold_search_pct not printed"
end
* hold cover: does the union of the bands' 0.65-1.05 V ranges cover 640-800 MHz? rcov is the
* top of the covered run from 640 MHz, extended by every range that starts inside it
let rcov = 640
let rpass = 0
while rpass < 16
  let rj = 0
  while rj < 16
    if fv065[rj] <= rcov
      if fv105[rj] > rcov
        let rcov = fv105[rj]
      end
    end
    let rj = rj + 1
  end
  let rpass = rpass + 1
end
let hcov = 0
if rcov >= 800
  let hcov = 1
end
echo "hold_cover = $&hcov"
* the per-band table
foreach rn 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  let rx = fv05[$rn]
  echo "f_b{$rn}_v05_mhz = $&rx"
  let rx = fv065[$rn]
  echo "f_b{$rn}_v065_mhz = $&rx"
  let rx = fv085[$rn]
  echo "f_b{$rn}_v085_mhz = $&rx"
  let rx = fv105[$rn]
  echo "f_b{$rn}_v105_mhz = $&rx"
  let rx = fv12[$rn]
  echo "f_b{$rn}_v12_mhz = $&rx"
end
* Kv (0.5-0.65, 0.65-1.05 and 1.05-1.2 V) and kappa = Kv / f at 0.5, 0.85 and 1.2 V
let kr = 0
let kamin = 1e30
let kamax = 0
foreach rn 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  let kv1 = (fv065[$rn] - fv05[$rn])/0.15
  let kv2 = (fv105[$rn] - fv065[$rn])/0.4
  let kv3 = (fv12[$rn] - fv105[$rn])/0.15
  echo "kv_b{$rn}_v05_mhz_per_v = $&kv1"
  echo "kv_b{$rn}_v085_mhz_per_v = $&kv2"
  echo "kv_b{$rn}_v12_mhz_per_v = $&kv3"
  let ka1 = kv1/fv05[$rn]
  let ka2 = kv2/fv085[$rn]
  let ka3 = kv3/fv12[$rn]
  let kmax = ka1
  let kmin = ka1
  if ka2 > kmax
    let kmax = ka2
  end
  if ka3 > kmax
    let kmax = ka3
  end
  if ka2 < kmin
    let kmin = ka2
  end
  if ka3 < kmin
    let kmin = ka3
  end
  if kmax/kmin > kr
    let kr = kmax/kmin
  end
  if kmax > kamax
    let kamax = kmax
  end
  if kmin < kamin
    let kamin = kmin
  end
end
echo "kappa_min_per_v = $&kamin"
echo "kappa_max_per_v = $&kamax"
echo "kappa_ratio_max = $&kr"
* the same over the hold range 0.65-1.05 V, where the band search leaves the lock point:
* log-slopes of 0.65-0.85 and 0.85-1.05 V
let krh = 0
let rj = 0
while rj < 16
  let ka1 = ln(fv085[rj]/fv065[rj])/0.2
  let ka2 = ln(fv105[rj]/fv085[rj])/0.2
  let rr = ka1/ka2
  if ka2 > ka1
    let rr = ka2/ka1
  end
  if rr > krh
    let krh = rr
  end
  let rj = rj + 1
end
echo "kappa_ratio_hold = $&krh"
end
.endc
.end
