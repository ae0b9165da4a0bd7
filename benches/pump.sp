* pump: DC currents of the buffered charge pump (cells/cp.spice), by operating points
*
* The output VCP is held at {vout} by a voltage source; the current into that source is the
* pump's output current. Stimulus (bench only): IREF is sunk by an ideal 20 uA DC source behind
* 2 kohm (the bias block's sink and its wire; the diode-connected PMOS in the pump sets the pin
* voltage); UP/UPB/DN/DNB, TRIM[4:0], ICP[2:0] and HOLD are rail-level DC sources, changed by
* alter between operating points. A run keeps its mismatch sample across the alters, so every
* figure of one run belongs to the same sample. A mismatch sample (MC_MM_SWITCH set to 1 by the
* sign-off) prints mismatch_pct alone, from the same two operating points.
*
* Figures (currents in uA, positive into VCP for Iup and out of VCP for Idn):
*   iup_ua, idn_ua     UP on / DN on alone, ICP code 3, trim code 0
*   mismatch_pct       (Iup - Idn) / ((Iup + Idn) / 2) * 100
*   ileak_na           current into VCP with UP and DN both off
*   iboth_na           current into VCP with UP and DN both on (Iup - Idn, the locked state)
*   icp0_ua..icp7_ua   (Iup + Idn) / 2 at each ICP code, trim 0 (DR-10: one output pair)
*   icp_mm_max_pct     largest |mismatch_pct| over the eight ICP codes, trim 0
*   trim_pos_pct       change of (Iup - Idn)/mean from trim 0 to trim +15 (01111)
*   trim_neg_pct       the same to trim -16 (10000)
*   trim_lsb_pct       (trim_pos_pct - trim_neg_pct) / 31
*   idd_ua             supply current in the idle state, ICP code 3
* Output voltage: default 0.85 V; signoff's own .param vout (0.5, 0.85, 1.2 V) comes later and wins.
.param vout=0.85

Vdd vdd 0 {vdd}
Vout vcp 0 {vout}
* IREF: bias block's 20 uA sink, 2 kohm of wire and source resistance
Rref iref irefs 2k
Iref irefs 0 20u
Vup up 0 0
Vupb upb 0 {vdd}
Vdn dn 0 0
Vdnb dnb 0 {vdd}
Vt4 t4 0 0
Vt3 t3 0 0
Vt2 t2 0 0
Vt1 t1 0 0
Vt0 t0 0 0
Vi2 i2 0 0
Vi1 i1 0 {vdd}
Vi0 i0 0 {vdd}
Vhold hold 0 0
* VHOLD: the bias block's divider tap (high impedance; the pump buffers it)
Rvh vhold vhs 50k
Vvh vhs 0 0.85
Xcp up upb dn dnb vcp iref t4 t3 t2 t1 t0 i2 i1 i0 hold vhold vdd 0 cp

* Run kind and rail level for the control section
.csparam mismatch_run = {MC_MM_SWITCH}
.csparam rail = {vdd}

.control
* Mismatch samples: only UP alone and DN alone. Each op starts from scratch, so these two give the
* same currents as in the full sequence, and the 20 other operating points (14 of a 17 s run) are
* left out of the 120 sample runs.
if mismatch_run > 0.5
  let vh = rail
  set vh = $&vh
  alter vup dc = $vh
  alter vupb dc = 0
  alter vdn dc = 0
  alter vdnb dc = $vh
  op
  let iup = i(vout)
  set iup = $&iup
  alter vup dc = 0
  alter vupb dc = $vh
  alter vdn dc = $vh
  alter vdnb dc = 0
  op
  let idn = -i(vout)
  set idn = $&idn
  let mismatch_pct = ($iup - $idn) / (($iup + $idn) / 2) * 100
  echo "mismatch_pct = $&mismatch_pct"
else
  * Each op makes a new plot, so results are kept as global strings (set) between them.
  * Rail level for the logic inputs: vdd is not readable here, so take it from the supply.
  * --- idle (UP and DN off): supply current, leakage into VCP
  op
  let vh = v(vdd)
  set vh = $&vh
  let idd_ua = -i(vdd) * 1e6
  set idd_ua = $&idd_ua
  let ileak_na = i(vout) * 1e9
  set ileak_na = $&ileak_na
  * --- ICP code 3, trim 0: UP alone, both on, DN alone
  alter vup dc = $vh
  alter vupb dc = 0
  alter vdn dc = 0
  alter vdnb dc = $vh
  op
  let iup = i(vout)
  set iup = $&iup
  alter vup dc = $vh
  alter vupb dc = 0
  alter vdn dc = $vh
  alter vdnb dc = 0
  op
  let iboth_na = i(vout) * 1e9
  set iboth_na = $&iboth_na
  alter vup dc = 0
  alter vupb dc = $vh
  alter vdn dc = $vh
  alter vdnb dc = 0
  op
  let idn = -i(vout)
  set idn = $&idn
  * --- ICP code 0 (ICP2..0 = 000), trim 0: (Iup + Idn) / 2
  alter vi0 dc = 0
  alter vi1 dc = 0
  alter vi2 dc = 0
  alter vup dc = $vh
  alter vupb dc = 0
  alter vdn dc = 0
  alter vdnb dc = $vh
  op
  let iu0 = i(vout)
  set iu0 = $&iu0
  alter vup dc = 0
  alter vupb dc = $vh
  alter vdn dc = $vh
  alter vdnb dc = 0
  op
  let id0 = -i(vout)
  set id0 = $&id0
  * --- ICP code 1 (ICP2..0 = 001), trim 0: (Iup + Idn) / 2
  alter vi0 dc = $vh
  alter vi1 dc = 0
  alter vi2 dc = 0
  alter vup dc = $vh
  alter vupb dc = 0
  alter vdn dc = 0
  alter vdnb dc = $vh
  op
  let iu1 = i(vout)
  set iu1 = $&iu1
  alter vup dc = 0
  alter vupb dc = $vh
  alter vdn dc = $vh
  alter vdnb dc = 0
  op
  let id1 = -i(vout)
  set id1 = $&id1
  * --- ICP code 2 (ICP2..0 = 010), trim 0: (Iup + Idn) / 2
  alter vi0 dc = 0
  alter vi1 dc = $vh
  alter vi2 dc = 0
  alter vup dc = $vh
  alter vupb dc = 0
  alter vdn dc = 0
  alter vdnb dc = $vh
  op
  let iu2 = i(vout)
  set iu2 = $&iu2
  alter vup dc = 0
  alter vupb dc = $vh
  alter vdn dc = $vh
  alter vdnb dc = 0
  op
  let id2 = -i(vout)
  set id2 = $&id2
  * --- ICP code 3 (ICP2..0 = 011), trim 0: (Iup + Idn) / 2
  alter vi0 dc = $vh
  alter vi1 dc = $vh
  alter vi2 dc = 0
  alter vup dc = $vh
  alter vupb dc = 0
  alter vdn dc = 0
  alter vdnb dc = $vh
  op
  let iu3 = i(vout)
  set iu3 = $&iu3
  alter vup dc = 0
  alter vupb dc = $vh
  alter vdn dc = $vh
  alter vdnb dc = 0
  op
  let id3 = -i(vout)
  set id3 = $&id3
  * --- ICP code 4 (ICP2..0 = 100), trim 0: (Iup + Idn) / 2
  alter vi0 dc = 0
  alter vi1 dc = 0
  alter vi2 dc = $vh
  alter vup dc = $vh
  alter vupb dc = 0
  alter vdn dc = 0
  alter vdnb dc = $vh
  op
  let iu4 = i(vout)
  set iu4 = $&iu4
  alter vup dc = 0
  alter vupb dc = $vh
  alter vdn dc = $vh
  alter vdnb dc = 0
  op
  let id4 = -i(vout)
  set id4 = $&id4
  * --- ICP code 5 (ICP2..0 = 101), trim 0: (Iup + Idn) / 2
  alter vi0 dc = $vh
  alter vi1 dc = 0
  alter vi2 dc = $vh
  alter vup dc = $vh
  alter vupb dc = 0
  alter vdn dc = 0
  alter vdnb dc = $vh
  op
  let iu5 = i(vout)
  set iu5 = $&iu5
  alter vup dc = 0
  alter vupb dc = $vh
  alter vdn dc = $vh
  alter vdnb dc = 0
  op
  let id5 = -i(vout)
  set id5 = $&id5
  * --- ICP code 6 (ICP2..0 = 110), trim 0: (Iup + Idn) / 2
  alter vi0 dc = 0
  alter vi1 dc = $vh
  alter vi2 dc = $vh
  alter vup dc = $vh
  alter vupb dc = 0
  alter vdn dc = 0
  alter vdnb dc = $vh
  op
  let iu6 = i(vout)
  set iu6 = $&iu6
  alter vup dc = 0
  alter vupb dc = $vh
  alter vdn dc = $vh
  alter vdnb dc = 0
  op
  let id6 = -i(vout)
  set id6 = $&id6
  * --- ICP code 7 (ICP2..0 = 111), trim 0: (Iup + Idn) / 2
  alter vi0 dc = $vh
  alter vi1 dc = $vh
  alter vi2 dc = $vh
  alter vup dc = $vh
  alter vupb dc = 0
  alter vdn dc = 0
  alter vdnb dc = $vh
  op
  let iu7 = i(vout)
  set iu7 = $&iu7
  alter vup dc = 0
  alter vupb dc = $vh
  alter vdn dc = $vh
  alter vdnb dc = 0
  op
  let id7 = -i(vout)
  set id7 = $&id7
  * --- back to ICP code 3
  alter vi2 dc = 0
  alter vi1 dc = $vh
  alter vi0 dc = $vh
  * --- trim pos: TRIM4..0 = 01111
  alter vt4 dc = 0
  alter vt3 dc = $vh
  alter vt2 dc = $vh
  alter vt1 dc = $vh
  alter vt0 dc = $vh
  alter vup dc = $vh
  alter vupb dc = 0
  alter vdn dc = 0
  alter vdnb dc = $vh
  op
  let iu_pos = i(vout)
  set iu_pos = $&iu_pos
  alter vup dc = 0
  alter vupb dc = $vh
  alter vdn dc = $vh
  alter vdnb dc = 0
  op
  let id_pos = -i(vout)
  set id_pos = $&id_pos
  * --- trim neg: TRIM4..0 = 10000
  alter vt4 dc = $vh
  alter vt3 dc = 0
  alter vt2 dc = 0
  alter vt1 dc = 0
  alter vt0 dc = 0
  alter vup dc = $vh
  alter vupb dc = 0
  alter vdn dc = 0
  alter vdnb dc = $vh
  op
  let iu_neg = i(vout)
  set iu_neg = $&iu_neg
  alter vup dc = 0
  alter vupb dc = $vh
  alter vdn dc = $vh
  alter vdnb dc = 0
  op
  let id_neg = -i(vout)
  set id_neg = $&id_neg
  * --- figures
  let iup_ua = $iup * 1e6
  let idn_ua = $idn * 1e6
  let mismatch_pct = ($iup - $idn) / (($iup + $idn) / 2) * 100
  let mm_pos = ($iu_pos - $id_pos) / (($iu_pos + $id_pos) / 2) * 100
  let mm_neg = ($iu_neg - $id_neg) / (($iu_neg + $id_neg) / 2) * 100
  let trim_pos_pct = mm_pos - mismatch_pct
  let trim_neg_pct = mm_neg - mismatch_pct
  let trim_lsb_pct = (trim_pos_pct - trim_neg_pct) / 31
  * largest |mismatch| over the eight ICP codes (trim 0)
  let mmc = 0
  let m0 = abs(($iu0 - $id0) / (($iu0 + $id0) / 2) * 100)
  if m0 > mmc
    let mmc = m0
  end
  let m1 = abs(($iu1 - $id1) / (($iu1 + $id1) / 2) * 100)
  if m1 > mmc
    let mmc = m1
  end
  let m2 = abs(($iu2 - $id2) / (($iu2 + $id2) / 2) * 100)
  if m2 > mmc
    let mmc = m2
  end
  let m3 = abs(($iu3 - $id3) / (($iu3 + $id3) / 2) * 100)
  if m3 > mmc
    let mmc = m3
  end
  let m4 = abs(($iu4 - $id4) / (($iu4 + $id4) / 2) * 100)
  if m4 > mmc
    let mmc = m4
  end
  let m5 = abs(($iu5 - $id5) / (($iu5 + $id5) / 2) * 100)
  if m5 > mmc
    let mmc = m5
  end
  let m6 = abs(($iu6 - $id6) / (($iu6 + $id6) / 2) * 100)
  if m6 > mmc
    let mmc = m6
  end
  let m7 = abs(($iu7 - $id7) / (($iu7 + $id7) / 2) * 100)
  if m7 > mmc
    let mmc = m7
  end
  let icp_mm_max_pct = mmc
  let icp0_ua = ($iu0 + $id0) / 2 * 1e6
  let icp1_ua = ($iu1 + $id1) / 2 * 1e6
  let icp2_ua = ($iu2 + $id2) / 2 * 1e6
  let icp3_ua = ($iu3 + $id3) / 2 * 1e6
  let icp4_ua = ($iu4 + $id4) / 2 * 1e6
  let icp5_ua = ($iu5 + $id5) / 2 * 1e6
  let icp6_ua = ($iu6 + $id6) / 2 * 1e6
  let icp7_ua = ($iu7 + $id7) / 2 * 1e6
  echo "iup_ua = $&iup_ua"
  echo "idn_ua = $&idn_ua"
  echo "mismatch_pct = $&mismatch_pct"
  echo "ileak_na = $ileak_na"
  echo "iboth_na = $iboth_na"
  echo "idd_ua = $idd_ua"
  echo "icp0_ua = $&icp0_ua"
  echo "icp1_ua = $&icp1_ua"
  echo "icp2_ua = $&icp2_ua"
  echo "icp3_ua = $&icp3_ua"
  echo "icp4_ua = $&icp4_ua"
  echo "icp5_ua = $&icp5_ua"
  echo "icp6_ua = $&icp6_ua"
  echo "icp7_ua = $&icp7_ua"
  echo "icp_mm_max_pct = $&icp_mm_max_pct"
  echo "trim_pos_pct = $&trim_pos_pct"
  echo "trim_neg_pct = $&trim_neg_pct"
  echo "trim_lsb_pct = $&trim_lsb_pct"
end
.endc
.end
