# div8: the first REF edge after ALIGN's release is not injected

**Seen.** Run align, tt (cells/div8.spice of 04:05 UTC, cells/dline.spice of 03:55 UTC,
cells/pfd.spice of 03:59 UTC): every one of the six releases failed, three at the 640 MHz setting
(80 MHz REF, band 13, VC 0.840 V) and three at 800 MHz (100 MHz REF, band 6, VC 0.926 V). In
the first release at 640 MHz, ALIGN falls at 26.4 ns and the aligned ring makes its single cycle
on the REF edge at 37.4 ns (multiplexer output m high 37.41-38.81 ns), then stalls with m low.
AL falls at 42.92 ns, in the middle of that stall and 5.5 ns after the last aligned REF edge.
The ring starts on its own 0.6 ns later (m rises at 43.52 ns), runs eight cycles and reaches
its window at 56.3 ns (SEL rises), so the REF edge at 49.5 ns falls inside the count and is not
injected. The ring then waits at the open window for the REF edge at 62.0 ns, injects it and
counts 8 from then on. The REF period after the release holds 4 multiplexer cycles at 640 MHz
and 5 at 800 MHz. No time-out fired and no runt was seen.

**Cause.** Not traced yet: the bench records m, SEL, AL and TO only. The select counter is meant
to release AL on PH6's rise just after an aligned edge and to hold the window open for the next
REF edge (W is set by AL and U = W & EN & PH4 keeps WB low). Instead AL falls several
nanoseconds into the stall and the FB leg takes over at once. This suggests that PH6 and PH4 move
while the aligned ring is stalled, so the release flops clock late and the window closes with
m low. Probe PH4, PH6, W, WB and SELB through one release to confirm.

**Fix.** Open. The logic can tolerate the failure because it costs one stalled reference period
after each ALIGN. However, DR-2 requires the ring to inject on every edge after the release.

**Runs.** `signoff sim signoff/gavotte.toml align --corner tt` (benches/align.py, reduced set:
state 0101 at 640 MHz, state 1000 at 800 MHz, releases at 0.15, 0.5 and 0.85 of the REF period):
releases 6, failures 6, AL at most 24.7 ns after ALIGN's fall. Run align, ss (cells/dline.spice
of 04:23 UTC, the others as at tt): the same failure at all six releases, with 6 cycles (640 MHz)
and 7 cycles (800 MHz) in the period after the release and AL at most 22.8 ns after ALIGN. Run align, ff, 640 MHz setting: all three releases passed, but
the ring there ran near 730 MHz against the 80 MHz REF (the bench's tuning missed at ff) and
waited at its window every period, which hides the failure.
