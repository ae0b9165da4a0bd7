* cp: buffered current-steering charge pump of gavotte-mdll.
*
* Ports (interface contract): UP UPB DN DNB (PFD, rail to rail, complementary and aligned),
* VCP (output into the loop filter, 0.5-1.2 V), IREF (the bias block sinks 20 uA from the
* diode-connected PMOS here), TRIM4..TRIM0 (two's complement, LSB about 0.24 % of Icp on the UP
* side), ICP2..ICP0 (pump current, 12 to 92 uA in steps of about 1.35x), HOLD and VHOLD
* (HOLD high: VCP driven to VHOLD through the buffer), VDD, VSS.
*
* Topology, after "Design of a Charge Pump for a Phase Locked Loop FM Synthesizer in 0.5 um CMOS"
* (chapters 2-4): a wide-swing cascode PMOS source (node A) and NMOS sink (node B), always on;
* each current is steered by a pair of complementary triode switches either to VCP or to the
* buffer output VBUF, which a unity-gain buffer holds at VCP, so the idle node sits at the voltage
* it will meet when its switch closes and no charge is shared. The reference side:
*   IREF (20 uA) -> XMPI -> PMOS ICP DAC (12-92 uA) -> NMOS reference XMNR/XMNCR
*   -> NMOS sink XMND/XMNCD (DN current) and NMOS copy XMNC/XMNCC -> PMOS reference XMPR/XMPCR
*   -> PMOS source XMPU/XMPCU (UP current).
* ICP scales the reference current only, so every code uses the same two output pairs and their
* matching (DR-10). The trim DAC adds to or takes from the PMOS reference current alone.
*
* Changes from the 5 V original for 1.8 V (1.71 V at ss), and why:
* - Overdrive: Vov 0.25 V in the original (raised in its simulation to keep 0.2 V at ff) does not
*   fit: two stacked devices at 0.25 V plus margins leave no range at 1.71 V. Here the main
*   devices run at Vov 0.15 V (PMOS) and 0.18 V (NMOS), the cascodes at about 0.12 V, and the
*   cascode biases give the main devices 80 mV (PMOS) and 130 mV (NMOS) of Vds above Vdsat at
*   64 uA, 70 mV or more at 96 uA.
* - Headroom: the original swung 1.1-2.7 V of 5 V. Here VCP spans 0.5-1.2 V of 1.71 V: the source
*   needs Vsd(main) + Vdsat(cascode) = 0.25 + 0.15 = 0.40 V, the sink 0.30 + 0.13 = 0.43 V (tt
*   operating point), each within the 0.45 V budget, plus the switch drop (next item).
* - Control range and switches: the original used single NMOS/PMOS triode switches of 45/0.6 um
*   with under 50 mV of drop. At 1.8 V a single device is cut off over part of 0.5-1.2 V (an
*   nfet at 1.2 V has 0.5 V of Vgs against a body-raised Vth near 0.9 V), so every switch is a
*   transmission gate (nfet 4/0.15, pfet 8/0.15) with its own gate driver fed from the
*   complementary pair, and the drop
*   (largest mid-rail, 0.11 V at tt, about 0.35 V at ss -40 C) is carried by headroom, not by
*   the current: the idle and active switches of one side are identical, so node A (or B) sits at
*   the same voltage whichever way its current goes.
* - Buffer input pair: the original buffer had a PMOS pair (its NMOS pair failed below 1.3 V).
*   At 1.71 V neither pair alone spans 0.5-1.2 V (pfet_01v8 |Vth| is about 1.0 V at long L, 0.77
*   V at 0.15 um), so the buffer has both: an NMOS pair (L = 1, Vth about 0.6 V) for the upper
*   range and a PMOS pair (L = 0.15, bulk tied to its source) for the lower, summed in a folded
*   cascode. HOLD selects a second, identical set of pairs on VHOLD by their tail switches, so no
*   series switch sits in the buffer's signal path.
* - Long-channel main devices sized from the kit's Pelgrom constants (DR-10) rather than from the
*   original's 3 um rule: PMOS 120/2 (240 um^2), NMOS 50/3 (150 um^2).
* - Reference: a 20 uA IREF pin current (bias block) in place of the original's reference, and
*   ICP/TRIM DACs on the reference side, which the original did not have.
*
* Hand figures used below (tt, 27 C, from single-device operating points of the kit models):
* k'n = 238 uA/V^2 (nfet L = 2), k'p = 60 uA/V^2 (pfet L = 2); |Vth| 0.54 V nfet L = 3, 1.05 V
* pfet L = 2. Simulated figures name their run: "op tt" is an operating point of this cell alone
* at 1.8 V, 27 C, VCP = 0.85 V, Ir = 64 uA.
.subckt cp UP UPB DN DNB VCP IREF TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 ICP2 ICP1 ICP0 HOLD VHOLD VDD VSS
*
* ================= reference input and ICP DAC =================
* XMPI: the IREF diode. 20 uA; W/L = 2*20/(60*0.18^2) = 20.6 -> 20/1 (5 fingers of 4 um, the
* unit of every mirror below). Vsg 1.16 V (op tt), so the pin sits at 0.64 V at 1.8 V and about
* 0.45 V at ss, 1.71 V, -40 C, leaving the bias block's sink its Vds.
XMPI IREF IREF VDD VDD sky130_fd_pr__pfet_01v8 w=20 l=1 nf=5 ad=1.16 as=1.16 pd=9.16 ps=9.16
* ICP DAC: Ir = 11.7, 15.7, 21.5, 29.3, 39.1, 52.7, 70.3, 91.7 uA for codes 0-7 (pump run tt),
* about 1.35x a step, so the loop gain can follow kappa over its 0.16-1.5 /V spread across
* corners. XMPF (always on) and the steps XMPS1..XMPS7 are built of 4/1.7 fingers of about 2 uA,
* half of XMPI's 4/1 unit. Accuracy here only sets the loop gain (both output currents follow
* Ir), so no cascode. Keep every DAC device at 7 um or wider, because the kit's pfet bin for
* 5-7 um at L 1-2 um has a negative Vsat near L = 1.15 and the sign-off runs skip that check.
* XMPS7 is 11 fingers, not 13, so code 7 stays near 96 uA at ss, where the PMOS cascode's
* headroom at VCP = 1.2 V sets the systematic mismatch (op run ss, 1.2 V: -1.11 % at 99.6 uA).
XMPF NR IREF VDD VDD sky130_fd_pr__pfet_01v8 w=24 l=1.7 nf=6 ad=1.16 as=1.16 pd=9.16 ps=9.16
XMPS1 IS1 IREF VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=1.7 nf=2 ad=1.16 as=1.16 pd=9.16 ps=9.16
XMPS2 IS2 IREF VDD VDD sky130_fd_pr__pfet_01v8 w=12 l=1.7 nf=3 ad=1.16 as=1.16 pd=9.16 ps=9.16
XMPS3 IS3 IREF VDD VDD sky130_fd_pr__pfet_01v8 w=16 l=1.7 nf=4 ad=1.16 as=1.16 pd=9.16 ps=9.16
XMPS4 IS4 IREF VDD VDD sky130_fd_pr__pfet_01v8 w=20 l=1.7 nf=5 ad=1.16 as=1.16 pd=9.16 ps=9.16
XMPS5 IS5 IREF VDD VDD sky130_fd_pr__pfet_01v8 w=28 l=1.7 nf=7 ad=1.16 as=1.16 pd=9.16 ps=9.16
XMPS6 IS6 IREF VDD VDD sky130_fd_pr__pfet_01v8 w=36 l=1.7 nf=9 ad=1.16 as=1.16 pd=9.16 ps=9.16
XMPS7 IS7 IREF VDD VDD sky130_fd_pr__pfet_01v8 w=44 l=1.7 nf=11 ad=1.16 as=1.16 pd=9.16 ps=9.16
* Step switches: static nfet networks that close step k for every code >= k, a thermometer
* decode without gates. 4/0.15 alone, 16/0.15 and 24/0.15 in the stacks of steps 6 and 7: 8/0.15
* left the three-high stack of step 7 with 55 mV of Vsd on XMPS7 at ss, -40 C, VCP = 0.5 V
* (code 7 at 85 uA, op run), as 1/0.15 did to single switches before (cp-icp-switch-ss).
XS1A IS1 ICP0 NR VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=9.16 ps=9.16
XS1B IS1 ICP1 NR VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=9.16 ps=9.16
XS1C IS1 ICP2 NR VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=9.16 ps=9.16
XS2B IS2 ICP1 NR VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=9.16 ps=9.16
XS2C IS2 ICP2 NR VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=9.16 ps=9.16
XS3A IS3 ICP0 M3 VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=9.16 ps=9.16
XS3B M3 ICP1 NR VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=9.16 ps=9.16
XS3C IS3 ICP2 NR VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=9.16 ps=9.16
XS4C IS4 ICP2 NR VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=9.16 ps=9.16
XS5C IS5 ICP2 M5 VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=9.16 ps=9.16
XS5A M5 ICP0 NR VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=9.16 ps=9.16
XS5B M5 ICP1 NR VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=9.16 ps=9.16
XS6C IS6 ICP2 M6 VSS sky130_fd_pr__nfet_01v8 w=16 l=0.15 nf=4 ad=1.16 as=1.16 pd=9.16 ps=9.16
XS6B M6 ICP1 NR VSS sky130_fd_pr__nfet_01v8 w=16 l=0.15 nf=4 ad=1.16 as=1.16 pd=9.16 ps=9.16
XS7C IS7 ICP2 M7C VSS sky130_fd_pr__nfet_01v8 w=24 l=0.15 nf=6 ad=1.16 as=1.16 pd=9.16 ps=9.16
XS7B M7C ICP1 M7B VSS sky130_fd_pr__nfet_01v8 w=24 l=0.15 nf=6 ad=1.16 as=1.16 pd=9.16 ps=9.16
XS7A M7B ICP0 NR VSS sky130_fd_pr__nfet_01v8 w=24 l=0.15 nf=6 ad=1.16 as=1.16 pd=9.16 ps=9.16
*
* ================= NMOS reference, sink and copy (low-voltage cascode) =================
* XMNR, XMND, XMNC: main NMOS, one size so the DN current (XMND) and the copy that sets the UP
* current (XMNC) match. Vov 0.18 V at 64 uA: W/L = 2*64/(238*0.18^2) = 16.6. Matching: sigma
* Vt = 3.36 mV*um / sqrt(W*L) <= 0.27 mV needs W*L >= 150 um^2 (budget 60): L = 3, W = 50.
* gm/Id 11.0 /V (op tt) gives sigma(dI/I) = 0.30 % per device, 0.43 % for the pair.
* Vgs 0.72 V; Vds 0.30 V against Vdsat 0.16 V (op tt; 0.27 V against 0.20 V at 96 uA), set by VCN.
* XMNCR, XMNCD, XMNCC: cascodes, W/L = 24 for Vov about 0.12 V with body effect (Vdsat 0.13 V,
* op tt); short (0.5) since their mismatch is divided by the main device's gm*ro.
* Rout of the sink: gm(cascode)*ro(cascode)*ro(main) = 0.80m / (11.2u * 8.98u) = 8.0 Mohm
* (op tt), above 70 V / 64 uA = 1.1 Mohm. At ss (1.71 V, 105 C) the pump bench's Idn moves
* 0.20 uA from VCP = 0.5 V to 1.2 V: 3.4 Mohm; Iup 0.14 uA: 4.9 Mohm.
XMNCR NR VCN NRS VSS sky130_fd_pr__nfet_01v8 w=12 l=0.5 nf=2 ad=1.74 as=1.74 pd=13.16 ps=13.16
XMNR NRS NR VSS VSS sky130_fd_pr__nfet_01v8 w=50 l=3 nf=5 ad=2.9 as=2.9 pd=21.16 ps=21.16
XMNCD B VCN BS VSS sky130_fd_pr__nfet_01v8 w=12 l=0.5 nf=2 ad=1.74 as=1.74 pd=13.16 ps=13.16
XMND BS NR VSS VSS sky130_fd_pr__nfet_01v8 w=50 l=3 nf=5 ad=2.9 as=2.9 pd=21.16 ps=21.16
XMNCC PR VCN CS VSS sky130_fd_pr__nfet_01v8 w=12 l=0.5 nf=2 ad=1.74 as=1.74 pd=13.16 ps=13.16
XMNC CS NR VSS VSS sky130_fd_pr__nfet_01v8 w=50 l=3 nf=5 ad=2.9 as=2.9 pd=21.16 ps=21.16
*
* ================= PMOS reference and source =================
* XMPR, XMPU: main PMOS, matched pair (the UP current copies XMPR). Vov 0.15 V at 64 uA: W/L =
* 2*64/(60*0.15^2) = 95 by hand; a single-device op run of 132/2 gave Vov 0.14 V, so W = 120:
* Vsg 1.20 V, Vov 0.15 V, Vdsat 0.165 V (op tt). Matching: sigma Vt = 5.86 / sqrt(240) =
* 0.38 mV, gm/Id 10.1 /V: 0.38 % per device, 0.54 % for the pair; with the NMOS pair, 0.69 %
* for the mismatch (budget 1.0 %; the pump bench's 40-sample runs give sigma 0.58 %).
* W*L = 240 um^2 (budget >= 160).
* XMPCR, XMPCU: cascodes, 40/0.5, bulk tied to their source (own n-well) to remove about 0.15 V
* of body effect from the stack; Vsd(main) 0.25 V (op tt). Rout of the source =
* 0.72m / (7.47u * 12.2u) = 7.9 Mohm (op tt).
XMPR PRS PR VDD VDD sky130_fd_pr__pfet_01v8 w=120 l=2 nf=12 ad=2.9 as=2.9 pd=21.16 ps=21.16
XMPCR PR VCPB PRS PRS sky130_fd_pr__pfet_01v8 w=40 l=0.5 nf=4 ad=2.9 as=2.9 pd=21.16 ps=21.16
XMPU AS PR VDD VDD sky130_fd_pr__pfet_01v8 w=120 l=2 nf=12 ad=2.9 as=2.9 pd=21.16 ps=21.16
XMPCU A VCPB AS AS sky130_fd_pr__pfet_01v8 w=40 l=0.5 nf=4 ad=2.9 as=2.9 pd=21.16 ps=21.16
*
* ================= cascode biases =================
* VCN: XMNB diode at 8 uA (XMPB1, two units). VCN = Vds(main) + Vgs(cascode) = 0.30 + 0.81 =
* 1.11 V: XMNB at Vov 0.56 V, W/L = 2*8/(238*0.56^2) = 0.21 -> 1/4 (op tt: 1.11 V). The current
* is fixed, so the margin shrinks as ICP raises the main Vgs: 1/3 (VCN 1.03 V) left code 7 at
* the edge of saturation and 1.3 % of systematic mismatch at ss, 1.2 V (pump bench,
* icp_mm_max_pct); 1/4 keeps 70 mV at code 7 and costs 0.07 V of the sink's headroom.
XMPB1 VCN IREF VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=1 nf=2 ad=1.16 as=1.16 pd=9.16 ps=9.16
XMNB VCN VCN VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 nf=1 ad=0.29 as=0.29 pd=3.16 ps=3.16
* VCPB: XMPB diode carrying Ir/10 from XMNB2 (a 5/3 copy of the NMOS reference, so it follows
* ICP) and a fixed 2 uA from XMNB3. At 64 uA, VDD - VCPB = Vsd(main) + Vsg(cascode) = 0.25 +
* 1.11 = 1.36 V: XMPB at Vov about 0.4 V, W/L = 2*8/(60*0.4^2) = 1.7 by hand; 1/0.8 in
* simulation (1/0.5 left the main PMOS 0.15 V of Vds at 1.71 V: first op run). XMNB2 sees
* 0.21-0.61 V of Vds (op runs, ss and tt), down to its Vdsat at code 7 and -40 C.
* XMNB3 (gate on the buffer's VBN) and XMNB2 at 5/3 rather than 6/3 leave VCPB at code 7 where
* it was, while XMPB keeps more Vsg at the low codes. Without XMNB3 the main PMOS had 0.088 V
* of Vsd at ICP 0 and the mismatch there was -0.96 % (op run ss, -40 C, VCP = 1.2 V); with it
* 0.145 V and -0.20 %.
XMNB2 VCPB NR VSS VSS sky130_fd_pr__nfet_01v8 w=5 l=3 nf=1 ad=1.45 as=1.45 pd=11.16 ps=11.16
XMNB3 VCPB VBN VSS VSS sky130_fd_pr__nfet_01v8 w=1.6 l=1 nf=1 ad=0.46 as=0.46 pd=3.76 ps=3.76
XMPB VCPB VCPB VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.8 nf=1 ad=0.29 as=0.29 pd=3.16 ps=3.16
*
* ================= trim DAC (UP side, reference only) =================
* Iup = Ir * (1 + e*(8*T3 + 4*T2 + 2*T1 + T0)) / (1 + 16*e*T4), e about 0.24 %: two's
* complement, weight -16 on TRIM4. T3..T0 sink extra current from the PMOS reference (more UP
* current): NMOS mirrors of the NMOS reference, 0.42 * 2^k / 11.5, long so that the smallest
* reaches the ratio at minimum width. At L = 10.5 the LSB was 0.256 % at tt, 0.242 % at ss and
* 0.275 % at ff (pump runs of a first cut), above the 0.24 % the ratio gives. TRIM4 feeds the
* PMOS reference node from a PMOS copy of it (3.7/2), which takes about 1/1.039 of the UP
* current (4.2/2 gave -4.2 % at tt).
* e sets the LSB against the widest pulse overlap (648 ps at ss): at most 1.5 ps of offset
* needs e <= 0.23 % there. Run pump gave e = 0.236 % tt, 0.222 % ss, 0.253 % ff, so 1.11, 1.44
* and 0.93 ps with the overlaps of runs deadzone. The earlier e of 0.61 % gave 3.9 ps at ss. Code 0 turns every trim
* device off, so the trim adds no mismatch at zero. Switches: static, nfet 1/0.15 (PR at 0.6 V).
XMT0 T0 NR VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=11.5 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XST0 PR TRIM0 T0 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=3.16 ps=3.16
XMT1 T1 NR VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=11.5 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26
XST1 PR TRIM1 T1 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=3.16 ps=3.16
XMT2 T2 NR VSS VSS sky130_fd_pr__nfet_01v8 w=1.68 l=11.5 nf=1 ad=0.49 as=0.49 pd=3.94 ps=3.94
XST2 PR TRIM2 T2 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=3.16 ps=3.16
XMT3 T3 NR VSS VSS sky130_fd_pr__nfet_01v8 w=3.36 l=11.5 nf=1 ad=0.97 as=0.97 pd=7.3 ps=7.3
XST3 PR TRIM3 T3 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=3.16 ps=3.16
XMT4 T4 PR VDD VDD sky130_fd_pr__pfet_01v8 w=3.7 l=2 nf=1 ad=1.07 as=1.07 pd=7.98 ps=7.98
XST4 T4 TRIM4 PR VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=3.16 ps=3.16
*
* ================= steering switches =================
* Transmission gates, nfet 4/0.15 and pfet 8/0.15 (pfet twice as wide for its lower k'). All four
* gates are identical, so A (B) sits at the same voltage whether it feeds VCP or VBUF and the
* gate charges of the two switches of a side cancel as one opens and the other closes. Drop at
* 64 uA: 0.11 V mid-rail at tt (op tt: 1.7 kohm), largest at 0.85 V; at 0.5 V and 1.2 V one device
* is strongly on. The drop eats headroom only: A at most 1.29 V with VCP at 1.2 V (ss, 1.71 V,
* -40 C), under the 1.37 V where XMPCU leaves saturation. Larger gates would inject more charge
* into VCP at each edge (pumptran bench: 0.15 mV per period with UP and DN both pulsing, tt).
XSUN1 A NU1 VCP VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=9.16 ps=9.16
XSUP1 A PU1 VCP VDD sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=1 ad=2.32 as=2.32 pd=17.16 ps=17.16
XSUN2 A NU2 VBUF VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=9.16 ps=9.16
XSUP2 A PU2 VBUF VDD sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=1 ad=2.32 as=2.32 pd=17.16 ps=17.16
XSDN1 B ND1 VCP VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=9.16 ps=9.16
XSDP1 B PD1 VCP VDD sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=1 ad=2.32 as=2.32 pd=17.16 ps=17.16
XSDN2 B ND2 VBUF VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=9.16 ps=9.16
XSDP2 B PD2 VBUF VDD sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=1 ad=2.32 as=2.32 pd=17.16 ps=17.16
*
* Switch gate drivers. Each switch has its own driver (cp_gate), so no switch gate is UP, UPB,
* DN or DNB itself. A switch is on while its driver input is low: UPB and DNB for the VCP
* switches, UP and DN for the VBUF switches.
* The PFD's pairs used to drive the gates directly. Both switches of a side were then off
* through part of every edge, A and B left the current sources' flat region, and the UP and DN
* sides lost different charge, because A conducts mostly through the pfets and B through the
* nfets (offset -19.8 ps tt, +38.4 ps ss, -42.3 ps ff, runs deadzone before this change).
* The drivers now turn a switch on early and off late, so the switch that closes conducts
* before the other opens. Each nfet gate and pfet gate of a switch then moves with the same
* timing, so the two sides see the same edges whichever device carries their current.
XGU1 UPB NU1 PU1 VDD VSS cp_gate
XGU2 UP NU2 PU2 VDD VSS cp_gate
XGD1 DNB ND1 PD1 VDD VSS cp_gate
XGD2 DN ND2 PD2 VDD VSS cp_gate
*
* ================= unity-gain buffer (VBUF follows VCP, or VHOLD when HOLD) =================
* Bias from IREF (VBBUF is not on this block's ports): XMPB2 copies 20 uA into the NMOS diode
* XMNBD (16/1, Vov about 0.1 V by hand) that biases the NMOS tail.
XMPB2 VBN IREF VDD VDD sky130_fd_pr__pfet_01v8 w=20 l=1 nf=5 ad=1.16 as=1.16 pd=9.16 ps=9.16
XMNBD VBN VBN VSS VSS sky130_fd_pr__nfet_01v8 w=16 l=1 nf=2 ad=2.32 as=2.32 pd=17.16 ps=17.16
* First stage: folded cascode summing an NMOS and a PMOS pair.
* NMOS tail XMTN, 20 uA (16/1, Vdsat 0.08 V), steered by XSTN (HOLD low) or XSTNH (HOLD high) to
* the pair on VCP (XM1/XM2) or the one on VHOLD (XM1H/XM2H). Pairs 6/1: L = 1 for Vth 0.6 V
* (shorter nfets have a higher Vth in this kit), small so the gate charge kicked into VCP stays
* small (6 um^2); they work down to VCP = Vgs + Vdsat(tail) = 0.72 + 0.08 = 0.8 V at tt.
XMTN TNS VBN VSS VSS sky130_fd_pr__nfet_01v8 w=16 l=1 nf=2 ad=2.32 as=2.32 pd=17.16 ps=17.16
XSTN TNS HOLDB TN VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=5.16 ps=5.16
XSTNH TNS HOLD TNH VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=5.16 ps=5.16
XM1 P1 VBUF TN VSS sky130_fd_pr__nfet_01v8 w=6 l=1 nf=1 ad=1.74 as=1.74 pd=13.16 ps=13.16
XM2 P2 VCP TN VSS sky130_fd_pr__nfet_01v8 w=6 l=1 nf=1 ad=1.74 as=1.74 pd=13.16 ps=13.16
XM1H P1 VBUF TNH VSS sky130_fd_pr__nfet_01v8 w=6 l=1 nf=1 ad=1.74 as=1.74 pd=13.16 ps=13.16
XM2H P2 VHOLD TNH VSS sky130_fd_pr__nfet_01v8 w=6 l=1 nf=1 ad=1.74 as=1.74 pd=13.16 ps=13.16
* PMOS tail XMTP, 28 uA (7 units), steered by XSTP / XSTPH. Pairs 24/0.15, weak inversion, bulk
* tied to the common source (own n-well) so |Vth| is 0.65 V with no body effect (op tt); they
* work up to VCP = VDD - Vsg - Vdsat(tail) = 1.8 - 0.63 - 0.16 = 1.0 V at tt and about 0.8 V at
* ss, 1.71 V, -40 C, where the NMOS pair (0.85 V: 8.6 of 10 uA per side) takes over.
XMTP TPS IREF VDD VDD sky130_fd_pr__pfet_01v8 w=28 l=1 nf=7 ad=1.16 as=1.16 pd=9.16 ps=9.16
XSTP TPS HOLD TP VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=9.16 ps=9.16
XSTPH TPS HOLDB TPH VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=9.16 ps=9.16
XM3 N1 VBUF TP TP sky130_fd_pr__pfet_01v8 w=24 l=0.15 nf=3 ad=2.32 as=2.32 pd=17.16 ps=17.16
XM4 N2 VCP TP TP sky130_fd_pr__pfet_01v8 w=24 l=0.15 nf=3 ad=2.32 as=2.32 pd=17.16 ps=17.16
XM3H N1 VBUF TPH TPH sky130_fd_pr__pfet_01v8 w=24 l=0.15 nf=3 ad=2.32 as=2.32 pd=17.16 ps=17.16
XM4H N2 VHOLD TPH TPH sky130_fd_pr__pfet_01v8 w=24 l=0.15 nf=3 ad=2.32 as=2.32 pd=17.16 ps=17.16
* Folding: XMP5/XMP6 source 28 uA each (7 units, Vdsat 0.16 V); XMP7/XMP8 cascodes on VCPB
* (24/0.5, bulk to source: P1 at 1.49 V leaves XMP5 0.31 V at tt and 0.26 V at ss -40 C; 8/0.5
* with bulk at VDD left 0.15 V there and cut the loop gain). XMN9/XMN10 a low-voltage cascode
* mirror (8/0.5, 31 uA at tt, gate on O1), XMN11/XMN12 its cascodes on VCN (N1 at 0.28 V).
XMP5 P1 IREF VDD VDD sky130_fd_pr__pfet_01v8 w=28 l=1 nf=7 ad=1.16 as=1.16 pd=9.16 ps=9.16
XMP6 P2 IREF VDD VDD sky130_fd_pr__pfet_01v8 w=28 l=1 nf=7 ad=1.16 as=1.16 pd=9.16 ps=9.16
XMP7 O1 VCPB P1 P1 sky130_fd_pr__pfet_01v8 w=24 l=0.5 nf=3 ad=2.32 as=2.32 pd=17.16 ps=17.16
XMP8 O2 VCPB P2 P2 sky130_fd_pr__pfet_01v8 w=24 l=0.5 nf=3 ad=2.32 as=2.32 pd=17.16 ps=17.16
XMN9 N1 O1 VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=0.5 nf=1 ad=2.32 as=2.32 pd=17.16 ps=17.16
XMN10 N2 O1 VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=0.5 nf=1 ad=2.32 as=2.32 pd=17.16 ps=17.16
XMN11 O1 VCN N1 VSS sky130_fd_pr__nfet_01v8 w=8 l=0.5 nf=1 ad=2.32 as=2.32 pd=17.16 ps=17.16
XMN12 O2 VCN N2 VSS sky130_fd_pr__nfet_01v8 w=8 l=0.5 nf=1 ad=2.32 as=2.32 pd=17.16 ps=17.16
* Second stage: XMNO common source (72/0.5 = 9 x XMN9: at balance it carries 9 x 28-31 uA, near
* its load's current) with XMPO, 248 uA (62 units) from IREF. Drive: the buffer must source
* the DN current and sink the UP current whenever they are steered to it (up to 2*Icp = 128 uA
* at code 3 with both idle, net 0 then, or Icp alone); 248 uA gives 2x margin on 2*Icp at code 3
* and the sink side is limited only by XMNO. gm(XMNO) = 3.3 mS puts the output pole near 1 GHz
* with an estimated 0.45 pF on VBUF. Supply of the whole pump: 575 uA at tt (pump bench idd_ua,
* with IREF's 20 uA), 1.0 mW, above the architecture's 0.8 mW target, mostly this stage.
XMNO VBUF O2 VSS VSS sky130_fd_pr__nfet_01v8 w=72 l=0.5 nf=4 ad=5.22 as=5.22 pd=37.16 ps=37.16
XMPO VBUF IREF VDD VDD sky130_fd_pr__pfet_01v8 w=248 l=1 nf=62 ad=1.16 as=1.16 pd=9.16 ps=9.16
* Miller compensation: Cc = 12 x 12 um MIM (about 0.31 pF) and a zero resistor Rz, res_high_po
* 0.35 x 0.8 (about 1.75 kohm with its contact ends: 1.46 at l 0.51, 1.96 at l 1), the zero in
* the left half plane near the loop's crossover. Sized on the drawn pump, whose wiring loads N1/N2
* (52 fF each), P1/P2 (63 fF), O2 (59 fF) and VBUF (138 fF): there the first cut (10 x 10 um,
* l 0.51) peaked 4.1 dB at tt and 5.8 dB at ff (AC, VCP to VBUF at 0.85 V) and rang at 250 MHz
* after a pump step, 3.5 / 2.6 / 6.9 mV off 3 ns later (run F). Sweeps of Cc (11-14 um) and Rz
* (l 0.51-2) on the extraction (runs s11/buf, note cp-layout-buffer-ringing): a larger Rz or Cc
* helps ff and slows ss. 12 um and l 0.8 peak 0.66 dB at ff only, -3 dB at 94-458 MHz over
* 0.5-1.2 V and the three corners, and leave 1.2 / 2.5 / 0.02 mV at tt / ss / ff.
XCC O2 CZ sky130_fd_pr__cap_mim_m3_1 w=12 l=12
* l 0.51 is the shortest body that extracts cleanly at w = 0.35 (note cp-layout-rz-length)
XRZ CZ VBUF VSS sky130_fd_pr__res_high_po w=0.35 l=0.8
*
* ================= HOLD =================
* HOLDB inverter (1/0.15, 2/0.15): drives the tail steering and the output gate.
XIHN HOLDB HOLD VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=3.16 ps=3.16
XIHP HOLDB HOLD VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=5.16 ps=5.16
* XSON/XSOP: output switch, VBUF onto VCP while HOLD is high. VCP then is the buffer output, so
* the steered pump currents, whichever way they go, end in the buffer, which holds VCP at VHOLD
* (2/0.15 and 4/0.15: it carries only the filter's charging current, 248 uA at most).
XSON VBUF HOLD VCP VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=5.16 ps=5.16
XSOP VBUF HOLDB VCP VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=9.16 ps=9.16
*
.ends cp

* Switch gate driver
.subckt cp_gate IN NG PG VDD VSS
* High-threshold input inverter (N 0.42 / P 2.0): ON rises early as IN falls and falls late as
* IN rises, which gives the make-before-break overlap.
XMHN ON IN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMHP ON IN VDD VDD sky130_fd_pr__pfet_01v8 w=2.0 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* nfet gate through two inverters
* XMAN at 0.7 (was 0.42) turns NG on sooner. This raises the charge at zero offset most at ff,
* where it was -0.19 fC against +0.12 fC at ss (scratch runs of one comparison).
XMAN OB ON VSS VSS sky130_fd_pr__nfet_01v8 w=0.7 l=0.15 nf=1 ad=0.2 as=0.2 pd=1.98 ps=1.98
XMAP OB ON VDD VDD sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMBN NG OB VSS VSS sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 nf=1 ad=0.17 as=0.17 pd=1.78 ps=1.78
XMBP NG OB VDD VDD sky130_fd_pr__pfet_01v8 w=1.3 l=0.15 nf=1 ad=0.38 as=0.38 pd=3.18 ps=3.18
* pfet gate through one inverter into twice the load, sized on the drawn pump, whose PG wire
* (6-9 fF) is heavier than NG's: N 0.42/0.15 and P 0.8 keep each switch's pfet and nfet
* conducting for the same time within 10 ps (gate widths +2 to +10 ps, scratch run of one
* comparison on the extraction, tt). N 0.42/0.3 with P 0.55 left the pfet 42-53 ps long there.
XMCN PG ON VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMCP PG ON VDD VDD sky130_fd_pr__pfet_01v8 w=0.8 l=0.15 nf=1 ad=0.23 as=0.23 pd=2.18 ps=2.18
.ends cp_gate
