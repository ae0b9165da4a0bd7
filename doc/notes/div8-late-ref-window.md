# div8: a late REF held WIN open for the whole delay

**Seen.** In the loop at ss the quarter-period step (REF late by 2.5 ns) gave DN for the whole
delay and left the loop in a slip cycle (doc/notes/loop-ss-slip-cycle.md). The window, and WIN
with it, stayed open until the late REF was injected, because WIN was the window itself, and the
PFD ends a lone pulse only when WIN falls.

**Cause.** The counter keeps the window open for a late REF by design, so that REF still restarts
the ring (SEL held, W still set, PH4 high while the ring waits). WIN followed the same node, so
the comparison lasted as long as the wait.

**Fix.** WIN is now the window cut by PH7 through five inverters:
WIN = WO & (KB | AL), where KB is p7d (PH7 after the FB-side hold's two inverters) through three
more inv_1, and the gate is an o21a_2. PH7 rises one stage before FB's natural edge and stays
high while the ring waits for REF, so KB falls a fixed delay after the natural edge whatever
REF does. In lock the window's own close (SELB's rise) or KB comes first. AL keeps WIN equal to
the window during ALIGN, as before.

The delay has an upper bound as well. KB must be back high when the next window opens, about
T/2 - a after PH7's fall, or WIN rises late. That gap is smallest at ff, 640 MHz, where a is
largest, and it has not been run there with this cut. Every number below comes from the
schematic.

| run | corner | WIN rise / fall, 640 MHz setting (ps from FB's natural edge) | WIN rise / fall, 800 MHz setting | WIN fall, late REF | late_ok |
|---|---|---|---|---|---|
| run div, ss | ss | -108 / 513 | +45 / 525 | 545 ps | 1 |
| scratch deck of the div bench's netlist, band 0 at 796 MHz | ss | not run | +21 / 516-521 | 540 ps (REF 2511 ps after FB) | 1 |
| scratch deck of the div bench's netlist, band 15 at 0.85 V, 803 MHz | ff | not run | -233 / 268-269 | 267 ps (REF 2495 ps after FB) | 1 |

In the ss scratch run p7d fell 439 ps before FB's natural edge and rose 192 ps after it, and
SELB fell 125 ps before it. The div bench at tt has not yet been run with this cut.
Note that these times are taken from the ring node d4n. The PFD sees FB through the FBO tap,
which lags d4n by about 215 ps at ss, so WIN rises well before FBO at every setting above.

**Earlier cuts, not kept.**
- WIN = window & !PH7e, PH7d delayed by two more inverters (10 fF each). At tt it behaved (run
  div, tt: WIN from -75 to 441 ps around FB's natural edge at 800 MHz, from -246 to 420 ps at
  640 MHz, 468 ps after it for the quarter-period late REF, late_ok 1). At ss WIN rose 131 ps
  after FB at 800 MHz and only 43 ps before it at 640 MHz, and closed 663 ps after FB for the
  late REF (run div, ss, first cut, with the delay line as it then stood).
- WIN = window & (H | HD), HD being H through two inverters (10 fF each), one o21a_2. In run
  div, ss WIN made no edge in the injected and scenario runs, and ckd_ratio read 0. The delay
  line was being changed in the working tree during that run, and ckd_ratio (INJ low) does not
  depend on WIN, so the run is not taken as evidence against the cut.

**Bench.** The scenario's eighth REF period is a quarter period late. The bench prints WIN's
rise and fall against FB's natural edge (xdl.d4n, not the FBO tap) with REF meeting FB at 640
and 800 MHz (win_rise_*_ps, win_fall_*_ps), WIN's fall after the natural edge in the late window
(late_win_fall_ps) and late_ok. Rows div_late_ref (late_ok at least 1) and div_late_win_close
(late_win_fall_ps at most 625 ps) judge the last two.
