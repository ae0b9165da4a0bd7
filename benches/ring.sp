* ring: free-running delay line over every band and VC
* blocks built of kit cells
.include $ROOT/cells/dline.spice
.include $ROOT/cells/div8.spice
.include $ROOT/cells/pfd.spice

* Supply and VBR, as the bias block's 20 uA diode makes it
VDD vdd 0 {vdd}
IBR vdd vbr 20u
XMBR vbr vbr 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=9.16 ps=9.16

* REF through the pad and wire
* The REF leg is idle, but REF rises once a point (and falls once in the tap runs) so the
* ring is timed in both REF states.
VREF refs 0 PULSE(0 {vdd} 5n 100p 100p 1u 2u)
RREF refs ref 50
CREF ref 0 100f

* VC through the filter's 30 kohm, with C2
VVC vcs 0 0.85
RVC vcs vc 30k
CVC vc 0 0.15p

* Hold levels from one copy of the bias block, its code set from the control block
XBH vdd hl1 hl0 vdd hbr hbb vhold vdd 0 bias
VHL1 hl1 0 0
VHL0 hl0 0 0

* Band code
VB3 b3 0 0
VB2 b2 0 0
VB1 b1 0 0
VB0 b0 0 0

XDUT ref vc b3 b2 b1 b0 sel selb vbr outp outn ph7 ph6 ph5 ph4 ph3 ph2 ph1 ph0 refo fbo vdd 0 dline

* Select counter with INJ and ALIGN low, so the ring runs free
VINJ injs 0 0
RINJ injs inj 1k
VALN alns 0 0
RALN alns align 1k
XDIV ph7 ph6 ph5 ph4 ph3 ph2 ph1 ph0 refo inj align sel selb win ckd slip vdd 0 div8
CLCK ckd 0 2f
CLSL slip 0 2f

* PFD on the taps, into pump switch gates and logic inputs
XPFD refo fbo win up upb dn dnb early wide vdd 0 pfd
CLUP up 0 16f
CLUPB upb 0 16f
CLDN dn 0 16f
CLDNB dnb 0 16f
CLEA early 0 2f
CLWI wide 0 2f

* Estimated wires, as in the top level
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

* Output buffer into 500 um of met3 and 16 clkbuf_16, as the reduced load
* phyload stands for the 16 kit cells (a third of this deck's devices) within the outbuf bench's
* out_load_equiv limit on the delay at the load; the ring sees the load only through the buffer.
.include cells/phyload.spice
XOB outp outn ob vdd 0 outbuf
XPL ob ld vdd 0 phyload

* Start each point from the stalled ring
* The free-running ring's operating point is its metastable mid-rail point, so SELB is held
* low for the operating point only and the counter releases it at t = 0. The first period
* runs about 3 % fast and is dropped. The REF-high period is measured last and reads about
* 0.1 % long from the start-up drift, so the tap runs time REF low, high, low.
.ic v(selb)=0 v(sel)=0

* Pin the stalled ring's nodes for the operating point
* Without the low pins the operating point at ff needs true gmin stepping at every point, about
* a minute each. The high pins spare the dynamic gmin stepping that each point still needed.
.ic v(xdut.m)=0 v(xdut.d1p)=0 v(xdut.d2p)=0 v(xdut.d3p)=0 v(xdut.d4p)=0 v(xdut.rp)=0
.ic v(xdut.mn)={vdd} v(xdut.d1n)={vdd} v(xdut.d2n)={vdd} v(xdut.d3n)={vdd} v(xdut.d4n)={vdd}
.ic v(xdut.rn)={vdd}
* Start Newton at the stalled state: without it every operating point needs dynamic gmin
* stepping, 18 s each at ff (doc/notes/ring-op-nodeset.md)
.include $ROOT/benches/ring_nodeset.spice
* Loosen reltol for run time
* At 1e-3 the rate read 0.3 % under its value at 1e-4 (scratch decks, tt, earlier multiplexer).
.options klu method=trap reltol=1e-3 noinit rshunt=1e12

.control
set num_threads=1
* Read the supply for the control block
let rvdd = @vdd[dc]
let rvmid = rvdd/2
set rvm = "$&rvmid"

* Read the hold levels for the corner
* The hold points are run at the bias block's own levels, which move with the corner, so that
* the hold rows read what the band search sees. A 2 ps transient gives each from the operating
* point that keeps the stalled ring's initial conditions.
let rvl = 0
let rvmd = 0
let rvh = 0
save vhold
tran 1p 2p
let const.rvl = v(vhold)[0]
destroy $curplot
setplot const
alter vhl0 dc = $&rvdd
tran 1p 2p
let const.rvmd = v(vhold)[0]
destroy $curplot
setplot const
alter vhl0 dc = 0
alter vhl1 dc = $&rvdd
tran 1p 2p
let const.rvh = v(vhold)[0]
destroy $curplot
setplot const
set rvls = "$&rvl"
set rvms = "$&rvmd"
set rvhs = "$&rvh"
echo "hold_low_v = $&rvl"
echo "hold_mid_v = $&rvmd"
echo "hold_high_v = $&rvh"

* No device bypass: at ff it shortens the ring's period by up to 7 % (doc/notes/ring-bypass-ff.md)
option bypass=0
let rnb = 16
* Per point (5 x band + level): periods with REF low and high, PH0's third rise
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
  foreach rvc 0.5 $rvls $rvms $rvhs 1.2
    alter vvc dc = $rvc
    let ri = 5*rib + riv
    * Predict the period and PH0's third rise from the points before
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
      * Raise REFO 0.15 T after the third rise, end 1.3 T after it
      let rtf = rt3 + (0.15 - rdl)*rtp
      let rstop = rt3 + 1.3*rtp
      let rstep = rtp/50
      let rtpp = rtp*1e12
      alter @vref[pulse] = [ 0 $&rvdd $&rtf 1e-10 1e-10 1e-6 2e-6 ]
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
      meas tran rrf when v(refo)=$rvm rise=1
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
        * Check that REFO rose within 0.4 T after PH0's third rise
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
        let const.pth[const.ri] = r4 - r3
        let const.ptl[const.ri] = r3 - r2
        let const.pr3[const.ri] = r3
        let const.pok[const.ri] = 1
        let rph = (r4 - r3)*1e12
        let rpl = (r3 - r2)*1e12
        echo "ring: band $&const.rib vc $rvc period $&rph ps with REF high, $&rpl ps low (predicted $&const.rtpp)"
        let const.rtry = 3
      end
      if rgood = 2
        * Retime from this run
        let const.rtp = r4 - r3
        let const.rt3 = r3
        let const.rtries = const.rtries + 1
      end
      if rgood = 0
        * Lengthen a run too short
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

* Figures, only with every point measured
if rnbad > 0
  echo "ring: not every point was measured; no figures"
else
* Take f as the mean of the two REF states, as the band search counts it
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
* Range ends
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
let rsh = vecmax(abs(fl - fh)/fm*100)
echo "ref_shift_coarse_pct_max = $&rsh"
* Order the bands by f at the mid hold level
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
* Overlap of adjacent pairs, over 0.5-1.2 V and between the hold levels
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
  * Pairs that meet within 640-800 MHz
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
* Print no figure over an empty set of pairs
if nhovf > 0
  echo "hold_overlap_fpct = $&hovf"
else
  echo "ring: no adjacent pair joins within 640-800 MHz, hold_overlap_fpct not printed"
end
if nhsrc > 0
  echo "hold_search_pct = $&hsrc"
else
  echo "ring: no band has its mid-level point within 640-800 MHz, hold_search_pct not printed"
end
* Hold cover of 640-800 MHz by the bands' ranges between the hold levels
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

* Tap runs, band nearest 800 MHz, each hold level
option bypass=0
* Steps of T/500 resolve a picosecond. REF stays high for one period, so the drift of the
* REF-low periods on both sides cancels in the REF level shift.
let rbt = 0
let rbd = 1e30
let rj = 0
while rj < 16
  if abs(fv085[rj] - 800) < rbd
    let rbd = abs(fv085[rj] - 800)
    let rbt = rj
  end
  let rj = rj + 1
end
let rb3 = rvdd*floor(rbt/8)
let rb2 = rvdd*(floor(rbt/4) - 2*floor(rbt/8))
let rb1 = rvdd*(floor(rbt/2) - 2*floor(rbt/4))
let rb0 = rvdd*(rbt - 2*floor(rbt/2))
alter vb3 dc = $&rb3
alter vb2 dc = $&rb2
alter vb1 dc = $&rb1
alter vb0 dc = $&rb0
let tref = 0
let tfb = 0
let tdiff = 0
let tshift = 0
let tbad = 0
let riv = 1
foreach rvc $rvls $rvms $rvhs
  alter vvc dc = $rvc
  let ri = 5*rbt + riv
  let rtp = ptl[ri]
  let rt3 = pr3[ri]
  let rtf = rt3 + (0.15 - rdl)*rtp
  let rstop = rt3 + 2.3*rtp
  let rstep = rtp/500
  alter @vref[pulse] = [ 0 $&rvdd $&rtf 1e-10 1e-10 $&rtp 2e-6 ]
  save ph0 refo fbo xdut.rp xdut.d4n
  tran $&rstep $&rstop
  let tdr = -1
  let tdf = -1
  let r2 = -1
  let r3 = -1
  let r4 = -1
  meas tran tdr trig v(xdut.rp) val=$rvm rise=1 targ v(refo) val=$rvm rise=1
  meas tran tdf trig v(xdut.d4n) val=$rvm rise=3 targ v(fbo) val=$rvm rise=3
  meas tran r2 when v(ph0)=$rvm rise=2
  meas tran r3 when v(ph0)=$rvm rise=3
  meas tran r4 when v(ph0)=$rvm rise=4
  let r5 = -1
  meas tran r5 when v(ph0)=$rvm rise=5
  if r5 < r4
    let tdr = -1
  end
  if tdr > 0
    if tdf > 0
      let rd = (tdr - tdf)*1e12
      let rdr = tdr*1e12
      let rdf = tdf*1e12
      let rsf = (r4 - r3 - (r3 - r2 + r5 - r4)/2)/(r5 - r2)*300
      if abs(rsf) > const.tshift
        let const.tshift = abs(rsf)
      end
      echo "ring: taps in band $&const.rbt at vc $rvc: REFO $&rdr ps, FBO $&rdf ps, difference $&rd ps; REF level shift $&rsf %"
      if abs(rd) > abs(const.tdiff)
        let const.tdiff = rd
      end
      if const.riv = 2
        let const.tref = rdr
        let const.tfb = rdf
      end
    else
      let const.tbad = const.tbad + 1
    end
  else
    let const.tbad = const.tbad + 1
  end
  destroy $curplot
  setplot const
  let riv = riv + 1
end
if tbad > 0
  echo "ring: $&tbad tap runs unmeasured; no tap figures"
else
  echo "tap_ref_ps = $&tref"
  echo "tap_fb_ps = $&tfb"
  echo "tap_diff_ps = $&tdiff"
  echo "ref_shift_pct_max = $&tshift"
end
* Per-band table
foreach rn 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  let rx = fv05[$rn]
  echo "f_b{$rn}_v05_mhz = $&rx"
  let rx = fv065[$rn]
  echo "f_b{$rn}_vlow_mhz = $&rx"
  let rx = fv085[$rn]
  echo "f_b{$rn}_vmid_mhz = $&rx"
  let rx = fv105[$rn]
  echo "f_b{$rn}_vhigh_mhz = $&rx"
  let rx = fv12[$rn]
  echo "f_b{$rn}_v12_mhz = $&rx"
end
* Kv by differences, kappa = Kv / f at 0.5 V, the mid hold level and 1.2 V
let kr = 0
let kamin = 1e30
let kamax = 0
foreach rn 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  let kv1 = (fv065[$rn] - fv05[$rn])/(rvl - 0.5)
  let kv2 = (fv105[$rn] - fv065[$rn])/(rvh - rvl)
  let kv3 = (fv12[$rn] - fv105[$rn])/(1.2 - rvh)
  echo "kv_b{$rn}_v05_mhz_per_v = $&kv1"
  echo "kv_b{$rn}_vmid_mhz_per_v = $&kv2"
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
* Kappa ratio over the hold range, from log-slopes
let krh = 0
let rj = 0
while rj < 16
  let ka1 = ln(fv085[rj]/fv065[rj])/(rvmd - rvl)
  let ka2 = ln(fv105[rj]/fv085[rj])/(rvh - rvmd)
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
