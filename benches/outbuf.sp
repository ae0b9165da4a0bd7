* outbuf bench: output buffer at 800 MHz into its real load, and the loop deck's reduced load
*
* Drive: until the delay line (cells/dline.spice) is designed, INP and INN are complementary
* 800 MHz trapezoids, rail to rail, 250 ps 0-100 % (150 ps 20-80 %) edges, each through 300 ohm
* standing for the ring's output tap, as the delay line drives the buffer.
* Two copies of cells/outbuf.spice side by side, each with its own identical drive:
*   XA into the real load: pi model of 500 um of met3 (50 fF / 60 ohm / 50 fF) into the inputs of
*      16 sky130_fd_sc_hd__clkbuf_16 (kit cells, outputs unloaded);
*   XB into cells/phyload.spice, the loop deck's equivalent (the same wire, the cells' input
*      devices alone).
* Figures (XA, at the load, i.e. the far end of the wire, from the 5th cycle on):
* duty_pct, edge_ps (slower of the 20-80 % rise and fall), delay_ps (input crossing to the load's
* 50 %, mean of rising and falling edges), power_uw (the buffer's own supply, mean over whole
* cycles), load_delay_err_pct (XB's delay less XA's, as % of XA's; the worse of rise and fall).
.include cells/phyload.spice

.param tper=1.25n tedge=250p
VREF vref 0 {vdd}
* Supplies: the buffer under test (XA) alone on VDDA, so power_uw is its own.
VDDA vdda 0 {vdd}
VDDB vddb 0 {vdd}
VDDL vddl 0 {vdd}

* --- Drive, twice the same: INP rises at 0, INN is its complement.
VPA sp 0 PULSE(0 {vdd} 0 {tedge} {tedge} {tper/2-tedge} {tper})
VNA sn 0 PULSE({vdd} 0 0 {tedge} {tedge} {tper/2-tedge} {tper})
RPA sp inpa 300
RNA sn inna 300
RPB sp inpb 300
RNB sn innb 300

* --- XA: buffer into 500 um of met3 and 16 clkbuf_16 inputs.
XA inpa inna outa vdda 0 outbuf
CWA1 outa 0 50f
RWA outa lda 60
CWA2 lda 0 50f
XL0 lda 0 0 vddl vddl y0 sky130_fd_sc_hd__clkbuf_16
XL1 lda 0 0 vddl vddl y1 sky130_fd_sc_hd__clkbuf_16
XL2 lda 0 0 vddl vddl y2 sky130_fd_sc_hd__clkbuf_16
XL3 lda 0 0 vddl vddl y3 sky130_fd_sc_hd__clkbuf_16
XL4 lda 0 0 vddl vddl y4 sky130_fd_sc_hd__clkbuf_16
XL5 lda 0 0 vddl vddl y5 sky130_fd_sc_hd__clkbuf_16
XL6 lda 0 0 vddl vddl y6 sky130_fd_sc_hd__clkbuf_16
XL7 lda 0 0 vddl vddl y7 sky130_fd_sc_hd__clkbuf_16
XL8 lda 0 0 vddl vddl y8 sky130_fd_sc_hd__clkbuf_16
XL9 lda 0 0 vddl vddl y9 sky130_fd_sc_hd__clkbuf_16
XL10 lda 0 0 vddl vddl y10 sky130_fd_sc_hd__clkbuf_16
XL11 lda 0 0 vddl vddl y11 sky130_fd_sc_hd__clkbuf_16
XL12 lda 0 0 vddl vddl y12 sky130_fd_sc_hd__clkbuf_16
XL13 lda 0 0 vddl vddl y13 sky130_fd_sc_hd__clkbuf_16
XL14 lda 0 0 vddl vddl y14 sky130_fd_sc_hd__clkbuf_16
XL15 lda 0 0 vddl vddl y15 sky130_fd_sc_hd__clkbuf_16

* --- XB: the same buffer into the reduced load.
XB inpb innb outb vddb 0 outbuf
XPL outb ldb vddb 0 phyload

.options method=trap
.tran 5p 15n 0 5p

.control
run
let vd = v(vref)[0]
let v20 = 0.2*vd
let v50 = 0.5*vd
let v80 = 0.8*vd
let dinp = v(inpa) - v(inna)
let dinpb = v(inpb) - v(innb)
* Edges at the load, cycles 5 and 8 (the first four settle the drive).
meas tran tr1 trig v(lda) val=$&v20 rise=5 targ v(lda) val=$&v80 rise=5 > /dev/null
meas tran tr2 trig v(lda) val=$&v20 rise=8 targ v(lda) val=$&v80 rise=8 > /dev/null
meas tran tf1 trig v(lda) val=$&v80 fall=5 targ v(lda) val=$&v20 fall=5 > /dev/null
meas tran tf2 trig v(lda) val=$&v80 fall=8 targ v(lda) val=$&v20 fall=8 > /dev/null
let edges = vector(4)
let edges[0] = tr1
let edges[1] = tr2
let edges[2] = tf1
let edges[3] = tf2
let edge = 1e12*vecmax(edges)
* Duty: high time at the load's 50 % in cycles 5 and 10, over the 1250 ps period.
meas tran t_r5 when v(lda)=$&v50 rise=5 > /dev/null
meas tran t_f5 when v(lda)=$&v50 fall=5 > /dev/null
meas tran t_r10 when v(lda)=$&v50 rise=10 > /dev/null
meas tran t_f10 when v(lda)=$&v50 fall=10 > /dev/null
let duty = 100*((t_f5 - t_r5) + (t_f10 - t_r10))/(2*1.25e-9)
* Delay, input differential crossing to the load's 50 %, rise (OUT follows INP) and fall.
meas tran dra trig dinp val=0 rise=6 targ v(lda) val=$&v50 rise=6 > /dev/null
meas tran dfa trig dinp val=0 fall=6 targ v(lda) val=$&v50 fall=6 > /dev/null
meas tran drb trig dinpb val=0 rise=6 targ v(ldb) val=$&v50 rise=6 > /dev/null
meas tran dfb trig dinpb val=0 fall=6 targ v(ldb) val=$&v50 fall=6 > /dev/null
let delay = 1e12*(dra + dfa)/2
let err_r = 100*(drb - dra)/dra
let err_f = 100*(dfb - dfa)/dfa
let pick = abs(err_r) ge abs(err_f)
let err = pick*err_r + (1 - pick)*err_f
* Power of the buffer, 8 whole cycles from 5 ns.
meas tran iavg avg i(vdda) from=5n to=15n > /dev/null
let power = -1e6*iavg*vd
echo "duty_pct = $&duty"
echo "edge_ps = $&edge"
echo "delay_ps = $&delay"
echo "power_uw = $&power"
echo "load_delay_err_pct = $&err"
.endc
.end
