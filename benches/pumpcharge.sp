pumpcharge bench: the pump alone, charge per comparison at -5 to +5 ps of PFD pulse offset
* One pump into its loop filter from 0.85 V, run once for each offset (alterparam and reset move
* UP's edge; each run has its own operating point under the same step limit and tolerances).
* Offset > 0: UP rises before DN (REF leads FB), so charge goes into the filter. ICP code 3,
* TRIM 0, HOLD low, IREF sunk by 20 uA as the bias generator does. One more pump, its output
* held at 0.85 V, gives Icp: its UP switch is held on in the first run, its DN switch in the
* second. The deck once held eleven chains and two held pumps on one time grid (3.6 GB); a kit
* transistor costs about 1 MB in ngspice, so it now holds two pumps.
* The pulses are the PFD's at each corner, from scratch runs of the PFD driving the pump at zero
* offset (the deadzone bench's circuit): DN rises at 0.5 ns, both fall one width after the later
* rise, each complementary pair crosses together. UP and DN come from the PFD's buf_4 through
* its transmission gate, UPB and DNB through its inverter, so each source is a ramp of the
* measured edge (20-80 % time / 0.6) behind that branch's resistance at 0.2 V from the rail (tt
* operating points: inverter 455 ohm low and 830 ohm high, gate 950 ohm and 1.94 kohm, plus
* about 300 ohm of the buf_4). The resistance into the pump's gate drivers adds a few ps to
* each edge.
*
*   corner   width   UP/DN rise  fall   UPB/DNB fall  rise   (20-80 %, ps)
*   tt       472     69          37     16            17
*   ss       649     86          52     21            22
*   ff       371     62          29     13            15
*
* Figures:
*   q_fc_<n>     charge of the comparison at offset n ps (m5 .. m1, 0, p1 .. p5), fC
*   icp_ua       pump current, mean of the held pump's source current (first run) and sink
*                current (second run) at 0.85 V, uA
*   gain_ratio   least (Q(n+1) - Q(n)) / (1 ps x Icp) over adjacent offsets
*   zero_ps      offset where Q crosses zero, linear between the offsets around the sign change
*                (extended from the end step when Q keeps one sign; 99 when none is found)

* KLU, not ngspice's default Sparse 1.3, as the deadzone bench (doc/notes/ci-time.md)
.options klu reltol=1e-6 rshunt=1e12
VDD vdd 0 {vdd}
VVH vhold 0 0.85

* Pick the PFD's pulse by corner (ss, tt, ff)
.param width = {vdd < 1.75 ? 649p : (vdd > 1.85 ? 371p : 472p)}
.param gate_rise = {(vdd < 1.75 ? 86p : (vdd > 1.85 ? 62p : 69p)) / 0.6}
.param gate_fall = {(vdd < 1.75 ? 52p : (vdd > 1.85 ? 29p : 37p)) / 0.6}
.param inv_fall = {(vdd < 1.75 ? 21p : (vdd > 1.85 ? 13p : 16p)) / 0.6}
.param inv_rise = {(vdd < 1.75 ? 22p : (vdd > 1.85 ? 15p : 17p)) / 0.6}
.param r_gate = 1.7k
.param r_inv = 650

* One comparison: UP leads DN by `lead`, both end one width after the later rise
.subckt comparison UP UPB DN DNB VDD params: lead=0
.param t_dn = 0.5n
.param t_up = {0.5n - lead}
.param t_end = {max(t_up, t_dn) + width}
VU su 0 PWL(0 0 {t_up - gate_rise/2} 0 {t_up + gate_rise/2} {vdd} {t_end - gate_fall/2} {vdd} {t_end + gate_fall/2} 0)
RU su UP {r_gate}
VUB sub 0 PWL(0 {vdd} {t_up - inv_fall/2} {vdd} {t_up + inv_fall/2} 0 {t_end - inv_rise/2} 0 {t_end + inv_rise/2} {vdd})
RUB sub UPB {r_inv}
VD sd 0 PWL(0 0 {t_dn - gate_rise/2} 0 {t_dn + gate_rise/2} {vdd} {t_end - gate_fall/2} {vdd} {t_end + gate_fall/2} 0)
RD sd DN {r_gate}
VDB sdb 0 PWL(0 {vdd} {t_dn - inv_fall/2} {vdd} {t_dn + inv_fall/2} 0 {t_end - inv_rise/2} 0 {t_end + inv_rise/2} {vdd})
RDB sdb DNB {r_inv}
.ends comparison

* One pump into its filter; the filter's ground returns through VG, whose current is the charge.
* The filter is this bench's load, written out with the loop filter's devices (cells/lf.spice),
* so that the pump is the only cell the bench holds.
.subckt chain VDD VHOLD params: lead=0
XS up upb dn dnb VDD comparison lead={lead}
XC up upb dn dnb vcp iref 0 0 0 0 0 0 VDD VDD 0 VHOLD VDD 0 cp
II iref 0 20u
XC1 vcp g sky130_fd_pr__cap_mim_m3_1 w=20.5 l=20.5
XR1 vcp vc g sky130_fd_pr__res_high_po w=0.35 l=29
XC2 vc g sky130_fd_pr__cap_mim_m3_1 w=8.3 l=8.3
CW1 vc g 4f
VG g 0 0
.ends chain

* The chain, its offset set by alterparam
.param ref_lead=0
XCH vdd vhold chain lead={ref_lead}
.ic v(xch.vcp)=0.85 v(xch.vc)=0.85

* Icp: one pump, output at 0.85 V, its up switch held on in the first run and its down switch
* in every later one
.param held_up=1
VHU hu 0 {held_up * vdd}
VHUB hub 0 {(1 - held_up) * vdd}
VHD hd 0 {(1 - held_up) * vdd}
VHDB hdb 0 {held_up * vdd}
XCH2 hu hub hd hdb vcph irefh 0 0 0 0 0 0 vdd vdd 0 vhold vdd 0 cp
IIH irefh 0 20u
VOH vcph 0 0.85

.save v(vdd) i(VOH) i(v.xch.vg) v(xch.up) v(xch.upb) v(xch.vcp)
.tran 0.1p 2.4n 0 2p

.control
set num_threads=1

* Step the chain through the offsets, one run each; Icp from the held pump's first two runs
set runs = ( )
foreach ps -5 -4 -3 -2 -1 0 1 2 3 4 5
  alterparam ref_lead = {$ps}p
  reset
  run
  meas tran qq integ i(v.xch.vg) from=0.1n to=2.4n
  set runs = ( $runs $curplot )
  if $ps = -5
    meas tran iu avg i(VOH) from=2.1n to=2.4n
    set uprun = $curplot
    alterparam held_up = 0
  end
  if $ps = -4
    meas tran id avg i(VOH) from=2.1n to=2.4n
    set downrun = $curplot
  end
end
rusage all

let icp = 0.5*(abs({$uprun}.iu) + abs({$downrun}.id))
let icpu = icp*1e6
echo "icp_ua = $&icpu"

* Each run's charge
let q = vector(11)
let k = 0
foreach run $runs
  let q[k] = {$run}.qq
  let k = k + 1
end
let k = 0
foreach label m5 m4 m3 m2 m1 0 p1 p2 p3 p4 p5
  let qf = q[k]*1e15
  echo "q_fc_$label = $&qf"
  let k = k + 1
end

* Find the least charge gain between adjacent offsets
let gmin = 1e9
let k = 0
while k < 10
  let dq = (q[k+1] - q[k]) / (1e-12 * icp)
  if dq lt gmin
    let gmin = dq
  end
  let k = k + 1
end
echo "gain_ratio = $&gmin"

* Find the zero-charge offset
let z = 99
let k = 0
while k < 10
  if (q[k] le 0) and (q[k+1] gt 0)
    let z = k - 5 + q[k] / (q[k] - q[k+1])
  end
  let k = k + 1
end
if q[0] gt 0
  let z = -5 + q[0] / (q[0] - q[1])
end
if q[10] le 0
  let z = 4 + q[9] / (q[9] - q[10])
end
echo "zero_ps = $&z"
.endc
.end
