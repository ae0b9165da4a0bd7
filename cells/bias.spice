* bias: bias generator of gavotte-mdll
.subckt bias EN HLEV1 HLEV0 IREF VBR VBBUF VHOLD VDD VSS

* Invert EN
XMEP ENB EN VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=3.16 ps=3.16
XMEN ENB EN VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=2.16 ps=2.16

* Rising loop: weak-inversion beta multiplier, I = n VT ln 8 / RP, about 3.7 uA
* Both NMOS run far below their specific current, so the loop follows VT / RP, not 1/(mu RP^2).
XMPP1 NGP PGP VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=2 nf=1 ad=2.32 as=2.32 pd=17.16 ps=17.16
XMPP2 PGP PGP VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=2 nf=1 ad=2.32 as=2.32 pd=17.16 ps=17.16
XMNP1 NGP NGP VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=0.5 nf=1 m=4 ad=2.9 as=2.9 pd=21.16 ps=21.16
XMNP2 PGP NGP NSP VSS sky130_fd_pr__nfet_01v8 w=10 l=0.5 nf=1 m=32 ad=2.9 as=2.9 pd=21.16 ps=21.16
* res_generic_nd for every resistor of the block: res_high_po spreads twice as far over the
* corners, and VBR 15 % high at ff puts band 15 over 640 MHz at the low level.
XRP NSP VSS VSS sky130_fd_pr__res_generic_nd w=0.5 l=80

* Falling loop: VGS over R, I = VGS(MNC1) / RC, about 3.5 uA
XMPC1 Y PGC VDD VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=2 nf=1 ad=2.32 as=2.32 pd=17.16 ps=17.16
* lvt: a pfet_01v8 diode takes about 1.3 V at ss, -40 C, which left MNC2 no drain voltage.
XMPC2 PGC PGC VDD VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=2 nf=1 ad=2.32 as=2.32 pd=17.16 ps=17.16
* W/L 80 keeps MNC1 in weak inversion, X near 0.5 V falling about 1 mV/K.
XMNC1 Y X VSS VSS sky130_fd_pr__nfet_01v8 w=20 l=1 nf=1 m=4 ad=5.8 as=5.8 pd=41.16 ps=41.16
XMNC2 PGC Y X VSS sky130_fd_pr__nfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=9.16 ps=9.16
XRC X VSS VSS sky130_fd_pr__res_generic_nd w=0.5 l=620
* About 1.8 pF makes Y the dominant pole. Without it X and Y oscillate at a few MHz.
XCY VSS Y VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=10 nf=1 m=2 ad=2.9 as=2.9 pd=21.16 ps=21.16

* Start the rising loop
* While NGP is low the weak pull-up MSP1 lifts SXP and MSP3 pulls PGP down. Once the loop runs,
* MSP2 (two MNP1 units) sinks several times MSP1's current and holds SXP near VSS.
XMSP1 SXP ENB VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=20 nf=1 ad=0.1218 as=0.1218 pd=2 ps=2
XMSP2 SXP NGP VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=0.5 nf=1 m=2 ad=2.9 as=2.9 pd=21.16 ps=21.16
XMSP3 PGP SXP VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 nf=1 ad=0.1218 as=0.1218 pd=2 ps=2

* Start the falling loop
* MSC2 senses Y (above 1 V once running), because X sits too low to turn an NMOS on at 105 C.
XMSC1 SXC ENB VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=20 nf=1 ad=0.1218 as=0.1218 pd=2 ps=2
XMSC2 SXC Y VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=1 nf=1 ad=0.29 as=0.29 pd=3.16 ps=3.16
XMSC3 PGC SXC VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 nf=1 ad=0.1218 as=0.1218 pd=2 ps=2

* Estimated wire load on the loop gates
CWNGP NGP VSS 5f
CWPGP PGP VSS 5f
CWPGC PGC VSS 5f

* Clamp with EN low
XMD1 NGP ENB VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=2.16 ps=2.16
XMD2 PGP EN VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=3.16 ps=3.16
XMD3 SXP ENB VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=2.16 ps=2.16
XMD4 VBR ENB VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=2.16 ps=2.16
XMD5 VBBUF ENB VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=2.16 ps=2.16
XMD6 Y ENB VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=2.16 ps=2.16
XMD7 PGC EN VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=3.16 ps=3.16
XMD8 SXC ENB VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=2.16 ps=2.16
XMD9 NI ENB VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=2.16 ps=2.16

* Sum the two loops at each output
* Each output has one copy on PGP and one on PGC, L = 2 as in the loops. The width ratio sets
* the sum's temperature coefficient: 0.55 falling-loop units to one rising-loop unit is flat.
* IREF: 5 uA into MNI0, and MNI (4 x MNI0) sinks 20 uA from the pump's diode
XMPIP NI PGP VDD VDD sky130_fd_pr__pfet_01v8 w=6.77 l=2 nf=1 ad=1.963 as=1.963 pd=14.7 ps=14.7
XMPIC NI PGC VDD VDD sky130_fd_pr__pfet_01v8_lvt w=3.72 l=2 nf=1 ad=1.079 as=1.079 pd=8.6 ps=8.6
XMNI0 NI NI VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=9.16 ps=9.16
XMNI IREF NI VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=2 nf=1 m=4 ad=1.16 as=1.16 pd=9.16 ps=9.16
* VBR: 20 uA into the diode nfet_01v8 W=4 L=1 that the ring's mirror expects
XMPRP VBR PGP VDD VDD sky130_fd_pr__pfet_01v8 w=28.9 l=2 nf=1 ad=8.381 as=8.381 pd=58.96 ps=58.96
XMPRC VBR PGC VDD VDD sky130_fd_pr__pfet_01v8_lvt w=15.85 l=2 nf=1 ad=4.596 as=4.596 pd=32.86 ps=32.86
XMNR VBR VBR VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=9.16 ps=9.16
* VBBUF: the same for the output buffer's and the pump buffer's mirrors
XMPBP VBBUF PGP VDD VDD sky130_fd_pr__pfet_01v8 w=28.9 l=2 nf=1 ad=8.381 as=8.381 pd=58.96 ps=58.96
XMPBC VBBUF PGC VDD VDD sky130_fd_pr__pfet_01v8_lvt w=15.85 l=2 nf=1 ad=4.596 as=4.596 pd=32.86 ps=32.86
XMNB VBBUF VBBUF VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=9.16 ps=9.16
* Estimated wire load: VBR and VBBUF run to the ring and the pump (about 200 um of met2 each)
CWBR VBR VSS 20f
CWBB VBBUF VSS 20f

* Feed the hold-level ladder
* 5 uA into a res_generic_nd string to VSS, taps 0.61 / 0.86 / 1.06 V. The copy takes 1.75
* falling-loop units to one, so its current falls as the string's resistance rises with
* temperature and the taps hold. The low tap sits low in its window because band 15 at ff
* must run under 640 MHz there at 1.89 V and 105 C as well.
XMPLP T3 PGP VDD VDD sky130_fd_pr__pfet_01v8 w=4.04 l=2 nf=1 ad=1.172 as=1.172 pd=9.24 ps=9.24
XMPLC T3 PGC VDD VDD sky130_fd_pr__pfet_01v8_lvt w=7.07 l=2 nf=1 ad=2.05 as=2.05 pd=15.3 ps=15.3
XRL3 T3 T2 VSS sky130_fd_pr__res_generic_nd w=0.5 l=165.3
XRL2 T2 T1 VSS sky130_fd_pr__res_generic_nd w=0.5 l=202.8
XRL1 T1 VSS VSS sky130_fd_pr__res_generic_nd w=0.5 l=500.5

* Decode the tap: SA = NOR(HLEV1, HLEV0) (00), SC = NOR(HLEV1B, HLEV0) (10), SB = HLEV0 (01, 11).
XMI1P H1B HLEV1 VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=3.16 ps=3.16
XMI1N H1B HLEV1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=2.16 ps=2.16
XMI0P H0B HLEV0 VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=3.16 ps=3.16
XMI0N H0B HLEV0 VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=2.16 ps=2.16
* SA: NOR2, series PMOS twice as wide.
XMA1P NA1 HLEV1 VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=5.16 ps=5.16
XMA2P SA HLEV0 NA1 VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=5.16 ps=5.16
XMA1N SA HLEV1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=2.16 ps=2.16
XMA2N SA HLEV0 VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=2.16 ps=2.16
XMAIP SAB SA VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=3.16 ps=3.16
XMAIN SAB SA VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=2.16 ps=2.16
* SC: NOR2 of HLEV1B and HLEV0.
XMC1P NC1 H1B VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=5.16 ps=5.16
XMC2P SC HLEV0 NC1 VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=5.16 ps=5.16
XMC1N SC H1B VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=2.16 ps=2.16
XMC2N SC HLEV0 VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=2.16 ps=2.16
XMCIP SCB SC VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=3.16 ps=3.16
XMCIN SCB SC VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=2.16 ps=2.16

* Pass the tap to VHOLD. W = 1 both: the pump's buffer input draws no DC current,
* so only leakage of the two open gates matters (pA-nA against a 100 kohm tap).
XTAN VHOLD SA T1 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=3.16 ps=3.16
XTAP VHOLD SAB T1 VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=3.16 ps=3.16
XTBN VHOLD HLEV0 T2 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=3.16 ps=3.16
XTBP VHOLD H0B T2 VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=3.16 ps=3.16
XTCN VHOLD SC T3 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=3.16 ps=3.16
XTCP VHOLD SCB T3 VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=3.16 ps=3.16
* Estimated wire load: VHOLD runs to the pump's buffer (about 100 um of met2).
CWVH VHOLD VSS 10f

.ends bias
