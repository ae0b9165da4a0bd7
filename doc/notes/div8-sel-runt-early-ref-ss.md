# div8: a SEL runt when REF rises just before the window opens (ss)

**Seen.** In run inject_final_ss (the inject bench at ss, schematic), the offset sweep at the
800 MHz setting (band 0, VC 0.7625 V, ring at 798.7 MHz) counted one window of 0 multiplexer
cycles, so offset_edges read 1. The REF edge 0.3 ring periods early (356.5 ps before the
natural edge, outside the window) rose at 75.89 ns. The window opened with REF high, and SEL
rose to 1.06 V at 76.07 ns and fell again by 76.13 ns, a 60 ps runt. The ring then stalled as
a slip should: SEL rose at REF's fall (81.18 ns) and the next REF edge (85.89 ns) restarted the
ring. The runt crossed half-supply, so the bench saw two SEL rises with no cycle between them.
UP and DN each gave one pulse and the time-out did not fire.

**Cause.** Not traced. The select gate is meant to keep SEL low when REF is already high as
PG falls, because REFO acts in the gate that drives SEL. Here REF crossed half-supply about
180 ps before SEL started to rise, and REFO, one buffer chain later, had not yet held the gate
when PG fell. The tuning of this run put the ring 0.16 % slow, where the earlier tuning at ss
put it 0.35 % fast (zero offset 18.5 ps against 71.8 ps). The swept REF therefore met the
window about 50 ps later than before, inside the race.

**Fix.** Open. Probe PG, REFO and the SEL gate's inner node through this edge, then find the
REF lead at which the runt appears, at ss and at the slow-cold crossing.

**Runs.** `signoff sim signoff/gavotte.toml inject --corner ss` (run inject_final_ss): window
counts [8, 8, 0, 8, ...] at 800 MHz and all 8 at 640 MHz.
