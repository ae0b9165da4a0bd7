pfd bench: EARLY at +/-2 ps, WIDE toggles, pulse widths, reset delay, a slipped window, a late REF and the window's close
* Six copies of the PFD on one time grid. Copies E and W: five comparisons each at 3, 13, 23,
* 33 and 43 ns (100 MHz), WIN high from 500 ps before the FB edge to 700 ps after it (FBO*WIN
* 0.7 ns). Copy L (case slip): three windows, the second one slipped (below).
* REFO, FBO and WIN each come from a source with 100 ps edges through 50 ohm and 100 fF, standing
* for the delay line's tap buffers (REFO, FBO) and the select counter (WIN).
* Load: UP, UPB, DN and DNB drive the real pump (cells/cp.spice: code 3, TRIM 0, HOLD low, IREF
* sunk by 20 uA) with its output held at 0.85 V; EARLY and WIDE carry 2 fF, one logic flop input.
* Figures:
*   early_lead    EARLY read just before the next comparison (the logic's sample time) after
*                 each comparison with REF leading FB by 2 ps: 1 only if every such read is 1
*   early_lag     the same after REF lagging by 2 ps: 0 only if every such read is 0. Leading
*                 and lagging alternate, so each read shows a fresh capture.
*   wide_toggles_wide    edges of WIDE during the two 150 ps comparisons (2 expected)
*   wide_toggles_narrow  edges of WIDE during the three narrow ones (0 expected)
*   pulse_min_ps  shorter of the UP and DN output pulses at zero offset (50 % crossings)
*   reset_ps      later detector flop output rising to the flops' reset falling, zero offset
*   skew_ps       largest gap between the 50 % crossings of UP and UPB, and of DN and DNB
*                 (both edges), zero offset
* Copy L (case slip), a slip as the delay line and the counter make it (REF at 100 MHz, edges
* at 2, 12, 22, 32, 42 ns): window 1 (1.45-3.15 ns) a normal comparison with FB leading by
* 100 ps; window 2 opens at 12.45 ns with REF already high (since 12.05 ns), FB's natural edge
* comes 300 ps after the opening (a), the ring stays stalled and the window open until the next
* REF edge at 22.05 ns restarts it (WIN falls at 22.65 ns); window 3 (31.45-33.15 ns) again FB
* leading by 100 ps.
* Windows 1 and 3 stay open 1.2 ns after FB so that their pulses end by the detector's own reset.
* Copy D (case late): REF late, as the select counter closes the window then. FB's natural edge
* crosses half-supply at 3 ns and 13 ns; WIN rises win_a before it and falls win_b after it (the
* counter's lock timing, picked from vdd as in the deadzone bench); REF rises
* 1 ns after FB in the first window and 2.5 ns after it in the second, with WIN already low.
* Copy F (case close_early): copy E's five comparisons (REF leading by 2, -2, 2, -2, 2 ps) with
* WIN at the counter's lock timing (win_a, win_b) and FBO running at 800 MHz, so FBO falls
* 625 ps after each compared edge as the ring's tap does. At ff this is the earliest close the
* counter makes.
*   early_close_lead  EARLY read before the next comparison after each REF lead of 2 ps in copy F
*                     (1 only if every read is 1)
*   early_close_lag   the same after each REF lag of 2 ps (0 only if every read is 0)
*   early_close_capture_ps  copy F, third comparison (REF leading by 2 ps): EARLY's rise after
*                     FB's edge at the input, 50 % crossings
* Copy T (case close): two comparisons at zero offset. The first has WIN falling 300 ps after
* FB, a little above the least b for which FB still passes the window gate at ss (between 200
* and 250 ps, scratch runs), the second the counter's lock timing.
*   late_dn_pulses    DN pulses that begin in copy D's two windows (2: one each)
*   late_up_pulses    UP pulses there (0: the late REF edge gives none)
*   late_dn_ps        the longer of the two DN widths
*   late_dn_spread_ps the 2.5 ns case's DN width minus the 1 ns case's (near 0: the pulse does
*                     not grow with REF's delay)
*   late_dn_after_close_ps  the later of the two DN falls after its window's WIN fall: what the
*                     detector adds to b when REF misses the window
*   own_reset_margin_ps  copy T, WIN falling 300 ps after FB: the stretched window's fall at the
*                     reset gate (WSD) after the comparison's own reset delay output (RD2), both
*                     50 %; positive: the comparison ended by its own reset
*   loop_rstb_after_win_ps  copy T, lock timing: RSTB's fall after WIN's fall
*   loop_rstb_after_q_ps    the same RSTB fall after the later detector output's rise
*   slip_up_pulses    UP pulses that begin in window 2 (1: the slip's own; the restarting edge
*                     must give none)
*   slip_dn_pulses    DN pulses that begin in window 2 (1: the reset's overlap only)
*   slip_net_ps       UP width minus DN width in window 2 (about a, less the window's gate delay)
*   slip_early        EARLY at 31.3 ns, after window 2: 1 (REF early); with early_before_slip
*                     (EARLY at 12.3 ns, after window 1: 0) it shows a fresh capture
*   early_before_slip EARLY at 12.3 ns (0 expected)
*   after_slip_dn_ps  DN width minus UP width in window 3 (about 100 ps: the PFD compares again)
*   release_margin_ps at window 2's opening: the gated REF clock's rise (50 %) after the
*                     detector's reset release (RSTB's rise, 50 %); positive: the REF flop is
*                     out of reset when its clock rises, so a REF already high is not lost

VDD vdd 0 {vdd}
VVH vhold 0 0.85
VF fbs 0 PULSE(0 {vdd} 2.95n 100p 100p 4.9n 10n)
VW ws 0 PULSE(0 {vdd} 2.45n 100p 100p 1.1n 10n)

* copy E: EARLY, REF leading and lagging FB by 2 ps in turn; REF leads FB by 2, -2, 2, -2, 2 ps
VRE rEs 0 PWL(0 0 2.9480n 0 3.0480n {vdd} 7.9480n {vdd} 8.0480n 0 12.9520n 0 13.0520n {vdd} 17.9520n {vdd} 18.0520n 0 22.9480n 0 23.0480n {vdd} 27.9480n {vdd} 28.0480n 0 32.9520n 0 33.0520n {vdd} 37.9520n {vdd} 38.0520n 0 42.9480n 0 43.0480n {vdd} 47.9480n {vdd} 48.0480n 0)
RRE rEs refE 50
CRE refE 0 100f
RFE fbs fbE 50
CFE fbE 0 100f
RWE ws winE 50
CWE winE 0 100f
XE refE fbE winE upE upbE dnE dnbE earlyE wideE vdd 0 pfd
XCE upE upbE dnE dnbE vcpE irefE 0 0 0 0 0 0 vdd vdd 0 vhold vdd 0 cp
IIE irefE 0 20u
VOE vcpE 0 0.85
CLEE earlyE 0 2f
CLWE wideE 0 2f

* copy W: WIDE over two wide (150 ps) and three narrow (25, 25, 0 ps) comparisons; pulse widths,
* reset delay and output alignment at the last (zero offset); REF leads FB by 150, 25, -150, -25, 0 ps
VRW rWs 0 PWL(0 0 2.8000n 0 2.9000n {vdd} 7.8000n {vdd} 7.9000n 0 12.9250n 0 13.0250n {vdd} 17.9250n {vdd} 18.0250n 0 23.1000n 0 23.2000n {vdd} 28.1000n {vdd} 28.2000n 0 32.9750n 0 33.0750n {vdd} 37.9750n {vdd} 38.0750n 0 42.9500n 0 43.0500n {vdd} 47.9500n {vdd} 48.0500n 0)
RRW rWs refW 50
CRW refW 0 100f
RFW fbs fbW 50
CFW fbW 0 100f
RWW ws winW 50
CWW winW 0 100f
XW refW fbW winW upW upbW dnW dnbW earlyW wideW vdd 0 pfd
XCW upW upbW dnW dnbW vcpW irefW 0 0 0 0 0 0 vdd vdd 0 vhold vdd 0 cp
IIW irefW 0 20u
VOW vcpW 0 0.85
CLEW earlyW 0 2f
CLWW wideW 0 2f
* copy L, case slip: the slipped window (see the header). REF, FB and WIN have their own sources.
VRL rLs 0 PULSE(0 {vdd} 2.0n 100p 100p 4.9n 10n)
VFL fLs 0 PWL(0 0 1.90n 0 2.00n {vdd} 6.90n {vdd} 7.00n 0 12.70n 0 12.80n {vdd} 22.70n {vdd} 22.80n 0 31.90n 0 32.00n {vdd} 36.90n {vdd} 37.00n 0)
VWL wLs 0 PWL(0 0 1.40n 0 1.50n {vdd} 3.10n {vdd} 3.20n 0 12.40n 0 12.50n {vdd} 22.60n {vdd} 22.70n 0 31.40n 0 31.50n {vdd} 33.10n {vdd} 33.20n 0)
RRL rLs refL 50
CRL refL 0 100f
RFL fLs fbL 50
CFL fbL 0 100f
RWL wLs winL 50
CWL winL 0 100f
XL refL fbL winL upL upbL dnL dnbL earlyL wideL vdd 0 pfd
XCL upL upbL dnL dnbL vcpL irefL 0 0 0 0 0 0 vdd vdd 0 vhold vdd 0 cp
IIL irefL 0 20u
VOL vcpL 0 0.85
CLEL earlyL 0 2f
CLWL wideL 0 2f

* Pick the counter's window timing by corner (ss, tt, ff), as the deadzone bench does
.param win_a = {vdd < 1.75 ? 121p : (vdd > 1.85 ? 290p : 241p)}
.param win_b = {vdd < 1.75 ? 257p : (vdd > 1.85 ? 109p : 166p)}

* copy D, case late: REF 1 ns and 2.5 ns after FB's natural edge, WIN closed b after FB
VFD fDs 0 PWL(0 0 2.95n 0 3.05n {vdd} 7.95n {vdd} 8.05n 0 12.95n 0 13.05n {vdd} 17.95n {vdd} 18.05n 0)
VRD rDs 0 PWL(0 0 3.95n 0 4.05n {vdd} 8.95n {vdd} 9.05n 0 15.45n 0 15.55n {vdd} 20.45n {vdd} 20.55n 0)
VWD wDs 0 PWL(0 0 {2.95n - win_a} 0 {3.05n - win_a} {vdd} {2.95n + win_b} {vdd} {3.05n + win_b} 0
+ {12.95n - win_a} 0 {13.05n - win_a} {vdd} {12.95n + win_b} {vdd} {13.05n + win_b} 0)
RRD rDs refD 50
CRD refD 0 100f
RFD fDs fbD 50
CFD fbD 0 100f
RWD wDs winD 50
CWD winD 0 100f
XD refD fbD winD upD upbD dnD dnbD earlyD wideD vdd 0 pfd
XCD upD upbD dnD dnbD vcpD irefD 0 0 0 0 0 0 vdd vdd 0 vhold vdd 0 cp
IID irefD 0 20u
VOD vcpD 0 0.85
CLED earlyD 0 2f
CLWD wideD 0 2f

* copy T, case close: zero offset, WIN falling 300 ps after FB, then the lock timing
VFT fTs 0 PWL(0 0 2.95n 0 3.05n {vdd} 7.95n {vdd} 8.05n 0 12.95n 0 13.05n {vdd} 17.95n {vdd} 18.05n 0)
VWT wTs 0 PWL(0 0 {2.95n - win_a} 0 {3.05n - win_a} {vdd} 3.25n {vdd} 3.35n 0
+ {12.95n - win_a} 0 {13.05n - win_a} {vdd} {12.95n + win_b} {vdd} {13.05n + win_b} 0)
RRT fTs refT 50
CRT refT 0 100f
RFT fTs fbT 50
CFT fbT 0 100f
RWT wTs winT 50
CWT winT 0 100f
XT refT fbT winT upT upbT dnT dnbT earlyT wideT vdd 0 pfd
XCT upT upbT dnT dnbT vcpT irefT 0 0 0 0 0 0 vdd vdd 0 vhold vdd 0 cp
IIT irefT 0 20u
VOT vcpT 0 0.85
CLET earlyT 0 2f
CLWT wideT 0 2f
* copy F, case close_early: EARLY at +-2 ps with the counter's window and an 800 MHz FBO
VFF fFs 0 PULSE(0 {vdd} 2.95n 100p 100p 0.525n 1.25n)
VWF wFs 0 PWL(0 0 {2.95n - win_a} 0 {3.05n - win_a} {vdd} {2.95n + win_b} {vdd} {3.05n + win_b} 0
+ {12.95n - win_a} 0 {13.05n - win_a} {vdd} {12.95n + win_b} {vdd} {13.05n + win_b} 0
+ {22.95n - win_a} 0 {23.05n - win_a} {vdd} {22.95n + win_b} {vdd} {23.05n + win_b} 0
+ {32.95n - win_a} 0 {33.05n - win_a} {vdd} {32.95n + win_b} {vdd} {33.05n + win_b} 0
+ {42.95n - win_a} 0 {43.05n - win_a} {vdd} {42.95n + win_b} {vdd} {43.05n + win_b} 0)
RRF rEs refF 50
CRF refF 0 100f
RFF fFs fbF 50
CFF fbF 0 100f
RWF wFs winF 50
CWF winF 0 100f
XF refF fbF winF upF upbF dnF dnbF earlyF wideF vdd 0 pfd
XCF upF upbF dnF dnbF vcpF irefF 0 0 0 0 0 0 vdd vdd 0 vhold vdd 0 cp
IIF irefF 0 20u
VOF vcpF 0 0.85
CLEF earlyF 0 2f
CLWF wideF 0 2f
.save v(vdd) v(earlyE) v(wideW) v(upW) v(upbW) v(dnW) v(dnbW) v(xW.uq) v(xW.dq) v(xW.rstb)
+ v(upL) v(dnL) v(earlyL) v(xL.refg) v(xL.rstb) v(upD) v(dnD) v(winD) v(winT) v(xT.wsd) v(xT.rd2)
+ v(xT.rstb) v(xT.uq) v(xT.dq) v(earlyF) v(fbF)
* Steps of at most 20 ps between edges; the sources' corners put breakpoints at every edge and
* the truncation-error control takes small steps through each transition. KLU, not ngspice's
* default Sparse 1.3: the same figures to seven digits in about 0.6 of the time (runs k/pfd_tt
* and W/pfd_tt, six extracted pumps as loads).
.options klu
.tran 1p 45n 0 20p

.control
set num_threads=1
run
let vh = 0.5*v(vdd)[0]
* EARLY at the logic's sample time, just before each next comparison
meas tran e0 find v(earlyE) at=12.9n
meas tran e1 find v(earlyE) at=22.9n
meas tran e2 find v(earlyE) at=32.9n
meas tran e3 find v(earlyE) at=42.9n
meas tran e4 find v(earlyE) at=44.9n
let el = (e0 gt vh) * (e2 gt vh) * (e4 gt vh)
let eg = 1 - (e1 lt vh) * (e3 lt vh)
echo "early_lead = $&el"
echo "early_lag = $&eg"
* WIDE edges, each comparison's from 1 ns before its edges to 1 ns before the next
let tm = time
let dw = v(wideW) gt vh
let np = length(dw)
let ch = abs(dw[1,np-1] - dw[0,np-2])
let tc = tm[1,np-1]
let inw = ((tc gt 2n) * (tc lt 12n)) + ((tc gt 22n) * (tc lt 32n))
let inn = ((tc gt 12n) * (tc lt 22n)) + ((tc gt 32n) * (tc lt 45n))
let ww = mean(ch * inw) * (np-1)
let wn = mean(ch * inn) * (np-1)
echo "wide_toggles_wide = $&ww"
echo "wide_toggles_narrow = $&wn"
* zero offset: the fifth comparison (43 ns)
meas tran tur when v(upW)=$&vh rise=1 td=42.7n
meas tran tuf when v(upW)=$&vh fall=1 td=42.7n
meas tran tdr when v(dnW)=$&vh rise=1 td=42.7n
meas tran tdf when v(dnW)=$&vh fall=1 td=42.7n
meas tran tubf when v(upbW)=$&vh fall=1 td=42.7n
meas tran tubr when v(upbW)=$&vh rise=1 td=42.7n
meas tran tdbf when v(dnbW)=$&vh fall=1 td=42.7n
meas tran tdbr when v(dnbW)=$&vh rise=1 td=42.7n
meas tran tuq when v(xW.uq)=$&vh rise=1 td=42.7n
meas tran tdq when v(xW.dq)=$&vh rise=1 td=42.7n
meas tran trs when v(xW.rstb)=$&vh fall=1 td=42.7n
let pu = (tuf - tur) * 1e12
let pd = (tdf - tdr) * 1e12
let pm = pu
if pd lt pu
  let pm = pd
end
let tq = tuq
if tdq gt tuq
  let tq = tdq
end
let rs = (trs - tq) * 1e12
let s1 = abs(tur - tubf)
let s2 = abs(tuf - tubr)
let s3 = abs(tdr - tdbf)
let s4 = abs(tdf - tdbr)
let sk = s1
if s2 gt sk
  let sk = s2
end
if s3 gt sk
  let sk = s3
end
if s4 gt sk
  let sk = s4
end
let sk = sk * 1e12
echo "pulse_min_ps = $&pm"
echo "reset_ps = $&rs"
echo "skew_ps = $&sk"
* copy L: pulses that begin in window 2 (12.4 to 22.7 ns), widths there and in window 3
let dus = v(upL) gt vh
let dds = v(dnL) gt vh
let rus = (dus[1,np-1] - dus[0,np-2]) gt 0
let rds = (dds[1,np-1] - dds[0,np-2]) gt 0
let in2 = (tc gt 12.4n) * (tc lt 22.7n)
let nus = mean(rus * in2) * (np-1)
let nds = mean(rds * in2) * (np-1)
echo "slip_up_pulses = $&nus"
echo "slip_dn_pulses = $&nds"
meas tran sur when v(upL)=$&vh rise=1 td=12.4n
meas tran suf when v(upL)=$&vh fall=1 td=12.4n
meas tran sdr when v(dnL)=$&vh rise=1 td=12.4n
meas tran sdf when v(dnL)=$&vh fall=1 td=12.4n
let snet = ((suf - sur) - (sdf - sdr)) * 1e12
echo "slip_net_ps = $&snet"
meas tran s3ur when v(upL)=$&vh rise=1 td=31.4n
meas tran s3uf when v(upL)=$&vh fall=1 td=31.4n
meas tran s3dr when v(dnL)=$&vh rise=1 td=31.4n
meas tran s3df when v(dnL)=$&vh fall=1 td=31.4n
let s3net = ((s3df - s3dr) - (s3uf - s3ur)) * 1e12
echo "after_slip_dn_ps = $&s3net"
meas tran eb find v(earlyL) at=12.3n
meas tran ea find v(earlyL) at=31.3n
let ebs = eb gt vh
let eas = ea gt vh
echo "early_before_slip = $&ebs"
echo "slip_early = $&eas"
meas tran trg when v(xL.refg)=$&vh rise=1 td=12.3n
meas tran trr when v(xL.rstb)=$&vh rise=1 td=12.3n
let rm = (trg - trr) * 1e12
echo "release_margin_ps = $&rm"

* copy D: pulses that begin in its two windows, DN widths
let dud = v(upD) gt vh
let ddd = v(dnD) gt vh
let rud = (dud[1,np-1] - dud[0,np-2]) gt 0
let rdd = (ddd[1,np-1] - ddd[0,np-2]) gt 0
let ind = ((tc gt 2.5n) * (tc lt 12n)) + ((tc gt 12.5n) * (tc lt 22n))
let nud = mean(rud * ind) * (np-1)
let ndd = mean(rdd * ind) * (np-1)
echo "late_up_pulses = $&nud"
echo "late_dn_pulses = $&ndd"
meas tran ld1r when v(dnD)=$&vh rise=1 td=2.5n
meas tran ld1f when v(dnD)=$&vh fall=1 td=2.5n
meas tran ld2r when v(dnD)=$&vh rise=1 td=12.5n
meas tran ld2f when v(dnD)=$&vh fall=1 td=12.5n
let lw1 = (ld1f - ld1r) * 1e12
let lw2 = (ld2f - ld2r) * 1e12
let lw = lw1
if lw2 gt lw1
  let lw = lw2
end
let lsp = lw2 - lw1
echo "late_dn_ps = $&lw"
echo "late_dn_spread_ps = $&lsp"
meas tran lw1f when v(winD)=$&vh fall=1 td=2.5n
meas tran lw2f when v(winD)=$&vh fall=1 td=12.5n
let lac = (ld1f - lw1f) * 1e12
if (ld2f - lw2f) * 1e12 gt lac
  let lac = (ld2f - lw2f) * 1e12
end
echo "late_dn_after_close_ps = $&lac"

* copy T: own reset against the stretched window, then the lock timing
meas tran tcr when v(xT.rd2)=$&vh rise=1 td=2.5n
meas tran tcw when v(xT.wsd)=$&vh fall=1 td=2.5n
let orm = (tcw - tcr) * 1e12
echo "own_reset_margin_ps = $&orm"
meas tran tlw when v(winT)=$&vh fall=1 td=12.5n
meas tran tlr when v(xT.rstb)=$&vh fall=1 td=13n
meas tran tlu when v(xT.uq)=$&vh rise=1 td=12.5n
meas tran tld when v(xT.dq)=$&vh rise=1 td=12.5n
let tlq = tlu
if tld gt tlu
  let tlq = tld
end
let lrw = (tlr - tlw) * 1e12
let lrq = (tlr - tlq) * 1e12
echo "loop_rstb_after_win_ps = $&lrw"
echo "loop_rstb_after_q_ps = $&lrq"

* copy F: EARLY after each comparison with the counter's window
meas tran f0 find v(earlyF) at=12.9n
meas tran f1 find v(earlyF) at=22.9n
meas tran f2 find v(earlyF) at=32.9n
meas tran f3 find v(earlyF) at=42.9n
meas tran f4 find v(earlyF) at=44.9n
let fl = (f0 gt vh) * (f2 gt vh) * (f4 gt vh)
let fg = 1 - (f1 lt vh) * (f3 lt vh)
echo "early_close_lead = $&fl"
echo "early_close_lag = $&fg"
meas tran tfb3 when v(fbF)=$&vh rise=1 td=22.5n
meas tran tef3 when v(earlyF)=$&vh rise=1 td=22.5n
let fcp = (tef3 - tfb3) * 1e12
echo "early_close_capture_ps = $&fcp"
.endc
.end
