# div8: the select time-out fired during ALIGN

**Seen.** The loop bench at ff never injected (doc/notes/loop-ff-timeout-during-align.md), and a
loop run at tt with a reference below 90 MHz did the same. A scratch deck of the div bench's
netlist (delay line, counter and PFD on their real loads) with ALIGN held over two REF edges
shows it at tt too, at 80 MHz on band 14 at VC 0.85 V. ALIGN rose at 20 ns and REF started at
24.3 ns. The aligned ring made one cycle a reference period, the time-out latch TO set at 50.0 ns,
and AL released at 54.4 ns. From then on the ring ran free at 8 cycles a reference period and SEL
never rose again.

**Cause.** PH2 is the only discharge of the time-out capacitor. While AL forces the window the
ring stalls between REF edges by design, so PH2 is high for one short cycle a reference period
and the capacitor charges over the stalls. TO clears only while INJ and ALIGN are both low, so
once set it held SEL low through the rest of the run.

After AL's release the ring waits for one more REF edge with the window open (the counter was
loaded with S7 and W is set). That wait is part of the design and lasts at most one reference
period. In the failing loop run it was the last stall before TO fired, because the capacitor
was already charged from ALIGN.

**Fix.** An nfet_01v8 (W = 1 um) gated by AL is placed in parallel with the PH2 discharge device,
so the capacitor is held discharged while AL is high. The wait after AL's release starts from
an empty capacitor and is at most 12.5 ns at 80 MHz, shorter than the shortest time-out
(15.6 ns at ff).

**Runs after the fix.** Scratch deck, tt, ALIGN over two REF edges:

| REF | band, VC | TO | capacitor peak | AL released | first free-running cycle |
|---|---|---|---|---|---|
| 80 MHz | 14, 0.85 V | stays low | 0.56 V | 75.49 ns | REF edge at 86.8 ns, 8 cycles a period after it |
| 100 MHz | 5, 0.85 V | stays low | 0.46 V | 65.35 ns | REF edge at 74.25 ns, 8 cycles a period after it |

The div bench now runs the same two ALIGN cases on the bands it maps for 640 and 800 MHz (rows
div_align_exit and div_align_timeout), with ALIGN from 4 ns, INJ from 6 ns and REF from 10 ns.
In runs div, tt and ss (cells of this change with the first WIN cut, which does not touch the
time-out) TO stayed at about 1 mV and the ring ran 8 cycles to its next window in both cases:

| corner | REF | AL's last fall | first free-running cycle |
|---|---|---|---|
| tt | 80 MHz | 40.91 ns | 41.61 ns |
| tt | 100 MHz | 35.96 ns | 36.64 ns |
| ss | 80 MHz | 43.39 ns | 44.26 ns |
| ss | 100 MHz | 38.35 ns | 39.22 ns |

Note that in the bench AL falls between REF edges and the ring runs free within 0.9 ns, not at
the next REF edge as in the scratch deck, where ALIGN rose with the ring already running. A PH6
edge that no REF edge explains releases AL there. This has not been traced, and the bench's
early ALIGN (before the ring has started) is the first suspect.
