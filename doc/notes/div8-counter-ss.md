# div8: ratio 6 at every corner (the counter was not the cause)

Seen (run div, tt, ss and ff, bench starting from a supply ramp): ratio 6 and ckd_ratio 6 at all
three corners, with the ring free at its fastest code (band 0, VC 1.05 V) and INJ low. From the
operating point at tt the same deck gave 8.

Cause: the bench, not the flops. A scratch run of the bench's first transient with the counter's
nodes written out (tt and ss) shows the first CKD rise at 1.1 ns, while the supply ramps and the
flops come out of their power-up state, and the ring's first edge only at about 4 ns (its first
period 3.7 ns at tt, 4.3 ns at ss). The bench counted the ring cycles in that first CKD interval
(6) along with the later ones. Every later interval holds 8: the states step 0000, 1000, 1100,
1110, 1111, 0111, 0011, 0001 in order at 1196 MHz (tt) and 892 MHz (ss, 1.71 V, 105 C), with the
kit flops' clock-to-Q 190-310 ps (tt) and 280-430 ps (ss) after PH1, well inside a period. The
kit dfrtp/dfbbp counter with its o21a keeps up at the fastest code; no drawn TSPC counter is
needed for speed.

The 'no valid window' at ss in the same run had a separate cause in the bench (see
div8-bench-start).

Fix (benches/div.sp): ckd_ratio counts only CKD periods that start after 6 ns (the ring running)
and end before the VC step, and fails (0) unless at least two are counted; the fastest-code part
is 32 ns long so that ss, with 9 ns CKD periods, has two.

Runs after the fix (run div, tt, ss, ff): ckd_ratio 8 and ratio 8 at all three corners.
