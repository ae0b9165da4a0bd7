* mdll: gavotte-mdll top level. Joins the seven leaf blocks and holds the estimated wires
* between them. Not a listed cell: the loop deck .includes this file after the leaf cells.
*
* Ports (inputs, outputs, controls, supplies):
*   REF                          reference clock, 80-100 MHz
*   CLK CKD SLIP EARLY WIDE VC   PHY clock (at OUT of the output buffer, before the load),
*                                ring/8 for the logic, slip toggle, arbiter grant, wide toggle,
*                                control voltage (observation only)
*   BAND3..0 ICP2..0 TRIM4..0 HOLD HLEV1 HLEV0 EN INJ ALIGN   logic-driven controls
*   VDD VSS                      one analog supply; the PHY load is outside this subcircuit
*
* Estimated wires (a C from each inter-block net to VSS): lengths from the floor plan of the
* architecture (pump, filter and bias in one corner, the ring beside them, div8 and pfd
* between the ring and the pump), met2 at about 0.1 fF/um plus the pins' own vias.
.subckt mdll REF CLK CKD SLIP EARLY WIDE VC
+ BAND3 BAND2 BAND1 BAND0 ICP2 ICP1 ICP0 TRIM4 TRIM3 TRIM2 TRIM1 TRIM0
+ HOLD HLEV1 HLEV0 EN INJ ALIGN VDD VSS
Xbias EN HLEV1 HLEV0 IREF VBR VBBUF VHOLD VDD VSS bias
Xcp UP UPB DN DNB VCP IREF TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 ICP2 ICP1 ICP0 HOLD VHOLD VDD VSS cp
Xlf VCP VC VSS lf
Xdl REF VC BAND3 BAND2 BAND1 BAND0 SEL SELB VBR OUTP OUTN
+ PH7 PH6 PH5 PH4 PH3 PH2 PH1 PH0 REFO FBO VDD VSS dline
Xdiv PH7 PH6 PH5 PH4 PH3 PH2 PH1 PH0 REFO INJ ALIGN SEL SELB WIN CKD SLIP VDD VSS div8
Xpfd REFO FBO WIN UP UPB DN DNB EARLY WIDE VDD VSS pfd
Xob OUTP OUTN CLK VDD VSS outbuf
* Estimated wire loads between blocks.
* PFD to pump: four 60 um switch lines, matched in length so UP/UPB and DN/DNB stay aligned.
CWup UP VSS 6f
CWupb UPB VSS 6f
CWdn DN VSS 6f
CWdnb DNB VSS 6f
* Pump to filter: 30 um.
CWvcp VCP VSS 3f
* Filter to the delay line's V-to-I: 100 um, shielded.
CWvc VC VSS 10f
* Bias lines: 150 um each to the pump and the ring.
CWiref IREF VSS 15f
CWvbr VBR VSS 15f
CWvbbuf VBBUF VSS 5f
CWvhold VHOLD VSS 15f
* Ring phases to the select counter: eight 50 um lines.
CWph7 PH7 VSS 5f
CWph6 PH6 VSS 5f
CWph5 PH5 VSS 5f
CWph4 PH4 VSS 5f
CWph3 PH3 VSS 5f
CWph2 PH2 VSS 5f
CWph1 PH1 VSS 5f
CWph0 PH0 VSS 5f
* Select lines back to the multiplexer: 50 um, equal.
CWsel SEL VSS 5f
CWselb SELB VSS 5f
* Taps to the PFD and the counter: 80 um, equal so REFO and FBO stay identical.
CWrefo REFO VSS 8f
CWfbo FBO VSS 8f
CWwin WIN VSS 8f
* Ring to the output buffer: 40 um differential pair.
CWoutp OUTP VSS 4f
CWoutn OUTN VSS 4f
.ends mdll
