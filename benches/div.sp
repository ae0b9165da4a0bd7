div bench: divide-by-8 select counter on the real delay line
* The select counter (cells/div8.spice) clocked by the delay line's phases (cells/dline.spice),
* closing the ring through the delay line's own multiplexer (SEL, SELB are its real loads).
* REF: a source with 100 ps edges through 50 ohm and 100 fF. VBR: 20 uA into a diode-connected
* nfet_01v8 W=4 L=1, as the bias block presents it. WIN drives the real PFD (cells/pfd.spice,
* with FBO and REFO; its outputs carry 2 fF each); CKD and SLIP each drive a kit buffer input,
* standing for the logic. INJ, ALIGN, BAND and VC are the logic's static controls; the bench
* steps them between runs (and BAND within the map runs) as its stimulus.
*
* Every transient starts from an operating point with the supply on, ALIGN low, the ring held at
* one edge and the counter in a set state (.ic below), so the ring runs from its first cycle at
* its settled period and no power-up edge enters a count. Measured transients (and three
* calibration runs):
*   1 map: INJ low, counter from 0000. Band 0 at VC = 1.05 V (the fastest code, highest hold
*     level) for 34 ns: ring cycles (PH0 rises) per CKD period, three whole periods at ss. Then
*     VC = 0.85 V and BAND stepped 0..15, 4.5 ns each (measured over the last 3.5 ns): the ring
*     period of every band. A band slower than 571 MHz may show too few PH0 rises and read 0;
*     no target is below 640 MHz, so that never changes a choice.
*   1b map at VC = 0.65 V, bands 8..15, 4.5 ns each, run only when a target's band at 0.85 V is
*     over 10 % above it (the only case that reads this map).
*   2-4 injected at 640, 800 and 880 MHz: for each target the slowest band at or above it at
*     0.85 V, or, if that is over 10 % above it, at 0.65 V. INJ is high from the operating point
*     and the counter starts in 0011, so the first window opens in the ring's first cycle and REF,
*     from 2 ns, is injected from its first edge. A calibration run first (REF pulses 0-2 at 8
*     free-running periods) reads the offset of REF from the natural FB edge at the third REF
*     edge and corrects the REF period by it, as the loop would by VC (after an injection or a
*     stall the ring does not run 8 free-running periods to its natural edge), in two passes
*     (one at 880 MHz, whose run reads only counts and a); the measured run (REF pulses 0-3)
*     then has REF meeting FB at the windows of edges 2 and 3. At 640 and 800 MHz it goes on
*     with REF pulses 4 and 5 moved off the calibrated period, so REF leads FB at edge 4 and
*     lags it at edge 5 by more than the injected-cycle limit of 20 ps.
*   5 scenario at the 800 MHz setting (its corrected period), started as runs 2-4: REF periods
*     0-1 normal; 2 short by a - 30 ps (REF early by nearly a); 3 normal; 4 long by 300 ps (REF
*     late); 5 normal; 6 short by a + 250 ps (REF already high when the window opens: a slip);
*     7 normal; 8 long by a quarter period (REF late, as the loop's phase step); then REF stops
*     (low) and the ring must run free within the time-out.
*   6-7 ALIGN at 80 and 100 MHz on the 640 and 800 MHz bands, counter from 0000, the time step
*     at 50 a ring cycle: ALIGN from 1 ns, INJ from 2 ns, REF from 4 ns, ALIGN falling 2 ns
*     after the second REF edge; run to the fifth REF period (AL falls up to two REF periods
*     after ALIGN, on PH6 of the aligned ring, the exit row allows one period and the next
*     window comes 8 ring cycles later).
* Edges are the 50 % crossings, on the linearized 20 ps grid, interpolated. The multiplexer's
* inputs are read inside the delay line: xdl.rp (REF leg) and xdl.d4n (FB leg), and its
* output xdl.m.
* Figures:
*   ratio        ring cycles between consecutive SEL rises in runs 2-4, and per CKD period in
*                run 1: the count furthest from 8 (8 expected; 0 if too few windows or CKD
*                periods were seen)
*   ckd_ratio    run 1 alone: ring cycles per CKD period furthest from 8 (DR-1, INJ low)
*   margin_ps    runs 2 and 3 (640, 800 MHz), the windows of REF edges 1-5: the restart window
*                as it comes, REF meeting FB (edges 2, 3), REF ahead (4) and behind (5). Least
*                margin of SEL's rise and SELB's fall to the window where both multiplexer inputs
*                are low (from FB's fall to the earlier of REF's and FB's rise), and of SEL's fall
*                and SELB's rise to the window where both are high (from the later rise to the
*                earlier fall). Read only if REF reached 20 ps either side of FB in both runs
*   ref_lead_ps, ref_lag_ps runs 2 and 3: REF's largest lead on FB and largest lag behind it
*                in the windows that margin_ps reads, the smaller of the two runs
*   b_minus_a_ps runs 2 and 3, edges 2 and 3: least (SEL fall - injected REF rise) - (natural FB rise - SEL rise)
*   a_ps, b_ps   run 3 (800 MHz): a and b in the window of edge 3
*   a_640_ps, a_880_ps runs 2 and 4: a in the window of edge 3
*   a_over_t_max runs 2-4: largest a / T of the windows of REF edges 2 and 3 (under 0.25: the window
*                opens less than a quarter period before the natural edge)
*   ref_offset_ps run 3: REF rise in the window of edge 3 minus natural FB rise (near 0: REF meets FB)
*   extra_edges  run 5: multiplexer-output pulses (high or low) shorter than T/8, plus rising
*                crossings of 0.3 VDD and 0.7 VDD that do not pair up, plus windows whose count
*                is not 8 (0 expected); the run is the scenario alone, from its operating point
*   fall_after_fb_ps run 5: SEL's fall after FB's rise in the window with REF early by a - 30 ps
*   slip_ok      run 5: 1 if SLIP toggles exactly once, at the early-by-(a + 250 ps) window, the
*                ring stalls there once (a PH0 gap over 2 T) and no slip elsewhere after alignment
*   timeout_ns   run 5: PH0 gap after REF stops
*   timeout_ok   run 5: 1 if that gap is 13-35 ns and the ring then runs (8 or more cycles)
*   win_rise_*_ps, win_fall_*_ps runs 2 and 3 (640, 800 MHz): WIN's rise and fall in the window
*                of edge 3 from the natural FB rise (REF meeting FB)
*   late_win_fall_ps run 5: WIN's fall after the natural FB rise in the quarter-period late window
*   late_ok      run 5: 1 if in that window WIN falls before REF rises, SEL falls after it and the
*                multiplexer output rises within 1 ns after it
*   align_exit_*_ns runs 6-7: from AL's last fall to the first PH0 rise followed by the next
*                within a quarter REF period (the ring running free of the aligned state)
*   align_exit_max runs 6-7: the larger of those, in REF periods (99 if the ring never left)
*   align_ok     runs 6-7: 1 if the time-out stays low from INJ's rise on and the ring runs 8
*                cycles from the exit to the next SEL rise, in both runs
* blocks built of kit cells
.include $ROOT/cells/dline.spice
.include $ROOT/cells/div8.spice
.include $ROOT/cells/pfd.spice

.param inj0=0 injon=0 tinj=1n map1=1 map2=0 band=0 vca=1.05 vcb=0.85 tsw=34n tm0=40n tseg=4.5n
.param q2s=0 q3s=0 t0r=2n pr=10n d0=1 d1=1 d2=1 d3=1 d4=1 d5=1 d6=1 d7=1 d8=1 d9=1 d10=1 d11=1
.param tstop=112n alon=0 tal0=1n tal1=30n

VDD vdd 0 {vdd}
VINJ inj 0 PWL(0 {vdd*inj0} {tinj} {vdd*inj0} {tinj+100p} {vdd*injon})
VAL align 0 PWL(0 0 {tal0} 0 {tal0+100p} {vdd*alon} {tal1} {vdd*alon} {tal1+100p} 0)
VVC vc 0 PWL(0 {vca} {tsw} {vca} {tsw+1n} {vcb})
* BAND: a code (map run 1: 0 until tm0, then one band each tseg; map run 1b: 8 + one band each
* tseg) split into bits, 20 ps edges
BCODE code 0 V = {map1}*((time < {tm0}) ? 0 : min(15, floor((time - {tm0})/{tseg}))) + {map2}*(8 + min(7, floor(time/{tseg}))) + (1 - {map1} - {map2})*{band}
BB0 b0i 0 V = {vdd}*(floor(v(code) + 0.5) - 2*floor((floor(v(code) + 0.5))/2))
BB1 b1i 0 V = {vdd}*(floor((floor(v(code) + 0.5))/2) - 2*floor((floor(v(code) + 0.5))/4))
BB2 b2i 0 V = {vdd}*(floor((floor(v(code) + 0.5))/4) - 2*floor((floor(v(code) + 0.5))/8))
BB3 b3i 0 V = {vdd}*(floor((floor(v(code) + 0.5))/8) - 2*floor((floor(v(code) + 0.5))/16))
RB0 b0i b0 1k
CB0 b0 0 20f
RB1 b1i b1 1k
CB1 b1 0 20f
RB2 b2i b2 1k
CB2 b2 0 20f
RB3 b3i b3 1k
CB3 b3 0 20f
* VBR as the bias block presents it
IBR vdd vbr 20u
XBR vbr vbr 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=9.16 ps=9.16
* REF: twelve pulses at t0r + k pr + dk, 50 % high, 100 ps edges; dk = 1 (s) removes pulse k
VREF refs 0 PWL(0 0
+ {t0r+0*pr+d0} 0 {t0r+0*pr+d0+100p} {vdd} {t0r+0.5*pr+d0} {vdd} {t0r+0.5*pr+d0+100p} 0
+ {t0r+1*pr+d1} 0 {t0r+1*pr+d1+100p} {vdd} {t0r+1.5*pr+d1} {vdd} {t0r+1.5*pr+d1+100p} 0
+ {t0r+2*pr+d2} 0 {t0r+2*pr+d2+100p} {vdd} {t0r+2.5*pr+d2} {vdd} {t0r+2.5*pr+d2+100p} 0
+ {t0r+3*pr+d3} 0 {t0r+3*pr+d3+100p} {vdd} {t0r+3.5*pr+d3} {vdd} {t0r+3.5*pr+d3+100p} 0
+ {t0r+4*pr+d4} 0 {t0r+4*pr+d4+100p} {vdd} {t0r+4.5*pr+d4} {vdd} {t0r+4.5*pr+d4+100p} 0
+ {t0r+5*pr+d5} 0 {t0r+5*pr+d5+100p} {vdd} {t0r+5.5*pr+d5} {vdd} {t0r+5.5*pr+d5+100p} 0
+ {t0r+6*pr+d6} 0 {t0r+6*pr+d6+100p} {vdd} {t0r+6.5*pr+d6} {vdd} {t0r+6.5*pr+d6+100p} 0
+ {t0r+7*pr+d7} 0 {t0r+7*pr+d7+100p} {vdd} {t0r+7.5*pr+d7} {vdd} {t0r+7.5*pr+d7+100p} 0
+ {t0r+8*pr+d8} 0 {t0r+8*pr+d8+100p} {vdd} {t0r+8.5*pr+d8} {vdd} {t0r+8.5*pr+d8+100p} 0
+ {t0r+9*pr+d9} 0 {t0r+9*pr+d9+100p} {vdd} {t0r+9.5*pr+d9} {vdd} {t0r+9.5*pr+d9+100p} 0
+ {t0r+10*pr+d10} 0 {t0r+10*pr+d10+100p} {vdd} {t0r+10.5*pr+d10} {vdd} {t0r+10.5*pr+d10+100p} 0
+ {t0r+11*pr+d11} 0 {t0r+11*pr+d11+100p} {vdd} {t0r+11.5*pr+d11} {vdd} {t0r+11.5*pr+d11+100p} 0)
RREF refs ref 50
CREF ref 0 100f

XDL ref vc b3 b2 b1 b0 sel selb vbr outp outn ph7 ph6 ph5 ph4 ph3 ph2 ph1 ph0 refo fbo vdd 0 dline
XDV ph7 ph6 ph5 ph4 ph3 ph2 ph1 ph0 refo inj align sel selb win ckd slip vdd 0 div8
* next stages: the PFD on REFO, FBO, WIN; the logic on CKD and SLIP; the output buffer's
* input on OUTP/OUTN stood for by 5 fF each
XPF refo fbo win up upb dn dnb early wide vdd 0 pfd
CU1 up 0 2f
CU2 upb 0 2f
CU3 dn 0 2f
CU4 dnb 0 2f
CU5 early 0 2f
CU6 wide 0 2f
XLC ckd 0 0 vdd vdd ckdl sky130_fd_sc_hd__buf_1
XLS slip 0 0 vdd vdd slipl sky130_fd_sc_hd__buf_1
COP outp 0 5f
CON outn 0 5f

* operating point: the ring held with m low against its FB leg (released, m rises first),
* the counter in state 0000 (Q2 = q2s, Q3 = q3s: 0011 in the injected runs), W, ALIGN's flops
* and the time-out released, its capacitor empty. An unconstrained operating point of the ring
* and its flops is not unique. PH6 is high at this point, so ALIGN's flops get their master
* latches set as well: a master left at 1 set AL in the first cycle at ss and loaded 0001.
.ic v(xdl.m)=0 v(xdl.d1n)={vdd} v(xdl.d2p)=0 v(xdl.d3n)={vdd} v(xdl.d4p)=0
+ v(xdl.mn)={vdd} v(xdl.d1p)=0 v(xdl.d2n)={vdd} v(xdl.d3p)=0 v(xdl.d4n)={vdd}
+ v(xdv.q0)=0 v(xdv.xf0.a_1108_47)=0 v(xdv.xf0.a_1283_21)={vdd}
+ v(xdv.q1)=0 v(xdv.xf1.a_1108_47)=0 v(xdv.xf1.a_1283_21)={vdd}
+ v(xdv.q2)={vdd*q2s} v(xdv.q2b)={vdd*(1-q2s)} v(xdv.xf2.a_1108_47)={vdd*q2s}
+ v(xdv.xf2.a_1283_21)={vdd*(1-q2s)} v(xdv.xf2.a_1847_47)={vdd*q2s}
+ v(xdv.q3)={vdd*q3s} v(xdv.q3b)={vdd*(1-q3s)} v(xdv.xf3.a_1429_21)={vdd*q3s}
+ v(xdv.xf3.a_1255_47)={vdd*(1-q3s)} v(xdv.xf3.a_2136_47)={vdd*(1-q3s)}
+ v(xdv.w)=0 v(xdv.xfw.z)={vdd}
+ v(xdv.to)=0 v(xdv.nto)={vdd}
+ v(xdv.alignb)={vdd} v(xdv.alb)={vdd}
+ v(xdv.a1q)=0 v(xdv.xfa1.a_1032_413)=0 v(xdv.xfa1.a_1182_261)={vdd} v(xdv.xfa1.a_1602_47)={vdd}
+ v(xdv.xfa1.a_476_47)={vdd} v(xdv.xfa1.a_652_21)=0
+ v(xdv.al)=0 v(xdv.xfa2.a_1032_413)=0 v(xdv.xfa2.a_1182_261)={vdd} v(xdv.xfa2.a_1602_47)={vdd}
+ v(xdv.xfa2.a_476_47)={vdd} v(xdv.xfa2.a_652_21)=0
+ v(xdv.tn)=0

* KLU, not ngspice's default Sparse 1.3, as the pfd and deadzone benches. reltol 1e-3 (the
* loop bench's) halves the time points of a ring cycle against the sign-off's 1e-4; the step
* stays at its 20 ps ceiling, and the ring period moved 0.3 % (tt, band 0 at 1.05 V), under
* 1 ps on any gate path that a margin reads.
.options klu method=trap reltol=1e-3
* only the nodes that the figures read
.save v(ph0) v(xdl.m) v(sel) v(selb) v(xdl.rp) v(xdl.d4n) v(ckd) v(slip) v(win) v(xdv.al)
+ v(xdv.to) v(vdd)
.control
set num_threads=1
let t0 = 2e-9
let tinjs = 1e-9
let fmhz = vector(16)*0
let tper = vector(16)*0
let fmhz2 = vector(8)*0
let tper2 = vector(8)*0
let ratio_w = 8
let ckd_w = 8
let margin = 1
let nmw = 0
let lead = 1
let lag = 1
let lead_run = 0
let lag_run = 0
* REF pulses 4 and 5 against the calibrated period. Edge 4 is moved further, because REF
* still lags FB by up to 6 ps at edge 3 and the ring's cycles after an early edge run short at ss.
let shift_early = 35e-12
let shift_late = 25e-12
let bma = 1
let a800 = 300e-12
let a640 = 0
let a880 = 0
let afrac = 0
let nwa = 0
let b800 = 0
let off800 = 0
let extra = 0
let nwin = 0
let fallfb = 1
let slipok = 0
let tog = 0
let tgap = 0
let tok = 0
let wr640 = 1
let wf640 = 1
let wr800 = 1
let wf800 = 1
let latefall = 1
let lateok = 0
let exitw = 0
let exit80 = 1
let exit100 = 1
let alok = 1
let nal = 0
let tgt = vector(3)
let tgt[0] = 640e6
let tgt[1] = 800e6
let tgt[2] = 880e6
let bsel = vector(3)*0
let psel = vector(3)*0
let vsel = vector(3)*0 + 0.85
let pcal = vector(3)*0
* values that must outlive a transient's plot are kept here, in the constants plot
let rn = 0
let ran = 0
let need2 = 0
let ix = 0
let bb = 0
let pp = 0
let vv = 0
let ts = 0
let tc = 0
let off = 0
let it = 0
let npass = 2
let tref = 0
let dlate = 0
let tlate = 0
foreach run 1 0 2 3 4 5 6 7
  let rn = $run
  let ran = 1
  if rn = 1
    alterparam injon = 0
    alterparam map1 = 1
    alterparam map2 = 0
    alterparam vca = 1.05
    alterparam vcb = 0.85
    alterparam tstop = 112e-9
    reset
    tran 20p 112n
  end
  if rn = 0
    * run 1b: the 0.65 V map, only when a target's band at 0.85 V is over 10 % above it
    let need2 = 0
    let g = 0
    while g < 3
      let pq = tper[0]
      let bd = 0
      while bd < 16
        if fmhz[bd]*1e6 >= tgt[g]
          let pq = tper[bd]
        end
        let bd = bd + 1
      end
      if 1/pq > 1.1*tgt[g]
        let need2 = 1
      end
      let g = g + 1
    end
    let ran = need2
    if need2 = 1
      alterparam injon = 0
      alterparam map1 = 0
      alterparam map2 = 1
      alterparam vca = 0.65
      alterparam vcb = 0.65
      alterparam tstop = 36e-9
      reset
      tran 20p 36n
    end
  end
  if rn > 5
    * ALIGN: the 640 or 800 MHz band at 80 or 100 MHz, ALIGN over two REF edges
    let ix = rn - 6
    let bb = bsel[ix]
    let vv = vsel[ix]
    let pp = 12.5e-9 - 2.5e-9*ix
    let tal1 = 4e-9 + pp + 2e-9
    let ts = 4e-9 + 5*pp + 1e-9
    * counts and an exit in ns: 50 steps a ring cycle
    let tmx = psel[ix]/50
    alterparam inj0 = 0
    alterparam injon = 1
    alterparam q2s = 0
    alterparam q3s = 0
    alterparam tinj = 2e-9
    alterparam alon = 1
    alterparam tal1 = $&tal1
    alterparam map1 = 0
    alterparam map2 = 0
    alterparam band = $&bb
    alterparam vca = $&vv
    alterparam vcb = $&vv
    alterparam t0r = 4e-9
    alterparam pr = $&pp
    alterparam d0 = 0
    alterparam d1 = 0
    alterparam d2 = 0
    alterparam d3 = 0
    alterparam d4 = 0
    alterparam d5 = 1
    alterparam d6 = 1
    alterparam d7 = 1
    alterparam d8 = 1
    alterparam tstop = $&ts
    reset
    tran 20p $&ts 0 $&tmx
  end
  if rn > 1
  if rn < 6
    if rn = 5
      let ix = 1
    else
      let ix = rn - 2
    end
    let bb = bsel[ix]
    let pp = 8*psel[ix]
    let vv = vsel[ix]
    * INJ high from the operating point and the counter in 0011, so the window opens in the
    * ring's first cycle and REF's first edge is injected
    alterparam inj0 = 1
    alterparam injon = 1
    alterparam q2s = 1
    alterparam q3s = 1
    alterparam map1 = 0
    alterparam map2 = 0
    alterparam band = $&bb
    alterparam vca = $&vv
    alterparam vcb = $&vv
    if rn < 5
      * calibration: REF pulses 0-2 at 8 free-running periods. The ring after an injection
      * (or a stall) does not run 8 of its free-running periods to its natural edge, so the
      * REF period is corrected by the offset at the third REF edge (REF rise minus the nearest
      * natural FB rise), as the loop would by VC: REF then meets FB in the measured run.
      * The ring's 8 cycles after an injection depend on REF's lead there, so one correction
      * overshoots (REF 31 ps behind FB at ss, 800 MHz); a second pass at the corrected period
      * takes the rest, as the loop's next updates would.
      let it = 0
      let npass = 2
      if rn = 4
        let npass = 1
      end
      while it < npass
        alterparam pr = $&pp
        alterparam d0 = 0
        alterparam d1 = 0
        alterparam d2 = 0
        alterparam d3 = 1
        alterparam d4 = 1
        alterparam d5 = 1
        alterparam d6 = 1
        alterparam d7 = 1
        alterparam d8 = 1
        let tc = t0 + 2.4*pp
        alterparam tstop = $&tc
        reset
        tran 20p $&tc
        linearize v(xdl.rp) v(xdl.d4n) v(vdd)
        let vh = 0.5*vecmax(v(vdd))
        let tt = time
        let n = length(tt)
        let sr = v(xdl.rp)
        let sf = v(xdl.d4n)
        let tref = 0
        let tfb = vector(200)*0
        let kf = 0
        let i = 1
        while i < n
          let j = i - 1
          if sr[j] < vh
            if sr[i] >= vh
              let tref = tt[j] + (tt[i] - tt[j])*(vh - sr[j])/(sr[i] - sr[j])
            end
          end
          if sf[j] < vh
            if sf[i] >= vh
              if kf < 200
                let tfb[kf] = tt[j] + (tt[i] - tt[j])*(vh - sf[j])/(sf[i] - sf[j])
                let kf = kf + 1
              end
            end
          end
          let i = i + 1
        end
        let off = 1
        let z = 0
        while z < kf
          if abs(tfb[z] - tref) < abs(off)
            let off = tref - tfb[z]
          end
          let z = z + 1
        end
        if tref > t0 + 1.5*pp
          if abs(off) < pp/32
            let pp = pp - off
            let pcal[ix] = pp
          end
        end
        let offps = off*1e12
        echo "calibration of run $&rn, pass $&it: REF rise minus FB rise $&offps ps"
        let it = it + 1
      end
    else
      if pcal[1] > 0
        let pp = pcal[1]
      end
    end
    alterparam pr = $&pp
    alterparam d0 = 0
    alterparam d1 = 0
    alterparam d2 = 0
    alterparam d3 = 0
    alterparam d4 = 0
    if rn < 5
      * REF pulses 0-3, and 4-5 at 640 and 800 MHz: REF meets FB at edges 2 and 3, leads it at
      * edge 4 and lags it at edge 5
      let ts = t0 + 3.4*pp
      alterparam d4 = 1
      alterparam d5 = 1
      if rn < 4
        let dsh = -shift_early
        alterparam d4 = $&dsh
        let dsh = shift_late - shift_early
        alterparam d5 = $&dsh
        let ts = t0 + 5.4*pp
      end
      alterparam d6 = 1
      alterparam d7 = 1
      alterparam d8 = 1
    else
      let ea = a800 - 30e-12
      let dsh = -ea
      alterparam d2 = $&dsh
      alterparam d3 = $&dsh
      let dsh = -ea + 300e-12
      alterparam d4 = $&dsh
      alterparam d5 = $&dsh
      let dsh = -ea + 300e-12 - (a800 + 250e-12)
      alterparam d6 = $&dsh
      alterparam d7 = $&dsh
      let dlate = dsh + pp/4
      let tlate = t0 + 8*pp + dlate
      alterparam d8 = $&dlate
      let ts = t0 + 8*pp + dlate + 55e-9
    end
    alterparam tstop = $&ts
    reset
    tran 20p $&ts
  end
  end
  if ran = 1
    linearize v(ph0) v(xdl.m) v(sel) v(selb) v(xdl.rp) v(xdl.d4n) v(ckd) v(slip) v(win) v(xdv.al) v(xdv.to) v(vdd)
    * ---- edges (50 % crossings, interpolated); m also at 30 % and 70 %
    let vh = 0.5*vecmax(v(vdd))
    let vl3 = 0.3*vecmax(v(vdd))
    let vh7 = 0.7*vecmax(v(vdd))
    let tt = time
    let n = length(tt)
    let sp = v(ph0)
    let sm = v(xdl.m)
    let ss = v(sel)
    let sb = v(selb)
    let sr = v(xdl.rp)
    let sf = v(xdl.d4n)
    let sc = v(ckd)
    let sl = v(slip)
    let sw = v(win)
    let sa = v(xdv.al)
    let so = v(xdv.to)
    let e_p = vector(400)*0
    let e_mr = vector(400)*0
    let e_mf = vector(400)*0
    let e_sr = vector(60)*0
    let e_sf = vector(60)*0
    let e_br = vector(60)*0
    let e_bf = vector(60)*0
    let e_rr = vector(60)*0
    let e_rf = vector(60)*0
    let e_fr = vector(400)*0
    let e_ff = vector(400)*0
    let e_c = vector(60)*0
    let e_l = vector(60)*0
    let e_wr = vector(400)*0
    let e_wf = vector(400)*0
    let e_af = vector(20)*0
    let k_p = 0
    let k_mr = 0
    let k_mf = 0
    let k_m3 = 0
    let k_m7 = 0
    let k_sr = 0
    let k_sf = 0
    let k_br = 0
    let k_bf = 0
    let k_rr = 0
    let k_rf = 0
    let k_fr = 0
    let k_ff = 0
    let k_c = 0
    let k_l = 0
    let k_wr = 0
    let k_wf = 0
    let k_af = 0
    let tomax = 0
    let i = 1
    while i < n
      let j = i - 1
      let dt = tt[i] - tt[j]
      if sp[j] < vh
        if sp[i] >= vh
          let e_p[k_p] = tt[j] + dt*(vh - sp[j])/(sp[i] - sp[j])
          let k_p = k_p + 1
        end
      end
      if sm[j] < vh
        if sm[i] >= vh
          let e_mr[k_mr] = tt[j] + dt*(vh - sm[j])/(sm[i] - sm[j])
          let k_mr = k_mr + 1
        end
      else
        if sm[i] < vh
          let e_mf[k_mf] = tt[j] + dt*(vh - sm[j])/(sm[i] - sm[j])
          let k_mf = k_mf + 1
        end
      end
      if sm[j] < vl3
        if sm[i] >= vl3
          let k_m3 = k_m3 + 1
        end
      end
      if sm[j] < vh7
        if sm[i] >= vh7
          let k_m7 = k_m7 + 1
        end
      end
      if ss[j] < vh
        if ss[i] >= vh
          let e_sr[k_sr] = tt[j] + dt*(vh - ss[j])/(ss[i] - ss[j])
          let k_sr = k_sr + 1
        end
      else
        if ss[i] < vh
          let e_sf[k_sf] = tt[j] + dt*(vh - ss[j])/(ss[i] - ss[j])
          let k_sf = k_sf + 1
        end
      end
      if sb[j] < vh
        if sb[i] >= vh
          let e_br[k_br] = tt[j] + dt*(vh - sb[j])/(sb[i] - sb[j])
          let k_br = k_br + 1
        end
      else
        if sb[i] < vh
          let e_bf[k_bf] = tt[j] + dt*(vh - sb[j])/(sb[i] - sb[j])
          let k_bf = k_bf + 1
        end
      end
      if sr[j] < vh
        if sr[i] >= vh
          let e_rr[k_rr] = tt[j] + dt*(vh - sr[j])/(sr[i] - sr[j])
          let k_rr = k_rr + 1
        end
      else
        if sr[i] < vh
          let e_rf[k_rf] = tt[j] + dt*(vh - sr[j])/(sr[i] - sr[j])
          let k_rf = k_rf + 1
        end
      end
      if sf[j] < vh
        if sf[i] >= vh
          let e_fr[k_fr] = tt[j] + dt*(vh - sf[j])/(sf[i] - sf[j])
          let k_fr = k_fr + 1
        end
      else
        if sf[i] < vh
          let e_ff[k_ff] = tt[j] + dt*(vh - sf[j])/(sf[i] - sf[j])
          let k_ff = k_ff + 1
        end
      end
      if sc[j] < vh
        if sc[i] >= vh
          let e_c[k_c] = tt[j] + dt*(vh - sc[j])/(sc[i] - sc[j])
          let k_c = k_c + 1
        end
      end
      if sl[j] < vh
        if sl[i] >= vh
          let e_l[k_l] = tt[j]
          let k_l = k_l + 1
        end
      else
        if sl[i] < vh
          let e_l[k_l] = tt[j]
          let k_l = k_l + 1
        end
      end
      if sw[j] < vh
        if sw[i] >= vh
          let e_wr[k_wr] = tt[j] + dt*(vh - sw[j])/(sw[i] - sw[j])
          let k_wr = k_wr + 1
        end
      else
        if sw[i] < vh
          let e_wf[k_wf] = tt[j] + dt*(vh - sw[j])/(sw[i] - sw[j])
          let k_wf = k_wf + 1
        end
      end
      if rn > 5
        if sa[j] >= vh
          if sa[i] < vh
            let e_af[k_af] = tt[j] + dt*(vh - sa[j])/(sa[i] - sa[j])
            let k_af = k_af + 1
          end
        end
        if tt[i] > 2e-9
          if so[i] > tomax
            let tomax = so[i]
          end
        end
      end
      let i = i + 1
    end
    * ---- run 1: ring cycles per CKD period (INJ low, fastest code at 1.05 V) and the band map
    if rn = 1
      let nck = 0
      let q = 1
      while q < k_c
        if e_c[q] < 34e-9
          let nck = nck + 1
          let cnt = 0
          let z = 0
          while z < k_p
            if e_p[z] > e_c[q-1]
              if e_p[z] <= e_c[q]
                let cnt = cnt + 1
              end
            end
            let z = z + 1
          end
          if abs(cnt - 8) > abs(ckd_w - 8)
            let ckd_w = cnt
          end
        end
        let q = q + 1
      end
      if nck < 2
        let ckd_w = 0
      end
      let ratio_w = ckd_w
      let bd = 0
      while bd < 16
        let t1 = 40e-9 + bd*4.5e-9 + 1e-9
        let t2 = 40e-9 + (bd + 1)*4.5e-9
        let first = 0
        let last = 0
        let cnt = 0
        let z = 0
        while z < k_p
          if e_p[z] > t1
            if e_p[z] < t2
              if cnt = 0
                let first = e_p[z]
              end
              let last = e_p[z]
              let cnt = cnt + 1
            end
          end
          let z = z + 1
        end
        if cnt > 1
          let tper[bd] = (last - first)/(cnt - 1)
          let fmhz[bd] = 1e-6/tper[bd]
        end
        let bd = bd + 1
      end
      print fmhz
    end
    * ---- run 1b: bands 8-15 again at VC = 0.65 V (the lowest hold level)
    if rn = 0
      let bd = 0
      while bd < 8
        let t1 = bd*4.5e-9 + 1e-9
        let t2 = (bd + 1)*4.5e-9
        let first = 0
        let last = 0
        let cnt = 0
        let z = 0
        while z < k_p
          if e_p[z] > t1
            if e_p[z] < t2
              if cnt = 0
                let first = e_p[z]
              end
              let last = e_p[z]
              let cnt = cnt + 1
            end
          end
          let z = z + 1
        end
        if cnt > 1
          let tper2[bd] = (last - first)/(cnt - 1)
          let fmhz2[bd] = 1e-6/tper2[bd]
        end
        let bd = bd + 1
      end
    end
    * ---- runs 2-5: count between SEL rises; windows
    if rn > 1
    if rn < 6
      if k_sr < 3
        let ratio_w = 0
      end
      let q = 1
      while q < k_sr
        let cnt = 0
        let z = 0
        while z < k_p
          if e_p[z] > e_sr[q-1]
            if e_p[z] <= e_sr[q]
              let cnt = cnt + 1
            end
          end
          let z = z + 1
        end
        if rn < 5
          if abs(cnt - 8) > abs(ratio_w - 8)
            let ratio_w = cnt
          end
        else
          let extra = extra + abs(cnt - 8)
        end
        let q = q + 1
      end
    end
    end
    if rn > 1
      if rn < 5
        * windows from the second SEL rise: SEL rise q, the SELB fall before or after it, REF and
        * FB edges. The window of REF edge 1 follows the restart after the wait for REF's first
        * edge, so REF meets FB there where the restart leaves it.
        let lead_run = -1
        let lag_run = -1
        let q = 1
        while q < k_sr
          let tsr = e_sr[q]
          let tsf = 1
          let z = 0
          while z < k_sf
            if e_sf[z] > tsr
              if tsf = 1
                let tsf = e_sf[z]
              end
            end
            let z = z + 1
          end
          let tbf = 0
          let tbr = 1
          let z = 0
          while z < k_bf
            if abs(e_bf[z] - tsr) < abs(tbf - tsr)
              let tbf = e_bf[z]
            end
            let z = z + 1
          end
          let z = 0
          while z < k_br
            if e_br[z] > tsr
              if tbr = 1
                let tbr = e_br[z]
              end
            end
            let z = z + 1
          end
          * injected REF rise: first after SEL's rise; natural FB rise: first after SEL's rise
          let trr = 1
          let kr = -1
          let z = 0
          while z < k_rr
            if e_rr[z] > tsr
              if trr = 1
                let trr = e_rr[z]
                let kr = z
              end
            end
            let z = z + 1
          end
          let tfr = 1
          let tffb = 0
          let tffa = 1
          let z = 0
          while z < k_fr
            if e_fr[z] > tsr
              if tfr = 1
                let tfr = e_fr[z]
              end
            end
            let z = z + 1
          end
          let z = 0
          while z < k_ff
            if e_ff[z] < tsr
              let tffb = e_ff[z]
            end
            if e_ff[z] > tfr
              if tffa = 1
                let tffa = e_ff[z]
              end
            end
            let z = z + 1
          end
          let trfa = 1
          let z = 0
          while z < k_rf
            if e_rf[z] > trr
              if trfa = 1
                let trfa = e_rf[z]
              end
            end
            let z = z + 1
          end
          * a normal window: REF injected and FB risen while SEL is high (not a slip)
          let nrm = 0
          if trr < tsf
            if tfr < tsf
              let nrm = 1
            end
          end
          if nrm = 1
            let lo1 = tffb
            let lo2 = trr
            if tfr < lo2
              let lo2 = tfr
            end
            let hi1 = trr
            if tfr > hi1
              let hi1 = tfr
            end
            let hi2 = tffa
            if trfa < hi2
              let hi2 = trfa
            end
            let m1 = tsr - lo1
            let m2 = lo2 - tsr
            let m3 = tbf - lo1
            let m4 = lo2 - tbf
            let m5 = tsf - hi1
            let m6 = hi2 - tsf
            let m7 = tbr - hi1
            let m8 = hi2 - tbr
            let mw = m1
            set edge = "SEL rise, low start"
            if m2 < mw
              let mw = m2
              set edge = "SEL rise, low end"
            end
            if m3 < mw
              let mw = m3
              set edge = "SELB fall, low start"
            end
            if m4 < mw
              let mw = m4
              set edge = "SELB fall, low end"
            end
            if m5 < mw
              let mw = m5
              set edge = "SEL fall, high start"
            end
            if m6 < mw
              let mw = m6
              set edge = "SEL fall, high end"
            end
            if m7 < mw
              let mw = m7
              set edge = "SELB rise, high start"
            end
            if m8 < mw
              let mw = m8
              set edge = "SELB rise, high end"
            end
            let aw = tfr - tsr
            let bw = tsf - trr
            let offw = trr - tfr

            * select margin: edges 1-5 at 640 and 800 MHz
            let mfig = 0
            if rn < 4
              if kr > 0
                let mfig = 1
              end
            end
            if mfig = 1
              let nmw = nmw + 1
              if mw < margin
                let margin = mw
              end
              let leadw = 0 - offw
              if leadw > lead_run
                let lead_run = leadw
              end
              if offw > lag_run
                let lag_run = offw
              end
              let offps = offw*1e12
              let mwps = mw*1e12
              echo "run $&rn, REF edge $&kr: REF minus FB $&offps ps, select margin $&mwps ps ($edge)"
            end

            * window figures: edges 2 and 3, REF meeting FB
            let wfig = 0
            if kr > 1
              if kr < 4
                let wfig = 1
              end
            end
            let w3 = 0
            if kr = 3
              let w3 = 1
            end
            if wfig = 1
              if aw/psel[rn-2] > afrac
                let afrac = aw/psel[rn-2]
              end
              let nwa = nwa + 1
              if rn < 4
                let nwin = nwin + 1
                if bw - aw < bma
                  let bma = bw - aw
                end
              end
            end
            if w3 = 1
              if rn = 2
                let a640 = aw
              end
              if rn = 4
                let a880 = aw
              end
              if rn = 3
                let a800 = aw
                let b800 = bw
                let off800 = offw
              end

              * WIN's edges from the natural FB rise: the rise nearest SEL's, the first fall after it
              let twr = 0
              let twf = 1
              let z = 0
              while z < k_wr
                if abs(e_wr[z] - tsr) < abs(twr - tsr)
                  let twr = e_wr[z]
                end
                let z = z + 1
              end
              let z = 0
              while z < k_wf
                if e_wf[z] > tsr
                  if twf = 1
                    let twf = e_wf[z]
                  end
                end
                let z = z + 1
              end
              if rn = 2
                let wr640 = twr - tfr
                let wf640 = twf - tfr
              end
              if rn = 3
                let wr800 = twr - tfr
                let wf800 = twf - tfr
              end
            end
          end
          let q = q + 1
        end
        if rn < 4
          if lead_run < lead
            let lead = lead_run
          end
          if lag_run < lag
            let lag = lag_run
          end
        end
      end
    end
    * ---- run 5: extra edges, slip, time-out
    if rn = 5
      let pp = 8*psel[1]
      let emin = t0 + 2*pp - 1e-9
      let emax = t0 + 2*pp + 1e-9
      let smin = t0 + 6*pp - 2e-9
      let smax = t0 + 7.6*pp
      let tstopref = t0 + 8.75*pp
      * narrow pulses of the multiplexer output (before REF stops)
      let z = 1
      while z < k_mr
        if e_mr[z] < tstopref
          let w1 = 0
          let y = 0
          while y < k_mf
            if e_mf[y] > e_mr[z-1]
              if e_mf[y] < e_mr[z]
                if e_mf[y] - e_mr[z-1] < pp/64
                  let extra = extra + 1
                end
                if e_mr[z] - e_mf[y] < pp/64
                  let extra = extra + 1
                end
              end
            end
            let y = y + 1
          end
        end
        let z = z + 1
      end
      let extra = extra + abs(k_m3 - k_m7)
      * SEL's fall after FB's rise in the early window
      let z = 0
      while z < k_sr
        if e_sr[z] > emin
          if e_sr[z] < emax
            let tsf = 1
            let y = 0
            while y < k_sf
              if e_sf[y] > e_sr[z]
                if tsf = 1
                  let tsf = e_sf[y]
                end
              end
              let y = y + 1
            end
            let y = 0
            while y < k_fr
              if e_fr[y] > e_sr[z]
                if e_fr[y] < tsf
                  let fallfb = tsf - e_fr[y]
                end
              end
              let y = y + 1
            end
          end
        end
        let z = z + 1
      end
      * REF a quarter period late: WIN closes after FB's natural edge, before REF; SEL waits for
      * REF and the multiplexer output rises from it
      let tlr = 0
      let z = 0
      while z < k_rr
        if abs(e_rr[z] - tlate) < 1e-9
          let tlr = e_rr[z]
        end
        let z = z + 1
      end
      let tls = 0
      let z = 0
      while z < k_sr
        if e_sr[z] < tlr
          let tls = e_sr[z]
        end
        let z = z + 1
      end
      let tlf = 1
      let tlw = 1
      let tlm = 1
      let tls2 = 1
      let z = 0
      while z < k_fr
        if e_fr[z] > tls
          if tlf = 1
            let tlf = e_fr[z]
          end
        end
        let z = z + 1
      end
      let z = 0
      while z < k_wf
        if e_wf[z] > tls
          if tlw = 1
            let tlw = e_wf[z]
          end
        end
        let z = z + 1
      end
      let z = 0
      while z < k_mr
        if e_mr[z] > tls
          if tlm = 1
            let tlm = e_mr[z]
          end
        end
        let z = z + 1
      end
      let z = 0
      while z < k_sf
        if e_sf[z] > tls
          if tls2 = 1
            let tls2 = e_sf[z]
          end
        end
        let z = z + 1
      end
      if tlr > 0
        if tls > 0
          let latefall = tlw - tlf
          if tls2 > tlr
            if tlm > tlr
              if tlm < tlr + 1e-9
                if tlw < tlr
                  let lateok = 1
                end
              end
            end
          end
        end
      end
      * SLIP toggles after alignment: all must fall in the slip window, exactly one
      let tin = 0
      let tout = 0
      let z = 0
      while z < k_l
        if e_l[z] > t0 + 1.5*pp
          if e_l[z] > smin
            if e_l[z] < smax
              let tin = tin + 1
            else
              let tout = tout + 1
            end
          else
            let tout = tout + 1
          end
        end
        let z = z + 1
      end
      let tog = tin
      * one stall (PH0 gap over 2 T) in the slip window
      let nst = 0
      let z = 1
      while z < k_p
        if e_p[z] > smin
          if e_p[z] < smax + 0.3*pp
            if e_p[z] - e_p[z-1] > pp/4
              let nst = nst + 1
            end
          end
        end
        let z = z + 1
      end
      if tin = 1
        if tout = 0
          if nst = 1
            let slipok = 1
          end
        end
      end
      * time-out: longest PH0 gap after REF stops, then the ring runs on
      let z = 1
      let tg0 = 0
      while z < k_p
        if e_p[z-1] > tstopref
          if e_p[z] - e_p[z-1] > tgap
            let tgap = e_p[z] - e_p[z-1]
            let tg0 = e_p[z]
          end
        end
        let z = z + 1
      end
      let nafter = 0
      let z = 0
      while z < k_p
        if e_p[z] > tg0
          let nafter = nafter + 1
        end
        let z = z + 1
      end
      if tgap > 13e-9
        if tgap < 35e-9
          if nafter >= 8
            let tok = 1
          end
        end
      end
    end
    * ---- runs 6-7: ALIGN. Exit: the first PH0 rise after AL's last fall that the next follows
    * within a quarter REF period (the aligned ring makes one a period); then 8 ring cycles to the
    * next SEL rise, and the time-out low from INJ's rise to the end
    if rn > 5
      let tex = 0
      if k_af > 0
        let taf = e_af[k_af - 1]
        let z = 1
        while z < k_p
          if e_p[z-1] > taf
            if e_p[z] - e_p[z-1] < pp/4
              if tex = 0
                let tex = e_p[z-1]
              end
            end
          end
          let z = z + 1
        end
      end
      let cnt = 0
      let tsn = 0
      if tex > 0
        let z = 0
        while z < k_sr
          if e_sr[z] > tex
            if tsn = 0
              let tsn = e_sr[z]
            end
          end
          let z = z + 1
        end
        let z = 0
        while z < k_p
          if e_p[z] >= tex
            if e_p[z] < tsn
              let cnt = cnt + 1
            end
          end
          let z = z + 1
        end
      end
      if tex > 0
        let exf = (tex - taf)/pp
        if rn = 6
          let exit80 = tex - taf
        else
          let exit100 = tex - taf
        end
      else
        let exf = 99
      end
      if exf > exitw
        let exitw = exf
      end
      if cnt <> 8
        let alok = 0
      end
      if tomax > vh
        let alok = 0
      end
      let nal = nal + 1
      let tex_ns = tex*1e9
      echo "align run $&rn: exit at $&tex_ns ns, $&cnt ring cycles to the next window, TO peak $&tomax V"
    end
  end
  if rn = 0
    * for each target: the slowest band still at or above it at VC = 0.85 V (else the fastest
    * band); if that band is over 10 % above the target, the slowest of bands 8-15 at 0.65 V
    * that is still at or above it, when it is nearer
    let g = 0
    while g < 3
      let bsel[g] = 0
      let psel[g] = tper[0]
      let bd = 0
      while bd < 16
        if fmhz[bd]*1e6 >= tgt[g]
          let bsel[g] = bd
          let psel[g] = tper[bd]
        end
        let bd = bd + 1
      end
      if 1/psel[g] > 1.1*tgt[g]
        let bd = 0
        while bd < 8
          if fmhz2[bd]*1e6 >= tgt[g]
            if tper2[bd] > psel[g]
              let bsel[g] = bd + 8
              let psel[g] = tper2[bd]
              let vsel[g] = 0.65
            end
          end
          let bd = bd + 1
        end
      end
      let g = g + 1
    end
    print fmhz2
    print bsel psel vsel
  end
end
* run 8: the window's opening on the free-running ring in the 800 MHz band and VC (band 0 at
* 0.85 V at ss), INJ high from the operating point, the counter from 0000 and no REF
let bb = bsel[1]
let vv = vsel[1]
alterparam inj0 = 1
alterparam injon = 1
alterparam q2s = 0
alterparam q3s = 0
alterparam alon = 0
alterparam map1 = 0
alterparam map2 = 0
alterparam band = $&bb
alterparam vca = $&vv
alterparam vcb = $&vv
alterparam d0 = 1
alterparam d1 = 1
alterparam d2 = 1
alterparam d3 = 1
alterparam d4 = 1
alterparam d5 = 1
alterparam d6 = 1
alterparam d7 = 1
alterparam d8 = 1
alterparam d9 = 1
alterparam d10 = 1
alterparam d11 = 1
alterparam tstop = 16e-9
reset
tran 5p 16n 0 5p
linearize v(selb) v(xdl.d4n) v(vdd)
let vh = 0.5*vecmax(v(vdd))
let tt = time
let n = length(tt)
let sb = v(selb)
let sf = v(xdl.d4n)
* SELB's first fall after 1 ns, then FB's first rise later than half a ring period before it
let tsb = 0
let tnat = 0
let i = 1
while i < n
  let j = i - 1
  if tsb = 0
    if tt[i] > 1e-9
      if sb[j] >= vh
        if sb[i] < vh
          let tsb = tt[j] + (tt[i] - tt[j])*(sb[j] - vh)/(sb[j] - sb[i])
        end
      end
    end
  end
  let i = i + 1
end
if tsb > 0
  let i = 1
  while i < n
    let j = i - 1
    if tnat = 0
      if tt[j] > tsb - psel[1]/2
        if sf[j] < vh
          if sf[i] >= vh
            let tnat = tt[j] + (tt[i] - tt[j])*(vh - sf[j])/(sf[i] - sf[j])
          end
        end
      end
    end
    let i = i + 1
  end
end
let open_o = -1000
if tnat > 0
  let open_o = (tnat - tsb)*1e12
end
let tsb_ns = tsb*1e9
let tnat_ns = tnat*1e9
echo "free-running window, band $&bb at $&vv V: SELB falls at $&tsb_ns ns, the natural edge reaches the FB leg at $&tnat_ns ns"
if nwin < 4
  let margin = -1e-9
  let bma = -1e-9
end
* margin only with every window read and REF 20 ps either side of FB in both runs
if nmw < 10
  let margin = -1e-9
end
if lead < 20e-12
  let margin = -1e-9
end
if lag < 20e-12
  let margin = -1e-9
end
if nwa < 6
  let afrac = 1
end
if nal < 2
  let exitw = 99
  let alok = 0
end
let ratio_o = ratio_w
let ckd_o = ckd_w
let mg = margin*1e12
let lead_o = lead*1e12
let lag_o = lag*1e12
let bma_o = bma*1e12
let a_o = a800*1e12
let b_o = b800*1e12
let a640_o = a640*1e12
let a880_o = a880*1e12
let off_o = off800*1e12
let ffb = fallfb*1e12
let tgn = tgap*1e9
let wr640_o = wr640*1e12
let wf640_o = wf640*1e12
let wr800_o = wr800*1e12
let wf800_o = wf800*1e12
let late_o = latefall*1e12
let ex80_o = exit80*1e9
let ex100_o = exit100*1e9
echo "ratio = $&ratio_o"
echo "ckd_ratio = $&ckd_o"
echo "margin_ps = $&mg"
echo "ref_lead_ps = $&lead_o"
echo "ref_lag_ps = $&lag_o"
echo "b_minus_a_ps = $&bma_o"
echo "a_ps = $&a_o"
echo "b_ps = $&b_o"
echo "a_640_ps = $&a640_o"
echo "a_880_ps = $&a880_o"
echo "a_over_t_max = $&afrac"
echo "ref_offset_ps = $&off_o"
echo "extra_edges = $&extra"
echo "fall_after_fb_ps = $&ffb"
echo "slip_ok = $&slipok"
echo "slip_toggles = $&tog"
echo "timeout_ns = $&tgn"
echo "timeout_ok = $&tok"
echo "win_rise_640_ps = $&wr640_o"
echo "win_fall_640_ps = $&wf640_o"
echo "win_rise_800_ps = $&wr800_o"
echo "win_fall_800_ps = $&wf800_o"
echo "late_win_fall_ps = $&late_o"
echo "late_ok = $&lateok"
echo "align_exit_80_ns = $&ex80_o"
echo "align_exit_100_ns = $&ex100_o"
echo "align_exit_max = $&exitw"
echo "align_ok = $&alok"
echo "open_margin_ps = $&open_o"
.endc
.end
