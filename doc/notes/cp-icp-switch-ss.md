# cp: ICP codes 4-7 collapsed at ss

**Seen.** Pump bench, first cut, `--corner ss --at vout=0.5` (1.71 V, 105 C): icp3_ua = 63.8 but
icp4_ua = 65.6, icp7_ua = 83.2 (tt: 71.7 and 95.2).

**Cause.** The ICP DAC's branch switches (nfet 1/0.15, code bit on the gate) pass the branch
current into NR at 0.72-0.76 V. The 32 uA branch of ICP2 needed more Vgs than 1.71 - 0.76 V
gives at ss with its 1 um width; its PMOS mirror left saturation and the branch delivered about
half its current.

**Fix.** The three switches are 4/0.15. Same bench after the fix, ss, 1.2 V: icp4_ua = 71.8,
icp7_ua = 95.3; at ss 0.5 V: 71.7 and 95.1.
