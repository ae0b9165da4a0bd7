pfdearly bench: EARLY at +/-2 ps, with a fixed window and with the counter's window
* One PFD runs two cases in turn, each five comparisons 10 ns apart (100 MHz) with REF leading FB
* by 2, -2, 2, -2 and 2 ps. Leading and lagging alternate, so each read shows a fresh capture.
* Case E (0 to 45 ns, FB edges at 3, 13, 23, 33 and 43 ns): WIN high from 500 ps before the FB
* edge to 700 ps after it (FBO*WIN 0.7 ns).
* Preset (53 ns): one comparison with FB leading by 100 ps, so EARLY is 0 before case F and its
* first read is a fresh capture, as it was from power-up.
* Case F (60 to 105 ns, FB edges at 63 ... 103 ns, case close_early): WIN at the select counter's
* lock timing for the condition (win_a before FB's edge, win_b after it) and FBO running at
* 800 MHz, so FBO falls 625 ps after each compared edge as the ring's tap does. At ff this is
* the earliest close the counter makes, at ss, -40 C the latest opening.
* The detector and DONE are cleared while the stretched window is low and EARLY's hold flops by
* a pulse after its fall, so each case starts from the same idle state as from power-up. EARLY's capture flop is the only
* state carried over (hence the preset). With cases E and F as two copies side by side, every
* read was the same and early_close_capture_ps 0.5 ps shorter at tt (run h/pfdearly0_tt).
* REFO, FBO and WIN each come from a source with 100 ps edges through 50 ohm and 100 fF, standing
* for the delay line's tap buffers (REFO, FBO) and the select counter (WIN). Sources in series
* add each case's waveform to the other's idle 0 V.
* Load: UP, UPB, DN and DNB drive the real pump (cells/cp.spice: code 3, TRIM 0, HOLD low, IREF
* sunk by 20 uA) with its output held at 0.85 V; EARLY and WIDE carry 2 fF, one logic flop input.
* Figures:
*   early_lead    case E, EARLY read just before the next comparison (the logic's sample time)
*                 after each comparison with REF leading FB by 2 ps: 1 only if every read is 1
*   early_lag     the same after REF lagging by 2 ps: 0 only if every read is 0
*   early_preset  EARLY after the preset, before case F (0 expected)
*   early_close_lead  the same reads in case F after each REF lead (1 only if every read is 1)
*   early_close_lag   the same after each REF lag (0 only if every read is 0)
*   early_close_capture_ps  case F, third comparison (REF leading by 2 ps): EARLY's rise after
*                 FB's edge at the input, 50 % crossings
*   close_win_lead_ps, close_win_close_ps  the same comparison: WIN's rise before FB's edge and
*                 its fall after it at the PFD's input, 50 % crossings (the condition's timing)
* blocks built of kit cells
.include $ROOT/cells/pfd.spice

VDD vdd 0 {vdd}
VVH vhold 0 0.85

* WIN's timing at each condition, at FBO, from the model's window deck (ring, counter and PFD in
* transistors, REF 67-124 ps late): tt, ss and ff from runs model last_tt, end_ss and last_ff,
* the crossings from runs model_ss_m40 and model_ff_105 of the bias block's branch (the counter
* and the PFD as here). The supply tells ff (1.89 V) and tt (1.8 V) apart; at 1.71 V the
* temperature tells ss, -40 C, and a kit nfet's current tells ss, 105 C (28 uA) from
* ff, 105 C (49 uA).
.param wa_tt = 337 wb_tt = 255 wa_ss = 248 wb_ss = 390 wa_ff = 398 wb_ff = 161
.param wa_sc = 246 wb_sc = 380 wa_fh = 366 wb_fh = 232
VSG sg 0 0.9
VSD sd 0 0.9
XMS sd sg 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1
BWA wa 0 V = {vdd} > 1.85 ? {wa_ff} : ({vdd} > 1.75 ? {wa_tt} : (temper < 30 ? {wa_sc} : (-i(VSD) > 38u ? {wa_fh} : {wa_ss})))
BWB wb 0 V = {vdd} > 1.85 ? {wb_ff} : ({vdd} > 1.75 ? {wb_tt} : (temper < 30 ? {wb_sc} : (-i(VSD) > 38u ? {wb_fh} : {wb_ss})))

* REF: case E, the preset (lagging by 100 ps), case F
VRE rs 0 PWL(0 0 2.9480n 0 3.0480n {vdd} 7.9480n {vdd} 8.0480n 0 12.9520n 0 13.0520n {vdd} 17.9520n {vdd} 18.0520n 0
+ 22.9480n 0 23.0480n {vdd} 27.9480n {vdd} 28.0480n 0 32.9520n 0 33.0520n {vdd} 37.9520n {vdd} 38.0520n 0
+ 42.9480n 0 43.0480n {vdd} 47.9480n {vdd} 48.0480n 0
+ 53.0500n 0 53.1500n {vdd} 58.0500n {vdd} 58.1500n 0
+ 62.9480n 0 63.0480n {vdd} 67.9480n {vdd} 68.0480n 0 72.9520n 0 73.0520n {vdd} 77.9520n {vdd} 78.0520n 0
+ 82.9480n 0 83.0480n {vdd} 87.9480n {vdd} 88.0480n 0 92.9520n 0 93.0520n {vdd} 97.9520n {vdd} 98.0520n 0
+ 102.9480n 0 103.0480n {vdd} 107.9480n {vdd} 108.0480n 0)

* FB: case E and the preset at 100 MHz, then case F's 800 MHz tap
VFE fes 0 PWL(0 0 2.95n 0 3.05n {vdd} 7.95n {vdd} 8.05n 0 12.95n 0 13.05n {vdd} 17.95n {vdd} 18.05n 0
+ 22.95n 0 23.05n {vdd} 27.95n {vdd} 28.05n 0 32.95n 0 33.05n {vdd} 37.95n {vdd} 38.05n 0
+ 42.95n 0 43.05n {vdd} 47.95n {vdd} 48.05n 0 52.95n 0 53.05n {vdd} 57.95n {vdd} 58.05n 0)
VFF fs fes PULSE(0 {vdd} 62.95n 100p 100p 0.525n 1.25n)

* WIN: case E's and the preset's fixed window, then case F's at the counter's timing
VWE wes 0 PWL(0 0 2.45n 0 2.55n {vdd} 3.65n {vdd} 3.75n 0 12.45n 0 12.55n {vdd} 13.65n {vdd} 13.75n 0
+ 22.45n 0 22.55n {vdd} 23.65n {vdd} 23.75n 0 32.45n 0 32.55n {vdd} 33.65n {vdd} 33.75n 0
+ 42.45n 0 42.55n {vdd} 43.65n {vdd} 43.75n 0 52.45n 0 52.55n {vdd} 53.65n {vdd} 53.75n 0)
* Case F's window, from 57.95 ns on: TC is the time from the nearest FB edge (62.95 ns + 10 ns k)
* and v(wa), v(wb) are win_a and win_b in ps. The B source sets no breakpoints, and the 20 ps
* step limit puts five steps in each 100 ps edge.
BWF ws wes V = {vdd} * (time > 57.95n) * min(1, max(0, (time - 62.95n - 10n*floor((time - 57.95n)/10n) + v(wa)*1p)/100p)) * min(1, max(0, (v(wb)*1p + 100p - (time - 62.95n - 10n*floor((time - 57.95n)/10n)))/100p))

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

.save v(vdd) v(early) v(fb) v(win) v(wa) v(wb)
* Steps of at most 20 ps between edges; the sources' corners put breakpoints at every edge and
* the truncation-error control takes small steps through each transition.
.options klu
.tran 1p 105n 0 20p

.control
set num_threads=1
run
let vh = 0.5*v(vdd)[0]

* case E: EARLY at the logic's sample time, just before each next comparison
meas tran e0 find v(early) at=12.9n
meas tran e1 find v(early) at=22.9n
meas tran e2 find v(early) at=32.9n
meas tran e3 find v(early) at=42.9n
meas tran e4 find v(early) at=44.9n
let el = (e0 gt vh) * (e2 gt vh) * (e4 gt vh)
let eg = 1 - (e1 lt vh) * (e3 lt vh)
echo "early_lead = $&el"
echo "early_lag = $&eg"

* preset: EARLY low before case F
meas tran ep find v(early) at=62.5n
let eps = ep gt vh
echo "early_preset = $&eps"

* case F: the same reads with the counter's window
meas tran f0 find v(early) at=72.9n
meas tran f1 find v(early) at=82.9n
meas tran f2 find v(early) at=92.9n
meas tran f3 find v(early) at=102.9n
meas tran f4 find v(early) at=104.9n
let fl = (f0 gt vh) * (f2 gt vh) * (f4 gt vh)
let fg = 1 - (f1 lt vh) * (f3 lt vh)
echo "early_close_lead = $&fl"
echo "early_close_lag = $&fg"
meas tran tfb3 when v(fb)=$&vh rise=1 td=82.5n
meas tran tef3 when v(early)=$&vh rise=1 td=82.5n
let fcp = (tef3 - tfb3) * 1e12
echo "early_close_capture_ps = $&fcp"
meas tran wr3 when v(win)=$&vh rise=1 td=82.5n
meas tran wf3 when v(win)=$&vh fall=1 td=82.5n
let wlead = (tfb3 - wr3) * 1e12
let wclose = (wf3 - tfb3) * 1e12
echo "close_win_lead_ps = $&wlead"
echo "close_win_close_ps = $&wclose"
.endc
.end
