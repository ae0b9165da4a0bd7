* pfd: tri-state phase-frequency detector of gavotte-mdll, with the EARLY arbiter and the WIDE
* lock-window flag.
* Ports: REFO FBO WIN (inputs), UP UPB DN DNB EARLY WIDE (outputs), VDD VSS.
*
* Detector: two kit reset flops with D tied high. Both clocks pass the same gate: REFO AND WIN
* clocks the REF flop and FBO AND WIN the FB flop (the same cell and pin, so both see the same gate
* delay and load). The REF gate once had its second input tied high (a dummy, matched to the FB
* gate); it takes WIN now because a slip needs it (DR-3; behavioural loop note "Loop: a slipped
* window pumps the wrong way when the REF flop sees REFO alone"): when REF is already high as the
* window opens, the ring stalls to the next REF edge and the REF edge it belongs to came before
* the window. Clocked by REFO alone the REF flop never saw that edge, and FB's natural edge gave a
* DN pulse lasting the whole stall for a ring that was slow. With REFO AND WIN, WIN's rise clocks
* the REF flop: UP from the window's opening to FB's natural edge, about a, REF early.
* The reset is the AND of both outputs through a delay chain (the flops need a reset pulse long
* enough for the pump's switches to turn fully on: no dead zone), ORed with a window term. WIN's
* fall reaches the reset only through a two-stage stretcher (WSD), later than a comparison at the
* lock timing takes to end by its own reset, so in lock the window never cuts a comparison short
* (third review, R3-1). A REF that comes late, near WIN's fall, is ended by the window term
* together with FB's pulse, so the two pulses' difference still follows the lateness (the pfd
* bench's case S; at tt the last window's stretched fall came 104 ps before its own reset, scratch
* run w4tt). The window term holds the reset from the stretched fall for one clkdlybuf4s50 only and
* then releases it, so the flops wait out of reset through the rest of the period and WIN gates
* only their clocks. A comparison that lost an edge (a late REF, arriving after the input gates'
* window term fell, shortly after WIN) ends at the stretched fall, so its pulse is bounded by b
* and the stretch, however late the edge. After a comparison's reset a flop (DONE) holds the reset
* until the stretched window falls, so the REF edge that restarts a stalled ring in the same
* window is blanked: each period one REF edge is paired with the FB edge it belongs to (DR-3).
* Polarity: REFO rising before FBO (within WIN) gives UP (ring slow, VC up); FBO first gives DN.
*
* Outputs: each flop output is buffered to a strong node, then split as in Figure 2.5 of "Design
* of a Charge Pump for a Phase Locked Loop FM Synthesizer in 0.5 um CMOS": one branch through an
* inverter (UPB, DNB), the other through an always-on transmission gate sized to the inverter's
* delay (UP, DN), so each complementary pair crosses together at the pump's inputs. What
* changed from Figure 2.5: the pairs no longer drive the pump's switch gates. Crossing together
* still left both switches of a side off through each edge, and the UP and DN sides lost
* different charge (third review, R3-2). The pump now drives every switch gate through its own
* make-before-break driver (cells/cp.spice, cp_gate), and the pairs only time those drivers.
*
* EARLY: REFO and FBO pass their own pair of window gates, on WIN itself rather than the delayed
* WIND, and set a pair of hold flops that a short pulse clears after the stretched window falls.
* A symmetric NAND (SR) arbiter decides which was first. Its grant passes a Seitz metastability
* filter (an output rises only once the two arbiter nodes are a threshold apart) and is captured
* by a flop clocked once both held edges are in and the filter has resolved. Nothing but the
* clear pulse ends the capture clock, so a near tie has until the stretched window's fall to
* resolve, and neither WIN's fall, FBO's own fall nor the detector's DONE cuts it short. The
* hold flops keep the first edge of each input, so a restarting REF edge in a slipped window
* cannot overwrite the grant. The flop holds it for the period. EARLY = 1 when REF led.
*
* WIDE: two sampling flops, each clocked by one detector output and reading the other's output
* through a short delay, report which pulse began more than the lock window (about 50 ps) before
* its partner; a pulse at WIN's rise clears them. Their OR clocks a toggle flop, so WIDE toggles
* once on each wide comparison and never on a narrow one; there is no clear signal (DR-5).
* A comparison that loses its FB or REF edge (the pulse then ends at the stretched fall) does
* not toggle WIDE: the logic's REF watchdog covers a lost REF.
*
* Kit cells (sky130_fd_sc_hd) are pulled in by name; body pins VNB = VSS, VPB = VDD.

.subckt pfd REFO FBO WIN UP UPB DN DNB EARLY WIDE VDD VSS

* ---------------- input gating -------------------------------------------------------------
* Both inputs gated by the same window (WIND): the same cell and pins for each, so REF and FB see
* the same gate delay and the same load. Each gate holds its own output while its input is high,
* so an edge that passed the window makes a whole clock pulse (a plain AND's pulse, cut by WIN's
* fall 100 ps after the edge, is too short to clock the flop at ff). The hold takes effect only
* once the gate's output has risen, so the window's term stays on past WIN's fall by a copy of
* WIN whose fall is delayed (WGD): REFG = REFO & (WIND | WGD | REFG), an o31a_1 fed back. WIND
* opens the gate (WGD rises an or2 later), WGD keeps it open for the gate's own delay after WIN
* falls, so a REF edge
* that comes while WIN is high is compared up to WIN's fall at every corner (run pfd, case S). The
* flops leave reset a period before the window opens, so WIND can follow WIN closely, which it
* must: at ss, -40 C the counter opens WIN only 103 ps before FBO, and a WIND two gates behind WIN
* rose after FBO there (note "PFD: window gate and reset release at the slow corners").
* Always-on transmission gate, N 1.5 / P 3.0: 15-27 ps of lag into the two gates' window pins (scratch
* runs), so a slipped window's UP stays under a (WIN straight on the gates: slip_net_ps 300.0 at
* ff, run p/pfd_ff), while REF leading by 40 ps still comes after WIND at ss, -40 C.
* The gate also sets the least b the detector needs: FB must pass the gate before its window term
* falls.
XMGWN WIN VDD WIND VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 nf=1 ad=0.435 as=0.435 pd=4.16 ps=4.16
XMGWP WIN VSS WIND VDD sky130_fd_pr__pfet_01v8 w=3.0 l=0.15 nf=1 ad=0.87 as=0.87 pd=7.16 ps=7.16
XGF WIND FBG WGD FBO VSS VSS VDD VDD FBG sky130_fd_sc_hd__o31a_1
XGR WIND REFG WGD REFO VSS VSS VDD VDD REFG sky130_fd_sc_hd__o31a_1
* WGD = WIN OR (WIN through a clkdlybuf4s15): it rises one or2 after WIN, before the edges of a
* comparison in lock reach the gates, and falls a clkdlybuf4s15 and an or2 after WIN. Its pin
* is in parallel with WIND's in each gate and speeds it; WIN's delayed copy alone rose near FB
* at ss and sped the later edge's gate only (a charge slope 26 % lower with REF early, scratch
* run). Cells of its own, so the stretcher's WD1 keeps its load (pfd_late_dn_close at ss).
XGD WIN VSS VSS VDD VDD WGL sky130_fd_sc_hd__clkdlybuf4s15_1
XGO WIN WGL VSS VSS VDD VDD WGD sky130_fd_sc_hd__or2_1
* Dummy clock pins where EARLY's hold flops sat, held in reset, keep the gated clocks' load
XGRD REFG VSS VSS VSS VSS VDD VDD REFGQ sky130_fd_sc_hd__dfrtp_1
XGFD FBG VSS VSS VSS VSS VDD VDD FBGQ sky130_fd_sc_hd__dfrtp_1
* estimated wire load: 15 um of met1 from each gate to its four readers, 10 um for WIND
CW1 REFG VSS 2f
CW2 FBG VSS 2f
CW0 WIND VSS 1.5f

* ---------------- detector flops and reset ------------------------------------------------
* dfrtp_2: each output drives the reset AND, a buf_4, a buffer to the WIDE samplers and its wire;
* the _1 flop's edge on that load took 250 ps (10-90 %) at ss (run pfd, ss).
XFU REFG VDD RSTB VSS VSS VDD VDD UQ sky130_fd_sc_hd__dfrtp_2
XFD FBG VDD RSTB VSS VSS VDD VDD DQ sky130_fd_sc_hd__dfrtp_2
CW3 UQ VSS 2f
CW4 DQ VSS 2f
* Both high: AND, then the reset delay. One clkdlybuf4s15 in the AND-to-NOR path keeps the
* reset path at >= 120 ps at ff (run pfd, reset_ps); a NOR joins the window term (WRB).
XRA UQ DQ VSS VSS VDD VDD BOTH sky130_fd_sc_hd__and2_1
XRD1 BOTH VSS VSS VDD VDD RD2 sky130_fd_sc_hd__clkdlybuf4s15_1
* DONE: set by the comparison's own reset (RD2 rising), cleared only while the stretched window
* (WSD) is low. Its complement closes the window term, so after one comparison the detector
* stays in reset to the window's close and a REF edge that restarts a stalled ring in the same
* window is blanked (DR-3).
XDN RD2 VDD WSD VSS VSS VDD VDD DONE DONEB sky130_fd_sc_hd__dfrbp_1
* Stretch WIN's fall before it reaches the reset: two stages, each the OR of WIN and the
* previous stage through a delay (a clkdlybuf4s15, then a buf_1). Each stage adds its delay to
* the fall only, and its delayed input is back high while WIN still is, so the stretch holds for
* any window longer than one stage. A plain delay line is no stretcher here: the window is
* shorter than its delay at ss and the reset dropped in between (scratch run, ss). The stretch
* sits between two bounds set by the same cells: it must outlast a comparison's own reset
* delay (pfd_own_reset) and end a late REF's DN within 2 ns of WIN's fall (pfd_late_dn_close).
XWD1 WIN VSS VSS VDD VDD WD1 sky130_fd_sc_hd__clkdlybuf4s15_1
XWO1 WIN WD1 VSS VSS VDD VDD WS1 sky130_fd_sc_hd__or2_1
XWD2 WS1 VSS VSS VDD VDD WD2 sky130_fd_sc_hd__buf_1
XWO2 WIN WD2 VSS VSS VDD VDD WSD sky130_fd_sc_hd__or2_1
* Window term: DONE, or the stretched window low while its clkdlybuf4s50 copy (WSDD, from the
* hold pair's clear) is still high. Release the flops at the end of that pulse, a period ahead of
* the next window, so no edge in the window meets a flop still recovering from its reset. The
* fall keeps its path through the o21ai alone (an o21ai_2: its series pfets set a late REF's
* DN end).
XWDB WSDD VSS VSS VDD VDD WSDDB sky130_fd_sc_hd__inv_1
XWR WSD WSDDB DONEB VSS VSS VDD VDD WRB sky130_fd_sc_hd__o21ai_2
* nor2_2: its two-PMOS rise drives the reset net of both flops (a nor2_1 released them 178 ps
* after WIN, run pfd, tt, first cut)
XRN RD2 WRB VSS VSS VDD VDD RSTB sky130_fd_sc_hd__nor2_2
* WINB (WIN inverted) serves only the WIDE samplers' clear pulse
XWI WIN VSS VSS VDD VDD WINB sky130_fd_sc_hd__inv_1
* estimated wire load: the reset net runs to both flops and both WIDE samplers' neighbours
CW5 RSTB VSS 3f
CW6 DONEB VSS 1f
CW7 WSD VSS 1.5f

* ---------------- complementary aligned outputs (Figure 2.5) -------------------------------
* buf_4 makes a strong node (UX, DX) that drives both branches and, through the gate, one of the
* pump's gate drivers. The branches were sized for the switch gates they drove before (about
* 10 fF each) and now see about 4 fF.
XBU UQ VSS VSS VDD VDD UX sky130_fd_sc_hd__buf_4
XBD DQ VSS VSS VDD VDD DX sky130_fd_sc_hd__buf_4
* Inverter branch: N 2.0 / P 4.5 at L = 0.15. N 1.0 / P 2.0 crossed 16-22 ps after the gate
* branch into the pump's switches, N 1.5 / P 3.0 13 ps late on UPB's rise (run pfd, tt), and
* N 1.5 / P 4.5 13 ps late on UPB's fall (run pfd, ss).
XMUIN UPB UX VSS VSS sky130_fd_pr__nfet_01v8 w=2.0 l=0.15 nf=1 ad=0.58 as=0.58 pd=5.16 ps=5.16
XMUIP UPB UX VDD VDD sky130_fd_pr__pfet_01v8 w=4.5 l=0.15 nf=1 ad=1.305 as=1.305 pd=10.16 ps=10.16
* Transmission gate branch, always on: sized so its RC into the same load equals the inverter's
* delay (UP and UPB cross together, run pfd, skew_ps).
XMUTN UX VDD UP VSS sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 nf=1 ad=0.29 as=0.29 pd=3.16 ps=3.16
XMUTP UX VSS UP VDD sky130_fd_pr__pfet_01v8 w=2.0 l=0.15 nf=1 ad=0.58 as=0.58 pd=5.16 ps=5.16
XMDIN DNB DX VSS VSS sky130_fd_pr__nfet_01v8 w=2.0 l=0.15 nf=1 ad=0.58 as=0.58 pd=5.16 ps=5.16
XMDIP DNB DX VDD VDD sky130_fd_pr__pfet_01v8 w=4.5 l=0.15 nf=1 ad=1.305 as=1.305 pd=10.16 ps=10.16
XMDTN DX VDD DN VSS sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 nf=1 ad=0.29 as=0.29 pd=3.16 ps=3.16
XMDTP DX VSS DN VDD sky130_fd_pr__pfet_01v8 w=2.0 l=0.15 nf=1 ad=0.58 as=0.58 pd=5.16 ps=5.16

* ---------------- EARLY: hold flops, arbiter, filter, capture -----------------------------
* EARLY's own window gates take WIN unbuffered. Through the buffered WIND of an earlier cut the
* counter's window at ss, -40 C (WIN up about 100 ps before FBO) reached the gates after FBO's
* edge, so the gated pair carried half of a 2 ps offset or none, and the arbiter stayed metastable
* past DONE (note "PFD: EARLY not captured at ss, -40 C"). One and2 input more on REFO and FBO
* alike keeps the taps matched.
XGRE REFO WIN VSS VSS VDD VDD REFE sky130_fd_sc_hd__and2_1
XGFE FBO WIN VSS VSS VDD VDD FBE sky130_fd_sc_hd__and2_1
CW10 REFE VSS 1f
CW11 FBE VSS 1f

* Clear the hold pair with a pulse after the stretched window's fall (one clkdlybuf4s50 wide),
* not with WSD's level: released by WSD's rise the flops lost the race to an edge gated by WIN
* itself, and a REF already high at the window's opening must set HR (slip, EARLY = 1).
* A clkdlybuf4s15 pulse (about 150 ps below half-supply at ss, -40 C) did not clear the flops.
* After power-up the pair is cleared first at the end of the first window.
XHI WSD VSS VSS VDD VDD WSDB sky130_fd_sc_hd__inv_1
XHD WSD VSS VSS VDD VDD WSDD sky130_fd_sc_hd__clkdlybuf4s50_1
XHN WSDB WSDD VSS VSS VDD VDD HCLRB sky130_fd_sc_hd__nand2_1
XHR REFE VDD HCLRB VSS VSS VDD VDD HR sky130_fd_sc_hd__dfrtp_1
XHF FBE VDD HCLRB VSS VSS VDD VDD HF sky130_fd_sc_hd__dfrtp_1
CW8 HR VSS 1f
CW9 HF VSS 1f

* Symmetric SR latch of two identical NAND2: ARF falls when REF wins, AFF when FB wins; both
* high while both inputs are low.
XN1 HR AFF VSS VSS VDD VDD ARF sky130_fd_sc_hd__nand2_1
XN2 HF ARF VSS VSS VDD VDD AFF sky130_fd_sc_hd__nand2_1

* Seitz filter: GR rises only when AFF - ARF exceeds a PMOS threshold, so a metastable latch
* (ARF = AFF) gives 0, never a mid level. The FB side (GF) is its mirror, kept for symmetric load.
XMGRP GR ARF AFF VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.24 as=0.24 pd=2.84 ps=2.84
XMGRN GR ARF VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=2.0 ps=2.0
XMGFP GF AFF ARF VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.24 as=0.24 pd=2.84 ps=2.84
XMGFN GF AFF VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=2.0 ps=2.0

* Capture clock: both held edges in (CAP0, with a pin-swapped dummy for equal load) and the
* filter resolved (GR or GF high), in one o21ai and an inverter. GR drives D directly.
* Keep DONEB out of the clock: at ss, -40 C the filter of a 2 ps tie resolved 19 ps before DONE
* rose, too late for a clock to pass (run pfdearly0_ssm40).
XCA HR HF VSS VSS VDD VDD CAP0 sky130_fd_sc_hd__and2_1
XCAD HF HR VSS VSS VDD VDD CAPX sky130_fd_sc_hd__and2_1
XCR GR GF CAP0 VSS VSS VDD VDD CAPB sky130_fd_sc_hd__o21ai_1
XCB1 CAPB VSS VSS VDD VDD CAP1 sky130_fd_sc_hd__inv_1
XCF CAP1 GR VSS VSS VDD VDD EARLY sky130_fd_sc_hd__dfxtp_1

* ---------------- WIDE: lock-window samplers and toggle ------------------------------------
* SU reads UQ when DQ rises: 1 if UP began more than the window before DN (REF led widely).
* SD reads DQ when UQ rises. Both read buffered copies (US, DS: sharp edges whatever the
* detector's load), so the flop's own setup sets the threshold. A pulse at WIN's rise (NAND of
* WIN and WIN inverted and delayed) clears them; they hold their result until the next window,
* so the toggle flop has the whole period to see it (note "pfd: WIDE samplers cleared too early,
* a threshold below zero, then a slow edge at ss").
XCLD WINB VSS VSS VDD VDD WINBD sky130_fd_sc_hd__clkdlybuf4s15_1
XCLN WIN WINBD VSS VSS VDD VDD CLRB sky130_fd_sc_hd__nand2_1
XSBU UQ VSS VSS VDD VDD US sky130_fd_sc_hd__buf_1
XSBD DQ VSS VSS VDD VDD DS sky130_fd_sc_hd__buf_1
XSU DS US CLRB VSS VSS VDD VDD WU sky130_fd_sc_hd__dfrtp_1
XSD US DS CLRB VSS VSS VDD VDD WD sky130_fd_sc_hd__dfrtp_1
XWO WU WD VSS VSS VDD VDD WCK sky130_fd_sc_hd__or2_1
XWT WCK WQN VSS VSS VDD VDD WIDE WQN sky130_fd_sc_hd__dfxbp_1

.ends pfd
