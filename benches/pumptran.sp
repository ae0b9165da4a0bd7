* pumptran: charge sharing, buffer settling and HOLD of the charge pump (cells/cp.spice), transient
*
* Load: 1 pF on VCP (C1 + C2 of the loop filter taken as one capacitor, so the step per period
* reads directly as charge / 1 pF). VCP starts at 0.85 V.
* Drive: UP/UPB/DN/DNB each from a kit inverter (sky130_fd_sc_hd__inv_4, as the PFD's output
* stage), whose inputs are ideal pulses with 50 ps edges (the bench stimulus). All four inverters
* see the same source, so the complementary pairs are aligned as the PFD aligns them.
* IREF: 20 uA DC sink behind 2 kohm; ICP code 3, trim 0; VHOLD from 0.65 V behind 50 kohm.
*
* Sequence (reference period 10 ns, 100 MHz):
*   0-200 ns     UP and DN both pulse 200 ps wide every period: the locked state. The net charge
*                per period is current mismatch x 200 ps plus any charge sharing or injection.
*   200-230 ns   idle, then one UP pulse alone, 1 ns wide, at 230 ns (about 60 fC: VCP steps
*                57 mV at tt); the buffer must bring VBUF (the idle nodes) back to VCP within
*                0.3 * Tref = 3 ns.
*   260 ns       HOLD rises: VCP is driven to VHOLD (0.65 V) through the buffer.
* Figures:
*   dv_period_mv   largest |VCP(k+1) - VCP(k)| over periods 10..19, sampled just before each pulse
*   dv_total_mv    VCP(195 ns) - VCP(95 ns), ten periods of drift
*   buf_err_mv     VBUF - VCP, 3 ns (0.3 Tref) after the end of the lone UP pulse
*   hold_err_mv    VCP - VHOLD(pin) at 400 ns, 140 ns after HOLD rose
*   hold_t10_ns    time from HOLD's rise until VCP falls to VHOLD + 10 mV

Vdd vdd 0 {vdd}
* 1 pF loop-filter load, starting at 0.85 V
Cl vcp 0 1p
.ic v(vcp)=0.85
* IREF: the bias block's 20 uA sink behind 2 kohm of wire
Rref iref irefs 2k
Iref irefs 0 20u
* PFD output stage: one kit inverter per line, each loaded by the pump's switch gates alone.
* Inverter inputs (ideal, the stimulus): UPB's input is UP's, inverted, at the same instants.
Vupi upi 0 PWL(0 {vdd} 10.0000n {vdd} 10.0500n 0 10.2000n 0 10.2500n {vdd} 20.0000n {vdd} 20.0500n 0
+ 20.2000n 0 20.2500n {vdd} 30.0000n {vdd} 30.0500n 0 30.2000n 0 30.2500n {vdd}
+ 40.0000n {vdd} 40.0500n 0 40.2000n 0 40.2500n {vdd} 50.0000n {vdd} 50.0500n 0
+ 50.2000n 0 50.2500n {vdd} 60.0000n {vdd} 60.0500n 0 60.2000n 0 60.2500n {vdd}
+ 70.0000n {vdd} 70.0500n 0 70.2000n 0 70.2500n {vdd} 80.0000n {vdd} 80.0500n 0
+ 80.2000n 0 80.2500n {vdd} 90.0000n {vdd} 90.0500n 0 90.2000n 0 90.2500n {vdd}
+ 100.0000n {vdd} 100.0500n 0 100.2000n 0 100.2500n {vdd} 110.0000n {vdd} 110.0500n 0
+ 110.2000n 0 110.2500n {vdd} 120.0000n {vdd} 120.0500n 0 120.2000n 0 120.2500n {vdd}
+ 130.0000n {vdd} 130.0500n 0 130.2000n 0 130.2500n {vdd} 140.0000n {vdd} 140.0500n 0
+ 140.2000n 0 140.2500n {vdd} 150.0000n {vdd} 150.0500n 0 150.2000n 0 150.2500n {vdd}
+ 160.0000n {vdd} 160.0500n 0 160.2000n 0 160.2500n {vdd} 170.0000n {vdd} 170.0500n 0
+ 170.2000n 0 170.2500n {vdd} 180.0000n {vdd} 180.0500n 0 180.2000n 0 180.2500n {vdd}
+ 190.0000n {vdd} 190.0500n 0 190.2000n 0 190.2500n {vdd} 230.0000n {vdd} 230.0500n 0
+ 231.0000n 0 231.0500n {vdd})
Vupbi upbi 0 PWL(0 0 10.0000n 0 10.0500n {vdd} 10.2000n {vdd} 10.2500n 0 20.0000n 0 20.0500n {vdd}
+ 20.2000n {vdd} 20.2500n 0 30.0000n 0 30.0500n {vdd} 30.2000n {vdd} 30.2500n 0
+ 40.0000n 0 40.0500n {vdd} 40.2000n {vdd} 40.2500n 0 50.0000n 0 50.0500n {vdd}
+ 50.2000n {vdd} 50.2500n 0 60.0000n 0 60.0500n {vdd} 60.2000n {vdd} 60.2500n 0
+ 70.0000n 0 70.0500n {vdd} 70.2000n {vdd} 70.2500n 0 80.0000n 0 80.0500n {vdd}
+ 80.2000n {vdd} 80.2500n 0 90.0000n 0 90.0500n {vdd} 90.2000n {vdd} 90.2500n 0
+ 100.0000n 0 100.0500n {vdd} 100.2000n {vdd} 100.2500n 0 110.0000n 0 110.0500n {vdd}
+ 110.2000n {vdd} 110.2500n 0 120.0000n 0 120.0500n {vdd} 120.2000n {vdd} 120.2500n 0
+ 130.0000n 0 130.0500n {vdd} 130.2000n {vdd} 130.2500n 0 140.0000n 0 140.0500n {vdd}
+ 140.2000n {vdd} 140.2500n 0 150.0000n 0 150.0500n {vdd} 150.2000n {vdd} 150.2500n 0
+ 160.0000n 0 160.0500n {vdd} 160.2000n {vdd} 160.2500n 0 170.0000n 0 170.0500n {vdd}
+ 170.2000n {vdd} 170.2500n 0 180.0000n 0 180.0500n {vdd} 180.2000n {vdd} 180.2500n 0
+ 190.0000n 0 190.0500n {vdd} 190.2000n {vdd} 190.2500n 0 230.0000n 0 230.0500n {vdd}
+ 231.0000n {vdd} 231.0500n 0)
Vdni dni 0 PWL(0 {vdd} 10.0000n {vdd} 10.0500n 0 10.2000n 0 10.2500n {vdd} 20.0000n {vdd} 20.0500n 0
+ 20.2000n 0 20.2500n {vdd} 30.0000n {vdd} 30.0500n 0 30.2000n 0 30.2500n {vdd}
+ 40.0000n {vdd} 40.0500n 0 40.2000n 0 40.2500n {vdd} 50.0000n {vdd} 50.0500n 0
+ 50.2000n 0 50.2500n {vdd} 60.0000n {vdd} 60.0500n 0 60.2000n 0 60.2500n {vdd}
+ 70.0000n {vdd} 70.0500n 0 70.2000n 0 70.2500n {vdd} 80.0000n {vdd} 80.0500n 0
+ 80.2000n 0 80.2500n {vdd} 90.0000n {vdd} 90.0500n 0 90.2000n 0 90.2500n {vdd}
+ 100.0000n {vdd} 100.0500n 0 100.2000n 0 100.2500n {vdd} 110.0000n {vdd} 110.0500n 0
+ 110.2000n 0 110.2500n {vdd} 120.0000n {vdd} 120.0500n 0 120.2000n 0 120.2500n {vdd}
+ 130.0000n {vdd} 130.0500n 0 130.2000n 0 130.2500n {vdd} 140.0000n {vdd} 140.0500n 0
+ 140.2000n 0 140.2500n {vdd} 150.0000n {vdd} 150.0500n 0 150.2000n 0 150.2500n {vdd}
+ 160.0000n {vdd} 160.0500n 0 160.2000n 0 160.2500n {vdd} 170.0000n {vdd} 170.0500n 0
+ 170.2000n 0 170.2500n {vdd} 180.0000n {vdd} 180.0500n 0 180.2000n 0 180.2500n {vdd}
+ 190.0000n {vdd} 190.0500n 0 190.2000n 0 190.2500n {vdd})
Vdnbi dnbi 0 PWL(0 0 10.0000n 0 10.0500n {vdd} 10.2000n {vdd} 10.2500n 0 20.0000n 0 20.0500n {vdd}
+ 20.2000n {vdd} 20.2500n 0 30.0000n 0 30.0500n {vdd} 30.2000n {vdd} 30.2500n 0
+ 40.0000n 0 40.0500n {vdd} 40.2000n {vdd} 40.2500n 0 50.0000n 0 50.0500n {vdd}
+ 50.2000n {vdd} 50.2500n 0 60.0000n 0 60.0500n {vdd} 60.2000n {vdd} 60.2500n 0
+ 70.0000n 0 70.0500n {vdd} 70.2000n {vdd} 70.2500n 0 80.0000n 0 80.0500n {vdd}
+ 80.2000n {vdd} 80.2500n 0 90.0000n 0 90.0500n {vdd} 90.2000n {vdd} 90.2500n 0
+ 100.0000n 0 100.0500n {vdd} 100.2000n {vdd} 100.2500n 0 110.0000n 0 110.0500n {vdd}
+ 110.2000n {vdd} 110.2500n 0 120.0000n 0 120.0500n {vdd} 120.2000n {vdd} 120.2500n 0
+ 130.0000n 0 130.0500n {vdd} 130.2000n {vdd} 130.2500n 0 140.0000n 0 140.0500n {vdd}
+ 140.2000n {vdd} 140.2500n 0 150.0000n 0 150.0500n {vdd} 150.2000n {vdd} 150.2500n 0
+ 160.0000n 0 160.0500n {vdd} 160.2000n {vdd} 160.2500n 0 170.0000n 0 170.0500n {vdd}
+ 170.2000n {vdd} 170.2500n 0 180.0000n 0 180.0500n {vdd} 180.2000n {vdd} 180.2500n 0
+ 190.0000n 0 190.0500n {vdd} 190.2000n {vdd} 190.2500n 0)
Xiu upi vss vss vdd vdd up sky130_fd_sc_hd__inv_4
Xiub upbi vss vss vdd vdd upb sky130_fd_sc_hd__inv_4
Xid dni vss vss vdd vdd dn sky130_fd_sc_hd__inv_4
Xidb dnbi vss vss vdd vdd dnb sky130_fd_sc_hd__inv_4
Vss vss 0 0
* static controls: trim 0 (00000), ICP code 3 (011)
Vt t0v 0 0
Vi1 i1 0 {vdd}
Vi0 i0 0 {vdd}
* HOLD rises at 260 ns (logic level, 100 ps edge); VHOLD from the bias block's 0.65 V tap
Vhold hold 0 PWL(0 0 260n 0 260.1n {vdd})
Rvh vhold vhs 50k
Vvh vhs 0 0.65
Xcp up upb dn dnb vcp iref t0v t0v t0v t0v t0v 0 i1 i0 hold vhold vdd 0 cp

.option method=trap
.tran 20p 400n
.control
set num_threads=1
run
* Sample on a uniform 20 ps grid (index = t / 20 ps) instead of meas, whose own printout would be
* read as figures.
linearize v(vcp) v(xcp.vbuf) v(vhold)
let vcp = v(vcp)
let dvm = 0
let k = 10
while k < 20
  let i0 = (k * 10e-9 - 0.1e-9) / 20e-12
  let i1 = ((k + 1) * 10e-9 - 0.1e-9) / 20e-12
  let d = abs(vcp[i1] - vcp[i0])
  if d > dvm
    let dvm = d
  end
  let k = k + 1
end
let dv_period_mv = dvm * 1e3
let dv_total_mv = (vcp[9750] - vcp[4750]) * 1e3
* lone UP pulse ends at 231.05 ns (50 % of its falling edge); 3 ns later is 234.05 ns
let buf_err_mv = (v(xcp.vbuf)[11703] - vcp[11703]) * 1e3
let hold_err_mv = (vcp[20000] - v(vhold)[20000]) * 1e3
* time from HOLD's rise (260 ns) until VCP first falls below VHOLD + 10 mV
let above = (vcp gt (v(vhold) + 0.010)) * (time gt 260e-9)
let hold_t10_ns = mean(above) * length(above) * 20e-12 * 1e9
echo "dv_period_mv = $&dv_period_mv"
echo "dv_total_mv = $&dv_total_mv"
echo "buf_err_mv = $&buf_err_mv"
echo "hold_err_mv = $&hold_err_mv"
echo "hold_t10_ns = $&hold_t10_ns"
.endc
.end
