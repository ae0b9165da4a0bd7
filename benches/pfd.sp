pfd bench: WIDE toggles, pulse widths, reset delay, a slipped window, a late REF and the window's close
* One PFD runs five cases in turn, each in its own time slot; times below are within the slot.
* Case W (slot at 0 ns): five comparisons at 3, 13, 23, 33 and 43 ns (100 MHz), WIN high from
* 500 ps before the FB edge to 700 ps after it (FBO*WIN 0.7 ns). Case L (slot at 50 ns): a slip.
* Case D (slot at 90 ns): a late REF. Case T (slot at 120 ns): the window's close. Case S (slot
* at 140 ns): REF late within the window.
* The detector and DONE are cleared while the stretched window is low, EARLY's hold flops by a
* pulse after its fall, and every slot starts at least 5 ns after the last window closed, so each
* case starts from the same idle state as from power-up. EARLY's and WIDE's flops carry their level over; the figures read
* only EARLY captures made within the case and count WIDE's edges. Each case run alone from
* power-up (the other cases' sources at 0 V, scratch runs at tt) gave the same figures within
* 1.4 ps and the same counts.
* REFO, FBO and WIN each come from a source with 100 ps edges through 50 ohm and 100 fF, standing
* for the delay line's tap buffers (REFO, FBO) and the select counter (WIN). The four cases'
* sources are in series, each at 0 V outside its own slot (PWL td = the slot's start).
* Load: UP, UPB, DN and DNB drive the real pump (cells/cp.spice: code 3, TRIM 0, HOLD low, IREF
* sunk by 20 uA) with its output held at 0.85 V; EARLY and WIDE carry 2 fF, one logic flop input.
* EARLY at +/-2 ps is the pfdearly bench's.
* Figures:
*   wide_toggles_wide    edges of WIDE during case W's two 150 ps comparisons (2 expected)
*   wide_toggles_narrow  edges of WIDE during its three narrow ones (0 expected)
*   pulse_min_ps  shorter of the UP and DN output pulses at zero offset (50 % crossings)
*   reset_ps      later detector flop output rising to the flops' reset falling, zero offset
*   skew_ps       largest gap between the 50 % crossings of UP and UPB, and of DN and DNB
*                 (both edges), zero offset
* Case L (slip), a slip as the delay line and the counter make it (REF at 100 MHz, edges
* at 2, 12, 22 and 32 ns): window 1 (1.45-3.15 ns) a normal comparison with FB leading by
* 100 ps; window 2 opens at 12.45 ns with REF already high (since 12.05 ns), FB's natural edge
* comes 300 ps after the opening (a), the ring stays stalled and the window open until the next
* REF edge at 22.05 ns restarts it (WIN falls at 22.65 ns); window 3 (31.45-33.15 ns) again FB
* leading by 100 ps.
* Windows 1 and 3 stay open 1.2 ns after FB so that their pulses end by the detector's own reset.
* Case D (late): REF late, as the select counter closes the window then. FB's natural edge
* crosses half-supply at 3 ns and 13 ns; WIN rises win_a before it and falls win_b after it (the
* counter's lock timing at the condition, picked as in the deadzone bench); REF rises
* 1 ns after FB in the first window and 2.5 ns after it in the second, with WIN already low.
* Case T (close): two comparisons at zero offset. The first has WIN falling 300 ps after
* FB, a little above the least b for which FB still passes the window gate at ss (between 200
* and 250 ps, scratch runs), the second the counter's lock timing.
*   late_dn_pulses    DN pulses that begin in case D's two windows (2: one each)
*   late_up_pulses    UP pulses there (0: the late REF edge gives none)
*   late_dn_ps        the longer of the two DN widths
*   late_dn_spread_ps the 2.5 ns case's DN width minus the 1 ns case's (near 0: the pulse does
*                     not grow with REF's delay)
*   late_dn_after_close_ps  the later of the two DN falls after its window's WIN fall: what the
*                     detector adds to b when REF misses the window
*   own_reset_margin_ps  case T, WIN falling 300 ps after FB: the stretched window's fall at the
*                     reset gate (WSD) after the comparison's own reset delay output (RD2), both
*                     50 %; positive: the comparison ended by its own reset
*   loop_rstb_after_win_ps  case T, lock timing: RSTB's fall after WIN's fall
*   loop_rstb_after_q_ps    the same RSTB fall after the later detector output's rise
* Case S (late in the window): five comparisons 10 ns apart with WIN at the counter's lock timing
* for a late REF (the same win_a and win_b as case D) and REF late by 0, 1/4, 1/2, 3/4 and all of
* win_b - 10 ps, so the last REF edge crosses half-supply 10 ps before WIN falls.
*   late_win_lost     windows of case S without exactly one UP pulse (0: every REF edge that
*                     arrives while WIN is high is compared)
*   late_win_charge_dev_ps  the pump's charge in each window of case S against REF's lateness:
*                     the largest departure of the five from their least-squares line, in ps of
*                     lateness at that line's slope (near 0: the charge follows the lateness up
*                     to WIN's fall)
*   late_win_q0_fc ... late_win_q4_fc  those five charges (fC, into the held pump output)
*   slip_up_pulses    UP pulses that begin in window 2 (1: the slip's own; the restarting edge
*                     must give none)
*   slip_dn_pulses    DN pulses that begin in window 2 (1: the reset's overlap only)
*   slip_net_ps       UP width minus DN width in window 2 (about a, less the window's gate delay)
*   slip_early        EARLY at 31.3 ns in case L, after window 2: 1 (REF early); with early_before_slip
*                     (EARLY at 12.3 ns, after window 1: 0) it shows a fresh capture
*   early_before_slip EARLY at 12.3 ns in case L (0 expected)
*   after_slip_dn_ps  DN width minus UP width in window 3 (about 100 ps: the PFD compares again)
*   release_margin_ps at window 2's opening: the gated REF clock's rise (50 %) after the
*                     detector's last reset release before it (RSTB's rise, 50 %); positive:
*                     the REF flop is out of reset when its clock rises, so a REF already high
*                     is not lost
* blocks built of kit cells
.include $ROOT/cells/pfd.spice

VDD vdd 0 {vdd}
VVH vhold 0 0.85

* Pick the counter's window timing by condition (values in ps), as the deadzone bench does
.param wa_tt = 337 wb_tt = 255 wa_ss = 248 wb_ss = 390 wa_ff = 398 wb_ff = 161
.param wa_sc = 246 wb_sc = 380 wa_fh = 366 wb_fh = 232
VSG sg 0 0.9
VSD sd 0 0.9
XMS sd sg 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1
BWA wa 0 V = {vdd} > 1.85 ? {wa_ff} : ({vdd} > 1.75 ? {wa_tt} : (temper < 30 ? {wa_sc} : (-i(VSD) > 38u ? {wa_fh} : {wa_ss})))
BWB wb 0 V = {vdd} > 1.85 ? {wb_ff} : ({vdd} > 1.75 ? {wb_tt} : (temper < 30 ? {wb_sc} : (-i(VSD) > 38u ? {wb_fh} : {wb_ss})))
* One window with 100 ps edges: x is the time from 50 ps before FB's edge, a and b in seconds
.func winp(x, a, b) {min(1, max(0, (x + a)/100p)) * min(1, max(0, (b + 100p - x)/100p))}

* case W: WIDE over two wide (150 ps) and three narrow (25, 25, 0 ps) comparisons; pulse widths,
* reset delay and output alignment at the last (zero offset); REF leads FB by 150, 25, -150, -25, 0 ps
VRW rws 0 PWL(0 0 2.8000n 0 2.9000n {vdd} 7.8000n {vdd} 7.9000n 0 12.9250n 0 13.0250n {vdd} 17.9250n {vdd} 18.0250n 0 23.1000n 0 23.2000n {vdd} 28.1000n {vdd} 28.2000n 0 32.9750n 0 33.0750n {vdd} 37.9750n {vdd} 38.0750n 0 42.9500n 0 43.0500n {vdd} 47.9500n {vdd} 48.0500n 0)
VFW fws 0 PWL(0 0 2.95n 0 3.05n {vdd} 7.95n {vdd} 8.05n 0 12.95n 0 13.05n {vdd} 17.95n {vdd} 18.05n 0
+ 22.95n 0 23.05n {vdd} 27.95n {vdd} 28.05n 0 32.95n 0 33.05n {vdd} 37.95n {vdd} 38.05n 0
+ 42.95n 0 43.05n {vdd} 47.95n {vdd} 48.05n 0)
VWW wws 0 PWL(0 0 2.45n 0 2.55n {vdd} 3.65n {vdd} 3.75n 0 12.45n 0 12.55n {vdd} 13.65n {vdd} 13.75n 0
+ 22.45n 0 22.55n {vdd} 23.65n {vdd} 23.75n 0 32.45n 0 32.55n {vdd} 33.65n {vdd} 33.75n 0
+ 42.45n 0 42.55n {vdd} 43.65n {vdd} 43.75n 0)

* case L, slip: the slipped window (see the header). REF stops after its edge at 32 ns; its next
* edge (42 ns) came after the last window and compared nothing.
VRL rls rws PWL(0 0 2.0n 0 2.1n {vdd} 7.0n {vdd} 7.1n 0 12.0n 0 12.1n {vdd} 17.0n {vdd} 17.1n 0
+ 22.0n 0 22.1n {vdd} 27.0n {vdd} 27.1n 0 32.0n 0 32.1n {vdd} 37.0n {vdd} 37.1n 0) td=50n
VFL fls fws PWL(0 0 1.90n 0 2.00n {vdd} 6.90n {vdd} 7.00n 0 12.70n 0 12.80n {vdd} 22.70n {vdd} 22.80n 0 31.90n 0 32.00n {vdd} 36.90n {vdd} 37.00n 0) td=50n
VWL wls wws PWL(0 0 1.40n 0 1.50n {vdd} 3.10n {vdd} 3.20n 0 12.40n 0 12.50n {vdd} 22.60n {vdd} 22.70n 0 31.40n 0 31.50n {vdd} 33.10n {vdd} 33.20n 0) td=50n

* case D, late: REF 1 ns and 2.5 ns after FB's natural edge, WIN closed b after FB
VFD fds fls PWL(0 0 2.95n 0 3.05n {vdd} 7.95n {vdd} 8.05n 0 12.95n 0 13.05n {vdd} 17.95n {vdd} 18.05n 0) td=90n
VRD rds rls PWL(0 0 3.95n 0 4.05n {vdd} 8.95n {vdd} 9.05n 0 15.45n 0 15.55n {vdd} 20.45n {vdd} 20.55n 0) td=90n
* B sources set no breakpoints; the 20 ps step limit puts five steps in each edge
BWD wds wls V = {vdd} * (winp(time - 92.95n, v(wa)*1p, v(wb)*1p) + winp(time - 102.95n, v(wa)*1p, v(wb)*1p))

* case T, close: zero offset (REF and FB alike), WIN falling 300 ps after FB, then the lock timing
VFT fts fds PWL(0 0 2.95n 0 3.05n {vdd} 7.95n {vdd} 8.05n 0 12.95n 0 13.05n {vdd} 17.95n {vdd} 18.05n 0) td=120n
VRT rts rds PWL(0 0 2.95n 0 3.05n {vdd} 7.95n {vdd} 8.05n 0 12.95n 0 13.05n {vdd} 17.95n {vdd} 18.05n 0) td=120n
BWT wts wds V = {vdd} * (winp(time - 122.95n, v(wa)*1p, 300p) + winp(time - 132.95n, v(wa)*1p, v(wb)*1p))

* case S, late in the window: FB's natural edge at 143 ns + 10 ns k, REF late by k/4 of
* (win_b - 10 ps), k = 0 ... 4, WIN at the lock timing. REF is a B source (its edges follow win_b),
* 5 ns high from its 50 % crossing.
.func edgep(x) {min(1, max(0, (x + 50p)/100p)) * min(1, max(0, (5n + 50p - x)/100p))}
VFS fs fts PWL(0 0 2.95n 0 3.05n {vdd} 7.95n {vdd} 8.05n 0 12.95n 0 13.05n {vdd} 17.95n {vdd} 18.05n 0
+ 22.95n 0 23.05n {vdd} 27.95n {vdd} 28.05n 0 32.95n 0 33.05n {vdd} 37.95n {vdd} 38.05n 0
+ 42.95n 0 43.05n {vdd} 47.95n {vdd} 48.05n 0) td=140n
BRS rs rts V = {vdd} * (edgep(time - 143n) + edgep(time - 153n - 0.25p*(v(wb) - 10))
+ + edgep(time - 163n - 0.5p*(v(wb) - 10)) + edgep(time - 173n - 0.75p*(v(wb) - 10))
+ + edgep(time - 183n - 1p*(v(wb) - 10)))
BWS ws wts V = {vdd} * (winp(time - 142.95n, v(wa)*1p, v(wb)*1p) + winp(time - 152.95n, v(wa)*1p, v(wb)*1p)
+ + winp(time - 162.95n, v(wa)*1p, v(wb)*1p) + winp(time - 172.95n, v(wa)*1p, v(wb)*1p)
+ + winp(time - 182.95n, v(wa)*1p, v(wb)*1p))

* PFD and its pump
RR rs ref 50
CR ref 0 100f
RF fs fb 50
CF fb 0 100f
RW ws win 50
CW win 0 100f
XP ref fb win up upb dn dnb early wide vdd 0 pfd
XC up upb dn dnb vcp iref 0 0 0 0 0 0 vdd vdd 0 vhold vdd 0 cp
II iref 0 20u
VO vcp 0 0.85
CLE early 0 2f
CLW wide 0 2f

.save i(vo) v(wb) v(vdd) v(win) v(early) v(wide) v(up) v(upb) v(dn) v(dnb) v(xp.uq) v(xp.dq) v(xp.rstb)
+ v(xp.refg) v(xp.wsd) v(xp.rd2)
* Steps of at most 20 ps between edges; the sources' corners put breakpoints at every edge and
* the truncation-error control takes small steps through each transition. One copy with the
* cases in turn takes the steps of each case alone, where copies side by side each took the
* steps of all (and about 0.7 GB of memory a copy of PFD and pump).
.options klu
.tran 1p 190n 0 20p

.control
set num_threads=1
run
let vh = 0.5*v(vdd)[0]
let tm = time
let np = length(tm)
let tc = tm[1,np-1]

* case W: WIDE edges, each comparison's from 1 ns before its edges to 1 ns before the next
let dw = v(wide) gt vh
let ch = abs(dw[1,np-1] - dw[0,np-2])
let inw = ((tc gt 2n) * (tc lt 12n)) + ((tc gt 22n) * (tc lt 32n))
let inn = ((tc gt 12n) * (tc lt 22n)) + ((tc gt 32n) * (tc lt 50n))
let ww = mean(ch * inw) * (np-1)
let wn = mean(ch * inn) * (np-1)
echo "wide_toggles_wide = $&ww"
echo "wide_toggles_narrow = $&wn"

* case W, zero offset: the fifth comparison (43 ns)
meas tran tur when v(up)=$&vh rise=1 td=42.7n
meas tran tuf when v(up)=$&vh fall=1 td=42.7n
meas tran tdr when v(dn)=$&vh rise=1 td=42.7n
meas tran tdf when v(dn)=$&vh fall=1 td=42.7n
meas tran tubf when v(upb)=$&vh fall=1 td=42.7n
meas tran tubr when v(upb)=$&vh rise=1 td=42.7n
meas tran tdbf when v(dnb)=$&vh fall=1 td=42.7n
meas tran tdbr when v(dnb)=$&vh rise=1 td=42.7n
meas tran tuq when v(xp.uq)=$&vh rise=1 td=42.7n
meas tran tdq when v(xp.dq)=$&vh rise=1 td=42.7n
meas tran trs when v(xp.rstb)=$&vh fall=1 td=42.7n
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

* case L: pulses that begin in window 2 (62.4 to 72.7 ns), widths there and in window 3
let du = v(up) gt vh
let dd = v(dn) gt vh
let ru = (du[1,np-1] - du[0,np-2]) gt 0
let rd = (dd[1,np-1] - dd[0,np-2]) gt 0
let in2 = (tc gt 62.4n) * (tc lt 72.7n)
let nus = mean(ru * in2) * (np-1)
let nds = mean(rd * in2) * (np-1)
echo "slip_up_pulses = $&nus"
echo "slip_dn_pulses = $&nds"
meas tran sur when v(up)=$&vh rise=1 td=62.4n
meas tran suf when v(up)=$&vh fall=1 td=62.4n
meas tran sdr when v(dn)=$&vh rise=1 td=62.4n
meas tran sdf when v(dn)=$&vh fall=1 td=62.4n
let snet = ((suf - sur) - (sdf - sdr)) * 1e12
echo "slip_net_ps = $&snet"
meas tran s3ur when v(up)=$&vh rise=1 td=81.4n
meas tran s3uf when v(up)=$&vh fall=1 td=81.4n
meas tran s3dr when v(dn)=$&vh rise=1 td=81.4n
meas tran s3df when v(dn)=$&vh fall=1 td=81.4n
let s3net = ((s3df - s3dr) - (s3uf - s3ur)) * 1e12
echo "after_slip_dn_ps = $&s3net"
meas tran eb find v(early) at=62.3n
meas tran ea find v(early) at=81.3n
let ebs = eb gt vh
let eas = ea gt vh
echo "early_before_slip = $&ebs"
echo "slip_early = $&eas"
* Release margin: from RSTB's last rise before the gated REF clock to that clock. The detector
* leaves reset a period before the window opens, so the release is found by a search back from
* the clock, and a reset still asserted at the clock reads -1000 ps.
meas tran trg when v(xp.refg)=$&vh rise=1 td=62.3n
let rsv = v(xp.rstb)
let rst = time
let nrs = length(rst)
let trr = -1
let krs = 1
while krs < nrs
  if rst[krs] > trg
    break
  end
  if rsv[krs - 1] < vh
    if rsv[krs] >= vh
      let trr = rst[krs - 1] + (vh - rsv[krs - 1]) * (rst[krs] - rst[krs - 1]) / (rsv[krs] - rsv[krs - 1])
    end
  end
  let krs = krs + 1
end
meas tran rsat find v(xp.rstb) at=$&trg
let rm = (trg - trr) * 1e12
if trr < 0
  let rm = -1000
end
if rsat < vh
  let rm = -1000
end
echo "release_margin_ps = $&rm"

* case D: pulses that begin in its two windows, DN widths
let ind = ((tc gt 92.5n) * (tc lt 102n)) + ((tc gt 102.5n) * (tc lt 112n))
let nud = mean(ru * ind) * (np-1)
let ndd = mean(rd * ind) * (np-1)
echo "late_up_pulses = $&nud"
echo "late_dn_pulses = $&ndd"
meas tran ld1r when v(dn)=$&vh rise=1 td=92.5n
meas tran ld1f when v(dn)=$&vh fall=1 td=92.5n
meas tran ld2r when v(dn)=$&vh rise=1 td=102.5n
meas tran ld2f when v(dn)=$&vh fall=1 td=102.5n
let lw1 = (ld1f - ld1r) * 1e12
let lw2 = (ld2f - ld2r) * 1e12
let lw = lw1
if lw2 gt lw1
  let lw = lw2
end
let lsp = lw2 - lw1
echo "late_dn_ps = $&lw"
echo "late_dn_spread_ps = $&lsp"
meas tran lw1f when v(win)=$&vh fall=1 td=92.5n
meas tran lw2f when v(win)=$&vh fall=1 td=102.5n
let lac = (ld1f - lw1f) * 1e12
if (ld2f - lw2f) * 1e12 gt lac
  let lac = (ld2f - lw2f) * 1e12
end
echo "late_dn_after_close_ps = $&lac"

* case T: own reset against the stretched window, then the lock timing
meas tran tcr when v(xp.rd2)=$&vh rise=1 td=122.5n
meas tran tcw when v(xp.wsd)=$&vh fall=1 td=122.5n
let orm = (tcw - tcr) * 1e12
echo "own_reset_margin_ps = $&orm"
meas tran tlw when v(win)=$&vh fall=1 td=132.5n
meas tran tlr when v(xp.rstb)=$&vh fall=1 td=133n
meas tran tlu when v(xp.uq)=$&vh rise=1 td=132.5n
meas tran tld when v(xp.dq)=$&vh rise=1 td=132.5n
let tlq = tlu
if tld gt tlu
  let tlq = tld
end
let lrw = (tlr - tlw) * 1e12
let lrq = (tlr - tlq) * 1e12
echo "loop_rstb_after_win_ps = $&lrw"
echo "loop_rstb_after_q_ps = $&lrq"

* case S: one UP pulse in each window, and the pump's charge there against REF's lateness
meas tran wbs find v(wb) at=1n
let lst = 0
let dsk = vector(5)
let qsk = vector(5)
let ks = 0
while ks < 5
  let t0 = 142n + 10n*ks
  let ins = (tc gt t0) * (tc lt (t0 + 7n))
  let nsu = mean(ru * ins) * (np-1)
  if abs(nsu - 1) gt 0.5
    let lst = lst + 1
  end
  let t1 = t0 + 7n
  meas tran qs integ i(vo) from=$&t0 to=$&t1
  let qsk[ks] = qs
  let dsk[ks] = 0.25 * ks * (wbs - 10)
  let ks = ks + 1
end
echo "late_win_lost = $&lst"
let dm = mean(dsk)
let qm = mean(qsk)
let gs = mean((dsk - dm) * (qsk - qm)) / mean((dsk - dm) * (dsk - dm))
let dev = 0
let ks = 0
while ks < 5
  let dk = abs((qsk[ks] - qm) / gs - (dsk[ks] - dm))
  if dk gt dev
    let dev = dk
  end
  let ks = ks + 1
end
echo "late_win_charge_dev_ps = $&dev"
let qs0 = qsk[0] * 1e15
let qs1 = qsk[1] * 1e15
let qs2 = qsk[2] * 1e15
let qs3 = qsk[3] * 1e15
let qs4 = qsk[4] * 1e15
echo "late_win_q0_fc = $&qs0"
echo "late_win_q1_fc = $&qs1"
echo "late_win_q2_fc = $&qs2"
echo "late_win_q3_fc = $&qs3"
echo "late_win_q4_fc = $&qs4"
.endc
.end
