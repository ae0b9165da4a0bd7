# div8: at ss the window opened after the ring's natural edge

**Seen.** Started from the logic's codes at ss, 100 MHz (band 0, ICP 6, the middle hold level)
and taken through ALIGN, the whole transistor MDLL did not take REF: 62 of the 65 REF edges
after ALIGN's release were not injected, the phase error walked round the ring's period and VC
moved by 0.004 mV over the last 16 periods (run A0b, `make acquire`, doc/notes/acquire.md).
Every bench had passed, because each simulated the kit's standard cells from the kit's plain
netlists, with no junction areas and no layout capacitance. With the cells as the kit has laid
them out (extracted, C only), the kit's dfstp_2 takes 885 ps from clock to Q into 30 fF at ss
against 612 ps from its plain netlist (scratch deck ffq, ss).

With the cells as laid out, the div bench at ss (run D0) missed divider_count (0),
select_margin (-1000 ps, no window read), div_slip, div_timeout, div_late_ref and
div_late_win_close, and its new free-running window gave div_window_open -150.3 ps: SELB fell
150 ps after the natural edge had reached the FB leg.

**Cause.** W, the flop that enables the counted window, is clocked by PH0 and must settle
before PH4 rises half a period later, about 610 ps at ss in band 0 at the middle hold level
(818 MHz, run A0b's hold-level deck). As laid out, the kit's set flop takes 885 ps from clock
to Q into the 30 fF of W's load (the series devices of the window and PG gates) at ss (scratch
deck ffq). PG and WB then fall on W, not on PH4, and SELB falls after the natural edge has
passed the FB leg (run D0's free-running window).

Two more paths of kit cells were slow in the same way. WIN (the kit's o21a_2 into the PFD's
window pins) rose only 39 ps before FB at the PFD at ss (the model's window deck, run M1, ss),
and the three inverters that cut WIN after a late REF's natural edge left it high 724 ps after
that edge (div_late_win_close, run D1, ss, against 625 ps).

**Fix** (cells/div8.spice).
- W is registered by a drawn static master-slave flop (div8_wflop) with AL as its set and a
  NAND output stage sized for W's load. W now rises about 420 ps before PH4 at ss (scratch copy
  of the model's window deck, ss).
- WIN is a drawn OAI21 and inverter, sized for a fast rise and a fall close to the kit cell's.
- The late-REF cut takes one inverter after p7d instead of three.
- The benches take the kit's cells as laid out: `[library]` with `parasitics = "c"` in
  signoff/gavotte.toml. Because a listed block brings its kit cells in from the kit's plain
  netlists, the PFD, delay line and select counter are no longer listed cells; every deck and
  script includes their files, as the loop deck includes cells/mdll.spice.

**Result.** The div bench with the cells as laid out (runs D4, each corner, and at the
crossings ss, -40 C and ff, 105 C, 1.71 V; run CA, CI on commit dabfba8, gives div_window_open
and select_margin to 0.1 ps at the three corners, and div_late_win_close 403.7 / 574.1 / 278.5 ps):

| figure | tt | ss | ff | ss, -40 C | ff, 105 C, 1.71 V |
|---|---|---|---|---|---|
| div_window_open (ps, at least 100) | 225.0 | 110.7 | 310.7 | 74.2 | 234.4 |
| select_margin (ps, at least 100) | 192.9 | 71.5 | 269.3 | 45.8 | 200.7 |
| div_late_win_close (ps, at most 625) | 404.7 | 575.5 | 279.3 | 572.3 | 380.5 |

The model's window deck (runs M2) now puts WIN's rise 337 / 248 / 398 ps ahead of FB at the PFD
at tt / ss / ff, and its fall 255 / 390 / 161 ps after it, with REF 61-127 ps late.

At ss, -40 C the free-running window opens 74 ps before the natural edge in band 1: it still
opens before it, but inside the select margin's 100 ps. That crossing is listed with
select_margin's misses there. At ff two rows of the early-REF window miss with the cells as
laid out, as they did before this fix (doc/notes/div8-hold-slow-ff.md).

Run D0 is the div bench with the cells as laid out on the select counter before this fix; runs
D1 and D4 are the bench on the fix as it grew (D1: the W flop alone; D4: the W flop, one
inverter in the cut and the drawn WIN gate, the cells of this change). Runs M1 and M2 are the
model bench on D1's and D4's counter.
