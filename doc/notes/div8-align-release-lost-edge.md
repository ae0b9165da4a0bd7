# div8: the first REF edge after ALIGN's release is not injected

**Seen.** The inject bench's ALIGN scenario at ss lost the first REF edge after AL's release at
800 MHz in 3 of 6 releases (run CA: "0 SEL rises" at that edge; the 640 MHz setting passed), and
`make acquire` at ss lost the same edge (run A1). Earlier runs lost it at tt as well (runs align,
tt and h/inject_final_tt), before the counter's later changes.

**Cause** (scratch copy of run CA's 800 MHz ALIGN deck at ss, 46 ns, with the ring's and the
counter's inner nodes probed). After an aligned edge SEL falls and both multiplexer legs are off.
The keeper then pulls m low and mn high, and the ring stalls until the next REF edge. The
keeper's nfets took m low in 2.2 ns. Its pfets, two in series at W 0.42 / L 1, took mn up over
about 6 ns at ss, 105 °C. The first stage (lvt, low threshold) passed mn's rise on to d1p at
39.75 ns, 5.2 ns after m fell. PH6, two stages on, rose at 40.08 ns, and its second flop released
AL at 40.68 ns. PH4, the tap on mn, needs mn at mid-supply and rose only at 41.53 ns. At AL's
fall the window term U & PH4 was therefore low: WB rose, SELB rose at 41.53 ns, the FB leg
restarted the ring at 41.68 ns, and the REF edge at 42.08 ns fell inside the count. At 640 MHz
the stall is 2.5 ns longer, and mn was up before the release.

**Attempt** (not kept; tried on commit 6c5742d and reverted). The keeper's pfets at L 0.35.
Their gates load SEL and SELB less than before, and with one select high the keeper is off. In
the same scratch deck mn's tap PH4 rose at 35.95 ns, and AL fell at 36.37 ns with PH4 already
high. The window stayed open (PG fell at 36.00 ns), SEL rose when REF fell, and the REF edge at
42.08 ns was injected (m rose at 42.42 ns).

| bench, condition | run | figures |
|---|---|---|
| inject, tt | k/inj_tt | align_release 0 of 6; offset rows as in run CA (offset_late_pump 933.4 ps) |
| inject, ff | k/inj_ff | align_release 0 of 6; offset rows as in run CA (offset_edges 2, offset_late_pump 675.7 ps) |
| inject, ss | k/inj_ss | align_release 0 of 6 (3 in run CA); offset rows as in run CA (offset_edges 1, offset_late_pump 1318 ps) |
| inject, ss, -40 °C | k/inj_sscold | align_release 0 of 6 (3 on the present cells, run base/inj_sscold); offset_edges 2 (1), offset_sign 0 (1) |
| inject, ff, 105 °C, 1.71 V | k/inj_ffhot | align_release 0 of 6 (0); offset_edges 0 (1), offset_timeouts 2 (2) |
| div, ss | k/div_ss | every row as in run CA to 1.5 ps: select_margin 72.0 ps (71.5), div_window_open 111.3 ps (110.7), div_late_win_close 574.0 ps (574.1) |
| make acquire, ss | K1 | the first edge after the release injected; 6 of 65 edges slip in the loop's overshoot (doc/notes/acquire.md) |
| CI | CC | loop bench at ff: TRIM preset 11 (8 in runs CA and CB), trim_to_high 2, so loop_trim_reach_high is missed (at least 4); DJ 6.09 ps (5.19 in run CB), model_agreement 103.77 % (141.62 %) |

Runs k/* are `signoff sim signoff/gavotte.toml BENCH --corner c` on the tree with the keeper, runs
base/* the same on the present cells, run K1 `make acquire` on that tree, and run CC `.ci/run`
on a clean clone of 6c5742d. At ss, -40 °C the offset deck's 800 MHz run counted 1 in its first
judged window with the keeper: from the deck's start state mn is low, PH4 rose 0.6 ns after the
first REF edge under ALIGN, so that edge was not aligned and AL came one REF period later than
the deck's timeline assumes (scratch copy of that deck, 50 ns). The move of the trim preset at
ff is not traced. A candidate is the keeper's pull on mn in the short both-low gap after an
injected edge, where SEL has fallen and SELB not yet risen, which is stronger at ff. It failed a
row that the cells meet, so the keeper stays at L 1 and align_release stays in signoff/pending.
Two attempts recorded.

All figures are from the schematic delay line, select counter and PFD, with the kit's cells as
laid out and the drawn pump's extraction.
