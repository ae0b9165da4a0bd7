# dline: FBO carries a dummy of the select counter's REFO load

**Seen.** REFO drives the select counter's SEL gate and its slip and4 as well as the PFD,
while FBO drives the PFD alone. As a result REF's tap was about 30 ps late and the loop nulled
the wrong edges (doc/notes/dline-tap-loads.md).

**Fix.** The ports stay as they are. Inside dline, FBO now drives a copy of the counter's
REFO inputs as they stand in cells/div8.spice:

| counter device on REFO | dummy on FBO | how it is biased |
|---|---|---|
| xs1, pfet_01v8 W 12, drain to xs2 (W 2, gate SELN) | XFDP, W 12, drain to XFDP2 (W 2, gate seln) | the same |
| xs7, nfet_01v8 W 3, drain SEL, source through xs8 (W 3) and xs9 (W 4), both gated by SELN | XFDN, XFDN2, XFDN3, the same sizes and gates | the same |
| and4_1 input B, A = WO, C = SELN | and4_1 input B, A = SEL, C = seln | A follows the window in lock and stays low in free run, as WO does |

Because the dummy's drains and side inputs follow SEL, the match holds in free run and in lock.
If div8 changes these devices, the dummy must be changed with them.

**Result.** The ring bench times REFO from rp and FBO from d4n (rising, steps of T/500) at the
band nearest 800 MHz at each hold level and prints the worst difference as `tap_diff_ps`.

| corner | run | REFO (ps, 0.85 V) | FBO (ps, 0.85 V) | difference, 0.65 / 0.85 / 1.05 V (ps) |
|---|---|---|---|---|
| tt | run ring, tt | 172.8 | 172.3 | 0.23 / 0.43 / 0.49 |
| ss | run ring, ss | 217.0 | 215.1 | 1.45 / 1.94 / 2.25 |

All figures are from the schematic. The difference fell from about 30 ps to under 2.3 ps,
but at ss it is above the ±0.75 ps given to the taps. The loads are copies, so the rest is
thought to come from the legs' input edges: rp is driven by the replica stage from the
splitter's fast edges, and d4n by D4 from D3's starved edges. This has not been checked.
