# cp: the switch drivers parted pfet and nfet conduction at ss

**Seen.** Bench `deadzone` on the committed cells (run A, schematic) gave gate_width_ps = -14.59
at ss against the project's +-10 ps (-6.84 at tt, +0.83 at ff). It also gave early_vs_zero_ps =
+5.45 at ss and -9.16 at ff against +-4 ps (+1.19 at tt). EARLY flipped at +0.5 ps at every
corner, so the miss was in the zero-charge offset (zero_ps -4.95 at ss, +9.66 at ff).

**Cause of the width.** In cp_gate the pfet gate (PG) follows the input stage ON through one
inverter and the nfet gate (NG) through two. With N 0.42/0.15 and P 1.1 in the PG inverter, PG
led NG on both edges, but by more as the switch opened than as it closed. The switch opens on
ON's late edge, which falls through the input inverter's 0.42 um nfet, and NG then waits for
OB to rise and for XMBN to discharge the 4 um switch gate. At ss (1.71 V, 105 C) those two
stages stretched more than the single PG stage did, so the pfet of every switch conducted
11-15 ps less than its nfet.

| lead of PG over NG, VCP switches (run A) | tt | ss | ff |
|---|---|---|---|
| as the switch closes | 16.3 ps | 18.2 ps | 15.4 ps |
| as the switch opens | 22.0-23.1 ps | 29.6-32.7 ps | 14.6 ps |

**Cause of the offset.** The charge left at zero offset is not the PFD's and not the pump's
currents. The UP and DN pulses at the pump's inputs were equal within 0.6 ps (648.9 and 648.4 ps
at ss, 371.0 and 370.7 ps at ff), and the held currents matched within 0.05 % (run A). With the
VCP switch terminals split in a scratch copy at ff, the UP switch delivered 10.29 fC and the DN
switch took 10.44 fC. The rest is the charge that the switches and nodes A and B move while the
driver edges pass, and it depends on the drivers' timing far more at ff than at ss. Single size
changes moved it as follows (scratch runs of one comparison at zero offset, with the estimated
wire loads; charge into the filter).

| change from N 0.42 / P 1.1 | charge ss | charge ff | gate width ss | gate width ff |
|---|---|---|---|---|
| none | +0.103 fC | -0.164 fC | -14.5 ps | -0.4 ps |
| XMAN 0.84 (NG on sooner) | +0.214 fC | +0.102 fC | -44.1 ps | -13.2 ps |
| XMBP 2.6 (NG on sooner) | +0.257 fC | +0.225 fC | -35.2 ps | -18.2 ps |
| XMCN 0.84 (PG on sooner) | +0.029 fC | -0.523 fC | +24.3 ps | +15.1 ps |
| XMCN L 0.3 | +0.040 fC | -0.127 fC | -30.4 ps | -9.2 ps |
| XMAP 2.0 (NG off sooner) | +0.038 fC | -0.298 fC | +16.3 ps | +18.0 ps |
| XMBN 1.2 (NG off sooner) | +0.147 fC | -0.210 fC | +13.5 ps | +10.8 ps |
| XMCP 0.75 (PG off later) | +0.037 fC | -0.229 fC | +12.0 ps | +9.8 ps |

A stronger driver on a closing edge (XMAN, XMBP, XMCN) moves the ff charge 2 to 5 times as far
as the ss charge, while a longer XMCN moves the ss charge more than the ff charge. No single
change brings both corners near zero with the width inside its limit, so the fix combines three,
found in the same scratch deck.

**Fix.** XMAN is 0.7/0.15 (was 0.42/0.15), XMCN 0.42/0.3 (was 0.42/0.15) and XMCP 0.55/0.15 (was
1.1/0.15). PG now trails NG by 3-15 ps on both edges at tt and ss and is within 3.1 ps of it at
ff. The sizes were chosen on the cell as it now stands, without the estimated wire loads on A,
B, VBUF, VCP and the switch gates. Those loads shift the charge (before the fix +0.122, +0.022
and -0.192 fC at ss, tt and ff without them, against +0.103, +0.018 and -0.164 fC with them), so
the extracted pump must be run again.

| scratch, one comparison, no wire loads | tt | ss | ff |
|---|---|---|---|
| charge at zero offset, before | +0.022 fC | +0.122 fC | -0.192 fC |
| charge at zero offset, after | +0.049 fC | +0.014 fC | -0.031 fC |
| gate width, after | +5.6 ps | +2.6 ps | +3.9 ps |

Bench `deadzone` after the fix (runs dz_tt1, dz_ss1 and dz_ff1 at tt, ss and ff, schematic),
with run A before:

| figure | tt | ss | ff |
|---|---|---|---|
| gate_width_ps (limit +-10) | +4.76 (-6.84) | +3.57 (-14.59) | +3.76 (+0.83) |
| early_vs_zero_ps (limit +-4) | +2.81 (+1.19) | +1.75 (+5.45) | -1.53 (-9.16) |
| zero_ps | -2.31 (-0.69) | -1.25 (-4.95) | +2.03 (+9.66) |
| q_fc_0 | +0.060 fC (+0.018) | +0.025 fC (+0.102) | -0.044 fC (-0.175) |
| gain_ratio (dead_zone, at least 0.5) | 0.740 (0.771) | 0.586 (0.589) | 0.587 (0.595) |
| gate_lead_ps | 8.1 (23.1) | 14.6 (32.7) | 3.1 (15.4) |
| make_before_break_ps (at least 10) | 43.0 (26.5) | 66.0 (39.5) | 28.6 (17.0) |
| early_flip_ps | +0.5 (+0.5) | +0.5 (+0.5) | +0.5 (+0.5) |

**Open.** The charge at zero offset is a nearly fixed charge set by the edges, so in picoseconds
it grows as the ICP code falls, and the bench runs code 3 only. The trim nulls it in the loop at
the code in use.
