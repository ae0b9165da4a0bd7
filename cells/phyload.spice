* phyload: the output buffer's real load, reduced for the loop deck (design review DR-13).
* Ports: OUT (the output buffer's output, near end of the wire), CLK (far end: the load's inputs),
*        VDD, VSS.
* Not a listed cell: the loop deck and the outbuf bench .include it.
*
* The real load is a pi model of 500 um of met3 (about 60 ohm, 100 fF) into the inputs of 16
* sky130_fd_sc_hd__clkbuf_16. Here the 16 cells keep only their input stage, copied by size from
* the kit cell's netlist: 4 pfet_01v8_hvt W=1 L=0.15 and 4 nfet_01v8 W=0.42 L=0.15 a cell, so
* 64 of each (m=64) in parallel. The kit netlist gives these devices no junction areas; the copy
* gives none either, so it loads the wire as the kit cells do. The input stage's output (the
* kit's a_110_47#) drives the gates of the cell's 16 pfet_01v8_hvt W=1 and 16 nfet_01v8 W=0.42
* output devices: their gate capacitance, 16 cells of it, is lumped as CINT, which keeps the
* internal edge, and so the Miller charge the input sees, close to the kit cell's. CINT: 256 x
* (1 + 0.42) um x 0.15 um = 55 um^2 of gate at about 9 fF/um^2 with overlap, so 500 fF; scratch
* copies of the outbuf bench at tt with CINT = 0 and 1 pF moved load_delay_err_pct only from
* -0.11 to +0.10 %, so the estimate is not critical. 2 devices and 3 capacitors stand for the
* 640 devices of the 16 cells. Against the 16 kit cells on the outbuf bench, the delay at the
* load differs by 0.047 % at tt, 0.052 % at ss and 0.027 % at ff (load_delay_err_pct, limit 2 %).
.subckt phyload OUT CLK VDD VSS
* Wire: 500 um of met3, pi model 50 fF / 60 ohm / 50 fF.
CW1 OUT VSS 50f
RW1 OUT CLK 60
CW2 CLK VSS 50f
* Input stages of the 16 clkbuf_16 (kit cell devices X3 X7 X12 X15 and X6 X9 X34 X36).
XMP INT CLK VDD VDD sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 m=64
XMN INT CLK VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=64
* Gates of the 16 x 32 output devices (256 pfet_01v8_hvt W=1 and 256 nfet_01v8 W=0.42, L=0.15).
CINT INT VSS 500f
.ends phyload
