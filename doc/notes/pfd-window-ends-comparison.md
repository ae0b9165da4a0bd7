# pfd: the window ended the comparison

**Seen.** In the locked loop at tt, WIN fell 364 ps after REFO's rise and the detector's reset
(RSTB) fell at 468 ps. That was only 57 ps after the FB flop fired, so every comparison was
ended by the window and not by its own reset (third review, R3-1). A scratch deck of one
comparison at zero offset with the same window (PFD into the pump and filter, cells as at
commit 8beba25) repeated this at tt: both flop outputs rose at 367 ps, RSTB fell at 469 ps and
the pulses at the pump were 290 ps wide. At ss RSTB fell at 491 ps, before the flop outputs
rose at 518 ps, so the reset was already asserted while the flops fired. A late REF made the
matching fault (R3-4). The window stayed open until REF came, so DN lasted the whole delay.

**Cause.** The window term of the reset NOR was WIN itself. The path from WIN's fall to RSTB
(a nand2 and the nor2) is about 105 ps at tt. The path from FB's edge to RSTB (gate, flop, AND,
delay cell, NOR) is about 620 ps. Any window that closes less than about 500 ps after the later
edge therefore cuts the comparison short, and in the loop it closes about 320 ps after.

**Fix.** WIN's fall reaches the reset through a three-stage stretcher (WSD). Each stage is the
OR of WIN and the previous stage through a clkdlybuf4s15, so it adds its delay to the fall
alone. The window term is an o21ai of WIN, WSD and DONEB, and DONE is cleared by WSD. WIN's rise
still reaches RSTB through two gates, which keeps the release margin. The gating of REFO and
FBO still uses WIN (through its buffer), so an edge after WIN's fall clocks nothing.

A first version used two clkdlybuf4s50 cells in series as the stretch. At ss their delay
(about 1 ns) is longer than the 600 ps window, so the delayed copy rose only after WIN had
fallen. The reset dropped in the gap and the flops were released again 1.9-2.2 ns after the
edge (scratch run, ss, WIN 250 ps after FB). Because each stage of the OR chain is back high
while WIN still is, the stretch holds for any window longer than one stage (about 230 ps at tt).

| figure (scratch deck, zero offset, times from FB's edge) | tt | ss | ff |
|---|---|---|---|
| RSTB fall, before (window) | 469 ps | 491 ps | 455 ps |
| own reset delay output (RD2) rise, after | 594 ps | 829 ps | 467 ps |
| RSTB fall, after (own reset) | 639 ps | 890 ps | 500 ps |
| WSD fall, after (WIN falls at 364 ps) | 1170 ps | 1488 ps | 972 ps |
| UP width at the pump, after | 468 ps | 642 ps | 367 ps |

The window gate sets the least b the detector needs. FB must pass the AND with the buffered WIN
before that closes. At ss, WIN falling 200 ps after FB lost the FB edge, while 250 ps clocked
both flops (scratch runs, ss). Bench `pfd` copy T checks a close 300 ps after FB. Beyond that
least b, the PFD does not depend on when WIN falls.

With REF late and WIN falling b after FB, the FB flop starts DN and the stretched close ends it.
REF then arrives with WIN low and gives no pulse. Bench `pfd` (copies D and T, cells as left
here) gave the following.

| figure | tt | ss | ff |
|---|---|---|---|
| DN pulses in the two late windows, UP pulses | 2, 0 | 2, 0 | 2, 0 |
| DN width, REF 1 ns or 2.5 ns late (b = 364 ps) | 1182 ps | 1478 ps | 984 ps |
| 2.5 ns case minus 1 ns case | -0.8 ps | -2.2 ps | +1.0 ps |
| DN fall after WIN's fall | 1331 ps | 1826 ps | 1018 ps |
| own reset margin, WIN 300 ps after FB | 512 ps | 597 ps | 448 ps |
| RSTB after WIN's fall, lock timing | 275 ps | 527 ps | 132 ps |

The own reset margin is about twice what one stage of the stretcher adds. One stage could
therefore come out, which would shorten a late REF's DN by about 270 ps (tt) and 375 ps (ss).
That change has not been run.
