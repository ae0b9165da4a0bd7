# cp: both switches of a side off through each edge

**Seen.** With TRIM at 0, the PFD and pump balanced their charge away from EARLY's flip, by a
different amount at every corner (deadzone.early_vs_zero_ps -19.8 ps at tt, +38.4 ps at ss and
-42.3 ps at ff, runs deadzone with the cells as left after the window stretch). The note "pfd:
PFD and pump balance away from the arbiter's flip" traced this to the switch drive. UP, UPB, DN
and DNB drove the switch gates directly. Node A conducts mostly through its pfets and node B
mostly through its nfets, so the UP side followed UPB and UP at a low threshold while the DN side
followed DN and DNB at a high one. Both switches of a side were off for part of every edge, and
A rose to 1.15 V while B fell to 0.53 V (scratch runs, ss).

**Cause.** A transmission gate is off while its gate signals are near mid-supply, so any pair
that crosses there opens the side for the length of the edge, whatever its shape. A pair that
crosses together is not enough. The gap differs between A and B because the two sides turn on
through different devices at different thresholds.

**Fix.** Every switch has its own gate driver in the pump (cp_gate). The driver's input stage is
a high-threshold inverter, so the switch that closes turns on early and the one that opens turns
off late. Its nfet gate follows through two inverters and its pfet gate through one, sized so
that both devices of a switch conduct for the same time. The PFD outputs now drive only these
drivers. No port of the pump changed.

| scratch run, one comparison at zero offset, TRIM 0, Icp 64 uA | tt | ss | ff |
|---|---|---|---|
| net charge as offset, before (PFD pairs on the switch gates) | -17 ps | +30 ps | -33 ps |
| net charge as offset, drivers as built | +1.1 ps | | -2.1 ps |
| highest A, lowest B | 1.01 V, 0.71 V | | 0.93 V, 0.74 V |
| pfet gate lead over nfet gate, both edges | 21-26 ps | | 18-20 ps |

Bench `deadzone` on the cells as left by this change (which include the new ICP DAC, so Icp
at code 3 is about 29 uA, and the EARLY capture change of note "pfd: EARLY flips at +3.5 ps at
ss with the counter's window"), WIN at the tt pair at every corner:

| figure (runs deadzone) | tt | ss | ff |
|---|---|---|---|
| early_vs_zero_ps (limit +-4) | +1.31 | +5.43 | -10.32 |
| zero_ps | -0.81 | -3.93 | +9.82 |
| early_flip_ps | +0.5 | +1.5 | -0.5 |
| q_fc_0 (charge at zero offset) | +0.020 fC | +0.101 fC | -0.175 fC |
| icp_ua | 29.3 | 30.5 | 27.9 |
| gain_ratio | 0.76 | 0.81 | 0.59 |
| overlap_ps | 472 | 648 | 367 |
| gate_width_ps | -6.8 | -14.6 | +0.8 |
| gate_lead_ps | 23.1 | 32.7 | 15.4 |
| make_before_break_ps | 26.5 | 39.5 | 17.0 |

**Open.** The row is met at tt and missed at ss and ff. The charge left at zero offset is a
nearly fixed charge (+0.1 fC at ss, -0.13 to -0.18 fC at ff in the scratch deck at 64 uA and
the bench at 28 uA), so its offset in picoseconds doubled when Icp at code 3 went from 64 to
29 uA, and it will grow again at the lower codes. A trim set as a fraction of Icp cannot follow
that from code to code. At ss the pfet gate conducts 14.6 ps less than its nfet gate on one
switch (gate_width_ps). The scratch runs at 64 uA gave +0.4 ps at tt and -1.0 ps at ss with the
pfet-gate inverter at P 0.9 instead of 1.1, which points that way, but 0.9 has not been run on
the bench. At ff the width is matched and the charge still comes out 0.18 fC short on the UP
side, which has not been traced.

**Tried, not adopted** (same scratch deck, net charge as offset at tt / ss / ff):

| change | tt | ss | ff |
|---|---|---|---|
| a high-threshold inverter on each nfet gate and a low-threshold one on each pfet gate | +2.4 ps | +4.6 ps | +0.5 ps |
| the same, with matched inverters added after the PFD's two branches | +5.4 ps | +2.4 ps | |
| pfet gate as the inverse of the nfet gate (lags by 33-46 ps) | -2.1 ps | -2.4 ps | +0.5 ps |
| pfet gate inverter at L = 0.25 (rise 43 ps slower than fall) | -3.1 ps | | |

The first two leave each switch's nfet and pfet gates with different timing, which the PFD's
pair shapes then set. The third keeps the widths equal but lags by more than the edge, and A
and B moved further (B to 0.65 V at ss).
