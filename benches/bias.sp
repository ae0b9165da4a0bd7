* bias bench: operating point and start-up of the bias generator
*
* Four copies of cells/bias.spice, one for each HLEV code (00, 01, 10, 11), share one supply
* source. Its DC value ({vdd}) gives the operating point (.op); its PWL ramps it from 0 V to {vdd}
* in 10 us for the transient, which starts with every node at 0 V (uic) and EN tied to the
* supply, as at power-up. A fifth copy has EN low and shows the off current.
* Loads, as in the MDLL: IREF into a diode-connected pfet_01v8 W=8 L=2 to VDD (the pump's
* reference input); VBR and VBBUF each into the gates of ten nfet_01v8 W=4 L=1 (the mirrors of
* the ring and of the buffers), their drains and sources at VSS so they draw no current.
* Figures: started (1 if every output of every copy ends within 5 % of its operating point),
* the operating point of each output (iref_ua, vbr_v, vbbuf_v, vhold00_v ... vhold11_v), the
* bias's own supply current idd_ua (the IREF current is drawn through the pump's diode, from the
* pump's supply), power_uw (both currents at the supply: what the bias costs the chip) and
* idd_off_ua with EN low (supply and IREF leakage).

VSUP vdd 0 DC {vdd} PWL(0 0 10u {vdd})

* --- HLEV = 00, 01, 10, 11: supply through a 0 V ammeter, EN on the supply.
VI0 vdd vd0 0
X0 vd0 0 0 ir0 vbr0 vbb0 vh0 vd0 0 bias
VI1 vdd vd1 0
X1 vd1 0 vd1 ir1 vbr1 vbb1 vh1 vd1 0 bias
VI2 vdd vd2 0
X2 vd2 vd2 0 ir2 vbr2 vbb2 vh2 vd2 0 bias
VI3 vdd vd3 0
X3 vd3 vd3 vd3 ir3 vbr3 vbb3 vh3 vd3 0 bias
* --- EN low.
VI4 vdd vd4 0
X4 0 0 0 ir4 vbr4 vbb4 vh4 vd4 0 bias

* --- Loads of every copy: the pump's IREF diode (through an ammeter) and ten mirror gates each.
VR0 irl0 ir0 0
XPL0 irl0 irl0 vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=2 nf=1 ad=2.32 as=2.32 pd=17.16 ps=17.16
XRL0 0 vbr0 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 nf=1 m=10 ad=1.16 as=1.16 pd=9.16 ps=9.16
XBL0 0 vbb0 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 nf=1 m=10 ad=1.16 as=1.16 pd=9.16 ps=9.16
VR1 irl1 ir1 0
XPL1 irl1 irl1 vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=2 nf=1 ad=2.32 as=2.32 pd=17.16 ps=17.16
XRL1 0 vbr1 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 nf=1 m=10 ad=1.16 as=1.16 pd=9.16 ps=9.16
XBL1 0 vbb1 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 nf=1 m=10 ad=1.16 as=1.16 pd=9.16 ps=9.16
VR2 irl2 ir2 0
XPL2 irl2 irl2 vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=2 nf=1 ad=2.32 as=2.32 pd=17.16 ps=17.16
XRL2 0 vbr2 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 nf=1 m=10 ad=1.16 as=1.16 pd=9.16 ps=9.16
XBL2 0 vbb2 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 nf=1 m=10 ad=1.16 as=1.16 pd=9.16 ps=9.16
VR3 irl3 ir3 0
XPL3 irl3 irl3 vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=2 nf=1 ad=2.32 as=2.32 pd=17.16 ps=17.16
XRL3 0 vbr3 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 nf=1 m=10 ad=1.16 as=1.16 pd=9.16 ps=9.16
XBL3 0 vbb3 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 nf=1 m=10 ad=1.16 as=1.16 pd=9.16 ps=9.16
VR4 irl4 ir4 0
XPL4 irl4 irl4 vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=2 nf=1 ad=2.32 as=2.32 pd=17.16 ps=17.16
XRL4 0 vbr4 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 nf=1 m=10 ad=1.16 as=1.16 pd=9.16 ps=9.16
XBL4 0 vbb4 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 nf=1 m=10 ad=1.16 as=1.16 pd=9.16 ps=9.16

.options method=trap

.control
* Operating point with the supply at its final value.
op
let iref_op = 1e6*i(vr1)
let vbr_op = v(vbr1)
let vbb_op = v(vbb1)
let vh0_op = v(vh0)
let vh1_op = v(vh1)
let vh2_op = v(vh2)
let vh3_op = v(vh3)
let idd_op = 1e6*i(vi1)
let idd_off = 1e6*(i(vi4) + i(vr4))
let pwr = 1e6*(i(vi1) + i(vr1))*v(vdd)
echo "iref_ua = $&iref_op"
echo "vbr_v = $&vbr_op"
echo "vbbuf_v = $&vbb_op"
echo "vhold00_v = $&vh0_op"
echo "vhold01_v = $&vh1_op"
echo "vhold10_v = $&vh2_op"
echo "vhold11_v = $&vh3_op"
echo "idd_ua = $&idd_op"
echo "idd_off_ua = $&idd_off"
echo "power_uw = $&pwr"
* Keep the operating point of every copy for the comparison.
let opv = vector(16)
let opv[0] = i(vr0)
let opv[1] = i(vr1)
let opv[2] = i(vr2)
let opv[3] = i(vr3)
let opv[4] = v(vbr0)
let opv[5] = v(vbr1)
let opv[6] = v(vbr2)
let opv[7] = v(vbr3)
let opv[8] = v(vbb0)
let opv[9] = v(vbb1)
let opv[10] = v(vbb2)
let opv[11] = v(vbb3)
let opv[12] = v(vh0)
let opv[13] = v(vh1)
let opv[14] = v(vh2)
let opv[15] = v(vh3)
setplot const
let opk = op1.opv

* Start-up: 10 us ramp from every node at 0 V, then 20 us at the final supply.
tran 20n 30u 0 50n uic
let fin = vector(16)
let fin[0] = i(vr0)[length(time)-1]
let fin[1] = i(vr1)[length(time)-1]
let fin[2] = i(vr2)[length(time)-1]
let fin[3] = i(vr3)[length(time)-1]
let fin[4] = v(vbr0)[length(time)-1]
let fin[5] = v(vbr1)[length(time)-1]
let fin[6] = v(vbr2)[length(time)-1]
let fin[7] = v(vbr3)[length(time)-1]
let fin[8] = v(vbb0)[length(time)-1]
let fin[9] = v(vbb1)[length(time)-1]
let fin[10] = v(vbb2)[length(time)-1]
let fin[11] = v(vbb3)[length(time)-1]
let fin[12] = v(vh0)[length(time)-1]
let fin[13] = v(vh1)[length(time)-1]
let fin[14] = v(vh2)[length(time)-1]
let fin[15] = v(vh3)[length(time)-1]
let dev = abs(fin - const.opk)/abs(const.opk)
let worst = 100*maximum(dev)
* The operating point must itself be the running state (IREF above half its 20 uA design value):
* a .op that settles in the zero state is no reference.
let started = 1
if worst > 5
  let started = 0
end
if const.opk[1] < 10e-6
  let started = 0
end
echo "start_dev_pct = $&worst"
echo "started = $&started"
.endc
.end
