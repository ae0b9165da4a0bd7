# div8: the time-out latched at the bench's start and held SEL low

Seen (run div, tt, before the fix): ratio 0, margin_ps -1000, b_ps 0, slip_ok 0 and
timeout_ns 1.24. In the 800 MHz injected run SEL never rose; the latch output TO rose 0.13 ns
after INJ (at 2.18 ns) and stayed high to the end, so U = W & INJ & !TO stayed low.

Cause: a bench stimulus, not the counter. The transient starts from the operating point, where the
ring is stopped (it starts to run at about 1 ns), so the time-out capacitor is charged to VDD
through its resistor, which is what a lost REF looks like. The discharge device on PH2 needs about
8 ns of ring cycles to empty 0.5 pF (node at 1.5 V at 2 ns, 0.5 V at 5 ns, 0.06 V at 10 ns, run
of the 800 MHz injected case, tt). INJ rose at 2 ns, when the node was still above the inverter's
threshold, so TO set at once; by design it clears only while INJ and ALIGN are both low, so the
rest of the run was free-running. In the product INJ rises only after the band search (INJ low,
TO held clear, microseconds of running), so this start cannot occur there.

Fix (benches/div.sp): INJ rises at 8 ns and REF starts at 9 ns (all scenario times follow the
variable t0 in the deck). Run of the 800 MHz injected case, tt: TO stays low, SEL opens a window
every 8 ring cycles from the first REF period on.

Also fixed in the same deck: the band map measured each band over 2.3 ns, which holds fewer than
two rising edges for bands under about 870 MHz, so bands 10, 12 and 15 read 0 MHz (run div, tt);
each band now gets 4.5 ns (3.3 ns measured).

Later change in the same deck: at ss the operating point did not converge (gmin and source
stepping failed; the transient operating point ran over 8 minutes, run div, ss), so every transient
now starts from a supply ramp (0 to VDD in 1 ns, uic). The time-out capacitor then starts
discharged, and INJ at 8 ns is kept. Run div, tt with this start: timeout_ok 1, timeout_ns 20.9.

## timeout_ok 0 at ss (gap 27.6 ns)

Seen (run div, ss): timeout_ns 27.6, timeout_ok 0, though the bench accepts 13-35 ns.

Cause: the bench, not the time-out. The scenario transient ended 45 ns after its ninth REF
period; at ss the stall starts at the next window after REF stops (~10 ns later) and the RC runs
~28 ns (res_high_po and the MIM cap both high at ss, RC about 1.35x typical), so the ring had run
only 7 cycles after the gap when the run ended (scratch run of the scenario with waveforms, ss:
gap 27.98 ns, TO set at 147.1 ns, 7 PH0 rises to the end at 156.1 ns); the bench asks for 8.

The definition is kept: over 13 ns (a slip stalls the ring for at most the rest of one reference
period, under 12.5 ns at 80 MHz) and under 35 ns (DR-12 asks about 20 ns; the pump winds VC down
while the ring is held). The RC spread across corners (tt ~21 ns, ff ~15.6 ns, ss ~28 ns) sits
inside it.

Fix (benches/div.sp): the scenario transient runs 55 ns past its ninth REF period.
