# div8: at ff an early REF's SEL falls before the FB-side hold takes it

**Seen.** With the kit's cells as laid out, the div bench at ff misses two rows that it met on
the kit's plain netlists: div_early_ref_edges 8 (at most 0) and div_fall_after_fb 21.5 ps (at
least 100), in run 5's window with REF early by a - 30 ps. The select counter before the W flop
gives the same, 8 and 20.0 ps (run D0, ff), so the cells as laid out, not that change, moved
them. At ff, 105 C, 1.71 V both rows hold (0 and 309 ps, run D4).

**Cause.** H = !(WB | PH7d) holds SEL after an early REF until PH7d rises. H is the kit's
nor2_1, and it drives the 10 um pfet of WB's pull-up, the WB hold nfet and HB. As laid out, its
two series pfets took 290 ps to lift H to half-supply at ff (scratch copy of the div bench, ff,
run 5: WB fell at 21.595 ns, H crossed 0.95 V at 21.881 ns). PG rose on the injected edge at
21.906 ns, before H had taken the hold, so SEL fell 20 ps after FB, and the multiplexer output
carried runts.

**Attempt** (one, not kept). H from a drawn NOR2 (pfets W=3 in series, nfets W=1) fixes ff:
div_early_ref_edges 0 and div_fall_after_fb 299 ps (run D5, ff). But with a working hold the
window now closes on PH7d at every corner, and at ss that is late: SEL's fall moves from 486 to
657 ps after the injected edge, SELB rises after the multiplexer's inputs fall at 800 MHz (the
both-high margins of run 3 read -42 to -94 ps) and select_margin is not read (run D5, ss). With
p7a's load cut from 8 to 2 fF the same margins read +10 to +59 ps (run D6, ss), still below
the row. The hold's delay (PH7d) would have to follow the ring's period rather than gate delays,
which these cells do not give; H stays the kit's nor2_1 and both rows at ff stand in
signoff/pending.
