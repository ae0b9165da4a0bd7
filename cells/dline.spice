* dline: injection delay line

* Delay stage. OP follows IP, held by a latch on ON.
.subckt dline_stage IP IN OP ON VBP VBN BAND3 BAND2 BAND1 BAND0 VDD VSS

* Starve the main inverters
* 14 Ib each: 12 Ib missed 800 MHz at ss, 20 Ib cut Kv/f to 0.08-0.2 /V (scratch ring decks, ss)
XHP hp VBP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=28 l=0.5 nf=4 ad=4.06 as=6.09 pd=17.48 ps=26.22
XFP fp VBN VSS VSS sky130_fd_pr__nfet_01v8 w=14 l=0.5 nf=2 ad=2.03 as=4.06 pd=9.16 ps=18.32
XHN hn VBP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=28 l=0.5 nf=4 ad=4.06 as=6.09 pd=17.48 ps=26.22
XFN fn VBN VSS VSS sky130_fd_pr__nfet_01v8 w=14 l=0.5 nf=2 ad=2.03 as=4.06 pd=9.16 ps=18.32

* Starve the latch on its own pair
* A latch sharing the main pair stalled the ring mid-rail, so it has its own pair at a
* quarter of the main current and an input edge always wins.
XHPL hpl VBP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=7 l=0.5 nf=1 ad=2.03 as=2.03 pd=15.16 ps=15.16
XFPL fpl VBN VSS VSS sky130_fd_pr__nfet_01v8 w=3.5 l=0.5 nf=1 ad=1.02 as=1.02 pd=8.16 ps=8.16
XHNL hnl VBP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=7 l=0.5 nf=1 ad=2.03 as=2.03 pd=15.16 ps=15.16
XFNL fnl VBN VSS VSS sky130_fd_pr__nfet_01v8 w=3.5 l=0.5 nf=1 ad=1.02 as=1.02 pd=8.16 ps=8.16

* Switch the outputs
* Short channels for speed: at L 0.3 band 0 reached 700 MHz against 1080 MHz at tt.
XP1 OP IN hp VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 nf=2 ad=0.58 as=1.16 pd=2.58 ps=5.16
XN1 OP IN fp VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=5.16 ps=5.16
XP2 ON IP hn VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 nf=2 ad=0.58 as=1.16 pd=2.58 ps=5.16
XN2 ON IP fn VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=5.16 ps=5.16

* Latch the outputs
XPL1 OP ON hpl VDD sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 nf=1 ad=0.24 as=0.24 pd=2.84 ps=2.84
XNL1 OP ON fpl VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=2 ps=2
XPL2 ON OP hnl VDD sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 nf=1 ad=0.24 as=0.24 pd=2.84 ps=2.84
XNL2 ON OP fnl VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=2 ps=2

* Switch the binary band capacitors to VSS
* Switch Ron x C about 10 ps. Sides set so band 15 reaches below 640 MHz at 0.5 V at ff.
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

* Tap: a small inverter on a ring node, then a driver
.subckt dline_tap A Y YI VDD VSS
XP1 YI A VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=3.16 ps=3.16
XN1 YI A VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.15 as=0.15 pd=2.16 ps=2.16
XP2 Y YI VDD VDD sky130_fd_pr__pfet_01v8 w=3 l=0.15 nf=1 ad=0.87 as=0.87 pd=7.16 ps=7.16
XN2 Y YI VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 nf=1 ad=0.44 as=0.44 pd=4.16 ps=4.16
CW Y VSS 3f  $ estimated wire load
.ends dline_tap

* Multiplexer leg: a clocked inverter, data at the rails, select at the output
.subckt dline_leg D Y S SN VDD VSS
XPD yp D VDD VDD sky130_fd_pr__pfet_01v8 w=6 l=0.15 nf=1 ad=1.74 as=1.74 pd=13.16 ps=13.16
XPS Y SN yp VDD sky130_fd_pr__pfet_01v8 w=6 l=0.15 nf=1 ad=1.74 as=1.74 pd=13.16 ps=13.16
XNS Y S yn VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=9.16 ps=9.16
XND yn D VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=9.16 ps=9.16
.ends dline_leg

* Delay line
.subckt dline REF VC BAND3 BAND2 BAND1 BAND0 SEL SELB VBR OUTP OUTN PH7 PH6 PH5 PH4 PH3 PH2 PH1 PH0 REFO FBO VDD VSS

* Copy 3/4 of the bias diode's 20 uA from VBR
* At the full 20 uA the slowest band ran at 697 MHz at 0.65 V at ff, above the 640 MHz that
* the hold levels must reach, so the V-to-I carries more of the current.
XMF vb0 VBR VSS VSS sky130_fd_pr__nfet_01v8 w=3 l=1 nf=1 ad=0.87 as=0.87 pd=7.16 ps=7.16

* Add the V-to-I current from VC
* XMV is lvt so the V-to-I still conducts at VC 0.5 V, and XDP is lvt to keep XMV saturated
* at VC 1.2 V. With XMP and XDP2 they are the only lvt devices outside the stages.
XMV vb0 VC vs VSS sky130_fd_pr__nfet_01v8_lvt w=20 l=1 nf=2 ad=2.9 as=5.8 pd=10.58 ps=21.16
XRV vs VSS VSS sky130_fd_pr__res_high_po w=0.35 l=11  $ slope, sets band 0 at ss to 834 MHz at 1.2 V
XDP vb0 vb0 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=5.16 ps=5.16

* Mirror 4 Ib into each rail diode
* The head rail carries about 1.7 pF of gates, so it gets 4 Ib to keep its pole fast.
XMP vbn vb0 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=0.5 nf=1 ad=2.32 as=2.32 pd=17.16 ps=17.16
XDN vbn vbn VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=9.16 ps=9.16
XMN vbp vbn VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=9.16 ps=9.16
XDP2 vbp vbp VDD VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=0.5 nf=1 ad=2.32 as=2.32 pd=17.16 ps=17.16
CBP vbp VDD 50f  $ estimated wire load
CBN vbn VSS 50f  $ estimated wire load

* Split REF
XSP1 sn REF VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=5.16 ps=5.16
XSN1 sn REF VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=3.16 ps=3.16
XSP2 s1 REF VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=3.16 ps=3.16
XSN2 s1 REF VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.15 as=0.15 pd=2.16 ps=2.16
XSP3 sp s1 VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=5.16 ps=5.16
XSN3 sp s1 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=3.16 ps=3.16

* Equalise the split outputs
XSP4 sp sn VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=2 ps=2
XSN4 sp sn VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=2 ps=2
XSP5 sn sp VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=2 ps=2
XSN5 sn sp VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=2 ps=2

* Copy D4 onto the REF leg
XR sp sn rp rn vbp vbn BAND3 BAND2 BAND1 BAND0 VDD VSS dline_stage

* Invert the selects
* Each drives two 6 um select gates and a keeper gate.
XIP1 seln SEL VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=5.16 ps=5.16
XIN1 seln SEL VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=3.16 ps=3.16
XIP2 selbn SELB VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=5.16 ps=5.16
XIN2 selbn SELB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=3.16 ps=3.16

* Select the REF leg (rp, rn) or the FB leg (d4n, d4p)
XLRM rn m SEL seln VDD VSS dline_leg
XLFM d4p m SELB selbn VDD VSS dline_leg
XLRN rp mn SEL seln VDD VSS dline_leg
XLFN d4n mn SELB selbn VDD VSS dline_leg

* Hold the stall with both selects low
* With both legs off the ring must stall with m low and mn high, as the counter expects.
* Long and narrow so it never slows a leg that takes over.
XKN1 m seln kn VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 nf=1 ad=0.12 as=0.12 pd=2 ps=2
XKN2 kn selbn VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 nf=1 ad=0.12 as=0.12 pd=2 ps=2
XKP1 mn SEL kp VDD sky130_fd_pr__pfet_01v8 w=0.42 l=1 nf=1 ad=0.12 as=0.12 pd=2 ps=2
XKP2 kp SELB VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=1 nf=1 ad=0.12 as=0.12 pd=2 ps=2
CWM m VSS 3f  $ estimated wire load
CWMN mn VSS 3f  $ estimated wire load

* Close the ring
XD1 m mn d1p d1n vbp vbn BAND3 BAND2 BAND1 BAND0 VDD VSS dline_stage
XD2 d1p d1n d2p d2n vbp vbn BAND3 BAND2 BAND1 BAND0 VDD VSS dline_stage
XD3 d2p d2n d3p d3n vbp vbn BAND3 BAND2 BAND1 BAND0 VDD VSS dline_stage
XD4 d3p d3n d4p d4n vbp vbn BAND3 BAND2 BAND1 BAND0 VDD VSS dline_stage

* Tap the phases
XT0 m PH0 t0 VDD VSS dline_tap
XT1 d1p PH1 t1 VDD VSS dline_tap
XT2 d2p PH2 t2 VDD VSS dline_tap
XT3 d3p PH3 t3 VDD VSS dline_tap
XT4 mn PH4 t4 VDD VSS dline_tap
XT5 d1n PH5 t5 VDD VSS dline_tap
XT6 d2n PH6 t6 VDD VSS dline_tap
XT7 d3n PH7 t7 VDD VSS dline_tap

* Tap the leg inputs, with dummies on the other side
XTR rp REFO tr VDD VSS dline_tap
XTF d4n FBO tf VDD VSS dline_tap
XTRD rn rdum trd VDD VSS dline_tap
XTFD d4p fdum tfd VDD VSS dline_tap

* Load FBO like REFO
* REFO also drives the select gate and the slip and4 of div8, so FBO carries copies of
* those inputs. Their drains and other inputs follow SEL as the real ones do, so the copy
* holds in free run and in lock.
XFDP fdp FBO VDD VDD sky130_fd_pr__pfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58
XFDP2 fdp seln VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=5.16 ps=5.16
XFDN SEL FBO fdn VSS sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=7.16 ps=7.16
XFDN2 fdn seln fdn2 VSS sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=7.16 ps=7.16
XFDN3 fdn2 seln VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=9.16 ps=9.16
XFDA SEL FBO seln VDD VSS VSS VDD VDD fdand sky130_fd_sc_hd__and4_1

* Drive the outputs from the D2 taps' inner nodes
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
