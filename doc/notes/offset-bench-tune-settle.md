# Offset bench: the ring was tuned before its VC had settled

**Seen.** In run A (the whole sign-off run, schematic) the offset bench stopped at ff in its
640 MHz setting with "natural edge found at 0 of 8 normal REF edges", so offset_edges,
offset_pulses, offset_sign, offset_late_pump and offset_timeouts had no value at ff. The tuning
had set band 15 at VC 0.746 V, but in the sweep the ring ran at 727 MHz, 13.6 % fast. Eight of
its periods ended about 1.5 ns before REF, and the bench looks for the natural edge only within
half a ring period (781 ps) of REF.

**Cause.** The tuning read each (VC, band) segment from 1 ns after the step for 4.5 ns. After a
VC step the ring's rail bias settles with a time constant near 1.6 ns (0.95 V, ff), so the
periods were still falling through the read. A band step at a fixed VC settles within the first
period (band map, every corner). Band 15 at ff in run A:

| VC | periods read after the step | read | settled (scratch, out build/work/O/hand_ff) |
|---|---|---|---|
| 0.55 V (first segment) | 2185 ps | 458 MHz | 524 MHz |
| 0.75 V | 1623, 1486 ps | 643 MHz | 727 MHz |
| 0.95 V | 1214, 1177 ps | 836 MHz | 877 MHz |
| 1.15 V | 1083, 1061, 1052 ps | 938 MHz | 962 MHz |

The interpolation between 0.55 and 0.75 V therefore put 640 MHz at 0.746 V. The first segment
also began while the ring was still starting from the deck's initial state. The same fault made
every setting of run A fast, so the sweeps at tt and ss were centred on a late REF (zero offset
is REF minus the natural edge with no offset added):

| corner | setting | ring in the sweep | error | zero offset |
|---|---|---|---|---|
| tt | 640 MHz | 652.2 MHz | +1.9 % | 252.2 ps |
| tt | 800 MHz | 838.6 MHz | +4.8 % | 457.4 ps |
| ss | 640 MHz | 647.9 MHz | +1.2 % | 152.9 ps |
| ss | 800 MHz | 834.2 MHz | +4.3 % | 415.0 ps |
| ff | 640 MHz | 727.1 MHz | +13.6 % | not found |

**Fix.** The shared tuning (the align bench uses it too) now reads the first segment and every
segment after a VC step 12 ns after the step. A band step keeps its 1 ns. After the
interpolation each setting is run alone at its VC and read the same way, and VC is corrected by
the secant until the ring is within 1 % of 8 fref, with at most three checks. A setting that
needs VC outside 0.55 to 1.15 V, or that is still off after three checks, stops the bench with
its band, VC and the frequencies reached. If the natural edge is still not found, the bench
prints the ring's rate in the sweep beside the target.

**Result.** Band 15 can run at 640 MHz at ff, at 0.664 V. The bench was run on the netlist
copy of run A at each corner, so the cells are those of run A (scratch, the offset bench with
run A's header and netlist, out build/work/O/hand_CORNER, schematic).

| corner | setting | checks | VC used | zero offset |
|---|---|---|---|---|
| tt | 640 MHz, band 12 | 645.7 MHz (+0.89 %) | 0.8142 V | 136.3 ps |
| tt | 800 MHz, band 6 | 806.9 MHz (+0.86 %) | 0.8639 V | 132.8 ps |
| ss | 640 MHz, band 4 | 640.2 MHz (+0.03 %) | 0.7710 V | 34.3 ps |
| ss | 800 MHz, band 0 | 802.8 MHz (+0.35 %) | 0.7775 V | 71.8 ps |
| ff | 640 MHz, band 15 | 642.6 MHz (+0.40 %) | 0.6641 V | 119.5 ps |
| ff | 800 MHz, band 15 | 809.0 MHz (+1.12 %), then 800.2 MHz | 0.8349 V | 28.5 ps |

| row | tt | ss | ff | run A, tt / ss / ff |
|---|---|---|---|---|
| offset_edges | 0 | 0 | 0 | 1 / 0 / none |
| offset_pulses | 0 | 0 | 0 | 0 / 0 / none |
| offset_sign | 0 | 0 | 0 | 0 / 0 / none |
| offset_late_pump | 1099.2 ps | 1530.5 ps | 810.4 ps | 1109.6 / 1531.9 ps / none |
| offset_timeouts | 0 | 0 | 0 | 0 / 0 / none |

Every window counted 8 at every corner. The extra edge of run A at tt (a first window of 9
edges, 640 MHz setting, ring 1.9 % fast) is gone with the ring tuned. It was not traced
further. offset_late_pump is still over its limit at tt and ss (design note "pfd: a late REF's
DN waits for the whole stretch").

**Runs on the working tree.** Run offset_ff1 (signoff, ff, 18:41 UTC) used the counter then being
edited in the working tree. It gave the same tuning and late_dn_max_ps 808.4, but offset_edges 2:
in both settings the ring did not start after ALIGN. In a copy of its 800 MHz deck cut to 45 ns
(scratch, out build/work/O/start_ff, ff) SELB fell at 8.8 ns while ALIGN was high and then
stayed low. SEL rose 0.26 ns after each REF fall and fell 0.3 ns after the next REF rise, so the
multiplexer passed one REF edge a period until the first swept edge, 0.4 Tref early, released
the ring. Run offset_tt1 (signoff, tt, 19:20 UTC, the counter as edited by then) stopped with
"1 SEL rises for 19 REF edges": SEL rose three times, the time-out fired at 56.5 ns and the ring
ran free from then on. Neither happened in the runs on run A's netlist.
