* dline: injection delay line of gavotte-mdll (delay stages, multiplexer, taps, bias).
* Ports (the interface contract): REF (80-100 MHz, single-ended), VC (0.5-1.2 V, higher is
* faster), BAND[3:0] (capacitor band, 0 fastest), SEL (REF leg), SELB (FB leg), VBR (gate of
* the bias block's nfet_01v8 W=4 L=1 diode at 20 uA); OUTP/OUTN to outbuf; PH[7:0] phases;
* REFO/FBO taps of the multiplexer's two leg inputs; VDD, VSS.
*
* REF -> splitter (sp = REF, sn = !REF) -> XR, a copy of D4 with the same starving, band and
* load -> REF leg (rp, rn). Ring: multiplexer (m, mn) -> D1 -> D2 -> D3 -> D4 -> swapped ->
* FB leg (d4n, d4p). A stage's OP follows its IP (OP is driven by the inverter on IN), so
* the swap is the ring's one inversion; T/2 = d_mux + 4 d_stage.
* Multiplexer: m = OAI22(!SEL, rn, !SELB, d4p) follows the selected leg's P input and is low
* with both selects low (ring stalled); mn = AOI22(SEL, rp, SELB, d4n) is its complement.
* It is the ring's one unstarved element (133 ps of the 571 ps half period at ss, band 0,
* VC 1.2 V at 1/2-2/3 of its present widths), so it is drawn wide: widening it raised band 0 at
* ss by 2-3 % over the VC range (scratch ring decks).
* Starving: Ib = Ifix (VBR mirror, 20 uA) + Ivc (degenerated V-to-I, 2-35 uA over VC), each
* main head and foot carries 14 Ib. Kv/f falls from 0.5 V to 1.2 V (the ring is only lightly
* starved at its top speed); the ring bench prints it per band and corner (DR-4).
* Taps: each ring node carries one small inverter (equal load), whose driver makes the
* rail-to-rail PH[k]; PH0 = m, PH1-3 = D1-D3 P outputs, PH4 = mn, PH5-7 = D1-D3 N outputs,
* so PH[k] rises about k*T/8 after m (PH3 -> PH4 spans d_stage + d_mux). REFO and FBO are the
* same tap on rp and d4n (the leg inputs that raise m); rn and d4p carry dummy taps.
* Devices: lvt only in the stages and in the stages' own current reference (XMV, XDP, XMP,
* XDP2; see doc/notes/dline-vtoi-headroom.md); every other device nfet_01v8 / pfet_01v8.

* ---------------------------------------------------------------------------
* One delay stage. OP is pulled by the inverter on IN and held by the latch
* inverter on ON; head (VBP) and foot (VBN) devices starve both.
.subckt dline_stage IP IN OP ON VBP VBN BAND3 BAND2 BAND1 BAND0 VDD VSS
* Head (lvt PMOS, VBP) and foot (nfet_01v8, VBN) of the main inverters: 3.5x the rail
* diodes' W at the same L=0.5, i.e. 14 Ib each. Scratch ring decks, ss, band 0: at 12 Ib
* the ring missed 800 MHz at 1.2 V; at 20 Ib Kv/f fell to 0.08-0.2 /V; 14 Ib gives 876 MHz
* at 1.2 V and 0.20 /V over 0.65-1.05 V, and the slowest band at ff stays under 640 MHz
* at 0.65 V (a weaker ring is closer to its starved speed at ff than at ss).
XHP hp VBP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=28 l=0.5 nf=4 ad=4.06 as=6.09 pd=17.48 ps=26.22
XFP fp VBN VSS VSS sky130_fd_pr__nfet_01v8 w=14 l=0.5 nf=2 ad=2.03 as=4.06 pd=9.16 ps=18.32
XHN hn VBP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=28 l=0.5 nf=4 ad=4.06 as=6.09 pd=17.48 ps=26.22
XFN fn VBN VSS VSS sky130_fd_pr__nfet_01v8 w=14 l=0.5 nf=2 ad=2.03 as=4.06 pd=9.16 ps=18.32
* Head and foot of the latch: their own, a quarter of the main ones, so an input edge
* always overpowers the latch (sharing one pair left a stage stuck mid-rail:
* doc/notes/dline-shared-latch-starving.md).
XHPL hpl VBP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=7 l=0.5 nf=1 ad=2.03 as=2.03 pd=15.16 ps=15.16
XFPL fpl VBN VSS VSS sky130_fd_pr__nfet_01v8 w=3.5 l=0.5 nf=1 ad=1.02 as=1.02 pd=8.16 ps=8.16
XHNL hnl VBP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=7 l=0.5 nf=1 ad=2.03 as=2.03 pd=15.16 ps=15.16
XFNL fnl VBN VSS VSS sky130_fd_pr__nfet_01v8 w=3.5 l=0.5 nf=1 ad=1.02 as=1.02 pd=8.16 ps=8.16
* Switching inverters, lvt: P at its minimum length 0.35, N at 0.15 (at 0.3, twice the
* minimum, band 0 reached 700 MHz against the 1080 MHz asked at tt: speed does not allow it).
XP1 OP IN hp VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 nf=2 ad=0.58 as=1.16 pd=2.58 ps=5.16
XN1 OP IN fp VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=5.16 ps=5.16
XP2 ON IP hn VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 nf=2 ad=0.58 as=1.16 pd=2.58 ps=5.16
XN2 ON IP fn VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=5.16 ps=5.16
* Cross-coupled latch: holds OP/ON complementary and aligns their crossings.
XPL1 OP ON hpl VDD sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 nf=1 ad=0.24 as=0.24 pd=2.84 ps=2.84
XNL1 OP ON fpl VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=2 ps=2
XPL2 ON OP hnl VDD sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 nf=1 ad=0.24 as=0.24 pd=2.84 ps=2.84
XNL2 ON OP fnl VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=2 ps=2
* Band: binary MIM capacitors (about 2, 4, 8, 16 fF) switched to VSS by nfet_01v8 scaled
* with the capacitor (Ron x C ~ 10 ps, well under a stage delay); off, a capacitor floats on
* its switch's junction. Sized so that ff still reaches below 640 MHz at 0.5 V in band 15
* while the band-0/1 step at ss stays inside the band's hold range (ring bench, ss and ff).
XC0P OP c0p sky130_fd_pr__cap_mim_m3_1 w=1.0 l=1.0
XC1P OP c1p sky130_fd_pr__cap_mim_m3_1 w=1.43 l=1.43
XC2P OP c2p sky130_fd_pr__cap_mim_m3_1 w=2.02 l=2.02
XC3P OP c3p sky130_fd_pr__cap_mim_m3_1 w=2.85 l=2.85
XS0P c0p BAND0 VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.15 as=0.15 pd=2.16 ps=2.16
XS1P c1p BAND1 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=3.16 ps=3.16
XS2P c2p BAND2 VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=5.16 ps=5.16
XS3P c3p BAND3 VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=9.16 ps=9.16
XC0N ON c0n sky130_fd_pr__cap_mim_m3_1 w=1.0 l=1.0
XC1N ON c1n sky130_fd_pr__cap_mim_m3_1 w=1.43 l=1.43
XC2N ON c2n sky130_fd_pr__cap_mim_m3_1 w=2.02 l=2.02
XC3N ON c3n sky130_fd_pr__cap_mim_m3_1 w=2.85 l=2.85
XS0N c0n BAND0 VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.15 as=0.15 pd=2.16 ps=2.16
XS1N c1n BAND1 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=3.16 ps=3.16
XS2N c2n BAND2 VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=5.16 ps=5.16
XS3N c3n BAND3 VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=9.16 ps=9.16
CWP OP VSS 3f  $ estimated wire load
CWN ON VSS 3f  $ estimated wire load
.ends dline_stage

* ---------------------------------------------------------------------------
* Tap: a small inverter on a ring node (light, equal load on every node) and a
* driver; Y follows A, rail to rail. YI is the inner node, for an extra driver.
.subckt dline_tap A Y YI VDD VSS
XP1 YI A VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=3.16 ps=3.16
XN1 YI A VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.15 as=0.15 pd=2.16 ps=2.16
XP2 Y YI VDD VDD sky130_fd_pr__pfet_01v8 w=3 l=0.15 nf=1 ad=0.87 as=0.87 pd=7.16 ps=7.16
XN2 Y YI VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 nf=1 ad=0.44 as=0.44 pd=4.16 ps=4.16
CW Y VSS 3f  $ estimated wire load
.ends dline_tap

* ---------------------------------------------------------------------------
.subckt dline REF VC BAND3 BAND2 BAND1 BAND0 SEL SELB VBR OUTP OUTN PH7 PH6 PH5 PH4 PH3 PH2 PH1 PH0 REFO FBO VDD VSS

* --- bias: Ib = Ifix + Ivc into the lvt PMOS diode vb0; mirrored x4 into the rail
* diodes VBN (feet) and VBP (heads), so each rail is driven by 4 Ib (rail pole
* gm/C well above the loop bandwidth: the head rail carries ~1.7 pF of gates).
* Ifix: nfet_01v8 W=4 L=1 on VBR, a copy of the bias block's 20 uA diode.
XMF vb0 VBR VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=9.16 ps=9.16
* Ivc = (VC - Vgs)/R, 0.5-15 uA over VC 0.5-1.2 V: lvt so that Vgs (~0.45 V at 1 uA)
* leaves the V-to-I linear down to 0.5 V (a nfet_01v8 stays off below ~0.65 V);
* res_high_po 0.35 x 20 (~21 kohm) sets the slope. The lvt PMOS diode vb0 keeps
* the drain high enough (VDD - 0.75 V) for XMV to stay saturated at VC = 1.2 V.
XMV vb0 VC vs VSS sky130_fd_pr__nfet_01v8_lvt w=20 l=1 nf=2 ad=2.9 as=5.8 pd=10.58 ps=21.16
XRV vs VSS VSS sky130_fd_pr__res_high_po w=0.35 l=12
XDP vb0 vb0 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=5.16 ps=5.16
XMP vbn vb0 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=0.5 nf=1 ad=2.32 as=2.32 pd=17.16 ps=17.16
XDN vbn vbn VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=9.16 ps=9.16
XMN vbp vbn VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=9.16 ps=9.16
XDP2 vbp vbp VDD VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=0.5 nf=1 ad=2.32 as=2.32 pd=17.16 ps=17.16
CBP vbp VDD 50f  $ estimated wire load (bias rail along the line)
CBN vbn VSS 50f  $ estimated wire load (bias rail along the line)

* --- REF splitter: sn = not REF, sp = REF, equalised by a weak cross-coupled pair.
XSP1 sn REF VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=5.16 ps=5.16
XSN1 sn REF VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=3.16 ps=3.16
XSP2 s1 REF VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=3.16 ps=3.16
XSN2 s1 REF VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.15 as=0.15 pd=2.16 ps=2.16
XSP3 sp s1 VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=5.16 ps=5.16
XSN3 sp s1 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=3.16 ps=3.16
XSP4 sp sn VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=2 ps=2
XSN4 sp sn VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=2 ps=2
XSP5 sn sp VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=2 ps=2
XSN5 sn sp VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=2 ps=2

* --- replica of D4: same stage, band and load (mux leg + tap) as D4.
XR sp sn rp rn vbp vbn BAND3 BAND2 BAND1 BAND0 VDD VSS dline_stage

* --- select inverters (OAI side needs SEL and SELB inverted).
XIP1 seln SEL VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=3.16 ps=3.16
XIN1 seln SEL VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.15 as=0.15 pd=2.16 ps=2.16
XIP2 selbn SELB VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=3.16 ps=3.16
XIN2 selbn SELB VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.15 as=0.15 pd=2.16 ps=2.16

* --- multiplexer, two identical legs. REF leg (rp, rn), FB leg (fp, fn) = (d4n, d4p).
* m  = OAI22(seln, rn, selbn, fn): follows the selected leg's P input; 0 when both off.
* mn = AOI22(SEL, rp, SELB, fp):    its complement; 1 when both off.
* Data devices sit next to the output, selects next to the rails.
XOP1 oa seln VDD VDD sky130_fd_pr__pfet_01v8 w=6 l=0.15 nf=1 ad=1.74 as=1.74 pd=13.16 ps=13.16
XOP2 m rn oa VDD sky130_fd_pr__pfet_01v8 w=6 l=0.15 nf=1 ad=1.74 as=1.74 pd=13.16 ps=13.16
XOP3 ob selbn VDD VDD sky130_fd_pr__pfet_01v8 w=6 l=0.15 nf=1 ad=1.74 as=1.74 pd=13.16 ps=13.16
XOP4 m d4p ob VDD sky130_fd_pr__pfet_01v8 w=6 l=0.15 nf=1 ad=1.74 as=1.74 pd=13.16 ps=13.16
* OAI pull-down drawn as two half-width copies with the legs' order swapped, so
* neither leg sits nearer the output (identical legs).
XON1 m rn oc VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=5.16 ps=5.16
XON2 m seln oc VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=5.16 ps=5.16
XON3 oc d4p VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=5.16 ps=5.16
XON4 oc selbn VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=5.16 ps=5.16
XON5 m d4p od VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=5.16 ps=5.16
XON6 m selbn od VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=5.16 ps=5.16
XON7 od rn VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=5.16 ps=5.16
XON8 od seln VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=5.16 ps=5.16
* AOI pull-up likewise as two half-width copies with the legs' order swapped.
XAP1 mn rp ad VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=9.16 ps=9.16
XAP2 mn SEL ad VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=9.16 ps=9.16
XAP3 ad d4n VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=9.16 ps=9.16
XAP4 ad SELB VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=9.16 ps=9.16
XAP5 mn d4n ag VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=9.16 ps=9.16
XAP6 mn SELB ag VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=9.16 ps=9.16
XAP7 ag rp VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=9.16 ps=9.16
XAP8 ag SEL VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=9.16 ps=9.16
XAN1 mn rp ae VSS sky130_fd_pr__nfet_01v8 w=3 l=0.15 nf=1 ad=0.87 as=0.87 pd=7.16 ps=7.16
XAN2 ae SEL VSS VSS sky130_fd_pr__nfet_01v8 w=3 l=0.15 nf=1 ad=0.87 as=0.87 pd=7.16 ps=7.16
XAN3 mn d4n af VSS sky130_fd_pr__nfet_01v8 w=3 l=0.15 nf=1 ad=0.87 as=0.87 pd=7.16 ps=7.16
XAN4 af SELB VSS VSS sky130_fd_pr__nfet_01v8 w=3 l=0.15 nf=1 ad=0.87 as=0.87 pd=7.16 ps=7.16
CWM m VSS 3f  $ estimated wire load
CWMN mn VSS 3f  $ estimated wire load

* --- ring stages
XD1 m mn d1p d1n vbp vbn BAND3 BAND2 BAND1 BAND0 VDD VSS dline_stage
XD2 d1p d1n d2p d2n vbp vbn BAND3 BAND2 BAND1 BAND0 VDD VSS dline_stage
XD3 d2p d2n d3p d3n vbp vbn BAND3 BAND2 BAND1 BAND0 VDD VSS dline_stage
XD4 d3p d3n d4p d4n vbp vbn BAND3 BAND2 BAND1 BAND0 VDD VSS dline_stage

* --- taps: phases (PH[k] rises k*T/8 after m), REFO/FBO at the two mux legs' P inputs.
XT0 m PH0 t0 VDD VSS dline_tap
XT1 d1p PH1 t1 VDD VSS dline_tap
XT2 d2p PH2 t2 VDD VSS dline_tap
XT3 d3p PH3 t3 VDD VSS dline_tap
XT4 mn PH4 t4 VDD VSS dline_tap
XT5 d1n PH5 t5 VDD VSS dline_tap
XT6 d2n PH6 t6 VDD VSS dline_tap
XT7 d3n PH7 t7 VDD VSS dline_tap
XTR rp REFO tr VDD VSS dline_tap
XTF d4n FBO tf VDD VSS dline_tap
XTRD rn rdum trd VDD VSS dline_tap
XTFD d4p fdum tfd VDD VSS dline_tap

* --- OUTP/OUTN: a small inverter on each D2 tap's inner node (t6 = d2p, t2 = d2n),
* then a driver: OUTP follows d2p, OUTN follows d2n.
XOI1P o1 t6 VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=3.16 ps=3.16
XOI1N o1 t6 VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.15 as=0.15 pd=2.16 ps=2.16
XOD1P OUTP o1 VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=9.16 ps=9.16
XOD1N OUTP o1 VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=5.16 ps=5.16
XOI2P o2 t2 VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=3.16 ps=3.16
XOI2N o2 t2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.15 as=0.15 pd=2.16 ps=2.16
XOD2P OUTN o2 VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=9.16 ps=9.16
XOD2N OUTN o2 VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=5.16 ps=5.16
CWO1 OUTP VSS 3f  $ estimated wire load
CWO2 OUTN VSS 3f  $ estimated wire load
.ends dline
