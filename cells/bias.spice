* bias: bias generator of gavotte-mdll.
* Ports: EN (high = on), HLEV1 HLEV0 (hold level code), IREF (sinks the pump's reference),
*        VBR (ring bias gate), VBBUF (buffer bias gate), VHOLD (hold level), VDD, VSS.
*
* Constant-gm (beta multiplier) core at 10 uA a branch: MN1 (W/L = 2) against MN2 (K = 4 times
* MN1) over RS, so I = 2 (1 - 1/sqrt(K))^2 / (k'n (W/L)1 RS^2) = 1 / (4 k'n RS^2) and gm of MN1
* = 1/RS, independent of supply. PMOS mirrors MP1/MP2 close the loop. A start-up path (MS1-MS3)
* pulls current into the core while MN1's gate is low and turns itself off once the core runs.
* Outputs, each 20 uA (twice the branch):
*   IREF  - NMOS mirror drain (MNI, 2 x MN1) sinking from the pump's diode-connected PMOS;
*   VBR   - gate of the diode-connected nfet_01v8 W=4 L=1 MNR, fed 20 uA by PMOS mirror MPR;
*   VBBUF - the same, MNB fed by MPB;
*   VHOLD - res_high_po ladder from VDD with a 5 uA copy of the core current into its low
*           tap, taps at 0.65 / 0.85 / 1.05 V at tt chosen by
*           transmission gates: HLEV = 00 -> 0.65 V, 01 -> 0.85 V, 10 -> 1.05 V, 11 -> 0.85 V.
*           The levels move with the corner in the ring's direction (low level 0.61 V at ff,
*           0.69 V at ss) and with the core current over temperature.
* EN low: the core's gates are clamped (NG to VSS, PG to VDD), the start-up path is cut, VBR and
* VBBUF are pulled to VSS and the ladder's top switch opens, so every output is off and no
* current flows.
* Figures (bias bench, schematic): IREF 20.2 / 20.2 / 20.5 uA at tt / ss / ff, VBR = VBBUF
* 0.785 V, VHOLD 0.650 / 0.849 / 1.049 V at tt (low level 0.694 V at ss, 0.611 V at ff),
* supply power 163 uW at tt with IREF included, started = 1 at every process corner with temp
* -40 / 105 C and vdd 1.71 / 1.89 V (IREF from 13.3 uA at ss, -40 C to 31.4 uA at ff, 105 C,
* 1.89 V: the constant-gm current follows mobility and the resistor's temperature coefficient).
.subckt bias EN HLEV1 HLEV0 IREF VBR VBBUF VHOLD VDD VSS

* --- Enable inverter (ENB high = off). Minimum-size logic, static.
XMEP ENB EN VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=3.16 ps=3.16
XMEN ENB EN VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=2.16 ps=2.16

* --- Constant-gm core, 10 uA a branch.
* MN1: reference NMOS, diode. W/L = 4/2: Vov about 0.19 V at 10 uA (k'n about 270 uA/V^2), long L
* for output resistance and matching with the IREF mirror MNI.
XMN1 NG NG VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=9.16 ps=9.16
* MN2: K = 4 copies of MN1 over RS. K = 4 gives (1 - 1/sqrt(K))^2 = 1/4 and a stable crossing.
XMN2 PG NG NS VSS sky130_fd_pr__nfet_01v8 w=4 l=2 nf=1 m=4 ad=1.16 as=1.16 pd=9.16 ps=9.16
* RS: sets the current, I = 1/(4 k'n RS^2) gives about 9.6 kohm; length set by the tt run of the
* bias bench (l = 15 gave 23.5 uA at IREF, l = 16.6 gives 20.2 uA).
* res_high_po w=0.69, about 0.52 kohm per um of length.
XRS NS VSS VSS sky130_fd_pr__res_high_po w=0.69 l=16.6
* MP1/MP2: PMOS mirror, W/L = 8/2: Vov about 0.27 V at 10 uA; L = 2 for output resistance so the
* 20 uA copies (MPR, MPB) hold their ratio with their drains at 0.6-0.7 V.
XMP1 NG PG VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=2 nf=1 ad=2.32 as=2.32 pd=17.16 ps=17.16
XMP2 PG PG VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=2 nf=1 ad=2.32 as=2.32 pd=17.16 ps=17.16
* Estimated wire load on the two core nets (about 50 um of met1 each, to the output mirrors).
CWNG NG VSS 5f
CWPG PG VSS 5f

* --- Start-up. MS1: weak always-on (while EN) PMOS, about 1 uA, L = 20 keeps it weak. MS2 senses
* NG: once the core runs (NG about 0.65 V) it holds SX near VSS and MS3 is off. With NG low, SX
* rises and MS3 pulls PG toward VSS, so MP1 drives MN1 and the core leaves its zero state. MS3's
* source is VSS, not NG: tied to NG it stacked a PMOS and an NMOS diode (MP2 through MS3 into MN1),
* a second stable state at 0.2 uA in the ss, -40 C run of the bias bench (doc/notes/bias-startup.md).
XMS1 SX ENB VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=20 nf=1 ad=0.12 as=0.12 pd=2 ps=2
XMS2 SX NG VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=5.16 ps=5.16
XMS3 PG SX VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=3.16 ps=3.16

* --- Power-down clamps (EN low): NG and SX to VSS, PG to VDD, output gates to VSS.
XMD1 NG ENB VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=2.16 ps=2.16
XMD2 PG EN VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=3.16 ps=3.16
XMD3 SX ENB VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=2.16 ps=2.16
XMD4 VBR ENB VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=2.16 ps=2.16
XMD5 VBBUF ENB VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=2.16 ps=2.16

* --- IREF: 2 x MN1 (same W, L), 20 uA sunk from the pump's diode PMOS (drain near 0.9 V).
XMNI IREF NG VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=2 nf=1 m=2 ad=1.16 as=1.16 pd=9.16 ps=9.16

* --- VBR: MPR = 2 x MP1 gives 20 uA into MNR, the contract's diode nfet_01v8 W=4 L=1 nf=1.
XMPR VBR PG VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=2 nf=1 m=2 ad=2.32 as=2.32 pd=17.16 ps=17.16
XMNR VBR VBR VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=9.16 ps=9.16
* --- VBBUF: the same for the output buffer's and the pump buffer's mirrors.
XMPB VBBUF PG VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=2 nf=1 m=2 ad=2.32 as=2.32 pd=17.16 ps=17.16
XMNB VBBUF VBBUF VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=9.16 ps=9.16
* Estimated wire load: VBR and VBBUF run to the ring and the pump (about 200 um of met2 each).
CWBR VBR VSS 20f
CWBB VBBUF VSS 20f

* --- Hold-level ladder
* A 5 uA copy of the core current enters at the 0.65 V tap, and the string from VDD adds the
* rest. The low tap then takes about two thirds of its level from the core current, so it falls
* about 6 % at ff (res low) and rises about 7 % at ss, as the ring's speed needs. A string from
* VDD alone rose 5 % at ff and kept the slowest band above 640 MHz at the low level there.
* MLT: top switch, off with EN low, because the string's 2.3 uA would break bias_off.
* W = 2 keeps its on-resistance near 1 kohm, 0.15 % of the string.
XMLT LT ENB VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=5.16 ps=5.16
* res_high_po w=0.35, about 1.1 kohm per um; one width for the whole string so the taps are set
* by length ratios, lengths from scratch decks at tt. RL4: VDD -> 1.05 V (440 kohm),
* RL3: 1.05 -> 0.85 V and RL2: 0.85 -> 0.65 V (116 kohm each), RL1: 0.65 V -> VSS (96 kohm).
XRL4 LT T3 VSS sky130_fd_pr__res_high_po w=0.35 l=389
XRL3 T3 T2 VSS sky130_fd_pr__res_high_po w=0.35 l=103
XRL2 T2 T1 VSS sky130_fd_pr__res_high_po w=0.35 l=103
XRL1 T1 VSS VSS sky130_fd_pr__res_high_po w=0.35 l=85
* MPL: half of MP1 for 5 uA; L = 2 as MP1, and its drain sits at 0.6-0.7 V as MP1's does (NG),
* so the copy keeps its ratio. EN low turns it off through PG.
XMPL T1 PG VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=9.16 ps=9.16

* --- Tap decode: SA = NOR(HLEV1, HLEV0) (00), SC = NOR(HLEV1B, HLEV0) (10), SB = HLEV0 (01, 11).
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

* --- Transmission gates tap -> VHOLD. W = 1 both: the pump's buffer input draws no DC current,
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
