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

**The trim move at ff, traced** (runs CA, CC and CD, the loop bench's logs and hold-level decks
at ff). The trim deck runs PFD, pump and filter alone, so the keeper reached it only through the
ICP code. In the loop's deck at the high hold level (band 15, HOLD high, VC started at 1.06 V),
VC held at 1.056 V with the keeper's pfets at L 0.35 (run CC), but fell to 0.979 V by
the read's start at 10 ns and to 0.954 V by its end on the present cells (runs CA and CD; the
low and middle levels, and every level at tt and ss, held within 2 mV). The band read 929.9 MHz
at 1.056 V in run CC against 885.6 MHz at 0.959 V in run CD, the count spread between the hold
levels 27 against 24, so ICP came out 2 against 3, and the trim deck at ICP 2 put its preset at
11 (charge -0.061 fC at +8) where ICP 3 puts it at 8 (+0.010 fC). What pulls VC down there is the PFD: in a copy of run CD's deck run from t = 0 and probed
(run hl/h), DN is high at the operating point and stays high for the whole 32 ns, because WIN
never rises with INJ low and no comparison resets the detector; the pump's DN current holds VCP
at 0.953 V against the hold buffer (VHOLD 1.055 V). That is the power-up state of review finding
R6-2a. With run CC's keeper VC held at 1.056 V, so DN cannot have stayed high there (that
operating point was not probed). So loop_trim_reach_high at ff (5, met) rests on
an ICP read from a high level that did not hold; with the level held (run CC) it read 2. A mend of
R6-2a that leaves DN low there is expected to give run CC's read, with or without a new keeper
(not run).

**Third look, not in the cells** (scratch copies of the ALIGN deck at ss above, and runs b/*:
`signoff sim ... inject --corner ss`, the same `--at temp=-40`, and `... loop --corner ff`, on a
work tree whose keeper nfets are at L 2.5, so that m falls as slowly as mn rises):
- scratch deck, present keeper (kp/p): SEL never rises for the REF edge at 42.08 ns, as above;
  the keeper's pfets at W 1.05 (kp/a): SEL rises at 37.56 ns and the edge is injected (m rises
  at 42.44 ns), as with L 0.35; the nfets at L 2.5 (kp/b): PH6 still rises (40.18 ns) before
  PH4 (41.53 ns), but SEL rises at 41.70 ns and the edge is injected (m at 42.42 ns).
- b/inj_ss: align_release 1 of 6; every edge after the releases is injected, and the one miss is
  the 800 MHz release at 0.85 Tref, whose AL falls 20.25 ns after ALIGN, over the bench's two
  periods (20.16 ns on the present cells, run CD, which also miss its edge). The offset rows as
  in run CD (offset_edges 1, offset_late_pump 1317.8 ps).
- b/inj_sscold (ss, -40 C): align_release 3 of 6, each "0 SEL rises", as on the present cells
  (run base/inj_sscold): the slower nfets do not help when cold.
- b/loop_ff: ICP 3 and the trim preset 8, as in run CD (the high hold level's VC as there).
A keeper that raises mn as fast as L 0.35 did is what took the edge at both ss conditions; the
loop's trim move with it came from the hold-level read (the PFD's power-up state), not from the
window or the injection.

All figures are from the schematic delay line, select counter and PFD, with the kit's cells as
laid out and the drawn pump's extraction.
