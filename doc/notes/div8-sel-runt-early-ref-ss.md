# div8: a SEL runt when REF rises just before the window opens (ss)

**Seen.** In run inject_final_ss (the inject bench at ss, schematic), the offset sweep at the
800 MHz setting (band 0, VC 0.7625 V, ring at 798.7 MHz) counted one window of 0 multiplexer
cycles, so offset_edges read 1. The REF edge 0.3 ring periods early (356.5 ps before the
natural edge, outside the window) rose at 75.89 ns. The window opened with REF high, and SEL
rose to 1.06 V at 76.07 ns and fell again by 76.13 ns, a 60 ps runt. The ring then stalled as
a slip should: SEL rose at REF's fall (81.18 ns) and the next REF edge (85.89 ns) restarted the
ring. The runt crossed half-supply, so the bench saw two SEL rises with no cycle between them.
UP and DN each gave one pulse and the time-out did not fire.

**Cause.** Traced in a scratch run on the schematic blocks and the extracted pump (probe/ss: run AA's sweep800 deck at ss, stopped at 90 ns,
with REF, REFO, PG, SEL and SELN saved; the same edges as run AA). REF at the dline's input
crossed half-supply at 75.680 ns; PH4 rose at 75.946 ns and PG fell at 76.003 ns; REFO, the
delay line's REF tap, rose only at 76.085 ns, 405 ps after REF. So as PG fell, REFO was still
low, and SEL began to rise through the REFO - PG PMOS pair. 82 ps later REFO rose, cut that
pull-up and pulled SEL down through its REFO nfet; SEL had reached 1.00 V (half-supply is 0.855 V
at ss) and crossed it from 76.069 to 76.138 ns, but SELN never fell below 1.61 V, so the hold
branch never took over. The gate makes the slip decision on REFO against PG with no
regeneration: any REF edge whose REFO arrives within a few tens of ps of PG's fall leaves a
partial SEL, and at ss REFO lags REF by about 400 ps, so the race sits at REF about 320 ps ahead
of PG's fall, which the sweep's edge 0.3 ring periods early reaches with this tuning. The
tuning of this run put the ring 0.16 % slow, where the earlier tuning at ss put it 0.35 % fast
(zero offset 18.5 ps against 71.8 ps), so the swept REF met the window about 50 ps later than
before, inside the race. Another tuning would move the race to another REF lead, not remove it.

**Fix.** Open; the cells are unchanged. A sweep of the REF edge around the race (scratch race
decks: run AA's sweep800 deck at ss, stopped at 78 ns, the edge 0.3 ring periods early moved
by a step) shows how wide it is. On the present gate every step from -48 to +44 ps in 4 ps steps
left a partial SEL. Its peak grew from 0.41 V to 1.56 V, it stayed above half-supply for up to
380 ps, and from +36 ps on the REF edge passed the multiplexer while SEL was at 1.2-1.5 V. At
+48 ps SEL completed after a 0.19 V dip. The largest SEL that did not complete reached 1.56 V.

Three regenerative gates were tried in scratch and not kept:

1. A skewed feedback inverter on SEL (nfet W=2-3, regular or low-Vt, pfet W=0.42) that cut the
   REFO pull-down and held SEL's pull-up. SEL still stopped at up to 0.86 V and fell back,
   because SEL rises as fast as REFO cuts it off and the inverter answers too late.
2. A cross-coupled pair, PG = !((PH4 & U | V) & RS) and RS = !(REFO & PG), with SEL charged
   from RS through the PG PMOS so that it moves only once the pair has resolved. Every step of
   the race sweep gave a clean SEL (1 ps steps from -189 to -181 ps, 10 ps steps from -210 to
   -160 ps). SEL stayed low up to -190 ps and rose fully from -189 ps, at worst 677 ps after
   PH4. The inject bench at ss met offset_edges (0, all windows 8, scratch run inject_ss on this
   cell). The div bench at ss (scratch run div_ss on this cell) missed two rows, though.
   select_margin read 89.4 ps because a fell from 142.5 to 117.3 ps, since PG now falls through
   a four-high stack and SEL charges from RS. div_slip read 0 because REF early by a + 250 ps
   was injected. RS carries the stack's input and SEL's path, so it falls about 100 ps after
   REFO rises, which moves the slip point about 200 ps earlier in REF. A stronger and lighter
   RS moved the point back by 40-90 ps but slowed SEL's rise by another 11 ps. With SEL
   charged from VDD instead, the pair hung mid-rail for up to 300 ps and SEL followed PG to as
   much as 1.39 V.
3. The present gate with its hold branch and REFO cut driven from a small copy of itself,
   K = !PG & (!REFO | K) (W=1-2, with a skewed inverter). K decides sooner than SEL, but SEL's
   own pull-up is still cut by REFO. SEL completed from +20 ps instead of +48 ps, and a SEL
   that did not complete still reached 1.16 V.

A fix must keep both figures that the present gate gets from REFO acting in SEL's own
pull-up: the slip point at a + tap + one gate (the div bench's div_slip row) and SEL's rise
time. So the regeneration must stay off SEL's rise path.

**Runs.** `signoff sim signoff/gavotte.toml inject --corner ss` (run inject_final_ss): window
counts [8, 8, 0, 8, ...] at 800 MHz and all 8 at 640 MHz.
Scratch run probe/ss: the inject bench's sweep800 deck of run AA (`.ci/run` on 27bec42), at ss,
run alone in ngspice to 90 ns with REF, REFO, PG, SEL, SELN, PH4, W and FBO saved.
Scratch race decks: run AA's sweep800 deck at ss with the REF edge moved and the cell under
test swapped in, four at a time, 75 s each.
