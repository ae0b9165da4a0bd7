# cp: trim LSB too coarse for the pulse overlap

**Seen.** The trim DAC had an LSB of 0.61 % of Icp. With the pulses now ended by the detector's
own reset, the overlap at zero offset is 472 ps at tt and 648 ps at ss (runs deadzone, tt and
ss, overlap_ps), so one code moved the balance point by 2.9 ps at tt and 3.9 ps at ss. EARLY
cannot hold the loop closer than about one LSB, and the budget allows 1.5 ps.

**Cause.** The LSB was sized for the old 700 ps window, before the residual offset of the PFD
and pump was known, and as a fraction of Icp it converts to more picoseconds the longer the
overlap is.

**Fix.** The four positive bits are NMOS mirrors of the NMOS reference at L = 11.5 (0.42, 0.84,
1.68 and 3.36 um wide), and the TRIM4 copy of the PMOS reference is 3.7/2. The coding, the port
and the polarity are unchanged (a positive code adds UP current). A first cut at L = 10.5 with a
4.2/2 TRIM4 copy gave an LSB of 0.256 % at tt, 0.242 % at ss and 0.275 % at ff (pump runs of
another change made on the same cell at the same time), above the 0.24 % that the width ratio
gives.

| figure (run pump, VCP 0.85 V, ICP code 3) | tt | ss | ff |
|---|---|---|---|
| Icp | 29.3 uA | 30.5 uA | 27.9 uA |
| LSB (trim_lsb_pct) | 0.236 % | 0.222 % | 0.253 % |
| code +15 (trim_pos_pct) | +3.44 % | +3.19 % | +3.74 % |
| code -16 (trim_neg_pct) | -3.88 % | -3.70 % | -4.09 % |
| overlap (run deadzone, overlap_ps) | 472 ps | 648 ps | 367 ps |
| LSB as offset | 1.11 ps | 1.44 ps | 0.93 ps |
| range as offset, + / - | 16.2 / 18.3 ps | 20.7 / 24.0 ps | 13.7 / 15.0 ps |
| residual (run deadzone, early_vs_zero_ps) | +1.31 ps | +5.43 ps | -10.32 ps |
| needed, 1.3 x (residual + 2.2 % x overlap) | 15.2 ps (-) | 25.6 ps (-) | 23.9 ps (+) |

**Limit.** With five bits the range is 15 or 16 LSB, so an LSB of at most 1.5 ps at the widest
overlap caps the range at about 3.5 % of the overlap. The range must cover the residual plus
the pump's 3-sigma mismatch with 30 % margin. With 2.2 % for the mismatch that leaves a residual
of about 0.5 % of the overlap (2.3 ps at tt, 3.2 ps at ss, 1.8 ps at ff). At code 3 of the new
ICP DAC (29 uA) the mismatch is larger. A 40-sample pump run at tt made for the ICP DAC
change, on the cells with the gate drivers, gave sigma 0.91 % at 0.5 V and 0.92 % at 0.85 V
(3-sigma 2.7 %), which no 5-bit range with a 1.5 ps LSB can cover with that margin.

A positive residual needs the negative codes (less UP current), a negative one the positive
codes. The range covers tt and misses ss by 1.6 ps and ff by 10 ps, so the residual at ss and
ff must come down before the trim can cover it (note "cp: both switches of a side off through
each edge").
