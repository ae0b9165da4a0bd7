* div8: divide-by-8 select counter of the injection multiplexer.
*
* Ports (the interface contract): PH[7:0] ring phases, REFO reference tap, INJ injection enable,
* ALIGN align request (both rail-level, from the logic); SEL enables the multiplexer's REF leg,
* SELB its FB leg; WIN gates FB in the PFD; CKD = ring/8 for the logic; SLIP toggles once per
* slip; VDD, VSS.
*
* Timing. The delay line's phases are taps of the multiplexer output (PH0, PH4 its complement)
* and of the stage outputs (PH1-3; PH5-7 their complements). With d_mux the multiplexer's delay
* and d_s a stage's, T/2 = d_mux + 4 d_s; after the multiplexer output m rises, PH4 rises T/2
* later, PH5 (d1n) T/2 + d_s, PH7 (d3n) T/2 + 3 d_s and the natural edge (FB = d4n) T/2 + 4 d_s;
* PH4 falls when m rises again. Every phase lags its ring node by its tap (two inverters: ~115 ps
* at tt, ~150 ps at ss, ~85 ps at ff; scratch ring-timing runs), and so does REFO.
* - SELB (FB leg off) may fall anywhere in the both-low window: it falls three gates after PH4
*   rises. SEL (REF leg on) rises two gates after PH4 rises: a = 4 d_s - tap - two gates.
*   Both selects from PH5 left a = -86..-109 ps at ss, 800 MHz (first cut, run div, ss); SEL
*   alone from PH5 about 90 ps (its tap and two gates take ~300 ps of the ~390 ps from PH5's
*   ring node to FB there). PH4 puts a over T/4 at ff (see the SEL gate below).
* - Close, the later of two. REF side: PH4 falls a tap after the injected edge leaves the
*   multiplexer; SEL falls two gates later (through PG) and SELB three, so b follows REF, not
*   the counter. FB side: H holds the window until PH7 (one stage before FB) has risen and
*   passed a delay, so SEL falls after FB has risen for any REF lead up to a, where the
*   REF-side close alone would come too early.
* - Counter: a self-correcting 4-bit Johnson counter on PH1's rise, of kit flops. Free running
*   at the fastest code (band 0, VC 1.05 V) it steps the 8 legal states at 892 MHz at ss
*   (1.71 V, 105 C) with clock-to-Q 280-430 ps (scratch run of the div deck's first transient,
*   ss). W (state S7, its own flop on PH0, registered from the S6 decode) changes clock-to-Q
*   after PH0 rises, before PH4 rises, and falls tap + t_cq after the injected edge, after the
*   REF-side close; the FB-side hold does not depend on W.
* - Arming: SEL = !PG & (!REFO | SEL) | SEL & H, PG = !(PH4 & U | V), U = W & EN. With the
*   window open, SEL rises when PG falls if REF is low, then holds itself until PG rises and H
*   has fallen. REF already high
*   as PG falls keeps SEL low (no runt: REFO acts in the gate that drives SEL); the multiplexer
*   output stays low and the ring and counter stop; REF's fall then raises SEL and the next REF
*   edge restarts the ring. SLIP toggles when the window is open, REF high and SEL low.
* - Time-out: PH2, high every ring cycle, discharges an RC; in a stall (PH0-3 low) it charges
*   past an inverter threshold and sets TO, which forces SEL low and SELB high (the ring runs
*   free, DR-12). TO clears while INJ and ALIGN are both low (the logic's restart). AL holds
*   the capacitor discharged, since the aligned ring stalls by design.
* - INJ low: SEL low, SELB high, the counter runs on, CKD = ring/8 (DR-1).
* - ALIGN: sets two flops at once (AL); AL forces the window (SELB low, SEL from the arming
*   gate, the ring follows REF) and loads S7 asynchronously. The flops release AL on PH6's rise,
*   i.e. while REF is low and half a cycle from the counter's clock (DR-2); the window then stays
*   open for the next REF edge (INJ high), or the ring runs free (INJ low).
* - WIN = WO & (!PH7dd | AL): high from the window's opening until SELB's rise after FB's rise
*   or PH7's rise delayed by five inverters, whichever comes first, so a late REF that holds the
*   window open does not hold WIN. During ALIGN WIN follows WO alone.
*
* Logic is kit sky130_fd_sc_hd cells except W's flop and the window, select and WIN gates
* (drawn, regular-Vt, sized for their loads); the time-out RC is res_high_po and cap_mim_m3_1.
* PH3 and PH5 are not used (ports of the interface contract).
.subckt div8 PH7 PH6 PH5 PH4 PH3 PH2 PH1 PH0 REFO INJ ALIGN SEL SELB WIN CKD SLIP VDD VSS

* --- ALIGN: asynchronous set, release re-timed by two flops on PH6's rise
xalb ALIGN VSS VSS VDD VDD alignb sky130_fd_sc_hd__inv_1
xfa1 PH6 ALIGN alignb VSS VSS VDD VDD a1q sky130_fd_sc_hd__dfstp_1
xfa2 PH6 a1q alignb VSS VSS VDD VDD al sky130_fd_sc_hd__dfstp_1
xalc al VSS VSS VDD VDD alb sky130_fd_sc_hd__inv_1

* --- Johnson counter on PH1's rise; AL loads S7 = (Q0..Q3) 0001.
* D1 = Q0 & (Q2 | !Q3) makes it self-correcting: every illegal state joins the 8-cycle within
* 5 clocks (all 16 states enumerated), the legal sequence unchanged.
xf0 PH1 q3b alb VSS VSS VDD VDD q0 sky130_fd_sc_hd__dfrtp_1
xd1 q2 q3b q0 VSS VSS VDD VDD d1 sky130_fd_sc_hd__o21a_1
xf1 PH1 d1 alb VSS VSS VDD VDD q1 sky130_fd_sc_hd__dfrtp_1
xf2 PH1 q1 alb VSS VSS VDD VDD q2 q2b sky130_fd_sc_hd__dfrbp_1
xf3 PH1 q2 VDD alb VSS VSS VDD VDD q3 q3b sky130_fd_sc_hd__dfbbp_1
* W: state S7, registered on PH0 from the S6 decode (Q1 = 0, Q2 = 1), which is stable then
* since the counter moved at the last PH1; set by AL. It must settle before PH4 rises, half a
* period after PH0.
xdw q1 q2b VSS VSS VDD VDD dw sky130_fd_sc_hd__nor2_1
xfw dw PH0 al alb w VDD VSS div8_wflop
cww w VSS 2f $ estimated wire load

* --- time-out: R from VDD charges C; PH2 high (every ring cycle) discharges it.
* RC = 58 kohm x 0.5 pF = 29 ns (typical); the inverter threshold (~VDD/2) is reached after
* ~0.69 RC, ~20 ns: longer than the longest stall in operation (a slip: the rest of one
* reference period, under 12.5 ns at 80 MHz), short enough to free the ring before the pump
* winds VC down (DR-12). res_high_po and the MIM cap both run high at ss: stall to free ring
* 21.3 ns tt (run div, tt), 28.0 ns ss (scratch run of the div scenario, ss).
xrt VDD tn VSS sky130_fd_pr__res_high_po w=0.35 l=62
xct tn VSS sky130_fd_pr__cap_mim_m3_1 w=16 l=16
* discharge switch: 0.5 pF in well under half a cycle at ss
xmt tn PH2 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=3.16 ps=3.16
* hold it discharged while AL forces the window: the aligned ring stalls between REF edges and
* PH2's one cycle a period does not empty the capacitor, so the time-out fired during ALIGN
xma tn al VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=3.16 ps=3.16
xti1 tn VSS VSS VDD VDD tnb sky130_fd_sc_hd__inv_1
xti2 tnb VSS VSS VDD VDD tos sky130_fd_sc_hd__inv_1
* TO latch (NOR): set by the time-out, cleared while INJ and ALIGN are both low
xclr INJ ALIGN VSS VSS VDD VDD clr sky130_fd_sc_hd__nor2_1
xto1 clr nto VSS VSS VDD VDD to sky130_fd_sc_hd__nor2_1
xto2 tos to VSS VSS VDD VDD nto sky130_fd_sc_hd__nor2_1

* --- enables: U = W & EN, EN = INJ & !TO (the counted window; W and EN enter the window and
* PG gates as series devices, so W's clock-to-Q is not followed by a gate), V = !TO & AL &
* (INJ | ALIGN) (the forced window). The (INJ | ALIGN) term keeps a flop state left at power-up (AL high with
* INJ and ALIGN low) from stalling a ring that has no REF to follow.
xen INJ nto VSS VSS VDD VDD en sky130_fd_sc_hd__and2_1
xv to alb clr VSS VSS VDD VDD v sky130_fd_sc_hd__nor3_1

* --- FB-side hold: H = window & !PH7d (NOR of WB and PH7d). PH7 rises one stage before FB (its
* tap lands 36 ps before FB at ff, 24 ps after at ss: scratch ring-timing runs); PH7d adds two
* inverters and a load so that SEL falls >= 100 ps after FB at ff (the fast gates) when REF leads
* by up to a.
xd7a PH7 VSS VSS VDD VDD p7a sky130_fd_sc_hd__inv_1
xd7b p7a VSS VSS VDD VDD p7d sky130_fd_sc_hd__inv_1
cd7a p7a VSS 8f $ sets the hold delay with the inverters
cd7b p7d VSS 2f $ estimated wire load
xh wb p7d VSS VSS VDD VDD h sky130_fd_sc_hd__nor2_1

* --- window: WB = !(V | H | U & PH4), drawn, light (it drives two inverters and the hold
* NOR), then WO = !WB and SELB = !WO, a taper into SELB's ~25 fF (the delay line's select
* inverter and one multiplexer leg, the SEL gate, the wire). SELB may fall anywhere in the
* both-low window, so the window opens on PH4's rise (half a period after m rose: d_mux + tap +
* three gates after FB fell, 4 d_s - tap - three gates before the natural edge). It closes on
* PH4's fall (a tap after the injected edge leaves the multiplexer: the REF-side close) or, if
* later, on H's fall (the FB-side close; H holds WB low by itself, so W's fall after the injected
* edge cannot end the hold). WB: fall through PH4 (next to the output), W and EN, W=8; rise
* through the V - H - PH4 PMOS stack, W=10/10/8; WO and SELB each about 2-3x the last.
xb1 wb PH4 bn1 VSS sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=17.16 ps=17.16
xb2 bn1 w bn0 VSS sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=17.16 ps=17.16
xb3 bn0 en VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=17.16 ps=17.16
xb4 wb h VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=3.16 ps=3.16
xb5 wb v VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=3.16 ps=3.16
xb6 bp1 v VDD VDD sky130_fd_pr__pfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
xb7 bp2 h bp1 VDD sky130_fd_pr__pfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
xb8 wb PH4 bp2 VDD sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=17.16 ps=17.16
xb9 wb w bp2 VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=3.16 ps=3.16
xb10 wb en bp2 VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=3.16 ps=3.16
xo1 wo wb VDD VDD sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=13.16 ps=13.16
xo2 wo wb VSS VSS sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=7.16 ps=7.16
xo3 SELB wo VDD VDD sky130_fd_pr__pfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58
xo4 SELB wo VSS VSS sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=13.16 ps=13.16

* --- SEL. PG = !(PH4 & (W & EN | V)), drawn: PG falls in a window cycle (U, V static by then)
* one gate after PH4 rises. SEL = !PG & (!REFO | SEL) | SEL & H, drawn, SELN = !SEL, HB = !H:
* SEL rises when PG falls if REFO is low, holds itself while PG is low, and falls when PG rises
* (one gate after PH4 falls after the injected edge: the REF-side close, two gates sooner than
* through SELB, which at ss, 800 MHz left SEL 41 ps from FB's fall, run div, ss) unless H still
* holds it (the FB side). So a = 4 d_s - tap - two gates. PH5 (a stage later) left a = 3 d_s -
* tap - two gates at 148-155 ps at ss, 640 MHz and under 100 ps at ss, 800 MHz (run div, ss).
* REF already high as PG falls keeps SEL low: the slip decision is made by REFO itself in the
* gate that drives SEL, with no runt. Rise through the REFO - PG PMOS pair (PG next to the
* output), W=12 each, into SEL's ~27 fF; fall through PG - HB, W=4; the hold branches W=2-4.
xg1 pg PH4 gn1 VSS sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=17.16 ps=17.16
xg2 gn1 w gn2 VSS sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=17.16 ps=17.16
xg3 gn2 en VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=17.16 ps=17.16
xg4 gn1 v VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=5.16 ps=5.16
xg5 pg PH4 VDD VDD sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=7.16 ps=7.16
xg6 gp1 v VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=3.16 ps=3.16
xg7 pg w gp1 VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=3.16 ps=3.16
xg8 pg en gp1 VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=3.16 ps=3.16
xs1 sp1 REFO VDD VDD sky130_fd_pr__pfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58
xs2 sp1 seln VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=5.16 ps=5.16
xs3 SEL pg sp1 VDD sky130_fd_pr__pfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58
xs4 sp2 hb VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=5.16 ps=5.16
xs5 SEL seln sp2 VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=5.16 ps=5.16
xs6 SEL pg sn1 VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=9.16 ps=9.16
xs7 SEL REFO sn3 VSS sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=7.16 ps=7.16
xs8 sn3 seln sn1 VSS sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=7.16 ps=7.16
xs9 sn1 seln VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=9.16 ps=9.16
xs10 sn1 hb VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=9.16 ps=9.16
xhb h VSS VSS VDD VDD hb sky130_fd_sc_hd__inv_1
xsn SEL VSS VSS VDD VDD seln sky130_fd_sc_hd__inv_1

* --- WIN for the PFD: the window, cut a fixed delay after FB's natural edge.
* A late REF keeps the window open for the ring's restart, and WIN used to stay high with it, so
* the PFD pumped DN for the whole wait. PH7 stays high through such a stall, and p7d through one
* more inverter (KB low) ends WIN about b after the natural edge. KB must also be high again
* before the next window opens, which bounds the chain at ss, 640 MHz.
xk3 p7d VSS VSS VDD VDD kb sky130_fd_sc_hd__inv_1
* WIN = WO & (KB | AL), drawn: its rise must lead FB's at the PFD into WIN's ~25 fF (the PFD's
* window pins and wire). Rise through the OAI's nfets and the inverter's pfet, W=4 and 8; its
* fall, which sets b, through the lighter other side.
xwi1 wbn wo wn1 VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=9.16 ps=9.16
xwi2 wn1 kb VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=9.16 ps=9.16
xwi3 wn1 al VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=3.16 ps=3.16
xwi4 wbn wo VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=5.16 ps=5.16
xwi5 wp1 kb VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=9.16 ps=9.16
xwi6 wbn al wp1 VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=9.16 ps=9.16
xwi7 WIN wbn VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=17.16 ps=17.16
xwi8 WIN wbn VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=5.16 ps=5.16
cwwn wbn VSS 1f $ estimated wire load

* --- SLIP toggles when the window is open with REF high and SEL low (not during ALIGN)
xsc wo REFO seln alb VSS VSS VDD VDD slipclk sky130_fd_sc_hd__and4_1
xsf slipclk slipn VSS VSS VDD VDD SLIP slipn sky130_fd_sc_hd__dfxbp_1

xckd q3 VSS VSS VDD VDD CKD sky130_fd_sc_hd__buf_2
cwp4 PH4 VSS 3f $ estimated wire load
cwwb wb VSS 2f $ estimated wire load
cwpg pg VSS 2f $ estimated wire load
cwsb SELB VSS 3f $ estimated wire load
cwsl SEL VSS 3f $ estimated wire load
.ends div8

* W's flop: static master-slave on CK's rise, set by SET (SETB its complement). Q must settle
* well inside half a ring period, into W's 30 fF of series gates, at ss; the kit's set flops
* as laid out take longer than that.
.subckt div8_wflop D CK SET SETB Q VDD VSS
* local clocks
xc1 ckb CK VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=3.16 ps=3.16
xc2 ckb CK VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=2.16 ps=2.16
xc3 ckd ckb VDD VDD sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=4.16 ps=4.16
xc4 ckd ckb VSS VSS sky130_fd_pr__nfet_01v8 w=0.75 l=0.15 ad=0.2175 as=0.2175 pd=2.66 ps=2.66
* master, open while CK is low; XB = !(X | SET)
xm1 x ckb D VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=2.16 ps=2.16
xm2 x ckd D VDD sky130_fd_pr__pfet_01v8 w=0.7 l=0.15 ad=0.203 as=0.203 pd=2.56 ps=2.56
xm3 mp SET VDD VDD sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=4.16 ps=4.16
xm4 xb x mp VDD sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=4.16 ps=4.16
xm5 xb x VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=3.16 ps=3.16
xm6 xb SET VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=3.16 ps=3.16
xm7 mfp xb VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=2 ps=2
xm8 x ckb mfp VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=2 ps=2
xm9 x ckd mfn VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=2 ps=2
xm10 mfn xb VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=2 ps=2
* slave, open while CK is high; Q = !(Z & SETB), its pfet W=4 for W's rise, which opens the window
xs1 z ckd xb VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=3.16 ps=3.16
xs2 z ckb xb VDD sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=4.16 ps=4.16
xs3 Q z VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=9.16 ps=9.16
xs4 Q SETB VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=3.16 ps=3.16
xs5 Q z qn VSS sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=7.16 ps=7.16
xs6 qn SETB VSS VSS sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=7.16 ps=7.16
xs7 sfp Q VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=2 ps=2
xs8 z ckd sfp VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=2 ps=2
xs9 z ckb sfn VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=2 ps=2
xs10 sfn Q VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=2 ps=2
cwx x VSS 0.5f $ estimated wire load
cwxb xb VSS 0.5f $ estimated wire load
cwz z VSS 0.5f $ estimated wire load
.ends div8_wflop
