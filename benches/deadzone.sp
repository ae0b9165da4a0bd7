deadzone bench: PFD into the pump into the loop filter, charge per comparison at -5 to +5 ps
* Eleven copies of the chain REF/FB sources -> pfd -> cp -> lf, one for each phase offset from
* -5 to +5 ps in 1 ps steps, run on one time grid (DR-14). Offset > 0: REF leads FB (UP, charge
* into the filter). Each REFO, FBO and WIN input comes from a source with 100 ps edges through
* 50 ohm and 100 fF (the delay line's tap buffers, the select counter's output).
* WIN is timed as the select counter makes it in lock at this corner: it rises win_a before FB's
* edge and falls win_b after it. The deck sees the corner only through its supply, so the pair is
* picked from vdd (1.71 V ss, 1.8 V tt, 1.89 V ff). The pairs are the model's window deck, taken
* at FBO with REF 67-124 ps late, closing after REF (runs model, tt, ss, ff, out last_tt, end_ss,
* last_ff): 241 / 166 ps at tt, 121 / 257 ps at ss and 290 / 109 ps at ff. The div bench's close
* at the ring node (525 and 513 ps at ss, 268 ps at ff), less the FBO tap (215 ps at ss, about
* 140 ps at ff), closes later, at about 300 and 128 ps. Change the three pairs here when the
* counter changes.
* The detector ends each comparison by its own reset once FB passes the window gate (WIN
* falling at least 250 ps after FB at ss), so the charge does not depend on win_b beyond that.
* EARLY is decided on the PFD's own hold flops and does not depend on win_b beyond the same
* least close.
* The pump: code 3 (ICP2..0 = 0,1,1), TRIM 0, HOLD low, VHOLD 0.85 V, IREF sunk by 20 uA (the bias
* generator). Each filter starts at 0.85 V (.ic) and its ground returns through a 0 V source; the
* charge of one comparison is that source's current integrated from before the edges until the
* pump has settled. Two more pumps with a switch held on and the output held at 0.85 V give Icp
* (mean of source and sink current) in the same run.
* Time step: at most 0.1 ps over the whole comparison (so across the pulses), breakpoints at
* every source corner, reltol 1e-6. rshunt 1e12 ohm gives the filter nodes, which have no DC path
* but the pump's off switches, one for the operating point: without it the ff point failed
* (note "pfd: dead-zone bench at ff has no operating point"); it leaks 0.85 pA, 2e-21 C over
* the integral, against Icp x 1 ps = 29e-18 C at code 3.
* Figures:
*   q_fc_<n>        charge of the comparison at offset n ps (m5 .. m1, 0, p1 .. p5), fC; > 0 is
*                   net charge into the filter (UP longer than DN)
*   icp_ua          pump current, uA (mean of the held source and sink currents)
*   gain_ratio      least (Q(n+1) - Q(n)) / (1 ps x Icp) over adjacent offsets (locked row
*                   dead_zone: at least 0.5, so monotonic with no flat spot)
*   early_flip_ps   offset at which EARLY (read at 2.39 ns, after the comparison) flips from 0 to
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

* KLU, not ngspice's default Sparse 1.3: 1188 s at tt against 2004 s, charges within 0.3 % and
* the same rows met and missed (runs k/deadzone_tt and W/deadzone_tt, both beside other runs)
.options klu reltol=1e-6 rshunt=1e12
VDD vdd 0 {vdd}
VVH vhold 0 0.85
* Pick the window's timing by corner (ss, tt, ff)
.param win_a = {vdd < 1.75 ? 121p : (vdd > 1.85 ? 290p : 241p)}
.param win_b = {vdd < 1.75 ? 257p : (vdd > 1.85 ? 109p : 166p)}

* FB's rising edge crosses half-supply at 0.45 ns
VF fbs 0 PULSE(0 {vdd} 0.4n 100p 100p 4.9n 10n)
VW ws 0 PWL(0 0 {0.4n - win_a} 0 {0.5n - win_a} {vdd} {0.4n + win_b} {vdd} {0.5n + win_b} 0)

* offset -5 ps
VRm5 rsm5 0 PWL(0 0 405.0p 0 505.0p {vdd} 10n {vdd})
RRm5 rsm5 refm5 50
CRm5 refm5 0 100f
RFm5 fbs fbm5 50
CFm5 fbm5 0 100f
RWm5 ws winm5 50
CWm5 winm5 0 100f
XPm5 refm5 fbm5 winm5 upm5 upbm5 dnm5 dnbm5 earlym5 widem5 vdd 0 pfd
CEm5 earlym5 0 2f
CWDm5 widem5 0 2f
XCm5 upm5 upbm5 dnm5 dnbm5 vcpm5 irefm5 0 0 0 0 0 0 vdd vdd 0 vhold vdd 0 cp
IIm5 irefm5 0 20u
XFm5 vcpm5 vcm5 gm5 lf
VGm5 gm5 0 0
.ic v(vcpm5)=0.85 v(vcm5)=0.85

* offset -4 ps
VRm4 rsm4 0 PWL(0 0 404.0p 0 504.0p {vdd} 10n {vdd})
RRm4 rsm4 refm4 50
CRm4 refm4 0 100f
RFm4 fbs fbm4 50
CFm4 fbm4 0 100f
RWm4 ws winm4 50
CWm4 winm4 0 100f
XPm4 refm4 fbm4 winm4 upm4 upbm4 dnm4 dnbm4 earlym4 widem4 vdd 0 pfd
CEm4 earlym4 0 2f
CWDm4 widem4 0 2f
XCm4 upm4 upbm4 dnm4 dnbm4 vcpm4 irefm4 0 0 0 0 0 0 vdd vdd 0 vhold vdd 0 cp
IIm4 irefm4 0 20u
XFm4 vcpm4 vcm4 gm4 lf
VGm4 gm4 0 0
.ic v(vcpm4)=0.85 v(vcm4)=0.85

* offset -3 ps
VRm3 rsm3 0 PWL(0 0 403.0p 0 503.0p {vdd} 10n {vdd})
RRm3 rsm3 refm3 50
CRm3 refm3 0 100f
RFm3 fbs fbm3 50
CFm3 fbm3 0 100f
RWm3 ws winm3 50
CWm3 winm3 0 100f
XPm3 refm3 fbm3 winm3 upm3 upbm3 dnm3 dnbm3 earlym3 widem3 vdd 0 pfd
CEm3 earlym3 0 2f
CWDm3 widem3 0 2f
XCm3 upm3 upbm3 dnm3 dnbm3 vcpm3 irefm3 0 0 0 0 0 0 vdd vdd 0 vhold vdd 0 cp
IIm3 irefm3 0 20u
XFm3 vcpm3 vcm3 gm3 lf
VGm3 gm3 0 0
.ic v(vcpm3)=0.85 v(vcm3)=0.85

* offset -2 ps
VRm2 rsm2 0 PWL(0 0 402.0p 0 502.0p {vdd} 10n {vdd})
RRm2 rsm2 refm2 50
CRm2 refm2 0 100f
RFm2 fbs fbm2 50
CFm2 fbm2 0 100f
RWm2 ws winm2 50
CWm2 winm2 0 100f
XPm2 refm2 fbm2 winm2 upm2 upbm2 dnm2 dnbm2 earlym2 widem2 vdd 0 pfd
CEm2 earlym2 0 2f
CWDm2 widem2 0 2f
XCm2 upm2 upbm2 dnm2 dnbm2 vcpm2 irefm2 0 0 0 0 0 0 vdd vdd 0 vhold vdd 0 cp
IIm2 irefm2 0 20u
XFm2 vcpm2 vcm2 gm2 lf
VGm2 gm2 0 0
.ic v(vcpm2)=0.85 v(vcm2)=0.85

* offset -1 ps
VRm1 rsm1 0 PWL(0 0 401.0p 0 501.0p {vdd} 10n {vdd})
RRm1 rsm1 refm1 50
CRm1 refm1 0 100f
RFm1 fbs fbm1 50
CFm1 fbm1 0 100f
RWm1 ws winm1 50
CWm1 winm1 0 100f
XPm1 refm1 fbm1 winm1 upm1 upbm1 dnm1 dnbm1 earlym1 widem1 vdd 0 pfd
CEm1 earlym1 0 2f
CWDm1 widem1 0 2f
XCm1 upm1 upbm1 dnm1 dnbm1 vcpm1 irefm1 0 0 0 0 0 0 vdd vdd 0 vhold vdd 0 cp
IIm1 irefm1 0 20u
XFm1 vcpm1 vcm1 gm1 lf
VGm1 gm1 0 0
.ic v(vcpm1)=0.85 v(vcm1)=0.85

* offset 0 ps
VR0 rs0 0 PWL(0 0 400.0p 0 500.0p {vdd} 10n {vdd})
RR0 rs0 ref0 50
CR0 ref0 0 100f
RF0 fbs fb0 50
CF0 fb0 0 100f
RW0 ws win0 50
CW0 win0 0 100f
XP0 ref0 fb0 win0 up0 upb0 dn0 dnb0 early0 wide0 vdd 0 pfd
CE0 early0 0 2f
CWD0 wide0 0 2f
XC0 up0 upb0 dn0 dnb0 vcp0 iref0 0 0 0 0 0 0 vdd vdd 0 vhold vdd 0 cp
II0 iref0 0 20u
XF0 vcp0 vc0 g0 lf
VG0 g0 0 0
.ic v(vcp0)=0.85 v(vc0)=0.85

* offset 1 ps
VRp1 rsp1 0 PWL(0 0 399.0p 0 499.0p {vdd} 10n {vdd})
RRp1 rsp1 refp1 50
CRp1 refp1 0 100f
RFp1 fbs fbp1 50
CFp1 fbp1 0 100f
RWp1 ws winp1 50
CWp1 winp1 0 100f
XPp1 refp1 fbp1 winp1 upp1 upbp1 dnp1 dnbp1 earlyp1 widep1 vdd 0 pfd
CEp1 earlyp1 0 2f
CWDp1 widep1 0 2f
XCp1 upp1 upbp1 dnp1 dnbp1 vcpp1 irefp1 0 0 0 0 0 0 vdd vdd 0 vhold vdd 0 cp
IIp1 irefp1 0 20u
XFp1 vcpp1 vcp1 gp1 lf
VGp1 gp1 0 0
.ic v(vcpp1)=0.85 v(vcp1)=0.85

* offset 2 ps
VRp2 rsp2 0 PWL(0 0 398.0p 0 498.0p {vdd} 10n {vdd})
RRp2 rsp2 refp2 50
CRp2 refp2 0 100f
RFp2 fbs fbp2 50
CFp2 fbp2 0 100f
RWp2 ws winp2 50
CWp2 winp2 0 100f
XPp2 refp2 fbp2 winp2 upp2 upbp2 dnp2 dnbp2 earlyp2 widep2 vdd 0 pfd
CEp2 earlyp2 0 2f
CWDp2 widep2 0 2f
XCp2 upp2 upbp2 dnp2 dnbp2 vcpp2 irefp2 0 0 0 0 0 0 vdd vdd 0 vhold vdd 0 cp
IIp2 irefp2 0 20u
XFp2 vcpp2 vcp2 gp2 lf
VGp2 gp2 0 0
.ic v(vcpp2)=0.85 v(vcp2)=0.85

* offset 3 ps
VRp3 rsp3 0 PWL(0 0 397.0p 0 497.0p {vdd} 10n {vdd})
RRp3 rsp3 refp3 50
CRp3 refp3 0 100f
RFp3 fbs fbp3 50
CFp3 fbp3 0 100f
RWp3 ws winp3 50
CWp3 winp3 0 100f
XPp3 refp3 fbp3 winp3 upp3 upbp3 dnp3 dnbp3 earlyp3 widep3 vdd 0 pfd
CEp3 earlyp3 0 2f
CWDp3 widep3 0 2f
XCp3 upp3 upbp3 dnp3 dnbp3 vcpp3 irefp3 0 0 0 0 0 0 vdd vdd 0 vhold vdd 0 cp
IIp3 irefp3 0 20u
XFp3 vcpp3 vcp3 gp3 lf
VGp3 gp3 0 0
.ic v(vcpp3)=0.85 v(vcp3)=0.85

* offset 4 ps
VRp4 rsp4 0 PWL(0 0 396.0p 0 496.0p {vdd} 10n {vdd})
RRp4 rsp4 refp4 50
CRp4 refp4 0 100f
RFp4 fbs fbp4 50
CFp4 fbp4 0 100f
RWp4 ws winp4 50
CWp4 winp4 0 100f
XPp4 refp4 fbp4 winp4 upp4 upbp4 dnp4 dnbp4 earlyp4 widep4 vdd 0 pfd
CEp4 earlyp4 0 2f
CWDp4 widep4 0 2f
XCp4 upp4 upbp4 dnp4 dnbp4 vcpp4 irefp4 0 0 0 0 0 0 vdd vdd 0 vhold vdd 0 cp
IIp4 irefp4 0 20u
XFp4 vcpp4 vcp4 gp4 lf
VGp4 gp4 0 0
.ic v(vcpp4)=0.85 v(vcp4)=0.85

* offset 5 ps
VRp5 rsp5 0 PWL(0 0 395.0p 0 495.0p {vdd} 10n {vdd})
RRp5 rsp5 refp5 50
CRp5 refp5 0 100f
RFp5 fbs fbp5 50
CFp5 fbp5 0 100f
RWp5 ws winp5 50
CWp5 winp5 0 100f
XPp5 refp5 fbp5 winp5 upp5 upbp5 dnp5 dnbp5 earlyp5 widep5 vdd 0 pfd
CEp5 earlyp5 0 2f
CWDp5 widep5 0 2f
XCp5 upp5 upbp5 dnp5 dnbp5 vcpp5 irefp5 0 0 0 0 0 0 vdd vdd 0 vhold vdd 0 cp
IIp5 irefp5 0 20u
XFp5 vcpp5 vcp5 gp5 lf
VGp5 gp5 0 0
.ic v(vcpp5)=0.85 v(vcp5)=0.85

* Icp: the up switch held on (UP high, UPB low), and the down switch held on, output at 0.85 V
XCU vdd 0 0 vdd vcpu irefu 0 0 0 0 0 0 vdd vdd 0 vhold vdd 0 cp
IIU irefu 0 20u
VOU vcpu 0 0.85
XCD 0 vdd vdd 0 vcpd irefd 0 0 0 0 0 0 vdd vdd 0 vhold vdd 0 cp
IID irefd 0 20u
VOD vcpd 0 0.85

.save v(xC0.nu1) v(xC0.pu1) v(xC0.nu2) v(xC0.pu2) v(xC0.nd1) v(xC0.pd1) v(xC0.nd2) v(xC0.pd2)
.save v(vdd) i(VOU) i(VOD) i(VGm5) v(earlym5) i(VGm4) v(earlym4) i(VGm3) v(earlym3) i(VGm2) v(earlym2) i(VGm1) v(earlym1) i(VG0) v(early0) i(VGp1) v(earlyp1) i(VGp2) v(earlyp2) i(VGp3) v(earlyp3) i(VGp4) v(earlyp4) i(VGp5) v(earlyp5) v(up0) v(win0) v(xP0.rstb)
.tran 0.1p 2.4n 0 2p

.control
set num_threads=1
run
rusage all
let vh = 0.5*v(vdd)[0]
* Icp: current out of the pump into the held output, source and sink
meas tran iu avg i(VOU) from=2.1n to=2.4n
meas tran id avg i(VOD) from=2.1n to=2.4n
let icp = 0.5*(abs(iu) + abs(id))
let icpu = icp*1e6
echo "icp_ua = $&icpu"
let q = vector(11)
let e = vector(11)
meas tran qq integ i(VGm5) from=0.1n to=2.4n
let q[0] = qq
let qf = qq*1e15
echo "q_fc_m5 = $&qf"
meas tran ee find v(earlym5) at=2.39n
let e[0] = ee gt vh
meas tran qq integ i(VGm4) from=0.1n to=2.4n
let q[1] = qq
let qf = qq*1e15
echo "q_fc_m4 = $&qf"
meas tran ee find v(earlym4) at=2.39n
let e[1] = ee gt vh
meas tran qq integ i(VGm3) from=0.1n to=2.4n
let q[2] = qq
let qf = qq*1e15
echo "q_fc_m3 = $&qf"
meas tran ee find v(earlym3) at=2.39n
let e[2] = ee gt vh
meas tran qq integ i(VGm2) from=0.1n to=2.4n
let q[3] = qq
let qf = qq*1e15
echo "q_fc_m2 = $&qf"
meas tran ee find v(earlym2) at=2.39n
let e[3] = ee gt vh
meas tran qq integ i(VGm1) from=0.1n to=2.4n
let q[4] = qq
let qf = qq*1e15
echo "q_fc_m1 = $&qf"
meas tran ee find v(earlym1) at=2.39n
let e[4] = ee gt vh
meas tran qq integ i(VG0) from=0.1n to=2.4n
let q[5] = qq
let qf = qq*1e15
echo "q_fc_0 = $&qf"
meas tran ee find v(early0) at=2.39n
let e[5] = ee gt vh
meas tran qq integ i(VGp1) from=0.1n to=2.4n
let q[6] = qq
let qf = qq*1e15
echo "q_fc_p1 = $&qf"
meas tran ee find v(earlyp1) at=2.39n
let e[6] = ee gt vh
meas tran qq integ i(VGp2) from=0.1n to=2.4n
let q[7] = qq
let qf = qq*1e15
echo "q_fc_p2 = $&qf"
meas tran ee find v(earlyp2) at=2.39n
let e[7] = ee gt vh
meas tran qq integ i(VGp3) from=0.1n to=2.4n
let q[8] = qq
let qf = qq*1e15
echo "q_fc_p3 = $&qf"
meas tran ee find v(earlyp3) at=2.39n
let e[8] = ee gt vh
meas tran qq integ i(VGp4) from=0.1n to=2.4n
let q[9] = qq
let qf = qq*1e15
echo "q_fc_p4 = $&qf"
meas tran ee find v(earlyp4) at=2.39n
let e[9] = ee gt vh
meas tran qq integ i(VGp5) from=0.1n to=2.4n
let q[10] = qq
let qf = qq*1e15
echo "q_fc_p5 = $&qf"
meas tran ee find v(earlyp5) at=2.39n
let e[10] = ee gt vh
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
meas tran tur when v(up0)=$&vh rise=1
meas tran tuf when v(up0)=$&vh fall=1
meas tran twf when v(win0)=$&vh fall=1
meas tran trs when v(xP0.rstb)=$&vh fall=1 td=0.6n
let ov = (tuf - tur) * 1e12
let rw = (trs - twf) * 1e12
echo "overlap_ps = $&ov"
echo "rstb_after_win_ps = $&rw"

* switch gates at zero offset: VCP switches close on the pulse, VBUF switches open
meas tran tnu1r when v(xC0.nu1)=$&vh rise=1 td=0.2n
meas tran tnu1f when v(xC0.nu1)=$&vh fall=1 td=0.2n
meas tran tpu1f when v(xC0.pu1)=$&vh fall=1 td=0.2n
meas tran tpu1r when v(xC0.pu1)=$&vh rise=1 td=0.2n
meas tran tnu2f when v(xC0.nu2)=$&vh fall=1 td=0.2n
meas tran tnu2r when v(xC0.nu2)=$&vh rise=1 td=0.2n
meas tran tpu2r when v(xC0.pu2)=$&vh rise=1 td=0.2n
meas tran tpu2f when v(xC0.pu2)=$&vh fall=1 td=0.2n
meas tran tnd1r when v(xC0.nd1)=$&vh rise=1 td=0.2n
meas tran tnd1f when v(xC0.nd1)=$&vh fall=1 td=0.2n
meas tran tpd1f when v(xC0.pd1)=$&vh fall=1 td=0.2n
meas tran tpd1r when v(xC0.pd1)=$&vh rise=1 td=0.2n
meas tran tnd2f when v(xC0.nd2)=$&vh fall=1 td=0.2n
meas tran tnd2r when v(xC0.nd2)=$&vh rise=1 td=0.2n
meas tran tpd2r when v(xC0.pd2)=$&vh rise=1 td=0.2n
meas tran tpd2f when v(xC0.pd2)=$&vh fall=1 td=0.2n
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
