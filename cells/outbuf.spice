* outbuf: output clock buffer of gavotte-mdll.
* Ports: INP INN (differential input from the delay line's OUTP/OUTN), OUT (single-ended clock
*        into the real load), VDD, VSS.
*
* Differential-to-single stage: input inverters I1 (INP) and I2 (INN) with a cross-coupled pair
* K1/K2 between their outputs A and B, so each of A and B switches on both inputs and the output
* edge follows the crossing of INP and INN more than either input alone. Pair strength, from
* scratch copies of the outbuf bench at tt with INN 60 ps late (delay from the input crossing):
* no pair or a 1/3-strength pair moved the delay 18 ps, 2/3 strength 11 ps, equal strength 8 ps;
* 2/3 (kept) costs 18 ps of delay and 70 uW over 1/3. Both sides then see the same load (I3 on B,
* its dummy I3D on A), and B drives a tapered chain I3 -> I4 into the load: 500 um of met3 (about
* 60 ohm, 100 fF) into 16 sky130_fd_sc_hd__clkbuf_16 inputs (about 120 fF), 220 fF in all. OUT is
* in phase with INP. Taper: I1/I2 at W = 1.5/4 (n/p), I3 3.3x, I4 3.2x (W = 16/42, 4 fingers), a
* fan-out near 3.5 a stage at the load. P/N width ratio 2.6: at 2.0 the first cut's output rose
* slower than it fell (61 / 45 ps) and the duty read 48.3 % (outbuf bench, tt).
* Figures: see benches/outbuf.sp (outbuf bench at tt, ss and ff).
.subckt outbuf INP INN OUT VDD VSS

* --- Input inverters: W = 1.5/4, about 9 fF on each ring output (the delay line's tap load).
XI1P A INP VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=9.16 ps=9.16
XI1N A INP VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 nf=1 ad=0.435 as=0.435 pd=4.16 ps=4.16
XI2P B INN VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=9.16 ps=9.16
XI2N B INN VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 nf=1 ad=0.435 as=0.435 pd=4.16 ps=4.16

* --- Cross-coupled pair: 2/3 of the input inverters' strength. K's PMOS (2.6, about one NMOS
* micron) is weaker than I1/I2's NMOS (1.5) and K's NMOS (1) weaker than their PMOS (4), so each
* input alone still moves its node against the pair.
XK1P B A VDD VDD sky130_fd_pr__pfet_01v8 w=2.6 l=0.15 nf=1 ad=0.754 as=0.754 pd=6.36 ps=6.36
XK1N B A VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=3.16 ps=3.16
XK2P A B VDD VDD sky130_fd_pr__pfet_01v8 w=2.6 l=0.15 nf=1 ad=0.754 as=0.754 pd=6.36 ps=6.36
XK2N A B VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=3.16 ps=3.16

* --- I3 on B (the chain), I3D on A (dummy, same size, output unloaded) so A and B see the same
* load. W = 5/13 in 2 fingers.
XI3P C B VDD VDD sky130_fd_pr__pfet_01v8 w=13 l=0.15 nf=2 ad=1.885 as=3.77 pd=14.16 ps=28.32
XI3N C B VSS VSS sky130_fd_pr__nfet_01v8 w=5 l=0.15 nf=2 ad=0.725 as=1.45 pd=6.16 ps=12.32
XI3DP CD A VDD VDD sky130_fd_pr__pfet_01v8 w=13 l=0.15 nf=2 ad=1.885 as=3.77 pd=14.16 ps=28.32
XI3DN CD A VSS VSS sky130_fd_pr__nfet_01v8 w=5 l=0.15 nf=2 ad=0.725 as=1.45 pd=6.16 ps=12.32

* --- I4: output driver, W = 16/42 in 4 fingers: a 20-80 % edge near 60 ps on 220 fF at ss
* (limit 150 ps), margin kept for the extracted wire and for jitter (a fast edge at the load).
XI4P OUT C VDD VDD sky130_fd_pr__pfet_01v8 w=42 l=0.15 nf=4 ad=6.09 as=9.135 pd=44.32 ps=66.48
XI4N OUT C VSS VSS sky130_fd_pr__nfet_01v8 w=16 l=0.15 nf=4 ad=2.32 as=3.48 pd=18.32 ps=27.48

* Estimated wire load on the internal nets (about 20 um of met1 each).
CWA A VSS 2f
CWB B VSS 2f
CWC C VSS 3f
CWD CD VSS 3f
.ends outbuf
