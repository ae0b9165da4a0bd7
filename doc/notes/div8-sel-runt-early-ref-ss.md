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

**Fix.** Open. The decision needs regeneration: a SEL gate whose partial rise either completes or
is pulled back below the multiplexer's threshold (a mutual-exclusion element between REFO's rise
and PG's fall, or a hold branch that takes over before SEL reaches the multiplexer), run through
the div, inject, deadzone and loop benches and the crossings.

**Runs.** `signoff sim signoff/gavotte.toml inject --corner ss` (run inject_final_ss): window
counts [8, 8, 0, 8, ...] at 800 MHz and all 8 at 640 MHz.
Scratch run probe/ss: the inject bench's sweep800 deck of run AA (`.ci/run` on 27bec42), at ss,
run alone in ngspice to 90 ns with REF, REFO, PG, SEL, SELN, PH4, W and FBO saved.
