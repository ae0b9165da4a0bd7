# Loop: the first transistor loop never injected, then pumped VC down during ALIGN

**Seen.** Loop bench at tt (commit 8fb3179's deck, whole MDLL from ngspice's operating point,
INJ high and ALIGN high from t = 0): SEL never rose in 60 ns, the ring ran free at about 600 MHz
and VC fell from 0.86 V to 0 over 400 ns (wrdata of SEL, SELB, TO, W and ARM, scratch copy of
the loop deck). The select time-out latch TO was high from the operating point on. With INJ and
ALIGN low for the first 10 ns, TO cleared, but during ALIGN (one ring cycle a reference period,
the ring following REF) the PFD saw FB edges without their REF edges and pumped DN for 4-5 ns a
period: VC fell from 0.85 to 0.46 V before the window logic took over.

**Cause.** (1) The operating point starts the time-out's capacitor charged, like a lost REF
(the ring is not running at t = 0), and the time-out latch clears only while INJ and ALIGN are
both low; the deck raised INJ at once, so TO held SEL low for good. (2) The deck released the
pump (HOLD low) from the start, where the logic keeps HOLD on until ALIGN is over.

**Fix (benches/loop.py, the logic's order from the architecture's Logic section).** Ring free
with INJ and ALIGN low for 11 ns (PH2 discharges the time-out capacitor in about 8 ns), HOLD on
with VCP at the hold level nearest the lock voltage; ALIGN from 11 ns to 2 ns after the first REF
edge; INJ high at 13 ns; HOLD released two reference periods after ALIGN. Run loop, tt
(commit 1097106): locked = 1, lock within 19 reference periods of the quarter-period step.
