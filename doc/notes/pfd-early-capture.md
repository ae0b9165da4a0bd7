# pfd: EARLY captured before a 2 ps tie had resolved

**Seen.** First cut of `cells/pfd.spice`, bench `pfd` at tt (schematic): with REF leading FB by
2 ps EARLY read 0 after every comparison (early_lead = 0). A scratch run of the same deck, with
the arbiter nodes printed, showed the two NAND outputs at 0.83 V and 0.95 V 200 ps after the
gated edges, and the filtered grant rising 50 ps after the capture clock.

**Cause.** The capture clock was a fixed delay (AND of the gated pair, one clkdlybuf4s15) after
both edges. A 2 ps tie leaves the cross-coupled NANDs near balance for longer than that, and the
Seitz filter correctly holds its output low until they separate, so the flop read 0.

**Fix.** The capture clock is the AND of the gated pair and of the filter's resolution (GR or GF
high), through one buffer. The flop is clocked about 100 ps after the later edge when the edges
are far apart, and only once the arbiter has resolved when they are close, while FBO*WIN is
still high. Bench `pfd` at tt then gave early_lead = 1, early_lag = 0, each read after a
comparison of the opposite sign.
