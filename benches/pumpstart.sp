pumpstart bench: pump in HOLD from a supply ramp
* Three copies of bias, PFD, pump and loop filter as the loop joins them (cells/mdll.spice wires
* included), one for each hold level (HLEV 00, 01, 10), on one supply. Every node starts at 0 V
* (uic) and the supply ramps to {vdd}. EN, HOLD and ICP code 3 are tied to the supply, TRIM is
* 0. The PFD's inputs (REFO, FBO, WIN) are held low, as with the ring stalled.
* Two transients: a 10 us ramp (as the bias bench) and a 100 ns ramp, each followed by 6 us.
* Figures:
*   settle_us    longest time, over both ramps and the three levels, from the end of the ramp
*                until VCP enters and stays within 10 mV of that copy's own VHOLD
*   err_mv_max   largest |VCP - VHOLD| at the end of either transient
*   vcp00_v, vcp01_v, vcp10_v   VCP at the end of the slow ramp
* blocks built of kit cells
.include $ROOT/cells/pfd.spice

.param tramp=10u

VSUP vdd 0 PWL(0 0 {tramp} {vdd})

* HLEV 00, 01, 10
XB0 vdd 0 0 ir0 vbr0 vbb0 vh0 vdd 0 bias
XB1 vdd 0 vdd ir1 vbr1 vbb1 vh1 vdd 0 bias
XB2 vdd vdd 0 ir2 vbr2 vbb2 vh2 vdd 0 bias

XP0 0 0 0 up0 upb0 dn0 dnb0 ea0 wi0 vdd 0 pfd
XP1 0 0 0 up1 upb1 dn1 dnb1 ea1 wi1 vdd 0 pfd
XP2 0 0 0 up2 upb2 dn2 dnb2 ea2 wi2 vdd 0 pfd

XC0 up0 upb0 dn0 dnb0 vcp0 ir0 0 0 0 0 0 0 vdd vdd vdd vh0 vdd 0 cp
XC1 up1 upb1 dn1 dnb1 vcp1 ir1 0 0 0 0 0 0 vdd vdd vdd vh1 vdd 0 cp
XC2 up2 upb2 dn2 dnb2 vcp2 ir2 0 0 0 0 0 0 vdd vdd vdd vh2 vdd 0 cp

XF0 vcp0 vc0 0 lf
XF1 vcp1 vc1 0 lf
XF2 vcp2 vc2 0 lf

* wire loads, as in the loop
CU0 up0 0 6f
CB0 upb0 0 6f
CD0 dn0 0 6f
CE0 dnb0 0 6f
CP0 vcp0 0 3f
CV0 vc0 0 10f
CI0 ir0 0 15f
CR0 vbr0 0 15f
CG0 vbb0 0 5f
CH0 vh0 0 15f
CU1 up1 0 6f
CB1 upb1 0 6f
CD1 dn1 0 6f
CE1 dnb1 0 6f
CP1 vcp1 0 3f
CV1 vc1 0 10f
CI1 ir1 0 15f
CR1 vbr1 0 15f
CG1 vbb1 0 5f
CH1 vh1 0 15f
CU2 up2 0 6f
CB2 upb2 0 6f
CD2 dn2 0 6f
CE2 dnb2 0 6f
CP2 vcp2 0 3f
CV2 vc2 0 10f
CI2 ir2 0 15f
CR2 vbr2 0 15f
CG2 vbb2 0 5f
CH2 vh2 0 15f

* ring and buffer bias loads: the V-to-I and buffer mirror gates
XRL0 0 vbr0 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=9.16 ps=9.16
XRL1 0 vbr1 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=9.16 ps=9.16
XRL2 0 vbr2 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=9.16 ps=9.16

.control
set num_threads=1
let settle = 0
let errmax = 0
let v00 = 0
let v01 = 0
let v10 = 0
let rn = 0
foreach ramp 10e-6 100e-9
  let rn = rn + 1
  let tr = $ramp
  let tend = tr + 6e-6
  alterparam tramp = $ramp
  reset
  echo "pumpstart: ramp $ramp s"
  tran 2n $&tend 0 20n uic
  let tt = time
  let n = length(tt)
  foreach copy 0 1 2
    let e = v(vcp$copy) - v(vh$copy)
    let last = 0
    let i = 0
    while i < n
      if abs(e[i]) > 0.01
        let last = tt[i]
      end
      let i = i + 1
    end
    let ts = last - tr
    if ts < 0
      let ts = 0
    end
    * a copy still outside the band at the end has not settled
    if abs(e[n-1]) > 0.01
      let ts = 1
    end
    if ts > settle
      let settle = ts
    end
    if abs(e[n-1]) > errmax
      let errmax = abs(e[n-1])
    end
    let vend = v(vcp$copy)[n-1]
    let vhend = v(vh$copy)[n-1]
    let tsu = ts*1e6
    echo "pumpstart: HLEV copy $copy VCP $&vend V VHOLD $&vhend V settled after $&tsu us"
  end
  if rn = 1
    let v00 = v(vcp0)[n-1]
    let v01 = v(vcp1)[n-1]
    let v10 = v(vcp2)[n-1]
  end
end
let settle_us = settle*1e6
let err_mv = errmax*1e3
echo "settle_us = $&settle_us"
echo "err_mv_max = $&err_mv"
echo "vcp00_v = $&v00"
echo "vcp01_v = $&v01"
echo "vcp10_v = $&v10"
.endc
.end
