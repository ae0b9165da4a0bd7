deadzone bench: PFD into the pump into the loop filter, charge per comparison at -5 to +5 ps
* One chain REF/FB sources -> pfd -> cp -> lf, simulated once for each phase offset from -5 to
* +5 ps in 1 ps steps (DR-14). Offset > 0: REF leads FB (UP, charge into the filter). Each
* REFO, FBO and WIN input comes from a source with 100 ps edges through
* 50 ohm and 100 fF (the delay line's tap buffers, the select counter's output).
* WIN is timed as the select counter makes it in lock at this condition: it rises win_a before
* FB's edge and falls win_b after it. The pairs are the model's window deck, taken at FBO with
* REF 67-124 ps late, closing after REF (runs model, tt, ss, ff, out last_tt, end_ss, last_ff;
* the crossings from runs model_ss_m40 and model_ff_105 of the bias block's branch, with the
* counter and the PFD as here): 241 / 166 ps at tt, 121 / 257 ps at ss, 290 / 109 ps at ff,
* 103 / 385 ps at ss, -40 C, 1.71 V and 269 / 228 ps at ff, 105 C, 1.71 V. The supply tells
* ff and tt apart, the temperature tells ss, -40 C, and a kit nfet's current at 105 C tells ss
* (28 uA) from ff (49 uA). The div bench's close at the ring node (525 and 513 ps at ss,
* 268 ps at ff), less the FBO tap (215 ps at ss, about 140 ps at ff), closes later, at about
* 300 and 128 ps. Change the pairs here and in the pfdearly bench when the counter changes.
* The detector ends each comparison by its own reset once FB passes the window gate (WIN
* falling at least 250 ps after FB at ss), so the charge does not depend on win_b beyond that.
* EARLY is decided on the PFD's own hold flops and does not depend on win_b beyond the same
* least close.
* The pump: code 3 (ICP2..0 = 0,1,1), TRIM 0, HOLD low, VHOLD 0.85 V, IREF sunk by 20 uA (the bias
* generator). The filter starts at 0.85 V (.ic) and its ground returns through a 0 V source; the
* charge of one comparison is that source's current integrated from before the edges until the
* pump has settled. One more pump, its output held at 0.85 V, gives Icp (mean of source and sink
* current): its UP switch is held on in the first run and its DN switch in the second.
* Runs: the chain is run once for each offset, from -5 to +5 ps, alterparam and reset moving
* REF's edge; every run starts from its own operating point, under the same breakpoints, step
* limit and tolerances. The offsets once shared one time grid in eleven copies of the chain
* (6.5-7.4 GB and 7-13 CPU-minutes a corner, runs before/deadzone_*): a kit transistor costs
* about 1 MB in ngspice, so this deck holds two pumps and a PFD (about 0.8 GB). On their own
* grids the charges moved by at most 0.0012 fC (0.04 ps of Icp at code 3) against the one-grid
* deck at tt, and zero_ps by 0.03 ps (run h/deadzone_tt against before/deadzone_tt), well inside
* the 1 ps steps that the rows read.
* Time step: the largest step is 2 ps (tmax), with breakpoints at every source corner and
* reltol 1e-6. rshunt 1e12 ohm gives the filter nodes, which have no DC path
* but the pump's off switches, one for the operating point: without it the ff point failed
* (note "pfd: dead-zone bench at ff has no operating point"); it leaks 0.85 pA, 2e-21 C over
* the integral, against Icp x 1 ps = 29e-18 C at code 3.
* Figures:
*   q_fc_<n>        charge of the comparison at offset n ps (m5 .. m1, 0, p1 .. p5), fC; > 0 is
*                   net charge into the filter (UP longer than DN)
*   icp_ua          pump current, uA (mean of the held pump's source current in the first run
*                   and its sink current in the second)
*   gain_ratio      least (Q(n+1) - Q(n)) / (1 ps x Icp) over adjacent offsets (locked row
*                   dead_zone: at least 0.5, so monotonic with no flat spot)
*   early_flip_ps   offset at which EARLY (read at 3.59 ns, after the comparison) flips from 0 to
*                   1, taken half-way between the two offsets (so +-0.5 ps at best); -5.5 when
*                   EARLY is already 1 at -5 ps, 5.5 when it never reaches 1
*   early_sign_ok   1 when EARLY is 0 at every offset below the flip and 1 at every one above
*                   (one flip only, 0 at -5 ps, 1 at +5 ps), else 0
*   zero_ps         offset where Q crosses zero, linear between the two offsets around the sign
*                   change (extended from the end step when Q keeps one sign over +-5 ps; 99 if
*                   no crossing is found): where the loop settles at TRIM 0
*   early_vs_zero_ps  early_flip_ps minus zero_ps: the gap between the point EARLY nulls (the
*                   trim's target) and the point where PFD and pump put no net charge, which the
*                   trim must take out. Negative when the charge balances only with REF leading
*                   FB by more than EARLY's flip (net DN charge at the flip).
*   overlap_ps      UP pulse width at zero offset (50 % crossings at the pump's gate): the
*                   overlap that converts a trim code into an offset
*   win_lead_ps, win_close_ps  the window timing picked for the condition (win_a, win_b)
*   rstb_after_win_ps  zero offset: the detector's reset (RSTB falling) after WIN's fall
*   gate_width_ps   zero offset, at the pump's switch gates: for each of the four switches, the
*                   time its pfet gate is below half-supply minus the time its nfet gate is
*                   above it over the pulse; the figure is the one furthest from 0 (the two
*                   devices of a switch conduct for the same time when it is near 0)
*   gate_lead_ps    the same switches: largest lead of a pfet gate's crossing over its nfet
*                   gate's, either edge
*   make_before_break_ps  least time, over both sides and both edges, from the nfet gate of the
*                   switch that closes crossing half-supply to that of the switch that opens;
*                   positive: one switch of each side is always on
* blocks built of kit cells
.include $ROOT/cells/pfd.spice

* KLU, not ngspice's default Sparse 1.3: on the one-grid deck, 1188 s at tt against 2004 s,
* charges within 0.3 % and the same rows met and missed (runs k/deadzone_tt and W/deadzone_tt)
.options klu reltol=1e-6 rshunt=1e12
.param ref_lead=0
VDD vdd 0 {vdd}
VVH vhold 0 0.85

* Icp: one more pump, output held at 0.85 V, with its up switch held on in the first run and
* its down switch in every later one
.param held_up=1
VHU hu 0 {held_up * vdd}
VHUB hub 0 {(1 - held_up) * vdd}
VHD hd 0 {(1 - held_up) * vdd}
VHDB hdb 0 {held_up * vdd}
XCH hu hub hd hdb vcph irefh 0 0 0 0 0 0 vdd vdd 0 vhold vdd 0 cp
IIH irefh 0 20u
VOH vcph 0 0.85
.save v(vdd) i(VOH)

* Pick the window's timing by condition (values in ps)
.param wa_tt = 337 wb_tt = 255 wa_ss = 248 wb_ss = 390 wa_ff = 398 wb_ff = 161
.param wa_sc = 246 wb_sc = 380 wa_fh = 366 wb_fh = 232
VSG sg 0 0.9
VSD sd 0 0.9
XMS sd sg 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1
BWA wa 0 V = {vdd} > 1.85 ? {wa_ff} : ({vdd} > 1.75 ? {wa_tt} : (temper < 30 ? {wa_sc} : (-i(VSD) > 38u ? {wa_fh} : {wa_ss})))
BWB wb 0 V = {vdd} > 1.85 ? {wb_ff} : ({vdd} > 1.75 ? {wb_tt} : (temper < 30 ? {wb_sc} : (-i(VSD) > 38u ? {wb_fh} : {wb_ss})))

* FB's rising edge crosses half-supply at 0.45 ns, REF's offset ahead of it
VF fbs 0 PULSE(0 {vdd} 0.4n 100p 100p 4.9n 10n)
* WIN: a B source on the picked pair, 100 ps edges; it sets no breakpoints, and the 2 ps step
* limit resolves its edges
BW ws 0 V = {vdd} * min(1, max(0, (time - 0.4n + v(wa)*1p)/100p)) * min(1, max(0, (v(wb)*1p + 100p - (time - 0.4n))/100p))
VR rs 0 PWL(0 0 {400p - ref_lead} 0 {500p - ref_lead} {vdd} 10n {vdd})

* Drive, detector, pump and filter
RR rs ref 50
CR ref 0 100f
RF fbs fb 50
CF fb 0 100f
RW ws win 50
CW win 0 100f
XP ref fb win up upb dn dnb early wide vdd 0 pfd
CE early 0 2f
CWD wide 0 2f
XC up upb dn dnb vcp iref 0 0 0 0 0 0 vdd vdd 0 vhold vdd 0 cp
II iref 0 20u
XF vcp vc g lf
VG g 0 0
.ic v(vcp)=0.85 v(vc)=0.85
.save v(xC.nu1) v(xC.pu1) v(xC.nu2) v(xC.pu2) v(xC.nd1) v(xC.pd1) v(xC.nd2) v(xC.pd2)
.save v(vdd) i(VG) v(early) v(up) v(win) v(xP.rstb) v(wa) v(wb)

.tran 0.1p 3.6n 0 2p

.control
set num_threads=1

* Step the chain through the offsets, one run each
set runs = ( )
foreach ps -5 -4 -3 -2 -1 0 1 2 3 4 5
  alterparam ref_lead = {$ps}p
  reset
  run
  meas tran qq integ i(VG) from=0.1n to=3.6n
  meas tran ee find v(early) at=3.59n
  set runs = ( $runs $curplot )
  if $ps = -5
    meas tran iu avg i(VOH) from=3.3n to=3.6n
    set uprun = $curplot
    alterparam held_up = 0
  end
  if $ps = -4
    meas tran id avg i(VOH) from=3.3n to=3.6n
    set downrun = $curplot
  end
  if $ps = 0
    set zerorun = $curplot
  end
end
rusage all

* Collect the charges and EARLY into the zero-offset run
setplot $zerorun
let vh = 0.5*v(vdd)[0]
let icp = 0.5*(abs({$uprun}.iu) + abs({$downrun}.id))
let icpu = icp*1e6
echo "icp_ua = $&icpu"
meas tran wla find v(wa) at=0.2n
meas tran wlb find v(wb) at=0.2n
echo "win_lead_ps = $&wla"
echo "win_close_ps = $&wlb"
let q = vector(11)
let e = vector(11)
let k = 0
foreach run $runs
  let q[k] = {$run}.qq
  let e[k] = {$run}.ee gt vh
  let k = k + 1
end
let k = 0
foreach label m5 m4 m3 m2 m1 0 p1 p2 p3 p4 p5
  let qf = q[k]*1e15
  echo "q_fc_$label = $&qf"
  let k = k + 1
end
* least charge gain between adjacent offsets, as a share of Icp x 1 ps
let gmin = 1e9
let k = 0
while k < 10
  let dq = (q[k+1] - q[k]) / (1e-12 * icp)
  if dq lt gmin
    let gmin = dq
  end
  let k = k + 1
end
echo "gain_ratio = $&gmin"
* EARLY: count its changes along the offsets; the flip is half-way into the first 0 -> 1 step
let nflip = 0
let flip = 5.5
let k = 0
while k < 10
  if e[k+1] ne e[k]
    let nflip = nflip + 1
  end
  if (e[k] eq 0) and (e[k+1] eq 1) and (flip gt 5)
    let flip = k - 5 + 0.5
  end
  let k = k + 1
end
if e[0] eq 1
  let flip = -5.5
end
let ok = (nflip eq 1) and (e[0] eq 0) and (e[10] eq 1)
echo "early_flip_ps = $&flip"
echo "early_sign_ok = $&ok"
* zero-charge offset: linear between the two offsets around the sign change of Q; outside the
* range, extended from the end step
let z = 99
let k = 0
while k < 10
  if (q[k] le 0) and (q[k+1] gt 0)
    let z = k - 5 + q[k] / (q[k] - q[k+1])
  end
  let k = k + 1
end
if q[0] gt 0
  let z = -5 + q[0] / (q[0] - q[1])
end
if q[10] le 0
  let z = 4 + q[9] / (q[9] - q[10])
end
let evz = flip - z
echo "zero_ps = $&z"
echo "early_vs_zero_ps = $&evz"

* pulse overlap and the reset against WIN's fall, zero offset
meas tran tur when v(up)=$&vh rise=1
meas tran tuf when v(up)=$&vh fall=1
meas tran twf when v(win)=$&vh fall=1
meas tran trs when v(xP.rstb)=$&vh fall=1 td=0.6n
let ov = (tuf - tur) * 1e12
let rw = (trs - twf) * 1e12
echo "overlap_ps = $&ov"
echo "rstb_after_win_ps = $&rw"

* switch gates at zero offset: VCP switches close on the pulse, VBUF switches open
meas tran tnu1r when v(xC.nu1)=$&vh rise=1 td=0.2n
meas tran tnu1f when v(xC.nu1)=$&vh fall=1 td=0.2n
meas tran tpu1f when v(xC.pu1)=$&vh fall=1 td=0.2n
meas tran tpu1r when v(xC.pu1)=$&vh rise=1 td=0.2n
meas tran tnu2f when v(xC.nu2)=$&vh fall=1 td=0.2n
meas tran tnu2r when v(xC.nu2)=$&vh rise=1 td=0.2n
meas tran tpu2r when v(xC.pu2)=$&vh rise=1 td=0.2n
meas tran tpu2f when v(xC.pu2)=$&vh fall=1 td=0.2n
meas tran tnd1r when v(xC.nd1)=$&vh rise=1 td=0.2n
meas tran tnd1f when v(xC.nd1)=$&vh fall=1 td=0.2n
meas tran tpd1f when v(xC.pd1)=$&vh fall=1 td=0.2n
meas tran tpd1r when v(xC.pd1)=$&vh rise=1 td=0.2n
meas tran tnd2f when v(xC.nd2)=$&vh fall=1 td=0.2n
meas tran tnd2r when v(xC.nd2)=$&vh rise=1 td=0.2n
meas tran tpd2r when v(xC.pd2)=$&vh rise=1 td=0.2n
meas tran tpd2f when v(xC.pd2)=$&vh fall=1 td=0.2n
* conduction width of each pfet less that of its nfet; the VBUF switches conduct outside the pulse
let gw = vector(4)
let gw[0] = (tpu1r - tpu1f) - (tnu1f - tnu1r)
let gw[1] = (tnu2r - tnu2f) - (tpu2f - tpu2r)
let gw[2] = (tpd1r - tpd1f) - (tnd1f - tnd1r)
let gw[3] = (tnd2r - tnd2f) - (tpd2f - tpd2r)
let gwm = 0
let k = 0
while k < 4
  if abs(gw[k]) gt abs(gwm)
    let gwm = gw[k]
  end
  let k = k + 1
end
let gwm = gwm * 1e12
echo "gate_width_ps = $&gwm"
* pfet gate crossing ahead of its nfet gate, each edge
let gl = vector(8)
let gl[0] = tnu1r - tpu1f
let gl[1] = tnu1f - tpu1r
let gl[2] = tnu2f - tpu2r
let gl[3] = tnu2r - tpu2f
let gl[4] = tnd1r - tpd1f
let gl[5] = tnd1f - tpd1r
let gl[6] = tnd2f - tpd2r
let gl[7] = tnd2r - tpd2f
let glm = abs(gl[0])
let k = 1
while k < 8
  if abs(gl[k]) gt glm
    let glm = abs(gl[k])
  end
  let k = k + 1
end
let glm = glm * 1e12
echo "gate_lead_ps = $&glm"
* make before break: the closing switch's nfet crosses before the opening one's
let mb = vector(4)
let mb[0] = tnu2f - tnu1r
let mb[1] = tnu1f - tnu2r
let mb[2] = tnd2f - tnd1r
let mb[3] = tnd1f - tnd2r
let mbm = mb[0]
let k = 1
while k < 4
  if mb[k] lt mbm
    let mbm = mb[k]
  end
  let k = k + 1
end
let mbm = mbm * 1e12
echo "make_before_break_ps = $&mbm"
.endc
.end
